* two-pole loop and op gate cases for the loops tests, writes ngspice_loop_two_pole.dat and ngspice_op_mid_scale.dat
vmid mid 0 0.9
vg1 g1 0 1.8
vg2 g2 0 0
vin in 0 dc 0 ac 1
g1 0 n1 in 0 1m
r1 n1 0 100k
c1 n1 0 1.59155n
g2 0 n2 n1 0 100u
r2 n2 0 100k
c2 n2 0 1.59155p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let p1 = v(g1)
let p1b = v(g2)
wrdata ngspice_op_mid_scale.dat p1 p1b
ac dec 20 10 100meg
let lr = real(v(n2))
let li = imag(v(n2))
wrdata ngspice_loop_two_pole.dat lr li
.endc
.end
