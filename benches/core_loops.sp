fe_core buffer loops, common mode and differential, with static choppers and ideal bias

vdd vdd 0 {vdd}
vss vss 0 0
vcmi cmi 0 0.85
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vbst bst 0 0
ibias vdd ib 2u

* summing nodes and r2 taps at their chain operating points
vdp dp 0 0.43
vdn dn 0 0.43
vtap tc 0 1.2

* buffer loops broken by a series voltage probe and a shunt current probe, both zero at dc
vbufp sp fbp dc 0 ac 0
vbufn sn fbn dc 0 ac 0
ibufp 0 sp dc 0 ac 0
ibufn 0 sn dc 0 ac 0
xdut vdd vss cmi cmi p1 p1b p2 p2b fbp fbn sp sn dp dn tc tc tc bst ib fe_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* T = (vx - ix)/(1 - vx + ix), vx for a unit injected voltage, ix for a unit injected current

* both loops in common mode
alter @vbufp[acmag] = 1
alter @vbufn[acmag] = 1
ac dec 20 0.01 1g
let vx = (v(sp) + v(sn))/2
set pv = $curplot
alter @vbufp[acmag] = 0
alter @vbufn[acmag] = 0
alter @ibufp[acmag] = 1
alter @ibufn[acmag] = 1
ac dec 20 0.01 1g
let ix = (i(vbufp) + i(vbufn))/2
let l = ({$pv}.vx - ix)/(1 - {$pv}.vx + ix)
let lr = real(l)
let li = imag(l)
wrdata loops_buf_cm.dat lr li
alter @ibufp[acmag] = 0
alter @ibufn[acmag] = 0

* both loops differentially
alter @vbufp[acmag] = 1
alter @vbufn[acmag] = 1
alter @vbufn[acphase] = 180
ac dec 20 0.01 1g
let vx = (v(sp) - v(sn))/2
set pv = $curplot
alter @vbufp[acmag] = 0
alter @vbufn[acmag] = 0
alter @ibufp[acmag] = 1
alter @ibufn[acmag] = 1
alter @ibufn[acphase] = 180
ac dec 20 0.01 1g
let ix = (i(vbufp) - i(vbufn))/2
let l = ({$pv}.vx - ix)/(1 - {$pv}.vx + ix)
let lr = real(l)
let li = imag(l)
wrdata loops_buf_dm.dat lr li
.endc
.end
