hulotp program of data 00 into blank row 5, the other fifteen rows blown on SLG
.tran 10n {tstop}

.control
run
write program.raw
.endc
.end
