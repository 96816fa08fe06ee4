clkgen testbench: divide by 2, reset, synchronised enables, phase held over 200 us clock stops

.include $ROOT/spice/clkgen.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

* inputs through 1 kohm with 10 ns edges
* the clock stops low from 63.5 to 263.5 us with PH low, and high from 304.5 to 504.5 us with PH high;
* each stop starts and ends inside a half-period of the same level, so it adds no edge of its own
vclkp clk_p 0 pulse(0 {vdd} 3.125u 10n 10n 3.115u 6.25u)
vrun run 0 pwl(0 1 63.5u 1 63.51u 0 263.5u 0 263.51u 1 304.5u 1 304.51u 0 504.5u 0 504.51u 1)
vhigh high 0 pwl(0 0 304.5u 0 304.51u 1 504.5u 1 504.51u 0)
bclk clk_s 0 v = v(clk_p)*v(run) + {vdd}*v(high)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 10u 0 10.01u {vdd})
rrst rst_s rst_n 1k
vchop chop_s 0 pwl(0 {vdd} 540u {vdd} 540.01u 0)
rchop chop_s chop_en 1k
vboost boost_s 0 pwl(0 {vdd} 570u {vdd} 570.01u 0 600u 0 600.01u {vdd})
rboost boost_s boost_en 1k

xdut vdd vss clk rst_n chop_en boost_en ph bst clkgen

* next stages: nonov input and boost switch gates with wiring
cph ph 0 30f
cbst bst 0 50f

.control
set num_threads=1
save v(ph) v(bst) v(vdd) v(clk)

tran 2n 630u 0 100n

let vtop = -1
meas tran vtop avg v(vdd) from=5u to=10u
let half = vtop/2

* ph period and duty after reset release
let r1 = -1
let r2 = -1
let f1 = -1
let f2 = -1
meas tran r1 when v(ph)=half rise=1 td=30u
meas tran r2 when v(ph)=half rise=2 td=30u
meas tran f1 when v(ph)=half fall=1 td=30u
meas tran f2 when v(ph)=half fall=2 td=30u

* levels in reset, with chop_en low, and bst against boost_en
let ph_rst = -1
let bst_rst = -1
let ph_off = -1
let bst_on = -1
let bst_off = -1
let bst_back = -1
let bst_fall = -1
let hold1_max = -1
let hold2_min = -1
meas tran ph_rst max v(ph) from=2u to=10u
meas tran bst_rst max v(bst) from=2u to=10u
meas tran ph_off max v(ph) from=560u to=630u
meas tran bst_on min v(bst) from=40u to=570u
meas tran bst_off max v(bst) from=590u to=600u
meas tran bst_back min v(bst) from=620u to=630u
meas tran bst_fall when v(bst)=half fall=1 td=570u
meas tran hold1_max max v(ph) from=64u to=263u
meas tran hold2_min min v(ph) from=305u to=504u

* edge counts: one ph edge at each clk rise while running, none while the clock is stopped or
* once chop_en is low, and two bst edges after the first rise
let n = length(time)
let t = time[1,n-1]
let run = ((t gt 30u) and (t lt 63.4u)) or ((t gt 263.6u) and (t lt 304.4u)) or ((t gt 504.6u) and (t lt 540u))
let hold = ((t gt 63.6u) and (t lt 263.4u)) or ((t gt 304.6u) and (t lt 504.4u))
let off = (t gt 560u) and (t lt 630u)
let clk_up = v(clk) gt half
let ph_up = v(ph) gt half
let bst_up = v(bst) gt half
let clk_rise = (clk_up[1,n-1] - clk_up[0,n-2]) gt 0
let ph_edge = abs(ph_up[1,n-1] - ph_up[0,n-2])
let bst_edge = abs(bst_up[1,n-1] - bst_up[0,n-2])
let clk_rises = mean(clk_rise*run)*(n-1)
let ph_edges = mean(ph_edge*run)*(n-1)
let ph_edges_off = mean(ph_edge*off)*(n-1)
let ph_edges_hold = mean(ph_edge*hold)*(n-1)
let bst_edges = mean(bst_edge*(t gt 30u))*(n-1)

if vtop < 0 or r1 < 0 or r2 < 0 or f1 < 0 or f2 < 0 or ph_rst < 0 or bst_rst < 0 or ph_off < 0 or bst_on < 0 or bst_off < 0 or bst_back < 0 or bst_fall < 0 or hold1_max < 0 or hold2_min < 0
  echo "error: a clkgen measurement failed"
  quit 1
end

let period = r2 - r1
if f1 > r1
  let thigh = f1 - r1
else
  let thigh = f2 - r1
end
let ph_freq_khz = 1e-3/period
let ph_duty_pct = 100*thigh/period
let ph_reset_v = ph_rst
let ph_chop_off_v = ph_off
let bst_reset_v = bst_rst
let bst_high_v = bst_on
let bst_low_v = bst_off
let bst_rehigh_v = bst_back
let bst_lag_us = (bst_fall - 570u)*1e6
let ph_wrong_edges = abs(ph_edges - clk_rises) + ph_edges_off
let hold_errors = abs(ph_edges - clk_rises) + ph_edges_hold
let bst_wrong_edges = abs(bst_edges - 2)
print ph_freq_khz ph_duty_pct ph_reset_v ph_chop_off_v bst_reset_v bst_high_v bst_low_v bst_rehigh_v bst_lag_us
print clk_rises ph_edges ph_edges_off ph_wrong_edges bst_edges bst_wrong_edges
let ph_hold_low_v = hold1_max
let ph_hold_high_v = hold2_min
print ph_hold_low_v ph_hold_high_v ph_edges_hold hold_errors
.endc

.end
