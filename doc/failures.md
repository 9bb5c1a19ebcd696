# Design failures

Each entry names what failed, why, and what was changed.

## Varactor transients stop above 52 C

Every transient with the varactor failed at its first time point at ff_hot ("timestep too small" on the varactor's well diode), even the varactor alone. The kit's sg13_hv_svaricap model leaves tlevc of its well-to-substrate diode at 0, so ngspice drives the 0.1 V junction potential through zero at 52.5 C and the depletion charge becomes undefined for any positive well bias. The benches now set tlevc = 1 on each varactor's diode model with altermod before every run (benches/hot_varactor.spice), which is the correction that later releases of the kit make in the model card. The kit itself is not edited.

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
