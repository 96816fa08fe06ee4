v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: 2 uA in, 0.5 uA into the pmos diode, the amplifier tail is twice a cell fold source} -100 -560 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MAT W=13 L=4 nf=1 mult=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l13 lab=T}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 620 -430 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=VDD}
T {follower tails about 0.4 uA} 800 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MTP W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l17 lab=AP}
C {lab_pin.sym} 780 -400 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 820 -370 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 -400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MTN W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l21 lab=AN}
C {lab_pin.sym} 980 -400 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 1020 -370 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 -400 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MTR W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l25 lab=REF}
C {lab_pin.sym} 1180 -400 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 1220 -370 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 -400 0 1 {name=l28 lab=VSS}
T {sense followers and the VCM replica: gates only on the filter node} -100 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MFP W=20 L=1 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l30 lab=OP}
C {lab_pin.sym} 20 -70 0 1 {name=l31 lab=AP}
C {lab_pin.sym} 20 -100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=MFN W=20 L=1 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l34 lab=ON}
C {lab_pin.sym} 220 -70 0 1 {name=l35 lab=AN}
C {lab_pin.sym} 220 -100 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MFR W=20 L=1 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l38 lab=VCM}
C {lab_pin.sym} 420 -70 0 1 {name=l39 lab=REF}
C {lab_pin.sym} 420 -100 0 1 {name=l40 lab=VSS}
T {averaging: 2 Mohm a side keeps the follower currents within 25 % at full scale} 600 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 -100 0 0 {name=RA[29:0] W=0.5 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -130 0 1 {name=l41 lab=AP,RA[1:29]}
C {lab_pin.sym} 600 -70 0 1 {name=l42 lab=RA[1:29],M}
C {lab_pin.sym} 580 -100 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -100 0 0 {name=RB[29:0] W=0.5 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -130 0 1 {name=l44 lab=AN,RB[1:29]}
C {lab_pin.sym} 800 -70 0 1 {name=l45 lab=RB[1:29],M}
C {lab_pin.sym} 780 -100 0 0 {name=l46 lab=VSS}
T {error pair: well on the tail, CMO is a diode of a cell sink size} -100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MA1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l47 lab=DA}
C {lab_pin.sym} -20 200 0 0 {name=l48 lab=M}
C {lab_pin.sym} 20 170 0 1 {name=l49 lab=T}
C {lab_pin.sym} 20 200 0 1 {name=l50 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MA2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l51 lab=CMO}
C {lab_pin.sym} 180 200 0 0 {name=l52 lab=REF}
C {lab_pin.sym} 220 170 0 1 {name=l53 lab=T}
C {lab_pin.sym} 220 200 0 1 {name=l54 lab=T}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MDA W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l55 lab=DA}
C {lab_pin.sym} 380 200 0 0 {name=l56 lab=DA}
C {lab_pin.sym} 420 230 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MDO W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l59 lab=CMO}
C {lab_pin.sym} 580 200 0 0 {name=l60 lab=CMO}
C {lab_pin.sym} 620 230 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l62 lab=VSS}
T {cell tail replica: MDO carries fold minus tail current, as a cell sink does at balance} 800 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MBL W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l63 lab=CMO}
C {lab_pin.sym} 780 200 0 0 {name=l64 lab=IB}
C {lab_pin.sym} 820 230 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l66 lab=VSS}
T {estimated wiring, the cmo route reaches every cell on the node} -100 340 0 0 0.3 0.3 {}
C {capa.sym} 0 500 0 0 {name=CWM value=10f m=1}
C {lab_pin.sym} 0 470 0 1 {name=l67 lab=M}
C {lab_pin.sym} 0 530 0 1 {name=l68 lab=VSS}
C {capa.sym} 200 500 0 0 {name=CWO value=50f m=1}
C {lab_pin.sym} 200 470 0 1 {name=l69 lab=CMO}
C {lab_pin.sym} 200 530 0 1 {name=l70 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=OP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ON}
C {opin.sym} -400 -240 0 0 {name=p5 lab=CMO}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VCM}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=IB}
