* gm-C biquad: gain gm1/gm2 = 4, f0 = gm/(2*pi*sqrt(C1*C2)), Q = sqrt(C2/C1) with unit cells

.subckt filt VDD VSS INP INN OUTP OUTN VCM IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 CMO1 CMI1 CMO2 CMI2

* gm1: four unit cells in parallel into node 1
xg1a VDD VSS INP INN N1P N1N CMI1 IB1 gmc
xg1b VDD VSS INP INN N1P N1N CMI1 IB7 gmc
xg1c VDD VSS INP INN N1P N1N CMI1 IB8 gmc
xg1d VDD VSS INP INN N1P N1N CMI1 IB9 gmc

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
xc1p N1P VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=8 m=8
xc1n N1N VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=8 m=8
xc2p OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=3 m=3
xc2n OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=3 m=3

.ends filt
