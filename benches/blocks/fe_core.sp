fe_core headroom and buffer loop gain in the chain with static choppers

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/drive.spice

* 10 uV differential input through the thermopiles
vinp tpp cmi 5u
vinn tpn cmi -5u

* the chain biases the core from iref and holds its summing nodes, taps and gates; the buffer loops are broken by
* a series voltage probe and a shunt current probe, both zero at dc
xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en
+ sp sn fbp fbn o1p o1n o1p o1n cmo cmo cm1 cm1 cm2 cm2 pgp pgp pgn pgn cgp cgp cgn cgn hodrel_loops
vbufp sp fbp dc 0 ac 0
vbufn sn fbn dc 0 ac 0
ibufp 0 sp dc 0 ac 0
ibufn 0 sn dc 0 ac 0

.control
set num_threads=1

* rst_n low holds every chopper in phase a
op
* a failed operating point silently becomes a transient one from the sources' values at time zero
if v(vdd) lt 1.6
  echo "error: no operating point with the supply up"
  quit 1
end
let rail = 0.05*v(vdd)
foreach gate p1 p1b p2 p2b
  let level = v(xdut.$gate)
  let off = (abs(level) + abs(level - v(vdd)) - abs(abs(level) - abs(level - v(vdd))))/2
  if off gt rail
    echo "error: chopper gate $gate is not at a rail"
    print level
    quit 1
  end
end
let ib_ua = 1e6*@m.xdut.xcfia.xfe.xmnb.msky130_fd_pr__nfet_01v8[id]
let dp_v = v(xdut.xcfia.dsp)
let dn_v = v(xdut.xcfia.dsn)
let tc_v = v(xdut.xcfia.tc)
let vcm_v = v(xdut.vcm)
print ib_ua dp_v dn_v tc_v vcm_v

* devices and their kinds
set pdev = ( mt1 mt2 mft )
set plvt = ( ma1 mb1 ma2 mb2 mc1a mc1b mc2a mc2b mf1 mf2 mcd1 mcd2 )
set ndev = ( ml1a ml1b ml2a ml2b mnc1 mnc2 )
foreach d $pdev
  save @m.xdut.xcfia.xfe.x{$d}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcfia.xfe.x{$d}.msky130_fd_pr__pfet_01v8[vdsat]
end
foreach d $plvt
  save @m.xdut.xcfia.xfe.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcfia.xfe.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
foreach d $ndev
  save @m.xdut.xcfia.xfe.x{$d}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcfia.xfe.x{$d}.msky130_fd_pr__nfet_01v8[vdsat]
end
save v(sp) v(sn) v(inp) v(inn) v(cmi) i(vbufp) i(vbufn)

dc vcmi 0.75 0.95 0.025

* margin of each device over its vdsat, in mV, and the worst at each input common mode
let worst = 1e9 + 0*v(cmi)
foreach d $pdev
  let m_$d = 1e3*(abs(@m.xdut.xcfia.xfe.x{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcfia.xfe.x{$d}.msky130_fd_pr__pfet_01v8[vdsat]))
end
foreach d $plvt
  let m_$d = 1e3*(abs(@m.xdut.xcfia.xfe.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcfia.xfe.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
end
foreach d $ndev
  let m_$d = 1e3*(abs(@m.xdut.xcfia.xfe.x{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcfia.xfe.x{$d}.msky130_fd_pr__nfet_01v8[vdsat]))
end
foreach d $pdev $plvt $ndev
  let worst = (worst + m_$d - abs(worst - m_$d))/2
end
let track = abs((v(sp) - v(sn))/(v(inp) - v(inn)) - 1)

* the window: the run of sweep points around 0.85 V where every device keeps a margin over vdsat; the sweep
* takes 25 mV steps and stops 100 mV either side, since every point is a whole operating point of the chain
let points = length(worst)
let centre = 4
if worst[centre] le 0
  echo "error: a device is out of saturation at vcmi = 0.85 V"
  print worst[centre]
  quit 1
end
let low = centre
while low gt 0
  if worst[low - 1] le 0
    break
  end
  let low = low - 1
end
let high = centre
while high lt points - 1
  if worst[high + 1] le 0
    break
  end
  let high = high + 1
end
let vcmi_low_v = v(cmi)[low]
let vcmi_high_v = v(cmi)[high]
let window_low_mv = 1e3*(0.85 - vcmi_low_v)
let window_high_mv = 1e3*(vcmi_high_v - 0.85)
let margin_085_mv = worst[centre]
let margin_080_mv = worst[centre - 2]
let margin_090_mv = worst[centre + 2]
print vcmi_low_v vcmi_high_v window_low_mv window_high_mv margin_085_mv margin_080_mv margin_090_mv

* margin just outside the window, and the buffers' tracking error inside it
let outside_low = low
if low gt 0
  let outside_low = low - 1
end
let outside_high = high
if high lt points - 1
  let outside_high = high + 1
end
let edge_low_margin_mv = worst[outside_low]
let edge_high_margin_mv = worst[outside_high]
let track_low_pct = 100*track[low]
let track_085_pct = 100*track[centre]
let track_high_pct = 100*track[high]
print edge_low_margin_mv edge_high_margin_mv track_low_pct track_085_pct track_high_pct

* every device's margin at 0.80, 0.85 and 0.90 V
foreach d $pdev $plvt $ndev
  let at080 = m_{$d}[centre - 2]
  let at085 = m_{$d}[centre]
  let at090 = m_{$d}[centre + 2]
  echo "margin x$d $&at080 $&at085 $&at090 mV at 0.80 0.85 0.90 V"
end

* differential loop gain of both buffers at vcmi = 0.85 V, T = (vx - ix)/(1 - vx + ix)
op
alter @vbufp[acmag] = 1
alter @vbufn[acmag] = 1
alter @vbufn[acphase] = 180
ac dec 20 10 1g
let vx = (v(sp) - v(sn))/2
set pv = $curplot
alter @vbufp[acmag] = 0
alter @vbufn[acmag] = 0
alter @ibufp[acmag] = 1
alter @ibufn[acmag] = 1
alter @ibufn[acphase] = 180
ac dec 20 10 1g
let ix = (i(vbufp) - i(vbufn))/2
let loop = ({$pv}.vx - ix)/(1 - {$pv}.vx + ix)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
if loop_db[0] le 0
  echo "error: the differential buffer loop gain is below unity at 10 Hz"
  quit 1
end
meas ac buf_ugf_hz when loop_db=0 fall=1
meas ac buf_fch_db find loop_db at=80e3
meas ac buf_ugf_deg find loop_deg at=buf_ugf_hz
let buf_dc_db = loop_db[0]
let buf_ugf_mhz = buf_ugf_hz/1e6
print buf_dc_db buf_fch_db buf_ugf_mhz
.endc

.end
