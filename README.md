# hulotp

hulotp is a 256-bit antifuse one-time programmable memory for IHP SG13G2. It holds trim and configuration words of sensor chips and reads them in 40 ns or less from a 1.08 V to 1.32 V supply, from -40 C to 125 C. Programming uses a second supply, VPPE, of 3.14 V to 3.46 V.

Each cell stores two bits with the multi-bit compressed cell of "Design of small-area multi-bit antifuse-type 1 kbit OTP memory" (section 2). A cell is one sg13_hv NMOS access device and three sg13_lv PMOS antifuses on the source lines SLG, SLB and SLA. At most one fuse of a cell is blown, which gives four states. The array has 16 rows by 8 columns, a read returns one bit from each column, and 32 addresses cover the array.

The datasheet, doc/datasheet.md, gives the ports, the read and program timing, the bias of every line, the results at every corner and the limits of use.

## Block diagram

```
             VPPE                VDD
              |                   |
        +-----+------+      +-----+-----+
        | otp_vppsw  |----->|  VPP      |  VPP = VDD in read, VPPE in program
        | VPP_LO/HI  |      +-----+-----+
        +-----+------+            |
              |            +------+------------------------------------+
        +-----+------+     |  16 x otp_wldrv (VDD to VPP shifters)       |
CLK --->|  otp_seq   |---->|  otp_rowdec (A4..A1, A0 predecode)          |
RSTB -->| (sg13g2    |     +------+------------------------------------+
READ -->|  cells)    |            | WL0..WL15
PGM --->|            |     +------+------+------+-- ... --+------+
        +-----+------+     | col0 | col1 | col2 |         | col7 |  otp_column: 16 cells,
              |            | drv0 | drv1 | drv2 |         | drv7 |  BL precharge, isolation,
              |            +--+---+--+---+--+---+-- ... --+--+---+  DLINE load, sense amplifier
              +----------->|  otp_colctl (shared controls) |         otp_coldrv: SL drivers,
        +------------+     +--+-----------------------------+         BL pass and sink
        | otp_inhibit|--VI--->|      |      |                |
        | VI = VPPE/2|       DOUT0  DOUT1  DOUT2           DOUT7
        +------------+
```

The column drivers hold 55 thick-oxide devices each. The controls that are the same for every column (type selects, VI and VPPE enables, sink and pass timing) are decoded once in otp_colctl and shifted to VPP there, so that the macro holds 1797 MOS devices without the sequencer, against 2360 before the cut (nine of them added to otp_colctl for the reset).

## Drawn column

The column is drawn in Magic by layout/otp_column.tcl from the kit's device generators. It is one flat cell of 7.2 um by 64.82 um (466.7 um²). The sixteen cells stack along the bitline at a pitch of 2.92 um, each in its own n-well with an ntap, and the periphery (BL precharge, isolation, DLINE precharge and load, sense amplifier and output latch) sits below cell 0 with ptaps near every NMOS. Every line that crosses the column ends at both edges, so columns abut.

![otp_column](doc/otp_column.png)

The picture is drawn by layout/png.py from the GDS that `make layout` writes (`make png`), with the column turned on its side. DRC is clean, LVS matches the schematic, and Magic's extraction gives 77.6 fF of wiring capacitance in the whole column (BL 14.7 fF, DLINE 4.7 fF, SLG and SLA 10.8 fF, SLB 13.0 fF, summed from the extracted netlist of the CI run below). DLINE is routed clear of BL and the BL precharge, with a VSS shield under the VPP line, so that a BL or VPP edge in program lifts it less (notes/program-lv-stress.md). Magic gives no well capacitance for this kit, so the array generator adds 7 fF from every cell node to VSS, the kit's well diode at VI (notes/column-layout.md).

Every whole-macro bench simulates the extracted column. The benches that need a fuse pattern build the array from the netlist that signoff hands them, one copy of the column for each column, and put a resistor in place of each blown fuse, found by its nets (tools/pattern.py). The column drivers, column controls, WL drivers, row decoder, VPP switch and inhibit are simulated from their schematics.

## Sequencer

The sequencer (rtl/otp_seq.sv) is 18 flip-flops of the kit's standard cells with a gated clock. Its output decode is written as kit cells, so that each control changes from at most one state bit per edge and cannot glitch. The kit's stock OpenROAD flow places and routes it (flow/, `make flow`, about a minute on 2 cores) at the kit's slow and fast libraries with a 5 % on-chip variation derate. The whole-macro benches take what it routed: the kit-cell benches simulate its netlist from write_cdl with the kit's cell SPICE (tools/seqnet.py), and the others run its final gate netlist in Icarus through ngspice's d_cosim.

