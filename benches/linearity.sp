Hodrel gain nonlinearity from five dc levels

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/drive.spice

* -200 uV through start-up, then -100, 0, +100 and +200 uV
vinp tpp cmi pwl(0 -100u 0.9m -100u 0.9001m -50u 1.5m -50u 1.5001m 0 2.1m 0 2.1001m 50u 2.7m 50u 2.7001m 100u)
vinn tpn cmi pwl(0 100u 0.9m 100u 0.9001m 50u 1.5m 50u 1.5001m 0 2.1m 0 2.1001m -50u 2.7m -50u 2.7001m -100u)

xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en hodrel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tpp) v(tpn) v(outp) v(outn) v(xdut.xcore.ph)

tran 50n 3.3m 0 100n
let vin = v(tpp) - v(tpn)
let vout = v(outp) - v(outn)
wrdata linearity.dat vin vout
let ph = v(xdut.xcore.ph)
wrdata clock.dat ph
.endc

.end
