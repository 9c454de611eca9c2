# DLINE floated outside the rails after a read

## Failure

At ff_hot the sense-amplifier devices on DLINE held 1.36 V for more than 1 ns between read edge 5 and edge 6, against the 1.32 V limit on sg13_lv devices. After a 0, DLINE sat 41 mV below VSS. After a 1, it sat up to 31 mV above VDD.

## Cause

The sequencer turned the DLINE load off at edge 5 and the DLINE precharge came back only at edge 6, so DLINE floated for a cycle. The falling word line and the load switch turning off both push charge onto the floating line.

## Fix

LOADB now stays low until edge 6, so DLINE is held by the load until its precharge returns. The decode of LOADB uses the same step bits as the decode of DLPREB, and the load and precharge hand over on one edge. The latch closes at edge 5 as before, so a 0 that the load starts to pull up after the word line falls is never sensed.
