hulotp inhibit divider, VI against VPPE/2
* SUPPLIES
vdd VDD 0 {vdd}
vppe VPPE 0 {vppe}

* ENABLE
vinh s_inh 0 pwl(0 0 20n 0 20.1n {vdd})
rinh s_inh INHEN 500

* DIVIDER
* The column drivers load VI only through their passes, which are off in this bench.
xinh INHEN VI VDD VPPE 0 otp_inhibit

.option method=gear
.tran 1n 600n

.control
run
meas tran vi find v(vi) at=590n
meas tran vp find v(vppe) at=590n
let vi_error_mv = (vi - 0.5 * vp) * 1000
echo "vi_error_mv = $&vi_error_mv"
.endc
.end
