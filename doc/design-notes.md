# Design notes

Each entry is a failure met while the first circuit was built, with its cause and the fix that was taken. Figures name
the bench and corner that gave them.

## Buffer loops: low loop gain and a poor common-mode margin

With both buffer loops of fe_core opened together (injection at FBP and FBN from one source, once in common mode and
once differentially), the first schematic gave a differential loop gain of 22 dB at DC, about 7 % of gain error, and a
common-mode phase margin of 12 degrees at tt.

Cause: the lvt pair at L = 1 has gds = 3.3 uS, which held each buffer's amplifier to 33 dB. R1 loads the followers only
in differential mode (gain 0.27), so the common-mode loop gain is about 3.4 times the differential one and crossed near
100 MHz, above the poles of the NMOS mirror and the pair's drain.

Fix: pfet_01v8_lvt cascodes on the pair drains, biased from the 0.66 V bias diode, which tracks the tails over the
corners. Each buffer output carries 1.6 pF in series with 8 kOhm to VSS. The capacitor sets the dominant pole, and the
resistor puts a zero near 12 MHz so that the common-mode loop crosses with lead. In the isolated fe_core loop bench
(ideal bias, summing nodes held at 0.43 V) the common-mode margin is 106, 74 and 109 degrees and the differential
unity-gain frequency 4.2, 5.3 and 3.5 MHz at tt, ss_cold and ff_hot. The differential loop gain at DC stays at 35.7,
31.5 and 33.3 dB, short of the plan's 52 dB, so the buffers still cost 1.8 to 3 % of gain (blk_fe prints the tracking
error as track_085_pct).

A capacitor at the centre of R1 was tried first, since it loads only the common mode. It made the common-mode margin
worse, because it adds a lag between 3 and 10 MHz right where the loop crosses.

The degenerated loads of the noise fix raise the differential loop gain at DC to 38.7, 35.2 and 36.7 dB at tt,
ss_cold and ff_hot (loops), and the compensation became 1 pF with 13 kOhm, which gives a differential unity-gain
frequency of 4.4, 3.5 and 5.2 MHz and common-mode margins of 82, 76 and 83 degrees. The plan's 52 dB is not reached.
At ss_cold the load output resistance is limited by its small Vds, and at ff_hot the pair cascodes keep only about
90 mV. Longer cascodes (W200 L1) or larger loads cut the common-mode margin to 44 to 54 degrees. blk_fe prints the
differential loop gain as buf_dc_db, buf_fch_db and buf_ugf_mhz.

The differential loop gain is the amplifier's gain, gm of the pair times the resistance at BO, times the follower's
transfer into R1/2. The transfer is 0.27, 0.32 and 0.23 at tt, ss_cold and ff_hot, and it is set by I0 and R1, which
were left alone. From the operating point of blk_fe (ideal 2 uA bias) the resistance at BO splits as follows:

| Corner | Cascoded pair side | Degenerated load | Limit |
|---|---|---|---|
| tt | 3.6 MOhm | 3.7 MOhm | both |
| ss_cold | 3.9 MOhm | 0.8 MOhm | the follower's Vgs of 0.61 V leaves the load 0.19 V, 80 mV over its Vdsat, where its gds is five times that at tt |
| ff_hot | 1.9 MOhm | 4.7 MOhm | the follower's Vgs of 0.17 V leaves the pair and the cascode together 0.41 V from tail to BO, and the L = 0.5 cascode at 0.18 V has a gm/gds of 9 |

The follower's Vgs moves by 0.44 V over the corners, so any fixed cascode bias leaves one of the two stacks short. A
cascode gate swept by an ideal source raised the amplifier's gain by at most 1.4 dB (at tt) and not at all at ss_cold
and ff_hot.

Pairs of W400 L2 (the same W/L, four times the area), tried together with W40 L5 loads, raised buf_dc_db by 1.6 to
3.8 dB in blk_fe on the schematic. In the loops bench, however, the common-mode margin fell to 22 degrees, the
differential unity-gain frequency by a quarter to a third and the common-mode one by a third to a half. The larger gate
capacitance ties XP to the tail through the 75 kOhm source: with the common-mode loop driven at tt, XP moved with 0.59
of the tail's swing at 1 MHz, against 0.20 with the W200 L1 pairs. blk_fe drives the inputs from ideal sources and does
not show this.

Fix: the cascodes are W100 L1 instead of L0.5, and each buffer's cascode gate (CG1, CG2) hangs from its own tail through
an lvt diode of W1 L2 (MCD1, MCD2) fed by a 1 uA sink (MNC1, MNC2, W2 L4 from IB). The diode's Vgs exceeds the cascode's
by the pair's Vds, so the longer cascode's larger Vgs is taken up and the pair keeps 0.19, 0.15 and 0.21 V at tt,
ss_cold and ff_hot (blk_fe). Over an input common mode of 0.70 to 1.00 V the pair's Vds stays within 0.190 to 0.192 V at
tt (blk_fe conditions on the extracted core), where it ran from 0.10 to 0.33 V before. The sink current comes out of the
tail, so each pair carries about 4 % less and the supply current is unchanged.

The loads became W40 L7 (280 um2, W/L 5.7), whose Vdsat of 0.096 V at ss_cold gives them more margin there. On the
schematic, W40 L5 loads of the present area gave a further 0.5 dB in blk_fe at ss_cold but lost about 1 dB at tt and
ff_hot in the chain. There the reference runs the buffers at 7.5 uA at ss_cold and the load keeps 0.23 V, so it is less
squeezed than in blk_fe. The diode also tracks the cascode less well at that current, and the pair keeps 0.14 V at
ss_cold in the chain.

The pair's drains now follow the input, which bootstraps the pair's gate-to-drain capacitance. At fch CA1 moves with
0.97 of XP's swing, against 0.16 before. Cp fell by about 27 fF, and the boost now overcompensates slightly (gain_loss
-0.015 % at tt). The drawn core grew from 40012 to 45272 um2.

Runs of 24 Dec 2026 on the extracted core, before at commit 9f428a4 and after with this change. The loops bench does not
print the differential loop gain at DC, which is read here as the return ratio at its lowest frequency in
loops_buf_dm.dat. Cp is the boost bench's .ac at fch (boost off) run on its own, without the transients.

| Figure (bench) | Before tt | ss_cold | ff_hot | After tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| buf_dc_db (blk_fe) | 38.82 | 32.51 | 34.07 | 41.41 | 35.59 | 36.83 |
| buf_fch_db (blk_fe) | 34.52 | 31.34 | 31.38 | 34.92 | 33.26 | 32.32 |
| buf_ugf_mhz (blk_fe) | 5.15 | 5.98 | 4.14 | 4.68 | 5.40 | 3.80 |
| track_085_pct (blk_fe) | 1.40 | 2.99 | 1.94 | 0.86 | 1.65 | 1.37 |
| differential loop gain at DC, dB (loops) | 38.70 | 35.29 | 36.54 | 41.19 | 36.34 | 39.53 |
| buf_pm_deg (loops) | 78.9 | 73.1 | 78.0 | 76.0 | 79.0 | 73.4 |
| buf_pm_deg (core_loops) | 88.0 | 90.7 | 85.0 | 84.3 | 87.2 | 81.5 |
| en_nv, nV/rtHz (noise) | 27.79 | 26.63 | 28.44 | 28.32 | 27.11 | 29.00 |
| Cp, pF | 0.164 | 0.165 | 0.164 | 0.137 | 0.140 | 0.136 |
| window_low_mv (blk_fe) | 170 | 70 | 190 | 250 | 90 | 140 |
| window_high_mv (blk_fe) | 150 | 90 | 110 | 150 | 90 | 150 |
| margin_085_mv (blk_fe) | 134 | 80 | 94 | 122 | 92 | 102 |

stage1_static on 10 samples at tt gives a core offset of 3 sigma = 5.94 mV before and 4.20 mV after. The new devices
take mismatch draws, so the samples do not correspond one to one. After the change, idle at tt gives 266.23 uA and an
offset of -0.74 uV, and step at tt gives a chain gain of 1990.1 (first stage 498.16, gain0 1989.8, gain_loss -0.015 %)
against 1978.76 with the keepers (section "Time-step stops while the filter starts"). The plan's 52 dB is still not
reached, and ss_cold stays the weakest corner in the chain.

The chain gain now depends much less on the thermopile common mode. `make common-mode` at commit 3bb083b
(doc/records/common-mode.txt, step at tt) gives 1988.8 at 0.80 V and 1990.9 at 0.90 V, 0.11 % per 100 mV, where commit
b9dfa15 gave 1964.1 and 1984.7, 1.0 % per 100 mV. Before, the pair's Vds, and with it its gds and the loop gain,
followed the input common mode.

## Pair cascodes out of saturation at the reference's own bias

blk_fe once biased fe_core from an ideal 2 uA and held its summing nodes at 0.43 V and its R2 taps at 1.2 V. The
chain's reference gives 1.41, 1.95 and 2.61 uA at ss_cold, tt and ff_hot, and in the chain the summing nodes sit at
0.29, 0.35 and 0.41 V. blk_fe and core_loops now run the core inside the chain with static choppers (RST_N low), fed
from iref, so every node around the core comes from its neighbours. blk_fe sweeps the thermopile common mode from
0.75 to 0.95 V in 25 mV steps, and every step is an operating point of the whole chain.

At ff_hot the diode-side cascodes MC1A and MC2A then kept 7.8 mV over Vdsat at a thermopile common mode of 0.85 V and
were in triode at 0.80 V (window_low_mv 0), and the output-side cascodes MC1B and MC2B kept about 20 mV. The pair
held 166 mV there, but only 97 mV at ss_cold.

Cause: the cascode gates hang from the tails through the diodes MCD1 and MCD2, so the pair's Vds is the diode's Vsg
less the cascode's. The cascode's drain D1 is fixed by the load (its Vgs plus 4 kOhm times the current, 0.68 V at
ff_hot), while CA1 follows the input, so a W1 L2 diode at half of IB gave the pair more than it needs and left the
cascodes short at the hot, fast corner, where the load's Vgs and the diode's overdrive are both large.

Fix: MCD1 and MCD2 are W2 L2, which moves about 70 mV from the pairs to the cascodes. Trials on the schematic in the
chain (blk_fe, signoff sim of 25 Dec 2026) gave these worst margins at 0.80 V:

| MCD | tt | ss_cold | ff_hot | Limiting device |
|---|---|---|---|---|
| W1 L2 | 133.5 | 95.5 | -36.4 | MC1A at ff_hot |
| W1.5 L2 | 95.9 | 66.6 | 7.8 | MC1A at ff_hot |
| W2 L2 | 71.6 | 48.3 | 38.3 | pair at tt and ss_cold, MC1A at ff_hot |
| W4 L2 | 26.5 | 15.2 | 37.1 | pair |
| W2 L1 | 3.9 | 2.1 | 7.8 | pair |

