# Co-simulated sequencer idle with the routed netlist

## Failure

The first program run on the flow's final Verilog netlist (program at tt, VPPE 3.46 V) found no sink pulse. BUSY stayed at 0 from the start, even during reset, when it must be high.

## Cause

d_cosim connects the vectors of its instance to the ports of the Icarus top module in declaration order. The Yosys netlist kept the order of the RTL, but the flow writes the ports alphabetically, so every input and output landed on the wrong signal.

## Fix

spice/otp_seq_cosim.v wraps the routed netlist in a module whose ports follow the bridges of spice/otp_seq_cosim.spice.in, connected by name, and Icarus takes it as its top. A test compares the wrapper's port order with the bridges.
