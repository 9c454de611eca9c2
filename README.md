# hulotp

hulotp is a 256-bit antifuse one-time programmable memory for IHP SG13G2. It holds trim and configuration words of sensor chips and reads them in 40 ns or less from a 1.08 V to 1.32 V supply, from -40 C to 125 C. Programming uses a second supply, VPPE, of 3.14 V to 3.46 V.

Each cell stores two bits with the multi-bit compressed cell of "Design of small-area multi-bit antifuse-type 1 kbit OTP memory" (section 2). A cell is one sg13_hv NMOS access device and three sg13_lv PMOS antifuses on the source lines SLG, SLB and SLA. At most one fuse of a cell is blown, which gives four states. The array has 16 rows by 8 columns, a read returns one bit from each column, and 32 addresses cover the array.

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

The column drivers hold 55 thick-oxide devices each. The controls that are the same for every column (type selects, VI and VPPE enables, sink and pass timing) are decoded once in otp_colctl and shifted to VPP there, so that the macro holds 1788 MOS devices without the sequencer, against 2360 before the cut.

## Drawn column

The column is drawn in Magic by layout/otp_column.tcl from the kit's device generators. It is one flat cell of 7.2 um by 64.82 um (466.7 um²). The sixteen cells stack along the bitline at a pitch of 2.92 um, each in its own n-well with an ntap, and the periphery (BL precharge, isolation, DLINE precharge and load, sense amplifier and output latch) sits below cell 0 with ptaps near every NMOS. Every line that crosses the column ends at both edges, so columns abut.

![otp_column](doc/otp_column.png)

The picture is drawn by layout/png.py from the GDS that `make layout` writes (`make png`), with the column turned on its side. DRC is clean, LVS matches the schematic, and Magic's extraction gives 75.7 fF of wiring capacitance in the whole column (BL 14.8 fF, DLINE 3.4 fF, SLG and SLA 10.8 fF, SLB 13.0 fF, CI run below). Magic gives no well capacitance for this kit, so the array generator adds 7 fF from every cell node to VSS, the kit's well diode at VI (notes/column-layout.md).

Every whole-macro bench simulates the extracted column. The benches that need a fuse pattern build the array from the netlist that signoff hands them, one copy of the column for each column, and put a resistor in place of each blown fuse, found by its nets (tools/pattern.py). The column drivers, column controls, WL drivers, row decoder, VPP switch and inhibit are simulated from their schematics.

## Sequencer

The sequencer (rtl/otp_seq.sv) is 18 flip-flops of the kit's standard cells with a gated clock. Its output decode is written as kit cells, so that each control changes from at most one state bit per edge and cannot glitch. The kit's stock OpenROAD flow places and routes it (flow/, `make flow`, about a minute on 2 cores) at the kit's slow and fast libraries with a 5 % on-chip variation derate. The whole-macro benches take what it routed: the kit-cell benches simulate its netlist from write_cdl with the kit's cell SPICE (tools/seqnet.py), and the others run its final gate netlist in Icarus through ngspice's d_cosim.

The logic bench (benches/otp_seq_tb.sv) is a self-checking testbench around a behavioural model of the array, its drivers and the VPP switch (benches/otp_array_model.sv). It reads all 32 words and programs two rows, checks every read edge and every program step with its cycle count, takes a reset in every step, and asserts the bias rules of the lines on every clock and VPP edge (a sink only with its BL pass off and its SL at VPPE or VSS, an SL that moves under an active WL only against a floating BL, VI only with the inhibit on, VPPE only with VPP_HI). VPP_LO and VPP_HI follow PGMEN with delays drawn from a fixed seed, at random phase to the clock. The reset test (benches/otp_seq_reset_tb.sv) fails on any unknown or floating output after reset. Both run on the RTL and on the routed gate netlist (tools/logicrun.py).

## Error model

The error model (model/) integrates the two nodes of a read, BL and DLINE, joined by the isolation device, from their precharge levels to the SAENB edge:

    C_BL dV_BL/dt = -I_cell(V_BL, R) - I_leak(V_BL) + I_iso(V_DL, V_BL)
    C_DL dV_DL/dt =  I_load(V_DL)   - I_iso(V_DL, V_BL)

