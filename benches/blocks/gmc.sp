gmc testbench: transconductance against input common mode, fcm gain

vdd vdd 0 {vdd}
vss vss 0 0
iib1 0 ib1 2u
iib2 0 ib2 2u
vcm vcm 0 0.8

* inputs around vic, differential vdm
vic vic 0 0.8
vdm vdm 0 0
eip ip vic vdm 0 0.5
ein in vic vdm 0 -0.5
xdut vdd vss ip in op on cmi ib1 gmc

* outputs held at VCM through zero-volt sense sources, the common-mode current nulled through CMI
vop op z 0
von on z 0
vz z 0 0.8
hcm cmi cmb vz 1e8
vcmb cmb 0 0.6

* fcm with both inputs on one swept node
vs s 0 0.8
xfcm vdd vss s s cmo vcm ib2 fcm

.control
set num_threads=1
save i(vop) i(von) v(cmi) v(cmo)

let gm_cm = vector(3)
let res = vector(5)
let cms = vector(3)
let cms[0] = 0.6
let cms[1] = 0.8
let cms[2] = 1.0
let k = 0
while k < 3
  alter vic dc = cms[k]
  dc vdm -0.01 0.01 0.01
  let idiff = i(vop) - i(von)
  let gm_cm[k] = (idiff[2] - idiff[0])/0.02
  let k = k + 1
end

* full-scale compression: +-200 mV a side
alter vic dc = 0.8
dc vdm -0.4 0.4 0.4
let idiff = i(vop) - i(von)
let res[0] = (idiff[2] - idiff[0])/0.8

op
let res[1] = v(cmi)
let res[2] = v(cmo)
let res[4] = i(vop) - i(von)

dc vs 0.79 0.81 0.01
let res[3] = (v(cmo)[2] - v(cmo)[0])/0.02

let gm_us = gm_cm[1]*1e6
let gm_cm06_us = gm_cm[0]*1e6
let gm_cm10_us = gm_cm[2]*1e6
let gm_span_pct = 100*(vecmax(gm_cm) - vecmin(gm_cm))/gm_cm[1]
let gm_fs_pct = 100*(res[0]/gm_cm[1] - 1)
let cmi_v = res[1]
let cmo_v = res[2]
let fcm_gain = res[3]
let cm_err_mv = 1e3*(cmi_v - cmo_v)/fcm_gain
* inputs equal: differential output current referred to the input through gm
let gm_offset_mv = 1e3*res[4]/gm_cm[1]

if gm_us < 0.1 or gm_us > 5 or fcm_gain < 0.01
  echo "error: gmc or fcm measurement out of range"
  quit 1
end
print gm_us gm_cm06_us gm_cm10_us gm_span_pct gm_fs_pct cmi_v cmo_v fcm_gain cm_err_mv gm_offset_mv
.endc

.end
