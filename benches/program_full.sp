hulotp program of data 00 into blank row 5, the other fifteen rows blown on SLG
.include benches/harness.spice
* The sequencer runs as its gate netlist in Icarus. At transistor level it held a third
* of the devices and most of the time points, while its controls step every 100 ns here.
.include build/seq/otp_seq_cosim.spice
.include build/array/program_full.spice
.include build/stim/program_full.spice
.include build/save/program_full.spice
.tran 10n {tstop}

.control
run
write program.raw
.endc
.end
