fb_gm transfer: differential drain current against 1/R2, at the chain's operating point

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

* the chain with static choppers, for the operating point around fb_gm
.param rs=75k boost=1
.include $ROOT/benches/parts/drive.spice
vinp tpp cmi 0
vinn tpn cmi 0
xchain vdd vss inp inn outp outn clk rst_n chop_en boost_en hodrel

* The transfer needs the gates driven by a source and the drain currents read at fixed drain voltages. In the chain
* the gates are the first-stage outputs behind X4, held by the main loop, and each drain shares its summing node with
* fe_core's followers and the fc_out split, so the chain's own fb_gm can be neither driven nor read alone. Copies of
* fb_gm are measured instead, biased from a copy of iref, with their gates and drains altered to the chain's values.
xref vdd vss ibd ibc ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx vcmr iref

* the other ten outputs into one diode as wide as their ten block diodes
xload ibx ibx vss vss sky130_fd_pr__nfet_01v8 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* gates at the chain's first-stage common mode, drains at its summing nodes
vgcm gcm 0 0.8
vgd gd 0 dc 0 ac 1
egp gp gcm gd 0 0.5
egn gn gcm gd 0 -0.5
vdp dp 0 0.43
vdn dn 0 0.43
xdut vdd vss gp gn dp dn tp tn tc ibd oap oap oan oan pcp pcp pcn pcn fb_gm

* the side taps drive their boost capacitors while BOOST_EN is high; the input nodes beyond them are taken as ac ground
xcbp tp vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xcbn tn vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

* a second copy with both gates on one source, for the common-mode current
vcm gc 0 0.8
vcp dcp 0 0.43
vcn dcn 0 0.43
xcm vdd vss gc gc dcp dcn cmtp cmtn cmtc ibc coap coap coan coan cpcp cpcp cpcn cpcn fb_gm
xcbcp cmtp vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xcbcn cmtn vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

* one R2 unit alone gives R2, 254 units, at this corner
xunit ua 0 0 sky130_fd_pr__res_high_po W=0.5 L=5
vunit ua 0 1

* half of R2 alone, grounded at its far end like the centre tap, gives its own share of the end capacitance
vhalf ha 0 dc 0 ac 1
xhalf ha 0 units127

.subckt units1 a b
x1 a b 0 sky130_fd_pr__res_high_po W=0.5 L=5
.ends
.subckt units2 a b
x1 a m units1
x2 m b units1
.ends
.subckt units4 a b
x1 a m units2
x2 m b units2
.ends
.subckt units8 a b
x1 a m units4
x2 m b units4
.ends
.subckt units16 a b
x1 a m units8
x2 m b units8
.ends
.subckt units32 a b
x1 a m units16
x2 m b units16
.ends
.subckt units64 a b
x1 a m units32
x2 m b units32
.ends
.subckt units127 a b
x1 a m1 units64
x2 m1 m2 units32
x3 m2 m3 units16
x4 m3 m4 units8
x5 m4 m5 units4
x6 m5 m6 units2
x7 m6 b units1
.ends
.control
set num_threads=1
op

* rst_n low holds phase a, and an operating point with a chopper gate off its rail is not the chain's
let vdd_v = v(vdd)
foreach gate p1 p1b p2 p2b ph
  let vg = v(xchain.xcore.{$gate})
  let at_rail = (abs(vg) lt 0.05*vdd_v) or (abs(vg - vdd_v) lt 0.05*vdd_v)
  if at_rail = 0
    echo "error: chopper gate $gate is not at a rail"
    quit 1
  end
end

* the chain's operating point; fb_gm's DP sits on the summing node DSN and its DN on DSP
let o1cm_v = (v(xchain.o1p) + v(xchain.o1n))/2
let dsp_v = v(xchain.xcore.xcfia.dsp)
let dsn_v = v(xchain.xcore.xcfia.dsn)
let chain_rp_v = v(xchain.xcore.xcfia.xfb.rp)
print o1cm_v dsp_v dsn_v chain_rp_v
set o1cm = $&o1cm_v
set dsp = $&dsp_v
set dsn = $&dsn_v
alter @vgcm[dc] = $o1cm
alter @vcm[dc] = $o1cm
alter @vdp[dc] = $dsn
alter @vdn[dc] = $dsp
alter @vcp[dc] = $dsn
alter @vcn[dc] = $dsp

op
let rp_v = v(xdut.rp)
let tc_v = v(tc)
print rp_v tc_v

* +-50 mV at the gates, well inside the first stage's +-100 mV
dc vgd -0.05 0.05 0.1
let r2_kohm = abs(254/i(vunit)[0])/1e3
let slope = (i(vdp)[1] - i(vdn)[1] - i(vdp)[0] + i(vdn)[0])/2/0.1
let fb_transfer = abs(slope)*r2_kohm*1e3
let fb_err_pct = 100*(fb_transfer - 1)
print r2_kohm fb_transfer fb_err_pct

* common-mode current into each drain per volt of gate common mode
let cm_low = $o1cm - 0.05
let cm_high = $o1cm + 0.05
dc vcm $&cm_low $&cm_high 0.1
let cm_ns = 1e9*abs((i(vcp)[1] + i(vcn)[1] - i(vcp)[0] - i(vcn)[0])/2/0.1)
print cm_ns

* charge lost at each R2 end when X4 flips the gates, as a capacitance at fch
ac lin 1 80k 80k
let w = 2*pi*80e3
let c_end_ff = 1e15*(abs(imag(i(vdp) - i(vdn))) - abs(imag(i(vhalf))))/w
print c_end_ff
.endc

.end
