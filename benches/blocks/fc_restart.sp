first stage restarted from O1P = O1N = VDD: static phase 1, every loop closed, ideal 2 uA bias

* with O1 at VDD the feedback followers of fb_gm are off, so the split in fc_out has to carry their current
* as well, and the X3 loads have to supply a fifth of it; a second operating point with O1 near VDD remains
* if they cannot (design notes, "fc_out latch")

.include $ROOT/spice/cfia.spice

vdd vdd 0 {vdd}
vss vss 0 0
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vbst bst 0 0
vcm vcm 0 0.8
ib1 vdd ib1 2u
ib2 vdd ib2 2u
ib3 vdd ib3 2u

* inputs at the thermopile common terminal; buffer, main and common-mode loops closed
vinp inp 0 0.85
vinn inn 0 0.85
xdut vdd vss inp inn o1p o1n o1p o1n sp sn sp sn cmo cmo p1 p1b p2 p2b bst vcm ib1 ib2 ib3 cfia

* filter input
clp o1p 0 2p
cln o1n 0 2p

* the operating point is solved with both outputs held at vdd, and the transient starts from it
.ic v(o1p)={vdd} v(o1n)={vdd}

.control
set num_threads=1
save v(o1p) v(o1n) v(vdd)
tran 0.1u 200u
let start_v = -1
let vdd_v = -1
let vp = -1
let vn = -1
meas tran start_v find v(o1p) at=0
meas tran vdd_v find v(vdd) at=0
meas tran vp avg v(o1p) from=190u to=200u
meas tran vn avg v(o1n) from=190u to=200u
if start_v < 0 or vp < 0 or vn < 0
  echo "error: restart measurement failed"
  quit 1
end
if start_v < vdd_v - 0.01
  echo "error: the outputs did not start at vdd"
  quit 1
end

* output common mode at the end, and when it first came within 50 mV of vcm
let o1cm_restart_v = (vp + vn)/2
let o1_restart_diff_mv = 1e3*(vp - vn)
let o1cm = (v(o1p) + v(o1n))/2
print o1cm_restart_v o1_restart_diff_mv
let back = -1
meas tran back when o1cm=0.85 fall=1
if back > 0
  let restart_us = 1e6*back
  print restart_us
end
.endc

.end
