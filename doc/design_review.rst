Design review
=============

The plan of hulotp was reviewed before design work by reading alone. Each
reviewer had the requirements and the plan, worked concrete cases with the
kit's figures and ran no simulation. The plan was fixed after the review and no
requirement was eased. The table keeps each finding by its number, with the
bench or run that covers it and where it stands now. A second reading of the
plan found one more case, listed as S1. The architecture changes for the drawn
column were reviewed in the same way, and R15 to R24 keep that result. The
change of the reset in the column controls (notes/reset-in-s4.md) was
reviewed once more by reading alone, and R25 to R27 keep that result.

Status says what a run of this design has shown so far. Unless a row names
another run, it is the CI run of 2026-12-24 at commit 18741a1, which ran every
bench at every corner of its rows on the extracted column, with the rest of the
macro from its schematics (README, Results). The read, wr, program,
program_full and reset benches ran the routed sequencer's gate netlist in
Icarus, and iread, standby, power-up and program_cells its kit cells. "Open" means the case
has not been shown to hold, and "not built" means the bench comes with later
work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Status
   * - R1
     - A PMOS VDD leg with its well on VPPE does not turn on at 1.08 V, so VPP
       floats in read and standby.
     - serious
     - The VDD leg is an sg13_hv NMOS whose gate a VPPE-domain shifter holds at
       VPPE. Every PMOS on VPP has its well on VPP.
     - read bench, every corner
     - holds, 0 bit errors at all five corners
   * - R2
     - SLs along the rows put up to eight cell currents through one SL
       pull-down, and a word of eight zeros fails at sf_cold.
     - serious
     - SLs run along the columns, so each SL driver serves one cell. Floating
       nodes of unselected rows are restored to VI before each sub-pulse.
     - read bench (word of eight zeros), margin bench
     - holds, 0 bit errors at all five corners on the whole macro, and
       478.7 mV least at fs_hot in the margin bench
   * - R3
     - The VPP switch PMOS has twice its resistance at 125 C, and seven
       sinking columns leave the last intact fuse under 3.0 V.
     - serious
     - The drop is budgeted at every corner at VPPE 3.14 V. The VPPE leg is
       sized for 560 uA at the hot corners.
     - program bench (selected_min_v), seven columns blown and one intact
     - holds, 3.1149 V least (ff_hot, VPPE 3.14 V)
   * - R4
     - Lines at VI while VPP is still at VDD forward-bias the drains of the
       PMOS devices on VPP.
     - serious
     - VPP reaches VPPE with every line at VSS before the inhibit turns on, and
       the lines return to VSS before VPP is discharged.
     - program bench (unselected_max_v, lv_max_v, VI printed)
     - open, no figure of the program bench isolates it
   * - R5
     - Sinks on while the SL is still at VI let a fuse blown earlier pull VI
       down in a repeated operation.
     - serious
     - The sinks are on only while the SL is at VPPE or falling to VSS, never
       while it is at VI. The programming BLs float from S2 until their SL
       returns to VI in S5.
     - program bench, seven of eight columns blown before
     - holds at every corner, 3.1149 V least on the selected fuse
   * - R6
     - A reset in a pulse lets BUSY fall with VPP near VPPE, and a READ then
       biases the SLs from VPP.
     - serious
     - The VPP switch reports VPP_LO and VPP_HI. BUSY stays high until VPP_LO
       and a READ is accepted only with VPP_LO.
     - reset bench (reset in S4, then a READ as soon as BUSY falls),
       reset_fuse and reset_read at ss_cold and ff_hot
     - holds, intact fuses at 1.744 V (ss_cold) and 1.733 V (ff_hot) and
       the READ after the reset correct. The column controls now discharge
       the lines on reset as S5 does (notes/reset-in-s4.md, three attempts).
   * - R7
     - At power-up with VPPE present a level shifter can put VPPE on the lines.
     - serious
     - A VDD-good detector in the VPPE domain holds the VPPE leg off until VDD
       is up and RSTB is released.
     - power-up bench, powerup_fuse and powerup_hv_gate at ss_cold and
       ff_hot
     - holds, no fuse above 0.18 V and sg13_hv stress under 3.56 V
   * - R8
     - A sequencer with registered A and DIN leaks about 3 uA at ff_hot.
     - serious
     - A and DIN are not registered. The sequencer has 18 flip-flops, and the
       standby bench prints the split of the idle current.
     - standby bench (standby_current)
     - holds at ff_hot, 4.64 uA of which the routed logic takes 3.77 uA
       against the plan's 1 uA (signoff/pending)
   * - R9
     - The CI run needs more than 30 minutes on 8 cores.
     - serious
     - One column in the margin bench, one operation in the program bench, two
       rows in the write-and-read bench, faults aimed at short benches.
     - CI run time in the README
     - open: the CI run took 40 min 56 s and 221 CPU minutes on
       8 cores, against 30 minutes and 200 CPU minutes
   * - R10
     - sg13_hv devices see up to 3.46 V gate-source in program, above the
       3.3 V rating.
     - minor
     - Switching sg13_hv devices are drawn at L of 0.6 um (NMOS) and 0.5 um
       (PMOS). The access device sees high gate-source only with drain and
       source near 0 V.
     - program bench, program_hv_gate at every corner and both VPPE (held
       for 1 ns, at most 3.56 V)
     - open: the VPP switch, inhibit, WL drivers and column controls now
       stay under 3.56 V (4.41 V before). The column drivers' data nodes
       and the shared LVI_H line still reach 3.5843 V at ff_hot and
       VPPE 3.46 V (notes/vppsw-hv-gate-stress.md)
   * - R11
     - The falling WL in S1 kicks each isolated node about 0.45 V below VI, and
       a minimum fuse gate gives back too little at S3.
     - serious
     - The fuse gate is sized so that Cg(VPPE - VI) exceeds Cov(VI + Vth).
     - program bench (unselected_max_v, node_s4 printed)
     - holds, every floating node 21.8 mV or more above VI at S4 on the
       extracted column with its well junction (fs_hot, VPPE 3.14 V)
   * - R12
     - The SL returning from VPPE straight to VI dumps about 1 pC into VI.
     - serious
     - In S5 the SL goes to VSS for one cycle before VI.
     - program bench and program_full bench (unselected_max_v, VI printed)
     - holds, VI at the S1 edge is printed by both program benches, and the
       divider's 40 mismatch seeds stay within -4.8 mV and +3.3 mV of VPPE/2 at
       ss_cold and ff_hot (vi_divider). The unselected fuses stay under
       1.8 V with that spread added (1.7465 V and 1.7398 V most)
   * - R13
     - The per-run CPU caps add up to more than the CI budget.
     - minor
     - Tighter caps per bench. At transistor level a whole run needed about
       35 CPU hours, so the program, read and wr benches now run the
       sequencer's gate netlist in Icarus (notes/ci-run-time.md).
     - CI run time in the README
     - open: the CI run took 40 min 56 s and 221 CPU minutes on
       8 cores, against 30 minutes and 200 CPU minutes
   * - R14
     - The exit step took every BL to VSS with all WLs on and the SLs at VI.
     - serious
     - All WLs go to 0 before the SLs and BLs go to VSS.
     - program bench, logic sequence
     - holds, no stress found at the exit steps at any corner
   * - S1
     - The program bench loads VI with about a third of the blown nodes that a
       legal pattern allows. Data 00 into a blank row whose fifteen
       neighbours in every column are blown on SLG moves VI about twice as far.
     - serious
     - A second program bench runs that pattern and is held to the same
       1.8 V limit.
     - program_full bench (program_full_unselected, ss_cold and ff_hot at
       VPPE 3.46 V)
     - holds, 1.7398 V at ff_hot and 1.7328 V V at ss_cold on the extracted
       column
   * - R15
     - signoff hands a deck the listed column, while the array netlists
       came from the schematic at build time. With the column drawn, every
       patterned bench would read all cells as state 11.
     - serious
     - Every bench that needs a fuse pattern builds its array from the
       netlist that signoff hands it, one copy of the column for each
       column, with the blown fuses found by their nets. The generator fails
       unless it replaced exactly as many devices as the pattern blows.
     - read, wr, program, iread and standby on the extracted column, tests
       of tools/pattern.py on a flat extracted netlist and a garbled one
     - holds
   * - R16
     - The model rows carry no samples, so 32 sense amplifiers come out
       identical in the model bench.
     - serious
     - Sigma from mismatch draws with a fixed seed, trip and DLINE-level
       spread, intact-fuse leakage.
     - model bench
     - holds, trip sigma 6.6 mV to 7.1 mV from 32 draws with seed 11, the
       largest fuse read at 1e-9 is 70.7 kOhm (ss_cold) to 191 kOhm
       (ff_hot), log10 of the error at 30 kOhm -899 or lower
   * - R17
     - A model with one 80 fF node lets DLINE fall too early at the cold
       corners.
     - serious
     - Two nodes, BL and DLINE, joined by a table of the isolation
       device's current.
     - model bench (model_agreement)
     - holds, the model's margin within 3.67 % of the transistors' at every
       corner (sf_cold largest)
   * - R18
     - VI at the S1 edge was budgeted only above VPPE/2, while the S5
       return of eight columns dips it.
     - serious
     - VI at the S1 edge is printed by the program benches, within 20 mV of
       VPPE/2, and the divider's mismatch is run.
     - program and program_full benches, inhibit bench (vi_divider)
     - holds, as R12
   * - R19
     - Without taps the cell wells float and the kit's latch-up rule flags
       every NMOS of the column.
     - serious
     - An ntap in every cell well inside the pitch, ptaps within 20 um of
       every NMOS, and the well's junction to the substrate estimated at
       7 fF for each cell node.
     - DRC and LVS of otp_column, program benches on the extracted column
     - holds, DRC clean and LVS matched
   * - R20
     - In a configuration of kind analog a bench cell with no layout fails
       its row for good.
     - serious as written
     - otp_column is the margin bench's only cell, and the bench brings in
       the schematic drivers itself.
     - signoff/otp_column.toml
     - holds, dline_margin met on the extracted column
   * - R21
     - A one-edge slip of the sinks in S5 keeps the order of steps and draws
       up to 640 uA from VI.
     - serious
     - The array model asserts the bias rules on every cycle, and the
       planted logic fault is such a slip.
     - logic bench, logic fault
     - holds, 0 failures on the RTL and the routed gate netlist, and the
       planted slip of the sinks in S5 caught by logic_bench
   * - R22
     - The clocked inverter has no input pair, so its trip point moves with
       the skewed corners and VDD.
     - minor
     - The design margin counts the systematic shift. The two input devices
       share one slot, 2 um apart.
     - margin bench at every corner
     - holds, the trip point is printed and the margin met at every corner
   * - R23
     - The plan's rule for the sinks contradicted the new S5.
     - minor
     - The sinks are on only with the SL at VPPE or falling to VSS, never at
       VI and never with the pass on.
     - logic bench assertions
     - holds, the sink rule is asserted on every clock and VPP edge with
       0 failures
   * - R24
     - The CPU budget of 200 minutes gave no cuts against the 442 minutes
       measured.
     - minor
     - The 30-minute aim stands, with a ceiling of 60 minutes for the drawn
       column and the 120-minute landing limit. The column driver was cut to
       55 devices, the wr bench programs one row, the margin bench trips
       coarse then fine, and the kit-cell benches run without KLU.
     - CI run time in the README
     - open against the aim, 40 min 56 s and 221 CPU minutes with the
       model, logic and flow benches and four planted faults, under the
       60-minute ceiling
   * - R25
     - At a reset in S4 the sinks turn off at once, and in a column whose
       SLs are light the SL at VPPE falls before the other two leave VI.
       The floating selected node is kicked below VSS, and the two intact
       fuses of the selected cell would see 2.1 V to 2.4 V.
     - serious as written
     - None needed so far: the reset bench on a blank array, where every SL
       is light and every selected fuse intact, kept every intact fuse at
       1.76 V (ss_cold) and 1.772 V (ff_hot) at VPPE 3.46 V. What holds the
       node there was not looked into.
     - reset_blank bench (signoff sim by hand, no row)
     - holds in the runs made, 28 mV left at ff_hot. Not run at VPPE
       3.14 V or the other corners, and not in CI
   * - R26
     - The reset opens the pull-down stack chosen by DIN. A host whose DIN
       changes at the reset (a system reset that clears its register)
       opens the wrong stack, and the SL at VPPE with its blown nodes is
       left floating or falls last, up to VPPE across intact fuses.
     - serious
     - Not fixed. The datasheet requires DIN held through a reset. The fix
       proposed is to latch each column's type when PGM is sampled and
       release it at VPP_LO, 16 latches against the standby budget of the
       logic.
     - none yet
     - open (signoff/pending)
   * - R27
     - VDD collapsing during a program operation with VPPE present leaves
       nothing at VDD to drive the reset sequence. The sinks release, VPP
       is discharged, and two SLs float near VI against a selected node
       kicked below VSS, about 2.2 V for microseconds or longer.
     - serious, already in the plan
     - Not fixed. The VPP switch discharges VPP after a VDD collapse
       (notes/power-hold-detector.md), but the fuse stress in that case
       was never simulated. The fix proposed is a VPPE-domain detector that
       asserts the reset while VDD is still above 1.08 V, with a minimum
       fall time of VDD stated in the datasheet.
     - none yet
     - open (signoff/pending)
   * - R28
     - With CLK running while idle, standby at ff_hot exceeds 5 uA. At
       110 MHz, a READ launched one edge early takes over 40 ns.
     - minor
     - Both conditions stated in the datasheet.
     - limits of use
     - stated, no bench