On the extracted core with W2 L2 (signoff sim of blk_fe, 25 Dec 2026, commit 44b3ed9):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| window_low_mv, W1 L2 then W2 L2 | 100, 100 | 100, 100 | 0, 90 |
| window_high_mv | 100, 100 | 100, 100 | 100, 100 |
| margin_085_mv | 135.2, 72.9 | 97.0, 49.6 | 7.8, 85.9 |
| margin_080_mv | 133.7, 71.6 | 95.7, 48.4 | -37.1, 37.7 |
| buf_dc_db | 41.8, 39.5 | 36.5, 34.4 | 33.1, 36.5 |

The 1200 um2 pairs of the core-offset work (section First-stage core offset) sit deeper in weak inversion, so their
tails come 20 mV lower at ff_hot, and MC1A kept only 15.6 mV at 0.80 V with the W2 L2 diodes (window_low_mv 50). The
diodes became W2.5 L2. On the extraction (blk_fe, signoff sim of 25 Dec 2026, commit 9695510) the windows
are 100, 100 and 75 mV below 0.85 V and 100 mV above at tt, ss_cold and ff_hot, the worst margins at 0.85 V are 57.3,
37.7 and 76.5 mV (the pair at tt and ss_cold, MC1A at ff_hot keeps 38.1 mV at 0.80 V), and buf_dc_db is 38.4, 33.4
and 34.9 dB.

The sweep ends 100 mV either side of 0.85 V, so 100 mV means the whole sweep. The rows fe_window_low and
fe_window_high now ask for 50 mV and fe_margin for 30 mV at 0.85 V. The buffer loops lose 2 dB at tt and ss_cold,
where the pair moves nearer its own edge, and gain 3.4 dB at ff_hot, where the output-side cascode leaves the triode
edge. In the chain, core_loops gives 62.5, 64.7 and 62.1 degrees at tt, ss_cold and ff_hot with the W1 L2 diodes.
The core alone with an ideal 2.61 uA and its inputs on ideal sources had given 49.9 degrees at ff_hot, but there the
inputs carried no source resistance and the summing nodes were held by sources.

## Feedback pair tails shunted R2

The first-stage gain was 446 at tt and 286 at ss_cold in a static .op of cfia, against 500.

Cause: each follower of fb_gm had a plain PMOS tail. Its output conductance (0.26 uS at tt) acts as a resistor from
each R2 end to a supply, which carries signal current past R2. At ss_cold the tails had 0.26 V and were in triode.

Fix: cascoded tails (W80 L2 under W80 L1), whose cascode gate comes from a narrow W4 L4 diode so that each tail device
keeps about 0.15 V. The followers grew to W400 L1, which lowers their Vgs by 35 mV and gives the cascodes room at
ss_cold. blk_fbgm now gives a transfer of 0.973, 0.993 and 0.969 of 1/R2 at tt, ss_cold and ff_hot. The remaining
error is gm against gds and 2/R2 of the open-loop followers, and it is over the 0.5 % that the design review asks for.
The wider followers also bring about 60 fF of well capacitance to each R2 end, over the 30 fF budget.

## MIM capacitors larger than 30 um

cap_mim_m3_1 with W or L above 30 um gives the same capacitance as 30 um in ngspice, and the kit model ignores MF.
Larger capacitors are therefore drawn as W = L = 30 um units, repeated or given the kit instance's multiplier.

## fc_out latch

With narrower X3 loads (W4 L2) at ss_cold, the first stage settled with O1 near 1.68 V: the loads could not supply the
split current, HP collapsed and the output PMOS turned fully on. With O1 at VDD the feedback followers of fb_gm are
off, so the split carries their current as well and the loads have to supply a fifth of it. This second state is
reached from a plain .op. The W8 L2 loads that followed sat in triode at ss_cold (Vds 0.153 V against Vdsat 0.176 V).

The restart bench (blk_fcrestart, row fcout_restart) starts cfia with static choppers, every loop closed and ideal
2 uA bias from O1P = O1N = VDD at ss_cold and reads the output common mode 190 to 200 us later: 1.680 V with the W4 L2
loads, 0.807 V with the W32 L8 loads of the circuit before the change below (which therefore did not latch there), and
0.796 V now, back within 50 mV after 2.4 us. The CMFB pairs now have their sense device half as wide as the VCM device,
so at balance the diode takes a third of the tail current and the loads can take three times their working current
when O1 is high. The restart still recovers with the tails at half their current and latches with them at 40 %.

## Filter cells

- A pseudo-differential NMOS pair draining straight into the output node had no drain-source voltage in the
  non-inverting cell (gm3) with the input at +200 mV and the output at -200 mV. The cell became a folded cascode with
  the fold node near VDD - 0.4 V.
- With a W2 L16 PMOS diode for the shared cascode bias, the fold node sat at 1.07 V and the fold current came out 25 %
  low. MPB became W4 L4 and the cascodes W1 L4, which put the fold node at 1.36 to 1.47 V.
- At ss_cold with the input common mode at 0.6 V the tails were near triode, which raised gm by 25 %. The input pair
  grew from W20 to W80, and the spread fell to 6 %.
- With the common-mode control's output diode fed from a separate mirror, the node common mode sat 80 to 120 mV off.
  Its diode now carries a copy of the cells' fold current less their tail current, and the error is within 11 mV.

## Bench parts

The thermopile model with rs = 0 gave zero-valued resistors, which ngspice rejects. Each section is now at least 1 mOhm.

## Parasitic common-mode loop through the feedback-pair tails

The loops bench reads the first stage's common-mode feedback with every other loop closed. In the chain its return
ratio at the CMO to CMI break starts at -180 degrees (T about -49000 at tt), although the block bench of fc_out alone
gives +98 dB and 78 to 84 degrees of margin.

Cause: the output common mode reaches the feedback pair through X4, and the cascoded tails of fb_gm carry about 6 nS
of common-mode conductance into the summing nodes. The summing nodes feed HP, whose impedance is in the gigaohm range,
so this path is a positive common-mode loop with a gain of about 3 (found by replacing fb_gm's drains with ideal
current sources, which restores the sign). The CMFB, with a gain near 1e5, holds the closed loop, but the part of
the circuit outside the CMFB break is unstable on its own, so a phase margin at that break is not a margin in the
usual sense. Longer tail devices (L = 8 under L = 2 cascodes) halved the tail conductance but did not bring the loop
below unity. The fix is open: regulated cascodes for the feedback-pair tails, or common-mode control of the class-A
sinks, which would lower the common-mode impedance at O1. The row stays open, and the measurement leaves the figure
out rather than read a margin from a loop of the wrong sign at DC.

Fix: every R2 end now has a local loop. A small amplifier (100 nA, 9 fF Miller capacitor) holds the end at its gate
voltage and drives an NMOS pass device that takes the part of the tail current that R2 does not, so the transfer no
longer depends on the followers' gm and gds. The tails are regulated cascodes, each with a one-transistor booster, and
their common-mode conductance falls from about 6 nS to 0.04 to 0.23 nS. The loops bench now reads the parasitic path
with the CMFB opened in ac only (cmpar_gain, row cm_parasitic, at most 0.5), and gives cmfb_pm_deg only while that
gain stays below 1, since only then is the margin at the CMO break the whole loop's. Single-corner runs of the
loops bench (signoff sim, 24 Dec 2026) gave cmpar_gain 0.37, 0.45 and 0.46 and cmfb_pm_deg 72.7, 78.6 and 66.9 at tt,
ss_cold and ff_hot. ff_hot is the closest to the row. blk_fbgm gives a transfer error of -0.17, -0.08 and -0.19 %
and the charge at each R2 end as -11, -18 and 0.1 fF, net of R2's own and of the local loop's delay (row
fb_end_charge, 30 fF).

## Loops of fb_gm without ports

The local loop at each R2 end and the booster of each tail cascode (previous section) were closed inside fb_gm, so no
bench read their margins. fb_gm now brings each loop out at the gate that its output drives:

| Loop | Output port | Input port |
|---|---|---|
| R2 end, RP side | OAP (amplifier output with CC1) | PGP (gate of MN1) |
| R2 end, RN side | OAN | PGN (gate of MN2) |
| Tail booster, MT1 side | PCP (drain of MB1) | CGP (gate of MTC1) |
| Tail booster, MT2 side | PCN | CGN (gate of MTC2) |

The subcircuit cfia closes them for the benches that place the first stage alone, and cfia_loops brings them out.
hodrel_loops places cfia_loops and brings them out with the chain's other port pairs, and hodrel closes them. The
loops bench opens one of the four at a time with every other loop closed and prints fb_end_pm_deg and
fb_boost_pm_deg, each the worse of its two sides (rows fb_end_pm and fb_boost_pm, 55 degrees). Both sides agree
within 0.9 degrees.

| Corner | R2 end: margin (deg) | crossing (MHz) | gain at DC (dB) | Booster: margin (deg) | crossing (MHz) | gain at DC (dB) |
|---|---|---|---|---|---|---|
| tt | 75.2 | 11.5 | 78.6 | 87.4 | 7.0 | 32.1 |
| ss_cold | 84.7 | 9.2 | 77.8 | 89.9 | 5.2 | 30.3 |
| ff_hot | 67.1 | 13.8 | 78.7 | 78.0 | 8.2 | 32.0 |

The ports only rename nets, and the circuit is unchanged. Before (commit 68a6865) and after (commit 9dd8a09) the
loops bench gives the same buf_pm_deg, main_pm_deg, main_dc_db, cmfb_pm_deg and fcm_pm_deg to the printed digits,
cmpar_gain stays at 0.371, 0.450 and 0.461 at tt, ss_cold and ff_hot, and noise at tt stays at 25.47 nV/rtHz. These
are single-corner runs of signoff sim on 25 Dec 2026, with fe_core from its extraction and every other cell from its
schematic.

In fc_out no loop passes through two or more gates apart from the CMFB, which already has its port pair (CMO, CMI).
Its replica bias stacks are diodes fed by mirrors, so fc_out got no new ports.

## fb_gm block bench at half its bias

blk_fbgm fed an ideal 2 uA into one node that held the bias diodes of both its fb_gm copies, the one for the transfer
and the one for the common-mode current. Each copy therefore ran at 1 uA, with its tails and local amplifiers at half
their current. The same deck with 4 uA into that node gives c_end_ff = +9.26 fF and fb_err_pct = -0.115 % at tt,
where it gave -11.32 fF and -0.166 %, and the present deck with an ideal 1 uA, the gates at 0.8 V and the drains at
0.43 V gives the old figures to five digits (plain ngspice on the decks that signoff wrote at tt, with its start-up
settings, 25 Dec 2026). The blk_fbgm figures in the section on the parasitic common-mode loop came
from that deck.

