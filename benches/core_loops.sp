fe_core buffer loops, common mode and differential, in the first stage with static choppers

.include $ROOT/build/xschem/iref.spice
.include $ROOT/build/xschem/nonov.spice
.include $ROOT/build/xschem/chop.spice
.include $ROOT/build/xschem/fb_gm.spice
.include $ROOT/build/xschem/fc_out.spice
.include $ROOT/build/xschem/gmc.spice
.include $ROOT/build/xschem/gmc4.spice
.include $ROOT/build/xschem/fcm.spice
.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/drive.spice
vinp tpp cmi 0
vinn tpn cmi 0

* the chain's blocks around the drawn core: reference, phases, first stage and its filter load
* clkgen is logic and has no place in this configuration; with RST_N low it holds PH and BST at VSS, so both are
* tied there
xiref vdd vss ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib4 ib4 ib4 vcm iref
xnonov vdd vss vss p1 p1b p2 p2b nonov
xcfia vdd vss inp inn o1p o1n o1p o1n sp sn fbp fbn cmo cmo p1 p1b p2 p2b vss vcm ib1 ib2 ib3 cfia
xfilt vdd vss o1p o1n outp outn vcm ib4 ib5 ib6 ib7 ib8 ib9 cm1 cm1 cm2 cm2 filt

* buffer loops broken by a series voltage probe and a shunt current probe, both zero at dc
vbufp sp fbp dc 0 ac 0
vbufn sn fbn dc 0 ac 0
ibufp 0 sp dc 0 ac 0
ibufn 0 sn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata gates.dat v(p1) v(p1b) v(p2) v(p2b)

* T = (vx - ix)/(1 - vx + ix), vx for a unit injected voltage, ix for a unit injected current
* once from the thermopile models and once from 0 ohm sources, which hold the pair gates and leave the common-mode
* loop its highest crossing; reset rebuilds the circuit, which also clears every probe's alter
foreach source 75k 0
alterparam rs=$source
reset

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
wrdata loops_buf_cm_rs{$source}.dat lr li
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
wrdata loops_buf_dm_rs{$source}.dat lr li
end
.endc
.end
