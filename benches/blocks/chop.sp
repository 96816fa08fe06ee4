chop testbench: on-resistance and crossing of the transmission gates in each phase

.param phase=1
vdd vdd 0 {vdd}
vss vss 0 0

* gates at the rails for phase 1, or for phase 2 when phase=0
vp1 p1 0 {phase*vdd}
vp1b p1b 0 {(1-phase)*vdd}
vp2 p2 0 {(1-phase)*vdd}
vp2b p2b 0 {phase*vdd}

* +-10 mV differential at 0.8 V into A, B loaded by 100 kohm to 0.8 V through ammeters
vcm cm 0 0.8
vap ap 0 0.81
van an 0 0.79
rbp bp mbp 100k
rbn bn mbn 100k
vmbp mbp cm 0
vmbn mbn cm 0

xdut vdd vss ap an bp bn p1 p1b p2 p2b chop

.control
set num_threads=1

op
let gain_1 = (v(bp) - v(bn))/(v(ap) - v(an))
let ibp_1 = i(vmbp)
let ibn_1 = i(vmbn)
let ron_ap_bp = (v(ap) - v(bp))/i(vmbp)
let ron_an_bn = (v(an) - v(bn))/i(vmbn)

alterparam phase=0
reset
op
let gain_2 = (v(bp) - v(bn))/(v(ap) - v(an))
let ibp_2 = i(vmbp)
let ibn_2 = i(vmbn)
let ron_an_bp = (v(an) - v(bp))/i(vmbp)
let ron_ap_bn = (v(ap) - v(bn))/i(vmbn)

* the phase 1 results sit in plot op1
let gain_1 = op1.gain_1
let ron_ap_bp = op1.ron_ap_bp
let ron_an_bn = op1.ron_an_bn

* each gate must carry current of the sign its phase sets
if op1.ibp_1 le 0 or op1.ibn_1 ge 0 or ibp_2 ge 0 or ibn_2 le 0
  echo "error: a chop measurement failed"
  quit 1
end

let rons = vector(4)
let rons[0] = ron_ap_bp
let rons[1] = ron_an_bn
let rons[2] = ron_an_bp
let rons[3] = ron_ap_bn
let ron_ohm = ron_ap_bp
let ron_max_ohm = vecmax(rons)
let gain_ph1 = gain_1
let gain_ph2 = gain_2
let swap_ok = 0
if gain_1 gt 0.5 and gain_2 lt -0.5
  let swap_ok = 1
end
print ron_ohm ron_max_ohm gain_ph1 gain_ph2 swap_ok
.endc

.end
