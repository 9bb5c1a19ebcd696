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
| model | an op with en low and a quiescent op; at each code at vtune 0.55 V, two 8 ns driven runs with the coil replaced by a differential sine and its third harmonic; two more at each of four vtune points at code 4; the fitted model at every code; the transistor oscillator at every code, 12 ns from near its final state | fundamental admittance over whole drive periods after 4 ns, balance point between the two runs (doc/datasheet.md, Behavioural model); carrier from zero crossings after 6 ns (transistors) and 15 ns (model); freq_error_pct for each code |
| kit_rules | `layout/kit_rules.py` on the core's GDS | farthest point of N+ active outside NWell from a substrate tie, and counts of wide-metal spacing violations |

Tuning, pushing and pn start each oscillating run with `top` and the tank's common mode at their oscillating averages (an `.ic` carried over from the previous run) and a 40 mA, 80 ps differential current kick, which puts the tank near full swing at once. Starting from rest moved `top` by about 0.1 V, and the tail's drain capacitance kicked the filtered gate by up to 7 mV at ss_cold, which the 4 MOhm filter holds for 0.4 ms. Each of these testbenches prints the gate's largest shift from its DC value over its window (gate_shift_mv). The start-up testbench must start from rest, so it prints the shift and is read with it.

The phase-noise figures are estimates, because ngspice has no periodic noise analysis and its devices are silent in a transient. The pn testbench finds the core's devices in the simulated netlist (`oratank/netlist.py`): the pair by its drain and gate on the two tank nets, the tail group by the nets it reaches from `top`, and the loss as every other noise source. It refuses a run in which any group is empty. It computes:

- F as 1 plus the pair and tail noise at the tank over the tank loss noise, from the `.noise` contributions at quiescent bias at f0. The tail's noise near 2 f0, which is common mode at quiescent bias, is added as (2/pi)^2 of its power, the share that the commutating pair mixes down. The pair's own flicker noise is left out.
- The loaded Q and the parallel resistance from the quiescent differential admittance with the pairs' -(gm_n + gm_p)/2 taken out, and Ps from the oscillating swing. F, Ps and Q therefore come from the quiescent tank and are not a physical set, although their product in Leeson's formula is.
- KI from the frequency-modulation part of the sidebands of a 20 MHz tone injected into `top` through 100 pF and 1 kOhm.
- The tail's noise current from `.noise` of vco_tail's schematic alone, with top held at the period-averaged V(top) of the injection transient. Its flicker sources, with the mirror, bypass and filter noise that the filter shapes, form the flicker term KI^2 i_n^2 / (2 fm^2). Its white rest is added to the Leeson term as the 1/f^2 floor. The corner is where the flicker term meets that floor, searched up to 100 MHz. KI times the tail noise at 500 kHz is printed in total and for its flicker part.

The kit's varactor model stops every transient above 52.47 C (see doc/failures.md). Every testbench applies the kit's own fix, vj = 0.3357 V on each varactor's well-diode card, with altermod. `benches/varactor_fix.spice` writes ngspice's expanded listing at run time and `oratank/hot_varactor.py` turns it into one altermod line per varactor found, so the fix follows the instance names of whatever netlist is simulated. The pn testbench finds the varactors in its own decks.

The main configuration selects KLU, which solves the extracted core's capacitor mesh several times faster. KLU breaks `.noise`, so the pn testbench returns its noise decks to the default solver. KLU's operating point of the whole circuit is fragile at tt: plain ops there need source stepping, and a start from rest without help falls back to a transient op, which leaves the filtered gate millivolts from its DC value. Every testbench therefore takes the gate's DC value from one op (the pn testbench's on the default solver), which holds for every code and vtune because no DC path joins the tank, the band bank or the varactor wells to the tail. The start-up testbench holds top and the tank's common mode at their DC values from that op during each transient's operating point, and still starts from rest. A run whose log shows a transient op is refused.

## Recorded runs

