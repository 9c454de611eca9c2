# Reset in S4 stresses the other fuses of cells blown on the programming SL

## Failure

The reset bench puts a reset in S4 of a program operation into row 5 of the program pattern, then holds READ so that the sequencer takes a read at the first edge it can. At tt and VPPE 3.46 V it gave 2.253 V held for 1 ns (2.431 V peak) across the intact SLB fuses of column 0 in every row but the selected one, against 1.8 V (signoff sim, extracted column, sequencer in Icarus). The read right after the reset was correct (0 bit errors, ten reads, the first 20.5 ns after RSTB rose, with VPP at 1.20 V).

## Cause

Column 0 of the pattern is blown on SLG, its programming type, in every other row. In S4 its SLG sits at VPPE and the fifteen nodes blown on it follow it through their 10 kOhm fuses, while SLB and SLA sit at VI. The reset turns on every SL pull-down at once. SLB and SLA carry only their own wire and gates and fall to VSS within a nanosecond, but SLG has to take down its fifteen blown nodes as well and falls several nanoseconds later. For that time the intact SLB and SLA fuses of those cells see the blown node at up to 2.4 V against an SL at VSS. A second fuse blown in such a cell would corrupt its data.

## Status

Not fixed. The lines must come down together, as the architecture asks of every move while the WLs are on, for example by holding the SLs at VI through their passes until the SL at VPPE has come down to VI, or by pull-downs whose strength follows the load of their line. The reset_fuse row stays open in signoff/pending with its figure.
