# Operating point of the write and read bench at the cold corners

## Failure

In the CI run of 2026-12-23 the wr bench gave no value at ss_cold and sf_cold, and the run ended in SIGNOFF FAIL. Its read run, with the sequencer as kit cells at transistor level, stopped with "Transient op failed, timestep too small".

- At sf_cold the first operating point failed. Dynamic gmin stepping, true gmin stepping and source stepping all failed, with a singular matrix at a sequencer node.
- At ss_cold the first run found its operating point, stopped at 119 ns at reltol 1e-3, and the rerun at reltol 1e-4 then failed its operating point in the same way.
- At tt the first run stopped early too, and the rerun at reltol 1e-4 took the read from about 7 to 20 minutes.

## Cause

The operating point of the whole macro with the sequencer's 118 kit cells needs more than the default 100 Newton iterations at the cold corners. We ran the operating point of the sf_cold read deck alone (not committed), five ways.

| Options | Operating point |
|---|---|
| as the benches had them | failed |
| 100 gmin and source steps, itl1 1000 | failed |
| itl1 1000 | converged |
| rshunt 1 GOhm instead of 1 TOhm | converged |
| default solver instead of KLU | converged by source stepping |

The 1 GOhm shunt would add about 1 nA a node to the standby current, so we did not take it.

## Fix

- Every whole-macro bench now runs with itl1=1000.
- The read bench and both runs of the wr bench take the sequencer's gate netlist in Icarus, as the program benches do. Its read at ss_cold and sf_cold then ended at reltol 1e-3 with 0 bit errors (run of the saved read decks, not committed), in about 5 minutes each.
- The iread and standby benches keep the kit cells, since the logic's current counts there.
- The co-simulated read bench then stopped at fs_hot at 854 ns at reltol 1e-3, at a node of the BL precharge shifter, in a second CI run that we stopped. Its rerun in the same ngspice hung with no CPU time, since a second run of d_cosim in one ngspice waits forever, and a deck run voids on any ngspice error anyway. The read, iread and standby decks now run at reltol 1e-4 from the start. The wr bench runs a stopped run again at reltol 1e-4 in a fresh ngspice.
