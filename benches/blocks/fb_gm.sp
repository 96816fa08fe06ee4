fb_gm transfer: differential drain current against 1/R2

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ib 2u

* gates at the first-stage common mode, drains at the summing-node level
vgp gp 0 0.8
egn gn 0 vol='1.6 - v(gp)'
vdp dp 0 0.43
vdn dn 0 0.43
xdut vdd vss gp gn dp dn tp tn tc ib fb_gm

* one R2 unit alone gives R2, 254 units, at this corner
xunit ua 0 0 sky130_fd_pr__res_high_po W=0.5 L=5
vunit ua 0 1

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
.endc

.end
