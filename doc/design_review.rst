Design review
=============

The plan of hulotp was reviewed before design work by reading alone. Each
reviewer had the requirements and the plan, worked concrete cases with the
kit's figures and ran no simulation. The plan was fixed after the review and no
requirement was eased. The table keeps each finding by its number, with the
bench or run that covers it and where it stands now. A second reading of the
plan found one more case, listed as S1.

Status says what a run of this design has shown so far. Unless a row names
another run, it is the last CI run of 2026-12-23 on the schematic, which ran
every bench at every corner of its rows (README, Results). The read, program,
program_full and wr benches ran the sequencer's gate netlist in Icarus, and
iread and standby its kit cells. "Open" means the case has not been shown to
hold, and "not built" means the bench comes with later work.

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
       491 mV least at sf_cold in the margin bench
   * - R3
     - The VPP switch PMOS has twice its resistance at 125 C, and seven
       sinking columns leave the last intact fuse under 3.0 V.
     - serious
     - The drop is budgeted at every corner at VPPE 3.14 V. The VPPE leg is
       sized for 560 uA at the hot corners.
     - program bench (selected_min_v), seven columns blown and one intact
     - holds, 3.11 V least (ff_hot, VPPE 3.14 V)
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
     - holds at every corner, 3.11 V least on the selected fuse
   * - R6
     - A reset in a pulse lets BUSY fall with VPP near VPPE, and a READ then
       biases the SLs from VPP.
     - serious
     - The VPP switch reports VPP_LO and VPP_HI. BUSY stays high until VPP_LO
       and a READ is accepted only with VPP_LO.
     - reset bench (reset in a sub-pulse, then a READ)
     - not built, comes with the corners work
   * - R7
     - At power-up with VPPE present a level shifter can put VPPE on the lines.
     - serious
     - A VDD-good detector in the VPPE domain holds the VPPE leg off until VDD
       is up and RSTB is released.
     - power-up bench
     - not built, comes with the corners work
   * - R8
     - A sequencer with registered A and DIN leaks about 3 uA at ff_hot.
     - serious
     - A and DIN are not registered. The sequencer has 18 flip-flops, and the
       standby bench prints the split of the idle current.
     - standby bench (standby_current)
     - holds at ff_hot, 4.13 uA of which the logic takes 3.02 uA
   * - R9
     - The CI run needs more than 30 minutes on 8 cores.
     - serious
     - One column in the margin bench, one operation in the program bench, two
       rows in the write-and-read bench, faults aimed at short benches.
     - CI run time in the README
     - open: the CI run took 73 minutes and 462 CPU minutes on
       8 cores, against 30 minutes and 200 CPU minutes
   * - R10
     - sg13_hv devices see up to 3.46 V gate-source in program, above the
       3.3 V rating.
     - minor
     - Switching sg13_hv devices are drawn at L of 0.6 um (NMOS) and 0.5 um
       (PMOS). The access device sees high gate-source only with drain and
       source near 0 V.
     - program bench (hv_gate_max_v printed)
     - open: up to 4.41 V (sf_cold, VPPE 3.46 V), traced in earlier runs to
       the VPP_HI detector and its status shifter while VPP rises
   * - R11
     - The falling WL in S1 kicks each isolated node about 0.45 V below VI, and
       a minimum fuse gate gives back too little at S3.
     - serious
     - The fuse gate is sized so that Cg(VPPE - VI) exceeds Cov(VI + Vth).
     - program bench (unselected_max_v, node_s4 printed)
     - holds, every floating node 61 mV or more above VI at S4
   * - R12
     - The SL returning from VPPE straight to VI dumps about 1 pC into VI.
     - serious
     - In S5 the SL goes to VSS for one cycle before VI.
     - program bench and program_full bench (unselected_max_v, VI printed)
     - open: VI rises 54 mV to 106 mV over the corners when all WLs return
       in S6
   * - R13
     - The per-run CPU caps add up to more than the CI budget.
     - minor
     - Tighter caps per bench. At transistor level a whole run needed about
       35 CPU hours, so the program, read and wr benches now run the
       sequencer's gate netlist in Icarus (notes/ci-run-time.md).
     - CI run time in the README
     - open: the CI run took 73 minutes and 462 CPU minutes on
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
     - held for the plan (1.96 V at ff_hot). Fixed in step S5, see notes.
       Now 1.75 V at ff_hot and at ss_cold
