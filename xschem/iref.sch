v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier with a 1:4 nmos pair in weak inversion, 2 uA a branch} -100 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MN1 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=NB}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MN2[3:0] W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 220 -570 0 1 {name=l7 lab=RS}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=VSS}
T {R = 7 units of 4 kohm} -100 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=R1[6:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -330 0 1 {name=l9 lab=RS,R[1:6]}
C {lab_pin.sym} 200 -270 0 1 {name=l10 lab=R[1:6],VSS}
C {lab_pin.sym} 180 -300 0 0 {name=l11 lab=VSS}
T {lvt mirror, long L for output resistance over 0.6 to 1.2 V at the outputs} 400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MP1 W=10 L=5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -570 0 1 {name=l12 lab=NB}
C {lab_pin.sym} 380 -600 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 420 -630 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 420 -600 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=MP2 W=10 L=5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=l16 lab=PB}
C {lab_pin.sym} 580 -600 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 620 -630 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 620 -600 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=MO[11:0] W=10 L=5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -570 0 1 {name=l20 lab=IB12,IB11,IB10,IB9,IB8,IB7,IB6,IB5,IB4,IB3,IB2,IB1}
C {lab_pin.sym} 780 -600 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 820 -630 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 820 -600 0 1 {name=l23 lab=VDD}
T {start-up, SU is held high by two weak devices until NB rises and MS3 pulls it down, which turns MS4 off} -100 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l24 lab=SA}
C {lab_pin.sym} -20 0 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MS2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l28 lab=SU}
C {lab_pin.sym} 180 0 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 220 -30 0 1 {name=l30 lab=SA}
C {lab_pin.sym} 220 0 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MS3 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l32 lab=SU}
C {lab_pin.sym} 380 0 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 420 30 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MS4 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l36 lab=PB}
C {lab_pin.sym} 580 0 0 0 {name=l37 lab=SU}
C {lab_pin.sym} 620 30 0 1 {name=l38 lab=NB}
C {lab_pin.sym} 620 0 0 1 {name=l39 lab=VSS}
T {VCM = 100/225 of VDD from 225 units, 2 uA} -100 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RV[224:0] W=0.5 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l40 lab=VDD,V[1:124],VCM,V[126:224]}
C {lab_pin.sym} 0 330 0 1 {name=l41 lab=V[1:124],VCM,V[126:224],VSS}
C {lab_pin.sym} -20 300 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=CV model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 200 270 0 1 {name=l43 lab=VCM}
C {lab_pin.sym} 200 330 0 1 {name=l44 lab=VSS}
T {estimated wiring of the bias lines} -100 440 0 0 0.3 0.3 {}
C {capa.sym} 0 560 0 0 {name=CWPB value=40f m=1}
C {lab_pin.sym} 0 530 0 1 {name=l45 lab=PB}
C {lab_pin.sym} 0 590 0 1 {name=l46 lab=VSS}
C {capa.sym} 200 560 0 0 {name=CWNB value=10f m=1}
C {lab_pin.sym} 200 530 0 1 {name=l47 lab=NB}
C {lab_pin.sym} 200 590 0 1 {name=l48 lab=VSS}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {opin.sym} -600 -320 0 0 {name=p3 lab=IB1}
C {opin.sym} -600 -280 0 0 {name=p4 lab=IB2}
C {opin.sym} -600 -240 0 0 {name=p5 lab=IB3}
C {opin.sym} -600 -200 0 0 {name=p6 lab=IB4}
C {opin.sym} -600 -160 0 0 {name=p7 lab=IB5}
C {opin.sym} -600 -120 0 0 {name=p8 lab=IB6}
C {opin.sym} -600 -80 0 0 {name=p9 lab=IB7}
C {opin.sym} -600 -40 0 0 {name=p10 lab=IB8}
C {opin.sym} -600 0 0 0 {name=p11 lab=IB9}
C {opin.sym} -600 40 0 0 {name=p21 lab=IB10}
C {opin.sym} -600 80 0 0 {name=p22 lab=IB11}
C {opin.sym} -600 120 0 0 {name=p23 lab=IB12}
C {opin.sym} -600 160 0 0 {name=p12 lab=VCM}
