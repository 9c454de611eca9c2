hulotp average read current, four reads 1 us apart, clock running at 200 MHz, whole 4 us
* The harness's reltol of 1e-3, as in the segmented bench.
.tran 1n {tstop}

.control
save i(vdd) i(vppe)
run
let isup = -(i(vdd) + i(vppe))
let ippe = -i(vppe)
meas tran iall avg isup from=$&s0 to=$&s4
meas tran pall avg ippe from=$&s0 to=$&s4
* IDLE
* The last 900 ns of each gap, where the segmented bench takes its idle current.
meas tran idle0 avg isup from=$&q0 to=$&s1
meas tran idle1 avg isup from=$&q1 to=$&s2
meas tran idle2 avg isup from=$&q2 to=$&s3
meas tran idle3 avg isup from=$&q3 to=$&s4
let avg_ua = iall * 1e6
let vppe_ua = pall * 1e6
let idle_ua = (idle0 + idle1 + idle2 + idle3) / 4 * 1e6
echo "avg_ua = $&avg_ua"
echo "vppe_ua = $&vppe_ua"
echo "idle_ua = $&idle_ua"
.endc
.end
