clkgen testbench: divide by 2, reset, synchronised enables

.include $ROOT/spice/clkgen.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

* inputs through 1 kohm with 10 ns edges
vclk clk_s 0 pulse(0 {vdd} 3.125u 10n 10n 3.115u 6.25u)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 10u 0 10.01u {vdd})
rrst rst_s rst_n 1k
vchop chop_s 0 pwl(0 {vdd} 100u {vdd} 100.01u 0)
rchop chop_s chop_en 1k
vboost boost_s 0 pwl(0 {vdd} 130u {vdd} 130.01u 0 160u 0 160.01u {vdd})
rboost boost_s boost_en 1k

xdut vdd vss clk rst_n chop_en boost_en ph bst clkgen

* next stages: nonov input and boost switch gates with wiring
cph ph 0 30f
cbst bst 0 50f

.control
set num_threads=1
save v(ph) v(bst) v(vdd) v(clk)

tran 2n 190u

let vtop = -1
meas tran vtop avg v(vdd) from=5u to=10u
let half = vtop/2

* ph period and duty after reset release
let r3 = -1
let r4 = -1
let f3 = -1
let f4 = -1
meas tran r3 when v(ph)=half rise=3 td=30u
meas tran r4 when v(ph)=half rise=4 td=30u
meas tran f3 when v(ph)=half fall=3 td=30u
meas tran f4 when v(ph)=half fall=4 td=30u

* levels in reset, with chop_en low, and bst against boost_en
let ph_rst = -1
let bst_rst = -1
let ph_off = -1
let bst_on = -1
let bst_off = -1
let bst_back = -1
let bst_fall = -1
meas tran ph_rst max v(ph) from=2u to=10u
meas tran bst_rst max v(bst) from=2u to=10u
meas tran ph_off max v(ph) from=120u to=190u
meas tran bst_on min v(bst) from=40u to=130u
meas tran bst_off max v(bst) from=150u to=160u
meas tran bst_back min v(bst) from=180u to=190u
meas tran bst_fall when v(bst)=half fall=1 td=130u

* edge counts: one ph edge at each clk rise while running, none once chop_en is low,
* and two bst edges after the first rise
let n = length(time)
let t = time[1,n-1]
let run = (t gt 30u) and (t lt 100u)
let off = (t gt 120u) and (t lt 190u)
let clk_up = v(clk) gt half
let ph_up = v(ph) gt half
let bst_up = v(bst) gt half
let clk_rise = (clk_up[1,n-1] - clk_up[0,n-2]) gt 0
let ph_edge = abs(ph_up[1,n-1] - ph_up[0,n-2])
let bst_edge = abs(bst_up[1,n-1] - bst_up[0,n-2])
let clk_rises = mean(clk_rise*run)*(n-1)
let ph_edges = mean(ph_edge*run)*(n-1)
let ph_edges_off = mean(ph_edge*off)*(n-1)
let bst_edges = mean(bst_edge*(t gt 30u))*(n-1)

if vtop < 0 or r3 < 0 or r4 < 0 or f3 < 0 or f4 < 0 or ph_rst < 0 or bst_rst < 0 or ph_off < 0 or bst_on < 0 or bst_off < 0 or bst_back < 0 or bst_fall < 0
  echo "error: a clkgen measurement failed"
  quit 1
end

let period = r4 - r3
if f3 > r3
  let thigh = f3 - r3
else
  let thigh = f4 - r3
end
let ph_freq_khz = 1e-3/period
let ph_duty_pct = 100*thigh/period
let ph_reset_v = ph_rst
let ph_chop_off_v = ph_off
let bst_reset_v = bst_rst
let bst_high_v = bst_on
let bst_low_v = bst_off
let bst_rehigh_v = bst_back
let bst_lag_us = (bst_fall - 130u)*1e6
let ph_wrong_edges = abs(ph_edges - clk_rises) + ph_edges_off
let bst_wrong_edges = abs(bst_edges - 2)
print ph_freq_khz ph_duty_pct ph_reset_v ph_chop_off_v bst_reset_v bst_high_v bst_low_v bst_rehigh_v bst_lag_us
print clk_rises ph_edges ph_edges_off ph_wrong_edges bst_edges bst_wrong_edges
.endc

.end
