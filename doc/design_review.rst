Design review
=============

The plan of Hodrel was reviewed before design work, by working concrete cases through it at the worst corner. Each
row below gives a failing case that the review showed, its severity, the fix taken in the plan or the circuit, and the
bench, make target or row that covers it. Results quoted here name the run that gave them. A second reading of the
plan added cases 19 to 21, which were checked by simulation on the first circuit. A review of the first circuit, which
read its netlists and ran the step bench again, found cases 11 to 18 (second table), and a review of the drawn
core found cases 22 to 26 (third table), which also holds case 27 from a later run of the buffer loops.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Standard PMOS pairs have no headroom. At VCMI = 0.75 V and ss, -40 C the buffer tail would sit above VDD, and
       lvt followers would put the buffer output near 0 V.
     - high
     - lvt pairs, followers, feedback pair and X1. Pair wells on their tails, follower wells on their sources.
       VCMI = 0.85 V. The NMOS fallback is taken only if less than 30 mV remains on a side at ss_cold.
     - blk_fe sweeps VCMI from 0.75 to 0.95 V in the chain at every corner and prints each device's margin over
       Vdsat and the window (window_low_mv, window_high_mv), held to 50 mV by the rows fe_window_low and
       fe_window_high, and the worst margin at 0.85 V, held to 30 mV by fe_margin. ``make crossings`` runs it at ss,
       1.71 V, 85 C and ff, 1.71 V, -40 C. At ss_cold the window covers the whole sweep, 100 mV on each side, so the
       fallback was not taken.
   * - 2
     - The open-loop feedback pair with shared or VDD wells transfers gm/(gm + gmb), about 0.75, and the chain gain
       becomes 2440 to 2800.
     - high
     - Each feedback follower in its own n-well on its own source.
     - blk_fbgm prints the transfer against 1/R2 (fb_err_pct), held to 0.5 % by the row fb_transfer. With a local
       loop at each R2 end and fb_gm at the chain's operating point it is -0.14 %, -0.11 % and -0.12 % at tt,
       ss_cold and ff_hot (signoff sim of 25 Dec 2026 at commit 9dd8a09, design notes).
   * - 3
     - The first filter cell sat at another common mode than the others, so the filter gain fell to 1.3 to 2.3.
     - high
     - One common mode, VCM = 0.8 V, for the first-stage output and every filter node.
     - blk_gmc prints gm over an input common mode of 0.6 to 1.0 V. The step bench prints filter_gain, the ratio of
       the chain gain to the first-stage gain in the same run, held to 4 +-1 % by the row filter_gain.
   * - 4
     - No budget covered the first stage's DC gain. Plain X3 loads give a loop gain of 10 to 40, 3 to 9 % of gain
       error, and refer the class-A offset to 8 to 16 uV at the input.
     - high
     - Cascoded loads with X3 at their low-impedance nodes.
     - The loops bench prints main_dc_db at every corner, held to 46 dB by the row main_loop_dc (66.9 dB at
       ff_hot). ``make review`` runs idle at tt with 2 mV more threshold on one class-A device, which moved the
       input-referred offset by 0.044 uV (doc/records/review.txt).
   * - 5
     - The boost was sized on half the real slope, and with Cp = 1.5 pF the MIM corner moves gain loss to +1.2 % at
       ff_hot.
     - high
     - Cp from the fe_core operating point and kept small, (500/k) Cb about 0.9 Cp at tt.
     - step and boost at every corner (boost prints cp_pf). The first circuit gave Cp = 0.059 pF at tt and
       overcompensated (gain_loss -0.73 %), so the R2 taps moved to one unit from the centre (design notes).
       ``make review`` runs step and boost with the capacitor and resistor corners against the transistor corner
       (ss, 1.71 V, -40 C with low capacitors, and ff, 1.89 V, 85 C with high ones) and records them in
       doc/records/review.txt: gain_loss 0.098 % and 0.052 %, boost loop gain 0.0025 and 0.0028, Cp 0.15 pF.
   * - 6
     - Small NMOS loads lift the buffer noise from 15 to 22 nV/rtHz through their flicker noise.
     - medium
     - Pair devices of 200 um2 or more, NMOS loads of 100 um2 or more, one follower tail at the centre of R1,
       degenerated summing-node sources.
     - noise at every corner, with the ten largest device contributions at fch in its log (row noise, see case
       16).
   * - 7
     - The 2.5 mV (3 sigma) core offset needs about 200 um2 per lvt pair device.
     - medium
     - Pair area stated, wells on the tails.
     - idle prints ripple_mv. stage1_static gives the static first stage's offset on 10 samples at tt as the input
       that a servo needs to null its output, held to 2.5 mV (3 sigma) by the row core_offset. The schematic gave a
       sigma of 1.38 mV (signoff sim), the extraction a 3 sigma of 5.9 mV (whole signoff run at commit 69a82c7).
       The lvt pairs match at 10.5 mV um, so 200 um2 was too small. Pairs of 800 um2 and load source resistors of
       16 units (commit 3f48186) give 2.3 mV 3 sigma from the device shares in the design notes, and the extracted
       core reads 2.66 mV over the row's ten samples (signoff sim at commit c8c8779), so the row is still open.
       The pair area is held by the buffer-loop margin (core_buffer_pm 55.8 deg at ff_hot).
   * - 8
     - R2/R1 from units at w = 0.35 um matches to 0.85 %, three times the budget.
     - medium
     - R1 of 32 units at w = 0.5 um, R2 of 250 units.
     - ``make mismatch`` runs step on 10 seeds at tt and ss_cold (the row gain_mismatch of records/mismatch.toml)
       and records the result in doc/records/mismatch.txt. At commit f2948f3, 11 of 20 runs gave gains of 1956.9 to
       2007.8, and the other nine did not settle or stopped. At commit c8c8779, 19 of 20 runs gave 1989.3 to 2001.8
       at tt and 1962.3 to 1983.0 at ss_cold. tt sample 6 did not settle on its 0.6 ms step plateau (fit residual
       0.0102 % of the step, 0.01 % allowed), so the item stays open.
   * - 9
     - A synchronised CHOP_EN cannot set the chopper phase in .op, .ac or .noise.
     - medium
     - Static-chopper benches hold RST_N low.
     - noise and loops fail if a chopper phase (P1, P1B, P2, P2B, PH) is not at a rail in their .op.
   * - 10
     - Capacitance at each R2 end is flipped by X4 at every edge and costs 0.16 % of gain per 10 fF.
     - medium
     - At most 30 fF per end, in the gain budget.
     - fb_gm carries the estimated well, drain and wiring capacitance at each end (75 fF after the followers grew,
       over the budget), and the step bench includes it.
   * - 19
     - The supply-tone bench ran a perfectly matched circuit, so the tone at 2 kHz was numerical noise whatever the
       real rejection.
     - high
     - psrr also runs with fixed-seed mismatch at every corner.
     - The row psrr_mismatch holds psrr.tone_uv to 20 uV on 3 seeds at every corner.
   * - 20
     - Opening one buffer loop at a time hides the poor margin of their common mode, since R1 loads the followers
       only differentially.
     - high
     - The loops bench opens both buffer loops together, in common mode and differentially, and reports the lower
       margin. The first circuit failed this (12 degrees) and was compensated again (design notes).
     - loops (buf_pm_deg), row pm_buffer.
   * - 21
     - Filter cells sharing a node had parallel common-mode loops, whose margin a one-cell bench overstates.
     - high
     - One common-mode control (fcm) for each filter node, serving every cell that drives it.
     - loops (fcm_pm_deg) opens each node's single loop, row pm_filter_cm. blk_filt prints both.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The step windows closed before the first stage settled (time constant about 90 us), so the gain read 0.67 %
       low at tt and more at ss_cold, and R2 had been sized on that bias.
     - high
     - Every plateau is judged by its chopper-period means and is either settled to 0.05 % of its step or
       extrapolated by one exponential whose residual, span and correction are checked. R2 stays at 254 units on the
       settled gains.
     - step, idle and linearity fail a plateau that is neither; tests/test_settling.py checks a known time constant
       and an unsettled plateau.
   * - 12
     - The 0 Ohm step run at ff_hot did not finish, an idle seed stopped in the filter's common-mode control, and CI
       took 57 minutes.
     - high
     - vntol = 1e-4 for every simulation (the supply ramp's sub-threshold chatter), a thermopile common mode that
       ramps with the supply, the filter cut from 365 to 188 transistors, shorter plateaus with fitted settling, the
       psrr gain from an .ac of the same deck.
     - Every chain bench at every corner in CI; doc/records/ci-times.txt holds each run's time. The CI run of commit
       620ca75 took 27.6 minutes on 8 cores, with no run stopped; four runs with mismatch did not settle and stand
       in the open items. The CI run of commit f3010cb took 28.8 minutes on 8 cores, and every run settled.
   * - 13
     - Offset with mismatch was judged at tt only, while the X3 loads sat at the triode edge at ss_cold.
     - high
     - Cascode biases from replica stacks, degenerated sinks and split devices in fc_out.
     - The locked row offset_mismatch_corners (idle on 3 seeds at ss_cold and ff_hot), and the row fcout_headroom
       (blk_fcout, every fc_out device 50 mV over Vdsat at every corner, 67.6 mV at ss_cold at worst).
   * - 14
     - BP - SP of the split devices fell to about 0.05 V at ff_hot against a Vdsat near 0.16 V.
     - high
     - The split gate and the NMOS cascode gate come from one replica stack of the sink and split drops.
     - fcout_headroom at every corner, and ``make crossings`` at the two crossed corners.
   * - 15
     - A positive common-mode loop through the feedback-pair tails had a gain near 3, so pm_cmfb could not be read,
       and with O1 at VDD the X3 loads only just met the demand of the split.
     - high
     - A local loop at each R2 end with regulated cascode tails, and CMFB pairs that let the loads take three times
       their working current when O1 is high.
     - loops prints cmfb_pm_deg for the whole common-mode loop only while the parasitic path's gain (cmpar_gain,
       row cm_parasitic, 0.5) stays below 1; the row fcout_restart starts the first stage from O1P = O1N = VDD at
       ss_cold and requires the output common mode back within 0.75 to 0.85 V. The local loops and the tail
       boosters of fb_gm are opened one at a time at their own ports by loops, rows fb_end_pm and fb_boost_pm
       (55 degrees).
   * - 16
     - Noise of 44.4 to 46.9 nV/rtHz: the buffer loads and the 1:4 split of fc_out.
     - medium
     - Larger buffer loads at the same W/L with degeneration, quieter input switches, degenerated sinks, and a split
       set by resistors.
     - noise at every corner with its ten largest contributions: 25.5 to 25.7 nV/rtHz on the extracted core (CI run
       of commit f3010cb), so the row noise is met with more than 15 % margin and the stretch row (25) is not.
   * - 17
     - The feedback pair transferred 2.4 to 3.0 % short and the buffer loops had 31.5 to 35.7 dB, so the gain moved
       by about 3 % over the corners and 1 % per 100 mV of thermopile common mode.
     - medium
     - A local loop at each R2 end, so the transfer no longer rests on the followers' gm.
     - fb_transfer at every corner; step at every corner. blk_fe prints the buffer loop gain (buf_dc_db), which has 35.6
       to 41.4 dB on the extracted core since the pair cascodes hang from their own tails (commit 3bb083b), against the
       plan's 52 dB. ``make common-mode`` (doc/records/common-mode.txt) gave 1988.8 at 0.80 V and 1990.9 at 0.90 V at tt
       at that commit, 0.11 % per 100 mV of thermopile common mode, where commit b9dfa15 gave 1964.1 and 1984.7, 1.0 %
       per 100 mV. The buffer loops stay short of the plan. With the 800 um2 pairs (CI run of commit f3010cb) they
       have 42.0, 35.7 and 30.4 dB at tt, ss_cold and ff_hot, and the gain is 1993.4, 1971.4 and 1964.2.
   * - 18
     - The clock divider keeps its state in dynamic latches and loses it in about 90 us at ff_hot with CLK stopped.
     - medium
     - Static logic from SystemVerilog through the flow, run in the chain as the same logic.
     - logic_bench, logic_reset, flow_route, flow_slack and flow_derate are met, and the chain runs clkgen's
       SystemVerilog in d_cosim. clkgen_hold holds the phase over 200 us stops of CLK at every corner, and chain_clock
       counts wrong half-periods in the step run (runs of commit b365bec).

