fe_core headroom and buffer loop gain with static choppers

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

* buffer loops closed, 10 uV differential input
vdiff inp cmi 5u
vdiff2 cmi inn 5u

* buffer loops broken by a series voltage probe and a shunt current probe, both zero at dc
vbufp sp fbp dc 0 ac 0
vbufn sn fbn dc 0 ac 0
ibufp 0 sp dc 0 ac 0
ibufn 0 sn dc 0 ac 0
xdut vdd vss inp inn p1 p1b p2 p2b fbp fbn sp sn dp dn tc tc tc bst ib fe_core

.control
set num_threads=1
let devices = 0
save v(sp) v(sn) v(inp) v(cmi) i(vbufp) i(vbufn)
+ @m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmt2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmt2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmft.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmft.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xma1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xma1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmb1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xma2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xma2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmb2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmb2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmc1a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmc1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmc1b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmc1b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmc2a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmc2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmc2b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmc2b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xml1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xml1a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xml1b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xml1b.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xml2a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xml2a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xml2b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xml2b.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmf1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmf1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmf2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmf2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmcd1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmcd1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmcd2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmcd2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmnc2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmnc2.msky130_fd_pr__nfet_01v8[vdsat]

dc vcmi 0.6 1.0 0.01

* margin of each device over its vdsat, in mV
let m_mt1 = 1e3*(abs(@m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vdsat]))
let m_mt2 = 1e3*(abs(@m.xdut.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmt2.msky130_fd_pr__pfet_01v8[vdsat]))
let m_mft = 1e3*(abs(@m.xdut.xmft.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmft.msky130_fd_pr__pfet_01v8[vdsat]))
let m_ma1 = 1e3*(abs(@m.xdut.xma1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xma1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mb1 = 1e3*(abs(@m.xdut.xmb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_ma2 = 1e3*(abs(@m.xdut.xma2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xma2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mb2 = 1e3*(abs(@m.xdut.xmb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmb2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mc1a = 1e3*(abs(@m.xdut.xmc1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mc1b = 1e3*(abs(@m.xdut.xmc1b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc1b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mc2a = 1e3*(abs(@m.xdut.xmc2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mc2b = 1e3*(abs(@m.xdut.xmc2b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc2b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_ml1a = 1e3*(abs(@m.xdut.xml1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xml1a.msky130_fd_pr__nfet_01v8[vdsat]))
let m_ml1b = 1e3*(abs(@m.xdut.xml1b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xml1b.msky130_fd_pr__nfet_01v8[vdsat]))
let m_ml2a = 1e3*(abs(@m.xdut.xml2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xml2a.msky130_fd_pr__nfet_01v8[vdsat]))
let m_ml2b = 1e3*(abs(@m.xdut.xml2b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xml2b.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mf1 = 1e3*(abs(@m.xdut.xmf1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmf1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mf2 = 1e3*(abs(@m.xdut.xmf2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmf2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mcd1 = 1e3*(abs(@m.xdut.xmcd1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmcd1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mcd2 = 1e3*(abs(@m.xdut.xmcd2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmcd2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_mnc1 = 1e3*(abs(@m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mnc2 = 1e3*(abs(@m.xdut.xmnc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnc2.msky130_fd_pr__nfet_01v8[vdsat]))

* worst device at each input common mode, and the buffer's tracking error
let worst = m_mt1
foreach name m_mt2 m_mft m_ma1 m_mb1 m_ma2 m_mb2 m_mc1a m_mc1b m_mc2a m_mc2b m_ml1a m_ml1b m_ml2a m_ml2b m_mf1 m_mf2 m_mcd1 m_mcd2 m_mnc1 m_mnc2
  let worst = (worst + $name - abs(worst - $name))/2
end
let track = abs((v(sp) - v(sn))/(v(inp) - v(cmi))/2 - 1)

* the window: the run of sweep points around 0.85 V where every device keeps a margin over vdsat
let points = length(worst)
let centre = 25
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
print vcmi_low_v vcmi_high_v window_low_mv window_high_mv margin_085_mv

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

* every device's margin at 0.85 V
let mt1_mv = m_mt1[centre]
let mt2_mv = m_mt2[centre]
let mft_mv = m_mft[centre]
let ma1_mv = m_ma1[centre]
let mb1_mv = m_mb1[centre]
let ma2_mv = m_ma2[centre]
let mb2_mv = m_mb2[centre]
let mc1a_mv = m_mc1a[centre]
let mc1b_mv = m_mc1b[centre]
let mc2a_mv = m_mc2a[centre]
let mc2b_mv = m_mc2b[centre]
let ml1a_mv = m_ml1a[centre]
let ml1b_mv = m_ml1b[centre]
let ml2a_mv = m_ml2a[centre]
let ml2b_mv = m_ml2b[centre]
let mf1_mv = m_mf1[centre]
let mf2_mv = m_mf2[centre]
let mcd1_mv = m_mcd1[centre]
let mcd2_mv = m_mcd2[centre]
let mnc1_mv = m_mnc1[centre]
let mnc2_mv = m_mnc2[centre]
print mt1_mv mt2_mv mft_mv ma1_mv mb1_mv ma2_mv mb2_mv mc1a_mv mc1b_mv mc2a_mv mc2b_mv ml1a_mv ml1b_mv ml2a_mv ml2b_mv mf1_mv mf2_mv
print mcd1_mv mcd2_mv mnc1_mv mnc2_mv
* differential loop gain of both buffers at vcmi = 0.85 V, T = (vx - ix)/(1 - vx + ix), summing nodes held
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
