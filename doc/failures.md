# Design failures

Each entry names what failed, why, and what was changed.

## Varactor transients stop above 52 C

Every transient with the varactor failed at its first time point at ff_hot ("timestep too small" on the varactor's well diode), even the varactor alone. The kit's sg13_hv_svaricap model gives its well-to-substrate diode card (dsubw) a junction potential of 0.1 V, which ngspice's temperature scaling drives through zero at 52.47 C. The kit's own record of this failure was closed by raising vj to 0.3357 V, and the installed models do not have that change yet. An earlier workaround set tlevc = 1 instead, under the false belief that later kit releases do so, and it named the varactors by the testbench's schematic paths. The testbenches now apply the kit's fix (vj = 0.3357 V) with altermod to every varactor that `oratank/hot_varactor.py` finds in the simulated netlist. The kit itself is not edited.

## Band too low after widening the pair

With a 1.0 nH coil the first tank covered 3.8 to 2.5 GHz, so the inductance was raised to 1.5 nH. The pair was then doubled in width (to 192 um N and 448 um P) because the oscillating V(top) at ss_cold left the tail only 90 mV. The extra pair, switch and wiring capacitance moved code 0 down to 2.75 GHz at tt, under band_high. The coil was brought back to 1.32 nH, which puts code 0 at the top of the band and code 7 at its bottom with the budget's margins at tt.

## Tail gate leakage across the filter resistor

A thin-oxide tail large enough for the flicker budget (500 to 1500 um2 of gate) leaks 4 to 9 nA of gate current at ff_hot. Across the 4 MOhm filter resistor that shifts the tail gate by 17 to 37 mV, against the 1 mV allowed. The tail, its trim segments and the bias diode are thick-oxide sg13_hv_pmos, whose model shows no gate current and a similar flicker per area. The worst drop across the filter is now 0.62 mV (ff_hot, trim code 3, from the trim pass switches).

## Whole bench too slow for CI

The first whole bench ran 215 s a corner, because the filtered bias needs 1 to 2 us after the supply ramp before en can rise (the diode slews the 64 pF filter with the 50 uA mirror current), and the bench held a 10 ps step over that time. The step limit is now 400 ps, since the oscillating part is limited by the truncation error and not by the step limit, and the clock is measured 40 ns after en instead of 100 ns. Duty and frequency moved by less than 0.01 % against a 100 ps limit.

## Supply pushing over the limit at tt

The first cut pushed 50.8 MHz/V at tt, over the specification's 50 MHz/V. With KI near 38 MHz/mA, the tail current may move only about 0.6 mA/V with the supply, and the mirror (L = 1 um) and the tail (L = 0.5 um) together moved it by about 1.3 mA/V. The mirror is now 40u/4u and the tail, its trim segments and the bias diode L = 1 um at twice the width, which keeps Vdsat and halves the output conductance. Pushing fell to 27.3 MHz/V at tt.

## 1/f3 corner taken from white tail noise

The first phase-noise bench multiplied KI by the whole tail noise current. At 500 kHz that current is mostly white (channel, bulk, well and gate-resistance noise of the wide tail), so the "flicker" term ran parallel to the Leeson term and the crossing fell anywhere from 450 kHz to above 100 MHz. The bench now splits the tail noise from its .noise contributions: every flicker source, with the mirror, bypass and filter noise that the filter shapes, forms the flicker term, and the white rest is added to the 1/f2 floor. Both parts still count in the phase noise at 1 MHz.

## Re-enable settling over the project's row at ff_hot

With the trim segments switched at their gates, the tail current 10 us after en rose was still 0.68 % off its settled value at ff_hot, over the 0.5 % of the enable_settle_10us row. The on pass switch leaked about 0.1 nA of gate current into the filtered bias, and that drop across the 4 MOhm filter settles with the filter's 256 us time constant once the bypass opens. The trim segments now take the filtered bias on their gates directly and are switched in their drains by lv PMOS switches (10 mV drop), so no switch touches the filtered node. The error is 0.32 % at ff_hot.

## Off band switches over the device limits at ff_hot

An off band unit had its switch nodes biased at vdd through 52 kOhm, and the tank swing rode on that bias. At ff_hot, code 0, the node swung from 0.86 to 1.65 V against a gate at 0 V, over the 1.5 V drain-source and 1.6 V terminal limits of sg13_lv. The model cards leave SWSOA at 0, so ngspice gave no warning. The off level now comes from an rppd divider at 5/8 of vdd through the bias inverters, and the tuning testbench prints the largest voltage across any two terminals of the band switches and of the pair. It is 1.28 V at ff_hot.

## Tail bias unsettled after power-up with en high

With en following the supply, the 1.1 us bypass ran out before the 50 uA mirror had slewed the 90 pF of filter and tail gate, and the rest settled through 4 MOhm over 0.36 ms. The tail current was 66 % low 10 us after power-up at tt. A longer bypass timer would have needed more area and still left the re-enable kick (below) slow. The mirror now runs at 1 mA into a diode 20 times wider, which slews the filter in about 0.1 us. The error 10 us after a 20 ns supply ramp was 0.28 % at tt when the mirror was changed. A ramp of 10 us or longer still opens the bypass before the mirror has started, so en is held low until the supply is up, as the datasheet's pin table states.

## Re-enable kick still present at the whole testbench's window

When en rises, the tail's drain falls from vdd to the oscillating level, and the tail's drain capacitance kicks the filtered gate. The bypassed diode restored it with a time constant of about 150 ns, so the tail was still 11 % high 40 ns after en at tt. A CMOS bypass switch was tried and dropped, because its PMOS leaked into the filtered gate at ff_hot (1.6 % error 10 us later). A dummy switch for charge cancellation made the static error worse and was dropped too. The fix is the 1 mA mirror and a 40 um NMOS bypass, which give 0.63 % at 40 ns and 0.27 % 10 us later at tt.

## Tail gate kicked at the start of every oscillating run

Testbenches that start from rest with en high move top by about 0.1 V as the oscillation grows, and the tail's drain capacitance moves the filtered gate by 2 mV (tt) to 7 mV (ss_cold), which the filter holds for 0.4 ms. The tuning testbench therefore read the band with about 7 % more tail current than the steady state at ss_cold. Tuning and pushing now start with top and the tank's common mode at their oscillating averages (an .ic from the previous run) and a 40 mA, 80 ps differential current kick, which puts the tank at full swing at once. The shift is under 0.6 mV, and the runs are half as long. A forced differential .ic on the tank was tried first and dropped, because the coil is a DC short and the released tank rang at several volts.

## Kit varactor generator in Magic fails the DRC

Magic's SVaricap generator drew varactors that the kit's KLayout deck rejects (contact, gate and well rules). The layout script draws the varactor with the kit's KLayout PCell and reads it into Magic with `gds readonly true`. Magic also writes rppd without its EXTBlock layer, so the KLayout deck found no resistors. The script adds EXTBlock to the GDS with a short KLayout step.

## Extracted tank 10 % below the schematic

The first extraction of the drawn core put 447 fF between tank_p and tank_n and about 450 fF more from each tank node to top, vss and vtune, against the 40 fF a node that the schematic had estimated. The band fell by 10 %, and its tuning ratio at ff_hot (1.26) no longer spanned 2.2 to 2.8 GHz with any coil. Two causes were found. Magic counted the varactor cells' own gate-to-gate and gate-to-well capacitance, which the kit's model card already holds (its ck_g12 coupling is 15.7 fF a device, and Magic found 22 fF inside one lone cell). The extracted netlist now takes one lone varactor cell's Magic capacitance off the same net pairs for every varactor, never below zero, and prints what it removed. The pair's source and drain strips also ran up to Metal3, and their sidewalls added about 125 fF a node. They now stay on Metal1 with vias only under their own buses. The differential equivalent fell from 676 fF to 153 fF.

## Coil re-centered on the extracted band

The 1.295 nH coil gave 2.2 % of margin at each band edge on the schematic, but the extracted band at ff_hot sat 1.9 % above the top edge and only 0.5 % inside the bottom one. The coil is now 1.314 nH, which leaves about 1.2 % beyond each edge of the extracted band at ff_hot, the narrowest corner. The extracted tuning ratio at ff_hot (1.30) allows no more on both edges at once.

## Operating points lost with KLU at tt

With KLU and a 1 TOhm shunt on every node, two testbenches lost their operating point at tt. The pn testbench's injection deck (code 2, vtune 0.267 V) found none by gmin or source stepping and fell back to a transient op, which left the filtered gate 2.3 mV above its DC value, so the testbench refused the run. The start-up testbench's transient from rest fell back to a transient op that had not finished after 25 minutes. Plain ops at tt converge only by source stepping, while the other corners and the crossings converge at once. The default solver finds the same operating point at once, and KLU does too when top and the tank's common mode are held at their DC values. Each testbench now takes the gate's DC value from one op (the pn testbench's on the default solver), the start-up testbench holds top and the common mode at their DC values from that op during each transient's operating point, and the tuning, start-up and pushing testbenches refuse any run whose log shows a transient op, as the pn testbench already did. The core configuration's core testbench fell back the same way at tt (2.3783 GHz, against 2.3775 GHz with the DC state held), and now holds top and the common mode as the start-up testbench does.

## Band short of 2.2 GHz at slow transistors with fast passives

The crossings run on the extracted core found code 7 at 2.209 GHz with slow transistors, 0 °C, 1.14 V and low-capacitance passives, 0.4 % above the 2.2 GHz edge. The band is centred on the specification's corners, where slow transistors come with high-capacitance passives, and at ff, 100 °C, 1.26 V with high-capacitance passives code 0 keeps 0.8 % over 2.8 GHz. A coil about 1.2 % larger would meet both crossings with about 0.2 % to spare each, at the cost of half the margin at ff_hot's top edge. It was not applied, because the crossing lies outside the specification's corners. A wider varactor or band bank is the fix that keeps the margins.

## Model fitted from a pure sine read the top band high

The first model testbench drove the core with a pure differential sine at the balance amplitude and took the tank capacitance from the quadrature part of the fundamental current. At tt the model then ran 1.24 % above the transistors at code 0, falling to 0.14 % at code 7. The oscillating tank carries a third harmonic of 5.5 % at code 0 (1.6 % at code 7), and the pair's and varactors' nonlinear capacitance follows the whole waveform: a drive with the oscillator's own third harmonic read 2.1 % more capacitance than the pure sine at the same amplitude, while moving the drive frequency by 1.3 % changed it by under 0.1 %. The drive now carries the third harmonic that the tank impedance gives the core's third-harmonic current, carried from each balance point to the next, and the worst code at tt agrees within 0.18 %.

## Tank wiring hidden by the capacitance-only extraction

The first drawn core hung each varactor row and band unit on 2 to 4 via cuts at the end of TopMetal1 straps 272 µm long, and returned the NMOS pair's source current through single cuts at the row ends. Magic's extraction holds capacitance only, so every testbench passed while the wiring added more tank loss than the coil's own, about 0.2 to 0.4 nH in series with the bank, and more than twice the kit's current a via cut. The tank was redrawn around the coil's taps with full via arrays, and `layout/kit_rules.py` now estimates the series resistance, the strap inductance and the current density from the drawn shapes, each held by a project row.

## Band plan built on a tuning window that a charge pump cannot give

The band was planned for vtune from 0.2 to 0.9 V, which leaves a charge pump 0.2 V from its rails at 1.14 V. Over 0.25 to 0.85 V, the window of a cascoded pump, the varactors swing less, and the least overlap of adjacent codes at ss_cold fell from 29.3 to 17.5 MHz, below the 35 MHz that the band-select search needs. The varactors went from 18 to 34, the band unit's plates from 19.5 to 24 µm a side and its switch from 120 to 150 µm, and the coil from 1.314 to 0.806 nH. Larger plates raise the band step with little more capacitance in the off state, which the switch's junction sets, so they carry most of the added tuning ratio. More varactors restore the overlap that the larger step takes away. The shorter coil costs parallel resistance, so start-up at ss_cold, code 7, is slower (doc/verification.md, Band retune).

## Duty cycle read in 0.24 % steps

ngspice keeps a meas result to 7 significant digits, 1 ps at 2 µs, so the whole testbench read the duty cycle in steps of 0.24 %. The testbench now writes both clocks, and `oratank/duty.py` averages the duty cycle over every cycle of the window from interpolated crossings.

## Layout script joined nets with 24 varactors

The first layout script placed the varactors in rows sized for 18 devices. With the 24 that the retune first asked for, its rows overlapped and joined nets, which the extraction's net check caught. The redrawn script places any even count in rows that it sizes from the count.

## Compact tank drawn with twice the wiring capacitance

With 24 varactors and the 1.314 nH coil, the first compact drawing put the top of code 0 at 2.39 to 2.42 GHz at every corner, against 2.8 GHz. Its tank nets held about 0.57 pF of differential wiring capacitance at the retuned sizes, against about 0.15 pF on the first drawn core. The pair rows' TopMetal1 bars lay over the top and vss buses, full Metal2 strips in the PMOS units doubled their drain-to-source capacitance, and tank_p and tank_n bars ran side by side between the varactor rows. The second drawing shares one gate bar per net between neighbouring varactor rows (every other row is drawn upside down), draws Metal2 only at each strip's bus contact, places each tank bar over its own bus, and narrows the stripes above the bank, which took 251 fF off.

## Tail gate kicked between codes in the tuning testbench

After the retune, the tuning testbench read a tail gate shift of 1.54 mV at ss_cold against its 1 mV row. Each run started from the previous run's averages, and the step from code c at 0.85 V to code c + 1 at 0.25 V moves the tank's capacitance by more than a band step, so the start was far from the new averages and the tail's drain capacitance kicked the filtered gate. The testbench now steps vtune up in even codes and down in odd ones, so that each run starts from a neighbour at the same vtune. The shift is 0.74 mV at ss_cold.

## Operating point lost at ss, 0 C, 1.26 V

The drift run's core testbench found no operating point at ss, 0 °C, 1.26 V at any code: gmin and source stepping failed under KLU, and the transient op stopped on a singular matrix at a resistor's internal node. The crossings run's tuning testbench failed the same way there, and at ff, 100 °C, 1.26 V with wcs passives it reached its operating point only through the transient fallback, which the testbench refuses. The same deck solves with the default solver, and with KLU when every node has a 1e11 ohm shunt instead of 1e12 ohm. The core configuration now uses 1e11 ohm, which draws under 10 pA from the filtered tail gate, a 40 uV drop across its filter. The whole circuit's configuration tried it too, and a sign-off run then found the operating point at tt only through the transient fallback in the tuning, start-up and pushing testbenches, so it keeps 1e12 ohm. The crossings at ss, 0 °C, 1.26 V and at ff, 100 °C, 1.26 V with wcs passives were run with 1e11 ohm in a copy of the project (doc/verification.md, Crossings). A solver setting that finds every operating point of the whole circuit is still to be found.

## First phase-noise run started far from the retuned tank

After the retune, the pn testbench's first oscillating run moved the tail gate by 0.99 mV at tt against the 1 mV row, because it started from fixed values of top and the tank's common mode that suited the first tank (0.9 and 0.46 V, against 0.79 and 0.40 V now). The testbench now repeats its first run from that run's own averages.

## Steady start-up swing read as still moving

A run of the start-up testbench at ss_cold on 2026-12-26 was refused at code 0, vtune 0.85 V: "the swing still moves in the final window". The waveform was steady, with peaks of +0.834 and -0.834 V in every period. The envelope took the peak of |v| less the mean of each one-period window's samples, and the solver's step fell from 4 ps to 0.5 ps around one peak, so that window's mean leaned 20 mV towards it and read 0.854 V against 0.835 V: a 2.4 % spread, over the 2 % steadiness bound. An earlier sign-off run of the same sources had met the bound. The envelope is now half the peak-to-peak of each window, which needs no mean. On the refused run it reads a 0.05 % spread there, and the slowest case, code 7 at vtune 0.25 V, moves from 38.94 to 38.98 ns.

## Planted via fault judged on the unpatched drawing

In a CI run on 2026-12-26, fault_vias was not caught: current_density passed on the fault's copy. signoff builds fault_layout and fault_vias side by side, each in its own copy of the project with what the project had built. The kit's KLayout PCell library writes each preprocessed PCell module under a fixed name in the temporary folder (via_stack_code_pre.py) and removes it once loaded. Both builds wrote and loaded the same file, one removed it first, the other's removal then raised an error that stopped the PCell library's loading, and the varactor PCell was not made. Magic stopped the drawing script on that error but exited with status 0, and the build's check found the good drawing that the copy had brought from build/, so the fault's rows were judged on the unpatched layout. An earlier refusal of a fault run that rebuilt the layout beside fault_startup had the same cause. The layout target now removes the drawing before Magic runs, so a failed script leaves none and the build fails, and it gives each build folder its own temporary folder (build/tmp) for Magic, KLayout and the extraction.
