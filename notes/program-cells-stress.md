# sg13_lv stress in the sequencer's kit cells during program

## Failure

The program_cells row runs the program bench with the sequencer as kit cells at transistor level and counts their sg13_lv devices in the stress check. It gave 1.4557 V against 1.32 V in the CI run of 2026-12-23, on an earlier netlist of the sequencer that still held and4 cells. With the routed sequencer of the OpenROAD flow it gives 1.4162 V at ff_hot and VPPE 3.46 V (run /work/runs/cells/0, signoff sim, extracted column and schematic drivers, 16 minutes on one thread).

## Cause

We listed every sg13_lv device held above 1.32 V for 1 ns in that run with tools/stresspairs.py, which takes the pairs and the window of tools/progcheck.py. There are 349 of them, 259 in 26 kinds of kit cell and 90 in the analog blocks.

| Cell | Device, pair | Held |
|---|---|---|
| sg13g2_nand4_1 (x_151_, from synthesis) | XN0, output against net2 | 1.4162 V |
| sg13g2_nand2_1 (x_123_) | XN0, output against net1 | 1.4094 V |
| sg13g2_dfrbpq_1 (16 of the 18 flops) | XN10, net5 against net12 | 1.3981 V to 1.4059 V |
| sg13g2_lgcp_1 (u_clock_gate) | XN7, net5 against net3 | 1.4051 V |
| a21oi_1, nand3_1, a22oi_1, and2_1, a221oi_1, o21ai_1 and others | device above the middle node of a stack | up to 1.4043 V |
| otp_rowdec | XMPS5B, P1 against SEL5B | 1.3227 V |
| otp_column, every column | DLINE against VSS | 1.3211 V |

Every kit cell with devices in series does it. When the input of the device next to VSS falls while the device above it is off, the last part of the swing couples the middle node below VSS through the gate overlap. Nothing drives that node, and only the subthreshold current of the device now off brings it back. In x_123_ the node reached -0.22 V at 9.856 us and took about 9 ns to return to 0 V, with the output at VDD the whole time. The flops hold the same clocked stack (XN10 over XN11), and their node goes below VSS at the edges where the flop changes state (21 times below -50 mV in the operation for count[1]). The two read flops, which keep their state through a program operation, stay at VDD. sg13g2_dfrbp_1 has the same devices at XN10 and XN11, and the latch sg13g2_dlhrq_1 has a clocked stack of the same kind (XN5 over XN6). At ff_hot VDD is 1.32 V, the limit itself, so a stack node that stays past a rail for 1 ns is a miss, however small the excursion.

## Attempts

Each attempt was built in a scratch copy of the project and run there with signoff sim at ff_hot and VPPE 3.46 V on one thread. The logic bench (tt) and the flow bench ran on each, and every one had no failures and met the six flow rows.

| Attempt | lv_max_v | Worst cell | Flops | Devices over 1.32 V | Kit cells | Standby at ff_hot |
|---|---|---|---|---|---|---|
| none (8bf9789) | 1.4162 V | nand4_1 | 1.4059 V | 349 | 164 | 4.6548 uA |
| 1 | 1.4395 V | nand3_1 | 1.4059 V | 356 | 166 | 4.7744 uA |
| 2 | 1.4105 V | nand2_1 | 1.4054 V | 318 | 191 | 5.1718 uA |
| 3 | no value, 1.4145 V up to the stop | and2_1 | 1.4052 V | 300 up to the stop | 200 | 5.3729 uA |

1. Four-input cells out (run /work/runs/cells/1). The flow's DONT_USE_CELLS took every size of and4, nand4, nor4 and or4, and the hand-placed u_wl_program became a nor3 of the phase bits followed by an and2 with RSTB. The cone still changes from one phase bit per edge, and reset still reaches it directly. The figure rose to 1.4395 V. Synthesis mapped the logic afresh, and the middle node of a nand3 (x_159_, XN0 against net2) took the largest kick. Flow setup slack at the slow corner was 1.069 ns.
2. Two-high stacks from synthesis (run /work/runs/cells/2). DONT_USE_CELLS also took every three-input and complex kind (and3, nand3, nand3b, nor3, or3, a21o, a21oi, a221oi, a22oi, o21ai, mux2, mux4, xor2, xnor2). The hand-placed decode stayed as it was. The figure fell to 1.4105 V, on a nand2 (x_163_, XN0 against net1). The 27 more cells raised the sequencer's leakage, so standby reached 5.1718 uA, over its 5 uA limit.
3. Two-input decode as well (run /work/runs/cells/3). On top of attempt 2, every three-input cell of the output decode was written as a two-input gate followed by an and2 with RSTB (nor3 as nor2 and and2, and3 as two and2, o21ai as nand2b, a21o as and2 and or2). No cell other than the flops and the clock gate then holds more than two devices in series. The run stopped with a timestep too small at 11.4665 us on node PGM, 0.54 us before the end of the operation, so the row got no value. Up to the stop the worst device was u_sllo (and2_1, XN0, net2 against net4) at 1.4145 V, which already misses the row. Standby reached 5.3729 uA.

## Status

The three attempts failed, and the sequencer stays as it was at 8bf9789. Attempt 2 gave the best figure but breaks the standby limit, and attempt 1 is worse on both figures. The row stays open in signoff/pending.

The pairs left are inside the kit's own cells, which we do not draw. With the combinational logic down to two-high stacks the figure still comes from whichever of some 300 similar kicks is largest, and the flops and the clock gate alone hold 1.405 V. No choice among the kit's cells removes them. Closing the row would need sequencer cells of our own whose stack devices are thick oxide, as the row decoder's NAND stacks already are (notes/program-lv-stress.md). Even then the row decoder's SEL5B reaches 1.3227 V in this bench and DLINE 1.3211 V, so the analog blocks also need their own fixes.

The same mechanism is behind the 1.6661 V that the power-up bench printed in a flop at the crossing of slow and cold with VDD 1.32 V (notes/crossings.md).
