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
| CLK | input | 160 kHz clock, divided by 2 for the chopper phase; it may stop at either level, since clkgen keeps its state in static registers |
| RST_N | input | asynchronous reset, active low; every chopper holds phase 1 while it is low. Release it with CLK running no later than the reference starts (for example at half the supply during power-up): a first stage that is biased while its chopper stands still runs its output off by its core offset and needs about 1 ms to settle once chopping starts |
| CHOP_EN | input | low holds every chopper in phase 1, synchronised to CLK |
| BOOST_EN | input | low ties the boost capacitors to the centre tap of R2 |

## Results

Figures from the CI run of commit acccb04 (`.ci/run` on a clean clone with an empty HOME, 25 Dec 2026, 31.7 minutes
on 8 cores). fe_core is simulated from the extraction of its drawn layout (DRC and LVS clean, 57776 um2), and every
other cell from its schematic; signoff's own table calls the chain "the schematic" for that reason. Every block bench
runs its block in the chain, or a copy fed from its own reference at the chain's operating point. Rows with mismatch
give the range over their samples. Every figure assumes each thermopile as 75 kOhm in four sections with 0.25 pF to
VSS at each joint, and gain_loss and core_buffer_pm_rs0 also drive the inputs from 0 Ohm. A source with less
capacitance leaves the buffer loops less phase margin: with 0.4 pF in all, a 75 kOhm source leaves them 49.6 degrees
at ff_hot.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gain (V/V) | 1900 to 2060 | 1974.8 | 1941.2 | 1966.8 | met |
| gain_loss (%) | -1 to 1 | 0.029 | 0.061 | 0.061 | met |
| offset (uV) | -25 to 25 | -1.90 | -1.91 | -1.96 | met |
| offset_mismatch, 10 samples at tt (uV) | -25 to 25 | -4.6 to 8.5 | | | met |
| offset_mismatch_corners, 3 samples (uV) | -25 to 25 | | -5.1 to 4.4 | -4.4 to 2.6 | met |
| noise (nV/rtHz) | 40 | 25.9 | 27.0 | 25.7 | met (stretch 25 missed) |
| psrr (uV) | 20 | 0.23 | 0.24 | 0.23 | met |
| psrr_mismatch, 3 samples (uV) | 20 | 0.95 to 2.70 | 2.04 to 5.11 | 0.68 to 1.61 | met |
| linearity (%) | 1 | 0.044 | 0.008 | 0.042 | met |
| supply current (uA) | 400 | 266 | | | met |
| pm_buffer, thermopile models (deg) | 55 | 61.0 | 64.1 | 59.3 | met |
| pm_main (deg) | 55 | 90.0 | 90.0 | 90.0 | met |
| pm_cmfb (deg) | 55 | 72.7 | 78.5 | 66.8 | met |
| pm_filter_cm (deg) | 55 | 64.5 | 64.1 | 66.1 | met |
| boost_loop | 0.5 | 0.0028 | 0.0032 | 0.0026 | met |
| ref_start (uA) | 0.5 | 1.95 | 1.41 | 2.61 | met |
| core_buffer_pm, drawn core in the first stage, thermopile models (deg) | 55 | 61.0 | 64.1 | 59.3 | met |
| core_buffer_pm_rs0, the same from 0 Ohm sources (deg) | 55 | 67.3 | 70.9 | 58.8 | met |
| fe_window_low, fe_window_high (mV) | 50 | 100, 100 | 100, 100 | 75, 100 | met |
| fe_margin at 0.85 V (mV) | 30 | 57.3 | 37.7 | 76.5 | met |
| fcout_headroom (mV) | 50 | 102.1 | 85.9 | 64.2 | met |
| fcout_restart (V) | 0.75 to 0.85 | | 0.754 | | met |
| fb_transfer (%) | -0.5 to 0.5 | -0.14 | -0.11 | -0.12 | met |
| fb_end_charge (fF) | -30 to 30 | 9.2 | -0.4 | 14.5 | met |
| fb_end_pm, fb_boost_pm (deg) | 55 | 76.1, 87.4 | 86.1, 89.9 | 67.8, 78.0 | met |
| cm_parasitic | 0.5 | 0.37 | 0.45 | 0.46 | met |
| main_loop_dc (dB) | 46 | 80.7 | 80.1 | 66.9 | met |
| filter_gain (V/V) | 3.96 to 4.04 | 3.995 | 3.995 | 3.993 | met |
| core_offset, 10 samples, 3 sigma about the mean (mV) | 2.5 | 1.27 | | | met |
| clkgen_hold, chain_clock (wrong edges) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| logic_bench, logic_reset, flow_route | 0 | 0, 0, 0 | | | met |
| flow_slack (ns), flow_derate (%) | 0, 5 | 0.204, 5 | | | met |

The noise figure is an estimate from a .noise run with static choppers times the chopper folding factor, since ngspice
has no periodic noise analysis. It is read at the first-stage output (O1P, O1N), so the filter's own noise is not in it.
The real-number model and its row model_gain are not built yet, and they stand in signoff/pending with the project's
other open items. doc/records/ci-times.txt holds the time of every bench run in that CI run (225 CPU-minutes of bench
runs).

## Logic

clkgen (verilog/clkgen.sv) divides CLK by 2 into the chopper phase PH and brings CHOP_EN and BOOST_EN into the
clock domain through two flip-flops each. Every register is a static flip-flop on the rising edge of CLK, cleared
by RST_N low without a clock.

