startup testbench: reference current after a 1 us and a 1 ms supply ramp

* two references on their own supplies, one ramped in 1 us and one in 1 ms
vfast vddf 0 pwl(0 0 1u {vdd})
vslow vdds 0 pwl(0 0 1m {vdd})
vss vss 0 0

xfast vddf vss f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 vcmf iref
xslow vdds vss s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 vcms iref

* every output into a block diode, ib1 through an ammeter
vmf f1 df 0
vms s1 ds 0
xdf df df vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xds ds ds vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfd2 f2 f2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfd3 f3 f3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfd4 f4 f4 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfd5 f5 f5 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfd6 f6 f6 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfd7 f7 f7 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfd8 f8 f8 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfd9 f9 f9 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd2 s2 s2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd3 s3 s3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd4 s4 s4 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd5 s5 s5 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd6 s6 s6 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd7 s7 s7 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd8 s8 s8 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd9 s9 s9 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfd10 f10 f10 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfd11 f11 f11 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfd12 f12 f12 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd10 s10 s10 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd11 s11 s11 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd12 s12 s12 vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(vmf) i(vms)

tran 0.1u 1.2m 0 2u

set wr_singlescale
set wr_vecnames
let current = i(vmf)
wrdata startup_fast.dat current
let current = i(vms)
wrdata startup_slow.dat current

let fast = -1
let slow = -1
meas tran fast avg i(vmf) from=1.08m to=1.2m
meas tran slow avg i(vms) from=1.08m to=1.2m
if fast < 0 or slow < 0
  echo "error: a startup measurement failed"
  quit 1
end
let fast_ua = 1e6*fast
let slow_ua = 1e6*slow
print fast_ua slow_ua
.endc

.end