Fix: the bench places the chain (hodrel with static choppers, RST_N low) and stops if a chopper gate is not at a
rail in its .op. Each fb_gm copy takes its own output of a separate iref, so it has the chain's bias at every
corner. The gate common mode is set to the chain's first-stage common mode and the drains to the chain's summing
nodes (DSN for DP, DSP for DN), and the side taps carry their boost capacitors. The
chain's own fb_gm cannot be measured in place, since its gates are held by the main loop and its drain currents
share the summing nodes with fe_core and fc_out. At every corner the copy's RP sits within 0.5 uV of the chain's.

| Figure | Before tt | ss_cold | ff_hot | After tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| gate common mode (V) | 0.800 | 0.800 | 0.800 | 0.796 | 0.753 | 0.840 |
| drains (V) | 0.430 | 0.430 | 0.430 | 0.349 | 0.289 | 0.406 |
| fb_err_pct (%) | -0.166 | -0.077 | -0.188 | -0.138 | -0.107 | -0.119 |
| c_end_ff (fF) | -11.3 | -18.5 | 0.14 | 9.2 | -0.4 | 14.5 |
| common-mode current (nS) | 0.042 | 0.060 | 0.234 | 0.059 | 0.073 | 0.434 |

Both rows stay met (fb_transfer 0.5 %, fb_end_charge 30 fF). Runs of signoff sim of blk_fbgm on 25 Dec 2026, before
at commit 68a6865 and after at commit 9dd8a09.

## Clock divider in the chain transients

The first clkgen, built from the kit's flip-flops, double-toggled PH at some clock edges in the chain transients at
ngspice's default tolerances (11 wrong half-periods in 1.6 ms at tt, 235 at ss_cold). With mismatch the wrong edges
broke the 50 % duty of the choppers, and the core offset leaked to the output: the chain's offset reached 4.6 mV in the
idle bench. `.option reltol=1e-4 chgtol=1e-18` simulated it correctly but made a chain transient five to nine times
slower, more than CI can run.

Cause: the kit cells carry no junction areas, and across the 10 ns clock edge ngspice takes steps of about 2 ns in
which every bistable cell (flip-flops, latches with keepers, SR latches) can land in its other state. This happened
with ideal clocks too, and neither heavier nodes, delay cells nor other flip-flop cells changed it.

The second clkgen kept its state in dynamic latches (einvp_1 into inv_1, no keeper), so that a held node had a single
solution, and clocked them with two phases taken from the thresholds of a nand4 and an or4. blk_clkgen and the
step bench showed no wrong half-period at any corner, but the held state decayed in about 98 us at ff_hot with the
clock stopped, so CLK had to run while RST_N was high.

Fix: clkgen is static logic written in SystemVerilog (verilog/clkgen.sv), and the chain runs that source in ngspice's
d_cosim, with the kit's buf_2 cells as transistors driving PH and BST. The logic holds no analog state, so it can
neither double-toggle nor decay, and CLK may stop at either level. Runs of 25 Dec 2026 at commit b365bec with
`signoff sim signoff/hodrel.toml step --corner C` gave clock_errors 0 at tt, ss_cold and ff_hot, and blk_clkgen
keeps the phase over two 200 us stops of CLK at every corner (row clkgen_hold). The chain benches keep counting wrong
half-periods (clock_errors).

Three simulation problems were met on the way:

- Icarus (simulation "ivlng") serves one analysis per ngspice process. After the first analysis of a deck, every
  later one printed "This VVP simulation has already run and can not be reused" and a mismatch of port counts, which
  voids the run in signoff. The noise bench (an .op and two .noise runs) failed this way, and step, boost, psrr and
  loops all run more than one analysis. The chain therefore loads a Verilator model of the same source, which
  ngspice's vlnggen script builds and which is set up afresh for every analysis. vlnggen leaves its objects but links
  no library with ngspice 45, so `make netlist` links it.
- ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device, and the bridges are such
  devices. The chain then resolved every edge of PH and of the nonov phases in steps of about 15 ps, where it had
  stepped over them in 2 ns before. A step run at tt took 42233 time points per transient against 22658 with the
  latch divider, and 680 against 510 CPU-seconds (runs at different times on the shared machine). `set xtrtol=7` in
  [spice] keeps trtol at 7. At commit b365bec step at tt takes 23955 time points per transient, and run side by side
  with the latch divider's step at commit 68a6865 it took 269 CPU-seconds against 438. The latch divider's kit
  cells were many more devices to solve than two buf_2 and the bridges, which is the likely reason that the run is
  faster despite 6 % more time points.
- blk_clkgen stopped at tt with "Timestep too small" at 10 us, the start of the reset edge, while ss_cold and ff_hot
  ran. Its transient had no maximum step (12.6 us by default for 630 us). With a maximum step of 100 ns, as in the
  chain benches, it runs at every corner.

The latch divider's kit cells took mismatch draws, and clkgen comes before the first stage in the netlist, so every
mismatch sample of the chain now draws other values. stage1_static at tt (10 samples, commit b365bec) gives a core
offset of 3 sigma = 1.85 mV on the new draws, against 2.66 mV in the CI run of commit f3010cb. The circuit of the
core did not change, so this is a different set of samples and not an improvement.

## Input capacitance and the boost taps

The boost bench found Cp = 0.059 pF at tt, a tenth of the plan's 0.6 pF, because the pair gates are bootstrapped by
the buffer loops and X1 is minimal. With taps 12 units from the centre of R2 (k = 10.4) the boost overcompensated:
gain_loss was -0.73 % and the boost loop gain 0.0103. The taps moved to one unit from the centre (k = 125), which
gives (500/k) Cb of about 0.7 Cp.

## Noise

The noise bench gave 44.4, 46.9 and 43.7 nV/rtHz at tt, ss_cold and ff_hot against 40. Each of the four NMOS loads of
the buffers gave about 17 nV/rtHz at fch (13 thermal, 12 flicker), and at ss_cold the input switches gave 14.3 (PMOS)
and 8.4 (NMOS) each, because at 1.71 V and -40 C the W1 switches have tens of kilohms of on-resistance in series with
the pair gates.

Fix: each load has a 4 kOhm source resistor (one res_high_po unit), which takes about 45 mV and lowers both the
thermal and flicker current noise of the load by 1 + gm Rs. The loads grew from W20 L5 to W28 L7 at the same W/L. The
input switches are W2, with lvt NMOS. The loads now give 8.5 to 9.3 nV/rtHz each, the resistors 4.3, the switches 5.9
or less, and the bench gives 34.1, 32.9 and 34.6 nV/rtHz. The pair devices (7.4 to 8.7 each) and the split devices
of fc_out are now the largest terms. The low side of the fe_core window at ss_cold fell from 120 to 70 mV (blk_fe),
because the degeneration drop adds to the load's Vds at the buffer output.

Loads of W40 L10 were quieter (32.2 to 34.0 nV/rtHz). In the loops bench they cut the common-mode margin of the
buffer loops to 51 to 54 degrees, because their gate capacitance puts the mirror pole under the common-mode crossing.
The stand-alone fe_core loop bench, whose summing nodes are held by sources, did not show this.

## Filter offset

With mismatch, the chain's offset reached -45 to +827 uV at tt and the filter's own input-referred offset had a sigma
of 16 mV (blk_filt, 10 samples). The filter follows the demodulator, so its offset is not chopped.

Cause: each gm cell had gm = 0.5 uS and about 1.5 uA of bias, so a current source's threshold mismatch entered as
gm_source x dVt / gm_cell. The W6 L4 fold sources alone gave about 17 mV per side.

Fix: every current source of the cell became three long devices in series (L = 20 um), so that gm x dVt falls as 1/L
at the same current, and the common-mode control was rebuilt from the cells' own unit stacks. The sigma is 1.84 mV
(blk_filt, 10 samples at tt), and the filter draws 27.7 uA instead of 14.9 uA. Smaller failures on the way:

- A W1 L4 mirror for the fold bias came out 20 % low, which left the sinks with no more current than the full-scale
  signal and drove gain_fs to 6.2. The mirror became W4 L16.
- A single wide copy of four unit stacks came out 2 % off the units (another model bin) and moved the common mode by
  37 mV. Every copy is now built from the unit stacks themselves.
- A weak-inversion error pair in the common-mode control crossed above the CMI pole with 26 degrees of margin. An lvt
  W1 L4 pair in strong inversion gives 63 to 67 degrees.

## First-stage gain at ss_cold

With R2 = 250 units the chain gain was 1946 at tt and 1886 at ss_cold, under the row's 1900 (step, first-stage gain
488 and 474). The buffer loops' DC gain (31.5 dB at ss_cold), their settling after each chopper edge, the feedback pair's
transfer and about 75 fF at each R2 end together take 2.5 to 5 % of the first-stage gain. R2 became 254 units,
1.6 % above 500 R1, which centres the gain: 1975 at tt and 1913 at ss_cold in the step bench. R2/R1 still comes from
one unit resistor, so its matching is unchanged.

## Convergence during the supply ramp

The 0 Ohm run of the step bench at ff_hot did not finish in 20 minutes, and at tt a chain transient could stop with
"timestep too small" at 20 us, when the clock starts, at a node inside a series stack of fcm (xcm1.xdo[1]), the stop
described in "Time-step stops while the filter starts". A chain transient of 0.3 ms at ff_hot took 325 CPU-seconds,
and 215 of them went into the first 2 us, while VDD was below 0.4 V. The filter alone showed the same thing after a
supply ramp (101 s for 0.3 ms, against 7 s from an operating point), while one gmc cell and the reference alone were
fast.

Cause: with the supply below every threshold the kit's NMOS body-resistance nodes (rbodymod) of the long filter
devices carry currents in the femtoampere range and chatter by nanovolts from one iteration to the next. The default
vntol of 1 uV made each time point take about 25 Newton iterations at steps of 0.1 to 0.3 ns. Gear integration, gmin,
rshunt, itl4, trtol and a ramp that starts at 0.3 V did not change it; a single device of L = 60 um in place of a
three-device stack is not possible, because the combined models end at L = 20 um.

