# VPP discharge ran past VDD

## Failure

At the end of program the first cut of otp_vppsw discharged VPP to 0.04 V (tt) before the VDD leg closed, instead of stopping near VDD. The VDD leg then recharged VPP from VDD with a 2.8 mA peak, and VPP_LO came 32 ns after PGMEN fell.

## Cause

The VPP-near-VDD detector is an sg13_hv PMOS (source on VPP, gate on VDD) against an NMOS pull-down. The pull-down was 0.3 um by 10 um, about 0.2 uA. Once VPP fell below VDD + |Vtp| the detector node had to discharge through that current, which took about 50 ns, while MDIS pulled VPP down at about 0.2 V/ns. The discharge was therefore never stopped in time.

## Fix

We widened the pull-down to 0.5 um by 2 um (3.6 uA at ss_cold, 7.2 uA at ff_hot). The detector now trips within a nanosecond, and VPP is between 1.04 V and 1.53 V when the VDD leg closes at every corner. The pull-down draws current only in program, when VPP is high. VPP_LO follows PGMEN by 15 ns to 22 ns.
