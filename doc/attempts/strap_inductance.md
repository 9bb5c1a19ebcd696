# strap_inductance

The row holds the loop inductance of the straps and leads between the coil pins and each group of tank capacitance to 0.5 % of the coil, as the kit-rule testbench estimates it from the drawn shapes (`layout/wiring.py`, Ruehli's bar and Grover's filament formulas). Each figure below was measured with `python3 layout/kit_rules.py GDS --top vco_core` on the drawing named. At 0.79 nH the row allows 4.0 pH, which a straight pair of straps reaches in about 10 µm.

| Attempt | What was tried | Worst group | Worst loop | Share of the coil |
|---|---|---|---|---|
| 1 | The tank redrawn around the coil's taps: tank_p and tank_n stripes on TopMetal2 across the bank and varactor rows, TopMetal1 bars along each row, the pair rows beside the bank (24 varactors) | pmos_gate_n | 152.0 pH | 11.6 % of 1.314 nH |
| 2 | The same plan at the retuned sizes (34 varactors, 24 µm band plates), with the wiring capacitance cut by 251 fF: shared varactor gate bars, Metal2 only at the pair units' bus spots, the bank lifted 10 µm and the stripes above it narrowed | pmos_gate_n | 210.1 pH | 26.6 % of 0.79 nH |
| 3 | The stripes above the bank moved to 3 to 16 µm either side of the axis, to shorten the loop to the pair | pmos_gate_n | 190.0 pH | 24.1 % of 0.79 nH, not adopted: the wiring loss rose from 9.05 % to 9.50 % and TopMetal2 reached 0.76 of its current limit |

The worst loops run to the pair's gates and drains, about 190 µm from the pins, beyond the varactor rows and the band bank. The figure cannot reach 4 pH while the pair sits behind the rest of the tank. Meeting it needs a different plan, with the pair at the coil's taps and the other groups fed by broadside strap pairs, or a coil whose taps reach into the tank, and it stays open. The effect on frequency is shown by the recorded wired run (doc/verification.md, Tank wiring).
