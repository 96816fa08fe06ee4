* hodrel: chopper-stabilized thermopile front end

* every loop of the chain as a port pair, for the loop benches
.subckt hodrel_loops VDD VSS INP INN OUTP OUTN CLK RST_N CHOP_EN BOOST_EN
+ SP SN FBP FBN O1P O1N FBIP FBIN CMO CMI CMO1 CMI1 CMO2 CMI2
+ OAP PGP OAN PGN PCP CGP PCN CGN

* bias and common mode; four outputs join on IB4 for the filter's gm1
xiref VDD VSS IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB4 IB4 IB4 VCM iref

* clock phases
xclk VDD VSS CLK RST_N CHOP_EN BOOST_EN PH BST clkgen
xnonov VDD VSS PH P1 P1B P2 P2B nonov

* first stage
xcfia VDD VSS INP INN O1P O1N FBIP FBIN SP SN FBP FBN CMO CMI P1 P1B P2 P2B BST VCM IB1 IB2 IB3
+ OAP PGP OAN PGN PCP CGP PCN CGN cfia_loops

* ripple filter at the first-stage common mode
xfilt VDD VSS O1P O1N OUTP OUTN VCM IB4 IB5 IB6 IB7 IB8 IB9 CMO1 CMI1 CMO2 CMI2 filt

.ends hodrel_loops

.subckt hodrel VDD VSS INP INN OUTP OUTN CLK RST_N CHOP_EN BOOST_EN
xcore VDD VSS INP INN OUTP OUTN CLK RST_N CHOP_EN BOOST_EN
+ SP SN SP SN O1P O1N O1P O1N CM CM CM1 CM1 CM2 CM2
+ PGP PGP PGN PGN CGP CGP CGN CGN hodrel_loops
.ends hodrel