The logic bench (benches/otp_seq_tb.sv) is a self-checking testbench around a behavioural model of the array, its drivers and the VPP switch (benches/otp_array_model.sv). It reads all 32 words and programs two rows, checks every read edge and every program step with its cycle count, takes a reset in every step, and asserts the bias rules of the lines on every clock and VPP edge (a sink only with its BL pass off and its SL at VPPE or VSS, an SL that moves under an active WL only against a floating BL, VI only with the inhibit on, VPPE only with VPP_HI). VPP_LO and VPP_HI follow PGMEN with delays drawn from a fixed seed, at random phase to the clock. The reset test (benches/otp_seq_reset_tb.sv) fails on any unknown or floating output after reset. Both run on the RTL and on the routed gate netlist (tools/logicrun.py).

## Error model

The error model (model/) integrates the two nodes of a read, BL and DLINE, joined by the isolation device, from their precharge levels to the SAENB edge:

    C_BL dV_BL/dt = -I_cell(V_BL, R) - I_leak(V_BL) + I_iso(V_DL, V_BL)
    C_DL dV_DL/dt =  I_load(V_DL)   - I_iso(V_DL, V_BL)

I_cell is solved from the access device, the fuse resistance R and the SL pull-down in series, so the model takes any R. Every table comes from block simulations of the extracted column and the schematic drivers that the model bench makes at the corner of its run. The trip-point and DLINE-level spreads come from 32 copies of the sense amplifier, the cell path and the load in one deck with the kit's mismatch sections (seed 11), and the noise of the decision is an estimate from .noise at the trip point. The bench also reads a 0 and a 1 on the extracted column and compares the two margins (notes/model.md).

| Corner | Model margin | Transistor margin | agree_pct | Trip sigma | log10 p_error at 30 kOhm | r_max |
|---|---|---|---|---|---|---|
| tt | 568.7 mV | 576.0 mV | 1.26 | 6.89 mV | -1270 | 132.1 kOhm |
| ss_cold | 525.0 mV | 518.9 mV | 1.17 | 6.86 mV | -976 | 70.7 kOhm |
| ff_hot | 623.5 mV | 629.9 mV | 1.01 | 7.13 mV | -1427 | 191.0 kOhm |
| sf_cold | 515.0 mV | 496.8 mV | 3.67 | 6.63 mV | -1162 | 81.8 kOhm |
| fs_hot | 485.0 mV | 494.4 mV | 1.90 | 6.98 mV | -899 | 133.1 kOhm |

The margins are at 10 kOhm without mismatch, the model's from its tables and the transistors' from the bench's own read of the extracted column (model bench in the CI run below). r_max is the largest fuse resistance that reads with an error probability of 1e-9, and the project's row model_rmax holds it at 10 kOhm or more. The noise estimate is 0.60 mV to 0.79 mV. p_error_30k prints as 0, since the probability lies far below the smallest float, and its log10 is printed beside it.

![Margin and error probability against fuse resistance](doc/model_margin.png)

`make model-sweep` sweeps the model from 1 kOhm to 1 MOhm at every corner from the tables of a signoff run and draws the curve above (error model, tables from the CI run below). The margin falls below 200 mV at about 70 kOhm at ss_cold and 140 kOhm at ff_hot, and the 0 no longer reaches the trip point within the three WL cycles beyond r_max. notes/model-sweep.md keeps the table.

## Results

Each figure below comes from the CI run of 2026-12-24 at commit 18741a1 (`.ci/run` on a clean clone with an empty HOME, 8 cores), on the extracted column with the rest of the macro from its schematics. The read, wr, program, program_full and reset benches run the routed sequencer's gate netlist in Icarus through ngspice's d_cosim, which leaves out its cells' delay, drive and stress. The iread, standby, power-up and program_cells benches simulate the sequencer as kit cells at transistor level. The datasheet (doc/datasheet.md) gives every corner.

