# Colser block constraints

current_design colser_block

set clk_period 5.0

# Clock the block
create_clock -name clk -period $clk_period [get_ports clk]

# Budget a fifth of the period outside the block
set_input_delay [expr {$clk_period * 0.2}] -clock clk [get_ports reset_n]
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]
