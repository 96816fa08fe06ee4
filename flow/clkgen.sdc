current_design clkgen

create_clock -name clk -period 6250 [get_ports CLK]

set_input_delay 1250 -clock clk [get_ports {CHOP_EN BOOST_EN}]
set_output_delay 1250 -clock clk [get_ports {PH BST}]

# RST_N is released with no relation to CLK. Every register's D input equals its reset value at the first edge
# after release, except the first synchroniser stages, which take the asynchronous enables anyway.
set_false_path -from [get_ports RST_N]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
