# Kit-cell benches with KLU

## Failure

After the column driver cut and the extracted column went in, the operating point of every bench with the sequencer as kit cells failed at tt with KLU (standby and iread decks, run by hand, and the iread bench in signoff sim). Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point stopped on a node of the sequencer. Before that, the standby bench at tt did not end within its 30 minutes (notes/standby-tt-run-time.md).

## Cause

We ran the first 400 ns of the standby deck at tt in several forms (ngspice, by hand, schematic drivers, extracted column).

| Form | Operating point | Newton iterations a time point | CPU for 250 ns to 400 ns |
|---|---|---|---|
| KLU, reltol 1e-3 | fails (after the driver cut) | 21 (before it) | 603 s for 400 ns (before it) |
| KLU, vntol 1e-4 | | 12 | 252 s for 250 ns |
| KLU, rshunt 10 GOhm | fails | 13 | 266 s for 250 ns |
| default solver, reltol 1e-4 | converges | 4 | 170 s for 400 ns |
| default solver, reltol 1e-4, steps of at most 20 ns | converges | 4 | 148 s for 400 ns |

With the kit cells KLU takes three to five times as many Newton iterations a time point as the default solver, and in idle the steps were held to the 1 ns print step.

## Fix

- The bench tools drop KLU from the harness options when they run the sequencer as kit cells (tools/wr.py), and keep it with the gate netlist in Icarus, where it is twice as fast.
- The standby deck allows steps of up to 10 ns. The power-up bench, tried so, stopped at 565 ns in the VDD ramp at ss_cold with a timestep too small, and ran through in 129 s of CPU with its steps held to 1 ns, so it keeps them. In a first form of the fix, which chose the default solver by a later option line, the standby bench at ff_hot took 293 s (signoff sim), against 380 s before, and the power-up bench at tt 100 s. That form still failed the operating point of the iread bench at tt, so the tools now take klu out of the option line itself.
