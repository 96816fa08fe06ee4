iref testbench: bias currents into the blocks of the chain, vcm and supply current at the chain's operating point

.include $ROOT/spice/cfia.spice
.include $ROOT/spice/filt.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/benches/parts/thermopile.spice

.param rs=75k boost=1
.include $ROOT/benches/parts/static.spice

* The chain of hodrel_loops with every loop closed, typed out here so that each reference output reaches its block
* through an ammeter and the reference has a supply of its own. IB4 and IB10 to IB12 join for the filter's gm1.
vmdd vdd vddr 0
xdut vddr vss ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vcm iref
vm1 ib1 b1 0
vm2 ib2 b2 0
vm3 ib3 b3 0
vm4 ib4 b4 0
vm5 ib5 b5 0
vm6 ib6 b6 0
vm7 ib7 b7 0
vm8 ib8 b8 0
vm9 ib9 b9 0
vm10 ib10 b4 0
vm11 ib11 b4 0
vm12 ib12 b4 0

xclk vdd vss clk rst_n chop_en boost_en ph bst clkgen
xnonov vdd vss ph p1 p1b p2 p2b nonov
xcfia vdd vss inp inn o1p o1n o1p o1n sp sn sp sn cmo cmo p1 p1b p2 p2b bst vcm b1 b2 b3 cfia
xfilt vdd vss o1p o1n outp outn vcm b4 b5 b6 b7 b8 b9 cm1 cm1 cm2 cm2 filt

.control
set num_threads=1
op

* rst_n low must hold phase 1 at the rails
let top = v(vdd)
let gate_err = abs(v(p1) - top) + abs(v(p2b) - top) + abs(v(p1b)) + abs(v(p2))
if gate_err > 0.05*top
  echo "error: a chopper gate of the chain is not at its phase 1 rail"
  print v(p1) v(p1b) v(p2) v(p2b)
  quit 1
end

let ib = vector(12)
let k = 0
foreach name vm1 vm2 vm3 vm4 vm5 vm6 vm7 vm8 vm9 vm10 vm11 vm12
  let ib[k] = i($name)
  let k = k + 1
end
print i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12)
print v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9)

* a reference that has not started leaves nanoamperes
if vecmin(ib) < 0.1e-6 or i(vmdd) <= 0
  echo "error: the reference did not start"
  quit 1
end

let ib_min_ua = 1e6*vecmin(ib)
let ib_max_ua = 1e6*vecmax(ib)
let vcm_v = v(vcm)
let idd_ua = 1e6*i(vmdd)

* the input of gm2 is the W4 L4 diode of every gmc cell
let diode_v = v(b5)
print ib_min_ua ib_max_ua vcm_v idd_ua diode_v
.endc

.end
