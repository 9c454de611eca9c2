hulotp read of all 32 words at 200 MHz
.include benches/harness.spice
.include build/array/read.spice
.include build/stim/read.spice
.tran 1n {tstop}

.control
save v(read) v(busy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
run
wrdata read.txt v(read) v(busy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
