# Current-injection sizing

The cross-coupled pair is sized by current injection. Its width is scaled at constant small-signal gm, and at each width the VCO is tuned to 2.5 GHz and a small tone is injected into the tail node `top`. The frequency-modulation part of the sidebands gives KI, the sensitivity of the frequency to the tail current, which turns the tail's flicker current into phase noise. The method comes from *Design of the CMOS Voltage-Controlled Oscillator*, section 4.5.2, which moves the pair's current and width at constant gm to the lowest sideband.

## Sweep

Both pair devices of `cells/vco_pair.sch` are scaled in width by the same factor, with fingers kept near 6 um (N) and 7 um (P). At every width the bench's reference current is set by bisection until the quiescent gm_n + gm_p of one side equals its value at full width and 50 uA (46.99 mS). The VCO is then tuned to 2.5 GHz as the phase-noise bench does, and a 20 MHz tone is injected into `top` through 100 pF and 1 kOhm. Tail is the quiescent current of the NMOS pair. Swing is the differential carrier amplitude (peak) and V(top) the average of the tail node in oscillation.

The table comes from `python3 -m oratank.sizing --corner tt --out doc` (which `make sweep` runs) on the schematic netlists in `build/cells`, at corner tt. Every figure is from the schematic.

## Results

| Scale | Wn (um) | Wp (um) | iref (uA) | Tail (mA) | gm (mS) | Code | vtune (V) | f0 (GHz) | Swing (V) | V(top) (V) | KI (MHz/mA) | AM index |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.50 | 96 | 224 | 200.00 | 4.118 | 42.63 | not reached | - | - | - | - | - | - |
| 0.70 | 134.4 | 313.6 | 74.84 | 4.008 | 47.13 | 3 | 0.541 | 2.4991 | 1.047 | 0.993 | 20.78 | 0.0068 |
| 1.00 | 192 | 448 | 50.27 | 3.372 | 47.13 | 3 | 0.807 | 2.4974 | 0.868 | 0.846 | 37.91 | 0.0135 |
| 1.40 | 268.8 | 627.2 | 41.20 | 2.911 | 47.05 | 2 | 0.834 | 2.4974 | 0.778 | 0.765 | 47.27 | 0.0176 |
| 2.00 | 384 | 896 | 34.98 | 2.540 | 46.91 | 0 | 0.685 | 2.4959 | 0.711 | 0.703 | 59.89 | 0.0224 |

![KI against pair width at constant gm](sizing_ki.png)

At width scale 0.5 no reference current up to 200 uA reaches the nominal gm, because the tail leaves saturation at the quiescent point and the pair's current stops rising. The row shows the quiescent point at that limit, and has no KI.

## Reading

KI is lowest at width scale 0.7 (134.4 um N, 313.6 um P), 20.78 MHz/mA, 45 % below the 37.91 MHz/mA at full width. The minimum lies at an end of the measured range, so KI may fall further beyond it. Across the measured widths KI moves by 188 %. V(top) in oscillation is 0.993 V there against 0.846 V at full width, so the tail loses 148 mV of headroom at this corner, and the slow corner bounds how far the pair can be narrowed. The AM index per unit of KI stays within 13 % across the sweep, which suggests that KI comes from the swing's response to the tail current (an amplitude-dependent tank capacitance) rather than from the current itself.
