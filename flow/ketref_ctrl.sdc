# ketref_ctrl timing constraints: TCK as the tester runs it, 5% derate, both libraries
current_design ketref_ctrl

# 100 ns is the tester's TCK (the atest sequence and tb/ketref_ctrl_tb.sv); nothing in ketref needs it faster
set tck_period 100.0
create_clock -name TCK -period $tck_period [get_ports TCK]
set_clock_uncertainty 0.5 [get_clocks TCK]
set_clock_transition 1.0 [get_clocks TCK]

# the tester moves TEN, TDI and RST_N's release while TCK is low: 50 ns after the rising edge, 10 ns of skew
set in_ports [get_ports {RST_N TEN TDI}]
set_input_delay -max 60.0 -clock TCK $in_ports
set_input_delay -min 40.0 -clock TCK $in_ports
set_input_transition 2.0 [concat $in_ports [get_ports TCK]]

# the outputs drive the mux's switch drivers (a few fF of gate, 100 um of wire); settled within half a period
set out_ports [get_ports {TAP_EN[*] FRC_EN[*] SNS_EN[*]}]
set_load 0.02 $out_ports
set_output_delay -max 50.0 -clock TCK $out_ports
set_output_delay -min 0.0 -clock TCK $out_ports

# 5% on every delay, early paths faster and late paths slower
set_timing_derate -early 0.95
set_timing_derate -late 1.05
