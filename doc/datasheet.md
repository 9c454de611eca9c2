# hulotp datasheet

hulotp is a 256-bit antifuse one-time programmable memory for IHP SG13G2. It holds trim and configuration words in sensor chips. It reads an 8-bit word within 40 ns from a 1.08 V to 1.32 V supply at a 200 MHz clock, from -40 C to 125 C, and is programmed from a second supply, VPPE, of 3.14 V to 3.46 V. No charge pump, trim or redundancy is inside the macro.

Each cell stores two bits with the multi-bit compressed cell of "Design of small-area multi-bit antifuse-type 1 kbit OTP memory" (section 2). A cell is one sg13_hv NMOS access device and three sg13_lv PMOS antifuses, whose gates sit on the source lines SLG, SLB and SLA. Programming breaks the gate oxide of at most one of the three, so a cell has four states. The array has 16 rows by 8 columns of cells. A read returns one bit of each column, and A0 selects which of the two bits of a cell is read, so 32 addresses cover the 256 bits.

| Bits at A0=1, A0=0 | Blown fuse | Read at A0=0 | Read at A0=1 |
|---|---|---|---|
| 00 | SLG | 0 | 0 |
| 01 | SLB | 1 | 0 |
| 10 | SLA | 0 | 1 |
| 11 | none (blank) | 1 | 1 |

A blank macro reads 0xff at every address. Programming writes the 16 bits of one row, both words of A0, in one operation.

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
CLK --->|  otp_seq   |---->|  otp_rowdec (A4..A1)                        |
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

| Block | Contents |
|---|---|
| otp_column | 16 cells on one bitline, BL precharge from VPP, sg13_hv isolation device from BL to DLINE, DLINE precharge and high-impedance load, clocked-inverter sense amplifier with its output latch. Drawn in Magic. |
| otp_coldrv | the three SL drivers of a column (VPP, VI or VSS each) and its program BL driver (current-limited sink and a pass to VI) |
| otp_colctl | controls shared by the eight column drivers, shifted to VPP once |
| otp_rowdec, otp_wldrv | 4-to-16 decoder and sixteen VDD-to-VPP word-line drivers |
| otp_vppsw | VPP switch (VDD leg through an sg13_hv NMOS, VPPE leg through an sg13_hv PMOS), status outputs VPP_LO and VPP_HI, power-up hold |
| otp_inhibit | VI = VPPE/2 from a matched rppd divider, on in program only |
| otp_seq | read and program sequencer, 18 flip-flops of the kit's standard cells, clock gated while idle |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | core supply 1.08 V to 1.32 V, ground |
| VPPE | supply | program supply 3.14 V to 3.46 V, present whenever VDD is |
| CLK | input | 200 MHz for reads, 10 MHz for program |
| RSTB | input | asynchronous reset, active low |
| READ, PGM | input | requests, sampled on the rising edge of CLK while BUSY is low. READ wins when both are high. |
| A[4:0] | input | word address, held until BUSY falls. Program uses A[4:1]. |
| DIN[15:0] | input | program data, DIN[7:0] for the word at A0=0 and DIN[15:8] for the word at A0=1, held until BUSY falls |
| DOUT[7:0] | output | read data, held until the next read |
| BUSY | output | high from the sampling edge until the sequence ends and VPP is back at VDD |

A and DIN are not registered inside the macro. The host holds them from the edge that samples the request until BUSY falls.

## Read

A read takes six clock cycles. Edges are counted from the CLK edge that samples READ.

| Edge | Action |
|---|---|
| 0 | BUSY rises. The SLs of every column take the bias of A0. BL and DLINE precharge to VDD, isolation on. |
| 1 | Precharge off. The WL of the row rises to VPP (VDD in read). DLINE load on. |
| 4 | SAENB falls and the clocked inverter resolves DLINE into the output latch. DOUT is valid. |
| 5 | SAENB rises and the latch holds DOUT. WL off. BUSY falls. |
| 6 | Load and isolation off, DLINE held at VDD. A new request can be sampled. |

```
edge         0     1     2     3     4     5     6
CLK       __/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__
READ      ~~~~~~\_____________________________________
BUSY      ______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______
BLPRE     ______/~~~~~\_______________________________
WL        ____________/~~~~~~~~~~~~~~~~~~~~~~\_______
LOADB     ~~~~~~~~~~~~\_____________________________/~
SAENB     ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_____/~~~~~~~
DOUT      ==============================X=============
```

