hulotp average read current, four reads 1 us apart, clock running at 200 MHz
.include benches/harness.spice
.include build/array/read.spice
.include build/stim/iread.spice
.tran 1n {tstop}

.control
save i(vdd) i(vppe)
run
meas tran ivdd avg i(vdd) from=$&t_start to=$&t_stop
meas tran ivppe avg i(vppe) from=$&t_start to=$&t_stop
let avg_ua = -(ivdd + ivppe) * 1e6
let vppe_ua = -ivppe * 1e6
echo "avg_ua = $&avg_ua"
echo "vppe_ua = $&vppe_ua"
.endc
.end