Fix: `vntol=1e-4` in [spice], so every bench and every corner runs with it. It relaxes the absolute voltage tolerance
only, and every node that carries signal sits far enough from 0 V that reltol (1e-3 of the node voltage) dominates
its Newton test. Against vntol = 1e-5, the first-stage and filter outputs of a 0.3 ms chain transient differ by at
most 15 uV at ff_hot and 0.8 uV at tt (chopper-period means, outputs of about 175 mV). The same transient now takes
45 CPU-seconds at ff_hot, and the clock start at tt no longer fails. The thermopile common mode now ramps with the
supply too, so the inputs no longer forward-bias the input switches' junctions while VDD is low.

## Cost of a chain transient

With the supply ramp fixed, a 1.2 ms chain transient still took about 6 CPU-minutes under a full machine, and the
filter held 365 of the chain's 660 transistors. The four unit cells of gm1 became one cell, gmc4, typed out by the
same script with the kit's multiplier on every device, and the parallel unit stacks of fcm became single stacks with
the multiplier. The model bin of every device stays that of the unit cell, and the kit scales each device's
mismatch by 1/sqrt(mult), as it would for parallel copies. blk_filt gives the same figures to the last digit at all
three corners, and on ten mismatch samples at tt its input-referred offset has a sigma of 1.90 mV against 1.84 mV
before. The filter drops from 365 to 188 transistors.

## Settling of the chain benches

The first stage settles with a time constant of about 96 us at tt and 117 us at ss_cold, so the window 0.4 to 0.6 ms
after a step read the gain 0.67 % low at tt. Every plateau is now judged by its chopper-period means. A last window of
eight periods that differs from the one before by at most 0.05 % of the step counts as settled. Otherwise one
exponential is fitted from 0.2 ms after the step (0.3 ms into the start-up plateau), and its final value is taken
only if its rms residual is under 0.01 % of the step, the fitted span covers three time constants, and the
correction stays under 2 % of the step. A plateau that passes neither test fails its measurement. The 0.2 ms leave
out the filter's own response, which still left a residual of 0.2 % of the step when the fit began 50 us after it.
The plateaus are 0.7 ms for the start-up and 0.6 ms for every later level.

With R2 of 254 units the fitted gains are 1992 at tt, 1954 at ss_cold and 2001 at ff_hot (step, 75 kOhm), where the
windows alone read 1965, 1891 and 1978. Their midpoint, 1978, sits at the centre of the row's 1900 to 2060, so R2
stays at 254 units.

The gain at 2 kHz that refers the psrr tone comes from an .ac of the same deck with static choppers, after the
transient. A trial that took the idle bench's gain the same way read 2045 at tt against 1992 chopped: the static gain
leaves out the buffers' settling after each chopper edge and the chopping of R2's capacitance. That would have
referred the offset through a gain 2.6 % too high, so idle keeps its second plateau and the chopped gain.

## fc_out: noise, headroom and the split current

The noise bench gave 44.4, 46.9 and 43.7 nV/rtHz at tt, ss_cold and ff_hot. Of the device contributions at fch,
fc_out's came to 21.7, 21.0 and 21.5 nV/rtHz (root sum of squares), led by the signal devices of the split (MAP/MAN,
11.1 nV/rtHz each at tt), the summing-node sinks (7.6), the dump devices of the split (5.6), the X3 loads (3.6) and the
class-A sinks (3.0). A split device's noise reaches HP with (N-1)/N of its current and the signal with 1/N, so the
split as a whole refers 4kT gamma gm (N-1) to the summing node, with gm the sum of both devices'. The X3 loads sat at
the triode edge at ss_cold (Vds 0.153 V against Vdsat 0.176 V), and MAP/MAN had 33 mV over Vdsat at ff_hot.

Cause of the headroom: the PMOS cascode gate came from a W2 L4 lvt diode and the NMOS cascode gates from a long W0.5 L8
diode and a two-diode stack, none of them alike in threshold or current density to the devices they bias. BP - SP fell
with the NMOS threshold while SP rose, and the load's Vds (the diode's Vsg less the cascode's) fell at ss_cold.

Fix:
- Every NMOS current source on IB is degenerated by the same drop: IB flows into a W8 L4 diode over 18 resistor units
  (about 0.15 V), the summing-node sinks are 24 times that (48 uA, W192 L4 over 0.75 units) and the class-A sinks
  9 times (18 uA over 2 units). The CMFB tails stay plain on a diode of their own (T1 and T2 sit about 0.3 V up).
  A sink reference fed from a PMOS copy of IB was tried first: in the block bench's supply ramp the ideal 30 uA
  sources drove SP far above VDD before that copy was on, and the sinks' gate leakage then held their gate low.
- The split devices are degenerated by 12 and 3 units to the summing node, so the resistors set N = 5; the gm ratio
  had given about 5.5, and the main loop now crosses at 1.77 kHz at tt instead of 1.64 kHz.
- The split gate VCN1 is a W1.5 L4 diode over 44 units at 2 uA, a copy of the sink and split drops, and the NMOS
  cascode gate VCN2 is 32 units above it, which is MAP's Vds. The PMOS cascode gate is a diode of the loads' own kind
  (lvt, L8) at six times their current density. The loads are W64 L8 and the load cascodes W32 L2; MOP is W48, which
  gives the NMOS stack about 60 mV more at ss_cold.
- The split current is the sink current less the follower and feedback currents, which come from other mirrors: with
  a 40 uA sink it was 4.1, 6.9 and 10.7 uA in the chain at ss_cold, tt and ff_hot, with 48 uA it is 9.6, 14.7 and
  21 uA.

The fc_out contributions are now 7.7, 6.9 and 8.1 nV/rtHz, led by the X3 loads (3.5 each at tt); the noise bench gives
39.7, 42.7 and 39.0 nV/rtHz. Loads of W/L 2 lowered their share by about 13 % and took the load cascodes out of
saturation at ff_hot. blk_fcout prints every device's Vds - Vdsat and the worst (fcout_margin_mv, row fcout_headroom, the
X2 and X3 switches left out): 86, 68 and 72 mV at tt, ss_cold and ff_hot, 77 mV at ss, 85 C and at ff, 1.71 V,
-40 C. In the chain the worst is 102, 85 and 64 mV (at ff_hot iref gives about 2.6 uA). fc_out draws 90 uA in its
block bench instead of 96 uA.

The CMFB loop of the chain (pm_cmfb) no longer reads at ff_hot: its return ratio starts at -180 degrees at every
corner, since the higher impedance at HP raised the gain of the positive common-mode loop through the feedback-pair
tails (see that entry) above unity there too. The block bench of fc_out alone gives 80 to 85 degrees.

With the quieter buffer loads of fe_core and this fc_out together, the noise bench gives 27.8, 26.6 and 28.4 nV/rtHz
at tt, ss_cold and ff_hot on the extracted core (whole signoff run at commit 69a82c7).


## Extracted core in the chain

The drawn core carries 2341 fF of wiring capacitance, several times the estimates that its schematic had carried at
the nets below. Most of it comes from the channel tracks and the spines at the edges of the core, which run across
every row.

| Net | Estimate (fF) | Extracted, to every other net (fF) |
|---|---|---|
| XP, XN | 20 | 123 |
| SP, SN | 20 | 143, 130 |
| DP, DN | 50 | 43, 39 |
| BP, BN | 10 | 63, 62 |

On the extraction the buffer loops keep 88.0, 90.7 and 85.0 degrees at tt, ss_cold and ff_hot (core_loops), and the
75 kOhm run of the step bench at tt gives a chain gain of 1980.3 (first stage 495.7, filter 3.995) with no clock error.

The 0 Ohm run of the same bench stops at 19.2 us with "timestep too small" at the branch of the INN sense source,
before the clock starts and with every node at rest. A cut of that run to 25 us gets past that point when the
coupling capacitors of the extraction at INP and INN are left out, when every coupling capacitor is tied to VSS
instead, or when each thermopile section keeps 1 Ohm instead of 1 mOhm. The same cut with the schematic core runs
through. A zero-ohm source now keeps 1 Ohm per section (4 Ohm in all, whose share of the gain loss is about
1e-6), and the whole 0 Ohm run at tt completes: gain 1980.3, gain0 1981.6, gain_loss 0.068 % (signoff sim of step,
24 Dec 2026).

Magic writes every finger as a device of its own, 278 in all against the schematic's 80, and the step bench at tt
took 804 s on the extraction against 397 s on the schematic. A 0.25 ms cut of the chain took 55 s on the
extraction, 55 s with every coupling capacitor tied to VSS instead, and 20 s with the fingers merged, against 19 s on
the schematic (plain ngspice, one process at a time). The chain therefore simulates the extraction with each
transistor's parallel fingers merged into one device of the summed width with nf fingers, and the sum of their
junctions at each node (layout/merge_fingers.py, run by `make extracted`). Every capacitor of the extraction is kept.

The first drawing coupled the two inputs unequally. Its spines stood in the order in which the nets were met, so
the XP spine ran beside BO1 for about 150 um while no buffer output ran beside XN, and the channel tracks, sorted by
name, put VSS beside XN but not XP, and BST beside BP but not BN. After chopping, a coupling from an input to its own
buffer output or to a switching net becomes gain error and offset, so each mirrored pair must match. The layout
script now lists the tracks of every channel and lets mirror nets of the two halves share a track. It mirrors the
pins of the devices right of the centre line, runs each track at least as far as its partner's mirror image, and
sets the spines in mirrored columns of equal height at both edges. Neither input runs next to a buffer output or to
VSS.

| Coupling (fF) | First drawing | Mirrored wiring |
|---|---|---|
| XP to BO1, XN to BO2 | 12.97, 1.57 | 0.37, 0.37 |
| XP to BO2, XN to BO1 | 0.34, 0.09 | 0.33, 0.11 |
| XP to VSS, XN to VSS | 29.90, 42.35 | 43.72, 43.74 |
| BP to BST, BN to BST | 9.97, 4.41 | 1.71, 1.68 |
| XP to XN | 12.75 | 5.95 |
| XP, XN to every other net | 183.3, 181.4 | 185.0, 183.9 |
| BP, BN to every other net | 75.6, 71.6 | 81.3, 80.7 |

Of all mirrored pairs of couplings, 47 differed by more than 10 % at over 2 fF in the first drawing and one does
now, SP and SN to VSS (81.2 and 67.1 fF, against 77.0 and 61.8 fF before). It comes from the placement of the
followers, whose MF1 halves stand at the ends of their row in n-wells and tap rings of their own, while both MF2
halves share one well in the centre. A trial extraction with the MF2 well split in two the same way, which was not
kept, gave 74.1 fF for SN. The core grew from 51860 to 53793 um2 and its wiring from 3376 to 3579 fF. The buffer loops
keep 62.9, 65.4 and 61.3 degrees at tt, ss_cold and ff_hot (core_loops, against 62.7, 65.3 and 61.1 before), and
blk_fe at ff_hot gives a buffer unity-gain frequency of 2.92 MHz (2.94 before) at an unchanged 36.5 dB at DC. The
couplings come from `make layout extracted` and the margins from `signoff run signoff/fe_core.toml` (SIGNOFF PASS),
both at commit 0f2472f against commit f15c960 for the first drawing, and blk_fe from `signoff sim
signoff/hodrel.toml blk_fe --corner ff_hot` on each, 25 Dec 2026.

