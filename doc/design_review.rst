Design review
=============

The plan of Hodrel was reviewed before design work, by working concrete cases through it at the worst corner. Each
row below gives a failing case that the review showed, its severity, the fix taken in the plan or the circuit, and the
bench, make target or row that covers it. Results quoted here name the run that gave them. A second reading of the
plan added cases 11 to 13, which were checked by simulation on the first circuit.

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
     - blk_fe sweeps VCMI from 0.6 to 1.0 V at every corner and prints each device's margin over Vdsat and the
       window (window_low_mv, window_high_mv), held to 30 mV by the rows fe_window_low and fe_window_high.
       ``make crossings`` runs it at ss, 1.71 V, 85 C and ff, 1.71 V, -40 C. At ss_cold the window is 120 mV below
       and 90 mV above 0.85 V, so the fallback was not taken.
   * - 2
     - The open-loop feedback pair with shared or VDD wells transfers gm/(gm + gmb), about 0.75, and the chain gain
       becomes 2440 to 2800.
     - high
     - Each feedback follower in its own n-well on its own source.
     - blk_fbgm prints the transfer against 1/R2 (fb_err_pct), held to 0.5 % by the row fb_transfer. It is
       -2.7 %, -0.7 % and -3.1 % at tt, ss_cold and ff_hot, so the row is open (design notes).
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
     - The loops bench prints main_dc_db at every corner, held to 46 dB by the row main_loop_dc. The idle run with
       2 mV forced into the output stage is not built yet and stands in the pending list.
   * - 5
     - The boost was sized on half the real slope, and with Cp = 1.5 pF the MIM corner moves gain loss to +1.2 % at
       ff_hot.
     - high
     - Cp from the fe_core operating point and kept small, (500/k) Cb about 0.9 Cp at tt.
     - step and boost at every corner (boost prints cp_pf). The first circuit gave Cp = 0.059 pF at tt and
       overcompensated (gain_loss -0.73 %), so the R2 taps moved to one unit from the centre (design notes). The run
       with the capacitor corner against the transistor corner is not built yet and stands in the pending list.
   * - 6
     - Small NMOS loads lift the buffer noise from 15 to 22 nV/rtHz through their flicker noise.
     - medium
     - Pair devices of 200 um2 or more, NMOS loads of 100 um2 or more, one follower tail at the centre of R1,
       degenerated summing-node sources.
     - noise at every corner, with the ten largest device contributions at fch in its log. The NMOS loads of the
       buffers still dominate (about 17 nV/rtHz each at tt), and the row noise is open.
   * - 7
     - The 2.5 mV (3 sigma) core offset needs about 200 um2 per lvt pair device.
     - medium
     - Pair area stated, wells on the tails.
     - idle prints ripple_mv. The 10-sample run of the static first stage is not built yet and stands in the
       pending list.
   * - 8
     - R2/R1 from units at w = 0.35 um matches to 0.85 %, three times the budget.
     - medium
     - R1 of 32 units at w = 0.5 um, R2 of 250 units.
     - ``make mismatch`` runs step on 10 seeds at tt and ss_cold (the row gain_mismatch of records/mismatch.toml)
       and records the result in doc/records.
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
   * - 11
     - The supply-tone bench ran a perfectly matched circuit, so the tone at 2 kHz was numerical noise whatever the
       real rejection.
     - high
     - psrr also runs with fixed-seed mismatch at every corner.
     - The row psrr_mismatch holds psrr.tone_uv to 20 uV on 3 seeds at every corner.
   * - 12
     - Opening one buffer loop at a time hides the poor margin of their common mode, since R1 loads the followers
       only differentially.
     - high
     - The loops bench opens both buffer loops together, in common mode and differentially, and reports the lower
       margin. The first circuit failed this (12 degrees) and was compensated again (design notes).
     - loops (buf_pm_deg), row pm_buffer.
   * - 13
     - Filter cells sharing a node had parallel common-mode loops, whose margin a one-cell bench overstates.
     - high
     - One common-mode control (fcm) for each filter node, serving every cell that drives it.
     - loops (fcm_pm_deg) opens each node's single loop, row pm_filter_cm. blk_filt prints both.
