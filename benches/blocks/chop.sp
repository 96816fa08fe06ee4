chop on-resistance and crossing in both phases

.param ph1=1
vdd vdd 0 {vdd}
vss vss 0 0
vp1 p1 0 {vdd*ph1}
vp1b p1b 0 {vdd*(1-ph1)}
vp2 p2 0 {vdd*(1-ph1)}
vp2b p2b 0 {vdd*ph1}

* 1 uA pulled through each gate around 0.8 V, and a 10 mV differential input
vap ap 0 0.805
van an 0 0.795
xdut vdd vss ap an bp bn p1 p1b p2 p2b chop
ibp bp 0 1u
ibn bn 0 1u

.control
set num_threads=1
op
let ron_ohm = (v(ap) - v(bp))/1u
let sign_phase1 = (v(bp) - v(bn))/(v(ap) - v(an))
print ron_ohm sign_phase1
alterparam ph1=0
reset
op
let sign_phase2 = (v(bp) - v(bn))/(v(ap) - v(an))
print sign_phase2
.endc

.end