I_cell is solved from the access device, the fuse resistance R and the SL pull-down in series, so the model takes any R. Every table comes from block simulations of the extracted column and the schematic drivers that the model bench makes at the corner of its run. The trip-point and DLINE-level spreads come from 32 copies of the sense amplifier, the cell path and the load in one deck with the kit's mismatch sections (seed 11), and the noise of the decision is an estimate from .noise at the trip point. The bench also reads a 0 and a 1 on the extracted column and compares the two margins (notes/model.md).

MODELRESULTS

## Results

Each figure below comes from the CI run of 2026-12-23 at commit fc9b5c2 (`.ci/run` on a clean clone with an empty HOME, 8 cores), on the extracted column with the rest of the macro from its schematics. The CI run at 7a7c388 before it, with the same circuits and benches, gave the same figures. The read, wr, program, program_full and reset benches run the sequencer's gate netlist in Icarus through ngspice's d_cosim. The iread, standby, power-up and program_cells benches simulate the sequencer as kit cells at transistor level.

| Row | Figure | Limit | Corners | Result |
|---|---|---|---|---|
| read_pattern | read.bit_errors | 0 bits | all five | met, 0 at every corner |
| access_time | read.access_ns | at most 40 ns | all five | met, 22.699 ns most (ss_cold), 22.508 ns least (ff_hot) |
| dline_margin | margin.dline_margin_mv | at least 200 mV, 40 seeds | all five | met, 481.1 mV least (sf_cold), 563.3 mV least at tt |
| read_current | iread.avg_ua | at most 20 uA | tt | met, 8.32 uA (idle with the clock running 2.05 uA) |
| standby_current | standby.idd_ua | at most 5 uA | ff_hot | met, 3.91 uA (logic 3.02 uA) |
| program_selected | program.selected_min_v | at least 3.0 V | all five, VPPE 3.14 V and 3.46 V | met, 3.1149 V least (ff_hot, 3.14 V) |
| program_unselected | program.unselected_max_v | at most 1.8 V | all five, both VPPE | met, 1.7469 V most (ff_hot, 3.46 V) |
| program_lv_stress | program.lv_max_v | at most 1.32 V | all five, both VPPE | missed at ff_hot, 1.3211 V (VPPE 3.46 V) and 1.3210 V (3.14 V), met at the other four (1.2013 V most, tt) |
| function_typical, function | wr.bit_errors | 0 bits | tt, all five | met, 0 at every corner |
| program_full_unselected | program_full.unselected_max_v | at most 1.8 V | ss_cold and ff_hot, VPPE 3.46 V | met, 1.7399 V at ff_hot, 1.7328 V at ss_cold |
| program_hv_gate | program.hv_gate_max_v | at most 3.56 V | all five, both VPPE | missed at every corner at VPPE 3.46 V (3.5624 V at tt to 3.584 V at ff_hot), met at 3.14 V (3.3048 V most) |
| program_cells | program_cells.lv_max_v | at most 1.32 V | ff_hot, VPPE 3.46 V | missed, 1.4557 V |
| reset_fuse | reset.fuse_max_v | at most 1.8 V | ss_cold and ff_hot, VPPE 3.46 V | missed, 2.066 V (ss_cold) and 2.1885 V (ff_hot) |
| reset_read | reset.bit_errors | 0 bits | ss_cold and ff_hot, VPPE 3.46 V | met, 0 at both |
| powerup_fuse | powerup.fuse_max_v | at most 1.8 V | ss_cold and ff_hot, VPPE 3.46 V | met, 0.1385 V most (ss_cold) |
| powerup_hv_gate | powerup.hv_gate_max_v | at most 3.56 V | ss_cold and ff_hot, VPPE 3.46 V | met, 3.5231 V most (ff_hot) |
| vi_divider | inhibit.vi_error_mv | within 20 mV, 40 seeds | ss_cold and ff_hot, VPPE 3.46 V | met, -4.809 mV to 3.262 mV |
| model_agreement, model_30k | model | 15 %, 1e-9 | | not built |
| logic_bench, logic_reset, flow rows | logic, flow | | | not built |

The rows from program_full_unselected down are the project's own, beside the specification's. The whole-macro configuration ended SIGNOFF OPEN, with every miss listed in signoff/pending, and its planted fault (the VPP_HI detector biased from VDD) was caught. The column's configuration (signoff/otp_column.toml) ended SIGNOFF PASS with DRC, LVS, extraction and the dline_margin row, and its planted fault (two cell wells merged) failed LVS.

