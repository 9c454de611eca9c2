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
        +-----+------+     +--+---+--+---+--+---+-- ... --+--+---+  DLINE load, sense amplifier
        | otp_inhibit|--VI--->|      |      |                |      otp_coldrv: SL drivers,
        | VI = VPPE/2|       DOUT0  DOUT1  DOUT2           DOUT7    BL pass and sink
        +------------+
```

## Results

Each figure below comes from the fourth and last CI run of 2026-12-23 (`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/hulotp.toml -j 8` on this machine), on the schematic: xschem netlists of the leaf cells and the synthesised sequencer. The iread and standby benches simulate the sequencer as kit cells at transistor level, so that the logic's current counts. The program and program_full benches run its gate netlist in Icarus through ngspice's d_cosim. The read bench and both runs of the wr bench take the gate netlist too, and run again with the kit cells when a run stops early with a timestep too small (notes/bench-operating-point-cold.md). The two forms agreed where we compared them.

| Figure | Corner | Kit cells | Gate netlist in Icarus | Runs |
|---|---|---|---|---|
| program selected_min_v | tt, VPPE 3.14 V | 3.1186 V | 3.1188 V | signoff sim, one each |
| program unselected_max_v | tt, VPPE 3.14 V | 1.5879 V | 1.5879 V | signoff sim, one each |
| program_full unselected_max_v | ff_hot, VPPE 3.46 V | 1.7548 V | 1.7549 V | signoff sim, one each |
| read access_ns | ss_cold | 23.20 ns | 22.59 ns | first and fourth CI run of 2026-12-23 |

The read figures of that last row come from two designs, before and after the thick-oxide stacks of the row decoder, which slowed WLSEL to WL by 0.9 ns at ss_cold in a block run (notes/program-lv-stress.md). The gate netlist leaves out the kit cells' delay and drive.

| Row | Figure | Limit | Corners | Source | Status |
|---|---|---|---|---|---|
| read_pattern | read.bit_errors | 0 bits | all five | schematic | met, 0 at every corner |
| access_time | read.access_ns | at most 40 ns | all five | schematic | met, 22.70 ns most (fs_hot, kit cells), 22.59 ns at ss_cold, 22.51 ns at tt |
| dline_margin | margin.dline_margin_mv | at least 200 mV, 40 seeds | all five | schematic, the column is not drawn yet | met, 470 mV least (fs_hot), 491 mV at sf_cold, 509 mV at ss_cold, 552 mV at tt, 611 mV at ff_hot |
| read_current | iread.avg_ua | at most 20 uA | tt | schematic, kit cells | met, 8.35 uA (idle with the clock running 2.26 uA) |
| standby_current | standby.idd_ua | at most 5 uA | ff_hot | schematic, kit cells | met, 4.13 uA (logic 3.02 uA) |
| program_selected | program.selected_min_v | at least 3.0 V | all five, VPPE 3.14 V and 3.46 V | schematic | met, 3.11 V least (ff_hot, 3.14 V) |
| program_unselected | program.unselected_max_v | at most 1.8 V | all five, VPPE 3.14 V and 3.46 V | schematic | met, 1.758 V most (ff_hot, 3.46 V) |
| program_lv_stress | program.lv_max_v | at most 1.32 V | all five, VPPE 3.14 V and 3.46 V | schematic, without the sequencer's cells | missed at ff_hot, 1.3318 V at 3.46 V and 1.3308 V at 3.14 V, met at the other four (1.2193 V most, tt) |
| function_typical, function | wr.bit_errors | 0 bits | tt, all five | schematic | met, 0 at every corner, 12 fuses blown in two rows (access 22.59 ns most, ss_cold) |
| program_full_unselected | program_full.unselected_max_v | at most 1.8 V | ff_hot and ss_cold, VPPE 3.46 V | schematic | met, 1.7549 V at ff_hot, 1.7493 V at ss_cold |
| model_agreement, model_30k | model | 15 %, 1e-9 | | | not built |
| logic_bench, logic_reset, flow rows | logic, flow | | | | not built |

The read at fs_hot stopped early with the gate netlist in Icarus and ran again with the kit cells. Every other read, program and wr run took the gate netlist.

Before the thick-oxide stacks of the row decoder and of the SL pull-down gates, lv_max_v reached 1.45 V at tt (first CI run of 2026-12-23). Floating nodes inside their series stacks were coupled 0.25 V past a rail and stayed there. At ff_hot VDD is 1.32 V, the limit itself, and driven nodes that an HV edge kicks a few millivolts past VDD settle more slowly than 1 ns (notes/program-lv-stress.md). The benches with the gate netlist in Icarus do not see the sequencer's own cells, which gave 1.48 V at tt at transistor level. The program runs also print the highest sg13_hv gate-source voltage, 4.41 V at sf_cold and VPPE 3.46 V, and a VI rise of 54 mV to 106 mV when all word lines return in S6. These stand open in signoff/pending.

The iread bench simulates each of its four reads in a 100 ns segment and counts the other 900 ns of each 1 us gap at the current of the segment's last 40 ns, when the clock gate holds the sequencer still. We have not compared it with a run of the whole 4 us.

The other target of the plan that these runs miss is the logic's share of standby current (3.02 uA at ff_hot against a 1 uA budget, 4.13 uA in all).

## Simulation time

Each whole-macro bench spends most of its time in the kit's PSP model, about 11 us for each device and Newton iteration, so about 40 ms for each iteration of the 3550 MOS devices of the macro with the sequencer at transistor level (2360 with it in Icarus). The benches run gear at reltol 1e-3, and iread and standby at 1e-4. The times are those of one run on one thread, with eight runs at once on the 8 cores of this machine, from the CI run above.

| Bench | Simulated | Time of one run | Target of the plan |
|---|---|---|---|
| read | 1.05 us, 32 reads at 200 MHz | 20 min with the gate netlist in Icarus, 50 min at fs_hot (a try that stopped, then the kit cells) | 6 min |
| iread | 0.53 us, four reads in 100 ns segments, reltol 1e-4 | 31 min at tt | |
| standby | 2.12 us, reltol 1e-4 | 11 min at ff_hot | |
| program | 12.1 us, one operation at 10 MHz | 10 to 12 min | 3 min |
| program_full | 12.1 us | 10 to 11 min | 3 min |
| wr | 23.5 us of program and 0.21 us of read | 22 to 26 min | 5 min |
| margin | one 0 and one 1 read, and a DC sweep of the trip point | 12 to 24 s a sample | 10 s |

The whole CI run above took 73 minutes on the 8 cores of this machine and 462 CPU minutes (`time .ci/run`), against the plan's 30 minutes and 200 CPU minutes. The sign-off part took 64 minutes and the planted fault 10 minutes. The budget stands open in signoff/pending, and notes/ci-run-time.md keeps the earlier runs and what remains to cut.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It runs the benches of signoff/hulotp.toml at the corners of the locked specification, signoff/hulotp.limits.toml, and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

## Commands

Both commands build everything from source on a fresh machine first (xschem netlists, the synthesised sequencer, the bench inputs and a Python environment with numpy and pytest).

| Command | What it does |
|---|---|
| `make read` | simulates a read of all 32 words of the whole macro at the typical corner (about 25 minutes) |
| `make test` | runs the tests of the project's measurement code, the tests that `.ci/run` calls |

`.ci/run` runs `make test` and then `signoff run` on every configuration in signoff/, and prints signoff/pending.
