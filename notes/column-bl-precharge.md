# Bitline precharge was too slow at ss_cold

## Failure

In the first cut of otp_column the BL precharge device MPRE was an sg13_hv PMOS of 2 um by 0.5 um. Starting from BL at VSS (the column driver holds it there between reads), BL came within 10 mV of VDD 5.0 ns after read edge 0 at ss_cold, against the 4 ns budget. The other corners were between 2.0 ns and 3.8 ns.

## Cause

At -40 C on the slow corner the hv PMOS has only about 0.3 V of overdrive from the 1.08 V gate swing. The last part of the approach to VDD is set by its triode resistance against about 55 fF of BL and DLINE, so the time grows quickly as the device gets weaker. The isolation device stops helping once BL is within a threshold of VDD.

## Fix

We doubled MPRE to 4 um by 0.5 um and kept the 0.5 um length because the device holds VPPE off in program. BL now reaches VDD - 10 mV in 3.2 ns at ss_cold after an idle period and 3.3 ns when a read follows a read of a 0 (BL and DLINE both start near 0 V). The wider device adds about 0.5 fF to BL. These figures use ideal control edges, so the delay of the BLPREB_H level shifter comes out of the remaining 0.7 ns.
