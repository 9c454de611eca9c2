margin levels echoed as the margin deck prints them
vline line 0 pwl(0 0.3 10n 0.3 11n 0.9 20n 0.9)
rline line 0 1k
vout dout 0 pwl(0 0 10n 0 11n 1.2 20n 1.2)
rout dout 0 1k
.control
tran 0.1n 20n
meas tran vline0 find v(line) at=5n
meas tran vline1 find v(line) at=15n
meas tran dout0 find v(dout) at=5n
meas tran dout1 find v(dout) at=15n
let trip = 0.55
echo "vline0 = $&vline0"
echo "vline1 = $&vline1"
echo "trip = $&trip"
echo "dout0 = $&dout0"
echo "dout1 = $&dout1"
.endc
.end
