filt testbench: biquad response, output common mode, both common-mode loops

.include $ROOT/spice/filt.spice

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.8
iib1 0 ib1 8u
iib2 0 ib2 2u
iib3 0 ib3 2u
iib4 0 ib4 2u
iib5 0 ib5 2u
iib6 0 ib6 2u

* differential input around VCM
vdm vdm 0 dc 0 ac 0
eip inp vcm vdm 0 0.5
ein inn vcm vdm 0 -0.5

* each loop closed through a zero-volt probe: voltage and current injection give its loop gain
vpr1 cmo1 cmi1 dc 0 ac 0
ipr1 0 cmo1 dc 0 ac 0
vpr2 cmo2 cmi2 dc 0 ac 0
ipr2 0 cmo2 dc 0 ac 0

xf vdd vss inp inn outp outn vcm ib1 ib2 ib3 ib4 ib5 ib6 cmo1 cmi1 cmo2 cmi2 filt
cl1 outp 0 2p
cl2 outn 0 2p

.control
set num_threads=1
save v(outp) v(outn) v(xf.n1p) v(xf.n1n) i(vdd) v(cmo1) v(cmo2) i(vpr1) i(vpr2)

op
let outcm_v = (v(outp) + v(outn))/2
let n1cm_v = (v(xf.n1p) + v(xf.n1n))/2
let idd_ua = -i(vdd)*1e6
let vos = v(outp) - v(outn)
set pop = $curplot

dc vdm -0.01 0.01 0.01
let gdc = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0])/0.02
set pdc = $curplot
dc vdm -0.1 0.1 0.1
let gfs = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0])/0.2
set pfs = $curplot

* signal path
alter @vdm[acmag] = 1
ac dec 40 100 1meg
let h = v(outp) - v(outn)
let hdb = db(h)
let lv = hdb[0] - 3
meas ac f3 when hdb = $&lv
meas ac h80 find hdb at = 80k
let att = hdb[0] - h80
set pac = $curplot
alter @vdm[acmag] = 0

* common-mode loop gain T = (vx1 - i2)/(1 - vx1 + i2), voltage then current injection
alter @vpr1[acmag] = 1
ac dec 40 10 100meg
let vx = v(cmo1)
set pv1 = $curplot
alter @vpr1[acmag] = 0
alter @ipr1[acmag] = 1
ac dec 40 10 100meg
let t1 = ({$pv1}.vx - i(vpr1))/(1 - {$pv1}.vx + i(vpr1))
set pt1 = $curplot
alter @ipr1[acmag] = 0

alter @vpr2[acmag] = 1
ac dec 40 10 100meg
let vx = v(cmo2)
set pv2 = $curplot
alter @vpr2[acmag] = 0
alter @ipr2[acmag] = 1
ac dec 40 10 100meg
let t2 = ({$pv2}.vx - i(vpr2))/(1 - {$pv2}.vx + i(vpr2))
set pt2 = $curplot

* phase margin at the first unity crossing
let pm = vector(2)
let fu = vector(2)
let pm[0] = -999
let pm[1] = -999
let j = 0
while j < 2
  if j = 0
    let tt = {$pt1}.t1
  else
    let tt = {$pt2}.t2
  end
  let tm = mag(tt)
  let tp = 180/pi*cph(tt)
  let fr = real({$pt1}.frequency)
  let k = 0
  while k < length(tm) - 1
    if tm[k] >= 1 and tm[k+1] < 1
      let x = (tm[k] - 1)/(tm[k] - tm[k+1])
      let pm[j] = 180 + tp[k] + x*(tp[k+1] - tp[k])
      let fu[j] = fr[k] + x*(fr[k+1] - fr[k])
      let k = length(tm)
    end
    let k = k + 1
  end
  let j = j + 1
end

let outcm_v = {$pop}.outcm_v
let n1cm_v = {$pop}.n1cm_v
let idd_ua = {$pop}.idd_ua
let gain_dc = {$pdc}.gdc
* inputs at VCM: output offset referred to the input through the DC gain
let filt_offset_mv = 1e3*{$pop}.vos/gain_dc
let gain_fs = {$pfs}.gfs
let f0_khz = {$pac}.f3/1e3
let att_80k_db = {$pac}.att
let fcm1_pm_deg = pm[0]
let fcm2_pm_deg = pm[1]
let fcm1_ugf_khz = fu[0]/1e3
let fcm2_ugf_khz = fu[1]/1e3
if pm[0] < -900 or pm[1] < -900 or f0_khz <= 0
  echo "error: a filt measurement failed"
  quit 1
end
print outcm_v n1cm_v gain_dc filt_offset_mv gain_fs f0_khz att_80k_db idd_ua fcm1_pm_deg fcm2_pm_deg fcm1_ugf_khz fcm2_ugf_khz
.endc

.end
