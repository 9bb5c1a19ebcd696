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
     - the bench timing table in doc/verification.md
   * - R5
     - phase_noise and the band rows were planned on the schematic only, while
       the specification sets them on extracted transistors.
     - serious
     - The drawn core's layout and extracted netlist go on vco_core in the main
       configuration. Until the core is drawn, a pending row says that those
       rows are judged on the schematic.
     - vco_core's layout and extracted netlist in signoff/oratank.toml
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
     - write_extracted.py; fault_layout in signoff/oratank_core.toml

Review of the first cut
-----------------------

A reviewer with no part in the design read the landed schematics, testbenches,
measurement code and results, and ran short simulations at one corner each.
Each failing case was checked against the netlists and the PDK's model cards.
No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With en tied high through power-up, the bypass timer ran out before the
       50 uA mirror had slewed the 90 pF of filter and tail gate. The tail
       current was 64 % low 2 us after the supply came up at tt, and the rest
       settled through 4 MOhm and 90 pF over 0.36 ms.
     - serious
     - The bias mirror runs at 1 mA (20 copies of the reference device) into a
       diode 20 times wider, so the filter slews in about 0.1 us, well inside the
       1.1 us bypass at every corner. This holds for a supply ramp inside the
       bypass's delay. For slower ramps en must be held low until the supply is
       up, as the datasheet's pin table states.
     - enable testbench, power-up case with en following the supply
       (row powerup_settle, at most 1 % 10 us after a 20 ns supply ramp)
   * - D2
     - An off band switch at ff_hot, code 0, vtune 0.9 V had its node biased at
       vdd with the tank swing on top, 0.86 to 1.65 V against a grounded gate,
       over the 1.5 V drain-source and 1.6 V SOA limits of sg13_lv.
     - serious
     - Off nodes are biased at off_level, 5/8 of vdd from an rppd divider, so the
       swing rides inside the rails.
     - tuning testbench, largest voltage across any two terminals of the band
       switches and of the pair (row device_stress, at most 1.5 V)
   * - D3
     - The whole testbench read its figures 40 to 52 ns after en rose, while the
       tail was still 8 to 11 % above its settled current after the re-enable
       kick through the tail's drain capacitance.
     - moderate
     - The kick is restored through the bypass at its cause: the stronger
       diode and a 40 um bypass switch bring the error under 1 % at the window.
       The window was not moved.
     - enable testbench (row enable_window, error 40 ns after en rises, at most
       1 %); whole prints gate_shift_mv
   * - D4
     - Code 0 at ff_hot sat 1 % above the band's top edge on the schematic, too
       little for the drawn tank's wiring.
     - moderate
     - The coil is 1.295 nH, which balances the two edges at ff_hot with at least
       2 % beyond each on the schematic.
     - tuning at every corner, on the schematic and then on the extracted core
   * - D5
     - KI times the tail noise at 500 kHz was 2 to 2.9 times the plan's budget,
       and no row printed the product.
     - moderate
     - The pn testbench prints KI times the tail noise at 500 kHz, total and
       flicker part. A project row holds the flicker part to 0.6 Hz/sqrt(Hz).
       The injection sweep was run at ss_cold as well (doc/sizing.md).
     - pn at every corner (row flicker_product); recorded sweep
   * - d1
     - The pn testbench stopped at the first code that reached 2.5 GHz, and a
       second code at ff_hot was 0.9 dB worse.
     - minor
     - The estimate is made at every code whose tuning range reaches 2.5 GHz,
       and each is printed and judged.
     - pn
   * - d2
     - Ps and loaded Q come from the quiescent tank, so F, Ps and Q are not a
       physical set, although their phase-noise product is.
     - minor
     - The datasheet says so beside them.
     - doc/datasheet.md, Phase noise
   * - d3
     - The pair's own flicker noise is left out of the estimate.
     - minor
     - The datasheet states the omission beside the estimate.
     - doc/datasheet.md, Phase noise
   * - d4
     - The enable testbench's 1 us sample at tt fell before the bypass opened.
     - minor
     - The first sample is taken 1 us after the bypass has opened, found from
       the bypass signal at each corner.
     - enable (row enable_settle_1us)
   * - d5
     - The varactor workaround claimed a later kit fix that was not taken, and
       named the varactors by the testbench's instance paths.
     - minor
     - The kit's own fix (vj of the dsubw card raised to 0.3357 V) is applied by
       altermod to every varactor found in the simulated netlist by
       ``oratank/hot_varactor.py``, which an integrator can run on any netlist.
     - every hot testbench; tests/test_hot_varactor.py; doc/datasheet.md,
       Integration notes
   * - d6
     - Every testbench that starts from rest kicked the tail gate by up to 7 mV
       at ss_cold, about 7 % of tail current for the rest of the run.
     - minor
     - Tuning, pushing and pn start with top and the tank's common mode at their
       oscillating averages and a current kick to full swing, and print the
       gate's shift. Start-up must start from rest and prints the shift.
     - rows tuning_gate_shift and pushing_gate_shift (at most 1 mV); pn and
       startup print gate_shift_mv

