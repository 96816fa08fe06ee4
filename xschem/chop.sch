v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four transmission gates: phase 1 passes AP-BP and AN-BN, phase 2 crosses them} -100 -260 0 0 0.3 0.3 {}
T {signals sit near 0.8 V, so the pmos is lvt and both devices conduct there} -100 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=AP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=BP}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MP1 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=AP}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=P1B}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=BP}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=AN}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=P1}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=BN}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MP2 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l13 lab=AN}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=P1B}
C {lab_pin.sym} 620 -70 0 1 {name=l15 lab=BN}
C {lab_pin.sym} 620 -100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=AP}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=P2}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=BN}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MP3 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l21 lab=AP}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=P2B}
C {lab_pin.sym} 220 130 0 1 {name=l23 lab=BN}
C {lab_pin.sym} 220 100 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l25 lab=AN}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=P2}
C {lab_pin.sym} 420 130 0 1 {name=l27 lab=BP}
C {lab_pin.sym} 420 100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=MP4 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l29 lab=AN}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=P2B}
C {lab_pin.sym} 620 130 0 1 {name=l31 lab=BP}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=VDD}
T {wire estimates} -100 240 0 0 0.3 0.3 {}
C {capa.sym} 0 340 0 0 {name=CWBP value=15f m=1}
C {lab_pin.sym} 0 310 0 1 {name=l33 lab=BP}
C {lab_pin.sym} 0 370 0 1 {name=l34 lab=VSS}
C {capa.sym} 200 340 0 0 {name=CWBN value=15f m=1}
C {lab_pin.sym} 200 310 0 1 {name=l35 lab=BN}
C {lab_pin.sym} 200 370 0 1 {name=l36 lab=VSS}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -20 0 0 {name=p3 lab=AP}
C {iopin.sym} -400 20 0 0 {name=p4 lab=AN}
C {iopin.sym} -400 60 0 0 {name=p5 lab=BP}
C {iopin.sym} -400 100 0 0 {name=p6 lab=BN}
C {ipin.sym} -400 140 0 0 {name=p7 lab=P1}
C {ipin.sym} -400 180 0 0 {name=p8 lab=P1B}
C {ipin.sym} -400 220 0 0 {name=p9 lab=P2}
C {ipin.sym} -400 260 0 0 {name=p10 lab=P2B}