A blown fuse to a low SL discharges the bitline through the access device. The isolation device passes the fall to DLINE only once BL is about a threshold below its gate, so DLINE falls late and the load holds a 1 near VDD against the leakage of the other fifteen cells. The access time is the READ setup, four cycles and the delay of the sense amplifier. At 200 MHz it is about 23 ns from a READ that arrives a quarter cycle before the sampling edge, and up to one cycle longer from a READ launched on the edge before.

## Program

One program operation writes the 16 bits of DIN into the row at A[4:1], all eight columns at once, in four sub-pulses. The steps below are counted in cycles of the 10 MHz program clock.

| Step | Cycles | Action |
|---|---|---|
| P0 | 1 | PGM sampled, BUSY high. Isolation off, DLINE held at VDD. All lines at VSS. |
| P1 | until VPP_HI | The VPP switch opens its VDD leg and connects VPPE. |
| P2 | 4 | Inhibit on. All WLs to VPP, every BL and SL to VI. Every cell node goes to VI. |
| S1 | 1 | The WLs of the other rows fall, and their cell nodes float. |
| S2 | 1 | The BL passes of the programming columns turn off, so those BLs float at VI. |
| S3 | 1 | In each programming column the SL of its data type rises to VPPE. |
| S4 | 16 | Sinks on. The BL and the selected cell node go to VSS, and the selected fuse sees VPPE. |
| S5 | 3 | The SL falls to VSS while the sinks still hold the selected node. Then the sinks turn off, and the SL returns to VI with the BL passes. |
| S6 | 2 | All WLs to VPP, restoring every cell node to VI. S1 to S6 run four times. |
| P3 | 2 | All WLs to VSS, then every SL and BL to VSS. |
| P4 | 1 | Inhibit off. |
| P5 | until VPP_LO | VPP is discharged to VDD and the VDD leg closes. BUSY falls. |

A column whose two bits are 11 takes no part, and its BL and SLs stay at VI. One operation takes 104 cycles plus the two supply waits. In the program bench at 10 MHz and tt BUSY was high for 11.1 us (CI run of 2026-12-24 at 18741a1).

```
step      P0 P1   P2    S1 S2 S3  S4 (16)   S5  S6   x4    P3 P4 P5
PGMEN     __/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~ ... ~~~~~~~~\____
VPP       VDD  /~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~ ... ~~~~~~~~~~~\_ VDD
WL sel    ________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~ ... ~~~~\_________
WL other  ________/~~~~~\_______________________/~~~~ ... ~~~~\_________
SL type   ________/~~VI~~~~~~~~~~/~VPPE~~~~~~~\_/~VI~ ... ~~~~~~~\______
BL        ________/~~VI~~~~~~~~~~~~~~\__________/~VI~ ... ~~~~~~~\______
SINK      ___________________________/~~~~~~~~~\_____ ... ______________
```

The sinks are on only while the SL of the data type is at VPPE or falling to VSS, never while it is at VI and never with the BL pass on. A fuse blown by an earlier operation therefore draws its current from VPPE and never from VI, so repeating an operation with the same data is safe.

### Reset

A reset returns every control of the sequencer to idle at once, with no clock. The column controls then take the SL of the data type to VSS through its pull-down stack while the other two SLs stay at VI, as in S5, turn the SL pull-ups off within a few nanoseconds, and turn the pull-downs of the other two on only once the VI select has fallen, so that those SLs first follow VI down through their passes. The VPP switch discharges VPP on its own before its VDD leg closes, and BUSY stays high until VPP_LO, so no read can start on a high VPP. The data selects the stack that is opened, so DIN must be held through a reset as well.

## Line bias

Levels of every line in each mode. VPP is VDD in read and standby and VPPE in program. T is the SL of the data type of a programming column (SLG for 00, SLB for 01, SLA for 10).

| Line | Standby | Read, A0=0 | Read, A0=1 |
|---|---|---|---|
| WL, selected row | VSS | VDD | VDD |
| WL, other rows | VSS | VSS | VSS |
| SLG | VSS | VSS | VSS |
| SLB | VSS | VDD | VSS |
| SLA | VSS | VSS | VDD |
| BL | VSS | precharged to VDD, falls when the cell reads 0 | precharged to VDD, falls when the cell reads 0 |
| DLINE | VDD | precharged to VDD, load to VDD | precharged to VDD, load to VDD |
| VI | VSS | VSS | VSS |
| VPP | VDD | VDD | VDD |

