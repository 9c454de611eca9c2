# Read at fs_hot stopped on the BL precharge bypass

## Failure

The read bench at fs_hot, with the sequencer's gate netlist in Icarus, stopped at 854.565 ns with "timestep too small" on node xcd0.blpreb, with KLU and with the default solver alike. The bench then ran the read again with the kit cells, which took the run from about 9 to 26 CPU minutes (`signoff sim signoff/hulotp.toml read --corner fs_hot`, 1580 s, schematic).

## Cause

In the first column driver each column had its own BLPREB_H shifter. Its read bypass passed blpreb, the output of a thin-oxide inverter of BLPRE, to BLPREB_H. The same node blpreb was the gate of the shifter's other pull-down, and the shifter's own pull-down on BLPREB_H was gated by BLPRE. This closes a loop through the bypass (blpreb, the pull-down of y_pr, the pull-up of BLPREB_H and back through the pass), and while BLPRE ramps the shifter's pull-down on BLPREB_H pulls blpreb down through the pass against the inverter that drives it.

A saved copy of the stopped run shows what the loop does at every falling edge of BLPRE. The falling gate of the 2 um pull-down couples BLPREB_H and blpreb about 50 mV to 80 mV below VSS, y_pr is pushed to 1.31 V, above the 1.08 V supply, and RDM_H to 3.56 V. The stop came at the 26th of these edges, on the first step after the output bridge started the edge. The fs corner, with a strong NMOS and a weak PMOS at 1.08 V, is where the pull-down and the inverter are closest to a balance.

We ran the saved fs_hot read deck in three forms, with nothing else changed (ngspice, one thread each, schematic).

| Form | Result | CPU |
|---|---|---|
| as it was | stops at 854.565 ns on xcd0.blpreb | 546 s to the stop |
| shifter pull-down on BLPREB_H removed | ends, 0 bit errors, 22.545 ns | 603 s |
| pull-down kept, bypass fed by an inverter of its own | ends, 0 bit errors, 22.545 ns | 676 s |

Both changes open the loop, and either one lets the run through.

## Fix

The BL precharge gate is now one line, BLPREB_H, made once in otp_colctl for all eight columns. It never falls in program, so it has no shifter pull-down at all. In program a PMOS from VPP gated by RDM_H holds it high, and in read a bypass from an inverter that drives nothing else sets it. The read pull-ups of SLA and SLB are built the same way, and the WL driver's bypass has its own inverter, apart from the two that feed its shifter. The whole-macro read at fs_hot now runs through with the gate netlist in Icarus, 0 bit errors and 22.545 ns access, in 541 s of CPU (`signoff sim signoff/hulotp.toml read --corner fs_hot`, schematic).