| Row | Figure | Limit | Corners | Result |
|---|---|---|---|---|
| read_pattern | read.bit_errors | 0 bits | all five | met, 0 at every corner |
| access_time | read.access_ns | at most 40 ns | all five | met, 22.695 ns most (ss_cold), 22.508 ns least (ff_hot) |
| dline_margin | margin.dline_margin_mv | at least 200 mV, 40 seeds | all five | met, 478.7 mV least (fs_hot), 560.5 mV least at tt |
| read_current | iread.avg_ua | at most 20 uA | tt | met, 9.33 uA (idle with the clock running 2.06 uA) |
| standby_current | standby.idd_ua | at most 5 uA | ff_hot | met, 4.64 uA (CLK stopped), 3.77 uA of it in the logic |
| program_selected | program.selected_min_v | at least 3.0 V | all five, VPPE 3.14 V and 3.46 V | met, 3.1149 V least (ff_hot, 3.14 V) |
| program_unselected | program.unselected_max_v | at most 1.8 V | all five, both VPPE | met, 1.7465 V most (ff_hot, 3.46 V) |
| program_lv_stress | program.lv_max_v | at most 1.32 V | all five, both VPPE | missed at ff_hot, 1.3206 V (VPPE 3.46 V) and 1.3207 V (3.14 V), met at the other four (1.2009 V most, tt) |
| function_typical, function | wr.bit_errors | 0 bits | tt, all five | met, 0 at every corner |
| model_agreement | model.agree_pct | at most 15 % | all five | met, 3.67 % most (sf_cold) |
| model_30k (stretch) | model.p_error_30k | at most 1e-9 | all five | met, log10 -899 most (fs_hot) |
| logic_bench, logic_reset | logic.failures, logic.reset_unknowns | 0 | tt | met, 0 and 0 |
| flow_setup_slow, flow_hold_slow | flow slack, slow library | at least 0 ns | tt | met, 1.398 ns and 0.231 ns |
| flow_setup_fast, flow_hold_fast | flow slack, fast library | at least 0 ns | tt | met, 2.216 ns and 0.067 ns |
| flow_derate, flow_route | flow.derate_pct, flow.route_violations | at least 5 %, 0 | tt | met, 5 % and 0 |
| program_full_unselected | program_full.unselected_max_v | at most 1.8 V | ss_cold and ff_hot, VPPE 3.46 V | met, 1.7398 V at ff_hot, 1.7328 V at ss_cold |
| program_hv_gate | program.hv_gate_max_v | at most 3.56 V | all five, both VPPE | missed at every corner at VPPE 3.46 V (3.5625 V at tt to 3.5843 V at ff_hot), met at 3.14 V (3.3051 V most) |
| program_cells | program_cells.lv_max_v | at most 1.32 V | ff_hot, VPPE 3.46 V | missed, 1.4162 V |
| reset_fuse | reset.fuse_max_v | at most 1.8 V | ss_cold and ff_hot, VPPE 3.46 V | met, 1.7438 V (ss_cold) and 1.7333 V (ff_hot) |
| reset_read | reset.bit_errors | 0 bits | ss_cold and ff_hot, VPPE 3.46 V | met, 0 at both |
| powerup_fuse | powerup.fuse_max_v | at most 1.8 V | ss_cold and ff_hot, VPPE 3.46 V | met, 0.176 V most (ss_cold) |
| powerup_hv_gate | powerup.hv_gate_max_v | at most 3.56 V | ss_cold and ff_hot, VPPE 3.46 V | met, 3.5231 V most (ff_hot) |
| vi_divider | inhibit.vi_error_mv | within 20 mV, 40 seeds | ss_cold and ff_hot, VPPE 3.46 V | met, -4.809 mV to 3.262 mV |
| model_rmax | model.r_max_kohm | at least 10 kOhm | all five | met, 70.7 kOhm least (ss_cold) |

The rows from program_full_unselected down are the project's own, beside the specification's. The whole-macro configuration ended SIGNOFF OPEN, with every miss listed in signoff/pending, and its three planted faults were caught: the VPP_HI detector biased from VDD (standby_current), the SLG pull-down's gate labelled PDA (model_rmax) and the sinks decoded one edge late in S5 (logic_bench). The column's configuration (signoff/otp_column.toml) ended SIGNOFF PASS with DRC, LVS, extraction and the dline_margin row, and its planted fault (two cell wells merged) failed LVS.

A reset in S4 now discharges the lines as S5 does (notes/reset-in-s4.md). A review of that change (doc/design_review.rst, R25 to R27) asked for the same case on a blank array, where every SL is light. The reset_blank bench, which no row uses, gave 1.76 V at ss_cold and 1.772 V at ff_hot across the intact fuses at VPPE 3.46 V (signoff sim, run by hand on the circuits of 18741a1). The review's other two cases, a DIN that changes at the reset and VDD collapsing during program, are open and were not simulated.

The program benches also print VI at the S1 edge, which stayed within -3.42 mV and +1.83 mV of VPPE/2 at every corner. With the divider's mismatch added, the highest unselected fuse stays under 1.76 V.

Since the CI run of 2026-12-23 the read current rose from 8.32 uA to 9.33 uA and standby from 3.91 uA to 4.64 uA. In between, the benches took the routed sequencer in place of the synthesised one, whose clock net broke the cells' fanout limit of 8, and the column controls and the column changed. The standby rise comes from the routed block's clock tree and fanout buffers (notes/flow-standby-leakage.md, measured with that change alone). The rise of the read current was not split between the changes. The iread bench simulates each of its four reads in a 100 ns segment and counts the other 900 ns of each 1 us gap at the current of the segment's last 40 ns. `make iread-full` simulates the whole 4 us instead, and gave 8.375 uA against 8.323 uA from the segments on the earlier netlist (signoff sim at tt, 67 minutes on one thread, run by hand on 2026-12-23). It was not run again on the routed sequencer.

