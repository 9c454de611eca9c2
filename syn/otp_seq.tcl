yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set build build/seq
file mkdir $build

# CELLS AND SOURCE
read_liberty -lib $liberty
read_slang rtl/otp_seq.sv --top otp_seq
hierarchy -check -top otp_seq

# SYNTHESIS
synth -top otp_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# NETLIST CLEAN-UP
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
tee -o $build/otp_seq.stat stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $build/otp_seq.v
