hulotp standby current after a read, clock stopped
.include benches/harness.spice
.include build/array/read.spice
.include build/stim/standby.spice
.tran 1n {tstop}

.meas tran ivdd avg i(vdd) from={t_start} to={t_stop}
.meas tran ivppe avg i(vppe) from={t_start} to={t_stop}
.meas tran ilogic avg @r.xdut.rwseq[i] from={t_start} to={t_stop}
.meas tran ivpp avg @r.xdut.rwvpp[i] from={t_start} to={t_stop}
.meas tran idd_ua param='-(ivdd + ivppe) * 1e6'
.meas tran logic_ua param='ilogic * 1e6'
.meas tran vpp_ua param='ivpp * 1e6'
.meas tran vppe_ua param='-ivppe * 1e6'
.meas tran vdd_analog_ua param='(-ivdd - ilogic - ivpp) * 1e6'

.control
save i(vdd) i(vppe) @r.xdut.rwseq[i] @r.xdut.rwvpp[i]
run
.endc
.end
