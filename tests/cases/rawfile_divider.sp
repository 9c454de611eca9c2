raw file reader, a divider below one level of hierarchy
.subckt divider top bottom
r1 top mid 1k
r2 mid bottom 1k
.ends
vin in 0 pwl(0 0 1n 1 3n 1 4n -0.5)
xdiv in out divider
rload out 0 2k
.control
set filetype=FILETYPE
tran 0.1n 4n
write RAWFILE
.endc
.end