The program benches also print VI at the S1 edge, which stayed within -3.39 mV and +1.85 mV of VPPE/2 at every corner. With the divider's mismatch added, the highest unselected fuse stays under 1.76 V.

The iread bench simulates each of its four reads in a 100 ns segment and counts the other 900 ns of each 1 us gap at the current of the segment's last 40 ns. `make iread-full` simulates the whole 4 us instead. It gave 8.375 uA on average and 2.15 uA in the idle gaps, against 8.323 uA and 2.05 uA from the segments (signoff sim at tt, extracted column, sequencer as kit cells, 67 minutes on one thread, run by hand on 2026-12-23).

The misses, their causes and the attempts so far stand in signoff/pending and in notes/. In short, DLINE rises about 1 mV past VDD for more than 1 ns at ff_hot, the column drivers' data nodes are kicked above VPP at VPPE 3.46 V, the kit's four-input gates of the sequencer pull their stack nodes below VSS, and a reset in S4 lets the SLs at VI fall before the SL at VPPE. The sequencer draws 3.02 uA in standby at ff_hot against the plan's 1 uA, inside the 5 uA limit.

We also ran the read, program, margin, inhibit and power-up benches once at four crossings of the ranges, outside CI (notes/crossings.md). Every block kept working there, and the only misses of rows were those above. The power-up bench, which holds no row on sg13_lv stress, printed 1.67 V between two internal nodes of one of the sequencer's kit flip-flops at the slow process, -40 C and VDD 1.32 V.

## Simulation time

Each whole-macro bench spends most of its time in the kit's PSP model, about 11 us for each device and Newton iteration. The benches run gear at reltol 1e-3, the kit-cell benches without KLU. The times below are those of one run on one thread in the CI run above, with up to sixteen runs at once on the 8 cores of this machine.

| Bench | Simulated | Runs | Time of one run |
|---|---|---|---|
| read | 1.05 us, 32 reads at 200 MHz | 5 | 15.0 to 16.1 min, sharing the cores with the margin samples |
| margin (column) | one 0 and one 1 read, and a trip sweep | 200 | 15 s to 53 s, sharing the cores with the reads |
| program | 12.1 us, one operation at 10 MHz | 10 | 5.0 to 6.0 min (8.3 and 10.7 min at tt, sharing the cores) |
| wr | one row programmed, then read | 5 | 6.0 to 6.7 min |
| program_cells | 12.1 us, kit cells | 1 | 15.4 min |
| iread | four reads in 100 ns segments, kit cells | 1 | 15.0 min, sharing the cores |
| program_full | 12.1 us | 2 | 4.9 to 5.0 min |
| reset | a program operation reset in S4, then a read | 2 | 4.6 to 4.9 min |
| powerup | VDD ramp and release of RSTB, kit cells | 2 | 2.6 to 3.7 min |
| standby | 2.12 us, kit cells | 1 | 6.5 min, sharing the cores |
| inhibit | operating point of the divider | 80 | under 1 s |

The whole CI run took 40 min 29 s on 8 cores and 237 CPU minutes (`/usr/bin/time` around `.ci/run`), against the plan's 30 minutes and 200 CPU minutes. The run at 7a7c388 took 43 min 55 s and 255 CPU minutes, with a hand run sharing the machine. The two configurations run side by side, so the first 12 minutes shared the cores two to one. That budget stands open in signoff/pending, and notes/ci-run-time.md keeps where the time goes.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It runs the benches of signoff/hulotp.toml at the corners of the locked specification, signoff/hulotp.limits.toml, and holds each figure to its limit. signoff/otp_column.toml judges the drawn column against signoff/otp_column.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

## Commands

Both commands build everything from source on a fresh machine first (xschem netlists, the synthesised sequencer, the column's layout and a Python environment with numpy and pytest).

| Command | What it does |
|---|---|
| `make read` | simulates a read of all 32 words of the whole macro at the typical corner, on the extracted column |
| `make test` | runs the tests of the project's measurement code, the tests that `.ci/run` calls |

`.ci/run` runs `make test`, then `signoff run` on both configurations in signoff/ side by side, and prints signoff/pending. Other targets are `make layout` (the column's Magic layout and GDS), `make png` (the picture above) and `make iread-full` (the read current over the whole 4 us at tt).
