* clkgen: verilog/clkgen.sv in ngspice's d_cosim, with kit buffers as its output drivers
* `make netlist` verilates it into build/clkgen/clkgen.so

.subckt clkgen VDD VSS CLK RST_N CHOP_EN BOOST_EN PH BST

* inputs at half the supply, with a 20 mV band between the thresholds. A level inside the band is unknown, which
* the two-state model ignores, so ripple on a slow edge cannot make a second clock edge.
aadc [CLK RST_N CHOP_EN BOOST_EN] [clk_d rst_d chop_d boost_d] clkgen_adc
.model clkgen_adc adc_bridge in_low={vdd/2-0.01} in_high={vdd/2+0.01}

* the first node lands on the vector's top bit, as clkgen_cosim expects
alogic [clk_d rst_d chop_d boost_d] [ph_d bst_d] clkgen_logic
.model clkgen_logic d_cosim simulation="$ROOT/build/clkgen/clkgen.so"

adac [ph_d bst_d] [ph_l bst_l] clkgen_dac
.model clkgen_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* output drivers
xoph ph_l VSS VSS VDD VDD PH sky130_fd_sc_hd__buf_2
xobs bst_l VSS VSS VDD VDD BST sky130_fd_sc_hd__buf_2

.ends clkgen
