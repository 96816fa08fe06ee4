v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: 2 uA in, 0.5 uA into the pmos diode} -100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNB W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MNP W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPB W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l9 lab=PB}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 420 -430 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDD}
T {fold sources 0.5 uA, tails 0.25 uA} 600 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP1 W=6 L=4 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l13 lab=F1}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 620 -430 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MP2 W=6 L=4 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l17 lab=F2}
C {lab_pin.sym} 780 -400 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 820 -430 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MT1 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l21 lab=S1}
C {lab_pin.sym} 980 -400 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 1020 -370 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 -400 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MT2 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l25 lab=S2}
C {lab_pin.sym} 1180 -400 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 1220 -370 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 -400 0 1 {name=l28 lab=VSS}
T {input pair: split tails, weak inversion and lvt for headroom down to 0.6 V at the gates} -100 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MI1 W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l29 lab=F1}
C {lab_pin.sym} -20 -100 0 0 {name=l30 lab=IP}
C {lab_pin.sym} 20 -70 0 1 {name=l31 lab=S1}
C {lab_pin.sym} 20 -100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=MI2 W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l33 lab=F2}
C {lab_pin.sym} 180 -100 0 0 {name=l34 lab=IN}
C {lab_pin.sym} 220 -70 0 1 {name=l35 lab=S2}
C {lab_pin.sym} 220 -100 0 1 {name=l36 lab=VSS}
T {degeneration: gm = 1/(R/2 + 1/gm_i), about 0.5 uS} 400 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=RD[43:0] W=0.5 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -130 0 1 {name=l37 lab=S1,R[1:43]}
C {lab_pin.sym} 400 -70 0 1 {name=l38 lab=R[1:43],S2}
C {lab_pin.sym} 380 -100 0 0 {name=l39 lab=VSS}
T {folded cascodes: the pmos gates share PB, which leaves the fold sources about 0.4 V} -100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MC1 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l40 lab=ON}
C {lab_pin.sym} -20 200 0 0 {name=l41 lab=PB}
C {lab_pin.sym} 20 170 0 1 {name=l42 lab=F1}
C {lab_pin.sym} 20 200 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MC2 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l44 lab=OP}
C {lab_pin.sym} 180 200 0 0 {name=l45 lab=PB}
C {lab_pin.sym} 220 170 0 1 {name=l46 lab=F2}
C {lab_pin.sym} 220 200 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MK1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l48 lab=ON}
C {lab_pin.sym} 380 200 0 0 {name=l49 lab=IB}
C {lab_pin.sym} 420 230 0 1 {name=l50 lab=K1}
C {lab_pin.sym} 420 200 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MK2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l52 lab=OP}
C {lab_pin.sym} 580 200 0 0 {name=l53 lab=IB}
C {lab_pin.sym} 620 230 0 1 {name=l54 lab=K2}
C {lab_pin.sym} 620 200 0 1 {name=l55 lab=VSS}
T {output sinks 0.25 uA, set from outside through CMI} 800 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MS1 W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l56 lab=K1}
C {lab_pin.sym} 780 200 0 0 {name=l57 lab=CMI}
C {lab_pin.sym} 820 230 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MS2 W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l60 lab=K2}
C {lab_pin.sym} 980 200 0 0 {name=l61 lab=CMI}
C {lab_pin.sym} 1020 230 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l63 lab=VSS}
T {estimated wiring} -100 340 0 0 0.3 0.3 {}
C {capa.sym} 0 500 0 0 {name=CWF1 value=5f m=1}
C {lab_pin.sym} 0 470 0 1 {name=l64 lab=F1}
C {lab_pin.sym} 0 530 0 1 {name=l65 lab=VSS}
C {capa.sym} 200 500 0 0 {name=CWF2 value=5f m=1}
C {lab_pin.sym} 200 470 0 1 {name=l66 lab=F2}
C {lab_pin.sym} 200 530 0 1 {name=l67 lab=VSS}
C {capa.sym} 400 500 0 0 {name=CWS1 value=10f m=1}
C {lab_pin.sym} 400 470 0 1 {name=l68 lab=S1}
C {lab_pin.sym} 400 530 0 1 {name=l69 lab=VSS}
C {capa.sym} 600 500 0 0 {name=CWS2 value=10f m=1}
C {lab_pin.sym} 600 470 0 1 {name=l70 lab=S2}
C {lab_pin.sym} 600 530 0 1 {name=l71 lab=VSS}
C {capa.sym} 800 500 0 0 {name=CWOP value=10f m=1}
C {lab_pin.sym} 800 470 0 1 {name=l72 lab=OP}
C {lab_pin.sym} 800 530 0 1 {name=l73 lab=VSS}
C {capa.sym} 1000 500 0 0 {name=CWON value=10f m=1}
C {lab_pin.sym} 1000 470 0 1 {name=l74 lab=ON}
C {lab_pin.sym} 1000 530 0 1 {name=l75 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=IP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=OP}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ON}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=CMI}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=IB}
