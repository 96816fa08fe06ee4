Hodrel loop gains with static choppers

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/drive.spice
vinp tpp cmi 0
vinn tpn cmi 0

* every loop broken by a series source: zero at dc, so each loop stays closed until its own source is driven
xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en
+ sp sn fbp fbn o1p o1n fbip fbin cmo cmi_fc cmo1 cmi1 cmo2 cmi2 hodrel_loops
vbufp fbp sp dc 0 ac 0
vbufn fbn sn dc 0 ac 0
vmainp fbip o1p dc 0 ac 0
vmainn fbin o1n dc 0 ac 0
vcmfb cmi_fc cmo dc 0 ac 0
vfcm1 cmi1 cmo1 dc 0 ac 0
vfcm2 cmi2 cmo2 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rst_n low holds phase a, which the measurement checks
op
wrdata gates.dat v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b) v(xdut.ph)

* both buffer loops together, in common mode and differentially
alter @vbufp[acmag] = 1
alter @vbufn[acmag] = 1
ac dec 20 1 1g
let l = -(v(sp) + v(sn))/(v(fbp) + v(fbn))
let lr = real(l)
let li = imag(l)
wrdata loops_buf_cm.dat lr li
alter @vbufn[acphase] = 180
ac dec 20 1 1g
let l = -(v(sp) - v(sn))/(v(fbp) - v(fbn))
let lr = real(l)
let li = imag(l)
wrdata loops_buf_dm.dat lr li
alter @vbufp[acmag] = 0
alter @vbufn[acmag] = 0

* main loop, differential
alter @vmainp[acmag] = 1
alter @vmainn[acmag] = 1
alter @vmainn[acphase] = 180
ac dec 20 1 1g
let l = -(v(o1p) - v(o1n))/(v(fbip) - v(fbin))
let lr = real(l)
let li = imag(l)
wrdata loops_main.dat lr li
alter @vmainp[acmag] = 0
alter @vmainn[acmag] = 0

* first-stage common-mode feedback
alter @vcmfb[acmag] = 1
ac dec 20 1 1g
let l = -v(cmo)/v(cmi_fc)
let lr = real(l)
let li = imag(l)
wrdata loops_cmfb.dat lr li
alter @vcmfb[acmag] = 0

* one common-mode control per filter node
alter @vfcm1[acmag] = 1
ac dec 20 1 1g
let l = -v(cmo1)/v(cmi1)
let lr = real(l)
let li = imag(l)
wrdata loops_fcm1.dat lr li
alter @vfcm1[acmag] = 0
alter @vfcm2[acmag] = 1
ac dec 20 1 1g
let l = -v(cmo2)/v(cmi2)
let lr = real(l)
let li = imag(l)
wrdata loops_fcm2.dat lr li
.endc

.end
