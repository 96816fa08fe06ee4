* supply, clock and controls of a chain bench
* dc values serve .op, .ac and .noise: supply up, rst_n low so every chopper holds phase a
* transient values ramp the supply with rst_n following it, so the reset is released at half the supply and the
* synchronised enable starts the chopper at 18 us, before or within a few microseconds of the first stage's bias.
* A first stage that is biased while its chopper stands still moves its output by its core offset times the time
* it waits, and a chain with a large core offset then takes a millisecond to settle (design notes).
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vss vss 0 0
vclk clk_s 0 dc 0 pulse(0 {vdd} 5.5u 10n 10n 3.115u 6.25u)
rclk clk_s clk 1k
vrst rst_s 0 dc 0 pwl(0 0 10u {vdd})
rrst rst_s rst_n 1k
vchop chop_s 0 dc {vdd} pwl(0 0 10u {vdd})
rchop chop_s chop_en 1k
vboost boost_s 0 dc {vdd*boost} pwl(0 0 10u {vdd*boost})
rboost boost_s boost_en 1k

* thermopile pair from the common terminal at vcmi, which ramps with the supply so that the inputs never
* forward-bias the input switches' junctions while vdd is still low
vcmi cmi 0 dc 0.85 pwl(0 0 10u 0.85)
xtpp tpp tpin vss thermopile rs={rs}
xtpn tpn tnin vss thermopile rs={rs}
vsensep tpin inp 0
vsensen tnin inn 0

* filter outputs drive 2 pf each
cloadp outp 0 2p
cloadn outn 0 2p
