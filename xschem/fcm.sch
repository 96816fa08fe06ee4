v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/gen_fcm.py; change the script, not this file} -400 -560 0 0 0.3 0.3 {}
T {bias: 2 uA in, 0.55 uA into the pf diode, a copy of the cell fold stacks} -100 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MNB W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MNF W=4 L=16 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l5 lab=PF}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 -570 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MPF[2:0] W=12 L=20 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -570 0 1 {name=l9 lab=XF[1:2],PF}
C {lab_pin.sym} 380 -600 0 0 {name=l10 lab=PF}
C {lab_pin.sym} 420 -630 0 1 {name=l11 lab=VDD,XF[1:2]}
C {lab_pin.sym} 420 -600 0 1 {name=l12 lab=VDD}
T {amplifier tail: 6 cell fold sources} 600 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MAT[2:0] W=12 L=20 nf=1 mult=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=l13 lab=XA[1:2],T}
C {lab_pin.sym} 580 -600 0 0 {name=l14 lab=PF}
C {lab_pin.sym} 620 -630 0 1 {name=l15 lab=VDD,XA[1:2]}
C {lab_pin.sym} 620 -600 0 1 {name=l16 lab=VDD}
T {follower tails about 0.4 uA} -100 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MTP W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l17 lab=AP}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 20 -270 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MTN W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l21 lab=AN}
C {lab_pin.sym} 180 -300 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 220 -270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 -300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MTR W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l25 lab=REF}
C {lab_pin.sym} 380 -300 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 420 -270 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l28 lab=VSS}
T {sense followers and the VCM replica: gates only on the filter node} -100 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MFP W=20 L=1 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l30 lab=OP}
C {lab_pin.sym} 20 30 0 1 {name=l31 lab=AP}
C {lab_pin.sym} 20 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MFN W=20 L=1 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l34 lab=ON}
C {lab_pin.sym} 220 30 0 1 {name=l35 lab=AN}
C {lab_pin.sym} 220 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MFR W=20 L=1 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l38 lab=VCM}
C {lab_pin.sym} 420 30 0 1 {name=l39 lab=REF}
C {lab_pin.sym} 420 0 0 1 {name=l40 lab=VSS}
T {averaging: 2 Mohm a side keeps the follower currents within 25 % at full scale} 600 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RA[29:0] W=0.5 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l41 lab=AP,RA[1:29]}
C {lab_pin.sym} 600 30 0 1 {name=l42 lab=RA[1:29],M}
C {lab_pin.sym} 580 0 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RB[29:0] W=0.5 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l44 lab=AN,RB[1:29]}
C {lab_pin.sym} 800 30 0 1 {name=l45 lab=RB[1:29],M}
C {lab_pin.sym} 780 0 0 0 {name=l46 lab=VSS}
T {error pair: well on the tail, CMO is a diode of 3 cell sinks} -100 140 0 0 0.3 0.3 {}
T {the pair runs in strong inversion so that the loop crosses below the pole at CMI} -100 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MA1 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l47 lab=DA}
C {lab_pin.sym} -20 300 0 0 {name=l48 lab=M}
C {lab_pin.sym} 20 270 0 1 {name=l49 lab=T}
C {lab_pin.sym} 20 300 0 1 {name=l50 lab=T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MA2 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l51 lab=CMO}
C {lab_pin.sym} 180 300 0 0 {name=l52 lab=REF}
C {lab_pin.sym} 220 270 0 1 {name=l53 lab=T}
C {lab_pin.sym} 220 300 0 1 {name=l54 lab=T}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MDA[2:0] W=2 L=20 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l55 lab=DA,XDA[1:2]}
C {lab_pin.sym} 380 300 0 0 {name=l56 lab=DA}
C {lab_pin.sym} 420 330 0 1 {name=l57 lab=XDA[1:2],VSS}
C {lab_pin.sym} 420 300 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MDO[2:0] W=2 L=20 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l59 lab=CMO,XDO[1:2]}
C {lab_pin.sym} 580 300 0 0 {name=l60 lab=CMO}
C {lab_pin.sym} 620 330 0 1 {name=l61 lab=XDO[1:2],VSS}
C {lab_pin.sym} 620 300 0 1 {name=l62 lab=VSS}
T {cell tail replicas on both sides: MDO carries fold minus tail current of 3 cells, as their sinks do at balance} 800 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MBA[2:0] W=7.5 L=20 nf=1 mult=3 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l63 lab=DA,XBA[1:2]}
C {lab_pin.sym} 780 300 0 0 {name=l64 lab=IB}
C {lab_pin.sym} 820 330 0 1 {name=l65 lab=XBA[1:2],VSS}
C {lab_pin.sym} 820 300 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MBL[2:0] W=7.5 L=20 nf=1 mult=3 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l67 lab=CMO,XBL[1:2]}
C {lab_pin.sym} 980 300 0 0 {name=l68 lab=IB}
C {lab_pin.sym} 1020 330 0 1 {name=l69 lab=XBL[1:2],VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l70 lab=VSS}
T {keepers one lvt drop below VCM: until PF brings up the tail, MBA and MBL pull DA and CMO to VSS and the} 1200 180 0 0 0.3 0.3 {}
T {long stacks on them carry no current, where the kit model gives their inner nodes a capacitance that} 1200 210 0 0 0.3 0.3 {}
T {changes sign with vds. The keepers are off once the loop runs.} 1200 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MKA W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l72 lab=VCM}
C {lab_pin.sym} 1220 330 0 1 {name=l73 lab=DA}
C {lab_pin.sym} 1220 300 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=MKO W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l76 lab=VCM}
C {lab_pin.sym} 1420 330 0 1 {name=l77 lab=CMO}
C {lab_pin.sym} 1420 300 0 1 {name=l78 lab=VSS}
T {estimated wiring, the cmo route reaches every cell on the node} -100 440 0 0 0.3 0.3 {}
C {capa.sym} 0 600 0 0 {name=CWM value=10f m=1}
C {lab_pin.sym} 0 570 0 1 {name=l79 lab=M}
C {lab_pin.sym} 0 630 0 1 {name=l80 lab=VSS}
C {capa.sym} 200 600 0 0 {name=CWO value=50f m=1}
C {lab_pin.sym} 200 570 0 1 {name=l81 lab=CMO}
C {lab_pin.sym} 200 630 0 1 {name=l82 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=OP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ON}
C {opin.sym} -400 -240 0 0 {name=p5 lab=CMO}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VCM}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=IB}
