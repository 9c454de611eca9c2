# Co-simulated sequencer stuck at X after reset

## Failure

The first program run with the sequencer's gate netlist in Icarus left every control at half VDD, the level the output bridges give for X, from the release of RSTB to the end. The post script found no sink pulse. The same netlist alone, driven by the same stimulus, ran the whole operation.

## Cause

The input bridges had a band from 0.4 VDD to 0.6 VDD in which they give X. In the whole macro the time steps at a clock edge are short enough that CLK spends one step inside that band, so Icarus saw CLK go 0, X, 1. The kit's flip-flop primitives take 0 to X as a possible rising edge and load X. The clock gate kept the X going. Alone, the sequencer took the edge in one step and never saw the band.

## Fix

The input bridges now switch at VDD/2 with no band. A dump of the sequencer's nets over the first 0.5 us of the program bench showed X only at time 0, and BUSY fell 0.47 us after the start, as in the transistor-level runs.
