* clkgen: divide-by-2 chopper phase with reset and synchronised enables

.subckt clkgen VDD VSS CLK RST_N CHOP_EN BOOST_EN PH BST

* input buffers
xbclk CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__clkbuf_1
xbrst RST_N VSS VSS VDD VDD rst_b sky130_fd_sc_hd__buf_2

* chop_en synchroniser
xsc1 clk_b CHOP_EN rst_b VSS VSS VDD VDD chop_s1 sky130_fd_sc_hd__dfrtp_1
xsc2 clk_b chop_s1 rst_b VSS VSS VDD VDD chop_s2 sky130_fd_sc_hd__dfrtp_1

* boost_en synchroniser
xsb1 clk_b BOOST_EN rst_b VSS VSS VDD VDD boost_s1 sky130_fd_sc_hd__dfrtp_1
xsb2 clk_b boost_s1 rst_b VSS VSS VDD VDD boost_s2 sky130_fd_sc_hd__dfrtp_1

* toggle flop, held at 0 while the synchronised enable is low
xinv ph_q VSS VSS VDD VDD ph_qb sky130_fd_sc_hd__inv_1
xand chop_s2 ph_qb VSS VSS VDD VDD ph_d sky130_fd_sc_hd__and2_1
xtog clk_b ph_d rst_b VSS VSS VDD VDD ph_q sky130_fd_sc_hd__dfrtp_1

* output drivers
xoph ph_q VSS VSS VDD VDD PH sky130_fd_sc_hd__buf_2
xobs boost_s2 VSS VSS VDD VDD BST sky130_fd_sc_hd__buf_2

.ends clkgen
