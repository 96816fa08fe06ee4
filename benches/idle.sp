Hodrel offset, ripple and supply current with the chain running

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/drive.spice

* zero input; the ac sources give the gain that refers the offset, with static choppers
vinp tpp cmi dc 0 ac 0.5
vinn tpn cmi dc 0 ac 0.5 180

xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en hodrel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) i(vdd) v(xdut.xcore.ph) v(xdut.xcore.p1) v(xdut.xcore.p1b) v(xdut.xcore.p2) v(xdut.xcore.p2b)

tran 50n 0.7m 0 100n
let vout = v(outp) - v(outn)
let vo1 = v(xdut.o1p) - v(xdut.o1n)
let idd = -i(vdd)
wrdata idle.dat vout vo1 idd
let ph = v(xdut.xcore.ph)
wrdata clock.dat ph

* rst_n low holds phase a, which the measurement checks
op
wrdata gates.dat v(xdut.xcore.p1) v(xdut.xcore.p1b) v(xdut.xcore.p2) v(xdut.xcore.p2b) v(xdut.xcore.ph)
ac lin 1 10 10
let gain = v(outp) - v(outn)
let gain1 = v(xdut.o1p) - v(xdut.o1n)
let gr = real(gain)
let gi = imag(gain)
let g1r = real(gain1)
let g1i = imag(gain1)
wrdata idle_gain.dat gr gi g1r g1i
.endc

.end
