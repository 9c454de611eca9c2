# sg13_hv gate stress in the VPP switch and the inhibit

## Failure

The program bench printed hv_gate_max_v of 4.41 V at sf_cold and 4.06 V at ff_hot, both at VPPE 3.46 V, against 3.56 V (VPPE plus 0.1 V, held for 1 ns). The program run at sf_cold and VPPE 3.46 V (signoff sim, schematic, sequencer in Icarus) gave these pairs above 3.56 V outside the word-line and column drivers.

| Pair | Held | When |
|---|---|---|
| ref against his, gate and drain of MPHDET | 4.41 V | VPP steps from VDD to VPPE in P1 |
| hisb against hi_1, gate and source of MPHI1 | 4.34 V | the VPPE leg turns on |
| enhb against VPPE in otp_inhibit | 3.78 V | INHEN falls in P4 |
| enhb against VPPE in otp_vppsw | 3.70 V | PGMEN falls in P5 |
| nph against VPPE | 3.57 V | RSTB rises |

## Cause

- The VPPE leg takes VPP from VDD to VPPE in about 2 ns. The gate of the VPP_HI detector (MPHDET, 2 um by 2 um) couples that step into ref, which only the 0.3 um by 4 um bias sink pulls back, so ref sat above VPPE for tens of nanoseconds.
- The status NOR had hisb on its top PMOS and gppe on the one below. While gppe fell from VPPE to 0 both were off, and the falling gate pulled their middle node to -0.88 V.
- In both VDD-to-VPPE shifters the NMOS that turns off was driven straight from the input, and it turned off before the other side had switched. Its gate charge pulled its drain 0.56 V below VSS, and the 0.3 um by 2 um latch PMOS took more than 1 ns to lift it.
- The 10 um long hold device on nph injects its gate charge into nph when hold falls.

## Fix

- A 12 um by 12 um MIM capacitor (CREF) holds ref to VPPE. A Miller capacitor of 0.5 pF from VPP to gppe, which we tried first, slowed the VPP rise to 15 ns, but it coupled the VDD leg's step at the end of program and the load steps of P2 back into gppe (3.72 V). We took it out.
- The status NOR now takes the input that moves first on its top device (gppe for VPP_HI, far for VPP_LO), and a 4 um by 4 um MIM capacitor to VDD holds each middle node (CHI1, CLO1).
- Each shifter input NMOS now turns on with its input and off late and slowly. The NMOS of the inverter that drives the turning-off side is 0.3 um by 2 um, so that side is still held at VSS while the other side switches (MNPGM, MNPGD and MNINH, MNINHD), and the direct side goes through one more inverter (MPPGF and MNPGF, MPINHF and MNINHF).
- The hold device on nph is 2 um long.

In a block bench of otp_vppsw with 1 pF on VPP (not committed) ref stayed below 3.36 V at sf_cold and 3.48 V at ff_hot, hi_1 above 0.32 V, and enh and enhb above -0.08 V. VPP_HI came 80 ns later at sf_cold, since ref now settles through the larger capacitance. The program bench at VPPE 3.46 V then gave hv_gate_max_v of 3.51 V at ff_hot, with nph against VPPE (3.507 V) the largest pair of the VPP switch, and 3.716 V at sf_cold, where every pair above 3.56 V lies in the word-line drivers and the column drivers. At tt and VPPE 3.14 V it gave 3.29 V (signoff sim, one run each, schematic with the sequencer in Icarus).

## Word-line drivers, column controls and column drivers

With the VPP switch mended, the pairs above 3.56 V at sf_cold and VPPE 3.46 V lay in the VDD-to-VPP shifters of the WL drivers (y_l against VPP, 3.745 V) and of the column controls (lv, sh, vs and bv against VPP, up to 3.713 V), and at ff_hot in the data shifters of the column drivers (d0h against the pull-down stack, 3.625 V), on the extracted column with the sequencer in Icarus (signoff sim).

- When the shifter's input flips, the pull-down of the other side pulls its node from VPP to VSS. The drain of the cross-coupled PMOS that is still on falls with it, and its gate-drain capacitance pulls that PMOS's gate, the low node, 0.4 V below VSS for more than 1 ns. Slowing the fall of the turning-off input (0.3 um by 2 um NMOS in the inverters that drive it) changed little (3.709 V). A 3 um by 3 um MIM capacitor from each low-swinging node to VSS (CKYL, CKLV, CKSH, CKVS, CKBV) took them under 3.56 V.
- The data nodes of the column driver are kicked above VPP by the gates of the VI passes and pull-downs when the lines under them move. MIM capacitors to VPP on d0h, d0l, d1h and d1l took the largest pair from 3.625 V to 3.604 V at ff_hot, where the shared LVI_H line, overshooting VPP by 0.17 V at the end of S5, is now as high. We then made those capacitors 5 um by 5 um and gave LVI_H 12 um by 12 um to VPP.

## Attempts

Three attempts are recorded above, each with the runs that it gave.

1. The VPP switch and the inhibit (reference capacitor, order of the status NOR, slow turn-off of the shifter inputs, shorter hold device). The pairs of the VPP switch went from 4.41 V to 3.51 V, and the worst pair moved into the drivers (3.716 V at sf_cold).
2. MIM capacitors to VSS on the low-swinging nodes of the VDD-to-VPP shifters of the WL drivers and the column controls. Those pairs went under 3.56 V, and the worst pair moved into the data nodes of the column drivers (3.625 V at ff_hot).
3. MIM capacitors to VPP on the data nodes of the column drivers and on LVI_H, first small, then 5 um by 5 um and 12 um by 12 um. The worst pair went to 3.584 V at ff_hot in CI.

Each remaining pair is a node driven at VPP that a pass or pull-down gate kicks above VPP when the line under it moves. A capacitor to VPP divides the kick by the ratio of the two capacitances, so halving the 24 mV that is left needs about twice the capacitor area on every such node of the eight column drivers. We have not tried that.

## Status

In the CI run of 2026-12-24 at commit 18741a1, after the reset change in otp_colctl and the new DLINE route of the column, the row was met at every corner at VPPE 3.14 V (3.3051 V most, fs_hot) and missed at every corner at VPPE 3.46 V, by 2.5 mV to 24.3 mV. The CI run of 2026-12-23 at 7a7c388 gave the same figures within 1.5 mV.

| Corner | VPPE 3.14 V | VPPE 3.46 V |
|---|---|---|
| tt | 3.2357 V | 3.5625 V |
| ss_cold | 3.2500 V | 3.5794 V |
| ff_hot | 3.2570 V | 3.5843 V |
| sf_cold | 3.2390 V | 3.5649 V |
| fs_hot | 3.3051 V | 3.5772 V |

The four crossings of notes/crossings.md gave 3.5735 V to 3.5876 V on the netlist of 2026-12-23. Three attempts are recorded above, and the row stays open with these figures in signoff/pending.