| Line | P2 | S1, S2 | S3 | S4 | S5 | S6 |
|---|---|---|---|---|---|---|
| WL, selected row | VPPE | VPPE | VPPE | VPPE | VPPE | VPPE |
| WL, other rows | VPPE | VSS | VSS | VSS | VSS | VPPE |
| T, programming column | VI | VI | VPPE | VPPE | VSS, then VI | VI |
| other SLs, programming column | VI | VI | VI | VI | VI | VI |
| BL, programming column | VI | VI, floating from S2 | floating at VI | VSS (sink) | VSS, then VI | VI |
| SLs and BL, column with data 11 | VI | VI | VI | VI | VI | VI |
| VI | VPPE/2 | VPPE/2 | VPPE/2 | VPPE/2 | VPPE/2 | VPPE/2 |

In P0, P1, P4 and P5 every WL, SL and BL is at VSS, and in P3 they go there.

During S4 the fuses see the following voltages.

| Fuse | Voltage across it |
|---|---|
| type T of the selected cell in a programming column | VPPE less the drops of the VPP switch and the sink, at least 3.0 V |
| other types of the same cell | VI |
| type T in the other rows of a programming column | VPPE less the floating node, which starts at VI |
| any fuse of a column that takes no part | at most VI |

VI = VPPE/2 sits in the middle of the window between VPPE - 1.8 V and 1.8 V. At VPPE = 3.46 V it is 1.73 V, 70 mV inside both ends.

## Results

Every figure in this section comes from the CI run of 2026-12-24 at commit 18741a1 (`.ci/run` on a clean clone, signoff run on both configurations), unless a row says otherwise. The transistor figures are simulated on the extracted column, with the column drivers, column controls, WL drivers, row decoder, VPP switch and inhibit from their schematics. The read, wr, program, program_full and reset benches run the routed sequencer's gate netlist in Icarus, and the iread, standby, power-up and program_cells benches its kit cells at transistor level. Figures marked (model) come from the error model, whose tables are simulated in the same run at the same corner.

Specification rows, at every corner of the specification (two values are VPPE 3.14 V / 3.46 V):

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Read errors, all 32 words at 10 kOhm | 0 bits | 0 | 0 | 0 | 0 | 0 |
| Access time | at most 40 ns | 22.572 | 22.695 | 22.508 | 22.614 | 22.626 |
| DLINE margin, 40 mismatch seeds, least (extracted column) | at least 200 mV | 560.5 | 500.9 | 612.7 | 479.3 | 478.7 |
| Read current, one read per us | at most 20 uA | 9.33 | | | | |
| Standby current, CLK stopped | at most 5 uA | | | 4.64 | | |
| Selected fuse, least (V) | at least 3.0 V | 3.1204 / 3.4414 | 3.1259 / 3.4461 | 3.1149 / 3.4364 | 3.1285 / 3.4490 | 3.1243 / 3.4450 |
| Unselected fuse, most (V) | at most 1.8 V | 1.5774 / 1.7363 | 1.5681 / 1.7278 | 1.5873 / 1.7465 | 1.5733 / 1.7321 | 1.5743 / 1.7328 |
| sg13_lv stress in program (V) | at most 1.32 V | 1.2008 / 1.2009 | 1.0870 / 1.0837 | **1.3207 / 1.3206** | 1.0809 / 1.0821 | 1.0825 / 1.0830 |
| Write and read back, bit errors | 0 bits | 0 | 0 | 0 | 0 | 0 |
| Model margin against the transistors (model) | at most 15 % | 1.26 | 1.17 | 1.01 | 3.67 | 1.90 |
| Error probability at 30 kOhm, log10 (model, stretch) | at most -9 | -1270 | -976 | -1427 | -1162 | -899 |

Rows of our own, at the corners named:

