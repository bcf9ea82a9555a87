current_design cadet_sequencer

create_clock -name clk -period 10 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PD and RST_N come from the system's flip-flops on CLK
set inputs [get_ports {PD RST_N}]
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs

# the macro's capture flip-flops and header sample the outputs at the next rising edge
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5 % derate on every cell and net delay of data and clock paths, early at 0.95 and late at 1.05. The flow
# writes it into each stage's SDC, so repair and the final report's slack at both corners are taken with it.
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
