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

Each figure below comes from a single run of `signoff sim signoff/hulotp.toml BENCH --corner CORNER`, named by its bench (the read run is `signoff sim signoff/hulotp.toml read --corner tt`), one thread each, on the schematic (xschem netlists of the leaf cells, the synthesised sequencer as kit cells at transistor level). No whole `signoff run` has been made yet, so no figure here is from a sign-off run, and the corners other than those named have not been simulated for the whole-macro benches. The wr run programmed with the sequencer as it was before the two changes to step S5 in notes/, and read with it after the first of them. Both changes act only in program.

| Row | Figure | Limit | Corner | Source | Status |
|---|---|---|---|---|---|
| read_pattern | read.bit_errors | 0 bits | tt | schematic | met, 0 (read run) |
| access_time | read.access_ns | at most 40 ns | tt | schematic | met, 22.4 ns (read run) |
| dline_margin | margin.dline_margin_mv | at least 200 mV, 40 seeds | tt, ss_cold, ff_hot, sf_cold, fs_hot | schematic, the column is not drawn yet | met, 470 mV least (fs_hot), 510 mV at ss_cold, 550 mV at tt (margin run, 200 samples) |
| read_current | iread.avg_ua | at most 20 uA | tt | schematic | not measured, the run did not finish in 120 minutes |
| standby_current | standby.idd_ua | at most 5 uA | ff_hot | schematic | met, 4.17 uA (logic 3.04, VDD analog 1.05, VPP 0.02, VPPE 0.05) |
| program_selected | program.selected_min_v | at least 3.0 V | tt, VPPE 3.14 V and 3.46 V | schematic | met, 3.12 V at 3.14 V and 3.44 V at 3.46 V (program runs) |
| program_unselected | program.unselected_max_v | at most 1.8 V | tt, VPPE 3.14 V and 3.46 V | schematic | met, 1.59 V at 3.14 V and 1.75 V at 3.46 V (program runs) |
| program_lv_stress | program.lv_max_v | at most 1.32 V | tt, VPPE 3.14 V and 3.46 V | schematic | missed, 1.48 V at both VPPE values (program runs), from internal stack nodes of logic cells |
| function_typical, function | wr.bit_errors | 0 bits | tt | schematic | met, 0 (wr run, 12 fuses blown in two rows, access 22.4 ns) |
| program_full_unselected | program_full.unselected_max_v | at most 1.8 V | ff_hot and ss_cold, VPPE 3.46 V | schematic | met, 1.75 V at ff_hot and at ss_cold (program_full runs), after two changes to step S5 |
| model_agreement, model_30k | model | 15 %, 1e-9 | | | not built |
| logic_bench, logic_reset, flow rows | logic, flow | | | | not built |

The lv_max_v figure comes from nodes inside series stacks of the sequencer's kit cells and of the row decoder. A falling gate couples such a node up to 0.3 V beyond the rails, and nothing holds it there, so it persists for tens of nanoseconds. The program runs also print the highest sg13_hv gate-source voltage, 3.9 V at tt and 4.1 V at ff_hot in the VPP_HI detector and its status shifter while VPP rises (4.4 V at ss_cold in the same devices), and a VI rise of 76 mV to 104 mV when all word lines return in S6. Both are open items.

The other targets of the plan that these runs miss are the logic's share of standby current (3.04 uA at ff_hot against a 1 uA budget, 4.17 uA in all) and the CPU time of each run.

## Simulation time

Each whole-macro bench spends about 80 % of its time in the kit's PSP model, about 40 ms for each Newton iteration of the 3500 MOS devices of the macro. The runs above took these times on one thread each, with up to eight runs at once on the 8 cores of this machine.

| Bench | Simulated | Time of one run | Target of the plan |
|---|---|---|---|
| read | 1.05 us, 32 reads at 200 MHz | 96 min | 6 min |
| iread | 4.14 us, clock running at 200 MHz | more than 120 min, stopped | |
| standby | 2.12 us | 11 min at ff_hot | |
| program | 14.8 us, one operation at 10 MHz | 61 min at tt | 3 min |
| program_full | 14.8 us | 55 min at ff_hot | 3 min |
| wr | 28.7 us of program and 0.21 us of read | 135 min at tt | 5 min |
| margin | one 0 and one 1 read, and a DC sweep of the trip point | about 17 s a sample, four runs at once | 10 s |

With the corners of the locked specification (read at five corners, program at five corners and two VPPE values, write and read at five corners) a whole `signoff run` needs about 35 CPU hours, or about 4.5 hours on 8 cores. That is far beyond the CI budget of 200 CPU minutes and 30 minutes on 8 cores, and the whole run has not been made. The budget stands as an open item in signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It runs the benches of signoff/hulotp.toml at the corners of the locked specification, signoff/hulotp.limits.toml, and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

## Commands

Both commands build everything from source on a fresh machine first (xschem netlists, the synthesised sequencer, the bench inputs and a Python environment with numpy and pytest).

| Command | What it does |
|---|---|
| `make read` | simulates a read of all 32 words of the whole macro at the typical corner (about 1.5 hours) |
| `make test` | runs the tests of the project's measurement code, the tests that `.ci/run` calls |

`.ci/run` runs `make test` and then `signoff run` on every configuration in signoff/, and prints signoff/pending.
