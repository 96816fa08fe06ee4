Hodrel step gain through 75 kohm and 0 ohm sources

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/drive.spice

* +100 uV through start-up, then -100 uV
vinp tpp cmi pwl(0 50u 0.7m 50u 0.7001m -50u)
vinn tpn cmi pwl(0 -50u 0.7m -50u 0.7001m 50u)

xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en hodrel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tpp) v(tpn) v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.xcore.ph)

tran 50n 1.3m 0 100n
let vin = v(tpp) - v(tpn)
let vout = v(outp) - v(outn)
wrdata step_rs75k.dat vin vout
let ph = v(xdut.xcore.ph)
wrdata clock.dat ph
let vout = v(xdut.o1p) - v(xdut.o1n)
wrdata step_o1.dat vin vout

alterparam rs=0
reset
tran 50n 1.3m 0 100n
let vin = v(tpp) - v(tpn)
let vout = v(outp) - v(outn)
wrdata step_rs0.dat vin vout
.endc

.end
