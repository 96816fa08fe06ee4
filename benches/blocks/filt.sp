filt testbench: biquad response, output common mode and both common-mode loops, at the chain's bias and input

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/static.spice

* the chain with static choppers, every loop closed
xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en hodrel

* The response and the loop probes drive the filter's inputs and break its loops, which the chain cannot take, so
* they run on a copy with its own reference and supply. Its inputs sit at the first-stage output common mode of the
* chain, set in the control block.
xref vdd vss ibr1 ibr2 ibr3 ib1 ib2 ib3 ib4 ib5 ib6 ib1 ib1 ib1 vcm iref
vddf vddf 0 {vdd}

* differential input around the first stage's common mode, stepped for the dc gains in the transient
vic icm 0 0.8
vdm vdm 0 dc 0 ac 0 pwl(0 0 300u 0 300.1u -0.01 600u -0.01 600.1u 0.01 900u 0.01 900.1u -0.1 1200u -0.1
+ 1200.1u 0.1 1500u 0.1)
eip fip icm vdm 0 0.5
ein fin icm vdm 0 -0.5

* each loop closed through a zero-volt probe: voltage and current injection give its loop gain
vpr1 cmo1 cmi1 dc 0 ac 0
ipr1 0 cmo1 dc 0 ac 0
vpr2 cmo2 cmi2 dc 0 ac 0
ipr2 0 cmo2 dc 0 ac 0

xf vddf vss fip fin fop fon vcm ib1 ib2 ib3 ib4 ib5 ib6 cmo1 cmi1 cmo2 cmi2 filt
cl1 fop 0 2p
cl2 fon 0 2p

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
print o1cm_v v(xdut.xcore.vcm) v(vcm)
set o1cm = $&o1cm_v
alter vic dc = $o1cm

* signal path and the voltage injection of loop 1 in one run, since the first is differential and the second common
* mode; the common-mode loop gain is T = (vx1 - i2)/(1 - vx1 + i2), voltage then current injection
save v(fop) v(fon) v(cmo1) v(cmo2) i(vpr1) i(vpr2)
alter @vdm[acmag] = 1
alter @vpr1[acmag] = 1
ac dec 40 10 100meg
let h = v(fop) - v(fon)
let hdb = db(h)
let lv = hdb[0] - 3
meas ac f3 when hdb = $&lv
meas ac h80 find hdb at = 80k
let att = hdb[0] - h80
let vx = v(cmo1)
set pv1 = $curplot
set pac = $curplot
alter @vdm[acmag] = 0
alter @vpr1[acmag] = 0
alter @ipr1[acmag] = 1
ac dec 40 10 100meg
let t1 = ({$pv1}.vx - i(vpr1))/(1 - {$pv1}.vx + i(vpr1))
set pt1 = $curplot
alter @ipr1[acmag] = 0

alter @vpr2[acmag] = 1
ac dec 40 10 100meg
let vx = v(cmo2)
set pv2 = $curplot
alter @vpr2[acmag] = 0
alter @ipr2[acmag] = 1
ac dec 40 10 100meg
let t2 = ({$pv2}.vx - i(vpr2))/(1 - {$pv2}.vx + i(vpr2))
set pt2 = $curplot
alter @ipr2[acmag] = 0

* phase margin at the first unity crossing
let pm = vector(2)
let fu = vector(2)
let pm[0] = -999
let pm[1] = -999
let j = 0
while j < 2
  if j = 0
    let tt = {$pt1}.t1
  else
    let tt = {$pt2}.t2
  end
  let tm = mag(tt)
  let tp = 180/pi*cph(tt)
  let fr = real({$pt1}.frequency)
  let k = 0
  while k < length(tm) - 1
    if tm[k] >= 1 and tm[k+1] < 1
      let x = (tm[k] - 1)/(tm[k] - tm[k+1])
      let pm[j] = 180 + tp[k] + x*(tp[k+1] - tp[k])
      let fu[j] = fr[k] + x*(fr[k+1] - fr[k])
      let k = length(tm)
    end
    let k = k + 1
  end
  let j = j + 1
end
set ppm = $curplot

* The chain does not converge again from its own solution in a dc sweep, so the dc levels are steps of one
* transient, in which it stays at its operating point. Its first point is the operating point with the inputs
* equal; then come 300 us each at -10, +10, -100 and +100 mV. A level counts as settled when its last 20 us move
* by less than 0.1 %, the simulator's relative tolerance.
save v(fop) v(fon) v(xf.n1p) v(xf.n1n) i(vddf)
tran 1u 1500u
let vout = v(fop) - v(fon)
let outcm_v = (v(fop)[0] + v(fon)[0])/2
let n1cm_v = (v(xf.n1p)[0] + v(xf.n1n)[0])/2
let idd_ua = -i(vddf)[0]*1e6
let vos = vout[0]
let lev = vector(4)
let k = 0
while k < 4
  let t1 = (k + 2)*300e-6 - 1e-6
  let t0 = t1 - 20e-6
  set t1 = $&t1
  set t0 = $&t0
  let a = 0
  let b = 0
  meas tran a find vout at=$t1
  meas tran b find vout at=$t0
  if abs(a - b) > 1e-3*abs(a) + 1e-6
    echo "error: dc level $&k of the filter has not settled"
    quit 1
  end
  let lev[k] = a
  let k = k + 1
end

let gain_dc = (lev[1] - lev[0])/0.02
* inputs equal: output offset referred to the input through the DC gain
let filt_offset_mv = 1e3*vos/gain_dc
let gain_fs = (lev[3] - lev[2])/0.2
let f0_khz = {$pac}.f3/1e3
let att_80k_db = {$pac}.att
let fcm1_pm_deg = {$ppm}.pm[0]
let fcm2_pm_deg = {$ppm}.pm[1]
let fcm1_ugf_khz = {$ppm}.fu[0]/1e3
let fcm2_ugf_khz = {$ppm}.fu[1]/1e3
if fcm1_pm_deg < -900 or fcm2_pm_deg < -900 or f0_khz <= 0
  echo "error: a filt measurement failed"
  quit 1
end
print outcm_v n1cm_v gain_dc filt_offset_mv gain_fs f0_khz att_80k_db idd_ua fcm1_pm_deg fcm2_pm_deg fcm1_ugf_khz fcm2_ugf_khz
.endc

.end
