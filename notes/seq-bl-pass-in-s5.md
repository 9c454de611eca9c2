# Other SLs of the selected cell coupled above VI in S5

## Failure

With the sinks held on through the first cycle of S5, the program_full bench at ff_hot and VPPE 3.46 V still held 1.88 V (2.02 V peak) across the A and B fuses of the selected row, against the 1.8 V limit.

## Cause

In the second cycle of S5 the SL of the data type stepped from VSS to VI while the bitline passes were still off. The selected node stayed near 0 V on its floating bitline. In that pattern the fifteen other cells of each column are blown on SLG, so the step reached fifteen nodes through their 10 kOhm fuses, and each of them coupled it through two intact fuse gates into SLA and SLB. Those lines are held at VI only through their VI pass devices, and they rose about 0.2 V above VI for a few nanoseconds.

## Fix

The bitline passes now turn on on the same edge as the SL returns to VI, so the selected node and bitline rise together with the SL and the overshoot of the other two SLs meets a node near VI. The lines move together, as they do in P2 and S6. BLFLT is decoded from step bit 1 alone during the program phase, which also removes one gate of the sequencer.
