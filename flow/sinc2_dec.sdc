# sinc2_dec at 2.048 MHz
create_clock -name clk -period 488.28125 [get_ports clk]

# dout changes at most 32.4 ns after clk rises (ones bench, ss_hot), well inside 20 % of the period
set io_delay [expr 488.28125 * 0.2]
set inputs [get_ports {dout reset chop trim_code[*]}]
set_input_delay -max $io_delay -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
