v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input buffer, PH low is phase 1} -100 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MI0N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=PHB}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=PH}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MI0P W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=PHB}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=PH}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MI1N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l9 lab=PHD}
C {lab_pin.sym} 180 -80 0 0 {name=l10 lab=PHB}
C {lab_pin.sym} 220 -50 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -80 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MI1P W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l13 lab=PHD}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=PHB}
C {lab_pin.sym} 220 -230 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=VDD}
T {cross-coupled nor, each gate waits for the delayed output of the other phase} 600 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=MG1NA W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l17 lab=Q1}
C {lab_pin.sym} 580 -80 0 0 {name=l18 lab=PHD}
C {lab_pin.sym} 620 -50 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 -80 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=MG1NB W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l21 lab=Q1}
C {lab_pin.sym} 780 -80 0 0 {name=l22 lab=D2}
C {lab_pin.sym} 820 -50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 -80 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MG1PA W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l25 lab=G1}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=PHD}
C {lab_pin.sym} 620 -230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MG1PB W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l29 lab=Q1}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=D2}
C {lab_pin.sym} 820 -230 0 1 {name=l31 lab=G1}
C {lab_pin.sym} 820 -200 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=MG2NA W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 1 {name=l33 lab=Q2}
C {lab_pin.sym} 980 -80 0 0 {name=l34 lab=PHB}
C {lab_pin.sym} 1020 -50 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 -80 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -80 0 0 {name=MG2NB W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l37 lab=Q2}
C {lab_pin.sym} 1180 -80 0 0 {name=l38 lab=D1}
C {lab_pin.sym} 1220 -50 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 -80 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MG2PA W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l41 lab=G2}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=PHB}
C {lab_pin.sym} 1020 -230 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MG2PB W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l45 lab=Q2}
C {lab_pin.sym} 1180 -200 0 0 {name=l46 lab=D1}
C {lab_pin.sym} 1220 -230 0 1 {name=l47 lab=G2}
C {lab_pin.sym} 1220 -200 0 1 {name=l48 lab=VDD}
T {drivers for 300 fF, P1 through two stages and P1B through one} -100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MY1N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l49 lab=Y1}
C {lab_pin.sym} -20 320 0 0 {name=l50 lab=Q1}
C {lab_pin.sym} 20 350 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MY1P W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l53 lab=Y1}
C {lab_pin.sym} -20 200 0 0 {name=l54 lab=Q1}
C {lab_pin.sym} 20 170 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MD1N W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l57 lab=P1}
C {lab_pin.sym} 180 320 0 0 {name=l58 lab=Y1}
C {lab_pin.sym} 220 350 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 220 320 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MD1P W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l61 lab=P1}
C {lab_pin.sym} 180 200 0 0 {name=l62 lab=Y1}
C {lab_pin.sym} 220 170 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MB1N W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l65 lab=P1B}
C {lab_pin.sym} 380 320 0 0 {name=l66 lab=Q1}
C {lab_pin.sym} 420 350 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 420 320 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MB1P W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l69 lab=P1B}
C {lab_pin.sym} 380 200 0 0 {name=l70 lab=Q1}
C {lab_pin.sym} 420 170 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 420 200 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MY2N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l73 lab=Y2}
C {lab_pin.sym} 580 320 0 0 {name=l74 lab=Q2}
C {lab_pin.sym} 620 350 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 620 320 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MY2P W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l77 lab=Y2}
C {lab_pin.sym} 580 200 0 0 {name=l78 lab=Q2}
C {lab_pin.sym} 620 170 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MD2N W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l81 lab=P2}
C {lab_pin.sym} 780 320 0 0 {name=l82 lab=Y2}
C {lab_pin.sym} 820 350 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 320 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MD2P W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l85 lab=P2}
C {lab_pin.sym} 780 200 0 0 {name=l86 lab=Y2}
C {lab_pin.sym} 820 170 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MB2N W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l89 lab=P2B}
C {lab_pin.sym} 980 320 0 0 {name=l90 lab=Q2}
C {lab_pin.sym} 1020 350 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1020 320 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MB2P W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l93 lab=P2B}
C {lab_pin.sym} 980 200 0 0 {name=l94 lab=Q2}
C {lab_pin.sym} 1020 170 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1020 200 0 1 {name=l96 lab=VDD}
T {dead time from four inverters with L = 3 between each output and the other phase gate} -100 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MC1N[3:0] W=0.5 L=3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l97 lab=C1[1:3],D1}
C {lab_pin.sym} -20 720 0 0 {name=l98 lab=P1,C1[1:3]}
C {lab_pin.sym} 20 750 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MC1P[3:0] W=1 L=3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l101 lab=C1[1:3],D1}
C {lab_pin.sym} -20 600 0 0 {name=l102 lab=P1,C1[1:3]}
C {lab_pin.sym} 20 570 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MC2N[3:0] W=0.5 L=3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l105 lab=C2[1:3],D2}
C {lab_pin.sym} 180 720 0 0 {name=l106 lab=P2,C2[1:3]}
C {lab_pin.sym} 220 750 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 220 720 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MC2P[3:0] W=1 L=3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l109 lab=C2[1:3],D2}
C {lab_pin.sym} 180 600 0 0 {name=l110 lab=P2,C2[1:3]}
C {lab_pin.sym} 220 570 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 220 600 0 1 {name=l112 lab=VDD}
T {estimated wiring} -100 840 0 0 0.3 0.3 {}
C {capa.sym} 0 960 0 0 {name=CWQ1 value=5f m=1}
C {lab_pin.sym} 0 930 0 1 {name=l113 lab=Q1}
C {lab_pin.sym} 0 990 0 1 {name=l114 lab=VSS}
C {capa.sym} 200 960 0 0 {name=CWQ2 value=5f m=1}
C {lab_pin.sym} 200 930 0 1 {name=l115 lab=Q2}
C {lab_pin.sym} 200 990 0 1 {name=l116 lab=VSS}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=PH}
C {opin.sym} -600 -280 0 0 {name=p4 lab=P1}
C {opin.sym} -600 -240 0 0 {name=p5 lab=P1B}
C {opin.sym} -600 -200 0 0 {name=p6 lab=P2}
C {opin.sym} -600 -160 0 0 {name=p7 lab=P2B}