| Register | After reset | At each rising edge of CLK |
|---|---|---|
| chop_sync[0] | 0 | CHOP_EN |
| chop_sync[1] | 0 | chop_sync[0] |
| boost_sync[0] | 0 | BOOST_EN |
| boost_sync[1] (BST) | 0 | boost_sync[0] |
| PH | 0 (phase 1) | chop_sync[1] and not PH |

BST follows BOOST_EN at the second rising edge. PH starts toggling at the third rising edge after CHOP_EN rises, and
it is low from the third rising edge after CHOP_EN falls.

The logic bench (scripts/logic.sh) compiles the source with Icarus (`iverilog -g2012`) and compares it with a cycle
model (verilog/tb/clkgen_ref.sv) every 250 ns over 20000 clock periods, with random enables, resets and clock stops
of up to 40 periods from a fixed seed. Its reset test starts with every input unknown and counts unknown outputs
after reset, also with the enables unknown while RST_N is low. The flow bench (flow/run.sh) takes clkgen through the
stock OpenROAD flow on sky130hd in a 60 um by 60 um die, timed at the ss_n40C_1v60 and ff_100C_1v95 Liberty corners
with the 5 % derate of flow/clkgen.sdc. It reads the worst setup and hold slack over both corners from the routed
design with its extracted parasitics, and the derate from the worst register-to-register arrivals with and without
it.

In the chain, spice/clkgen.spice runs the same source in ngspice's d_cosim. `make netlist` verilates it into
build/clkgen/clkgen.so (Icarus serves only one analysis per ngspice process). The inputs pass adc_bridge thresholds
at VDD/2 +- 10 mV, and the kit's buf_2 cells drive PH and BST as transistors. `set xtrtol=7` in the configuration
keeps ngspice's trtol at 7, which it would otherwise lower to 1 for a circuit with XSPICE devices, at about twice
the cost of a chain transient.

Runs of 25 Dec 2026 at commit b365bec with `signoff sim signoff/hodrel.toml BENCH`, with `--corner C` for the
analog benches (fe_core from its extraction):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| logic_bench (failures) | 0 | 0 | | |
| logic_reset (unknown outputs) | 0 | 0 | | |
| flow_route (violations) | 0 | 0 | | |
| flow_slack (ns) | 0 | 0.204 | | |
| flow_derate (%) | 5 | 5.00 | | |
| clkgen_hold (wrong PH edges) | 0 | 0 | 0 | 0 |
| chain_clock (wrong half-periods) | 0 | 0 | 0 | 0 |

The slack is the hold slack at the fast corner, and the worst setup slack is 4998.3 ns at the slow corner. The flow
synthesises clkgen into five dfrtp_1 and one nor2b_4 (139 um2). The same step runs gave chain gains of 1993.4, 1971.3
and 1964.5 at tt, ss_cold and ff_hot.

## Running

The project needs xschem, ngspice 45, Python 3 with numpy, scipy and pytest, Icarus Verilog 13, Verilator and g++
for clkgen, Yosys and OpenROAD with the stock flow in $FLOW_HOME, and the sign-off command `signoff`,
which judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is
signed off. The Python packages are pinned in requirements.txt, and `make chain` and `make test` install them before
they run. Each of them stops with the name of any tool that it needs and does not find.

The main job builds the netlists and runs the nominal chain at the typical corner, printing the gain, the gain loss,
the offset, the supply current and the noise. It says before each run what it simulates and about how long that
takes (about 12 CPU-minutes in all). The mismatch runs are left to CI and to their own make targets.

    make chain

The chain simulates fe_core from its drawn layout: `make layout` writes the GDS into build/layout, `make extracted`
extracts it through `signoff extract` and merges each transistor's fingers into one device for the chain benches, and
`make layout-png` redraws doc/fe_core-layout.png.

The measurement tests:

    make test

`.ci/run` installs what it needs, builds, runs the tests and `signoff run` on each configuration in signoff/
(hodrel, the whole chain, and fe_core, the drawn core with its DRC, LVS and buffer loops), and prints the wall time
of every bench run and the open items. `make crossings`, `make loop-crossings` (both buffer loops of the drawn core
at ff, 1.71 V, 85 C and tt, 1.89 V, 85 C, from both sources), `make mismatch`, `make idle-draw` (idle on ten mismatch
samples at tt and ss_cold from a seed that CI does not use) and `make -j3 review` run the longer records that CI
leaves out and write them to doc/records.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells: iref, nonov, chop, fe_core, fb_gm, fc_out, gmc, fcm (gmc, fcm and fc_out are typed out by the scripts in xschem/gen, run by `make schematics`) |
| layout/ | the Magic script that draws fe_core from the kit's device generators, the script of its picture, and the finger merge of its extraction |
| verilog/ | clkgen in SystemVerilog, its d_cosim wrapper, and its testbenches with the cycle model (verilog/tb) |
| flow/ | the stock flow's configuration, the SDC and the scripts of the flow bench |
| spice/ | hand-written levels: clkgen, cfia, filt, hodrel |
| benches/ | chain benches, block benches (benches/blocks) and shared bench parts |
| hodrel_meas/ | measurements run after the chain benches |
| tests/ | tests of the measurements and of the finger merge, and the planted faults (tests/faults) |
| signoff/ | sign-off configuration, the specification's limits and the open items |
| records/ | configurations of the runs kept out of CI (mismatch of R2 against R1, review runs) |
| scripts/ | the logic bench and the bench time report of CI |
| doc/ | design review, design notes, recorded runs (doc/records) and the layout picture |
