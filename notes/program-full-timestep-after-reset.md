# Program bench stopped in P5 after the reset change

## Failure

In the CI run of 2026-12-24 at commit 0bdfc6b the program_full bench at ss_cold and VPPE 3.46 V stopped with a timestep too small at 11.47 us, so the program_full_unselected row had no value there and the run ended SIGNOFF FAIL. Every other program run of that CI run ended.

## Cause

The stop comes in P5, while VPP is discharged from VPPE to VDD. The nodes that moved most in the last time points were the hold node of the VPP switch (nph) and the VPP-level nodes of the column drivers' pull-down stacks (pa1, pa2), all falling with VPP. The same deck ended when run again at reltol 3e-4 (440 s of CPU, run by hand), and the netlist before the reset change in otp_colctl ended at reltol 1e-3 with 1.7328 V (signoff sim, ss_cold, VPPE 3.46 V). The change added VPP-level nodes to the column controls (lvf and its inverter), which move the time steps of the whole run. We did not find a node that the circuit leaves undriven there. As in notes/ci-run-time.md, a stop of this kind follows the netlist and the tolerance more than the circuit's behaviour.

## Fix

The co-simulated program and program_full benches run the same deck once more in a fresh ngspice at reltol 3e-4 when the first run stops with a timestep too small (deckrun --retry-reltol), as the wr bench already does for its program runs. A stop on the second run still fails the bench. The retry costs about 7 minutes of CPU where it happens and nothing elsewhere.
