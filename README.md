# Hodrel

Hodrel is a chopper-stabilized instrumentation front end on SKY130 for the thermopile pair of a calorimetric gas-flow
sensor. It amplifies the differential thermopile voltage (DC to 10 Hz, two 75 kOhm sources) by 2000 with an untrimmed
offset of tens of microvolts, and it is delivered as IP to be placed on the sensor die. The first stage is a
current-feedback instrumentation amplifier chopped at 80 kHz, whose gain is set by R2/R1 = 500. Input-impedance
boosting cancels most of the charge that the input chopper draws from the sources. A gm-C biquad at 8 kHz adds a gain
of 4 and removes the chopper ripple.

```
CLK RST_N CHOP_EN BOOST_EN --> clkgen --PH--> nonov --> phases of X1 X2 X3 X4        iref --> IB1..IB12, VCM

       +------------- fe_core --------------+      +--------------- fc_out ----------------+
INP -->| X1 -> B1 -> M1 -+- R1 -+- M2 <- B2 |-DP-->| summing nodes, 1:4 split, X2, cascodes |
INN -->|      Cb (boost) | 2*I0 |           |-DN-->| X3 loads, class-A stage with Cc, CMFB  |--> O1P/O1N --> filt --> OUTP/OUTN
       +-----^-----------+------+-----------+      +-------------------^--------------------+          (gm-C, 8 kHz, x4)
             | taps TP TN TC                                           | DP DN                          |
             +--------------------- fb_gm: followers across R2 <-- X4 <---------------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| INP, INN | input | thermopile terminals; their common terminal is held at 0.85 V outside the IP |
| OUTP, OUTN | output | filter output at a common mode of 0.8 V, loads of 2 pF and no DC path |
| CLK | input | 160 kHz clock, divided by 2 for the chopper phase; it must run while RST_N is high, because the divider keeps its state in dynamic latches |
| RST_N | input | asynchronous reset, active low; every chopper holds phase 1 while it is low |
| CHOP_EN | input | low holds every chopper in phase 1, synchronised to CLK |
| BOOST_EN | input | low ties the boost capacitors to the centre tap of R2 |

## Results

RESULTS_TABLE

Every figure above comes from the schematic (no cell is drawn yet). The noise figure is an estimate from a .noise run
with static choppers times the chopper folding factor, since ngspice has no periodic noise analysis. Rows that are
not met, and parts that are not built yet, are listed in signoff/pending with their figures and reasons.

## Running

The project needs xschem, ngspice 45, Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`,
which judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is
signed off.

The main job builds the netlists and runs the chain at the typical corner, printing the gain, the gain loss, the
offset, the noise and the supply current:

    make chain

The measurement tests:

    make test

`.ci/run` installs what it needs, builds, runs the tests and `signoff run` on each configuration in signoff/, and
prints the open items. `make crossings` and `make mismatch` run the longer records that CI leaves out and write them
to doc/records.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells: iref, nonov, chop, fe_core, fb_gm, fc_out, gmc, fcm (gmc and fcm are typed out by the scripts in xschem/gen, run by `make schematics`) |
| spice/ | hand-written levels: clkgen, cfia, filt, hodrel |
| benches/ | chain benches, block benches (benches/blocks) and shared bench parts |
| hodrel_meas/ | measurements run after the chain benches |
| tests/ | tests of the measurements and the planted circuit fault |
| signoff/ | sign-off configuration, the specification's limits and the open items |
| doc/ | design review, design notes and recorded runs |
