hulotp standby current after a read, clock stopped
.include benches/harness.spice
.include build/array/read.spice
.include build/stim/standby.spice
.tran 1n {tstop}

.control
save i(vdd) i(vppe) v(vdd) v(xdut.vdd_seq) v(xdut.vpp_sw) v(xdut.vpp)
run
meas tran ivdd avg i(vdd) from=$&t_start to=$&t_stop
meas tran ivppe avg i(vppe) from=$&t_start to=$&t_stop
* The straps of the sequencer (1 Ohm) and of VPP (0.5 Ohm) give the split.
let strap_seq = v(vdd) - v(xdut.vdd_seq)
let strap_vpp = (v(xdut.vpp_sw) - v(xdut.vpp)) * 2
meas tran ilogic avg strap_seq from=$&t_start to=$&t_stop
meas tran ivpp avg strap_vpp from=$&t_start to=$&t_stop
let idd_ua = -(ivdd + ivppe) * 1e6
let logic_ua = ilogic * 1e6
let vpp_ua = ivpp * 1e6
let vppe_ua = -ivppe * 1e6
let vdd_analog_ua = (-ivdd - ilogic - ivpp) * 1e6
echo "idd_ua = $&idd_ua"
echo "logic_ua = $&logic_ua"
echo "vdd_analog_ua = $&vdd_analog_ua"
echo "vpp_ua = $&vpp_ua"
echo "vppe_ua = $&vppe_ua"
.endc
.end
