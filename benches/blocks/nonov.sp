nonov testbench: dead times, overlap and edges at the chopper gates of the chain

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1

* supply and controls: the transient starts from the operating point with the reset low, which holds phase 1;
* the reset ends at 1 us and the clock runs from 2 us
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_s 0 pulse(0 {vdd} 2u 10n 10n 3.115u 6.25u)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 1u 0 1.01u {vdd})
rrst rst_s rst_n 1k
vchop chop_en 0 {vdd}
vboost boost_en 0 {vdd*boost}

* thermopile pair from its common terminal, inputs shorted
vcmi tpcom 0 0.85
xtpp tpcom tpin vss thermopile rs={rs}
xtpn tpcom tnin vss thermopile rs={rs}
vsensep tpin inp 0
vsensen tnin inn 0
cloadp outp 0 2p
cloadn outn 0 2p

* The chain's transient does not resolve the edges of the phases by itself: the dead time came out 14.6, 15.5 and
* 14.8 ns with steps of 5, 3 and 10 ns. These pulses place time points every 50 ps over 30 ns at both phase
* changes. A grid twice as dense moved the dead time by 0.01 ns and the slowest edge by 2 %.
vgrid1 grid1 0 pulse(0 1 14.502u 50p 50p 50p 200p 150)
rgrid1 grid1 0 1meg
vgrid2 grid2 0 pulse(0 1 20.752u 50p 50p 50p 200p 150)
rgrid2 grid2 0 1meg

* The chain of hodrel_loops with every loop closed, typed out here so that nonov has a supply of its own. PH comes
* from clkgen, and the phases drive the gates of X1 to X4. PH first toggles at the third rising clock edge, at
* 14.5 us, and then every 6.25 us.
vmdd vdd vddn 0
xiref vdd vss ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib4 ib4 ib4 vcm iref
xclk vdd vss clk rst_n chop_en boost_en ph bst clkgen
xdut vddn vss ph p1 p1b p2 p2b nonov
xcfia vdd vss inp inn o1p o1n o1p o1n sp sn sp sn cmo cmo p1 p1b p2 p2b bst vcm ib1 ib2 ib3 cfia
xfilt vdd vss o1p o1n outp outn vcm ib4 ib5 ib6 ib7 ib8 ib9 cm1 cm1 cm2 cm2 filt

.control
set num_threads=1
save v(vdd) v(ph) v(p1) v(p1b) v(p2) v(p2b) i(vmdd)

tran 10n 22u

let top = -1
meas tran top avg v(vdd) from=0.2u to=0.9u
let half = top/2
let lo = 0.1*top
let hi = 0.9*top

* levels in phase 1 while the reset holds it, with the supply up
let p1_ph1 = -1
let p2_ph1 = -1
meas tran p1_ph1 avg v(p1) from=0.2u to=0.9u
meas tran p2_ph1 avg v(p2) from=0.2u to=0.9u

* phase 1 to 2 at 14.5 us and back at 20.75 us
let f1 = -1
let r2 = -1
let f2 = -1
let r1 = -1
meas tran f1 when v(p1)=half fall=1 td=10u
meas tran r2 when v(p2)=half rise=1 td=10u
meas tran f2 when v(p2)=half fall=1 td=10u
meas tran r1 when v(p1)=half rise=1 td=10u

* complementary gates of one transmission gate
let r1b = -1
let f1b = -1
meas tran r1b when v(p1b)=half rise=1 td=10u
meas tran f1b when v(p1b)=half fall=1 td=10u

* 10 to 90 % edges of every output
let e1 = -1
let e2 = -1
let e3 = -1
let e4 = -1
let e5 = -1
let e6 = -1
let e7 = -1
let e8 = -1
meas tran e1 trig v(p1) val=lo rise=1 td=10u targ v(p1) val=hi rise=1 td=10u
meas tran e2 trig v(p1) val=hi fall=1 td=10u targ v(p1) val=lo fall=1 td=10u
meas tran e3 trig v(p2) val=lo rise=1 td=10u targ v(p2) val=hi rise=1 td=10u
meas tran e4 trig v(p2) val=hi fall=1 td=10u targ v(p2) val=lo fall=1 td=10u
meas tran e5 trig v(p1b) val=lo rise=1 td=10u targ v(p1b) val=hi rise=1 td=10u
meas tran e6 trig v(p1b) val=hi fall=1 td=10u targ v(p1b) val=lo fall=1 td=10u
meas tran e7 trig v(p2b) val=lo rise=1 td=10u targ v(p2b) val=hi rise=1 td=10u
meas tran e8 trig v(p2b) val=hi fall=1 td=10u targ v(p2b) val=lo fall=1 td=10u

* overlap as the highest level that P1 and P2 reach together, and the lowest of P1B and P2B together
* after the first time point
let running = time gt 0
let both_n = running*(v(p1) + v(p2) - abs(v(p1) - v(p2)))/2
let both_p = running*(top - (v(p1b) + v(p2b) + abs(v(p1b) - v(p2b)))/2)
let overlap_n = -1
let overlap_p = -1
meas tran overlap_n max both_n
meas tran overlap_p max both_p
let iavg = 0
meas tran iavg avg i(vmdd) from=9u to=21.5u

if top < 0 or p1_ph1 < 0 or p2_ph1 < 0 or f1 < 0 or r2 < 0 or f2 < 0 or r1 < 0 or r1b < 0 or f1b < 0 or iavg <= 0
  echo "error: a nonov measurement failed"
  quit 1
end
if e1 < 0 or e2 < 0 or e3 < 0 or e4 < 0 or e5 < 0 or e6 < 0 or e7 < 0 or e8 < 0
  echo "error: a nonov edge measurement failed"
  quit 1
end

let dead_12_ns = 1e9*(r2 - f1)
let dead_21_ns = 1e9*(r1 - f2)
let dead_min_ns = dead_12_ns
let dead_max_ns = dead_21_ns
if dead_21_ns < dead_12_ns
  let dead_min_ns = dead_21_ns
  let dead_max_ns = dead_12_ns
end
let edges = vector(8)
let edges[0] = e1
let edges[1] = e2
let edges[2] = e3
let edges[3] = e4
let edges[4] = e5
let edges[5] = e6
let edges[6] = e7
let edges[7] = e8
let edge_max_ns = 1e9*vecmax(edges)
let skew_1_ns = 1e9*abs(r1b - f1)
let skew_2_ns = 1e9*abs(f1b - r1)
let overlap_v = overlap_n
let overlap_b_v = overlap_p
let phase1_p1_v = p1_ph1
let phase1_p2_v = p2_ph1
let idd_ua = 1e6*iavg
print dead_12_ns dead_21_ns dead_min_ns dead_max_ns edge_max_ns skew_1_ns skew_2_ns overlap_v overlap_b_v phase1_p1_v phase1_p2_v idd_ua
.endc

.end
