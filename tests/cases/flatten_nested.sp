flatten against the node names of ngspice
.include flatten_nested.spice
vin in 0 pwl(0 0 1n 1)
xc in out chain
rl out 0 1k
.control
set filetype=ascii
tran 0.1n 2n
write nested.raw
.endc
.end
