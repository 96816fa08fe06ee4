v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase 1 connects AP to BP and AN to BN} -100 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN1[1:0] W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=BP,BN}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=AP,AN}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MP1[1:0] W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l5 lab=BP,BN}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=P1B}
C {lab_pin.sym} 220 -230 0 1 {name=l7 lab=AP,AN}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=VDD}
T {phase 2 connects AP to BN and AN to BP} -100 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN2[1:0] W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=BN,BP}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=P2}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=AP,AN}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MP2[1:0] W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l13 lab=BN,BP}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=P2B}
C {lab_pin.sym} 220 70 0 1 {name=l15 lab=AP,AN}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=VDD}
T {lvt pfet, since a standard pfet is nearly off with its source at 0.8 V} -100 240 0 0 0.3 0.3 {}
T {estimated wiring} -100 360 0 0 0.3 0.3 {}
C {capa.sym} 0 480 0 0 {name=CWBP value=5f m=1}
C {lab_pin.sym} 0 450 0 1 {name=l17 lab=BP}
C {lab_pin.sym} 0 510 0 1 {name=l18 lab=VSS}
C {capa.sym} 200 480 0 0 {name=CWBN value=5f m=1}
C {lab_pin.sym} 200 450 0 1 {name=l19 lab=BN}
C {lab_pin.sym} 200 510 0 1 {name=l20 lab=VSS}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=AP}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=AN}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=BP}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=BN}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=P1}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=P1B}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=P2}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=P2B}
