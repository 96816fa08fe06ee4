Hodrel offset, ripple and supply current with the chain running

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/drive.spice

* zero input through start-up, then +200 uV for the chopped gain that refers the offset, held 1.05 ms because a
* sample with a large core offset carries a wobble that an exponential fit of a shorter plateau does not pass
vinp tpp cmi pwl(0 0 0.9m 0 0.9001m 100u)
vinn tpn cmi pwl(0 0 0.9m 0 0.9001m -100u)

xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en hodrel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tpp) v(tpn) v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) i(vdd) v(xdut.xcore.ph)

tran 50n 1.95m 0 100n
let vin = v(tpp) - v(tpn)
let vout = v(outp) - v(outn)
let vo1 = v(xdut.o1p) - v(xdut.o1n)
let idd = -i(vdd)
wrdata idle.dat vin vout vo1 idd
let ph = v(xdut.xcore.ph)
wrdata clock.dat ph
.endc

.end
