Hodrel supply tone at 82 kHz referred to the input at 2 kHz

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/drive.spice

* 20 mV peak on the supply from 0.1 ms; the ac sources give the gain at 2 kHz with static choppers
vtone vdd_ramp vdd sin(0 20m 82k 0.1m)
vinp tpp servop dc 0 ac 0.5
vinn tpn servon dc 0 ac 0.5 180

* a mismatched core offset takes the static stage to a rail, so a servo of gain 500 nulls the first-stage output
* in the .op; its low-pass of about 1e-12 Hz keeps it out of the transient and the .ac
eservo servoin 0 xdut.o1p xdut.o1n 1
rservo servoin servo 1g
cservo servo 0 1k
eservop servop cmi servo 0 -250
eservon servon cmi servo 0 250

xdut vdd_ramp vss inp inn outp outn clk rst_n chop_en boost_en hodrel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.xcore.ph) v(xdut.xcore.p1) v(xdut.xcore.p1b) v(xdut.xcore.p2) v(xdut.xcore.p2b)

tran 50n 1.1m 0 100n
let vout = v(outp) - v(outn)
wrdata psrr_tone.dat vout
let ph = v(xdut.xcore.ph)
wrdata clock.dat ph

* rst_n low holds phase a, which the measurement checks
op
wrdata gates.dat v(xdut.xcore.p1) v(xdut.xcore.p1b) v(xdut.xcore.p2) v(xdut.xcore.p2b) v(xdut.xcore.ph)
let vo1 = v(xdut.o1p) - v(xdut.o1n)
wrdata psrr_op.dat vo1
ac lin 1 2k 2k
let gain = v(outp) - v(outn)
let gr = real(gain)
let gi = imag(gain)
wrdata psrr_gain.dat gr gi
.endc

.end