| Row | Limit | Result |
|---|---|---|
| Unselected fuse, data 00 into a row whose neighbours are blown on SLG | at most 1.8 V | 1.7328 V (ss_cold), 1.7398 V (ff_hot) |
| sg13_hv gate stress in program, held for 1 ns | at most 3.56 V | met at VPPE 3.14 V (3.3051 V most, fs_hot), missed at 3.46 V at every corner (3.5625 V at tt to 3.5843 V at ff_hot) |
| sg13_lv stress in program, sequencer as kit cells | at most 1.32 V | missed, 1.4162 V (ff_hot, VPPE 3.46 V) |
| VI error against VPPE/2, 40 seeds | within 20 mV | -4.809 mV to 3.262 mV |
| Intact fuses through a reset in S4 | at most 1.8 V | 1.7438 V (ss_cold), 1.7333 V (ff_hot) |
| Read right after that reset | 0 bits | 0 at both |
| Intact fuses at power-up with VPPE present | at most 1.8 V | 0.176 V (ss_cold), 0.084 V (ff_hot) |
| sg13_hv gate stress at power-up | at most 3.56 V | 3.4933 V (ss_cold), 3.5231 V (ff_hot) |
| Largest fuse resistance read at 1e-9 (model) | at least 10 kOhm | 70.7 kOhm (ss_cold) to 191 kOhm (ff_hot) |
| Sequencer bench failures, reset unknowns | 0 | 0, 0 |
| Setup and hold slack of the routed sequencer, slow and fast libraries, 5 % derate | at least 0 ns | setup 1.398 ns and hold 0.231 ns (slow), setup 2.216 ns and hold 0.067 ns (fast) |
| Routing violations of the sequencer | 0 | 0 |

Three rows are missed, and they stand in the open list of the project with their causes and the attempts made on them.

- The sg13_lv stress in program misses at ff_hot by 0.7 mV. At ff_hot VDD is 1.32 V, the limit itself, so a node driven at VDD that a VPP or BL edge lifts a fraction of a millivolt for more than 1 ns counts. The pairs left are in the row decoder and the column controls.
- The sg13_hv gate stress misses at VPPE 3.46 V by 2.5 mV to 24 mV. The data nodes of the column drivers and the shared LVI_H line are kicked above VPP when the lines under their passes move.
- With the sequencer as kit cells, the middle node of a series stack in a kit cell is coupled past a rail by an input edge and returns over several nanoseconds. The flip-flops and the clock gate alone reach 1.405 V (notes/program-cells-stress.md, from a hand run on the same netlist), so the kit's own cells cannot meet this row.

Other figures of the same run: the read current was 2.06 uA between reads, the sequencer took 3.77 uA of the standby current, VI stayed within -3.42 mV and +1.83 mV of VPPE/2 at the S1 edges, and the column's trip-point sigma from mismatch was 6.6 mV to 7.1 mV (model bench).

## Curves

![Margin and error probability against fuse resistance](model_margin.png)

The margin of the worse of a 0 and a 1 against fuse resistance, without mismatch, and log10 of the read-error probability of a bit with the trip-point, DLINE-level and noise spreads (error model, `make model-sweep` from the model tables of the CI run above). A fuse reads with an error probability of at most 1e-9 up to 70.7 kOhm at ss_cold and 191 kOhm at ff_hot. Above that the 0 no longer falls to the trip point within the three WL cycles of a 200 MHz read.

![Read](read.png)

