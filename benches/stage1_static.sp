Hodrel first-stage offset with static choppers

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/drive.spice

* a servo of gain 500 drives the inputs until the first-stage output is zero, since the static stage's gain of
* 500 would take a millivolt of core offset to a rail
einp tpp cmi xdut.o1n xdut.o1p 250
einn tpn cmi xdut.o1p xdut.o1n 250

xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en hodrel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rst_n low holds phase a, which the measurement checks
op
wrdata gates.dat v(xdut.xcore.p1) v(xdut.xcore.p1b) v(xdut.xcore.p2) v(xdut.xcore.p2b) v(xdut.xcore.ph)
let vin = v(tpp) - v(tpn)
let vo1 = v(xdut.o1p) - v(xdut.o1n)
wrdata static_op.dat vin vo1
.endc

.end
