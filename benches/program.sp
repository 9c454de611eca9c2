hulotp one program operation into row 5 at 10 MHz, seven of its columns blown before
.tran 10n {tstop}

.control
run
write program.raw
.endc
.end