## First-stage core offset

The static first stage has a gain of 500, so a core offset of a few millivolts takes its output to a rail, and the
first version of the bench, which referred the output through the static .ac gain, read gains of 3 to 5 on four of
ten samples. The bench now closes a servo of gain 500 from the first-stage output to the thermopile sources, and the
offset is the input that nulls the output. On ten samples at tt the schematic gave core offsets from -3.24 to
+1.21 mV with a sigma of 1.38 mV (signoff sim of stage1_static, 24 Dec 2026), 4.1 mV 3 sigma against the plan's
2.5 mV, and the extracted core at commit a8493e7 gave a sigma of 1.86 mV.

The shares of the devices come from the same deck at tt with mismatch switched off. Each transistor's threshold was
moved by 1 mV (delvto) and each poly resistor's body by 1 %, one operating point at a time, and the change of the
servo's input is that device's gain. A share is the gain times the kit's mismatch sigma of the device. The same gains
times each device's actual draw in the ten seeded runs reproduce every sample's offset within 0.04 mV, so the split
is linear and complete (ngspice on the stage1_static deck at tt, extracted core, commit a8493e7, 24 Dec 2026).

| Devices | Sigma (mV) | Share of the variance |
|---|---|---|
| Buffer pairs MA1, MB1, MA2, MB2 (W200 L1, gain 0.92 each) | 1.41 | 71 % |
| Load source resistors RL1A to RL2B (one 4 kOhm unit each) | 0.80 | 23 % |
| Sink resistors RSP, RSN of fc_out (12 units each) | 0.24 | 2.0 % |
| Buffer loads ML1A to ML2B | 0.22 | 1.7 % |
| Split resistors of fc_out | 0.14 | 0.7 % |
| R1 (32 units) | 0.12 | 0.6 % |
| X3 loads MLP, MLN of fc_out | 0.11 | 0.4 % |
| Pair cascodes | 0.09 | 0.3 % |
| Everything else | 0.08 | 0.3 % |
| All | 1.67 | |

