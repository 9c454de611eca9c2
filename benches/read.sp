hulotp read of all 32 words at 200 MHz
.include benches/harness.spice
* The sequencer runs as its gate netlist in Icarus. At transistor level at reltol 1e-3 this
* bench took 40 to 47 minutes a corner, and the write and read bench stopped at a clock edge.
.include build/seq/otp_seq_cosim.spice
.include build/array/read.spice
.include build/stim/read.spice
* Reltol 1e-4, since at 1e-3 the run at fs_hot stopped at 854 ns with a timestep too small,
* and any error voids a run.
.option reltol=1e-4
.tran 1n {tstop}

.control
save v(read) v(busy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
run
wrdata read.txt v(read) v(busy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
