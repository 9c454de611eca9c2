# Standby current over its limit with the routed sequencer

## Failure

With the first netlist from the OpenROAD flow, the standby bench at ff_hot printed 5.49 uA against the 5 uA limit, with 4.60 uA in the sequencer (run /work/runs/flow/standby, extracted column, sequencer as kit cells). The Yosys netlist before it gave 3.91 uA with 3.02 uA in the sequencer.

## Cause

Leakage scales with the cells that the flow adds. The routed block had 175 cells against 118: a buffer on each of the 21 ports, a clock tree of buf_4, fanout buffers for the Liberty fanout limit of 8, and three buf_8 that the speed script of ABC put on the step bits. The sum of the Liberty leakage of the cells rose by 42 %.

## Fix

The ports connect inside the macro, so the flow no longer buffers them (DONT_BUFFER_PORTS). The clock tree is built from buf_2, and synthesis maps for area (ABC_AREA), which drops the buf_8. The Liberty leakage sum is 19 % above the Yosys netlist, and the standby bench prints 4.65 uA with 3.77 uA in the sequencer. The clock tree and the fanout buffers stay, since the old netlist broke the fanout limit. Power recovery in the flow (RECOVER_POWER) stops with STA-0103 when two corners are loaded, so it is not used.