Review of the plan for the drawn core and the model
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Testbenches found the core's devices by schematic paths, which a flat
       extracted core does not have. A partial mend would have sorted every pair
       and tail source into the loss and read the phase noise 9 dB better.
     - serious
     - Devices are found in the simulated netlist (``oratank/netlist.py``):
       varactors by model, the pair by its tank terminals, the tail group by the
       nets it reaches from top. A run whose group is empty is refused.
     - pn on the extracted core; tests on a flat netlist with renumbered names
   * - E2
     - A circuit fault patched into a schematic never reaches a core simulated
       from its layout.
     - serious
     - The layout script takes every size from the netlisted schematics, so a
       slip in a size moves both views. Probed nets are labelled in the top cell.
       The model fault moves the tail current that the model refits and fails
       the total draw.
     - fault_startup and fault_model (each rebuilds the layout and its
       extraction)
   * - E3
     - A model fitted from quiescent runs misses 1 to 2 % at ss_cold.
     - serious
     - The model is fitted from driven runs of the extracted core with the coil
       replaced by a differential sine, at the amplitude where the core cancels
       the coil's loss, found from two runs at each point. The drive carries
       the third harmonic that the tank would hold.
     - model (freq_error_pct at every code and corner)
   * - E4
     - CI would exceed 30 minutes with the extracted core and the faults.
     - serious
     - Tuning and pushing start near full amplitude and run 16 to 22 ns instead
       of 34 to 40 ns. The layout is extracted once. Each testbench was timed at
       ss_cold (doc/verification.md).
     - CI time of each landing
   * - e1
     - An extracted netlist that keeps pre_layout = 1 counts the pair's overlap
       capacitance twice.
     - minor
     - The project's extracted netlist sets pre_layout = 0 on every MOS device.
     - tuning on the extracted core; tests/test_extracted.py
   * - e2
     - The pn testbench's own decks included the hand-written vco_core beside
       the sign-off netlist's.
     - minor
     - The pn decks take vco_core from the sign-off netlist alone and check its
       view.
     - pn
   * - e3
     - The tail-only runs stay on vco_tail's schematic.
     - minor
     - Their figures say so in the log and the datasheet.
     - pn, enable; doc/datasheet.md, Phase noise
   * - e4
     - The core testbench left the tank without its buffer load.
     - minor
     - The core testbench loads the tank with vco_buffer and its two
       divide-by-2 loads.
     - core (signoff/oratank_core.toml)
   * - e5
     - A capacitance-only extraction shows no IR drop on the tail path.
     - minor
     - The tail's supply and top metal are sized from a resistance estimate of
       the drawn widths, stated in the layout script.
     - layout/vco_core.tcl; doc/datasheet.md, Integration notes

Review of the drawn core
------------------------

