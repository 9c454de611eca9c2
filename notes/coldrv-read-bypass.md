# Level shifters too slow in read

## Failure

The first otp_coldrv and otp_wldrv used a plain cross-coupled VDD to VPP shifter for every VPP-domain gate. In read VPP equals VDD, and at ss_cold the shifter node that is pulled up by its sg13_hv PMOS reached only 0.52 V 8 ns after the input changed. The BL precharge would have stayed on into the evaluation, and an SL could not change sides within the precharge cycle.

## Cause

The pull-up PMOS must lose against the NMOS when VPP is at VPPE, so it is 0.3 um by 1 um. An sg13_hv PMOS gives about 5 uA/um at 1.08 V gate drive and -40 C, against about 200 uA/um at 3.46 V, so the same device is forty times weaker in read than in program.

## Fix

Each shifter whose output moves in read has an sg13_hv NMOS pass from a VDD-domain node of the same level to its output. The pass gate is RDM_H, a VPPE-level copy of the VDD-leg gate of the VPP switch, so the pass is on exactly while VPP is held at VDD and off before VPP leaves VDD. The shifter output now moves within 0.18 ns at ss_cold in read and still within 1.4 ns in program. The shifters of the VI passes and the BL pass only move in program and have no pass.
