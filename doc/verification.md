# Verification notes

The testbenches simulate the drawn core from its extracted netlist (`make extracted` writes `build/extracted/own/vco_core.spice`) and the buffer from its schematic (`build/cells/vco_buffer.spice`). The coil is the lumped model of `models/coil.lib` in every view. The tail-only runs (the enable testbench's tails and the pn testbench's tail `.noise`) use vco_tail's schematic, because the extracted core is flat and holds no vco_tail subcircuit. Tables below say which view made each figure.

## How the testbenches measure

| Testbench | What it runs | How the figure is taken |
|---|---|---|
| whole | supply ramp with en low, en high at 2 us, 52 ns of oscillation | divider period over 10 cycles, high time over the mean of 20 clock periods on both outputs, supply current and tail drain averaged over the last 12 ns, tail gate against its value 10 ns before en rises |
| tuning | 8 codes at vtune 0.2 V and 0.9 V, 16 ns each, started near full swing | carrier frequency from zero crossings after 6 ns (`oratank/measure.py`), largest voltage across two terminals of the band switches and the pair, tail gate against its DC value |
| startup | codes 0 and 7 at both vtune ends, 122 ns from a 1 mV kick at 2 ns | envelope per period, final swing over the last 20 ns (at least 0.3 V and steady within 2 %), t90 from the kick, tail gate within 1 mV of its DC value at the start |
| pushing | mid code and mid tune at the low and high end of a 40 mV supply step inside 1.14 to 1.26 V, each after a 12 ns run that finds the oscillating averages | both measured runs at the same 2 ps step, frequency after 6 ns |
| pn | tunes to 2.5 GHz as a PLL would in every code that reaches it, then per code one injection transient, a quiescent `.noise` and `.ac`, and `.noise` runs of vco_tail | see below |
| enable | vco_tail with top held at 0.84 V: en high, low and high again against a settled copy, and a power-up with en following the supply; the whole IP held off | current error 40 ns after en rises (the whole testbench's window), 1 us after the bypass opens and 10 us after en rises, 10 us after the supply is up; both clock outputs while off |
| core | the extracted core with the coil, the buffer and both divide-by-2 loads, mid code and mid tune, 40 ns | carrier over 16 whole periods after 30 ns, only from a swing of at least 0.3 V that moves less than 2 % |
| kit_rules | `layout/kit_rules.py` on the core's GDS | farthest point of N+ active outside NWell from a substrate tie, and counts of wide-metal spacing violations |

Tuning, pushing and pn start each oscillating run with `top` and the tank's common mode at their oscillating averages (an `.ic` carried over from the previous run) and a 40 mA, 80 ps differential current kick, which puts the tank near full swing at once. Starting from rest moved `top` by about 0.1 V, and the tail's drain capacitance kicked the filtered gate by up to 7 mV at ss_cold, which the 4 MOhm filter holds for 0.4 ms. Each of these testbenches prints the gate's largest shift from its DC value over its window (gate_shift_mv). The start-up testbench must start from rest, so it prints the shift and is read with it.

The phase-noise figures are estimates, because ngspice has no periodic noise analysis and its devices are silent in a transient. The pn testbench finds the core's devices in the simulated netlist (`oratank/netlist.py`): the pair by its drain and gate on the two tank nets, the tail group by the nets it reaches from `top`, and the loss as every other noise source. It refuses a run in which any group is empty. It computes:

- F as 1 plus the pair and tail noise at the tank over the tank loss noise, from the `.noise` contributions at quiescent bias at f0. The tail's noise near 2 f0, which is common mode at quiescent bias, is added as (2/pi)^2 of its power, the share that the commutating pair mixes down. The pair's own flicker noise is left out.
- The loaded Q and the parallel resistance from the quiescent differential admittance with the pairs' -(gm_n + gm_p)/2 taken out, and Ps from the oscillating swing. F, Ps and Q therefore come from the quiescent tank and are not a physical set, although their product in Leeson's formula is.
- KI from the frequency-modulation part of the sidebands of a 20 MHz tone injected into `top` through 100 pF and 1 kOhm.
- The tail's noise current from `.noise` of vco_tail's schematic alone, with top held at the period-averaged V(top) of the injection transient. Its flicker sources, with the mirror, bypass and filter noise that the filter shapes, form the flicker term KI^2 i_n^2 / (2 fm^2). Its white rest is added to the Leeson term as the 1/f^2 floor. The corner is where the flicker term meets that floor, searched up to 100 MHz. KI times the tail noise at 500 kHz is printed in total and for its flicker part.

The kit's varactor model stops every transient above 52.47 C (see doc/failures.md). Every testbench applies the kit's own fix, vj = 0.3357 V on each varactor's well-diode card, with altermod. `benches/varactor_fix.spice` writes ngspice's expanded listing at run time and `oratank/hot_varactor.py` turns it into one altermod line per varactor found, so the fix follows the instance names of whatever netlist is simulated. The pn testbench finds the varactors in its own decks.

The main configuration selects KLU, which solves the extracted core's capacitor mesh several times faster. KLU breaks `.noise`, so the pn testbench returns its noise decks to the default solver.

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
