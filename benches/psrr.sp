Hodrel supply tone at 82 kHz referred to the input at 2 kHz

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1 tone=1 signal=0
.include $ROOT/benches/parts/drive.spice

* 20 mV peak on the supply once it is up; the 2 kHz input tone gives the gain at 2 kHz
vtone vdd_ramp vdd sin(0 {20m*tone} 82k 0.2m)
vinp tpp cmi sin(0 {25u*signal} 2k 0.2m)
vinn tpn cmi sin(0 {-25u*signal} 2k 0.2m)

xdut vdd_ramp vss inp inn outp outn clk rst_n chop_en boost_en hodrel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tpp) v(tpn) v(outp) v(outn) v(xdut.xcore.ph)

tran 50n 1.2m 0 100n
let vout = v(outp) - v(outn)
wrdata psrr_tone.dat vout
let ph = v(xdut.xcore.ph)
wrdata clock.dat ph

alterparam tone=0
alterparam signal=1
reset
tran 50n 1.2m 0 100n
let vin = v(tpp) - v(tpn)
let vout = v(outp) - v(outn)
wrdata psrr_gain.dat vin vout
.endc

.end
