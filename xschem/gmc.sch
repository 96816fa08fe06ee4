v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/gen_gmc.py; change the script, not this file} -400 -560 0 0 0.3 0.3 {}
T {every device carries the multiplier M, so gmc4 is four gmc cells in parallel with the same model bin} -100 -800 0 0 0.3 0.3 {}
T {bias: 2 uA in, about 0.4 uA into pb and 0.55 uA into pf (times M)} -100 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MNB W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MNP W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 -570 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MPB W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -570 0 1 {name=l9 lab=PB}
C {lab_pin.sym} 380 -600 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 420 -630 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -600 0 1 {name=l12 lab=VDD}
T {mnf is w4 l16, since a w1 l4 mirror comes out 20 % low} 600 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MNF W=4 L=16 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l13 lab=PF}
C {lab_pin.sym} 580 -600 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 620 -570 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -600 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MPF[2:0] W=12 L=20 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -570 0 1 {name=l17 lab=XF[1:2],PF}
C {lab_pin.sym} 780 -600 0 0 {name=l18 lab=PF}
C {lab_pin.sym} 820 -630 0 1 {name=l19 lab=VDD,XF[1:2]}
C {lab_pin.sym} 820 -600 0 1 {name=l20 lab=VDD}
T {nk sits about 0.85 V so that the sinks keep 0.4 V} 1000 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MPK W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -570 0 1 {name=l21 lab=NK}
C {lab_pin.sym} 980 -600 0 0 {name=l22 lab=PF}
C {lab_pin.sym} 1020 -630 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 -600 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=MNK W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l25 lab=NK}
C {lab_pin.sym} 1180 -600 0 0 {name=l26 lab=NK}
C {lab_pin.sym} 1220 -570 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 -600 0 1 {name=l28 lab=VSS}
T {fold sources 0.55 uA, three in series: at fixed current the error gm*dVt falls as 1/L} -100 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1[2:0] W=12 L=20 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l29 lab=XP1[1:2],F1}
C {lab_pin.sym} -20 -300 0 0 {name=l30 lab=PF}
C {lab_pin.sym} 20 -330 0 1 {name=l31 lab=VDD,XP1[1:2]}
C {lab_pin.sym} 20 -300 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP2[2:0] W=12 L=20 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l33 lab=XP2[1:2],F2}
C {lab_pin.sym} 180 -300 0 0 {name=l34 lab=PF}
C {lab_pin.sym} 220 -330 0 1 {name=l35 lab=VDD,XP2[1:2]}
C {lab_pin.sym} 220 -300 0 1 {name=l36 lab=VDD}
T {tails 0.28 uA from the ib diode, long for the same reason} 400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MT1[2:0] W=7.5 L=20 nf=1 mult=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l37 lab=S1,XT1[1:2]}
C {lab_pin.sym} 380 -300 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 420 -270 0 1 {name=l39 lab=XT1[1:2],VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MT2[2:0] W=7.5 L=20 nf=1 mult=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l41 lab=S2,XT2[1:2]}
C {lab_pin.sym} 580 -300 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 620 -270 0 1 {name=l43 lab=XT2[1:2],VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l44 lab=VSS}
T {input pair: split tails, weak inversion and lvt for headroom down to 0.6 V at the gates} -100 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MI1 W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l45 lab=F1}
C {lab_pin.sym} -20 0 0 0 {name=l46 lab=IP}
C {lab_pin.sym} 20 30 0 1 {name=l47 lab=S1}
C {lab_pin.sym} 20 0 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MI2 W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l49 lab=F2}
C {lab_pin.sym} 180 0 0 0 {name=l50 lab=IN}
C {lab_pin.sym} 220 30 0 1 {name=l51 lab=S2}
C {lab_pin.sym} 220 0 0 1 {name=l52 lab=VSS}
T {degeneration: gm = 1/(R/2 + 1/gm_i), about 0.5 uS} 400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RD[43:0] W=0.5 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l53 lab=S1,R[1:43]}
C {lab_pin.sym} 400 30 0 1 {name=l54 lab=R[1:43],S2}
C {lab_pin.sym} 380 0 0 0 {name=l55 lab=VSS}
T {folded cascodes} -100 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MC1 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l56 lab=ON}
C {lab_pin.sym} -20 300 0 0 {name=l57 lab=PB}
C {lab_pin.sym} 20 270 0 1 {name=l58 lab=F1}
C {lab_pin.sym} 20 300 0 1 {name=l59 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MC2 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l60 lab=OP}
C {lab_pin.sym} 180 300 0 0 {name=l61 lab=PB}
C {lab_pin.sym} 220 270 0 1 {name=l62 lab=F2}
C {lab_pin.sym} 220 300 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MK1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l64 lab=ON}
C {lab_pin.sym} 380 300 0 0 {name=l65 lab=NK}
C {lab_pin.sym} 420 330 0 1 {name=l66 lab=K1}
C {lab_pin.sym} 420 300 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MK2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l68 lab=OP}
C {lab_pin.sym} 580 300 0 0 {name=l69 lab=NK}
C {lab_pin.sym} 620 330 0 1 {name=l70 lab=K2}
C {lab_pin.sym} 620 300 0 1 {name=l71 lab=VSS}
T {output sinks 0.28 uA from CMI, narrow for a small load on the common-mode loop} 800 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MS1[2:0] W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l72 lab=K1,XS1[1:2]}
C {lab_pin.sym} 780 300 0 0 {name=l73 lab=CMI}
C {lab_pin.sym} 820 330 0 1 {name=l74 lab=XS1[1:2],VSS}
C {lab_pin.sym} 820 300 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MS2[2:0] W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l76 lab=K2,XS2[1:2]}
C {lab_pin.sym} 980 300 0 0 {name=l77 lab=CMI}
C {lab_pin.sym} 1020 330 0 1 {name=l78 lab=XS2[1:2],VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l79 lab=VSS}
T {estimated wiring} -100 440 0 0 0.3 0.3 {}
C {capa.sym} 0 600 0 0 {name=CWF1 value=5f m=1}
C {lab_pin.sym} 0 570 0 1 {name=l80 lab=F1}
C {lab_pin.sym} 0 630 0 1 {name=l81 lab=VSS}
C {capa.sym} 200 600 0 0 {name=CWF2 value=5f m=1}
C {lab_pin.sym} 200 570 0 1 {name=l82 lab=F2}
C {lab_pin.sym} 200 630 0 1 {name=l83 lab=VSS}
C {capa.sym} 400 600 0 0 {name=CWS1 value=10f m=1}
C {lab_pin.sym} 400 570 0 1 {name=l84 lab=S1}
C {lab_pin.sym} 400 630 0 1 {name=l85 lab=VSS}
C {capa.sym} 600 600 0 0 {name=CWS2 value=10f m=1}
C {lab_pin.sym} 600 570 0 1 {name=l86 lab=S2}
C {lab_pin.sym} 600 630 0 1 {name=l87 lab=VSS}
C {capa.sym} 800 600 0 0 {name=CWOP value=10f m=1}
C {lab_pin.sym} 800 570 0 1 {name=l88 lab=OP}
C {lab_pin.sym} 800 630 0 1 {name=l89 lab=VSS}
C {capa.sym} 1000 600 0 0 {name=CWON value=10f m=1}
C {lab_pin.sym} 1000 570 0 1 {name=l90 lab=ON}
C {lab_pin.sym} 1000 630 0 1 {name=l91 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=IP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=OP}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ON}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=CMI}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=IB}
