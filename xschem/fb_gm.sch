v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: 2 uA in, 10 uA into the tail diode} -100 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MNB W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=MNM W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 180 -700 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 -670 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -700 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MPD W=80 L=8 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -700 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 420 -670 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 420 -700 0 1 {name=l12 lab=VDD}
T {one 10 uA tail for each end of R2, long because its noise goes straight to the summing node} 600 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MT1 W=80 L=8 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -700 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 620 -670 0 1 {name=l15 lab=XRP}
C {lab_pin.sym} 620 -700 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MT2 W=80 L=8 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -700 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 820 -670 0 1 {name=l19 lab=XRN}
C {lab_pin.sym} 820 -700 0 1 {name=l20 lab=VDD}
T {regulated cascodes, so that the tail current does not follow the output common mode} 1000 -860 0 0 0.3 0.3 {}
T {each booster loop is brought out: PCP drives CGP and PCN drives CGN} 1000 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -700 0 0 {name=MTC1 W=40 L=2 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l21 lab=XRP}
C {lab_pin.sym} 980 -700 0 0 {name=l22 lab=CGP}
C {lab_pin.sym} 1020 -670 0 1 {name=l23 lab=RP}
C {lab_pin.sym} 1020 -700 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -700 0 0 {name=MTC2 W=40 L=2 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l25 lab=XRN}
C {lab_pin.sym} 1180 -700 0 0 {name=l26 lab=CGN}
C {lab_pin.sym} 1220 -670 0 1 {name=l27 lab=RN}
C {lab_pin.sym} 1220 -700 0 1 {name=l28 lab=VDD}
T {the booster vsg is the tail vsd, 0.19 V at ff_hot and 0.58 V at ss_cold} 1000 -830 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -700 0 0 {name=MB1 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -730 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1380 -700 0 0 {name=l30 lab=XRP}
C {lab_pin.sym} 1420 -670 0 1 {name=l31 lab=PCP}
C {lab_pin.sym} 1420 -700 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -700 0 0 {name=MB2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1580 -700 0 0 {name=l34 lab=XRN}
C {lab_pin.sym} 1620 -670 0 1 {name=l35 lab=PCN}
C {lab_pin.sym} 1620 -700 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -700 0 0 {name=MS1 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 1 {name=l37 lab=PCP}
C {lab_pin.sym} 1780 -700 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 1820 -670 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1820 -700 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -700 0 0 {name=MS2 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 1 {name=l41 lab=PCN}
C {lab_pin.sym} 1980 -700 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 2020 -670 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2020 -700 0 1 {name=l44 lab=VSS}
T {local loop at each R2 end, where the amplifier holds RP at GP and MN passes the rest of the tail current} -100 -460 0 0 0.3 0.3 {}
T {100 nA for each amplifier, so that a 9 fF miller capacitor is enough and the R2 ends stay light} -100 -430 0 0 0.3 0.3 {}
T {each end loop is brought out: OAP drives PGP and OAN drives PGN} -100 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MAT1 W=0.5 L=10 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l45 lab=ATP}
C {lab_pin.sym} -20 -300 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 20 -270 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=MA1 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l49 lab=ADP}
C {lab_pin.sym} 180 -300 0 0 {name=l50 lab=RP}
C {lab_pin.sym} 220 -270 0 1 {name=l51 lab=ATP}
C {lab_pin.sym} 220 -300 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MA2 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l53 lab=OAP}
C {lab_pin.sym} 380 -300 0 0 {name=l54 lab=GP}
C {lab_pin.sym} 420 -270 0 1 {name=l55 lab=ATP}
C {lab_pin.sym} 420 -300 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=ML1 W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l58 lab=ADP}
C {lab_pin.sym} 620 -270 0 1 {name=l59 lab=ADP}
C {lab_pin.sym} 620 -300 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=ML2 W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l62 lab=ADP}
C {lab_pin.sym} 820 -270 0 1 {name=l63 lab=OAP}
C {lab_pin.sym} 820 -300 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 0 {name=MN1 W=20 L=2 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l65 lab=RP}
C {lab_pin.sym} 980 -300 0 0 {name=l66 lab=PGP}
C {lab_pin.sym} 1020 -270 0 1 {name=l67 lab=DP}
C {lab_pin.sym} 1020 -300 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=CC1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l69 lab=OAP}
C {lab_pin.sym} 1200 -270 0 1 {name=l70 lab=RP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MAT2 W=0.5 L=10 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l71 lab=ATN}
C {lab_pin.sym} -20 -100 0 0 {name=l72 lab=IB}
C {lab_pin.sym} 20 -70 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=MA3 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l75 lab=ADN}
C {lab_pin.sym} 180 -100 0 0 {name=l76 lab=RN}
C {lab_pin.sym} 220 -70 0 1 {name=l77 lab=ATN}
C {lab_pin.sym} 220 -100 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MA4 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l79 lab=OAN}
C {lab_pin.sym} 380 -100 0 0 {name=l80 lab=GN}
C {lab_pin.sym} 420 -70 0 1 {name=l81 lab=ATN}
C {lab_pin.sym} 420 -100 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=ML3 W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l84 lab=ADN}
C {lab_pin.sym} 620 -70 0 1 {name=l85 lab=ADN}
C {lab_pin.sym} 620 -100 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=ML4 W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l88 lab=ADN}
C {lab_pin.sym} 820 -70 0 1 {name=l89 lab=OAN}
C {lab_pin.sym} 820 -100 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=MN2 W=20 L=2 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l91 lab=RN}
C {lab_pin.sym} 980 -100 0 0 {name=l92 lab=PGN}
C {lab_pin.sym} 1020 -70 0 1 {name=l93 lab=DN}
C {lab_pin.sym} 1020 -100 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=CC2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l95 lab=OAN}
C {lab_pin.sym} 1200 -70 0 1 {name=l96 lab=RN}
T {R2 is 254 units of 4 kohm in series, with boost taps one unit either side of the centre (k = 127)} -100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R2[253:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l97 lab=RP,R[1:125],TP,TC,TN,R[129:253]}
C {lab_pin.sym} 0 230 0 1 {name=l98 lab=R[1:125],TP,TC,TN,R[129:253],RN}
C {lab_pin.sym} -20 200 0 0 {name=l99 lab=VSS}
T {estimated wiring at each R2 end and to the summing nodes} -100 340 0 0 0.3 0.3 {}
C {capa.sym} 0 500 0 0 {name=CWRP value=5f m=1}
C {lab_pin.sym} 0 470 0 1 {name=l100 lab=RP}
C {lab_pin.sym} 0 530 0 1 {name=l101 lab=VSS}
C {capa.sym} 200 500 0 0 {name=CWRN value=5f m=1}
C {lab_pin.sym} 200 470 0 1 {name=l102 lab=RN}
C {lab_pin.sym} 200 530 0 1 {name=l103 lab=VSS}
C {capa.sym} 400 500 0 0 {name=CWDP value=30f m=1}
C {lab_pin.sym} 400 470 0 1 {name=l104 lab=DP}
C {lab_pin.sym} 400 530 0 1 {name=l105 lab=VSS}
C {capa.sym} 600 500 0 0 {name=CWDN value=30f m=1}
C {lab_pin.sym} 600 470 0 1 {name=l106 lab=DN}
C {lab_pin.sym} 600 530 0 1 {name=l107 lab=VSS}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=GP}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=GN}
C {opin.sym} -400 -540 0 0 {name=p5 lab=DP}
C {opin.sym} -400 -500 0 0 {name=p6 lab=DN}
C {opin.sym} -400 -460 0 0 {name=p7 lab=TP}
C {opin.sym} -400 -420 0 0 {name=p8 lab=TN}
C {opin.sym} -400 -380 0 0 {name=p9 lab=TC}
C {ipin.sym} -400 -340 0 0 {name=p10 lab=IB}
C {opin.sym} -400 -300 0 0 {name=p11 lab=OAP}
C {ipin.sym} -400 -260 0 0 {name=p12 lab=PGP}
C {opin.sym} -400 -220 0 0 {name=p13 lab=OAN}
C {ipin.sym} -400 -180 0 0 {name=p14 lab=PGN}
C {opin.sym} -400 -140 0 0 {name=p15 lab=PCP}
C {ipin.sym} -400 -100 0 0 {name=p16 lab=CGP}
C {opin.sym} -400 -60 0 0 {name=p17 lab=PCN}
C {ipin.sym} -400 -20 0 0 {name=p18 lab=CGN}
