current_design eismixer_ctrl

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]

# PORTS
# Inputs come from a register on the same clock and may change right at the edge,
# so the minimum input delay is zero and the block has to provide its own hold.
set inputs [all_inputs -no_clocks]
set_input_delay -max 4.0 -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs

set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
