first stage restarted from O1P = O1N = VDD in the chain: static choppers, every loop closed

* with O1 at VDD the feedback followers of fb_gm are off, so the split in fc_out has to carry their current
* as well, and the X3 loads have to supply a fifth of it; a second operating point with O1 near VDD remains
* if they cannot (design notes, "fc_out latch")

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/static.spice

xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en hodrel

* the operating point is solved with both outputs held at vdd, and the transient starts from it
.ic v(xdut.o1p)={vdd} v(xdut.o1n)={vdd}

.control
set num_threads=1
save v(xdut.o1p) v(xdut.o1n) v(vdd) v(xdut.xcore.vcm) v(xdut.xcore.p1) v(xdut.xcore.p1b) v(xdut.xcore.p2) v(xdut.xcore.p2b)
tran 0.1u 200u
let start_v = -1
let vdd_v = -1
let vp = -1
let vn = -1
meas tran start_v find v(xdut.o1p) at=0
meas tran vdd_v find v(vdd) at=0
meas tran vp avg v(xdut.o1p) from=190u to=200u
meas tran vn avg v(xdut.o1n) from=190u to=200u
if start_v < 0 or vp < 0 or vn < 0
  echo "error: restart measurement failed"
  quit 1
end
if start_v < vdd_v - 0.01
  echo "error: the outputs did not start at vdd"
  quit 1
end

* rst_n low must hold phase 1 at the rails throughout
let gate_err = abs(v(xdut.xcore.p1) - v(vdd)) + abs(v(xdut.xcore.p2b) - v(vdd)) + abs(v(xdut.xcore.p1b)) + abs(v(xdut.xcore.p2))
if vecmax(gate_err) > 0.05*vdd_v
  echo "error: a chopper gate of the chain is not at its phase 1 rail"
  quit 1
end

* output common mode at the end, and when it first came within 50 mV of vcm
let o1cm_restart_v = (vp + vn)/2
let o1_restart_diff_mv = 1e3*(vp - vn)
let o1cm = (v(xdut.o1p) + v(xdut.o1n))/2
print o1cm_restart_v o1_restart_diff_mv
let level = v(xdut.xcore.vcm)[length(o1cm) - 1] + 0.05
let back = -1
meas tran back when o1cm=level fall=1
if back > 0
  let restart_us = 1e6*back
  print restart_us
end
.endc

.end
