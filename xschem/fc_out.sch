v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/gen_fc_out.py; change the script, not this file} -400 -560 0 0 0.3 0.3 {}
T {bias: 2 uA into a W8 diode over 18 units; every nmos source on IB has the same drop, so the copies keep their ratio} -100 -1760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1600 0 0 {name=MNB W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1630 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -1600 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -1570 0 1 {name=l3 lab=XB}
C {lab_pin.sym} 20 -1600 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1600 0 0 {name=RB[17:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1630 0 1 {name=l5 lab=XB,RB[1],RB[2],RB[3],RB[4],RB[5],RB[6],RB[7],RB[8],RB[9],RB[10],RB[11],RB[12],RB[13],RB[14],RB[15],RB[16],RB[17]}
C {lab_pin.sym} 200 -1570 0 1 {name=l6 lab=RB[1],RB[2],RB[3],RB[4],RB[5],RB[6],RB[7],RB[8],RB[9],RB[10],RB[11],RB[12],RB[13],RB[14],RB[15],RB[16],RB[17],VSS}
C {lab_pin.sym} 180 -1600 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1600 0 0 {name=MNP W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1630 0 1 {name=l8 lab=PB}
C {lab_pin.sym} 380 -1600 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 420 -1570 0 1 {name=l10 lab=XNP}
C {lab_pin.sym} 420 -1600 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -1600 0 0 {name=RNP[17:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1630 0 1 {name=l12 lab=XNP,RNP[1],RNP[2],RNP[3],RNP[4],RNP[5],RNP[6],RNP[7],RNP[8],RNP[9],RNP[10],RNP[11],RNP[12],RNP[13],RNP[14],RNP[15],RNP[16],RNP[17]}
C {lab_pin.sym} 600 -1570 0 1 {name=l13 lab=RNP[1],RNP[2],RNP[3],RNP[4],RNP[5],RNP[6],RNP[7],RNP[8],RNP[9],RNP[10],RNP[11],RNP[12],RNP[13],RNP[14],RNP[15],RNP[16],RNP[17],VSS}
C {lab_pin.sym} 580 -1600 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1600 0 0 {name=MPB W=16 L=2 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1570 0 1 {name=l15 lab=PB}
C {lab_pin.sym} 780 -1600 0 0 {name=l16 lab=PB}
C {lab_pin.sym} 820 -1630 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 820 -1600 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1600 0 0 {name=MPV W=16 L=2 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1570 0 1 {name=l19 lab=VCN2}
C {lab_pin.sym} 980 -1600 0 0 {name=l20 lab=PB}
C {lab_pin.sym} 1020 -1630 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1020 -1600 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1600 0 0 {name=MNQ W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1630 0 1 {name=l23 lab=VCP}
C {lab_pin.sym} 1180 -1600 0 0 {name=l24 lab=IB}
C {lab_pin.sym} 1220 -1570 0 1 {name=l25 lab=XNQ}
C {lab_pin.sym} 1220 -1600 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 -1600 0 0 {name=RNQ[17:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -1630 0 1 {name=l27 lab=XNQ,RNQ[1],RNQ[2],RNQ[3],RNQ[4],RNQ[5],RNQ[6],RNQ[7],RNQ[8],RNQ[9],RNQ[10],RNQ[11],RNQ[12],RNQ[13],RNQ[14],RNQ[15],RNQ[16],RNQ[17]}
C {lab_pin.sym} 1400 -1570 0 1 {name=l28 lab=RNQ[1],RNQ[2],RNQ[3],RNQ[4],RNQ[5],RNQ[6],RNQ[7],RNQ[8],RNQ[9],RNQ[10],RNQ[11],RNQ[12],RNQ[13],RNQ[14],RNQ[15],RNQ[16],RNQ[17],VSS}
C {lab_pin.sym} 1380 -1600 0 0 {name=l29 lab=VSS}
T {split and cascode gates: a diode over copies of the sink and split degeneration drops, and a resistor for the split device} -100 -1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1300 0 0 {name=MNV W=1.5 L=4 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1330 0 1 {name=l30 lab=VCN1}
C {lab_pin.sym} -20 -1300 0 0 {name=l31 lab=VCN1}
C {lab_pin.sym} 20 -1270 0 1 {name=l32 lab=XV}
C {lab_pin.sym} 20 -1300 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1300 0 0 {name=RV[43:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1330 0 1 {name=l34 lab=XV,RV[1],RV[2],RV[3],RV[4],RV[5],RV[6],RV[7],RV[8],RV[9],RV[10],RV[11],RV[12],RV[13],RV[14],RV[15],RV[16],RV[17],RV[18],RV[19],RV[20],RV[21],RV[22],RV[23],RV[24],RV[25],RV[26],RV[27],RV[28],RV[29],RV[30],RV[31],RV[32],RV[33],RV[34],RV[35],RV[36],RV[37],RV[38],RV[39],RV[40],RV[41],RV[42],RV[43]}
C {lab_pin.sym} 200 -1270 0 1 {name=l35 lab=RV[1],RV[2],RV[3],RV[4],RV[5],RV[6],RV[7],RV[8],RV[9],RV[10],RV[11],RV[12],RV[13],RV[14],RV[15],RV[16],RV[17],RV[18],RV[19],RV[20],RV[21],RV[22],RV[23],RV[24],RV[25],RV[26],RV[27],RV[28],RV[29],RV[30],RV[31],RV[32],RV[33],RV[34],RV[35],RV[36],RV[37],RV[38],RV[39],RV[40],RV[41],RV[42],RV[43],VSS}
C {lab_pin.sym} 180 -1300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -1300 0 0 {name=RZ[31:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1330 0 1 {name=l37 lab=VCN2,RZ[1],RZ[2],RZ[3],RZ[4],RZ[5],RZ[6],RZ[7],RZ[8],RZ[9],RZ[10],RZ[11],RZ[12],RZ[13],RZ[14],RZ[15],RZ[16],RZ[17],RZ[18],RZ[19],RZ[20],RZ[21],RZ[22],RZ[23],RZ[24],RZ[25],RZ[26],RZ[27],RZ[28],RZ[29],RZ[30],RZ[31]}
C {lab_pin.sym} 400 -1270 0 1 {name=l38 lab=RZ[1],RZ[2],RZ[3],RZ[4],RZ[5],RZ[6],RZ[7],RZ[8],RZ[9],RZ[10],RZ[11],RZ[12],RZ[13],RZ[14],RZ[15],RZ[16],RZ[17],RZ[18],RZ[19],RZ[20],RZ[21],RZ[22],RZ[23],RZ[24],RZ[25],RZ[26],RZ[27],RZ[28],RZ[29],RZ[30],RZ[31],VCN1}
C {lab_pin.sym} 380 -1300 0 0 {name=l39 lab=VSS}
T {pmos cascode gate: a load-type diode} 600 -1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1300 0 0 {name=MPC W=6 L=8 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -1270 0 1 {name=l40 lab=VCP}
C {lab_pin.sym} 580 -1300 0 0 {name=l41 lab=VCP}
C {lab_pin.sym} 620 -1330 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 620 -1300 0 1 {name=l43 lab=VDD}
T {summing-node sinks, degenerated} -100 -1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MSP W=192 L=4 nf=19 mult=1 ad=26.3747 as=29.3053 pd=187.115 ps=207.905 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l44 lab=SP}
C {lab_pin.sym} -20 -1000 0 0 {name=l45 lab=IB}
C {lab_pin.sym} 20 -970 0 1 {name=l46 lab=XSP}
C {lab_pin.sym} 20 -1000 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1000 0 0 {name=RSP[47:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1030 0 1 {name=l48 lab=XSP,RSP[1],RSP[2],RSP[3],RSP[4],RSP[5],XSP,RSP[6],RSP[7],RSP[8],RSP[9],RSP[10],XSP,RSP[11],RSP[12],RSP[13],RSP[14],RSP[15],XSP,RSP[16],RSP[17],RSP[18],RSP[19],RSP[20],XSP,RSP[21],RSP[22],RSP[23],RSP[24],RSP[25],XSP,RSP[26],RSP[27],RSP[28],RSP[29],RSP[30],XSP,RSP[31],RSP[32],RSP[33],RSP[34],RSP[35],XSP,RSP[36],RSP[37],RSP[38],RSP[39],RSP[40]}
C {lab_pin.sym} 200 -970 0 1 {name=l49 lab=RSP[1],RSP[2],RSP[3],RSP[4],RSP[5],VSS,RSP[6],RSP[7],RSP[8],RSP[9],RSP[10],VSS,RSP[11],RSP[12],RSP[13],RSP[14],RSP[15],VSS,RSP[16],RSP[17],RSP[18],RSP[19],RSP[20],VSS,RSP[21],RSP[22],RSP[23],RSP[24],RSP[25],VSS,RSP[26],RSP[27],RSP[28],RSP[29],RSP[30],VSS,RSP[31],RSP[32],RSP[33],RSP[34],RSP[35],VSS,RSP[36],RSP[37],RSP[38],RSP[39],RSP[40],VSS}
C {lab_pin.sym} 180 -1000 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1000 0 0 {name=MSN W=192 L=4 nf=19 mult=1 ad=26.3747 as=29.3053 pd=187.115 ps=207.905 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 1 {name=l51 lab=SN}
C {lab_pin.sym} 380 -1000 0 0 {name=l52 lab=IB}
C {lab_pin.sym} 420 -970 0 1 {name=l53 lab=XSN}
C {lab_pin.sym} 420 -1000 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -1000 0 0 {name=RSN[47:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1030 0 1 {name=l55 lab=XSN,RSN[1],RSN[2],RSN[3],RSN[4],RSN[5],XSN,RSN[6],RSN[7],RSN[8],RSN[9],RSN[10],XSN,RSN[11],RSN[12],RSN[13],RSN[14],RSN[15],XSN,RSN[16],RSN[17],RSN[18],RSN[19],RSN[20],XSN,RSN[21],RSN[22],RSN[23],RSN[24],RSN[25],XSN,RSN[26],RSN[27],RSN[28],RSN[29],RSN[30],XSN,RSN[31],RSN[32],RSN[33],RSN[34],RSN[35],XSN,RSN[36],RSN[37],RSN[38],RSN[39],RSN[40]}
C {lab_pin.sym} 600 -970 0 1 {name=l56 lab=RSN[1],RSN[2],RSN[3],RSN[4],RSN[5],VSS,RSN[6],RSN[7],RSN[8],RSN[9],RSN[10],VSS,RSN[11],RSN[12],RSN[13],RSN[14],RSN[15],VSS,RSN[16],RSN[17],RSN[18],RSN[19],RSN[20],VSS,RSN[21],RSN[22],RSN[23],RSN[24],RSN[25],VSS,RSN[26],RSN[27],RSN[28],RSN[29],RSN[30],VSS,RSN[31],RSN[32],RSN[33],RSN[34],RSN[35],VSS,RSN[36],RSN[37],RSN[38],RSN[39],RSN[40],VSS}
C {lab_pin.sym} 580 -1000 0 0 {name=l57 lab=VSS}
T {1:4 split, so N = 5 in GBW = 1/(pi N R1 Cc) with R1 = 2 kohm; resistors set the ratio} 800 -1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1000 0 0 {name=MAP W=16 L=2 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1030 0 1 {name=l58 lab=AP}
C {lab_pin.sym} 780 -1000 0 0 {name=l59 lab=VCN1}
C {lab_pin.sym} 820 -970 0 1 {name=l60 lab=XAP}
C {lab_pin.sym} 820 -1000 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -1000 0 0 {name=RAP[11:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -1030 0 1 {name=l62 lab=XAP,RAP[1],RAP[2],RAP[3],RAP[4],RAP[5],RAP[6],RAP[7],RAP[8],RAP[9],RAP[10],RAP[11]}
C {lab_pin.sym} 1000 -970 0 1 {name=l63 lab=RAP[1],RAP[2],RAP[3],RAP[4],RAP[5],RAP[6],RAP[7],RAP[8],RAP[9],RAP[10],RAP[11],SP}
C {lab_pin.sym} 980 -1000 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1000 0 0 {name=MDP W=64 L=2 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 -1000 0 0 {name=l66 lab=VCN1}
C {lab_pin.sym} 1220 -970 0 1 {name=l67 lab=XDP}
C {lab_pin.sym} 1220 -1000 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 -1000 0 0 {name=RDP[11:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -1030 0 1 {name=l69 lab=XDP,RDP[1],RDP[2],RDP[3],RDP[4],RDP[5],XDP,RDP[6],RDP[7],RDP[8],RDP[9],RDP[10]}
C {lab_pin.sym} 1400 -970 0 1 {name=l70 lab=RDP[1],RDP[2],RDP[3],RDP[4],RDP[5],SP,RDP[6],RDP[7],RDP[8],RDP[9],RDP[10],SP}
C {lab_pin.sym} 1380 -1000 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1000 0 0 {name=MAN W=16 L=2 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -1030 0 1 {name=l72 lab=AN}
C {lab_pin.sym} 1580 -1000 0 0 {name=l73 lab=VCN1}
C {lab_pin.sym} 1620 -970 0 1 {name=l74 lab=XAN}
C {lab_pin.sym} 1620 -1000 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -1000 0 0 {name=RAN[11:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -1030 0 1 {name=l76 lab=XAN,RAN[1],RAN[2],RAN[3],RAN[4],RAN[5],RAN[6],RAN[7],RAN[8],RAN[9],RAN[10],RAN[11]}
C {lab_pin.sym} 1800 -970 0 1 {name=l77 lab=RAN[1],RAN[2],RAN[3],RAN[4],RAN[5],RAN[6],RAN[7],RAN[8],RAN[9],RAN[10],RAN[11],SN}
C {lab_pin.sym} 1780 -1000 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1000 0 0 {name=MDN W=64 L=2 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -1030 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1980 -1000 0 0 {name=l80 lab=VCN1}
C {lab_pin.sym} 2020 -970 0 1 {name=l81 lab=XDN}
C {lab_pin.sym} 2020 -1000 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 -1000 0 0 {name=RDN[11:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -1030 0 1 {name=l83 lab=XDN,RDN[1],RDN[2],RDN[3],RDN[4],RDN[5],XDN,RDN[6],RDN[7],RDN[8],RDN[9],RDN[10]}
C {lab_pin.sym} 2200 -970 0 1 {name=l84 lab=RDN[1],RDN[2],RDN[3],RDN[4],RDN[5],SN,RDN[6],RDN[7],RDN[8],RDN[9],RDN[10],SN}
C {lab_pin.sym} 2180 -1000 0 0 {name=l85 lab=VSS}
T {X2: demodulates the signal current at the split outputs} -100 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MX2A W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l86 lab=AP}
C {lab_pin.sym} -20 -700 0 0 {name=l87 lab=P1}
C {lab_pin.sym} 20 -670 0 1 {name=l88 lab=BP}
C {lab_pin.sym} 20 -700 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -700 0 0 {name=MX2B W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -670 0 1 {name=l90 lab=AP}
C {lab_pin.sym} 180 -700 0 0 {name=l91 lab=P1B}
C {lab_pin.sym} 220 -730 0 1 {name=l92 lab=BP}
C {lab_pin.sym} 220 -700 0 1 {name=l93 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MX2C W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l94 lab=AN}
C {lab_pin.sym} 380 -700 0 0 {name=l95 lab=P1}
C {lab_pin.sym} 420 -670 0 1 {name=l96 lab=BN}
C {lab_pin.sym} 420 -700 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=MX2D W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -670 0 1 {name=l98 lab=AN}
C {lab_pin.sym} 580 -700 0 0 {name=l99 lab=P1B}
C {lab_pin.sym} 620 -730 0 1 {name=l100 lab=BN}
C {lab_pin.sym} 620 -700 0 1 {name=l101 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=MX2E W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=l102 lab=AP}
C {lab_pin.sym} 780 -700 0 0 {name=l103 lab=P2}
C {lab_pin.sym} 820 -670 0 1 {name=l104 lab=BN}
C {lab_pin.sym} 820 -700 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -700 0 0 {name=MX2F W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -670 0 1 {name=l106 lab=AP}
C {lab_pin.sym} 980 -700 0 0 {name=l107 lab=P2B}
C {lab_pin.sym} 1020 -730 0 1 {name=l108 lab=BN}
C {lab_pin.sym} 1020 -700 0 1 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -700 0 0 {name=MX2G W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l110 lab=AN}
C {lab_pin.sym} 1180 -700 0 0 {name=l111 lab=P2}
C {lab_pin.sym} 1220 -670 0 1 {name=l112 lab=BP}
C {lab_pin.sym} 1220 -700 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -700 0 0 {name=MX2H W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -670 0 1 {name=l114 lab=AN}
C {lab_pin.sym} 1380 -700 0 0 {name=l115 lab=P2B}
C {lab_pin.sym} 1420 -730 0 1 {name=l116 lab=BP}
C {lab_pin.sym} 1420 -700 0 1 {name=l117 lab=VDD}
T {nmos cascodes} -100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MCP W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l118 lab=HP}
C {lab_pin.sym} -20 -400 0 0 {name=l119 lab=VCN2}
C {lab_pin.sym} 20 -370 0 1 {name=l120 lab=BP}
C {lab_pin.sym} 20 -400 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MCN W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l122 lab=HN}
C {lab_pin.sym} 180 -400 0 0 {name=l123 lab=VCN2}
C {lab_pin.sym} 220 -370 0 1 {name=l124 lab=BN}
C {lab_pin.sym} 220 -400 0 1 {name=l125 lab=VSS}
T {loads from the cmfb; X3 turns their mismatch into ripple at O1} 400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MLP W=64 L=8 nf=4 mult=1 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l126 lab=LP}
C {lab_pin.sym} 380 -400 0 0 {name=l127 lab=CMI}
C {lab_pin.sym} 420 -430 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l129 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MLN W=64 L=8 nf=4 mult=1 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l130 lab=LN}
C {lab_pin.sym} 580 -400 0 0 {name=l131 lab=CMI}
C {lab_pin.sym} 620 -430 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l133 lab=VDD}
T {load cascodes keep X3 at low-impedance nodes and the dc gain high} 800 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MQP W=32 L=2 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l134 lab=HP}
C {lab_pin.sym} 780 -400 0 0 {name=l135 lab=VCP}
C {lab_pin.sym} 820 -430 0 1 {name=l136 lab=QP}
C {lab_pin.sym} 820 -400 0 1 {name=l137 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=MQN W=32 L=2 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l138 lab=HN}
C {lab_pin.sym} 980 -400 0 0 {name=l139 lab=VCP}
C {lab_pin.sym} 1020 -430 0 1 {name=l140 lab=QN}
C {lab_pin.sym} 1020 -400 0 1 {name=l141 lab=VDD}
T {X3: remodulates the load offset and flicker} -100 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MX3A W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l142 lab=LP}
C {lab_pin.sym} -20 -100 0 0 {name=l143 lab=P1}
C {lab_pin.sym} 20 -70 0 1 {name=l144 lab=QP}
C {lab_pin.sym} 20 -100 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MX3B W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l146 lab=LP}
C {lab_pin.sym} 180 -100 0 0 {name=l147 lab=P1B}
C {lab_pin.sym} 220 -130 0 1 {name=l148 lab=QP}
C {lab_pin.sym} 220 -100 0 1 {name=l149 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MX3C W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l150 lab=LN}
C {lab_pin.sym} 380 -100 0 0 {name=l151 lab=P1}
C {lab_pin.sym} 420 -70 0 1 {name=l152 lab=QN}
C {lab_pin.sym} 420 -100 0 1 {name=l153 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MX3D W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l154 lab=LN}
C {lab_pin.sym} 580 -100 0 0 {name=l155 lab=P1B}
C {lab_pin.sym} 620 -130 0 1 {name=l156 lab=QN}
C {lab_pin.sym} 620 -100 0 1 {name=l157 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MX3E W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l158 lab=LP}
C {lab_pin.sym} 780 -100 0 0 {name=l159 lab=P2}
C {lab_pin.sym} 820 -70 0 1 {name=l160 lab=QN}
C {lab_pin.sym} 820 -100 0 1 {name=l161 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=MX3F W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l162 lab=LP}
C {lab_pin.sym} 980 -100 0 0 {name=l163 lab=P2B}
C {lab_pin.sym} 1020 -130 0 1 {name=l164 lab=QN}
C {lab_pin.sym} 1020 -100 0 1 {name=l165 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MX3G W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l166 lab=LN}
C {lab_pin.sym} 1180 -100 0 0 {name=l167 lab=P2}
C {lab_pin.sym} 1220 -70 0 1 {name=l168 lab=QP}
C {lab_pin.sym} 1220 -100 0 1 {name=l169 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -100 0 0 {name=MX3H W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=l170 lab=LN}
C {lab_pin.sym} 1380 -100 0 0 {name=l171 lab=P2B}
C {lab_pin.sym} 1420 -130 0 1 {name=l172 lab=QP}
C {lab_pin.sym} 1420 -100 0 1 {name=l173 lab=VDD}
T {class-a output, 18 uA, sinks on the sink reference} -100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MOP W=48 L=2 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l174 lab=O1P}
C {lab_pin.sym} -20 200 0 0 {name=l175 lab=HP}
C {lab_pin.sym} 20 170 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l177 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MON W=48 L=2 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l178 lab=O1N}
C {lab_pin.sym} 180 200 0 0 {name=l179 lab=HN}
C {lab_pin.sym} 220 170 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l181 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MOSP W=72 L=4 nf=7 mult=1 ad=8.9486 as=11.9314 pd=63.4543 ps=84.6057 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l182 lab=O1P}
C {lab_pin.sym} 380 200 0 0 {name=l183 lab=IB}
C {lab_pin.sym} 420 230 0 1 {name=l184 lab=XOP}
C {lab_pin.sym} 420 200 0 1 {name=l185 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=ROP[1:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l186 lab=XOP,ROP[1]}
C {lab_pin.sym} 600 230 0 1 {name=l187 lab=ROP[1],VSS}
C {lab_pin.sym} 580 200 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MOSN W=72 L=4 nf=7 mult=1 ad=8.9486 as=11.9314 pd=63.4543 ps=84.6057 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l189 lab=O1N}
C {lab_pin.sym} 780 200 0 0 {name=l190 lab=IB}
C {lab_pin.sym} 820 230 0 1 {name=l191 lab=XON}
C {lab_pin.sym} 820 200 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=RON[1:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=l193 lab=XON,RON[1]}
C {lab_pin.sym} 1000 230 0 1 {name=l194 lab=RON[1],VSS}
C {lab_pin.sym} 980 200 0 0 {name=l195 lab=VSS}
T {Cc about 32 pF with a 4 kohm nulling resistor} 1200 40 0 0 0.3 0.3 {}
T {30 x 30 plates with MF, netlisted as m, as larger plates saturate} 1200 70 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RZP W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l196 lab=ZP}
C {lab_pin.sym} 1200 230 0 1 {name=l197 lab=HP}
C {lab_pin.sym} 1180 200 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=18 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l199 lab=ZP}
C {lab_pin.sym} 1400 230 0 1 {name=l200 lab=O1P}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=RZN W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 1 {name=l201 lab=ZN}
C {lab_pin.sym} 1600 230 0 1 {name=l202 lab=HN}
C {lab_pin.sym} 1580 200 0 0 {name=l203 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=18 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l204 lab=ZN}
C {lab_pin.sym} 1800 230 0 1 {name=l205 lab=O1N}
T {cmfb: one pair per output against VCM; the sense device is the narrower one, so the loads can take three times their working current when O1 is high} -100 340 0 0 0.3 0.3 {}
T {a high output common mode pulls CMO down, so the loads source more and HP rises} -100 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MCM1 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l206 lab=CMO}
C {lab_pin.sym} -20 500 0 0 {name=l207 lab=O1P}
C {lab_pin.sym} 20 530 0 1 {name=l208 lab=T1}
C {lab_pin.sym} 20 500 0 1 {name=l209 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MCM2 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l211 lab=VCM}
C {lab_pin.sym} 220 530 0 1 {name=l212 lab=T1}
C {lab_pin.sym} 220 500 0 1 {name=l213 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MCT1 W=10 L=4 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l214 lab=T1}
C {lab_pin.sym} 380 500 0 0 {name=l215 lab=NT}
C {lab_pin.sym} 420 530 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l217 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MCM3 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l218 lab=CMO}
C {lab_pin.sym} 580 500 0 0 {name=l219 lab=O1N}
C {lab_pin.sym} 620 530 0 1 {name=l220 lab=T2}
C {lab_pin.sym} 620 500 0 1 {name=l221 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MCM4 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 780 500 0 0 {name=l223 lab=VCM}
C {lab_pin.sym} 820 530 0 1 {name=l224 lab=T2}
C {lab_pin.sym} 820 500 0 1 {name=l225 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MCT2 W=10 L=4 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l226 lab=T2}
C {lab_pin.sym} 980 500 0 0 {name=l227 lab=NT}
C {lab_pin.sym} 1020 530 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 1020 500 0 1 {name=l229 lab=VSS}
T {tails without degeneration, as T1 and T2 sit only about 0.3 V up: a plain diode of 2 uA} 1400 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MPT W=16 L=2 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l230 lab=NT}
C {lab_pin.sym} 1380 500 0 0 {name=l231 lab=PB}
C {lab_pin.sym} 1420 470 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} 1420 500 0 1 {name=l233 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MNT W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l234 lab=NT}
C {lab_pin.sym} 1580 500 0 0 {name=l235 lab=NT}
C {lab_pin.sym} 1620 530 0 1 {name=l236 lab=VSS}
C {lab_pin.sym} 1620 500 0 1 {name=l237 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MCD W=64 L=8 nf=4 mult=1 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l238 lab=CMO}
C {lab_pin.sym} 1180 500 0 0 {name=l239 lab=CMO}
C {lab_pin.sym} 1220 470 0 1 {name=l240 lab=VDD}
C {lab_pin.sym} 1220 500 0 1 {name=l241 lab=VDD}
T {estimated wiring} -100 840 0 0 0.3 0.3 {}
C {capa.sym} 0 1000 0 0 {name=CWSP value=40f m=1}
C {lab_pin.sym} 0 970 0 1 {name=l242 lab=SP}
C {lab_pin.sym} 0 1030 0 1 {name=l243 lab=VSS}
C {capa.sym} 200 1000 0 0 {name=CWSN value=40f m=1}
C {lab_pin.sym} 200 970 0 1 {name=l244 lab=SN}
C {lab_pin.sym} 200 1030 0 1 {name=l245 lab=VSS}
C {capa.sym} 400 1000 0 0 {name=CWHP value=20f m=1}
C {lab_pin.sym} 400 970 0 1 {name=l246 lab=HP}
C {lab_pin.sym} 400 1030 0 1 {name=l247 lab=VSS}
C {capa.sym} 600 1000 0 0 {name=CWHN value=20f m=1}
C {lab_pin.sym} 600 970 0 1 {name=l248 lab=HN}
C {lab_pin.sym} 600 1030 0 1 {name=l249 lab=VSS}
C {capa.sym} 800 1000 0 0 {name=CWO1P value=30f m=1}
C {lab_pin.sym} 800 970 0 1 {name=l250 lab=O1P}
C {lab_pin.sym} 800 1030 0 1 {name=l251 lab=VSS}
C {capa.sym} 1000 1000 0 0 {name=CWO1N value=30f m=1}
C {lab_pin.sym} 1000 970 0 1 {name=l252 lab=O1N}
C {lab_pin.sym} 1000 1030 0 1 {name=l253 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=SP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=SN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=O1P}
C {opin.sym} -400 -200 0 0 {name=p6 lab=O1N}
C {opin.sym} -400 -160 0 0 {name=p7 lab=CMO}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=CMI}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=VCM}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=P1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=P1B}
C {ipin.sym} -400 40 0 0 {name=p12 lab=P2}
C {ipin.sym} -400 80 0 0 {name=p13 lab=P2B}
C {ipin.sym} -400 120 0 0 {name=p14 lab=IB}
