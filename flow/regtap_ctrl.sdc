# regtap_ctrl constraints

# bench clock, 1 MHz
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
# Every output drives a level shifter's input inverter on VDDL.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
# Budgets count from the mean clock arrival at the registers, which is the clock port before the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The bench launches code on the rising edge and may take half the period to drive it.
set_input_delay {*}$outside -max 500 [get_ports {code[*]}]
set_input_delay {*}$outside -min 0 [get_ports {code[*]}]

# cmp_out returns within the cycle of the strobe: 100 ns through the level shifter, 100 ns of decision and 100 ns of margin.
set_input_delay {*}$outside -max 300 [get_ports cmp_out]
set_input_delay {*}$outside -min 0 [get_ports cmp_out]

# Level-shifted controls leave half the period for the shifters and the switches behind them.
set level_shifted [get_ports {sel[*] fine[*] trim[*] swap cmp_clk cmp_en pwr_en}]
set_output_delay {*}$outside -max 500 $level_shifted
set_output_delay {*}$outside -min 0 $level_shifted

# The bench samples ready and cal_sat at its next rising edge.
set_output_delay {*}$outside -max 500 [get_ports {ready cal_sat}]
set_output_delay {*}$outside -min 0 [get_ports {ready cal_sat}]

# asynchronous reset inputs
# en and supply_ok only clear the reset synchroniser, whose release is retimed by its two flops, so their paths
# are bounded without a clock and have no hold check.
set_max_delay 20 -ignore_clock_latency -from [get_ports {en supply_ok}]
set_false_path -hold -from [get_ports {en supply_ok}]
