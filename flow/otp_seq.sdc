source /opt/signoff/sdc.tcl

# CLOCK
# 200 MHz is the read clock. Program runs at 10 MHz through the same registers.
create_clock -name CLK -period 5.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVERS AND LOADS
# The host drives the inputs through buffers. The outputs drive the column controls, the
# column drivers and the row decoder of the macro, about 20 fF each.
set inputs [get_ports {RSTB READ PGM VPP_LO VPP_HI}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_load 0.02 [all_outputs]

# PORT BUDGETS
# READ and PGM are sampled on CLK and reach the clock gate's enable. RSTB is released in
# step with CLK by the host, so its recovery and removal are timed with the same budget.
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max 2.0 [get_ports {RSTB READ PGM}]
set_input_delay {*}$outside -min 0.2 [get_ports {RSTB READ PGM}]

# The controls must settle within 3 ns of the edge and never move ahead of it.
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS STATUS
# VPP_LO and VPP_HI come from the VPPE domain at any phase of CLK and enter only the
# first stage of the two-flop synchroniser. Their path into it is held to one period so
# that the second stage gets the rest for metastability, and their hold check is dropped
# because a flag may move at any time against the edge.
set_input_delay -clock CLK 0.0 [get_ports {VPP_LO VPP_HI}]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports {VPP_LO VPP_HI}]
set_false_path -hold -from [get_ports {VPP_LO VPP_HI}]

# RESET INTO THE DECODE
# RSTB also reaches the output decode directly, so that every control goes idle as soon
# as reset is asserted, with no clock. Its release moves no output, since every flop
# still holds its reset value then. Its recovery and removal at the flops stay timed.
set_false_path -from [get_ports RSTB] -to [all_outputs]