The core offset is the difference of two buffer offsets, so all four pair devices add. Measured on 40 seeded pairs
of W200 L1 devices at 10 uA (ngspice with signoff's tt header, 24 Dec 2026), the threshold sigma times sqrt(WL) is
10.5 mV um for pfet_01v8_lvt, 5.8 for pfet_01v8, 5.3 for pfet_01v8_hvt, 5.8 for nfet_01v8_lvt and 3.8 for
nfet_01v8. The buffers must be PMOS, and only the lvt device leaves the tail current source any headroom with the
gates at a thermopile common mode of 0.85 V and a supply of 1.71 V, so the pairs carry the lvt figure. The other devices
gave 0.38 mV together in the same share analysis of a trial with 400 um2 pairs and the resistor change below, so
2.5 mV 3 sigma needs at least 680 um2 per pair device.

The load source resistors are now 16 units each (two stages of four parallel pairs of two units, still 4 kOhm), and
fc_out's generator draws the summing-node sink and dump resistors with four times the units at the same values. The
pairs are 800 um2 each (W800 L1), which gives 0.68 mV from the pairs and 2.4 mV 3 sigma in all.

The pair's gate capacitance limits its area. It sits between XP, which the thermopile drives through 75 kOhm, and
the tail. Above 1/(2 pi Rs Cgs) XP follows the tail, MA1 stops steering current, and the buffer loop loses its gain
with a phase lag. The common-mode loop of both buffers has about 3.7 times the differential loop gain, because R1
loads the followers only differentially, so it crosses where this lag takes its margin. A trial with 400 um2 pairs
gave 58.9 degrees in the loops bench at tt (schematic, nulling resistor L16), 43.1 with 600 and 32.7 with 1000 um2,
on the circuit before the tail-referenced cascodes. With those cascodes the 800 um2 pairs keep more (schematic,
24 Dec 2026, buf_pm_deg of loops and core_loops in degrees):

| Nulling resistor | loops tt | loops ss_cold | loops ff_hot | core_loops tt | core_loops ss_cold | core_loops ff_hot |
|---|---|---|---|---|---|---|
| L16, 200 um2 pairs | 76.8 | 79.9 | | 85.9 | 89.3 | 82.2 |
| L12 | 57.4 | 59.7 | 56.5 | 68.3 | 66.4 | 56.8 |
| L16 | 59.5 | 62.2 | 58.4 | 71.9 | 69.6 | 61.0 |
| L20 | 61.5 | 64.0 | 60.3 | 67.4 | 69.1 | 61.6 |
| L24 | 63.6 | 65.9 | 62.1 | 56.2 | 65.9 | 57.7 |

L20 was taken. More resistance raises the loop gain at tens of megahertz, where the core's own loop bench, with
ideal sources at its inputs, crosses. A capacitor from each tail to VDD, meant to hold the tail still above the XP
pole, lowered the margin at tt (54.2 degrees with 20 pF and 800 um2 pairs, 54.4 with 20 pF and 200 um2) and was
left out. A larger Cc recovers the margin but slows the buffers after each chopper edge: in the trial with 1000 um2
pairs, 4 pF and L24 gave 58 degrees at ss_cold and a chain gain of 1876 there (row 1900 to 2060).

On the schematic with the 800 um2 pairs and L20 (signoff sim, 24 Dec 2026) core_offset reads 2.41 mV 3 sigma over
its ten samples (-2.41 to +2.29 mV), the step bench gives 1994.8 at tt and 1973.1 at ss_cold with gain losses of
-0.025 %, noise is 25.5 nV/rtHz at tt, and the input capacitance at fch with the boost off is 0.031 pF. The kit
draws one number per device in netlist order, and the extraction orders the devices as they are drawn, so the
extracted core meets other draws than the schematic with the same seeds.

The drawn core with these pairs is 51860 um2. In the CI run of commit f3010cb the extraction gives core offsets
from -1.58 to +1.16 mV, 2.66 mV 3 sigma over the ten samples, so the row stays open although the device shares
expect 2.3 mV. The same run gives core_buffer_pm 58.5, 69.8 and 55.8 degrees at tt, ss_cold and ff_hot, and the
buffer loops have 30.4 dB at DC at ff_hot (blk_fe), 6 dB less than with the 200 um2 pairs, where the chain gain moved
from 1987.9 to 1964.2. Larger pairs would need more compensation and slower buffers.

The pairs are now 1200 um2 each (W1200 L1), drawn as two W20 nf30 instances per device in the same A B B A rows, and
CO1 and CO2 grew from 22 to 27 um (about 1.5 pF) to win back the margin that the larger gate capacitance takes. The
nulling resistors stay at L20. A trial of this change on the schematic (signoff sim with --schematic, 25 Dec 2026)
gave a core offset of 2.30 mV 3 sigma, against 2.50 mV with the 800 um2 pairs, and core_loops margins of 59.3, 62.6
and 57.0 degrees at tt, ss_cold and ff_hot. The drawn core grows from 53793 to 56998 um2 and its wiring from 3579 to
4216 fF. The input couplings stay balanced: XP and XN to their own buffer outputs 0.37 fF each, to VSS 45.11 and
45.16 fF, and BP and BN to BST 1.71 and 1.68 fF.

The figures below come from the extraction at commit dabd14b, with core_loops run by `signoff sim
signoff/fe_core.toml core_loops --corner tt,ss_cold,ff_hot` and the other benches by `signoff sim
signoff/hodrel.toml BENCH --corner CORNER` at the corners in the table (25 Dec 2026).

| Figure (bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| buf_pm_deg (core_loops) | 60.8 | 63.7 | 59.4 |
| buf_pm_deg (loops) | | | 59.4 |
| cmfb_pm_deg (loops) | | | 66.8 |
| cmpar_gain (loops) | | | 0.461 |
| window_low_mv (blk_fe) | | 100 | 50 |
| window_high_mv (blk_fe) | | 100 | 100 |
| margin_085_mv (blk_fe) | | 50.9 | 63.1 |
| buf_dc_db (blk_fe) | | 34.5 | 35.0 |

stage1_static with `--samples 10` at tt gives core offsets from -1.11 to +1.31 mV, a mean of -0.17 mV and 2.35 mV
3 sigma. The row takes 3 sigma about the mean and reads -2.52 mV against 2.5 mV, so it stays open by 0.02 mV. At
ff_hot the low side of the blk_fe window is now exactly the row's 50 mV (90 mV with the 800 um2 pairs at commit
44b3ed9), and the buffer loops lose 1.5 dB at DC there.

Those runs still drew the samples of the latch divider's kit cells. With the static clkgen, whose transistors are
gone from the netlist, every device after it draws other numbers, and with the cascode-gate diodes at W2.5 L2
(commit 9695510, signoff sim of stage1_static with `--samples 10` at tt, 25 Dec 2026) the core offsets run from -1.27
to +1.05 mV with a sigma of 0.725 mV, so the row reads 2.28 mV and is met. The same draw gave 1.85 mV with the
800 um2 pairs, so ten samples decide the row to about 0.4 mV either way. On one draw of the schematic the larger
pairs gave 2.30 mV against 2.50 mV (above), and they are kept for that margin. core_loops
gives 61.0, 64.1 and 59.3 degrees at tt, ss_cold and ff_hot at the same commit.

The change costs gain and noise. In the CI run of commit 075d517 the chain gain is 1974.9, 1941.3 and 1966.9 at tt,
ss_cold and ff_hot, against 1993.4, 1971.4 and 1964.2 in the CI run of f3010cb, and the noise bench gives 25.9, 27.0
and 25.7 nV/rtHz against 25.5, 25.5 and 25.7. The buffer loops have 2 to 3 dB less gain at DC at tt and ss_cold, and
the larger compensation slows their settling after each chopper edge. The loss was not split between the two.

## Start-up of a mismatched chain

With mismatch the chain starts with a transient of up to 60 mV at the output 0.3 ms after the reset, which then
decays with the first stage's time constant of about 90 us. In a whole signoff run of 24 Dec 2026 on the schematic,
five of the 16 mismatch runs of idle and the ff_hot run of linearity failed their first plateau: its last window
still moved by 0.13 to 1.5 % of the step, and one exponential fitted from 0.3 ms left a residual of 0.012 to 0.026 %
of the step, where 0.01 % is allowed. Fitted from 0.4 ms the residual fell to 0.005 to 0.011 %. The start-up plateau
of linearity is now 0.9 ms, and its fit starts at 0.4 ms.

On the extracted core the next whole run left eight of ten idle samples at tt without a value. The period means carry
a slow wobble of 20 to 40 uV at the output (10 to 20 nV at the input) whose size grows with the sample's core offset,
and one exponential fitted to the second plateau (100 uV) left 0.011 to 0.021 % of its step. idle was then given a
1.0 ms start-up (0.9 ms since, see below) and a 200 uV step held for 0.7 ms, so that the same wobble is a smaller share of the step and the
plateaus end nearer their final values. In the whole run at commit 69a82c7 the runs that reached the measurement gave
-11.5 to +6.6 uV at tt and +1.5 to +15.5 uV at ss_cold, but sample 9 at tt still moved by 0.117 % over its last
window with a fit residual of 0.0108 %, and sample 1 at ff_hot wandered by about 0.6 mV at the output (0.3 uV at the
input) late in its first plateau, which no exponential fits. A step held for 0.8 ms would settle sample 9, but it
would put CI over its 30 minutes (idle is already more than half of CI's time), so those runs stay open.

To keep CI within its time the start-up plateau of idle was cut to 0.9 ms. The idle data of the CI run of commit
bf07f41 were measured again with the first plateau ending at 0.9 ms: every run that settled at 1.0 ms also settled
at 0.9 ms, and the offsets moved by at most 0.08 uV. Ending it at 0.8 ms left tt sample 2 unsettled at the first
stage, and a second plateau of 0.6 ms left two tt samples unsettled, so both stay as they are now.

### Cause: the chopper starts after the first stage is biased

On a draw of seeds that CI does not use, one idle run at ss_cold still moved by 0.075 % over the last window of its
start-up plateau. Its first-stage output shows why (chopper-period means of O1P - O1N, sample 2 of seed 20261225 at
ss_cold, commit 5d50b4c). The reference has the first stage biased at about 16 us, but the synchronised CHOP_EN
released at 15 us starts the chopper only at the third clock edge, 28.5 us. For those 12.5 us the stage stands in
phase 1 and its output runs off at its core offset times the closed-loop gain over the loop's time constant (about
8 mV/us here). Once chopping starts, the output carries a triangle of 52 mV peak to peak, centred on the level that it
had reached, about 75 mV away from the final level, and that error decays with the first stage's time constant of
about 117 us. A nominal chain has no core offset and starts within a fraction of a millivolt. A sample with a large
core offset therefore starts up to a hundred times further from its final level, which is what the plateaus met.

The triangle is centred on its final level only if the stage waits a quarter of a chopper period (3.1 us) in phase 1
after its bias arrives, and the wait is set by when the reference starts (12 to 17 us over the corners) against the
clock. The chain benches now release RST_N with the supply, at half of it, and start the clock at 5.5 us, so the
chopper starts at 18 us. The wait is then 1 to 6 us instead of 12.5 to 16.5 us. A trial that started the clock at
1 us and released the reset at 2 us, on the latch divider, gave 19.8 us and a third to a half of the error.

| Run (idle cut at 0.35 ms, seed 20261225, commit dfce7fc with the static clkgen) | Sequence | O1 at 0.05 ms (mV) | at 0.15 ms | at 0.33 ms |
|---|---|---|---|---|
| tt sample 2 | reset at 15 us, clock at 16 us | 21.50 | 8.21 | 1.84 |
| tt sample 2 | reset with the supply, clock at 5.5 us | 2.95 | 1.62 | 0.97 |
| ss_cold sample 2 | reset at 15 us, clock at 16 us | 18.00 | 8.46 | 2.66 |
| ss_cold sample 2 | reset with the supply, clock at 5.5 us | -0.03 | 0.87 | 1.22 |
| ff_hot sample 2 | reset at 15 us, clock at 16 us | 27.20 | 7.90 | 1.21 |
| ff_hot sample 2 | reset with the supply, clock at 5.5 us | 7.13 | 2.27 | 0.75 |

The same holds in the product: a chain held in reset after its bias is up integrates its core offset, with static
choppers, up to the rails, and then needs about ten time constants, 1 to 1.3 ms, to settle. RST_N must therefore be
released with CLK running no later than the reference starts, for example by a power-on reset at half the supply.
Clamping the first-stage output until a quarter period after the first PH edge would remove the wait altogether,
but it needs a clamp switch in fc_out and one more clkgen output, and it was not built.

### The second plateau of idle

With the static clkgen the mismatch samples draw new numbers, and on CI's own seeds 4 of the 10 samples of idle at tt
left their 200 uV plateau unsettled at 1.6 ms: the last window moved by 0.19 to 0.22 % of the step, and one
exponential fitted from 0.2 ms after the step left 0.0126 to 0.0206 % of the step against 0.01 % (signoff sim of
idle, 25 Dec 2026, commit 4e819e1). The draw of `make idle-draw` (seed 20261225) lost 4 of 10 at tt and 4 of 10 at
ss_cold the same way, while every start-up plateau settled. The failing samples are those with the larger core
offsets (ripple 24 to 80 mV at O1), whose chopper-period means carry a wobble of about 0.02 % of the step on top of
the first stage's settling (time constant 88 us at tt). The same samples failed with 800 um2 pairs and W2 cascode-gate
diodes (on the schematic), with the former start-up sequence, with xtrtol 3 in place of 7, and with a clock whose
threshold crossings fall on time points of their own, so the wobble did not come from any of those.

The plateau is now held until the exponential has fallen well below the window test's 0.05 % at the slowest corner,
so that the wobble no longer decides. Held for 0.85 ms, every run of CI's seeds settled (CI run of commit 075d517),
but `make idle-draw` still lost three ss_cold samples, whose first stage settles with about 117 us (last window 0.095
to 0.149 %, fit residual 0.0105 to 0.025 %). Held for 1.05 ms, all 20 runs of that draw settled, with offsets of -13.0
to +11.2 uV at tt and -14.1 to +14.4 uV at ss_cold and ripple up to 78 mV at tt (doc/records/idle-draw.txt). idle now
runs to 1.95 ms, about 22 % longer than before, which the static clkgen more than pays for.

## Numerical wobble of the period means

The mismatch runs that did not settle share one cause, which lies in the simulation. Sample 1 has the largest core
offset of the ten seeds at tt and at ff_hot, and its chopper-period means carry a slow, irregular wobble on top of
the first stage's exponential settling. Reruns of idle sample 1 up to 1.0 ms with only the time-step control changed
(plain ngspice with signoff's start-up settings, 24 Dec 2026, commit a8493e7) gave these rms residuals of one
exponential fitted to the zero-input plateau from 0.4 ms:

| Run | Output residual (uV) | First-stage residual (uV) | CPU time |
|---|---|---|---|
| tt, as in CI (trtol 7, steps of at most 100 ns) | 43.4 | 13.6 | 1 |
| tt, steps of at most 20 ns | 120.5 | 38.8 | about 2 |
| tt, steps of at most 200 ns | 224.5 | 67.0 | |
| tt, xmu 0.2 | 79.9 | 22.5 | |
| tt, trtol 3 | 2.3 | 0.8 | 1.43 |
| tt, trtol 2 | 17.1 | 5.0 | |
| tt, trtol 1 | 0.2 | 0.1 | about 2.6 |
| ff_hot, as in CI | 122.1 | 33.5 | 1 |
| ff_hot, trtol 3 | 43.9 | 12.2 | 1.57 |
| ff_hot, trtol 1 | 1.9 | 0.6 | |

The residual moves by a factor of 50 with settings that leave the circuit alone, and only the tightest truncation
error tolerance takes it away, so the wobble is integration error. The fitted offsets of the runs differ by up to
0.4 uV at the input, which the rows do not notice, but a wobble of 0.01 % of the 200 uV step fails the settling
check of a plateau. The error is largest at the chopper edges, where the ripple of a large core offset is flipped,
and it grows with that offset: the seeds without one show 3 to 6 uV at the first stage. trtol 1 would cost about
2.6 times the CPU time of every chain bench and trtol 3 about 1.5 times while it still fails at ff_hot, which CI
cannot carry. The lever on the circuit's side is the core offset (section First-stage core offset).

With the 800 um2 pairs (commit c8c8779, extracted core, signoff sim of 24 Dec 2026) every mismatch run of idle
settled: -9.4 to +4.3 uV on the ten samples at tt, -9.7 to +2.7 uV at ss_cold and -9.4 to +3.1 uV at ff_hot on three
samples each. The psrr tones of the nine mismatch runs read 0.52 to 7.0 uV, where ss_cold sample 1 had read 20.5 uV.
Both come from new draws as well as from the smaller core offset, since the device order of the extraction changed.

The same sample at ss_cold held psrr open for a different reason. Its start-up transient, 280 mV at the output at
0.1 ms, still leaves a few millivolts in the first tone window, and a single-bin DFT over one 2 kHz period does not
reject a decaying tail. The tone is now read after the tail is fitted as one exponential on the chopper-period means
(together with a constant and the tone) and its share of the DFT bin is taken off. On that run's data the tone reads
2.43 uV over the last period and over the one a quarter period earlier, where the DFT alone read 3.07 and 2.32 uV.
The nominal run at ss_cold reads 0.77 uV either way.

## Time-step stops while the filter starts

On the extraction three runs stopped with "timestep too small" between 19.2 and 19.5 us, after the reset and before
the first clock edge: idle and psrr at tt (at the branches of the input sense source and of the supply tone source)
and idle sample 10 at tt (in the filter's common-mode control). The stop was reproduced only with signoff's own
ngspice start-up settings. The branch current at the stop was about 0.15 nA and changed sign at every step, which was
taken for the ringing of the trapezoidal rule. xmu = 0.4, which blends in backward Euler, took all three past that
point and cost about 4 % on a 0.25 ms cut of the chain. With it the whole run at that commit still lost idle sample 1
at tt, at 19.9 us, and after the clock was moved to 1 us after the reset, `make mismatch` at f2948f3 lost step samples
1 and 3 at tt at 19.9 and 19.6 us. Gear integration, abstol = 1e-11, gmin = 1e-11 and chgtol = 1e-15 also took runs
past the point. The stops do not follow the clock. They come while the filter's bias is still starting.

Cause: every PF line of the filter is a 0.55 uA diode loaded by the gates of its long fold-source stacks, so the gmc
fold sources start to conduct about 19 us into a chain transient and the tail of each fcm's error pair only at about
37 us (tt, nominal). The replica sinks MBA and MBL run from IB from about 11 us on, and until the tail is up they pull
DA and CMO of both fcm cells down, to within a millivolt of VSS from about 18 us. MDA, MDO and the output sinks of
every gmc cell, whose gates are CMO, then carry no current. The inner nodes of these stacks of three W 2 L 20
nfet_01v8 devices are held only by leakage (about 1e-11 S) and sit within a few vntol of VSS. In the runs that
stopped, those of MDO wandered by 0.1 to 0.3 mV over a few time points.

At that bias the kit's model of a long NMOS gives its source terminal a negative capacitance and its drain terminal a
much larger positive one, and the two swap when VDS changes sign. An .ac at 1 kHz on one MDO device (W 2, L 20,
mult 3, VDS = +-50 uV, tt) gives:

| VG (V) | Terminal as source (fF) | Terminal as drain (fF) |
|---|---|---|
| 0 | -4.2 | 67 |
| 0.1 | -5.1 | 116 |
| 0.2 | 7.8 | 190 |
| 0.3 | 52 | 273 |

An inner node of MDO with its gates at 0.45 mV therefore has +63 fF while it lies between its neighbours and -7 fF
once it is below both. Its charge has a maximum where it crosses a neighbour, and a step that needs more charge there
has no solution nearby. A shorter step makes the charge term weigh more, so ngspice cuts the step down to 1e-19 s. At
such steps the branch current of a zero-volt source that reaches the chain through femtofarads can no longer meet
abstol, which is why the stops named the input sense source or the supply tone source. At ss_cold and ff_hot the
source terminal stays positive (2.5 and 0.4 fF at VG = 0.1 V), and every stop of this kind was seen at tt. The source
terminal of devices of L = 8 um and shorter stays positive at tt too.

The evidence, all on cuts at tt with signoff's start-up settings:

- Sample 1 (75 kOhm) and sample 3 (0 Ohm) stop at 19.944 and 19.554 us. Over the accepted points at steps below
  1e-14 s, xcm1's xdo[1] moves by -0.27 and -0.31 mV, across xdo[2], and the body nodes of MDO follow it. No node
  outside MDO moves by more than 3 uV.
- Seeds 11 to 40 with both source resistances, cut at 25 us: 3 of 60 runs stop, at 19.12 to 19.34 us, two of them
  naming xcm1.xdo[1] itself.
- idle and psrr at tt with the clock at 20 us and without xmu, as at the commit that first stopped, stop at 19.21 us
  on the present netlist. In idle the nodes that jump are the inner nodes and drains of the output sinks of gm2 and
  gm3, whose gates are CMO as well.

Mismatch does not make the fold. It gives every device of a stack its own threshold, and with it the leakages that
decide where the floating nodes sit and when they cross. The nominal idle and psrr runs stopped the same way.

Fix: two keepers in fcm, MKA on DA and MKO on CMO, each an nfet_01v8_lvt of W 4 L 1 with its drain at VDD and its gate
at VCM. While the tail is off they carry the 0.85 uA of MBA and MBL and hold DA and CMO at 0.29, 0.23 and 0.35 V at
tt, ss_cold and ff_hot (operating point of MBL, MDO and MKO alone with 2 uA into the IB diode). In that state MDO
conducts, its inner nodes sit 5 to 35 mV above VSS and in order, and every device of the stacks on CMO and DA has at
least 0.2 V of VGS, where both of its terminals are positive. In the chain at tt CMO holds 0.30 V from 15 us until the
tail takes over at about 37 us, and the inner nodes of MDO, which come out of the supply ramp up to 0.2 V high, move
towards that state by tens of millivolts instead of sitting at VDS = 0. Once the loop runs, CMO and DA sit between
2 mV below VCM and 40 mV above it, and each keeper carries 5 to 14 fA (step sample 2 at tt, 0.3 ms) and at most 5 pA
at ff_hot, drain junction included, against 0.8 uA in MDO and alike on both sides of the pair. blk_filt gives the same
figures as before at all three corners to four digits (fcm1_pm_deg 64.45 and 64.44 degrees at tt).

A keeper gated from IB holds CMO only at 0.18 V at tt, which leaves the upper stack devices where the source terminal
is negative. vntol of 1e-5 or 1e-6 and 1 GOhm from each inner node of MDO to VSS also took samples 1 and 3 past the
point, but none of them removes the fold. vntol = 1e-6 is the setting that made the supply ramp slow, and 1e-5 was not
timed. xmu = 0.4 stays in [spice] for every simulation. Without it only the cuts of idle and psrr below were run with
the keepers.

Runs with the keepers, 24 Dec 2026:

| Run | Result |
|---|---|
| step at tt, nominal and samples 1 to 3 of the mismatch configuration, whole runs in signoff | No stop. Gains 1978.76 (nominal), 1979.87 and 1981.02 (samples 2 and 3). Sample 1 completes but gives no gain, since its start-up plateau still moves by 0.35 % over its last window (see "Start-up of a mismatched chain"). |
| cuts to 30 us of idle, psrr and linearity at tt, ss_cold and ff_hot, and of idle samples 1 to 3 at tt | all reach 30 us, as they do without the keepers |
| seeds 1 to 40 at tt, both source resistances, cut at 21 to 30 us | no stop in 80 runs, against 5 without the keepers |
| idle and psrr at tt with the clock at 20 us and without xmu, cut at 25 us | both reach 25 us |
| idle at tt, whole run, signoff's deck run by hand | offset -0.223 uV (-0.227 uV before), 266.23 uA in both |

The nominal gain is that of f2948f3 (1978.756). Sample 2 read 1979.67 before: the four new devices take mismatch
draws, so the devices after them in the netlist (the second fcm and the filter's capacitors) draw other values, and
figures of earlier mismatch runs of the filter do not carry over sample by sample. With the keepers left in place but
tied to VSS the same sample reads 1979.82, and its filter gain moves from 4.00003 to 4.00040, against 4.00042 with the
keepers working.

The keepers add no measurable time. The whole idle run at tt took 128664 Newton iterations at 33031 time points,
against 131158 at 33111 before. Three pairs of these runs, each pair side by side, took 132 and 139, 243 and 243, and
227 and 226 CPU-seconds before and after, which follows the load of the machine more than the circuit. The 30 us cuts
above took 61.6 CPU-seconds in all before and 61.2 after.

## Offset with mismatch, sample by sample

The chain's residual offset splits into the first stage's own residual (idle's stage1_offset_uv, read at O1 and
referred through the first-stage gain) and the filter's share, which is the rest. stage1_static gives each sample's
core offset before chopping. Same seeds at tt, whole signoff run at commit 69a82c7, extracted core:

| Sample | Core offset (mV) | First stage (uV) | Chain (uV) | Ripple at O1 (mV) |
|---|---|---|---|---|
| 2 | 0.45 | 3.6 | 2.8 | 16 |
| 3 | -0.42 | 1.0 | 0.5 | 16 |
| 4 | -2.21 | -2.9 | 2.6 | 81 |
| 5 | 0.00 | -5.0 | -4.9 | 0 |
| 6 | 1.56 | -3.3 | -11.5 | 56 |
| 7 | 1.52 | 3.0 | 6.6 | 55 |
| 8 | 0.85 | 6.2 | 0.9 | 31 |
| 10 | 2.42 | -1.8 | 3.1 | 88 |

Samples 1 and 9 gave no idle value (open items). The first stage's residual does not follow its core offset (sample 5
has none and the second largest residual), so it is not the ripple's own error. The filter's share, -8.2 to +5.5 uV,
matches its input-referred sigma of about 1.9 mV divided by the first-stage gain of 500. The residual of the first
stage is left to the charge injection of X1, X2 and X3, which these runs do not split up.

## Block benches at the chain's bias

The block benches of iref, nonov, chop, gmc, filt and fc_out (blk_iref, blk_nonov, blk_chop, blk_gmc, blk_filt,
blk_fcout and blk_fcrestart) used to bias their block with an ideal 2 uA and hold the nodes around it at 0.8 V, and
fc_out's summing nodes took an ideal 30 uA each. They now run the chain in the same deck, with static choppers in
every bench but blk_nonov (RST_N low holds phase 1, and the bench stops if a chopper gate of the chain is off its
phase 1 rail). The reference gives 1.41, 1.95 and 2.61 uA at ss_cold, tt and
ff_hot, VCM is 0.76, 0.80 and 0.84 V, and the first-stage output sits at 0.753, 0.796 and 0.840 V.

| Bench | Block in the chain | Copy beside the chain |
|---|---|---|
| blk_fcout | headroom of every device, output common mode | transimpedance, cmfb loop opened at its ports, power-up from a supply ramp |
| blk_fcrestart | restart of the first stage from O1P = O1N = VDD | |
| blk_iref | currents into the blocks it feeds, VCM, its own supply current | |
| blk_nonov | phases from clkgen into the chopper gates, after the reset ends | |
| blk_chop | | on-resistance at the chain's gate levels and first-stage output common mode |
| blk_gmc | | gm sweep with inputs at the filter output common mode, outputs at VCM and CMI at the chain's |
| blk_filt | | response and common-mode loops with inputs at the first-stage output common mode |

A copy has a reference of its own, so its bias follows the corner as the chain's does, and its sources take the
chain's operating-point values in the control block. The copy of fc_out takes the chain's summing-node current (31.5,
23.8 and 40.7 uA at tt, ss_cold and ff_hot) as a ratio to its own bias current. With ideal sources of that current it
latched at power-up (O1 at 1.70 V, 1 nA of supply current), because the sources drove the summing nodes above VDD
before its reference had started. The blk_iref and blk_nonov decks type out the five instances of hodrel_loops, so
that the reference outputs pass through ammeters and nonov has a supply of its own.

The chain's operating point needs gmin stepping (about 3000 Newton iterations, 4 to 8 s). In a dc sweep the chain
does not converge again from its own solution at the next point, so blk_gmc and blk_filt take their dc levels as
steps of one transient, in which the chain stays at its operating point. blk_nonov runs a chain transient of 22 us
from the operating point. Its time step does not follow the phase edges, which take about 0.2 ns on the real gates:
with a largest step of 10, 5 and 3 ns the dead time at tt came out 14.8, 14.6 and 15.5 ns and the slowest edge 1.8,
1.5 and 1.7 ns, and at 2 ns the run stopped with "timestep too small" at the first PH edge, at the branch of nonov's
supply ammeter. Two pulse sources that drive nothing now place a time point every 50 ps over 30 ns at each phase
change, and a grid twice as dense moved the dead time by 0.01 ns and the slowest edge by 2 %.

Single runs of `signoff sim signoff/hodrel.toml BENCH --corner C` on 25 Dec 2026, before at commit 68a6865 and after
at commit 0f80878, fe_core from its extraction in the chain:

| Figure (bench) | Before tt | ss_cold | ff_hot | After tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| fcout_margin_mv (blk_fcout) | 85.8 | 67.6 | 72.2 | 102.1 | 85.9 | 64.2 |
| worst device (blk_fcout) | MLN | MLP | MQN | MLP | MLN | MQN |
| o1cm_v, V (blk_fcout) | 0.806 | 0.808 | 0.804 | 0.796 | 0.753 | 0.840 |
| idd_ua (blk_fcout) | 89.7 | 90.1 | 89.3 | 82.5 | 57.7 | 113.2 |
| zt_mohm (blk_fcout) | 3123 | 2528 | 777 | 4526 | 4580 | 859 |
| cmfb_dc_db (blk_fcout) | 120.1 | 118.5 | 107.8 | 122.5 | 120.7 | 109.5 |
| cmfb_fu_khz (blk_fcout) | 247 | 252 | 246 | 223 | 160 | 303 |
| cmfb_pm_deg (blk_fcout) | 79.8 | 85.2 | 76.0 | 79.8 | 83.1 | 76.5 |
| o1cm_restart_v, V (blk_fcrestart) | 0.797 | 0.796 | 0.798 | 0.796 | 0.753 | 0.840 |
| restart_us (blk_fcrestart) | 2.13 | 0.55 | 3.37 | 2.16 | 1.24 | 2.37 |
| ib_min_ua (blk_iref) | 1.947 | 1.407 | 2.611 | 1.941 | 1.403 | 2.604 |
| idd_ua (blk_iref) | 29.5 | 21.6 | 39.2 | 29.5 | 21.6 | 39.2 |
| dead_min_ns (blk_nonov) | 16.36 | 19.46 | 14.39 | 15.95 | 18.92 | 14.06 |
| edge_max_ns (blk_nonov) | 0.88 | 1.14 | 0.74 | 0.18 | 0.22 | 0.15 |
| overlap_v, mV (blk_nonov) | 0.06 | 0.04 | 0.12 | 34.3 | 23.5 | 41.8 |
| overlap_b_v, mV (blk_nonov) | 0.03 | 0.03 | 0.02 | 39.0 | 41.7 | 37.2 |
| idd_ua (blk_nonov) | 0.236 | 0.212 | 0.684 | 0.076 | 0.066 | 0.492 |
| ron_max_ohm (blk_chop) | 1689 | 9704 | 915 | 1654 | 5322 | 1029 |
| gm_us (blk_gmc) | 0.539 | 0.508 | 0.585 | 0.538 | 0.500 | 0.595 |
| gm_span_pct (blk_gmc) | 0.98 | 5.82 | 1.68 | 1.05 | 1.73 | 1.35 |
| cm_err_mv (blk_gmc) | 1.39 | 4.22 | 0.08 | 2.56 | 3.78 | 1.85 |
| f0_khz (blk_filt) | 8.19 | 6.88 | 10.03 | 8.18 | 6.77 | 10.21 |
| att_80k_db (blk_filt) | 39.9 | 42.7 | 36.7 | 40.0 | 43.0 | 36.4 |
| gain_fs (blk_filt) | 4.004 | 3.983 | 4.018 | 4.005 | 3.995 | 4.002 |
| idd_ua (blk_filt) | 27.7 | 27.5 | 28.0 | 27.0 | 19.8 | 36.0 |
| fcm1_pm_deg (blk_filt) | 64.4 | 62.9 | 67.3 | 64.5 | 64.1 | 66.1 |
| fcm2_pm_deg (blk_filt) | 77.4 | 75.2 | 79.6 | 77.4 | 76.8 | 78.8 |

fcout_headroom holds at every corner, and ff_hot is now the closest: the load cascodes MQP and MQN keep 64 mV there,
where the reference gives 2.61 uA. fcout_restart recovers at ss_cold within 1.2 us and ends at 0.7535 V, 3.5 mV
above the row's lower limit, because the output common mode follows VCM, which is 0.76 V at that corner. The chop
on-resistance at ss_cold fell because the signal side now sits at 0.753 V instead of 0.8 V, which gives the NMOS of
each gate 47 mV more gate drive at the corner where it has the least. In blk_gmc the centre of the span is now the
chain's common mode (0.764 V at ss_cold), and CMI is the chain's rather than a servo's, so cm_err_mv gives the offset
of node 1 from VCM that the chain's own fcm leaves (2.6, 3.8 and 1.8 mV, as blk_filt's n1cm_v shows). The nonov loads are the
real chopper gates with their wiring, and PH comes from clkgen. They are lighter than the 300 fF per phase that the
bench assumed before, so the edges are about five times faster and nonov draws a third of the current at tt and
ss_cold. The overlap of 24 to 42 mV peaks as the other phase rises, 14 to 19 ns after the first has fallen, so it is
coupling into the low gate line, not a conduction overlap. Every bench now takes 12 to 80 s per
corner, against 1 to 52 s.

## Common-mode buffer loop from a low-impedance source

The loop benches fed both inputs only through the thermopile models, while the step bench also runs the chain from
0 Ohm sources for the gain-loss row. From 0 Ohm, core_loops on the extraction gave a common-mode margin of 57.7, 67.5
and 48.0 degrees at tt, ss_cold and ff_hot, 49.4 at ff, 1.71 V, 85 C and 50.2 at tt, 1.89 V, 85 C (commit 0599f15).
The differential loop kept 86 degrees or more.

R1 carries no common-mode current, so for common mode the followers see only the tail source MFT and transfer about 1,
against 0.28 into R1/2 differentially, and the common-mode loop has 11 dB more gain (45.9 against 34.9 dB at ff_hot).
From 75 kOhm the pair gates follow their tails through the gate capacitance and that loop crosses near 6 MHz. With
the gates held by a low-impedance source it crossed at 19 MHz at ff_hot, where its phase falls steeply (-124 degrees
at 16 MHz, -134 at 20 MHz, -163 at 32 MHz).

The fix is a series RC from the follower tail RC to VSS in each half, 20 kOhm (res_high_po W0.5 L25) and 4.7 pF (an
nfet_01v8 of W80 L8 with its gate at RC, about 0.87 V, in inversion at every corner). RC is the differential loop's
virtual ground, so only the common mode sees the branches. Above about 1 MHz each follower sees R1/2 plus twice the
branch resistance, which lowers the common-mode crossing at ff_hot from 19 to 16 MHz, and the differential loop and
the chain gain are unchanged (step at ss_cold and ff_hot with the first branches: 1941.2 and 1966.7, against 1941.3
and 1966.9). Each nfet is drawn as two 2-finger devices in p-tap rings of their own, since one 4-finger device in a
shared ring left the middle of its diffusion more than 15 um from a tap (LU.2). The core grew from 56998 to
57776 um2.

Five networks were tried, the first two with ideal parts added to the extraction of commit 0599f15 and the other
three drawn. Margins in degrees at ff_hot, the lower of the common-mode and differential margins:

| Network from RC to VSS | 0 Ohm | 10 kOhm | thermopile models | Result |
|---|---|---|---|---|
| 20, 50 or 100 pF alone | 40.8, 48.5, 58.4 | | | the capacitor alone puts a lag where the loop crosses, as the first circuit showed |
| 10 pF with 4 kOhm | 63.6 | 53.4 | 59.3 | |
| 2 x (8 kOhm + 4.7 pF), commit 1442723 | 63.5 | 51.3 | 59.3 | too little margin from 10 kOhm |
| 2 x (16 kOhm + 4.7 pF), not committed | 60.4 | 56.0 | 59.3 | 54.8 from 10 kOhm at ff, 1.71 V, 85 C |
| 2 x (20 kOhm + 4.7 pF), commit 07ec6d7 | 58.8 | 56.8 | 59.3 | kept |

From a source of 10 to 20 kOhm the pair gates and the source make a phase dip to about -124 degrees at 6 to 8 MHz.
Without the branches the loop crossed beyond it, at 10 MHz from 10 kOhm (60.1 degrees at ff_hot). The branches move
that crossing into the dip, and less branch resistance moves it further in. At ff, 1.71 V, 85 C, 20 kOhm per side
gives up 1.3 degrees at 0 Ohm against 16 kOhm for 1.0 degree at 10 kOhm.

Source sweep of both buffer loops on the extraction of commit 07ec6d7, the lower of the common-mode and differential
margins in degrees. The runs used a copy of core_loops with other source resistances in its list (not kept in the
repository), and the 75 kOhm and 0 Ohm figures are core_loops itself:

| Source | tt | ss_cold | ff_hot | ff, 1.71 V, 85 C | tt, 1.89 V, 85 C | ss, 1.71 V, 85 C | ff, 1.71 V, -40 C |
|---|---|---|---|---|---|---|---|
| 0 Ohm | 67.3 | 70.9 | 58.8 | 58.8 | 61.6 | 65.0 | 68.1 |
| 1 kOhm | | | 58.4 | 58.1 | 61.8 | | |
| 3 kOhm | | | 57.9 | 57.1 | 62.0 | | |
| 10 kOhm | 61.3 | 62.9 | 56.8 | 55.8 | 60.8 | 62.1 | 58.3 |
| 20 kOhm | 61.6 | 62.0 | 59.1 | 57.9 | 61.8 | 62.6 | 59.1 |
| 30 kOhm | | | 60.2 | 60.2 | 63.5 | | |
| 75 kOhm (thermopile models) | 61.0 | 64.1 | 59.3 | 59.0 | 60.3 | 61.7 | 60.5 |
| 150 kOhm | | | 64.0 | 63.6 | 63.4 | | |

Every source in the table keeps the loops above 55 degrees with the thermopile model's capacitance (1 pF in four
joints). With 0.4 pF in all, the 75 kOhm source leaves the differential loop 49.6 degrees at ff_hot, as before the
branches, and 30 kOhm leaves the common-mode loop 49.9 degrees.

In the CI run of commit acccb04 every row holds at every corner, and the figures that the branches could move are
unchanged: pm_buffer 61.0, 64.1 and 59.3 degrees, gain 1974.8, 1941.2 and 1966.8, gain_loss 0.029 to 0.061 %, noise
25.9, 27.0 and 25.7 nV/rtHz at tt, ss_cold and ff_hot. The new devices take mismatch draws, so every mismatch sample
changed: core_offset is 1.27 mV 3 sigma on the new draws (2.28 mV in the CI run of commit 0f124f5, and 2.40 mV in a
stage1_static run with the branches of commit 1442723), offset_mismatch -4.6 to +8.5 uV at tt and psrr_mismatch up
to 5.11 uV.
