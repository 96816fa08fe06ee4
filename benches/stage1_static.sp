Hodrel first-stage offset with static choppers

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/drive.spice

* inputs at zero through 75 kohm; the ac sources give the static gain that refers the offset
vinp tpp cmi dc 0 ac 0.5
vinn tpn cmi dc 0 ac 0.5 180

xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en hodrel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rst_n low holds phase a, which the measurement checks
op
wrdata gates.dat v(xdut.xcore.p1) v(xdut.xcore.p1b) v(xdut.xcore.p2) v(xdut.xcore.p2b) v(xdut.xcore.ph)
let vo1 = v(xdut.o1p) - v(xdut.o1n)
wrdata static_op.dat vo1

ac lin 1 10 10
let gain1 = v(xdut.o1p) - v(xdut.o1n)
let g1r = real(gain1)
let g1i = imag(gain1)
wrdata static_gain.dat g1r g1i
.endc

.end
