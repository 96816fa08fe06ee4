* wrdata format cases (ngspice 45, wr_singlescale and wr_vecnames)
V1 in 0 PULSE(0 1 1u 1n 1n 5u 10u) AC 1 DC 1.8
R1 in out 1k
C1 out 0 1n
R2 out 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let g1 = v(in)
let g2 = v(out)
wrdata ngspice_op_gates.dat g1 g2
tran 0.2u 4u
let vin = v(in)
let vout = v(in)-v(out)
wrdata ngspice_tran.dat vin vout
ac dec 3 1k 1meg
wrdata ngspice_ac_complex.dat v(out)
let lr = real(v(out))
let li = imag(v(out))
wrdata ngspice_ac_split.dat lr li
.endc
.end
