hulotp one program operation into row 5 at 10 MHz, seven of its columns blown before
.include benches/harness.spice
.include build/array/program.spice
.include build/stim/program.spice
.include build/save/program.spice
.tran 10n {tstop}

.control
run
write program.raw
.endc
.end