These runs are make targets, outside CI. The first three were run once at tt on the extracted core with the buffer's schematic, on 2026-12-25: the start-up run from the testbenches of commit 6957635, the pushing run from commit ed03330, whose pushing testbench is the same, and the KI run from commit ed03330 with the pn testbench of commit 6957635.

| Run | Command | Result |
|---|---|---|
| Start-up with en held low | `make startup-dead` | the startup bench printed no t90 ("final swing 0.000 V is under 0.3 V: the core did not start"), so the row was not measured |
| Pushing at half the time step | `make pushing-halfstep` | 33.249 MHz/V at a 1 ps step against 33.202 MHz/V at 2 ps, 0.14 % apart |
| KI at 5 MHz against 20 MHz | `make ki-fm` | 36.23 MHz/mA at 5 MHz, 33.89 MHz/mA at 20 MHz (code 3, vtune 0.684 V), 6.9 % apart |
| Current-injection sizing sweep | `make sweep` | doc/sizing.md (schematic, before the core was drawn) |
| Datasheet figures | `make datasheet-plots SIGNOFF_RUN=... RUN_NAME=...` and `make layout-png` | doc/tuning.png, doc/model_tuning.png, doc/phase_noise.png, doc/startup.png and doc/vco_core_layout.png, from the CI sign-off run of commit 91421d8; the model curves run the fitted model at 15 vtune points for every code and corner |

The tail noise that the flicker term uses is taken with top at its oscillating average, from vco_tail's schematic. At ss_cold the quiescent top leaves the tail in triode (V_SD about 50 mV) and gives a lower reading, which is printed only for comparison (in_500k_quiescent_pa).

The well of the varactors follows about 2.6 % of the tank's common mode at 20 MHz (vtune_follow_pct), a little over the plan's 2 %, because the varactor is larger than planned. KI at 5 MHz reads 6.9 % above KI at 20 MHz on the extracted core at tt. The flicker term acts at offsets under 1 MHz, so the 20 MHz figure reads it about 0.6 dB low. Scaled by 1.069, KI times the tail's flicker noise at 500 kHz would be at most 0.55 Hz/sqrt(Hz), at ff_hot in the CI run of commit 6957635 (limit 0.6), and the phase noise at 1 MHz would move by under 0.1 dB, because the flicker term lies 17 dB under the floor there.

## Crossings

Each block's benches were run once, outside CI, at the crossings of process, supply, temperature and passives that the locked corners do not hold, with `signoff sim tests/cases/crossings.toml whole tuning startup pushing enable pn --corner ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs --samples 0` (the command of `make crossings`), on 2026-12-25 from the project at commit ed03330: extracted core, buffer schematic, lumped coil, no mismatch samples. The enable bench runs vco_tail's schematic. One row missed: band_low at slow transistors with fast (low-capacitance) passives, by 8.6 MHz.

| Row | ss, 0 °C, 1.26 V | ff, 100 °C, 1.14 V | ss, 0 °C, 1.14 V, passives bcs | ff, 100 °C, 1.26 V, passives wcs |
|---|---|---|---|---|
| Clock at the divide-by-2 (GHz) | 2.356 | 2.403 | 2.441 | 2.323 |
| Phase noise at 1 MHz (dBc/Hz, estimate) | -117.97 | -115.73 | -118.65 | -115.64 |
| 1/f3 corner (kHz, estimate) | 61 | 74 | 75 | 58 |
| KI times the tail's flicker noise at 500 kHz (Hz/sqrt(Hz)) | 0.35 | 0.49 | 0.36 | 0.44 |
| Lowest frequency, code 7 (GHz) | 2.105 | 2.176 | **2.209, missed** | 2.077 |
| Highest frequency, code 0 (GHz) | 2.874 | 2.838 | 2.896 | 2.822 |
| Least overlap (MHz) | 28.2 | 55.2 | 48.5 | 35.1 |
| Start-up t90, worst of 4 (ns) | 5.0 | 5.0 | 6.9 | 5.4 |
| Supply pushing (MHz/V) | 28.8 | 30.9 | 40.7 | 23.9 |
| Duty cycle, no mismatch (%) | 50.4 to 50.6 | 50.2 | 50.5 | 50.2 to 50.4 |
| Total draw (mW) | 7.11 | 6.79 | 6.07 | 7.96 |
| Largest voltage across two terminals (V) | 1.29 | 1.16 | 1.16 | 1.28 |
| Tail error 1 us / 10 us after en, vco_tail schematic (%) | 0.25 / 0.24 | 0.17 / 0.17 | 0.29 / 0.28 | 0.10 / 0.10 |
| Tail error 40 ns after en, vco_tail schematic (%) | 0.62 | 0.72 | 0.44 | 0.97 |