Three reviewers with no part in the design read the layout script, the
extracted netlist, the testbenches, the model and the datasheet at the head
that ended SIGNOFF PASS on both configurations. One rebuilt the layout and ran
the core testbench with the tank's wiring resistance and strap inductance added
by hand, one ran the tuning and whole testbenches and the compiled model at the
tuning ends, and one followed the README on a clean clone. No limit of the
specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Each varactor row and band unit reached the tank through 2 to 4 via cuts
       at the end of a long strap. The capacitance-only extraction hid 5.6 to
       7.1 mS of added tank loss at tt, more than the coil's own.
     - serious
     - The tank is redrawn compact, with full via arrays on every tank
       connection and bars fed from both ends. The kit-rule script estimates the
       series resistance from each coil pin to each group of tank capacitance
       from the drawn shapes.
     - kit_rules (wiring_loss, at most 10 % of the coil's loss at code 7);
       the recorded wired run (``make wired``)
   * - F2
     - The coil pins sat at the far end of 272 um straps, which put 0.18 to
       0.43 nH in series with the bank and moved the resonance by 2 to 4 %.
     - serious
     - tank_p and tank_n reach the core's edge at the tank's centroid, and the
       kit-rule script estimates the strap and lead inductance to each group.
     - kit_rules (strap_inductance, at most 0.5 % of the coil, G7); the
       recorded wired run
   * - F3
     - The NMOS pair's 3.67 mA left each row through two single-cut stacks, 2.3
       times the kit's limit a cut, with narrow Metal1 rails and a neck.
     - serious
     - Via columns along each row into the vss strip and rails of at least 2 um.
       The kit-rule script measures the current per cut and per um of width on
       the tail, top, pair-source and tank paths.
     - kit_rules (current_density, at most 1 of the kit's limit)
   * - F4
     - ngspice keeps a meas result to 7 digits, which read the duty cycle in
       steps of 0.24 %.
     - serious
     - The whole testbench writes both clocks, and ``oratank/duty.py`` averages
       the duty over every cycle of the window from interpolated crossings.
     - whole (duty rows); tests/test_duty.py
   * - F5
     - The model row compares at mid tune, where the capacitances were fitted,
       and cannot see an error in the model's form or its swing.
     - serious
     - Open. The comparison at both ends of the window and the swing row come
       with the model bench's rework for the band-select search.
     - not covered yet
   * - F6
     - fault_model names the power row, so no model figure is simulated under
       the fault in CI.
     - serious
     - Open. The fault is aimed at a row of the model bench together with the
       search around the model.
     - not covered yet
   * - F7
     - The band plan assumed vtune from 0.2 to 0.9 V, which a charge pump cannot
       give at 1.14 V and ss, 0 C.
     - serious
     - The band rows, the start-up cases, the phase-noise bench's vtune search,
       the model's ends and the plots use 0.25 to 0.85 V, and the tank was
       retuned for that window.
     - tuning at every corner (band_low, band_high, band_overlap)
   * - F8
     - With slow transistors, bcs passives, 0 C and 1.14 V, code 7 reached only
       2.209 GHz.
     - moderate
     - The retuned band keeps 1 % beyond each edge at every corner and at the
       four crossings.
     - project rows band_low_margin and band_high_margin; the recorded
       crossings run (``make crossings``)
   * - F9
     - A least overlap of 29.3 MHz left a nearest-code search about as much
       margin as the drift after lock.
     - moderate
     - At least 35 MHz of overlap between adjacent codes over the window at
       every corner. The spare-margin row comes with the search.
     - tuning (band_overlap_search); the spare-margin row is not built yet
   * - f1
     - Each pair unit's gate was fed through single cuts, about 36 ohm a unit.
     - minor
     - Via arrays on each gate rail, fed at both ends.
     - layout/vco_core.tcl; kit_rules (current_density and the printed
       resistances)
   * - f2
     - The varactor de-embedding removed wiring capacitance that the model card
       does not hold.
     - minor
     - Only the share that the card's ck_g12 term holds is removed (doc/verification.md,
       Extraction).
     - extracted netlist; tuning
   * - f3
     - At ss_cold the fitted loss was negative and floored at zero, so the
       model's swing ran 14 % off.
     - minor
     - Open. It comes with the model bench's rework (F5).
     - not covered yet
   * - f4
     - KI was read at 20 MHz with the injection capacitor uncharged, and the
       datasheet understated what KI's frequency does to the tail's white term.
     - minor
     - The capacitor is precharged, KI is also read quasi-statically with a
       small DC current of each sign at top, and the larger reading is used in
       both terms. A recorded run compares an injection near 1 MHz.
     - pn; the recorded KI comparison (``make ki-1mhz``)
   * - f5
     - ``make run`` printed nothing for minutes and ended with no summary, and
       ``make plots`` rewrote a tracked PNG.
     - minor
     - Progress lines, a summary table at tt, the README's times and load, and
       plots into build/. Only ``make datasheet-plots`` writes into doc/.
     - README commands
   * - f6
     - An integrator lacks the per-code band ends from transistors, the drift,
       the time to a valid clock, the output load, the power by block and the
       views a PLL needs.
     - minor
     - Partly met: the per-code ends at three vtune points and the drift table
       are in the datasheet. The rest comes with the drawn buffer.
     - tuning; the recorded drift run; the rest is not built yet

Review of the plan for the redrawn tank and the band-select search
------------------------------------------------------------------

One reviewer with no part in the plan read the specification, the plan and
the landed project, and worked cases through them by reading and arithmetic on
the CI run's data. The plan was fixed. No limit of the specification was eased.
The findings G2, G3, G4 and G6 concern the band-select search, which is not
built yet, and are covered when it is.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - An injection near 1 MHz costs about 2 us of simulation a code, 54 to 71
       minutes a corner.
     - serious
     - The 20 MHz injection stays, with the capacitor precharged, beside a
       quasi-static reading. One injection near 1 MHz is recorded at tt.
     - pn; the recorded KI comparison
   * - G2
     - A search at M = 512 around the model would take 352 s a corner.
     - serious
     - Comes with the band-select search.
     - not built yet
   * - G3
     - Reading the count two clk_fb edges after the gate closes races the
       synchroniser.
     - serious
     - Comes with the band-select search.
     - not built yet
   * - G4
     - Judging the search margin on the model allows 22 to 28 MHz of error.
     - serious
     - The tuning testbench already runs every code at 0.25, 0.55 and 0.85 V.
       The search's rule on those points comes with the search.
     - tuning (three points a code); the margin row is not built yet
   * - G5
     - The drift budget took only a part of the supply span, and code 0 drifts
       more than code 4.
     - moderate
     - The drift is measured at codes 0, 4 and 7 over 0 to 100 C and 1.14 to
       1.26 V at each process corner.
     - the recorded drift run (doc/verification.md, Drift)
   * - G6
     - A reset test with every input unknown cannot pass.
     - moderate
     - Comes with the band-select search.
     - not built yet
   * - G7
     - A strap inductance of 2 % of the coil moves the frequency by 1 %, the
       whole of band_high's margin at ff_hot.
     - moderate
     - The strap and lead inductance is held to 0.5 % of the coil, and the
       recorded wired run includes tuning at ff_hot.
     - kit_rules (strap_inductance); the recorded wired run
