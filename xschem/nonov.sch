v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter} -100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MI0N W=0.65 L=0.15 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=PHB}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=PH}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MI0P W=1.3 L=0.15 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=PHB}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=PH}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
T {nor of PH and the delayed P2: P1 rises only once P2 has been low for the dead time} 400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MA1 W=0.65 L=0.15 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l9 lab=N1}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=PH}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MA2 W=0.65 L=0.15 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=N1}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=FB2}
C {lab_pin.sym} 620 -370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MA3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l17 lab=A3}
C {lab_pin.sym} 780 -400 0 0 {name=l18 lab=PH}
C {lab_pin.sym} 820 -430 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MA4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l21 lab=N1}
C {lab_pin.sym} 980 -400 0 0 {name=l22 lab=FB2}
C {lab_pin.sym} 1020 -430 0 1 {name=l23 lab=A3}
C {lab_pin.sym} 1020 -400 0 1 {name=l24 lab=VDD}
T {nor of PHB and the delayed P1} 400 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MB1 W=0.65 L=0.15 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l25 lab=N2}
C {lab_pin.sym} 380 -100 0 0 {name=l26 lab=PHB}
C {lab_pin.sym} 420 -70 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MB2 W=0.65 L=0.15 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l29 lab=N2}
C {lab_pin.sym} 580 -100 0 0 {name=l30 lab=FB1}
C {lab_pin.sym} 620 -70 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MB3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l33 lab=B3}
C {lab_pin.sym} 780 -100 0 0 {name=l34 lab=PHB}
C {lab_pin.sym} 820 -130 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 820 -100 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MB4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l37 lab=N2}
C {lab_pin.sym} 980 -100 0 0 {name=l38 lab=FB1}
C {lab_pin.sym} 1020 -130 0 1 {name=l39 lab=B3}
C {lab_pin.sym} 1020 -100 0 1 {name=l40 lab=VDD}
T {phase 1 drivers: 300 fF of chopper gates in under 1 ns, P1B one stage ahead of P1} -100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MC1N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=X1}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=N1}
C {lab_pin.sym} 20 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MC1P W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l45 lab=X1}
C {lab_pin.sym} 180 200 0 0 {name=l46 lab=N1}
C {lab_pin.sym} 220 170 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MC2N W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l49 lab=P1}
C {lab_pin.sym} 380 200 0 0 {name=l50 lab=X1}
C {lab_pin.sym} 420 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MC2P W=8 L=0.15 nf=2 mult=1 ad=1.16 as=2.32 pd=9.16 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l53 lab=P1}
C {lab_pin.sym} 580 200 0 0 {name=l54 lab=X1}
C {lab_pin.sym} 620 170 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MC3N W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l57 lab=P1B}
C {lab_pin.sym} 780 200 0 0 {name=l58 lab=N1}
C {lab_pin.sym} 820 230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MC3P W=8 L=0.15 nf=2 mult=1 ad=1.16 as=2.32 pd=9.16 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l61 lab=P1B}
C {lab_pin.sym} 980 200 0 0 {name=l62 lab=N1}
C {lab_pin.sym} 1020 170 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1020 200 0 1 {name=l64 lab=VDD}
T {phase 2 drivers} -100 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MD1N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l65 lab=X2}
C {lab_pin.sym} -20 500 0 0 {name=l66 lab=N2}
C {lab_pin.sym} 20 530 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MD1P W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l69 lab=X2}
C {lab_pin.sym} 180 500 0 0 {name=l70 lab=N2}
C {lab_pin.sym} 220 470 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 220 500 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MD2N W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l73 lab=P2}
C {lab_pin.sym} 380 500 0 0 {name=l74 lab=X2}
C {lab_pin.sym} 420 530 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MD2P W=8 L=0.15 nf=2 mult=1 ad=1.16 as=2.32 pd=9.16 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l77 lab=P2}
C {lab_pin.sym} 580 500 0 0 {name=l78 lab=X2}
C {lab_pin.sym} 620 470 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 620 500 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MD3N W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l81 lab=P2B}
C {lab_pin.sym} 780 500 0 0 {name=l82 lab=N2}
C {lab_pin.sym} 820 530 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MD3P W=8 L=0.15 nf=2 mult=1 ad=1.16 as=2.32 pd=9.16 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l85 lab=P2B}
C {lab_pin.sym} 980 500 0 0 {name=l86 lab=N2}
C {lab_pin.sym} 1020 470 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1020 500 0 1 {name=l88 lab=VDD}
T {dead-time delays: two slow inverters into 164 fF each give 13 to 22 ns over the corners} -100 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=ME1N W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l89 lab=E1}
C {lab_pin.sym} -20 800 0 0 {name=l90 lab=P1}
C {lab_pin.sym} 20 830 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=ME1P W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l93 lab=E1}
C {lab_pin.sym} 180 800 0 0 {name=l94 lab=P1}
C {lab_pin.sym} 220 770 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 220 800 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=CE1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l97 lab=E1}
C {lab_pin.sym} 400 830 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=ME2N W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l99 lab=FB1}
C {lab_pin.sym} 580 800 0 0 {name=l100 lab=E1}
C {lab_pin.sym} 620 830 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=ME2P W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l103 lab=FB1}
C {lab_pin.sym} 780 800 0 0 {name=l104 lab=E1}
C {lab_pin.sym} 820 770 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 820 800 0 1 {name=l106 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=CE2 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l107 lab=FB1}
C {lab_pin.sym} 1000 830 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MF1N W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l109 lab=F1}
C {lab_pin.sym} -20 1100 0 0 {name=l110 lab=P2}
C {lab_pin.sym} 20 1130 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MF1P W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1130 0 1 {name=l113 lab=F1}
C {lab_pin.sym} 180 1100 0 0 {name=l114 lab=P2}
C {lab_pin.sym} 220 1070 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 220 1100 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1100 0 0 {name=CF1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 1 {name=l117 lab=F1}
C {lab_pin.sym} 400 1130 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MF2N W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l119 lab=FB2}
C {lab_pin.sym} 580 1100 0 0 {name=l120 lab=F1}
C {lab_pin.sym} 620 1130 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 620 1100 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=MF2P W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1130 0 1 {name=l123 lab=FB2}
C {lab_pin.sym} 780 1100 0 0 {name=l124 lab=F1}
C {lab_pin.sym} 820 1070 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 820 1100 0 1 {name=l126 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1100 0 0 {name=CF2 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 1 {name=l127 lab=FB2}
C {lab_pin.sym} 1000 1130 0 1 {name=l128 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=PH}
C {opin.sym} -400 -280 0 0 {name=p4 lab=P1}
C {opin.sym} -400 -240 0 0 {name=p5 lab=P1B}
C {opin.sym} -400 -200 0 0 {name=p6 lab=P2}
C {opin.sym} -400 -160 0 0 {name=p7 lab=P2B}
