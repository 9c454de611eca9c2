hulotp program of data 00 into blank row 5, the other fifteen rows blown on SLG
.include benches/harness.spice
.include build/array/program_full.spice
.include build/stim/program_full.spice
.include build/save/program_full.spice
.tran 10n {tstop}

.control
run
write program.raw
.endc
.end