Review of the drawn core
------------------------

The landing with the drawn core was read netlist by netlist once more, with single blocks simulated at the bias that
the chain's own reference gives and the chain run at tt and at both crossings. It found cases 22 to 26.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Block benches biased their block with an ideal 2 uA, while iref gives 1.41 uA at ss_cold and 2.61 uA at
       ff_hot. At the real bias the pair cascode MC1A kept 7.8 mV over Vdsat at a thermopile common mode of 0.85 V at
       ff_hot and was in triode at 0.80 V, and the drawn core alone read 49.9 degrees in place of 55.8.
     - high
     - Every block bench runs its block in the chain or, where a drive or probe needs a copy, feeds the copy from its
       own iref at the chain's operating point. The cascode-gate diodes MCD1 and MCD2 grew from W1 to W2.5, which
       moves Vsd from the pairs to the cascodes.
     - blk_fe in the chain (rows fe_window_low and fe_window_high at 50 mV, fe_margin at 30 mV at 0.85 V), core_loops
       in the first stage fed from iref (row core_buffer_pm), and every other block bench at the chain's bias (design
       notes).
   * - 23
     - The local loops at each R2 end and the tail boosters of fb_gm had no port pair and no row.
     - medium
     - Each of them is brought out as a port pair, closed in cfia and opened by loops.
     - Rows fb_end_pm and fb_boost_pm, 55 degrees at every corner. fc_out's replica biases are diodes fed by mirrors
       and close no loop.
   * - 24
     - The crossing record showed the feedback pair before its local loops (fb_err_pct -2.38 % and -2.67 %) with no
       row or open item.
     - medium
     - The record is made again on the present design, with every block bench at the chain's bias.
     - ``make crossings`` (doc/records/crossings.txt).
   * - 25
     - The extraction coupled the inputs unequally: XP to BO1 13.0 fF against XN to BO2 1.6 fF, XP to VSS 29.9 fF
       against 42.4 fF, BP to BST 10.0 fF against BN 4.4 fF.
     - low
     - The wiring of the two halves is mirrored, track for track and spine for spine.
     - The extraction gives 0.37 and 0.37 fF, 45.1 and 45.2 fF, 1.71 and 1.68 fF (design notes); idle and step run
       on it.
   * - 26
     - Plateaus held only on CI's seeds: on another draw one ss_cold run of idle had not settled at 0.9 ms, and the
       first-stage ripple reached 89 mV at ff_hot.
     - medium
     - The chopper now starts about when the first stage is biased, because a stage that waits in phase 1 runs its
       output off by its core offset and starts chopping up to 75 mV from its final level (design notes). The
       larger buffer pairs lower the core offset and with it the ripple. The 200 uV plateau of idle is held for
       1.05 ms, since samples with a large core offset carry a wobble that a fit of a shorter plateau does not pass.
     - ``make idle-draw`` (doc/records/idle-draw.txt), idle on ten samples at tt and ss_cold from a seed that CI does
       not use: all 20 runs settle, with offsets of -14.1 to +14.4 uV and ripple up to 78 mV. The row core_offset.
   * - 27
     - From 0 Ohm sources the common-mode buffer loop kept 48.0 degrees at ff_hot.
     - high
     - 20 kOhm with 4.7 pF per side from the follower tail RC to VSS (design notes).
     - Row core_buffer_pm_rs0 and ``make loop-crossings``.
