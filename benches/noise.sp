Hodrel input noise of the first stage with static choppers

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/hodrel.spice
.include $ROOT/benches/parts/thermopile.spice

* inputs shorted to the common terminal
.param rs=0 boost=1
.include $ROOT/benches/parts/drive.spice
vnoise tpp cmi dc 0 ac 1
vinn tpn cmi 0

xdut vdd vss inp inn outp outn clk rst_n chop_en boost_en hodrel

* klu gives wrong .noise results
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
wrdata gates.dat v(xdut.xcore.p1) v(xdut.xcore.p1b) v(xdut.xcore.p2) v(xdut.xcore.p2b) v(xdut.xcore.ph)

noise v(xdut.o1p, xdut.o1n) vnoise dec 40 1k 1meg 1
setplot noise1
let inoise = inoise_spectrum
wrdata noise.dat inoise

* device contributions over 4 kHz around fch, which the measurement turns into densities
noise v(xdut.o1p, xdut.o1n) vnoise lin 5 78k 82k 1
setplot noise4
print all > noise_devices.txt
.endc

.end
