# Power-up hold: operating point and VDD collapse

## Failure

In the first cut of otp_vppsw the VDD-good chain (three diode-connected sg13_hv PMOS and one PMOS gated by VDD) pulled the hold node up directly. Two problems showed up.

- With RSTB low the DC operating point failed at ss_cold and sf_cold ("timestep too small" on internal nodes), although it converged at the other corners. An unrelated capacitor in the testbench was enough to make it pass or fail.
- When VDD collapsed during program with VPPE present, hold rose to only 1.26 V in 60 us at ss_cold, so VPP stayed at VPPE for all that time.

## Cause

While hold sits at VPPE the chain carries no current, and at -40 C its internal nodes are held only by femtoamp leakage. The Newton iteration could not place them. The chain current also falls steeply as hold rises, because every volt on hold is taken from the chain, so hold crept up only logarithmically.

## Fix

We moved the chain onto a node of its own (vda) with an NMOS to VSS gated by VDD. With VDD up this NMOS takes the chain current (30 nA at ff_hot, 7 pA at ss_cold), so the chain nodes are always biased. With VDD low, vda drives an NMOS on the complementary latch node, and a second NMOS (gate on hold) turns the PMOS latch into a full latch that snaps once hold passes about 0.8 V. The hold capacitor to VPPE was reduced from 8 um by 8 um to 5 um by 5 um.

The operating point now converges at all five corners with RSTB and PGMEN in each of their four combinations. After a VDD collapse in program, VPP falls below 0.5 V within 0.04 us (ff_hot) to 0.31 us (ss_cold). A VPPE ramp with VDD at 0 and small capacitors pushing both latches toward the unsafe state keeps GPPE within 0.25 V of VPPE and VPP below 30 mV.
