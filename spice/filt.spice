* gm-C biquad: gain gm1/gm2 = 4, f0 = gm/(2*pi*sqrt(C1*C2)), Q = sqrt(C2/C1) with unit cells

* IB1 takes four reference outputs (8 uA) for the four unit cells of gm1
.subckt filt VDD VSS INP INN OUTP OUTN VCM IB1 IB2 IB3 IB4 IB5 IB6 CMO1 CMI1 CMO2 CMI2

* gm1: four unit cells in parallel into node 1, as one cell whose devices carry the kit's multiplier
xg1 VDD VSS INP INN N1P N1N CMI1 IB1 gmc4

* gm2: node 2 back into node 1, inverted
xg2 VDD VSS OUTP OUTN N1N N1P CMI1 IB2 gmc

* gm3: node 1 into node 2
xg3 VDD VSS N1P N1N OUTP OUTN CMI2 IB3 gmc

* gm4: node 2 damping, inverted
xg4 VDD VSS OUTP OUTN OUTN OUTP CMI2 IB4 gmc

* one common-mode control per node
xcm1 VDD VSS N1P N1N CMO1 VCM IB5 fcm
xcm2 VDD VSS OUTP OUTN CMO2 VCM IB6 fcm

* C1 14.5 pF and C2 5.5 pF a side (plus the 2 pF load), bottom plates on VSS
xc1p0 N1P VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc1p1 N1P VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc1p2 N1P VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc1p3 N1P VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc1p4 N1P VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc1p5 N1P VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc1p6 N1P VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc1p7 N1P VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc1n0 N1N VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc1n1 N1N VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc1n2 N1N VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc1n3 N1N VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc1n4 N1N VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc1n5 N1N VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc1n6 N1N VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc1n7 N1N VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc2p0 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc2p1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc2p2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc2n0 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc2n1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xc2n2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

.ends filt
