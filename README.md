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

The figures below come from single runs of `signoff sim signoff/hulotp.toml BENCH --corner CORNER`, one thread each, on the schematic (xschem netlists of the leaf cells, the synthesised sequencer as kit cells at transistor level). No whole `signoff run` has been made yet, so no figure here is from a sign-off run, and the corners other than those named have not been simulated for the whole-macro benches.

| Row | Figure | Limit | Corner | Source | Status |
|---|---|---|---|---|---|
RESULTROWS

The targets of the plan that these runs miss are the logic's share of standby current (3.04 uA at ff_hot against a 1 uA budget, 4.17 uA in all) and the CPU time of each run.

## Simulation time

Each whole-macro bench spends about 80 % of its time in the kit's PSP model, about 40 ms for each Newton iteration of the 3500 MOS devices of the macro. The runs above took these times on one thread of this machine (wall time of an otherwise idle core).

| Bench | Simulated | Time of one run | Target of the plan |
|---|---|---|---|
RUNTIMES

With the corners of the locked specification (read at five corners, program at five corners and two VPPE values, write and read at five corners) a whole `signoff run` needs about 35 CPU hours, or about 4.5 hours on 8 cores. That is far beyond the CI budget of 200 CPU minutes and 30 minutes on 8 cores, and the whole run has not been made. The budget stands as an open item in signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It runs the benches of signoff/hulotp.toml at the corners of the locked specification, signoff/hulotp.limits.toml, and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

## Commands

Both commands build everything from source on a fresh machine first (xschem netlists, the synthesised sequencer, the bench inputs and a Python environment with numpy and pytest).

| Command | What it does |
|---|---|
| `make read` | simulates a read of all 32 words of the whole macro at the typical corner |
| `make test` | runs the tests of the project's measurement code, the tests that `.ci/run` calls |

`.ci/run` runs `make test` and then `signoff run` on every configuration in signoff/, and prints signoff/pending.
