# Selected node pulled below VSS at the end of a sub-pulse

## Failure

In the program_full bench at ff_hot and VPPE 3.46 V the unselected fuses of the selected row held 1.96 V, against the 1.8 V limit. The program bench at tt and VPPE 3.14 V held 1.82 V on the same fuses. The other rows stayed at 1.73 V or less.

## Cause

The sinks turned off on the same edge that took the SL of the data type from VPPE to VSS. The selected node and its bitline then floated at 0 V, and the falling SL coupled them down through the gate of the intact fuse to -0.21 V. The other two SLs of the cell sat at VI, so their fuses saw VI plus 0.21 V until the bitline passes came back two cycles later.

## Fix

The sinks now stay on through the first cycle of S5, while the SL falls to VSS, and turn off when the SL goes to VI. The sink decode uses step bits 1 and 3 instead of 0 and 3. The sinks are still never on while an SL is at VI, so a fuse blown earlier draws no current from VI. The program post script ends the window of the selected fuse where SLHI falls, since the sink now outlasts the SL at VPPE by a cycle.
