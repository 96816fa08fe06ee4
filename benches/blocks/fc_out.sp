fc_out testbench: headroom and output common mode in the chain, transimpedance and cmfb loop of a copy

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/static.spice

* the chain with static choppers, every loop closed
xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en hodrel

* The transimpedance, the cmfb loop opened at its ports and the power-up from a supply ramp need a drive that the
* chain cannot take, so they run on a copy of fc_out with its own reference. Its summing nodes take the current that
* the followers and the feedback pair deliver in the chain at this corner, set in the control block as a ratio to the
* copy's bias current.
vddf vddf 0 dc {vdd} pwl(0 0 10u {vdd})
vddr vddr 0 dc {vdd} pwl(0 0 10u {vdd})
xref vddr vss ibr1 ibr2 ibr3 ibr4 ibr5 ibr6 ibr7 ibr8 ibr9 ibr10 ibr11 ibr12 vcmc iref
vmib ibr3 ibc 0

* static phase 1
vp1 p1 0 dc {vdd} pwl(0 0 10u {vdd})
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 dc {vdd} pwl(0 0 10u {vdd})

* the followers are mirrors of the reference, so their current rises with it during the supply ramp; an ideal
* source would drive the summing nodes above vdd before the sinks are on
fsp 0 spc vmib 15
fsn 0 snc vmib 15
iid spc snc 0

xfc vddf vss spc snc o1pc o1nc cmoc cmic vcmc p1 p1b p2 p2b ibc fc_out

* feedback pair R2 seen through its followers, and the filter input
rdiff o1pc o1nc 1meg
clp o1pc 0 2p
cln o1nc 0 2p

* cmfb loop closed at dc, opened at ac, cmi driven from the injection source
lcm cmoc cmic 1e12
ccm cmic inj 1
vinj inj 0 dc 0 ac 1

.control
set num_threads=1

op

* rst_n low must hold phase 1 at the rails
let top = v(vdd)
let gate_err = abs(v(xdut.xcore.p1) - top) + abs(v(xdut.xcore.p2b) - top) + abs(v(xdut.xcore.p1b)) + abs(v(xdut.xcore.p2))
if gate_err > 0.05*top
  echo "error: a chopper gate of the chain is not at its phase 1 rail"
  print v(xdut.xcore.p1) v(xdut.xcore.p1b) v(xdut.xcore.p2) v(xdut.xcore.p2b)
  quit 1
end

let o1cm_v = (v(xdut.o1p) + v(xdut.o1n))/2
set o1cm_chain = $&o1cm_v
print o1cm_v v(xdut.o1p) v(xdut.o1n) v(xdut.xcore.xcfia.dsp) v(xdut.xcore.xcfia.dsn) v(xdut.xcore.vcm) v(xdut.xcore.xcfia.xfc.hp) v(xdut.xcore.xcfia.xfc.qp) v(xdut.xcore.xcfia.xfc.bp) v(xdut.xcore.xcfia.xfc.vcn1) v(xdut.xcore.xcfia.xfc.vcn2) v(xdut.xcore.xcfia.xfc.vcp)

* headroom in the chain: vds over vdsat of every device, in mV, and the worst one by name; the switches of X2 and X3
* (mx2a to mx3h) are left out, as they work in triode with almost no vds by design
let fcout_margin_mv = 1e9
set fcout_worst = none
foreach d mnb mnp mnq mnv msp msn map man mdp mdn mcp mcn mosp mosn mct1 mct2 mnt
  let mg = 1e3*(abs(@m.xdut.xcore.xcfia.xfc.x{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcfia.xfc.x{$d}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "headroom x$d $&mg mV"
  if mg < fcout_margin_mv
    let fcout_margin_mv = mg
    set fcout_worst = x$d
  end
end
foreach d mcm1 mcm2 mcm3 mcm4
  let mg = 1e3*(abs(@m.xdut.xcore.xcfia.xfc.x{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcfia.xfc.x{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  echo "headroom x$d $&mg mV"
  if mg < fcout_margin_mv
    let fcout_margin_mv = mg
    set fcout_worst = x$d
  end
end
foreach d mpb mpv mpt
  let mg = 1e3*(abs(@m.xdut.xcore.xcfia.xfc.x{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xcfia.xfc.x{$d}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "headroom x$d $&mg mV"
  if mg < fcout_margin_mv
    let fcout_margin_mv = mg
    set fcout_worst = x$d
  end
end
foreach d mpc mlp mln mqp mqn mop mon mcd
  let mg = 1e3*(abs(@m.xdut.xcore.xcfia.xfc.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcfia.xfc.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "headroom x$d $&mg mV"
  if mg < fcout_margin_mv
    let fcout_margin_mv = mg
    set fcout_worst = x$d
  end
end
echo "headroom: worst device $fcout_worst"
print fcout_margin_mv

* current into each summing node from the followers and the feedback pair: the sink's less the split's
let isp_a = @m.xdut.xcore.xcfia.xfc.xmsp.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcore.xcfia.xfc.xmap.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcore.xcfia.xfc.xmdp.msky130_fd_pr__nfet_01v8[id]
let isn_a = @m.xdut.xcore.xcfia.xfc.xmsn.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcore.xcfia.xfc.xman.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcore.xcfia.xfc.xmdn.msky130_fd_pr__nfet_01v8[id]
let isum_ua = 1e6*(isp_a + isn_a)/2
print isum_ua
if isum_ua < 1
  echo "error: no current into the summing nodes of the chain"
  quit 1
end

* the copy at the chain's summing-node current, equal on both sides since the main loop of the chain nulls the
* difference
let ratio = (isp_a + isn_a)/2/i(vmib)
set ratio = $&ratio
alter fsp gain = $ratio
alter fsn gain = $ratio
op
let o1cm_copy_v = (v(o1pc) + v(o1nc))/2
let idd_ua = -i(vddf)*1e6
set o1cm_op = $&o1cm_copy_v
print o1cm_copy_v idd_ua v(spc) v(snc) v(cmoc) v(vcmc)
if abs(o1cm_copy_v - $o1cm_chain) > 0.01
  echo "error: the copy of fc_out does not reproduce the chain's output common mode"
  quit 1
end

tf v(o1pc,o1nc) iid
let zt_mohm = transfer_function*1e-6
print zt_mohm

save v(cmoc) v(cmic)
ac dec 20 0.01 100meg
let loop = -v(cmoc)/v(cmic)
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

* power-up of the copy and its reference from the supply ramp with the loop closed, to catch a latched output; the
* chain stays at its operating point
alter lcm = 1n
alter ccm = 1f
save v(o1pc) v(o1nc) vddf#branch
tran 1u 200u
let vp = -1
let vn = -1
let ip = -1
meas tran vp avg v(o1pc) from=190u to=200u
meas tran vn avg v(o1nc) from=190u to=200u
meas tran ip avg vddf#branch from=190u to=200u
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
