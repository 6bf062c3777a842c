set period 20.0
create_clock -name clk -period $period [get_ports clk]

# port budgets
# the inputs reach the logic through the analog block's RC filters and buffers
# (about 3 ns) and the outputs drive its switches and buffers, so 20% of the
# period is left to the analog side at each end
set outside [expr {0.2 * $period}]
set_input_delay $outside -clock clk [get_ports {en cal_en cmp rst_n}]
set_output_delay $outside -clock clk [get_ports {code[*] fast cmp_clk done}]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
