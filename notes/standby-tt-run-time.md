# Standby bench does not end at tt

## Failure

The standby bench ran at ff_hot, its row's corner, in 380 s of CPU and gave 4.130 uA (signoff sim, schematic). At tt the same bench stopped at its 30-minute limit in signoff sim, and the same deck run by hand in ngspice had not ended after 4512 s of CPU, when we stopped it. Both runs printed no error.

## Cause

Not found yet. The bench simulates 2.12 us with the sequencer as kit cells at reltol 1e-4, mostly with the clock stopped. The kit-cell program run at ff_hot slows in a similar way (notes/program-cells-run-time.md), with flip-flop nodes of the sequencer creeping between the rails for tens of nanoseconds.

## Status

The standby row is held at ff_hot only, so CI does not run this case. A bench that needs the kit cells at tt (iread) ended in 1010 s.

With KLU the kit cells took three to five times as many Newton iterations a time point as with the default solver, and the steps in idle were held to the 1 ns print step (notes/bench-kit-cells-solver.md). The standby bench now runs without KLU and allows steps of up to 10 ns. It took 162 s at ff_hot (signoff sim, extracted column). We have not run it at tt again.
