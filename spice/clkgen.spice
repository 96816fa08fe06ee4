* clkgen: divide-by-2 chopper phase with reset and synchronised enables

* dynamic latch, transparent while EN is high
* the storage node has no keeper on purpose. With a keeper every latch is bistable, and across a 10 ns clock
* edge ngspice takes 2 ns steps in which the kit cells (no junction areas) can settle in the wrong state.
* Without one the held node has a single solution. It holds for about 90 us at ff_hot, so CLK must run.
.subckt clkgen_latch VDD VSS D EN Q
xdrive D EN VSS VSS VDD VDD store sky130_fd_sc_hd__einvp_1
xread store VSS VSS VDD VDD Q sky130_fd_sc_hd__inv_1
.ends clkgen_latch

.subckt clkgen VDD VSS CLK RST_N CHOP_EN BOOST_EN PH BST

* reset buffer
xbrst RST_N VSS VSS VDD VDD rst_b sky130_fd_sc_hd__buf_2

* two-phase clock from two input thresholds
* phase1 needs CLK above the nand4 threshold and phase2 CLK below the or4 threshold, so they never overlap,
* not even at a time point inside the edge. Reset opens every latch, so the outputs clear without a clock.
xhigh CLK CLK CLK CLK VSS VSS VDD VDD clk_high_n sky130_fd_sc_hd__nand4_1
xlow CLK CLK CLK CLK VSS VSS VDD VDD clk_low_n sky130_fd_sc_hd__or4_1
xphase1 clk_high_n rst_b VSS VSS VDD VDD phase1 sky130_fd_sc_hd__nand2_1
xphase2 clk_low_n rst_b VSS VSS VDD VDD phase2 sky130_fd_sc_hd__nand2_1

* chop_en synchroniser
xgc CHOP_EN rst_b VSS VSS VDD VDD chop_in sky130_fd_sc_hd__and2_1
xcm1 VDD VSS chop_in phase2 chop_m1 clkgen_latch
xcs1 VDD VSS chop_m1 phase1 chop_s1 clkgen_latch
xcm2 VDD VSS chop_s1 phase2 chop_m2 clkgen_latch
xcs2 VDD VSS chop_m2 phase1 chop_s2 clkgen_latch

* boost_en synchroniser
xgb BOOST_EN rst_b VSS VSS VDD VDD boost_in sky130_fd_sc_hd__and2_1
xbm1 VDD VSS boost_in phase2 boost_m1 clkgen_latch
xbs1 VDD VSS boost_m1 phase1 boost_s1 clkgen_latch
xbm2 VDD VSS boost_s1 phase2 boost_m2 clkgen_latch
xbs2 VDD VSS boost_m2 phase1 boost_s2 clkgen_latch

* toggle, held at 0 while the synchronised enable is low
xinv ph_q VSS VSS VDD VDD ph_qb sky130_fd_sc_hd__inv_1
xand chop_s2 ph_qb rst_b VSS VSS VDD VDD ph_d sky130_fd_sc_hd__and3_1
xtm VDD VSS ph_d phase2 ph_m clkgen_latch
xts VDD VSS ph_m phase1 ph_q clkgen_latch

* output drivers
xoph ph_q VSS VSS VDD VDD PH sky130_fd_sc_hd__buf_2
xobs boost_s2 VSS VSS VDD VDD BST sky130_fd_sc_hd__buf_2

.ends clkgen
