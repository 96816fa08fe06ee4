* supply and controls of a block bench that runs the chain with static choppers
* every source is dc, so that a transient starts from the operating point and the chain stays there: rst_n low holds
* phase 1 and the clock stands still
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 0
vrst rst_n 0 0
vchop chop_en 0 {vdd}
vboost boost_en 0 {vdd*boost}

* thermopile pair from its common terminal, inputs shorted
vcmi tpcom 0 0.85
xtpp tpcom tpin vss thermopile rs={rs}
xtpn tpcom tnin vss thermopile rs={rs}
vsensep tpin inp 0
vsensen tnin inn 0

* filter outputs drive 2 pf each
cloadp outp 0 2p
cloadn outn 0 2p