A 0 on row 0 and then a 1 on row 1 at A0=1, on the extracted column with its real drivers at tt (the model bench's transistor read in the CI run above, `make plots`). BL falls through the blown fuse, and DLINE follows only once BL is about a threshold below the isolation device's gate. SAENB latches DOUT at edge 4.

![Program](program.png)

One program operation into row 5 of the program pattern at tt and VPPE 3.46 V (the program bench in the CI run above, `make plots`). Column 7 is the one cell of the row that blows, on SLB. The four sub-pulses take the selected fuse to VPPE while the fuses of the floating rows stay near VPPE - VI, and every line returns to VI between them.

![Column layout](otp_column.png)

The drawn column, 7.2 um by 64.82 um, turned on its side (layout/otp_column.tcl).

## From the 0.18 um reference to SG13G2

The reference cell was published for a 0.18 um process with a 1.8 V logic supply, 1.8 V thin-oxide PMOS antifuses, 5 V access devices and an 8.0 V program supply ("Design of small-area multi-bit antifuse-type 1 kbit OTP memory", sections 1 and 2). hulotp keeps the cell, its encoding of two bits into one of three fuses, its SL bias by A0 in read and its clocked-inverter sense amplifier. The rest changed with the supplies.

| Item | Reference | hulotp | Why |
|---|---|---|---|
| Core supply | 1.8 V | 1.08 V to 1.32 V | SG13G2's core devices (sg13_lv) |
| Antifuse | 1.8 V thin-oxide PMOS | sg13_lv PMOS, source, drain and well on the cell node | the thinnest oxide of the kit breaks at the lowest voltage |
| Access, WL and SL devices | 5 V devices | sg13_hv, 3.3 V rated, drawn at L of 0.6 um (NMOS) and 0.5 um (PMOS) where they switch near VPPE | the kit's thick-oxide device |
| Program supply | 8.0 V | 3.14 V to 3.46 V | the sg13_hv rating. The selected fuse must see 3.0 V, so the drops of the VPP switch and the sink are budgeted at 90 mV |
| Unselected lines in program | floating | held at VI = VPPE/2 | with 3.0 V to break a fuse and 1.8 V allowed across an intact one, the window is too narrow for floating lines, so every line that is not driven to VPPE or VSS is held in the middle |
| Program pulse | one pulse | four sub-pulses, every cell node restored to VI between them, the SL returned through VSS | the nodes of unselected rows float under an SL at VPPE and leak toward the 0 V bitline at 125 C. The restore bounds the drift to one sub-pulse, and the return through VSS keeps the charge of blown fuses out of VI |
| Read bitline | BL and DLINE joined by a switch | sg13_hv isolation device between them, off in program | a BL at VI or VPPE never reaches the sense amplifier |
| VPP switch | two PMOS switches | sg13_hv NMOS from VDD, with its gate held at VPPE, and an sg13_hv PMOS from VPPE. Status outputs VPP_LO and VPP_HI, and a power-up hold | a PMOS from VDD with its well on VPPE would not turn on at 1.08 V. The sequencer waits on the status outputs, and the hold keeps VPPE off every line until VDD is up and RSTB is released |
| Data input | two bytes written into a buffer | DIN[15:0] held by the host | keeps the sequencer at 18 flip-flops, which matters for standby leakage at 125 C |
| Array | 64 rows by 8 columns, 1 kbit | 16 rows by 8 columns, 256 bits | the size of a trim store |

## Limits of use

- The 40 ns access time holds at the 200 MHz read clock. At 110 MHz, a read whose READ is launched on the CLK edge before the sampling edge takes more than 40 ns.
- The standby current holds with CLK stopped. With the read clock running while the macro is idle, the standby current at ff_hot is above the 5 uA limit.
- Writing different data into a programmed row is not allowed. It would leave two blown fuses in a cell, which then reads as neither value. Repeating an operation with the same data is safe.
- The sg13_hv devices see up to 3.46 V at the top of the VPPE range, against the kit's 3.3 V rating. The access device sees it gate to source only with its drain and source near VSS.
- Program verification and redundancy are not part of this macro. A bit that did not blow reads as 1 and must be found by a read after programming.
- VPPE must be present whenever VDD is.
- DIN must be held from the edge that samples PGM until BUSY falls, through a reset as well, since the reset discharges the lines through the pull-downs that DIN selects. A DIN that changes at a reset during program can leave an intact fuse above 1.8 V. This case is open in the design review (R26) and was not simulated.
- VDD must not collapse during a program operation. The fuse stress in that case was not simulated and is open in the design review (R27).

## What was run and what was not

- Every figure above was simulated in ngspice with the kit's models at the corners of the specification, or computed by the error model from tables simulated in the same run. Nothing was measured on silicon.
- The column is extracted with capacitance only. The drivers, decoder, VPP switch and inhibit are simulated from their schematics with estimated wire loads, since they are not drawn yet.
- The co-simulated benches leave out the sequencer's cell delays, drive and stress. The kit-cell benches (iread, standby, power-up, program_cells) include them.
- The noise of the sense decision is an estimate from .noise at the trip point, since ngspice's devices are silent in transient. It is below 0.8 mV at every corner, against a trip-point sigma of about 7 mV.
- Mismatch was run on the DLINE margin (40 seeds a corner), the VI divider (40 seeds at two corners) and the model's 32 copies of the sense amplifier, cell path and load. The program and reset benches run without mismatch.
- The margin against fuse resistance beyond 10 kOhm is the model's. The transistors were compared with it at 10 kOhm in every CI run, and by hand at 60 kOhm to 80 kOhm at sf_cold and ss_cold, where the model's 0 level was within 9 mV of the transistors' below 64 kOhm and 50 mV high at 79 kOhm, at the edge of the curve (notes/model.md).
- The standby current with the read clock running, and a read at 110 MHz with READ launched on the edge before, were not run by the project's benches, and no run of either is kept in the project. The two limits of use that name these cases have no bench behind them (design review R28).
- The crossings of the ranges (slow and cold at VDD 1.32 V, fast and hot at VDD 1.08 V, and the RC corners against the process) were run once by hand before the latest changes of the column controls and the column (notes/crossings.md).
