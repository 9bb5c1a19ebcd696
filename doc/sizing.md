# Current-injection sizing

The cross-coupled pair is sized by current injection. Its width is scaled at constant small-signal gm, and at each width the VCO is tuned to 2.5 GHz and a small tone is injected into the tail node `top`. The frequency-modulation part of the sidebands gives KI, the sensitivity of the frequency to the tail current, which turns the tail's flicker current into phase noise. The method comes from *Design of the CMOS Voltage-Controlled Oscillator*, section 4.5.2, which moves the pair's current and width at constant gm to the lowest sideband.

## Sweep

Both pair devices of `cells/vco_pair.sch` are scaled in width by the same factor, with fingers kept near 6 um (N) and 7 um (P). At every width the bench's reference current is set by bisection until the quiescent gm_n + gm_p of one side equals its value at full width and 50 uA (48.78 mS). The VCO is then tuned to 2.5 GHz as the phase-noise bench does, and a 20 MHz tone is injected into `top` through 100 pF and 1 kOhm. Tail is the quiescent current of the NMOS pair. Swing is the differential carrier amplitude (peak) and V(top) the average of the tail node in oscillation.

The table comes from `python3 -m oratank.sizing --corner tt --out doc` (which `make sweep` runs) on the schematic netlists in `build/cells`, at corner tt. Every figure is from the schematic.

## Results

| Scale | Wn (um) | Wp (um) | iref (uA) | Tail (mA) | gm (mS) | Code | vtune (V) | f0 (GHz) | Swing (V) | V(top) (V) | KI (MHz/mA) | AM index |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.70 | 134.4 | 313.6 | 78.43 | 4.239 | 48.90 | 3 | 0.610 | 2.4995 | 1.088 | 1.024 | 16.88 | 0.0048 |
| 0.85 | 163.2 | 380.8 | 56.51 | 3.818 | 48.68 | 3 | 0.664 | 2.4941 | 0.945 | 0.910 | 33.13 | 0.0105 |
| 1.00 | 192 | 448 | 50.27 | 3.562 | 48.94 | 3 | 0.840 | 2.4976 | 0.884 | 0.856 | 38.42 | 0.0128 |
| 1.40 | 268.8 | 627.2 | 41.69 | 3.055 | 48.69 | 2 | 0.867 | 2.4973 | 0.793 | 0.774 | 47.05 | 0.0165 |
| 2.00 | 384 | 896 | 36.23 | 2.692 | 48.99 | 0 | 0.729 | 2.4964 | 0.730 | 0.713 | 59.86 | 0.0206 |

![KI against pair width at constant gm](sizing_ki.png)

## Reading

KI is lowest at width scale 0.7 (134.4 um N, 313.6 um P), 16.88 MHz/mA, 56 % below the 38.42 MHz/mA at full width. The minimum lies at an end of the measured range, so KI may fall further beyond it. Across the measured widths KI moves by 255 %. V(top) in oscillation is 1.024 V there against 0.856 V at full width, so the tail loses 168 mV of headroom at this corner, and the slow corner bounds how far the pair can be narrowed. The AM index per unit of KI stays within 23 % across the sweep, which suggests that KI comes from the swing's response to the tail current (an amplitude-dependent tank capacitance) rather than from the current itself.

## At the slow corner

The same sweep was run at ss_cold (ss, 1.14 V, 0 °C, passives wcs) with `make sweep CORNER=ss_cold`, on the schematic netlists of the drawn sizes (1.295 nH coil, 1 mA bias mirror), for width scales 0.6, 0.7, 0.85 and 1.0. The gm target there is the full-width pair's at 50 uA (33.92 mS).

| Scale | Wn (um) | Wp (um) | iref (uA) | Quiescent pair current (mA) | gm (mS) | Code | vtune (V) | Swing (V) | V(top) (V) | KI (MHz/mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.60 | 115.2 | 268.8 | 200 (limit) | 1.504 | 24.69 | not reached | | | | |
| 0.70 | 134.4 | 313.6 | 200 (limit) | 1.707 | 28.29 | not reached | | | | |
| 0.85 | 163.2 | 380.8 | 200 (limit) | 1.987 | 33.36 | not reached | | | | |
| 1.00 | 192 | 448 | 49.11 | 1.881 | 33.81 | 3 | 0.644 | 0.870 | 0.889 | 29.67 |

A narrower pair cannot reach the full-width gm at ss_cold. The tail leaves saturation at the quiescent point, and the pair's current stops rising however much reference current is given (200 uA, four times the nominal, was the sweep's limit). The sweep therefore ends at the slow corner's headroom before KI turns up, and full width is the only width at which the pair meets its gm with the tail working. The pair keeps 192 um N and 448 um P, and the flicker term is held by the tail's low flicker noise instead (the pn testbench prints KI times the flicker part of the tail noise at 500 kHz, held to 0.6 Hz/sqrt(Hz) by a project row).