The misses, their causes and the attempts stand in signoff/pending and in notes/. In short, nodes of the row decoder and the column controls that sit at VDD are lifted a fraction of a millivolt for more than 1 ns at ff_hot, where VDD equals the 1.32 V limit, the column drivers' data nodes are kicked above VPP at VPPE 3.46 V, and the stack nodes of the kit's own cells are coupled past the rails by input edges. The sequencer draws 3.77 uA in standby at ff_hot against the plan's 1 uA, inside the 5 uA limit.

We also ran the read, program, margin, inhibit and power-up benches once at four crossings of the ranges, outside CI (notes/crossings.md), before the latest changes to the column, the column controls and the sequencer's netlist. Every block kept working there, and the only misses of rows were those listed then. The power-up bench, which holds no row on sg13_lv stress, printed 1.67 V between two internal nodes of one of the sequencer's kit flip-flops at the slow process, -40 C and VDD 1.32 V.

## Simulation time

Each whole-macro bench spends most of its time in the kit's PSP model, about 11 us for each device and Newton iteration. The benches run gear at reltol 1e-3, the kit-cell benches without KLU. The times below are those of one run on one thread in the CI run above, with up to sixteen runs at once on the 8 cores of this machine.

| Bench | Simulated | Runs | Time of one run |
|---|---|---|---|
| read | 1.05 us, 32 reads at 200 MHz | 5 | 12.4 to 13.6 min, sharing the cores with the margin samples |
| margin (column) | one 0 and one 1 read, and a trip sweep | 200 | 12 s to 36 s, sharing the cores with the reads |
| program | 12.1 us, one operation at 10 MHz | 10 | 5.3 to 9.0 min |
| wr | one row programmed, then read | 5 | 5.4 to 6.1 min |
| program_cells | 12.1 us, kit cells | 1 | 16.1 min |
| iread | four reads in 100 ns segments, kit cells | 1 | I12.4 to 13.6 min, sharing the cores with the margin samples |
| program_full | 12.1 us | 2 | 4.5 min at ff_hot, 10.1 min at ss_cold, where the first run stopped early and the second, at reltol 3e-4, ended (notes/program-full-timestep-after-reset.md) |
| reset | a program operation reset in S4, then a read | 2 | 4.5 min |
| powerup | VDD ramp and release of RSTB, kit cells | 2 | 2.5 to 2.7 min |
| standby | 2.12 us, kit cells | 1 | 5.1 min, sharing the cores |
| model | transistor read, block tables, 32 mismatch copies, noise | 5 | 1.0 to 1.3 min |
| inhibit | operating point of the divider | 80 | under 1 s |
| logic | sequencer bench and reset test, RTL and gate netlist, Icarus | 1 | about 5 s |
| flow | OpenSTA at both libraries on the routed sequencer | 1 | about 1 s |

The OpenROAD flow of the sequencer runs in `make` before the tests and takes about 45 s on 2 cores. Each planted fault reruns its row at every corner of the row, with its own build. The whole CI run took 40 min 56 s on 8 cores and 221 CPU minutes (`/usr/bin/time` around `.ci/run`), against the plan's 30 minutes and 200 CPU minutes. That budget stands open in signoff/pending, and notes/ci-run-time.md keeps where the time goes.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It runs the benches of signoff/hulotp.toml at the corners of the locked specification, signoff/hulotp.limits.toml, and holds each figure to its limit. signoff/otp_column.toml judges the drawn column against signoff/otp_column.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

## Commands

Both commands build everything from source on a fresh machine first (xschem netlists, the sequencer through the kit's OpenROAD flow, the column's layout and a Python environment with numpy, scipy, matplotlib and pytest).

| Command | What it does |
|---|---|
| `make read` | simulates a read of all 32 words of the whole macro at the typical corner, on the extracted column |
| `make test` | runs the tests of the project's measurement code, the tests that `.ci/run` calls |

`.ci/run` runs `make test`, then `signoff run` on both configurations in signoff/ side by side, and prints signoff/pending. Other targets are `make flow` (the sequencer's place and route in build/flow), `make layout` (the column's Magic layout and GDS), `make png` (the column's picture), `make model-sweep` (the model's curve against fuse resistance), `make plots` (the datasheet's waveforms, both from a signoff run in build/signoff) and `make iread-full` (the read current over the whole 4 us at tt).
