# Verification notes

Every figure on this page comes from the schematic netlists (`build/cells`, netlisted from `cells/*.sch`) with the estimated wire loads of `cells/vco_core.spice` and `cells/oratank.spice`. None comes from the model or an extracted layout, because neither exists yet.

## How the benches measure

| Bench | What it runs | How the figure is taken |
|---|---|---|
| whole | supply ramp with en low, en high at 2 us, 52 ns of oscillation | divider period over 10 cycles, high time over the mean of 20 clock periods on both outputs, supply current and tail drain averaged over the last 12 ns |
| tuning | 8 codes at vtune 0.2 V and 0.9 V, 34 ns each | carrier frequency from zero crossings after 20 ns (`oratank/measure.py`) |
| startup | codes 0 and 7 at both vtune ends, 122 ns from a 1 mV kick at 2 ns | envelope per period, final swing over the last 20 ns (at least 0.3 V and steady within 2 %), t90 from the kick, tail gate within 1 mV of its DC value |
| pushing | mid code and mid tune at the low and high end of a 40 mV supply step inside 1.14 to 1.26 V | both runs at the same 2 ps step, frequency after 20 ns |
| pn | tunes to 2.5 GHz as a PLL would, then one injection transient, a quiescent `.noise` and `.ac`, and two `.noise` runs of vco_tail | see below |
| enable | vco_tail with top held at 0.84 V, en high, low and high again, against a settled copy; the whole IP held off | current error 1 us and 10 us after en rises; both clock outputs while off |

The phase-noise figures are estimates, because ngspice has no periodic noise analysis and its devices are silent in a transient. The pn bench computes:

- F as 1 plus the pair and tail noise at the tank over the tank loss noise, from the `.noise` contributions at quiescent bias at f0. The tail's noise near 2 f0, which is common mode at quiescent bias, is added as (2/pi)^2 of its power, the share that the commutating pair mixes down.
- The loaded Q and the parallel resistance from the quiescent differential admittance with the pairs' -(gm_n + gm_p)/2 taken out, and Ps from the oscillating swing.
- KI from the frequency-modulation part of the sidebands of a 20 MHz tone injected into `top` through 100 pF and 1 kOhm.
- The tail's noise current from `.noise` of vco_tail alone, with top held at the period-averaged V(top) of the injection transient. Its flicker sources, with the mirror, bypass and filter noise that the filter shapes, form the flicker term KI^2 i_n^2 / (2 fm^2). Its white rest (channel and parasitic-resistance noise of the tail devices) is added to the Leeson term as the 1/f^2 floor. The corner is where the flicker term meets that floor, searched up to 100 MHz.

The kit's varactor model stops every transient above 52.5 C (see doc/failures.md), so every bench sets tlevc = 1 on the varactors' well diodes with altermod before it runs (`benches/hot_varactor.spice`).

## Recorded runs

These runs are make targets, outside CI. Each was run once at tt on the schematic.

| Run | Command | Result |
|---|---|---|
| Start-up with en held low | `make startup-dead` | the startup bench printed no t90 ("final swing 0.000 V is under 0.3 V: the core did not start"), so the row was not measured |
| Pushing at half the time step | `make pushing-halfstep` | 27.28 MHz/V at a 1 ps step against 27.25 MHz/V at 2 ps, 0.1 % apart |
| KI at 5 MHz against 20 MHz | `make ki-fm` | 38.42 MHz/mA at 5 MHz, 38.40 MHz/mA at 20 MHz (code 3, vtune 0.836 V) |
| Current-injection sizing sweep | `make sweep` | doc/sizing.md |

The tail noise that the flicker term uses is taken with top at its oscillating average. At ss_cold the CI run above gives 37.4 pA/sqrt(Hz) at 500 kHz there, against 26.6 pA/sqrt(Hz) with top at its quiescent value, where the tail sits in triode (V_SD 50 mV). The quiescent reading is printed only for comparison (in_500k_quiescent_pa).

The well of the varactors follows 1.9 to 2.7 % of the tank's common mode at 20 MHz (vtune_follow_pct), a little over the plan's 2 %, because the varactor is larger than planned. KI at 5 MHz, where the 220 pF pin capacitor holds the well better, agrees with KI at 20 MHz within 0.1 %.

## Crossings

Each block's benches were run once, outside CI, at the crossings that the specification's ranges allow, with `make crossings` (configuration `tests/cases/crossings.toml`, schematic, no mismatch samples). Every row held.

| Row | ss, 0 °C, 1.26 V | ff, 100 °C, 1.14 V | ss, 0 °C, 1.14 V, passives bcs | ff, 100 °C, 1.26 V, passives wcs |
|---|---|---|---|---|
| Clock at the divide-by-2 (GHz) | 2.340 | 2.361 | 2.415 | 2.292 |
| Phase noise at 1 MHz (dBc/Hz, estimate) | -118.0 | -116.2 | -118.6 | -115.5 |
| 1/f3 corner (kHz, estimate) | 64 | 86 | 80 | 63 |
| Lowest frequency, code 7 (GHz) | 2.065 | 2.125 | 2.162 | 2.032 |
| Highest frequency, code 0 (GHz) | 2.886 | 2.834 | 2.901 | 2.823 |
| Least overlap (MHz) | 18.5 | 43.5 | 36.1 | 25.5 |
| Start-up t90, worst of 4 (ns) | 5.1 | 5.1 | 7.4 | 5.8 |
| Supply pushing (MHz/V) | 13.5 | 30.0 | 27.3 | 23.1 |
| Duty cycle, no mismatch (%) | 50.5 | 50.0 | 50.5 | 50.2 to 50.4 |
| Total draw (mW) | 5.93 | 6.03 | 5.31 | 6.86 |
| Tail error 1 us / 10 us after en (%) | 0.17 / 0.08 | 0.29 / 0.28 | 0.20 / 0.20 | 0.33 / 0.11 |

The narrowest margins are band_high with fast transistors against slow passives (22 MHz) and band_low with slow transistors against fast passives (38 MHz).

## Bench timing

Each bench was timed once at ss_cold on the schematic, inside the CI run above, which ran 8 simulations at a time on 8 cores. The whole CI run took 13.5 minutes and 97 CPU-minutes.

| Bench | Runs at a corner | Time at ss_cold |
|---|---|---|
| whole | 1, plus 20 mismatch samples | 79 s (49 to 57 s at other corners and samples) |
| tuning | 16 transients in one deck | 344 s |
| startup | 4 transients in one deck | 315 s |
| pushing | 2 transients in one deck | 82 s |
| pn | 9 transients, 1 `.op`/`.ac`/`.noise`, 2 tail `.noise` | 184 s |
| enable | 1 transient | 14 s |
