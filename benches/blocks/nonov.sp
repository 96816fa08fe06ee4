nonov dead time and edges with chopper-gate loads

vdd vdd 0 {vdd}
vss vss 0 0
vph ph_s 0 pulse(0 {vdd} 1u 10n 10n 6.24u 12.5u)
rph ph_s ph 1k
xdut vdd vss ph p1 p1b p2 p2b nonov
c1 p1 0 300f
c2 p1b 0 300f
c3 p2 0 300f
c4 p2b 0 300f

.control
set num_threads=1
tran 0.1n 27u
let half = {vdd}/2
meas tran t2f when v(p2)=half fall=1 td=12u
meas tran t1r when v(p1)=half rise=1 td=12u
meas tran t1f when v(p1)=half fall=1 td=12u
meas tran t2r when v(p2)=half rise=1 td=12u
meas tran t10 when v(p1)=0.1*{vdd} rise=1 td=12u
meas tran t90 when v(p1)=0.9*{vdd} rise=1 td=12u

* overlap shows up as both phases above half supply at once
let both = v(p1) gt half and v(p2) gt half
meas tran overlap max both from=2u to=27u
let dead_21_ns = (t1r - t2f)*1e9
let dead_12_ns = (t2r - t1f)*1e9
let edge_ns = (t90 - t10)*1e9
let overlap_v = overlap
print dead_21_ns dead_12_ns edge_ns overlap_v
.endc

.end
