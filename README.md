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

RESULTS

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It runs the benches of signoff/hulotp.toml at the corners of the locked specification, signoff/hulotp.limits.toml, and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

## Commands

Both commands build everything from source on a fresh machine first (xschem netlists, the synthesised sequencer, the bench inputs and a Python environment with numpy and pytest).

| Command | What it does |
|---|---|
| `make read` | simulates a read of all 32 words of the whole macro at the typical corner |
| `make test` | runs the tests of the project's measurement code, the tests that `.ci/run` calls |

`.ci/run` runs `make test` and then `signoff run` on every configuration in signoff/, and prints signoff/pending.
