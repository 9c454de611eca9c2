# Read bypass latched the SL high

## Failure

In the first netlist with the read bypass, SLA stayed at VDD after RDA fell at the end of a read, at every corner.

## Cause

The bypass pass connected the shifter output to the AOI gate output that was also the shifter's complementary input. The shifter pull-down, driven by the inverter of that same node, pulled the node low through the pass, which held the inverter output high. The 0.3 um PMOS of the AOI gate could not break this loop against the 2 um shifter NMOS.

## Fix

The bypass now takes its level from a separate inverter driven by the shifter input, so nothing in the loop feeds back to the node that drives it. SLA and SLB move within 2.5 ns of RDA and RDB at ss_cold, both ways.
