# ilocap_cal at the 2 MHz stretch clock
current_design ilocap_cal

set period 500.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]

# The quantizer decides at the rising edge and BS is valid 20 ns later. The logic reads BS at
# the rising edge, and a decision never moves BS before the edge that strobes it.
set_input_delay -clock clk -max 20.0 [get_ports BS]
set_input_delay -clock clk -min 0.0 [get_ports BS]

# START and RST_N come from registers on the rising edge and are read at the falling edge
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {START RST_N}]
set_input_delay -clock clk -min 0.0 [get_ports {START RST_N}]

# Outputs change at the falling edge and must settle 0.2 periods before the next rising edge,
# where phase 1 starts.
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
