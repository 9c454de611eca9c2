# Routed netlist names that ngspice does not take

## Failure

The CDL that OpenROAD's write_cdl writes for the routed sequencer names its nets and flops after the Yosys netlist, for example `sync\[1\]` and `Xcount\[0\]$_DFFE_PN0P_`. ngspice reads a dollar sign as the start of a comment, and the escaped brackets are not node names it expects.

## Cause

write_cdl keeps the Verilog escapes of bus bits and the `$` of the Yosys cell names.

## Fix

tools/seqnet.py maps every name onto letters, digits and underscores (`sync_1_`, `Xcount_0___DFFE_PN0P_`) and stops when two names would merge. It also wraps the routed block in a subcircuit with the port order of hulotp.spice, since write_cdl lists the ports alphabetically with the supplies last.
