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

* every loop broken by a series voltage probe (+ on the driving side) and a shunt current probe, both zero at dc,
* so each loop stays closed until its own probes are driven
xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en
+ sp sn fbp fbn o1p o1n fbip fbin cmo cmi_fc cmo1 cmi1 cmo2 cmi2
+ oap pgp oan pgn pcp cgp pcn cgn hodrel_loops
vbufp sp fbp dc 0 ac 0
vbufn sn fbn dc 0 ac 0
ibufp 0 sp dc 0 ac 0
ibufn 0 sn dc 0 ac 0
vmainp o1p fbip dc 0 ac 0
vmainn o1n fbin dc 0 ac 0
imainp 0 o1p dc 0 ac 0
imainn 0 o1n dc 0 ac 0
vcmfb cmo cmx dc 0 ac 0
icmfb 0 cmo dc 0 ac 0

* the common-mode feedback opens in ac only when lcmfb and ccmfb are raised, since neither moves the operating point
lcmfb cmx cmi_fc 1p
ccmfb cmi_fc 0 1e-21
vfcm1 cmo1 cmi1 dc 0 ac 0
ifcm1 0 cmo1 dc 0 ac 0
vfcm2 cmo2 cmi2 dc 0 ac 0
ifcm2 0 cmo2 dc 0 ac 0

* fb_gm: the local loop at each R2 end and the booster of each tail cascode
voap oap pgp dc 0 ac 0
ioap 0 oap dc 0 ac 0
voan oan pgn dc 0 ac 0
ioan 0 oan dc 0 ac 0
vpcp pcp cgp dc 0 ac 0
ipcp 0 pcp dc 0 ac 0
vpcn pcn cgn dc 0 ac 0
ipcn 0 pcn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rst_n low holds phase a, which the measurement checks
op
wrdata gates.dat v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b) v(xdut.ph)

* each loop by voltage then current injection: T = (vx - ix)/(1 - vx + ix), with vx the driving-side
* voltage for a unit voltage and ix the probe current for a unit current

* both buffer loops together in common mode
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

* both buffer loops together, differentially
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
alter @ibufp[acmag] = 0
alter @ibufn[acmag] = 0

* main loop, differentially
alter @vmainp[acmag] = 1
alter @vmainn[acmag] = 1
alter @vmainn[acphase] = 180
ac dec 20 0.01 1g
let vx = (v(o1p) - v(o1n))/2
set pv = $curplot
alter @vmainp[acmag] = 0
alter @vmainn[acmag] = 0
alter @imainp[acmag] = 1
alter @imainn[acmag] = 1
alter @imainn[acphase] = 180
ac dec 20 0.01 1g
let ix = (i(vmainp) - i(vmainn))/2
let l = ({$pv}.vx - ix)/(1 - {$pv}.vx + ix)
let lr = real(l)
let li = imag(l)
wrdata loops_main.dat lr li
alter @imainp[acmag] = 0
alter @imainn[acmag] = 0

* whole common-mode loop of the first stage
* The output common mode returns along two paths, through the cmfb sense pairs to CMO and the loads, and through X4,
* the feedback-pair tails and the summing nodes. The break at CMO opens the first, and the second stays closed
* inside it, so this return ratio is that of the whole loop as long as the second path is stable on its own. Its
* gain is read next at a common-mode break of FBIP and FBIN with the cmfb open in ac, and while it stays below 1 at
* every frequency it cannot put a right-half-plane pole into the return ratio at CMO.
alter @vcmfb[acmag] = 1
ac dec 20 0.01 1g
let vx = v(cmo)
set pv = $curplot
alter @vcmfb[acmag] = 0
alter @icmfb[acmag] = 1
ac dec 20 0.01 1g
let l = ({$pv}.vx - i(vcmfb))/(1 - {$pv}.vx + i(vcmfb))
let lr = real(l)
let li = imag(l)
wrdata loops_cmfb.dat lr li
alter @icmfb[acmag] = 0

* parasitic common-mode loop through the feedback-pair tails, cmfb open in ac
alter lcmfb = 1e12
alter ccmfb = 1

* the differential run above left both n-side probes at 180 degrees, which would cancel a common-mode injection
alter @vmainn[acphase] = 0
alter @imainn[acphase] = 0
alter @vmainp[acmag] = 1
alter @vmainn[acmag] = 1
ac dec 20 0.01 1g
let vx = (v(o1p) + v(o1n))/2
set pv = $curplot
alter @vmainp[acmag] = 0
alter @vmainn[acmag] = 0
alter @imainp[acmag] = 1
alter @imainn[acmag] = 1
ac dec 20 0.01 1g
let ix = (i(vmainp) + i(vmainn))/2
let l = ({$pv}.vx - ix)/(1 - {$pv}.vx + ix)
let lr = real(l)
let li = imag(l)
wrdata loops_cmpar.dat lr li
alter @imainp[acmag] = 0
alter @imainn[acmag] = 0
alter lcmfb = 1p
alter ccmfb = 1e-21

* one common-mode control per filter node
alter @vfcm1[acmag] = 1
ac dec 20 0.01 1g
let vx = v(cmo1)
set pv = $curplot
alter @vfcm1[acmag] = 0
alter @ifcm1[acmag] = 1
ac dec 20 0.01 1g
let l = ({$pv}.vx - i(vfcm1))/(1 - {$pv}.vx + i(vfcm1))
let lr = real(l)
let li = imag(l)
wrdata loops_fcm1.dat lr li
alter @ifcm1[acmag] = 0

alter @vfcm2[acmag] = 1
ac dec 20 0.01 1g
let vx = v(cmo2)
set pv = $curplot
alter @vfcm2[acmag] = 0
alter @ifcm2[acmag] = 1
ac dec 20 0.01 1g
let l = ({$pv}.vx - i(vfcm2))/(1 - {$pv}.vx + i(vfcm2))
let lr = real(l)
let li = imag(l)
wrdata loops_fcm2.dat lr li
alter @ifcm2[acmag] = 0

* fb_gm loops one at a time, named by their output port, every other loop closed
foreach port oap oan pcp pcn
  alter @v{$port}[acmag] = 1
  ac dec 20 0.01 1g
  let vx = v({$port})
  set pv = $curplot
  alter @v{$port}[acmag] = 0
  alter @i{$port}[acmag] = 1
  ac dec 20 0.01 1g
  let l = ({$pv}.vx - i(v{$port}))/(1 - {$pv}.vx + i(v{$port}))
  let lr = real(l)
  let li = imag(l)
  wrdata loops_fb_{$port}.dat lr li
  alter @i{$port}[acmag] = 0
end
.endc

.end
