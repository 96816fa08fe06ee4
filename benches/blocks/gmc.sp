gmc testbench: transconductance against input common mode, fcm gain, at the chain's bias and filter nodes

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/static.spice

* the chain with static choppers, every loop closed
xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en hodrel

* The gm sweep drives the cell's inputs and holds its outputs, which the chain cannot take, so it runs on copies of
* gmc and fcm fed from their own reference. The copy of gmc sits as gm2 does: its inputs at the chain's filter output
* common mode, its outputs at the chain's VCM, where fcm holds node 1, and CMI at the chain's. fcm's inputs sit at
* VCM too. The control block sets them from the chain's operating point.
xref vdd vss ibr1 ibr2 ibr3 ibr4 ib1 ibr6 ibr7 ib2 ibr9 ibr10 ibr11 ibr12 vcm iref

* inputs around vic, differential vdm, stepped through the levels of the control block every 10 us
vic vic 0 dc 0.8 pwl(0 0.8 1u 0.8)
vdm dm 0 pwl(0 0 10u 0 10.1u -0.01 20u -0.01 20.1u 0.01 30u 0.01 30.1u -0.4 40u -0.4 40.1u 0.4 50u 0.4
+ 50.1u -0.01 60u -0.01 60.1u 0.01 70u 0.01 70.1u -0.01 80u -0.01 80.1u 0.01 90u 0.01)
eip ip vic dm 0 0.5
ein in vic dm 0 -0.5
xcopy vdd vss ip in op on cmic ib1 gmc

* outputs held through zero-volt sense sources, CMI at the level that node 1's fcm gives gm2 in the chain
vop op z 0
von on z 0
vz z 0 0.8
vcmc cmic 0 0.6

* fcm with both inputs on one swept node
vs s 0 dc 0.8 pwl(0 0.8 1u 0.8)
xfcm vdd vss s s cmo vcm ib2 fcm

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
let outcm_v = (v(outp) + v(outn))/2
let vcm_v = v(xdut.xcore.vcm)
let cm1_v = v(xdut.cm1)
print outcm_v vcm_v cm1_v v(xdut.xcore.xfilt.n1p) v(xdut.xcore.xfilt.n1n)
set incm = $&outcm_v
set cm1 = $&cm1_v
set vcm = $&vcm_v
let slo = vcm_v - 0.01
let shi = vcm_v + 0.01
set slo = $&slo
set shi = $&shi

* The chain does not converge again from its own solution in a dc sweep, so the levels are steps of one transient,
* in which it stays at its operating point:
*   0 to 10 us   inputs at the filter output common mode, vdm = 0, fcm at VCM
*   10 to 30 us  vdm = -10 and +10 mV, fcm at VCM - 10 mV and VCM + 10 mV
*   30 to 50 us  vdm = -400 and +400 mV (+-200 mV a side)
*   50 to 90 us  vdm = -10 and +10 mV at an input common mode of 0.6 V, then of 1.0 V
alter vz dc = $vcm
alter vcmc dc = $cm1
alter vic dc = $incm
alter vs dc = $vcm
alter @vic[pwl] = [ 0 $incm 50u $incm 50.1u 0.6 70u 0.6 70.1u 1.0 90u 1.0 ]
alter @vs[pwl] = [ 0 $vcm 10u $vcm 10.1u $slo 20u $slo 20.1u $shi 30u $shi 30.1u $vcm 90u $vcm ]
save i(vop) i(von) v(cmo)
tran 0.1u 90u
let idiff = i(vop) - i(von)
let cmout = v(cmo)

* each level read at its end, and 2 us before to check that it has settled
let ends = vector(9)
let k = 0
while k < 9
  let ends[k] = (k + 1)*10e-6 - 0.05e-6
  let k = k + 1
end
let id = vector(9)
let co = vector(9)
let k = 0
while k < 9
  let t1 = ends[k]
  let t0 = ends[k] - 2e-6
  set t1 = $&t1
  set t0 = $&t0
  let a = 0
  let b = 0
  let c = 0
  meas tran a find idiff at=$t1
  meas tran b find idiff at=$t0
  meas tran c find cmout at=$t1
  if abs(a - b) > 1e-3*abs(a) + 1e-12
    echo "error: level $&k of the gm sweep has not settled"
    quit 1
  end
  let id[k] = a
  let co[k] = c
  let k = k + 1
end

let gm_us = 1e6*(id[2] - id[1])/0.02
let gm_cm06_us = 1e6*(id[6] - id[5])/0.02
let gm_cm10_us = 1e6*(id[8] - id[7])/0.02
let gms = vector(3)
let gms[0] = gm_cm06_us
let gms[1] = gm_us
let gms[2] = gm_cm10_us
let gm_span_pct = 100*(vecmax(gms) - vecmin(gms))/gm_us
let gm_fs_pct = 100*((id[4] - id[3])/0.8/(1e-6*gm_us) - 1)
let cmi_v = $cm1
let cmo_v = co[0]
let fcm_gain = (co[2] - co[1])/0.02
let cm_err_mv = 1e3*(cmi_v - cmo_v)/fcm_gain
* inputs equal: differential output current referred to the input through gm
let gm_offset_mv = 1e3*id[0]/(1e-6*gm_us)

if gm_us < 0.1 or gm_us > 5 or fcm_gain < 0.01
  echo "error: gmc or fcm measurement out of range"
  quit 1
end
print gm_us gm_cm06_us gm_cm10_us gm_span_pct gm_fs_pct cmi_v cmo_v fcm_gain cm_err_mv gm_offset_mv
.endc

.end
