iref testbench: bias currents into block diodes, vcm and supply current after a supply ramp

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0

xdut vdd vss ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vcm iref

* each output into its block's nfet W=4 L=4 diode, through an ammeter
vm1 ib1 d1 0
vm2 ib2 d2 0
vm3 ib3 d3 0
vm4 ib4 d4 0
vm5 ib5 d5 0
vm6 ib6 d6 0
vm7 ib7 d7 0
vm8 ib8 d8 0
vm9 ib9 d9 0
vm10 ib10 d10 0
vm11 ib11 d11 0
vm12 ib12 d12 0
xd1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 d3 d3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 d4 d4 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5 d5 d5 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd6 d6 d6 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd7 d7 d7 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd8 d8 d8 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd9 d9 d9 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd10 d10 d10 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd11 d11 d11 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd12 d12 d12 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(vdd) v(vcm) v(d1) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12)

tran 50n 100u 0 0.5u

* averages over the last 20 us
let ok = 1
let ib = vector(12)
let k = 0
foreach name vm1 vm2 vm3 vm4 vm5 vm6 vm7 vm8 vm9 vm10 vm11 vm12
  let avg = -1
  meas tran avg avg i($name) from=80u to=100u
  if avg < 0
    let ok = 0
  end
  let ib[k] = avg
  let k = k + 1
end
let vcm_avg = -1
let idd_avg = 0
let vd_avg = -1
meas tran vcm_avg avg v(vcm) from=80u to=100u
meas tran idd_avg avg i(vdd) from=80u to=100u
meas tran vd_avg avg v(d1) from=80u to=100u
if ok = 0 or vcm_avg < 0 or idd_avg >= 0 or vd_avg < 0
  echo "error: an iref measurement failed"
  quit 1
end

let ib_min_ua = 1e6*vecmin(ib)
let ib_max_ua = 1e6*vecmax(ib)
let vcm_v = vcm_avg
let idd_ua = -1e6*idd_avg
let diode_v = vd_avg
print ib_min_ua ib_max_ua vcm_v idd_ua diode_v
.endc

.end
