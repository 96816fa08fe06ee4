fc_out testbench: static phase 1, output common mode, headroom, transimpedance, cmfb loop

.param lcm=1e12 ccm=1

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vss vss 0 0

* static phase 1
ep1 p1 0 vdd 0 1
vp1b p1b 0 0
vp2 p2 0 0
ep2b p2b 0 vdd 0 1

ib 0 ib 2u
vcm vcm 0 0.8

* followers and feedback pair from above, and a differential current for the transimpedance
isp 0 sp 30u
isn 0 sn 30u
iid sp sn 0

xdut vdd vss sp sn o1p o1n cmo cmi vcm p1 p1b p2 p2b ib fc_out

* feedback pair R2 seen through its followers, and the filter input
rdiff o1p o1n 1meg
clp o1p 0 2p
cln o1n 0 2p

* cmfb loop closed at dc, opened at ac, cmi driven from the injection source
lcm cmo cmi {lcm}
ccm cmi inj {ccm}
vinj inj 0 dc 0 ac 1

.control
set num_threads=1

op
let o1cm_v = (v(o1p) + v(o1n))/2
let idd_ua = -i(vdd)*1e6
set o1cm_op = $&o1cm_v
print o1cm_v idd_ua v(o1p) v(o1n) v(cmo) v(sp) v(xdut.hp) v(xdut.qp) v(xdut.bp) v(xdut.vcn1) v(xdut.vcn2) v(xdut.vcp)

* headroom: vds over vdsat of every device, in mV, and the worst one by name; the switches of X2 and X3
* (mx2a to mx3h) are left out, as they work in triode with almost no vds by design
let fcout_margin_mv = 1e9
set fcout_worst = none
foreach d mnb mnp mnq mnv msp msn map man mdp mdn mcp mcn mosp mosn mct1 mct2 mnt
  let mg = 1e3*(abs(@m.xdut.x{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x{$d}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "headroom x$d $&mg mV"
  if mg < fcout_margin_mv
    let fcout_margin_mv = mg
    set fcout_worst = x$d
  end
end
foreach d mcm1 mcm2 mcm3 mcm4
  let mg = 1e3*(abs(@m.xdut.x{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.x{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  echo "headroom x$d $&mg mV"
  if mg < fcout_margin_mv
    let fcout_margin_mv = mg
    set fcout_worst = x$d
  end
end
foreach d mpb mpv mpt
  let mg = 1e3*(abs(@m.xdut.x{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.x{$d}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "headroom x$d $&mg mV"
  if mg < fcout_margin_mv
    let fcout_margin_mv = mg
    set fcout_worst = x$d
  end
end
foreach d mpc mlp mln mqp mqn mop mon mcd
  let mg = 1e3*(abs(@m.xdut.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "headroom x$d $&mg mV"
  if mg < fcout_margin_mv
    let fcout_margin_mv = mg
    set fcout_worst = x$d
  end
end
echo "headroom: worst device $fcout_worst"
print fcout_margin_mv

tf v(o1p,o1n) iid
let zt_mohm = transfer_function*1e-6
print zt_mohm

save v(cmo) v(cmi)
ac dec 20 0.01 100meg
let loop = -v(cmo)/v(cmi)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let cmfb_dc_db = loop_db[0]
let fu = -1
let phase_fu = -1000
meas ac fu when loop_db=0 fall=1
meas ac phase_fu find loop_deg when loop_db=0 fall=1
if fu < 0 or phase_fu < -900
  echo "error: cmfb unity crossing not found"
  quit 1
end
let cmfb_fu_khz = fu*1e-3
let cmfb_pm_deg = 180 + phase_fu
print cmfb_dc_db cmfb_fu_khz cmfb_pm_deg

* power-up from the supply ramp with the loop closed, to catch a latched output
alterparam lcm=1n
alterparam ccm=1f
reset
save v(o1p) v(o1n) vdd#branch
tran 50n 200u
let vp = -1
let vn = -1
let ip = -1
meas tran vp avg v(o1p) from=190u to=200u
meas tran vn avg v(o1n) from=190u to=200u
meas tran ip avg vdd#branch from=190u to=200u
if vp < 0 or vn < 0
  echo "error: power-up measurement failed"
  quit 1
end
let o1cm_ramp_v = (vp + vn)/2
let idd_ramp_ua = -ip*1e6
print o1cm_ramp_v idd_ramp_ua
if abs(o1cm_ramp_v - $o1cm_op) > 0.02
  echo "error: output settles away from the operating point after power-up"
  quit 1
end
.endc

.end
