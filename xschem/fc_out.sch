v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: 2 uA in, 2 uA per branch} -100 -1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1300 0 0 {name=MNB W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1330 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -1300 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -1270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -1300 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1300 0 0 {name=MNP W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1330 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 180 -1300 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 -1270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -1300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1300 0 0 {name=MPB W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -1300 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 420 -1270 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 420 -1300 0 1 {name=l12 lab=VDD}
T {split gates, vgs about 1.12 V} 600 -1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1300 0 0 {name=MPV1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -1300 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 620 -1270 0 1 {name=l15 lab=VCN1}
C {lab_pin.sym} 620 -1300 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1300 0 0 {name=MNV1 W=0.5 L=8 nf=1 mult=1 ad=0.14 as=0.14 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1330 0 1 {name=l17 lab=VCN1}
C {lab_pin.sym} 780 -1300 0 0 {name=l18 lab=VCN1}
C {lab_pin.sym} 820 -1270 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 -1300 0 1 {name=l20 lab=VSS}
T {nmos cascode gates, two drops, about 1.4 V} 1000 -1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1300 0 0 {name=MPV2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 980 -1300 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1020 -1270 0 1 {name=l23 lab=VCN2}
C {lab_pin.sym} 1020 -1300 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1300 0 0 {name=MNV2 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1330 0 1 {name=l25 lab=VCN2}
C {lab_pin.sym} 1180 -1300 0 0 {name=l26 lab=VCN2}
C {lab_pin.sym} 1220 -1270 0 1 {name=l27 lab=VCS}
C {lab_pin.sym} 1220 -1300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1300 0 0 {name=MNV3 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -1330 0 1 {name=l29 lab=VCS}
C {lab_pin.sym} 1380 -1300 0 0 {name=l30 lab=VCS}
C {lab_pin.sym} 1420 -1270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1420 -1300 0 1 {name=l32 lab=VSS}
T {pmos cascode gate, lvt diode, about 0.93 V} 1600 -1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1300 0 0 {name=MNP2 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -1330 0 1 {name=l33 lab=VCP}
C {lab_pin.sym} 1580 -1300 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 1620 -1270 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1620 -1300 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -1300 0 0 {name=MPC W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -1330 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1780 -1300 0 0 {name=l38 lab=VCP}
C {lab_pin.sym} 1820 -1270 0 1 {name=l39 lab=VCP}
C {lab_pin.sym} 1820 -1300 0 1 {name=l40 lab=VDD}
T {summing-node sinks, 50 uA each} -100 -1160 0 0 0.3 0.3 {}
T {long, as their noise is referred through R1} -100 -1130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MSP W=100 L=4 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l41 lab=SP}
C {lab_pin.sym} -20 -1000 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 20 -970 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 -1000 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=MSN W=100 L=4 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1030 0 1 {name=l45 lab=SN}
C {lab_pin.sym} 180 -1000 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 220 -970 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 220 -1000 0 1 {name=l48 lab=VSS}
T {1:4 split, so N = 5 in GBW = 1/(pi N R1 Cc) with R1 = 2 kohm} 500 -1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1000 0 0 {name=MAP W=16 L=2 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 1 {name=l49 lab=AP}
C {lab_pin.sym} 380 -1000 0 0 {name=l50 lab=VCN1}
C {lab_pin.sym} 420 -970 0 1 {name=l51 lab=SP}
C {lab_pin.sym} 420 -1000 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1000 0 0 {name=MDP W=64 L=2 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 580 -1000 0 0 {name=l54 lab=VCN1}
C {lab_pin.sym} 620 -970 0 1 {name=l55 lab=SP}
C {lab_pin.sym} 620 -1000 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1000 0 0 {name=MAN W=16 L=2 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1030 0 1 {name=l57 lab=AN}
C {lab_pin.sym} 780 -1000 0 0 {name=l58 lab=VCN1}
C {lab_pin.sym} 820 -970 0 1 {name=l59 lab=SN}
C {lab_pin.sym} 820 -1000 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1000 0 0 {name=MDN W=64 L=2 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 980 -1000 0 0 {name=l62 lab=VCN1}
C {lab_pin.sym} 1020 -970 0 1 {name=l63 lab=SN}
C {lab_pin.sym} 1020 -1000 0 1 {name=l64 lab=VSS}
T {X2: demodulates the signal current at the split outputs} -100 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MX2A W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l65 lab=AP}
C {lab_pin.sym} -20 -700 0 0 {name=l66 lab=P1}
C {lab_pin.sym} 20 -670 0 1 {name=l67 lab=BP}
C {lab_pin.sym} 20 -700 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -700 0 0 {name=MX2B W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l69 lab=BP}
C {lab_pin.sym} 180 -700 0 0 {name=l70 lab=P1B}
C {lab_pin.sym} 220 -670 0 1 {name=l71 lab=AP}
C {lab_pin.sym} 220 -700 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MX2C W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l73 lab=AN}
C {lab_pin.sym} 380 -700 0 0 {name=l74 lab=P1}
C {lab_pin.sym} 420 -670 0 1 {name=l75 lab=BN}
C {lab_pin.sym} 420 -700 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=MX2D W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=l77 lab=BN}
C {lab_pin.sym} 580 -700 0 0 {name=l78 lab=P1B}
C {lab_pin.sym} 620 -670 0 1 {name=l79 lab=AN}
C {lab_pin.sym} 620 -700 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=MX2E W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=l81 lab=AP}
C {lab_pin.sym} 780 -700 0 0 {name=l82 lab=P2}
C {lab_pin.sym} 820 -670 0 1 {name=l83 lab=BN}
C {lab_pin.sym} 820 -700 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -700 0 0 {name=MX2F W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l85 lab=BN}
C {lab_pin.sym} 980 -700 0 0 {name=l86 lab=P2B}
C {lab_pin.sym} 1020 -670 0 1 {name=l87 lab=AP}
C {lab_pin.sym} 1020 -700 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -700 0 0 {name=MX2G W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l89 lab=AN}
C {lab_pin.sym} 1180 -700 0 0 {name=l90 lab=P2}
C {lab_pin.sym} 1220 -670 0 1 {name=l91 lab=BP}
C {lab_pin.sym} 1220 -700 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -700 0 0 {name=MX2H W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -730 0 1 {name=l93 lab=BP}
C {lab_pin.sym} 1380 -700 0 0 {name=l94 lab=P2B}
C {lab_pin.sym} 1420 -670 0 1 {name=l95 lab=AN}
C {lab_pin.sym} 1420 -700 0 1 {name=l96 lab=VDD}
T {nmos cascodes} -100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MCP W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l97 lab=HP}
C {lab_pin.sym} -20 -400 0 0 {name=l98 lab=VCN2}
C {lab_pin.sym} 20 -370 0 1 {name=l99 lab=BP}
C {lab_pin.sym} 20 -400 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MCN W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l101 lab=HN}
C {lab_pin.sym} 180 -400 0 0 {name=l102 lab=VCN2}
C {lab_pin.sym} 220 -370 0 1 {name=l103 lab=BN}
C {lab_pin.sym} 220 -400 0 1 {name=l104 lab=VSS}
T {loads from the cmfb, 4 uA each, 256 um2 because X3 turns their mismatch into ripple at O1} 400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MLP W=32 L=8 nf=2 mult=1 ad=4.64 as=9.28 pd=33.16 ps=66.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l106 lab=CMI}
C {lab_pin.sym} 420 -370 0 1 {name=l107 lab=LP}
C {lab_pin.sym} 420 -400 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MLN W=32 L=8 nf=2 mult=1 ad=4.64 as=9.28 pd=33.16 ps=66.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l110 lab=CMI}
C {lab_pin.sym} 620 -370 0 1 {name=l111 lab=LN}
C {lab_pin.sym} 620 -400 0 1 {name=l112 lab=VDD}
T {load cascodes keep X3 at low-impedance nodes and the dc gain high} 800 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MQP W=16 L=2 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l113 lab=QP}
C {lab_pin.sym} 780 -400 0 0 {name=l114 lab=VCP}
C {lab_pin.sym} 820 -370 0 1 {name=l115 lab=HP}
C {lab_pin.sym} 820 -400 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=MQN W=16 L=2 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l117 lab=QN}
C {lab_pin.sym} 980 -400 0 0 {name=l118 lab=VCP}
C {lab_pin.sym} 1020 -370 0 1 {name=l119 lab=HN}
C {lab_pin.sym} 1020 -400 0 1 {name=l120 lab=VDD}
T {X3: remodulates the load offset and flicker} -100 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MX3A W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l121 lab=LP}
C {lab_pin.sym} -20 -100 0 0 {name=l122 lab=P1}
C {lab_pin.sym} 20 -70 0 1 {name=l123 lab=QP}
C {lab_pin.sym} 20 -100 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MX3B W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l125 lab=QP}
C {lab_pin.sym} 180 -100 0 0 {name=l126 lab=P1B}
C {lab_pin.sym} 220 -70 0 1 {name=l127 lab=LP}
C {lab_pin.sym} 220 -100 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MX3C W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l129 lab=LN}
C {lab_pin.sym} 380 -100 0 0 {name=l130 lab=P1}
C {lab_pin.sym} 420 -70 0 1 {name=l131 lab=QN}
C {lab_pin.sym} 420 -100 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MX3D W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l133 lab=QN}
C {lab_pin.sym} 580 -100 0 0 {name=l134 lab=P1B}
C {lab_pin.sym} 620 -70 0 1 {name=l135 lab=LN}
C {lab_pin.sym} 620 -100 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MX3E W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l137 lab=LP}
C {lab_pin.sym} 780 -100 0 0 {name=l138 lab=P2}
C {lab_pin.sym} 820 -70 0 1 {name=l139 lab=QN}
C {lab_pin.sym} 820 -100 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=MX3F W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l141 lab=QN}
C {lab_pin.sym} 980 -100 0 0 {name=l142 lab=P2B}
C {lab_pin.sym} 1020 -70 0 1 {name=l143 lab=LP}
C {lab_pin.sym} 1020 -100 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MX3G W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l145 lab=LN}
C {lab_pin.sym} 1180 -100 0 0 {name=l146 lab=P2}
C {lab_pin.sym} 1220 -70 0 1 {name=l147 lab=QP}
C {lab_pin.sym} 1220 -100 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -100 0 0 {name=MX3H W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l149 lab=QP}
C {lab_pin.sym} 1380 -100 0 0 {name=l150 lab=P2B}
C {lab_pin.sym} 1420 -70 0 1 {name=l151 lab=LN}
C {lab_pin.sym} 1420 -100 0 1 {name=l152 lab=VDD}
T {class-a output, 15 uA} -100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MOP W=24 L=2 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l154 lab=HP}
C {lab_pin.sym} 20 230 0 1 {name=l155 lab=O1P}
C {lab_pin.sym} 20 200 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MON W=24 L=2 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l158 lab=HN}
C {lab_pin.sym} 220 230 0 1 {name=l159 lab=O1N}
C {lab_pin.sym} 220 200 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MOSP W=30 L=4 nf=3 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l161 lab=O1P}
C {lab_pin.sym} 380 200 0 0 {name=l162 lab=IB}
C {lab_pin.sym} 420 230 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MOSN W=30 L=4 nf=3 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l165 lab=O1N}
C {lab_pin.sym} 580 200 0 0 {name=l166 lab=IB}
C {lab_pin.sym} 620 230 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l168 lab=VSS}
T {Cc about 32 pF with a 4 kohm nulling resistor} 800 40 0 0 0.3 0.3 {}
T {30 x 30 plates with MF = 18, netlisted as m, as larger plates saturate} 800 70 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RZP W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l169 lab=HP}
C {lab_pin.sym} 800 230 0 1 {name=l170 lab=ZP}
C {lab_pin.sym} 780 200 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=18 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l172 lab=ZP}
C {lab_pin.sym} 1000 230 0 1 {name=l173 lab=O1P}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RZN W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l174 lab=HN}
C {lab_pin.sym} 1200 230 0 1 {name=l175 lab=ZN}
C {lab_pin.sym} 1180 200 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=18 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l177 lab=ZN}
C {lab_pin.sym} 1400 230 0 1 {name=l178 lab=O1N}
T {cmfb: one pair per output against VCM, 4 uA tails} -100 340 0 0 0.3 0.3 {}
T {a high output common mode pulls CMO down, so the loads source more and HP rises} -100 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MCM1 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l179 lab=CMO}
C {lab_pin.sym} -20 500 0 0 {name=l180 lab=O1P}
C {lab_pin.sym} 20 530 0 1 {name=l181 lab=T1}
C {lab_pin.sym} 20 500 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MCM2 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l184 lab=VCM}
C {lab_pin.sym} 220 530 0 1 {name=l185 lab=T1}
C {lab_pin.sym} 220 500 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MCT1 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l187 lab=T1}
C {lab_pin.sym} 380 500 0 0 {name=l188 lab=IB}
C {lab_pin.sym} 420 530 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l190 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MCM3 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l191 lab=CMO}
C {lab_pin.sym} 580 500 0 0 {name=l192 lab=O1N}
C {lab_pin.sym} 620 530 0 1 {name=l193 lab=T2}
C {lab_pin.sym} 620 500 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MCM4 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 780 500 0 0 {name=l196 lab=VCM}
C {lab_pin.sym} 820 530 0 1 {name=l197 lab=T2}
C {lab_pin.sym} 820 500 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MCT2 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l199 lab=T2}
C {lab_pin.sym} 980 500 0 0 {name=l200 lab=IB}
C {lab_pin.sym} 1020 530 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 1020 500 0 1 {name=l202 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MCD W=32 L=8 nf=2 mult=1 ad=4.64 as=9.28 pd=33.16 ps=66.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l204 lab=CMO}
C {lab_pin.sym} 1220 530 0 1 {name=l205 lab=CMO}
C {lab_pin.sym} 1220 500 0 1 {name=l206 lab=VDD}
T {estimated wiring} -100 640 0 0 0.3 0.3 {}
C {capa.sym} 0 800 0 0 {name=CWSP value=40f m=1}
C {lab_pin.sym} 0 770 0 1 {name=l207 lab=SP}
C {lab_pin.sym} 0 830 0 1 {name=l208 lab=VSS}
C {capa.sym} 200 800 0 0 {name=CWSN value=40f m=1}
C {lab_pin.sym} 200 770 0 1 {name=l209 lab=SN}
C {lab_pin.sym} 200 830 0 1 {name=l210 lab=VSS}
C {capa.sym} 400 800 0 0 {name=CWHP value=20f m=1}
C {lab_pin.sym} 400 770 0 1 {name=l211 lab=HP}
C {lab_pin.sym} 400 830 0 1 {name=l212 lab=VSS}
C {capa.sym} 600 800 0 0 {name=CWHN value=20f m=1}
C {lab_pin.sym} 600 770 0 1 {name=l213 lab=HN}
C {lab_pin.sym} 600 830 0 1 {name=l214 lab=VSS}
C {capa.sym} 800 800 0 0 {name=CWO1P value=30f m=1}
C {lab_pin.sym} 800 770 0 1 {name=l215 lab=O1P}
C {lab_pin.sym} 800 830 0 1 {name=l216 lab=VSS}
C {capa.sym} 1000 800 0 0 {name=CWO1N value=30f m=1}
C {lab_pin.sym} 1000 770 0 1 {name=l217 lab=O1N}
C {lab_pin.sym} 1000 830 0 1 {name=l218 lab=VSS}
C {iopin.sym} -400 -1300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -1260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -1220 0 0 {name=p3 lab=SP}
C {ipin.sym} -400 -1180 0 0 {name=p4 lab=SN}
C {opin.sym} -400 -1140 0 0 {name=p5 lab=O1P}
C {opin.sym} -400 -1100 0 0 {name=p6 lab=O1N}
C {opin.sym} -400 -1060 0 0 {name=p7 lab=CMO}
C {ipin.sym} -400 -1020 0 0 {name=p8 lab=CMI}
C {ipin.sym} -400 -980 0 0 {name=p9 lab=VCM}
C {ipin.sym} -400 -940 0 0 {name=p10 lab=P1}
C {ipin.sym} -400 -900 0 0 {name=p11 lab=P1B}
C {ipin.sym} -400 -860 0 0 {name=p12 lab=P2}
C {ipin.sym} -400 -820 0 0 {name=p13 lab=P2B}
C {ipin.sym} -400 -780 0 0 {name=p14 lab=IB}
