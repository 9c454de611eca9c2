hulotp standby current after a read, clock stopped
* The harness's reltol of 1e-3. At 1e-4 the operating point of the kit cells failed at tt
* without KLU, and at 1e-3 it converged (notes/bench-kit-cells-solver.md).
.tran 1n {tstop} 0 10n

.control
save i(vdd) i(vppe) i(v.xdut.vmseq) i(v.xdut.vmvpp)
run
meas tran ivdd avg i(vdd) from=$&t_start to=$&t_stop
meas tran ivppe avg i(vppe) from=$&t_start to=$&t_stop
* The ammeters of the sequencer's rail and of VPP give the split.
let i_seq = i(v.xdut.vmseq)
let i_vpp = i(v.xdut.vmvpp)
meas tran ilogic avg i_seq from=$&t_start to=$&t_stop
meas tran ivpp avg i_vpp from=$&t_start to=$&t_stop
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
