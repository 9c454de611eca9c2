# Reset in S4 stresses the other fuses of cells blown on the programming SL

## Failure

The reset bench puts a reset in S4 of a program operation into row 5 of the program pattern, then holds READ so that the sequencer takes a read at the first edge it can. At tt and VPPE 3.46 V it gave 2.253 V held for 1 ns (2.431 V peak) across the intact SLB fuses of column 0 in every row but the selected one, against 1.8 V (signoff sim, extracted column, sequencer in Icarus). The read right after the reset was correct (0 bit errors, ten reads, the first 20.5 ns after RSTB rose, with VPP at 1.20 V).

## Cause

Column 0 of the pattern is blown on SLG, its programming type, in every other row. In S4 its SLG sits at VPPE and the fifteen nodes blown on it follow it through their 10 kOhm fuses, while SLB and SLA sit at VI. The reset turns on every SL pull-down at once. SLB and SLA carry only their own wire and gates and fall to VSS within a nanosecond, but SLG has to take down its fifteen blown nodes as well and falls several nanoseconds later. For that time the intact SLB and SLA fuses of those cells see the blown node at up to 2.4 V against an SL at VSS. A second fuse blown in such a cell would corrupt its data.

## Attempts

The saved node voltages of the reset run at ff_hot and VPPE 3.46 V (signoff sim, extracted column, sequencer in Icarus, 2.1885 V) show more than the cause above. LVI falls about 1.2 ns after RSTB. PDB and PDA follow within 1 ns, but PDG waits for lvid (its 0.3 um by 2 um pull-down) and rises 6 ns to 8 ns after RSTB, and SLHIB_H, behind the slow SLHI path and its shifter, holds the SL pull-up on for about 6 ns. So the SL at VPPE is still driven up while the two SLs at VI are pulled down against their VI passes. SLB0 was at 1.2 V and SLG0 at 3.1 V 3 ns after RSTB.

1. PMOS equalisers from SLG to SLB and to SLA in each column driver (4/0.5, gate EQB_H), with EQB_H a new output of the column controls that is low while idle. It was made from lv through a NOR with RD, so that it stays at VPP in program and at VDD in read. An NMOS on shb, gated by BLHOLD, turned the SL pull-ups off at reset. The reset bench gave 1.8848 V at ss_cold and 1.7992 V at ff_hot with no bit errors (signoff sim, one run each). At ss_cold, lv falls slowly because its pull-down has a VDD gate of 1.08 V, so EQB_H fell only 7 ns after RSTB, and shb fell as late. The worst fuses were the intact SLB fuses of column 0, 1.885 V for 2 ns before the equalisers turned on.
2. The same equalisers, with EQB_H now taken from a node pulled down straight from lvil (2 um NMOS against a 0.3 um by 2 um PMOS that holds it in program) and driven by a 6 um NMOS, and with the pull-up release gated by the VPP-level NOR output. EQB_H then fell 2.7 ns after RSTB at ss_cold, but the runs gave 2.1046 V at ss_cold and 1.9426 V at ff_hot (signoff sim, one run each). Sharing the charge of the SL at VPPE lifted the other two SLs to about 2.3 V. Column 7 programs its selected cell for the first time, and that node sits at VSS through the sink and the WL, so its intact SLG fuse saw 2.10 V. An equaliser cannot serve both cases. The SLs at VI must stay between the SL at VPPE less 1.8 V and 1.8 V, and only VI itself lies in that window.
3. The reset now discharges the lines as S5 does, in the column controls alone. The column driver is not changed.
   - PDSEL is the NAND of sllon and holdn (MPPDSH and MNPDSH added). It rises when the controls go idle (within 4 ns at ss_cold) and takes the SL of the data type to VSS through its stack, while LVI_H still holds the other two at VI.
   - The PDA and PDB NANDs take lvis, an inverter of lvid, in place of lvil. They therefore rise after lvid has fallen, as PDG does, and the SLs at VI follow VI down through their passes before their own pull-downs turn on. In read LVI does not move, so lvis is steady and the read timing is unchanged.
   - MNRSH pulls shb down whenever LVI is low, from lvfn, the inverse of lvf on VPP. A 2 um NMOS gated by lvin pulls lvf down, and a weak PMOS holds it at VPP in program (MNLVF, MPLVF, MPLVFN and MNLVFN). SLHIB_H then reaches VPP about 4 ns after RSTB at ss_cold, and the SL pull-ups are off.

   The first version gave 1.7617 V at ss_cold and 1.7327 V at ff_hot, but the program bench at ff_hot and VPPE 3.46 V gave 3.7206 V for program_hv_gate and 1.3216 V for program_lv_stress (3.7089 V and 1.2047 V at tt). MNLVF was then gated by lvil, and its fast turn-off as LVI rose in P2 pulled lvf 0.26 V below VSS for more than 1 ns. lvis, which then drove the thin-oxide NAND inputs, was lifted 13 mV past VDD for 1.2 ns by its gate-drain capacitance as lvid rose. We tried to delay PDA and PDB with a PMOS in series with their pull-ups instead, gated by lvid, but PDA and PDB then fell at once in P2, before PDSEL. PDSEL's 24 gates, falling over SLs that no driver held, pulled them 0.2 V below VSS, and program_hv_gate rose to 3.6585 V at ff_hot (RDAB_H against SLA7). In the version kept, MNLVF takes lvin, whose fall is slow, and the four NAND inputs that take lvis are thick oxide (1.2 um, L 0.4 um and 0.45 um). In P2, PDSEL now falls while PDA and PDB still hold the SLs. With MNPDS widened to 4 um to keep the strength of the new stack, PDSEL fell faster at the end of S5, and LVI_H, kicked by the SLs rising under its passes, gave 3.5667 V at tt. MNPDS keeps its 2 um, and MNPDSH is 16 um wide so that MNPDS still sets the fall (at 8 um the row gave 3.5626 V at tt).


## Status

Fixed by attempt 3. On the kept circuit the reset bench gave 1.7437 V at ss_cold and 1.7333 V at ff_hot, both at VPPE 3.46 V, with no bit errors (signoff sim, schematic drivers, extracted column, sequencer in Icarus, one run each), so the reset_fuse row is met with 56 mV left. The program bench at VPPE 3.46 V gave 3.4364 V and 3.4414 V for program_selected, 1.7465 V and 1.7363 V for program_unselected, 1.3210 V and 1.2012 V for program_lv_stress, and 3.5842 V and 3.5624 V for program_hv_gate at ff_hot and tt. The same bench on the circuit before this change gave 3.5840 V and 3.5624 V, so the pair at ff_hot (lvb against LVI_H in the column controls) is 0.2 mV higher. The read at tt (bit_errors 0, access_ns 22.573) ran with MNPDSH at 8 um, and the standby current at ff_hot is 3.888 uA.

The fix relies on D0 and D1 being held through the reset, as the host must hold DIN until BUSY falls, because the data selects the stack that PDSEL opens.

The CI run of 2026-12-24 at 18741a1 gave 1.7438 V at ss_cold and 1.7333 V at ff_hot, with the read after the reset correct at both. After this change the program_full run at ss_cold stopped early with a timestep too small, which notes/program-full-timestep-after-reset.md describes.
