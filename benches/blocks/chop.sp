chop testbench: on-resistance and crossing of the transmission gates in each phase, at the chain's levels

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/static.spice

* the chain with static choppers, every loop closed
xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en hodrel

* The on-resistance needs a current through each gate, which the chain cannot take, so a copy of X4 runs beside it.
* Its gates take the levels of the chain's phase 1 (swapped for phase 2), and its signal side sits at the chain's
* first-stage output common mode, both set in the control block.
vp1 p1 0 1.8
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 1.8

* +-10 mV differential into A, B loaded by 100 kohm to the same common mode through ammeters
vcm cm 0 0.8
vdm dm 0 0.01
eap ap cm dm 0 1
ean an cm dm 0 -1
rbp bp mbp 100k
rbn bn mbn 100k
vmbp mbp cm 0
vmbn mbn cm 0

xcopy vdd vss ap an bp bn p1 p1b p2 p2b chop

.control
set num_threads=1

op

* rst_n low must hold phase 1 at the rails
let top = v(vdd)
let gate_err = abs(v(xdut.xcore.p1) - top) + abs(v(xdut.xcore.p2b) - top) + abs(v(xdut.xcore.p1b)) + abs(v(xdut.xcore.p2))
if gate_err > 0.05*top
  echo "error: a chopper gate of the chain is not at its phase 1 rail"
  print v(xdut.xcore.p1) v(xdut.xcore.p1b) v(xdut.xcore.p2) v(xdut.xcore.p2b)
  quit 1
end
let o1cm_v = (v(xdut.o1p) + v(xdut.o1n))/2
set o1cm = $&o1cm_v
let high = v(xdut.xcore.p1)
let low = v(xdut.xcore.p1b)
set high = $&high
set low = $&low
print o1cm_v v(xdut.xcore.p1) v(xdut.xcore.p1b)
alter vcm dc = $o1cm

* phase 1
alter vp1 dc = $high
alter vp1b dc = $low
alter vp2 dc = $low
alter vp2b dc = $high
op
let gain_1 = (v(bp) - v(bn))/(v(ap) - v(an))
let ibp_1 = i(vmbp)
let ibn_1 = i(vmbn)
let ron_ap_bp = (v(ap) - v(bp))/i(vmbp)
let ron_an_bn = (v(an) - v(bn))/i(vmbn)
set p1plot = $curplot

* phase 2
alter vp1 dc = $low
alter vp1b dc = $high
alter vp2 dc = $high
alter vp2b dc = $low
op
let gain_2 = (v(bp) - v(bn))/(v(ap) - v(an))
let ibp_2 = i(vmbp)
let ibn_2 = i(vmbn)
let ron_an_bp = (v(an) - v(bp))/i(vmbp)
let ron_ap_bn = (v(ap) - v(bn))/i(vmbn)

let gain_1 = {$p1plot}.gain_1
let ron_ap_bp = {$p1plot}.ron_ap_bp
let ron_an_bn = {$p1plot}.ron_an_bn
let ibp_1 = {$p1plot}.ibp_1
let ibn_1 = {$p1plot}.ibn_1

* each gate must carry current of the sign its phase sets
if ibp_1 le 0 or ibn_1 ge 0 or ibp_2 ge 0 or ibn_2 le 0
  echo "error: a chop measurement failed"
  quit 1
end

let rons = vector(4)
let rons[0] = ron_ap_bp
let rons[1] = ron_an_bn
let rons[2] = ron_an_bp
let rons[3] = ron_ap_bn
let ron_ohm = ron_ap_bp
let ron_max_ohm = vecmax(rons)
let gain_ph1 = gain_1
let gain_ph2 = gain_2
let swap_ok = 0
if gain_1 gt 0.5 and gain_2 lt -0.5
  let swap_ok = 1
end
print ron_ohm ron_max_ohm gain_ph1 gain_ph2 swap_ok
.endc

.end
