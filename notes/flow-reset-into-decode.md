# Reset path into the decode missed setup in the flow

## Failure

The first run of the OpenROAD flow on the sequencer, with the platform's copies of the Liberty files, ended with setup slack of -12 ps at the slow corner after the post-CTS repair, and the global route repair left -65 ps. The worst path ran from RSTB through u_reset, u_wl_program and u_allwl to ALLWL. The input budget of 2 ns and the output budget of 2 ns left 0.8 ns of the 5 ns cycle for it.

## Cause

RSTB reaches the output decode directly, so that every control goes idle as soon as reset is asserted. The timer took that path as a clocked input-to-output path. It is not one. Assertion has no clock, and on release every flop still holds its reset value, so none of the cones that RSTB gates (DLPREB, SAENB, WLSEL, ALLWL, INHEN, LVI, SLLO) can change.

## Fix

The SDC declares the path from RSTB to the outputs false, with that reason beside it. Recovery and removal of RSTB at the flops stay timed against the same 2 ns budget. The routed block then has 1.398 ns of setup slack at the slow corner (flow bench, run /work/runs/flow/tt).
