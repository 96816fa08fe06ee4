fb_gm transfer: differential drain current against 1/R2

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ib 2u

* gates at the first-stage common mode, drains at the summing-node level
vgp gp 0 0.8 ac 0.5
egn gn 0 vol='1.6 - v(gp)'
vdp dp 0 0.43
vdn dn 0 0.43
xdut vdd vss gp gn dp dn tp tn tc ib fb_gm

* a second copy with both gates on one source, for the common-mode current
vcm gc 0 0.8
vcp dcp 0 0.43
vcn dcn 0 0.43
xcm vdd vss gc gc dcp dcn cmtp cmtn cmtc ib fb_gm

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
let rp_v = v(xdut.rp)
let tc_v = v(tc)
print rp_v tc_v

* +-50 mV at the gates, well inside the first stage's +-100 mV
dc vgp 0.775 0.825 0.05
let r2_kohm = abs(254/i(vunit)[0])/1e3
let slope = (i(vdp)[1] - i(vdn)[1] - i(vdp)[0] + i(vdn)[0])/2/0.1
let fb_transfer = abs(slope)*r2_kohm*1e3
let fb_err_pct = 100*(fb_transfer - 1)
print r2_kohm fb_transfer fb_err_pct

* common-mode current into each drain per volt of gate common mode
dc vcm 0.75 0.85 0.1
let cm_ns = 1e9*abs((i(vcp)[1] + i(vcn)[1] - i(vcp)[0] - i(vcn)[0])/2/0.1)
print cm_ns

* charge lost at each R2 end when X4 flips the gates, as a capacitance at fch
ac lin 1 80k 80k
let w = 2*pi*80e3
let c_end_ff = 1e15*(abs(imag(i(vdp) - i(vdn))) - abs(imag(i(vhalf))))/w
print c_end_ff
.endc

.end
