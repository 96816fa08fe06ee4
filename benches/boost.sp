Hodrel boost loop gain and input capacitance

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/drive.spice

* +100 uV through start-up, then -100 uV; the ac source serves the input admittance
vinp tpp cmi dc 0 ac 1 pwl(0 50u 0.7m 50u 0.7001m -50u)
vinn tpn cmi pwl(0 -50u 0.7m -50u 0.7001m 50u)

xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en hodrel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tpp) v(tpn) v(outp) v(outn) v(inp) i(vsensep) v(xdut.xcore.ph)

tran 50n 1.3m 0 100n
let vin = v(tpp) - v(tpn)
let vout = v(outp) - v(outn)
wrdata boost_on.dat vin vout
let ph = v(xdut.xcore.ph)
wrdata clock.dat ph

alterparam boost=0
reset
tran 50n 1.3m 0 100n
let vin = v(tpp) - v(tpn)
let vout = v(outp) - v(outn)
wrdata boost_off.dat vin vout

* input capacitance at fch with static choppers and the boost off
ac lin 3 70k 90k
let y = i(vsensep)/v(inp)
let yr = real(y)
let yi = imag(y)
wrdata cp.dat yr yi
.endc

.end
