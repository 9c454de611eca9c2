hulotp average read current, four reads 1 us apart, clock running at 200 MHz
.include benches/harness.spice
.include build/array/read.spice
.include build/stim/iread.spice
.tran 0.5n {tstop}

.meas tran ivdd avg i(vdd) from={t_start} to={t_stop}
.meas tran ivppe avg i(vppe) from={t_start} to={t_stop}
.meas tran avg_ua param='-(ivdd + ivppe) * 1e6'
.meas tran vdd_ua param='-ivdd * 1e6'
.meas tran vppe_ua param='-ivppe * 1e6'

.control
save i(vdd) i(vppe)
run
.endc
.end
