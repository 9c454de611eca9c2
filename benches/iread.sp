hulotp average read current, four reads 1 us apart, clock running at 200 MHz
* The harness's reltol of 1e-3. At 1e-4 the operating point of the kit cells failed at tt
* without KLU, and at 1e-3 it converged (notes/bench-kit-cells-solver.md).
.tran 1n {tstop}

.control
save i(vdd) i(vppe)
run
let isup = -(i(vdd) + i(vppe))
let ippe = -i(vppe)
* SEGMENTS
* Each read sits in a 100 ns segment that ends with 40 ns of idle clock. The other
* 900 ns of its 1 us gap is counted at that idle current, as the clock gate holds the
* sequencer still and nothing else moves between reads.
let seg_span = 100e-9
let gap_rest = 900e-9
meas tran seg0 avg isup from=$&s0 to=$&s1
meas tran idle0 avg isup from=$&q0 to=$&s1
meas tran pseg0 avg ippe from=$&s0 to=$&s1
meas tran pidle0 avg ippe from=$&q0 to=$&s1
meas tran seg1 avg isup from=$&s1 to=$&s2
meas tran idle1 avg isup from=$&q1 to=$&s2
meas tran pseg1 avg ippe from=$&s1 to=$&s2
meas tran pidle1 avg ippe from=$&q1 to=$&s2
meas tran seg2 avg isup from=$&s2 to=$&s3
meas tran idle2 avg isup from=$&q2 to=$&s3
meas tran pseg2 avg ippe from=$&s2 to=$&s3
meas tran pidle2 avg ippe from=$&q2 to=$&s3
meas tran seg3 avg isup from=$&s3 to=$&s4
meas tran idle3 avg isup from=$&q3 to=$&s4
meas tran pseg3 avg ippe from=$&s3 to=$&s4
meas tran pidle3 avg ippe from=$&q3 to=$&s4
let avg_ua = (seg_span * (seg0 + seg1 + seg2 + seg3) + gap_rest * (idle0 + idle1 + idle2 + idle3)) / (4 * 1e-6) * 1e6
let vppe_ua = (seg_span * (pseg0 + pseg1 + pseg2 + pseg3) + gap_rest * (pidle0 + pidle1 + pidle2 + pidle3)) / (4 * 1e-6) * 1e6
let idle_ua = (idle0 + idle1 + idle2 + idle3) / 4 * 1e6
let idle_spread_ua = (max(max(idle0, idle1), max(idle2, idle3)) - min(min(idle0, idle1), min(idle2, idle3))) * 1e6
echo "avg_ua = $&avg_ua"
echo "vppe_ua = $&vppe_ua"
echo "idle_ua = $&idle_ua"
echo "idle_spread_ua = $&idle_spread_ua"
.endc
.end
