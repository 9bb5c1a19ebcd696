Design review
=============

The plan was reviewed before any circuit was drawn. Reviewers with no part in
the plan worked concrete cases through it by reading and arithmetic, and each
finding below was checked against the PDK's figures. The plan was then fixed.
No limit of the specification was eased. A second reading of the plan later
added the cases S1 and S2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Holding Vgs_n + Vsg_p under 0.95 V at quiescent bias at ss_cold puts both
       pairs at threshold, which needs 6 to 9 pF of pair capacitance, so band_high
       fails at every corner.
     - serious
     - The pair is sized to its capacitance share instead and the quiescent
       saturation rule is dropped. The tail must be saturated in steady
       oscillation at ss_cold (period-averaged V(top)). PMOS wells tie to top.
     - tuning at ss_cold (band_high), startup at ss_cold code 7, whole
       (vsd_tail_mv), pn (vsd_tail_quiescent_mv)
   * - R2
     - With KI and the tail flicker both at their budget's edge, the 1/f3 corner
       lands at 567 kHz at ff_hot.
     - serious
     - The budget is the product KI times i_n(500 kHz), at most 0.6 Hz/sqrt(Hz)
       at every corner. The filter has R C^2 of at least 1e-14 ohm F^2 at bcs,
       and the tail's gate current is checked across R.
     - pn at every corner (corner_khz, ki_mhz_per_ma, in_500k_pa)
   * - R3
     - A vtune source of 1 kOhm and 10 pF lets the well follow 17 to 25 % of the
       tank common mode at 20 MHz, so KI and the corner read low.
     - serious
     - vtune is driven through 1 kOhm with 220 pF at the pin. The pn bench prints
       the share that the well follows. KI at 5 MHz is recorded against 20 MHz.
     - pn (vtune_follow_pct), ``make ki-fm``
   * - R4
     - One CI run with fault reruns and the extracted core takes 30 to 49 minutes
       on 8 cores.
     - serious
     - The budget counts faults and both configurations. The model fits from
       block runs. Whole runs end shortly after start-up. Each bench is timed
       once at ss_cold.
     - the bench timing table in the datasheet
   * - R5
     - phase_noise and the band rows were planned on the schematic only, while
       the specification sets them on extracted transistors.
     - serious
     - The drawn core's layout and extracted netlist go on vco_core in the main
       configuration. Until the core is drawn, a pending row says that those
       rows are judged on the schematic.
     - signoff/pending (core not drawn yet)
   * - R6
     - A start-up bench that takes its final swing at the end of a short run
       passes an oscillator that never starts, and a failed operating point
       becomes a transient one with the filter unsettled.
     - serious
     - Runs last at least 100 ns after the kick, the final swing is the envelope
       of the last 20 ns and must be at least 0.3 V and steady within 2 %, t90
       counts from the kick, and the tail gate must start within 1 mV of its DC
       value.
     - startup; a recorded run with en held low prints no t90
   * - R7
     - F of 6 dB is out of reach with a pair near weak inversion, which gives F of
       7 to 7.7 dB.
     - minor
     - The white-term budget is -119 dBc/Hz at tt with F near 7.5 dB and loaded Q
       near 7.5.
     - pn (f_db, q_loaded)
   * - R8
     - At 25 MHz/V the two pushing runs differ by 1 MHz, about the size of the
       trapezoidal period error, and unequal adaptive steps add false pushing.
     - minor
     - Both runs use the same fixed step and whole periods after vtune settles.
       One corner is repeated at half the step.
     - pushing; the recorded half-step run
   * - R9
     - Pushing at vdd +-20 mV runs outside 1.14 to 1.26 V at the extreme corners.
     - minor
     - The 40 mV step stays inside the range.
     - pushing
   * - R10
     - A divide-by-2 on clk_p alone leaves clk_n unloaded.
     - minor
     - Each output drives an identical TSPC divide-by-2.
     - whole (duty_pct of both outputs)
   * - R11
     - The re-enable kick moves the tail current by 5 to 20 % for about 200 us,
       and holding both outputs low fights the buffer's latch.
     - minor
     - The enable switch is on the tail's drain side, the filter resistor is
       bypassed while en is low and for about 1 us after, and the latch is gated
       by en.
     - enable bench (tail current error 1 us and 10 us after en, outputs while off)
   * - S1
     - Tail noise taken from .noise at the quiescent point sees a tail in triode at
       ss_cold, where its gm is a quarter of the saturated value, so the flicker
       figure reads low at the tightest corner.
     - serious
     - The tail's noise current comes from a separate .noise run of vco_tail with
       top held at the period-averaged V(top) of the oscillating transient. The
       quiescent .noise keeps only the pair's share of F.
     - pn (in_500k_pa, corner_khz at every corner; in_500k_quiescent_pa prints the
       quiescent reading beside it for comparison)
   * - S2
     - Magic cannot extract the varactor, so a layout that ties both varactor gates
       to one tank node, or leaves the well off vtune, still matches once the
       project writes the varactors back into the extracted netlist.
     - serious
     - The written-back varactor terminals must come from the drawn shapes and
       their nets, and the planted layout fault is a misconnected varactor gate.
       The core is not drawn yet.
     - signoff/pending (drawn core, layout fault)