The band is centred on the specification's corners, where slow transistors come with high-capacitance passives and fast transistors with low-capacitance ones. There code 7 reaches 2.106 to 2.173 GHz and code 0 2.832 to 2.886 GHz (CI run of commit 6957635), about 1.2 % beyond both edges at ff_hot. Low-capacitance passives lift code 7 by 4.9 % with slow transistors (2.209 against 2.106 GHz), and code 7 then stops 0.4 % short of 2.2 GHz, while high-capacitance passives with fast transistors keep code 0 0.8 % over 2.8 GHz. Lowering the band by 0.6 % (a coil about 1.2 % larger) would meet both crossings with about 0.2 % to spare each and halve the margin at ff_hot's top edge. It was not done, because these crossings lie outside the specification's corners (doc/failures.md).

The whole bench's tail gate moved by 1.13 mV at ff, 100 °C, 1.14 V and 1.42 mV at ff, 100 °C, 1.26 V, passives wcs, over its window; the start-up bench starts from rest and moved it by up to 7.3 mV at ss, 0 °C, 1.14 V, passives bcs. Neither figure is gated; they are printed as gate_shift_mv beside the figures they qualify.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, rebuilds and runs against one row or check.

| Fault | Slip | Rebuilds | Caught by |
|---|---|---|---|
| fault_startup | the bias mirror 80 µm wide instead of 800 µm, which cuts the tail current tenfold | netlists, layout and extraction | function_typ at tt: the VCO does not start |
| fault_model | the buffer's amplifier and slicer stages ten times too wide | netlists | power at tt (11.28 mW); the tank capacitance that the model refits rises by 37 to 42 fF at every code |
| fault_layout | a varactor row's tank_n gate bar strapped to tank_p in the layout script | layout | LVS of the core configuration |

fault_model first widened the mirror's reference transistor instead, which doubled the mirror current and raised the tail current that the model refits from 3.67 to 6.2 mA. Run alone it failed the total draw at tt (11.32 mW), but when signoff ran it beside fault_startup, which rebuilds the same layout, the fault copy's extraction check found the reference transistor at its unpatched width and refused the run, which is no catch. The cause was not found. A fault in the buffer, which is simulated from its schematic, rebuilds no layout. The figures in this table come from runs of the patched project at tt on 2026-12-25.

## Bench timing

Each bench was timed at ss_cold on the extracted core, inside the CI run of commit 91421d8, from the file times of its run folder. The run simulated 8 benches at a time on 8 cores, with nothing else running, and took 26 minutes 58 seconds in all (170 CPU-minutes). signoff started the model and enable benches after the whole testbench's mismatch samples, about 16 minutes into the run, so those two end the sign-off.

| Bench | Runs at a corner | Time at ss_cold |
|---|---|---|
| whole | 1, plus 20 mismatch samples | 91 s (63 to 90 s for each sample) |
| tuning | 1 op and 17 transients in one deck | 230 s |
| startup | 1 op and 4 transients from rest in one deck | 446 s |
| pushing | 2 ops and 4 transients in one deck | 106 s |
| pn | 18 decks: transients, an op, `.op`/`.ac`/`.noise` and tail `.noise` | 309 s |
| model | 38 decks: 3 ops, 26 driven runs, the model and 8 oscillator runs | 355 s |
| enable | 1 transient of vco_tail and the IP held off | 398 s |

The 63 runs of the whole testbench, mismatch samples included, take nearly half of the CPU time of the benches.
