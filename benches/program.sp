hulotp one program operation into row 5 at 10 MHz, seven of its columns blown before
.include benches/harness.spice
* The sequencer runs as its gate netlist in Icarus. At transistor level it held a third
* of the devices and most of the time points, while its controls step every 100 ns here.
.include build/seq/otp_seq_cosim.spice
.include build/array/program.spice
.include build/stim/program.spice
.include build/save/program.spice
.tran 10n {tstop}

.control
run
write program.raw
.endc
.end
