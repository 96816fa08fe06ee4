v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input chopper X1: W2 lvt switches, whose on-resistance noise led at ss_cold with W1; their junctions load the inputs} -100 -1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -1000 0 0 {name=MX1A W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l1 lab=INP}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 20 -970 0 1 {name=l3 lab=XP}
C {lab_pin.sym} 20 -1000 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -1000 0 0 {name=MX1B W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -1030 0 1 {name=l5 lab=INP}
C {lab_pin.sym} 180 -1000 0 0 {name=l6 lab=P1B}
C {lab_pin.sym} 220 -970 0 1 {name=l7 lab=XP}
C {lab_pin.sym} 220 -1000 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -1000 0 0 {name=MX1C W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 1 {name=l9 lab=INN}
C {lab_pin.sym} 380 -1000 0 0 {name=l10 lab=P1}
C {lab_pin.sym} 420 -970 0 1 {name=l11 lab=XN}
C {lab_pin.sym} 420 -1000 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1000 0 0 {name=MX1D W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 1 {name=l13 lab=INN}
C {lab_pin.sym} 580 -1000 0 0 {name=l14 lab=P1B}
C {lab_pin.sym} 620 -970 0 1 {name=l15 lab=XN}
C {lab_pin.sym} 620 -1000 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -1000 0 0 {name=MX1E W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -1030 0 1 {name=l17 lab=INP}
C {lab_pin.sym} 780 -1000 0 0 {name=l18 lab=P2}
C {lab_pin.sym} 820 -970 0 1 {name=l19 lab=XN}
C {lab_pin.sym} 820 -1000 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1000 0 0 {name=MX1F W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 1 {name=l21 lab=INP}
C {lab_pin.sym} 980 -1000 0 0 {name=l22 lab=P2B}
C {lab_pin.sym} 1020 -970 0 1 {name=l23 lab=XN}
C {lab_pin.sym} 1020 -1000 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -1000 0 0 {name=MX1G W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 1 {name=l25 lab=INN}
C {lab_pin.sym} 1180 -1000 0 0 {name=l26 lab=P2}
C {lab_pin.sym} 1220 -970 0 1 {name=l27 lab=XP}
C {lab_pin.sym} 1220 -1000 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1000 0 0 {name=MX1H W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -1030 0 1 {name=l29 lab=INN}
C {lab_pin.sym} 1380 -1000 0 0 {name=l30 lab=P2B}
C {lab_pin.sym} 1420 -970 0 1 {name=l31 lab=XP}
C {lab_pin.sym} 1420 -1000 0 1 {name=l32 lab=VDD}
T {bias: 2 uA in, 10 uA into the pmos diode} -100 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MNB W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l33 lab=IB}
C {lab_pin.sym} -20 -700 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 20 -670 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 -700 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=MNM W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l37 lab=PB}
C {lab_pin.sym} 180 -700 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 220 -670 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 220 -700 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MPD W=40 L=2 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 380 -700 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 420 -670 0 1 {name=l43 lab=PB}
C {lab_pin.sym} 420 -700 0 1 {name=l44 lab=VDD}
T {buffer tails 20 uA, wide for a small vdsat at ss_cold} 600 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MT1 W=80 L=2 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 580 -700 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 620 -670 0 1 {name=l47 lab=T1}
C {lab_pin.sym} 620 -700 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MT2 W=80 L=2 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 780 -700 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 820 -670 0 1 {name=l51 lab=T2}
C {lab_pin.sym} 820 -700 0 1 {name=l52 lab=VDD}
T {follower tail 2*I0 = 40 uA at the centre of R1} 1000 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MFT W=160 L=2 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 980 -700 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 1020 -670 0 1 {name=l55 lab=RC}
C {lab_pin.sym} 1020 -700 0 1 {name=l56 lab=VDD}
T {buffer pairs: 1200 um2 each for the core offset (lvt 10.5 mV um, four devices add), w/l 1200 for weak inversion and headroom, wells on the tails; their gate capacitance on the source resistance sets the margin of the buffer loops} -100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MA1 W=1200 L=1 nf=120 mult=1 ad=174 as=176.9 pd=1234.8 ps=1255.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l57 lab=T1}
C {lab_pin.sym} -20 -400 0 0 {name=l58 lab=XP}
C {lab_pin.sym} 20 -370 0 1 {name=l59 lab=CA1}
C {lab_pin.sym} 20 -400 0 1 {name=l60 lab=T1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MB1 W=1200 L=1 nf=120 mult=1 ad=174 as=176.9 pd=1234.8 ps=1255.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l61 lab=T1}
C {lab_pin.sym} 180 -400 0 0 {name=l62 lab=FBP}
C {lab_pin.sym} 220 -370 0 1 {name=l63 lab=CB1}
C {lab_pin.sym} 220 -400 0 1 {name=l64 lab=T1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MA2 W=1200 L=1 nf=120 mult=1 ad=174 as=176.9 pd=1234.8 ps=1255.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l65 lab=T2}
C {lab_pin.sym} 580 -400 0 0 {name=l66 lab=XN}
C {lab_pin.sym} 620 -370 0 1 {name=l67 lab=CA2}
C {lab_pin.sym} 620 -400 0 1 {name=l68 lab=T2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MB2 W=1200 L=1 nf=120 mult=1 ad=174 as=176.9 pd=1234.8 ps=1255.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l69 lab=T2}
C {lab_pin.sym} 780 -400 0 0 {name=l70 lab=FBN}
C {lab_pin.sym} 820 -370 0 1 {name=l71 lab=CB2}
C {lab_pin.sym} 820 -400 0 1 {name=l72 lab=T2}
T {nmos loads 280 um2 for flicker, w/l 5.7 keeps vdsat near 0.1 V at ss_cold, where the follower leaves them about 0.19 V; 4 kohm degeneration of 16 units for matching (two stages of four parallel pairs) takes 45 mV and cuts their noise and gds; larger loads put the mirror pole under the common-mode crossing} -100 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=ML1A W=40 L=7 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l73 lab=D1}
C {lab_pin.sym} -20 -100 0 0 {name=l74 lab=D1}
C {lab_pin.sym} 20 -70 0 1 {name=l75 lab=SL1A}
C {lab_pin.sym} 20 -100 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=ML1B W=40 L=7 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l77 lab=BO1}
C {lab_pin.sym} 180 -100 0 0 {name=l78 lab=D1}
C {lab_pin.sym} 220 -70 0 1 {name=l79 lab=SL1B}
C {lab_pin.sym} 220 -100 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=ML2A W=40 L=7 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l81 lab=D2}
C {lab_pin.sym} 580 -100 0 0 {name=l82 lab=D2}
C {lab_pin.sym} 620 -70 0 1 {name=l83 lab=SL2A}
C {lab_pin.sym} 620 -100 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=ML2B W=40 L=7 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l85 lab=BO2}
C {lab_pin.sym} 780 -100 0 0 {name=l86 lab=D2}
C {lab_pin.sym} 820 -70 0 1 {name=l87 lab=SL2B}
C {lab_pin.sym} 820 -100 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -10 0 0 {name=RL1A[15:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -40 0 1 {name=l330 lab=RL1AJ[0],RL1AJ[0],RL1AJ[1],RL1AJ[1],RL1AJ[2],RL1AJ[2],RL1AJ[3],RL1AJ[3],RL1AJ[4],RL1AJ[4],RL1AJ[5],RL1AJ[5],RL1AJ[6],RL1AJ[6],RL1AJ[7],RL1AJ[7]}
C {lab_pin.sym} 0 20 0 1 {name=l331 lab=VSS,RL1AM,VSS,RL1AM,VSS,RL1AM,VSS,RL1AM,RL1AM,SL1A,RL1AM,SL1A,RL1AM,SL1A,RL1AM,SL1A}
C {lab_pin.sym} -20 -10 0 0 {name=l332 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -10 0 0 {name=RL1B[15:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -40 0 1 {name=l333 lab=RL1BJ[0],RL1BJ[0],RL1BJ[1],RL1BJ[1],RL1BJ[2],RL1BJ[2],RL1BJ[3],RL1BJ[3],RL1BJ[4],RL1BJ[4],RL1BJ[5],RL1BJ[5],RL1BJ[6],RL1BJ[6],RL1BJ[7],RL1BJ[7]}
C {lab_pin.sym} 200 20 0 1 {name=l334 lab=VSS,RL1BM,VSS,RL1BM,VSS,RL1BM,VSS,RL1BM,RL1BM,SL1B,RL1BM,SL1B,RL1BM,SL1B,RL1BM,SL1B}
C {lab_pin.sym} 180 -10 0 0 {name=l335 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -10 0 0 {name=RL2A[15:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -40 0 1 {name=l336 lab=RL2AJ[0],RL2AJ[0],RL2AJ[1],RL2AJ[1],RL2AJ[2],RL2AJ[2],RL2AJ[3],RL2AJ[3],RL2AJ[4],RL2AJ[4],RL2AJ[5],RL2AJ[5],RL2AJ[6],RL2AJ[6],RL2AJ[7],RL2AJ[7]}
C {lab_pin.sym} 600 20 0 1 {name=l337 lab=VSS,RL2AM,VSS,RL2AM,VSS,RL2AM,VSS,RL2AM,RL2AM,SL2A,RL2AM,SL2A,RL2AM,SL2A,RL2AM,SL2A}
C {lab_pin.sym} 580 -10 0 0 {name=l338 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -10 0 0 {name=RL2B[15:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -40 0 1 {name=l339 lab=RL2BJ[0],RL2BJ[0],RL2BJ[1],RL2BJ[1],RL2BJ[2],RL2BJ[2],RL2BJ[3],RL2BJ[3],RL2BJ[4],RL2BJ[4],RL2BJ[5],RL2BJ[5],RL2BJ[6],RL2BJ[6],RL2BJ[7],RL2BJ[7]}
C {lab_pin.sym} 800 20 0 1 {name=l340 lab=VSS,RL2BM,VSS,RL2BM,VSS,RL2BM,VSS,RL2BM,RL2BM,SL2B,RL2BM,SL2B,RL2BM,SL2B,RL2BM,SL2B}
C {lab_pin.sym} 780 -10 0 0 {name=l341 lab=VSS}
T {followers at I0 = 20 uA, each well on its own source, short and wide for headroom over the loads} -100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MF1 W=200 L=0.5 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l89 lab=SP}
C {lab_pin.sym} -20 200 0 0 {name=l90 lab=BO1}
C {lab_pin.sym} 20 230 0 1 {name=l91 lab=DP}
C {lab_pin.sym} 20 200 0 1 {name=l92 lab=SP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MF2 W=200 L=0.5 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l93 lab=SN}
C {lab_pin.sym} 580 200 0 0 {name=l94 lab=BO2}
C {lab_pin.sym} 620 230 0 1 {name=l95 lab=DN}
C {lab_pin.sym} 620 200 0 1 {name=l96 lab=SN}
T {R1 = 2 kohm: 8 strings of 4 units of 4 kohm, centre tap RC} 1000 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R1A[7:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=l97 lab=SP}
C {lab_pin.sym} 1000 230 0 1 {name=l98 lab=RA[7:0]}
C {lab_pin.sym} 980 200 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R1B[7:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l100 lab=RA[7:0]}
C {lab_pin.sym} 1200 230 0 1 {name=l101 lab=RC}
C {lab_pin.sym} 1180 200 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=R1C[7:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 1 {name=l103 lab=RC}
C {lab_pin.sym} 1400 230 0 1 {name=l104 lab=RB[7:0]}
C {lab_pin.sym} 1380 200 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R1D[7:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 1 {name=l106 lab=RB[7:0]}
C {lab_pin.sym} 1600 230 0 1 {name=l107 lab=SN}
C {lab_pin.sym} 1580 200 0 0 {name=l108 lab=VSS}
T {boost: Cb of one 2x2 um mim unit, from the R2 tap with BST high, from the centre tap with BST low} -100 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CB1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l109 lab=XP}
C {lab_pin.sym} 0 530 0 1 {name=l110 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=CB2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 1 {name=l111 lab=XN}
C {lab_pin.sym} 200 530 0 1 {name=l112 lab=BN}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l113 lab=TP}
C {lab_pin.sym} 380 500 0 0 {name=l114 lab=BSTB}
C {lab_pin.sym} 420 530 0 1 {name=l115 lab=BP}
C {lab_pin.sym} 420 500 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l117 lab=TP}
C {lab_pin.sym} 580 500 0 0 {name=l118 lab=BST}
C {lab_pin.sym} 620 530 0 1 {name=l119 lab=BP}
C {lab_pin.sym} 620 500 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MS3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l121 lab=TC}
C {lab_pin.sym} 780 500 0 0 {name=l122 lab=BST}
C {lab_pin.sym} 820 530 0 1 {name=l123 lab=BP}
C {lab_pin.sym} 820 500 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MS4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l125 lab=TC}
C {lab_pin.sym} 980 500 0 0 {name=l126 lab=BSTB}
C {lab_pin.sym} 1020 530 0 1 {name=l127 lab=BP}
C {lab_pin.sym} 1020 500 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MS5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l129 lab=TN}
C {lab_pin.sym} 380 700 0 0 {name=l130 lab=BSTB}
C {lab_pin.sym} 420 730 0 1 {name=l131 lab=BN}
C {lab_pin.sym} 420 700 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MS6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l133 lab=TN}
C {lab_pin.sym} 580 700 0 0 {name=l134 lab=BST}
C {lab_pin.sym} 620 730 0 1 {name=l135 lab=BN}
C {lab_pin.sym} 620 700 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MS7 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l137 lab=TC}
C {lab_pin.sym} 780 700 0 0 {name=l138 lab=BST}
C {lab_pin.sym} 820 730 0 1 {name=l139 lab=BN}
C {lab_pin.sym} 820 700 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MS8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l141 lab=TC}
C {lab_pin.sym} 980 700 0 0 {name=l142 lab=BSTB}
C {lab_pin.sym} 1020 730 0 1 {name=l143 lab=BN}
C {lab_pin.sym} 1020 700 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l146 lab=BST}
C {lab_pin.sym} 1220 530 0 1 {name=l147 lab=BSTB}
C {lab_pin.sym} 1220 500 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MI2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l149 lab=BSTB}
C {lab_pin.sym} 1180 600 0 0 {name=l150 lab=BST}
C {lab_pin.sym} 1220 630 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l152 lab=VSS}
T {pair cascodes at L = 1 for gain; each gate hangs from its own tail through a W2.5 L2 lvt diode at half of IB, which takes up the cascode's vgs and holds the pair 35 to 75 mV over its vdsat whatever the input common mode. A W1 diode left the cascodes in triode at ff_hot below 0.85 V.} 1200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MC1A W=100 L=1 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 1 {name=l301 lab=D1}
C {lab_pin.sym} 1180 -400 0 0 {name=l302 lab=CG1}
C {lab_pin.sym} 1220 -430 0 1 {name=l303 lab=CA1}
C {lab_pin.sym} 1220 -400 0 1 {name=l304 lab=T1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=MC1B W=100 L=1 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l305 lab=BO1}
C {lab_pin.sym} 1380 -400 0 0 {name=l306 lab=CG1}
C {lab_pin.sym} 1420 -430 0 1 {name=l307 lab=CB1}
C {lab_pin.sym} 1420 -400 0 1 {name=l308 lab=T1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=MC2A W=100 L=1 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 1 {name=l309 lab=D2}
C {lab_pin.sym} 1580 -400 0 0 {name=l310 lab=CG2}
C {lab_pin.sym} 1620 -430 0 1 {name=l311 lab=CA2}
C {lab_pin.sym} 1620 -400 0 1 {name=l312 lab=T2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=MC2B W=100 L=1 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 1 {name=l313 lab=BO2}
C {lab_pin.sym} 1780 -400 0 0 {name=l314 lab=CG2}
C {lab_pin.sym} 1820 -430 0 1 {name=l315 lab=CB2}
C {lab_pin.sym} 1820 -400 0 1 {name=l316 lab=T2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=MCD1 W=2.5 L=2 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 1 {name=l342 lab=CG1}
C {lab_pin.sym} 1980 -400 0 0 {name=l343 lab=CG1}
C {lab_pin.sym} 2020 -430 0 1 {name=l344 lab=T1}
C {lab_pin.sym} 2020 -400 0 1 {name=l345 lab=T1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -400 0 0 {name=MCD2 W=2.5 L=2 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 1 {name=l346 lab=CG2}
C {lab_pin.sym} 2180 -400 0 0 {name=l347 lab=CG2}
C {lab_pin.sym} 2220 -430 0 1 {name=l348 lab=T2}
C {lab_pin.sym} 2220 -400 0 1 {name=l349 lab=T2}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=MNC1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 1 {name=l350 lab=CG1}
C {lab_pin.sym} 1980 -250 0 0 {name=l351 lab=IB}
C {lab_pin.sym} 2020 -220 0 1 {name=l352 lab=VSS}
C {lab_pin.sym} 2020 -250 0 1 {name=l353 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -250 0 0 {name=MNC2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 1 {name=l354 lab=CG2}
C {lab_pin.sym} 2180 -250 0 0 {name=l355 lab=IB}
C {lab_pin.sym} 2220 -220 0 1 {name=l356 lab=VSS}
C {lab_pin.sym} 2220 -250 0 1 {name=l357 lab=VSS}
T {buffer compensation: 1.5 pF sets the dominant pole and makes up the margin that the gate capacitance of the 1200 um2 pairs takes, 16 kohm adds a zero near 7 MHz that keeps the common-mode loop of both buffers stable; more resistance costs margin in the core loop bench, less in the chain loop bench} 1200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=CO1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l317 lab=BO1}
C {lab_pin.sym} 1200 -70 0 1 {name=l318 lab=ZB1}
C {sky130_fd_pr/res_high_po.sym} 1400 -100 0 0 {name=RZ1 W=0.5 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -130 0 1 {name=l319 lab=ZB1}
C {lab_pin.sym} 1400 -70 0 1 {name=l320 lab=VSS}
C {lab_pin.sym} 1380 -100 0 0 {name=l321 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -100 0 0 {name=CO2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 1 {name=l322 lab=BO2}
C {lab_pin.sym} 1600 -70 0 1 {name=l323 lab=ZB2}
C {sky130_fd_pr/res_high_po.sym} 1800 -100 0 0 {name=RZ2 W=0.5 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -130 0 1 {name=l324 lab=ZB2}
C {lab_pin.sym} 1800 -70 0 1 {name=l325 lab=VSS}
C {lab_pin.sym} 1780 -100 0 0 {name=l326 lab=VSS}
T {common-mode damping of the buffer loops: R1 carries no common-mode current, so the followers are undegenerated for common mode and, from a low-impedance source, that loop crosses near 19 MHz at ff_hot. 20 kohm in series with 4.7 pF per side from RC to VSS degenerates them above about 1 MHz. RC is the differential virtual ground, so the differential loop is unchanged. Less resistance lowers the crossing further but leaves less margin from a 10 to 20 kohm source. The nfet gates sit at RC (about 0.87 V), in inversion at every corner} 2400 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -100 0 0 {name=RCM1 W=0.5 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -130 0 1 {name=l360 lab=RC}
C {lab_pin.sym} 2400 -70 0 1 {name=l361 lab=CM1}
C {lab_pin.sym} 2380 -100 0 0 {name=l362 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=MCM1 W=80 L=8 nf=4 mult=1 ad=11.6 as=17.4 pd=81.16 ps=121.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l363 lab=VSS}
C {lab_pin.sym} 2580 -100 0 0 {name=l364 lab=CM1}
C {lab_pin.sym} 2620 -70 0 1 {name=l365 lab=VSS}
C {lab_pin.sym} 2620 -100 0 1 {name=l366 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 -100 0 0 {name=RCM2 W=0.5 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -130 0 1 {name=l367 lab=RC}
C {lab_pin.sym} 2800 -70 0 1 {name=l368 lab=CM2}
C {lab_pin.sym} 2780 -100 0 0 {name=l369 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=MCM2 W=80 L=8 nf=4 mult=1 ad=11.6 as=17.4 pd=81.16 ps=121.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 1 {name=l370 lab=VSS}
C {lab_pin.sym} 2980 -100 0 0 {name=l371 lab=CM2}
C {lab_pin.sym} 3020 -70 0 1 {name=l372 lab=VSS}
C {lab_pin.sym} 3020 -100 0 1 {name=l373 lab=VSS}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -920 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -880 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -840 0 0 {name=p5 lab=P1}
C {ipin.sym} -400 -800 0 0 {name=p6 lab=P1B}
C {ipin.sym} -400 -760 0 0 {name=p7 lab=P2}
C {ipin.sym} -400 -720 0 0 {name=p8 lab=P2B}
C {ipin.sym} -400 -680 0 0 {name=p9 lab=FBP}
C {ipin.sym} -400 -640 0 0 {name=p10 lab=FBN}
C {opin.sym} -400 -600 0 0 {name=p11 lab=SP}
C {opin.sym} -400 -560 0 0 {name=p12 lab=SN}
C {opin.sym} -400 -520 0 0 {name=p13 lab=DP}
C {opin.sym} -400 -480 0 0 {name=p14 lab=DN}
C {ipin.sym} -400 -440 0 0 {name=p15 lab=TP}
C {ipin.sym} -400 -400 0 0 {name=p16 lab=TN}
C {ipin.sym} -400 -360 0 0 {name=p17 lab=TC}
C {ipin.sym} -400 -320 0 0 {name=p18 lab=BST}
C {ipin.sym} -400 -280 0 0 {name=p19 lab=IB}
