# CLOCKS
create_clock -name clk_ref -period 4000 [get_ports clk_ref]

# During band search div_clk can reach the top band at ff divided by ten (16.8 GHz and 5% / 10).
create_clock -name div_clk -period 560 [get_ports div_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set port_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $port_inputs
set_load 2 [all_outputs]

set_input_delay -max 800 -clock clk_ref $port_inputs
set_input_delay -min 0 -clock clk_ref $port_inputs
set_output_delay -max 800 -clock clk_ref [all_outputs]
set_output_delay -min 0 -clock clk_ref [all_outputs]

# CROSSINGS
# The Gray count reaches clk_ref through two flops, so its bits are held within one div_clk period
# of each other instead of to a clock relation.
set_max_delay 560 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk_ref]

# The synchronised reset releases the Gray counter while div_rst holds the divider, so div_clk is still.
set_max_delay 560 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div_clk]
