v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: 2 uA in, 10 uA into the pmos diode} -100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNB W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MNM W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPD W=80 L=2 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDD}
T {one cascoded 10 uA tail for each follower: a plain tail conducts enough to shunt R2 by 10 %} 600 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MT1 W=80 L=2 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 620 -370 0 1 {name=l15 lab=XRP}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MT2 W=80 L=2 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 820 -370 0 1 {name=l19 lab=XRN}
C {lab_pin.sym} 820 -400 0 1 {name=l20 lab=VDD}
T {tail cascodes, gate from a narrow diode so the tails keep about 0.15 V} 1000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MTC1 W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l401 lab=RP}
C {lab_pin.sym} 980 -400 0 0 {name=l402 lab=PC}
C {lab_pin.sym} 1020 -430 0 1 {name=l403 lab=XRP}
C {lab_pin.sym} 1020 -400 0 1 {name=l404 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MTC2 W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 1 {name=l405 lab=RN}
C {lab_pin.sym} 1180 -400 0 0 {name=l406 lab=PC}
C {lab_pin.sym} 1220 -430 0 1 {name=l407 lab=XRN}
C {lab_pin.sym} 1220 -400 0 1 {name=l408 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MPC W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l409 lab=PC}
C {lab_pin.sym} 1380 -400 0 0 {name=l410 lab=PC}
C {lab_pin.sym} 1420 -430 0 1 {name=l411 lab=VDD}
C {lab_pin.sym} 1420 -400 0 1 {name=l412 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MNC W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l413 lab=PC}
C {lab_pin.sym} 1580 -400 0 0 {name=l414 lab=IB}
C {lab_pin.sym} 1620 -370 0 1 {name=l415 lab=VSS}
C {lab_pin.sym} 1620 -400 0 1 {name=l416 lab=VSS}
T {feedback followers: open loop, so each well sits on its own source to remove the body effect. w/l 400 lowers vgs enough for the cascoded tails at ss_cold} -100 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MG1 W=400 L=1 nf=20 mult=1 ad=58 as=60.9 pd=411.6 ps=432.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l21 lab=RP}
C {lab_pin.sym} -20 -100 0 0 {name=l22 lab=GP}
C {lab_pin.sym} 20 -70 0 1 {name=l23 lab=DP}
C {lab_pin.sym} 20 -100 0 1 {name=l24 lab=RP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MG2 W=400 L=1 nf=20 mult=1 ad=58 as=60.9 pd=411.6 ps=432.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l25 lab=RN}
C {lab_pin.sym} 380 -100 0 0 {name=l26 lab=GN}
C {lab_pin.sym} 420 -70 0 1 {name=l27 lab=DN}
C {lab_pin.sym} 420 -100 0 1 {name=l28 lab=RN}
T {R2 = 254 units of 4 kohm in series, 1.6 % above 500 R1 because the buffer loop gain and the capacitance at the R2 ends take 1.5 to 3 % of the first-stage gain; boost taps one unit either side of the centre (k = 127), so that 4 Cb is about 0.7 of the input capacitance} -100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R2[253:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l29 lab=RP,R[1:125],TP,TC,TN,R[129:253]}
C {lab_pin.sym} 0 230 0 1 {name=l30 lab=R[1:125],TP,TC,TN,R[129:253],RN}
C {lab_pin.sym} -20 200 0 0 {name=l31 lab=VSS}
T {estimated follower well (about 60 fF), tail drain and wiring at each R2 end} -100 340 0 0 0.3 0.3 {}
C {capa.sym} 0 500 0 0 {name=CWRP value=75f m=1}
C {lab_pin.sym} 0 470 0 1 {name=l32 lab=RP}
C {lab_pin.sym} 0 530 0 1 {name=l33 lab=VSS}
C {capa.sym} 200 500 0 0 {name=CWRN value=75f m=1}
C {lab_pin.sym} 200 470 0 1 {name=l34 lab=RN}
C {lab_pin.sym} 200 530 0 1 {name=l35 lab=VSS}
C {capa.sym} 400 500 0 0 {name=CWDP value=30f m=1}
C {lab_pin.sym} 400 470 0 1 {name=l36 lab=DP}
C {lab_pin.sym} 400 530 0 1 {name=l37 lab=VSS}
C {capa.sym} 600 500 0 0 {name=CWDN value=30f m=1}
C {lab_pin.sym} 600 470 0 1 {name=l38 lab=DN}
C {lab_pin.sym} 600 530 0 1 {name=l39 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=GP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=GN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=DP}
C {opin.sym} -400 -200 0 0 {name=p6 lab=DN}
C {opin.sym} -400 -160 0 0 {name=p7 lab=TP}
C {opin.sym} -400 -120 0 0 {name=p8 lab=TN}
C {opin.sym} -400 -80 0 0 {name=p9 lab=TC}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=IB}
