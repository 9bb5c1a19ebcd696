# Verification notes

The testbenches simulate the drawn core from its extracted netlist (`make extracted` writes `build/extracted/own/vco_core.spice`) and the buffer from its schematic (`build/cells/vco_buffer.spice`). The coil is the lumped model of `models/coil.lib` in every view. The tail-only runs (the enable testbench's tails and the pn testbench's tail `.noise`) use vco_tail's schematic, because the extracted core is flat and holds no vco_tail subcircuit. Tables below say which view made each figure.

## How the testbenches measure

| Testbench | What it runs | How the figure is taken |
|---|---|---|
| whole | nominal run: supply ramp with en low, en high at 2 us, 52 ns of oscillation; each mismatch sample: the operating point at full supply with en low, en high at 10 ns, 46 ns of oscillation | divider period over 10 cycles (5 in a sample), both clocks written and their duty cycle averaged by `oratank/duty.py` over every whole cycle of the last 12 ns (6 ns in a sample) from interpolated crossings of vdd/2, supply current and tail drain averaged over the same window, tail gate against its value 10 ns before en rises |
| tuning | 8 codes at vtune 0.25, 0.55 and 0.85 V, 16 ns each, started near full swing, vtune stepped up in even codes and down in odd ones | carrier frequency from zero crossings after 6 ns (`oratank/measure.py`), largest voltage across two terminals of the band switches and the pair, tail gate against its DC value |
| startup | codes 0 and 7 at both vtune ends, 122 ns from a 1 mV kick at 2 ns | envelope as half the peak-to-peak of each period, final swing over the last 20 ns (at least 0.3 V and steady within 2 %), t90 from the kick, tail gate within 1 mV of its DC value at the start |
| pushing | mid code and mid tune at the low and high end of a 40 mV supply step inside 1.14 to 1.26 V, each after a 12 ns run that finds the oscillating averages | both measured runs at the same 2 ps step, frequency after 6 ns |
| pn | tunes to 2.5 GHz over vtune 0.25 to 0.85 V as a PLL would in every code that reaches it, then per code one injection transient, two quasi-static runs, a quiescent `.noise` and `.ac`, and `.noise` runs of vco_tail | see below |
| enable | vco_tail with top held at 0.84 V: en high, low and high again against a settled copy, and a power-up in a 20 ns supply ramp with en following the supply; the whole IP held off | current error 40 ns after en rises (the whole testbench's window), 1 us after the bypass opens and 10 us after en rises, 10 us after the 20 ns supply ramp; both clock outputs while off |
| core | the extracted core with the coil, the buffer and both divide-by-2 loads, mid code and mid tune, 40 ns | carrier over 16 whole periods after 30 ns, only from a swing of at least 0.3 V that moves less than 2 % |
| model | an op with en low and a quiescent op; at each code at vtune 0.55 V, two 8 ns driven runs with the coil replaced by a differential sine and its third harmonic; two more at each of four vtune points at code 4; the fitted model at every code; the transistor oscillator at every code, 12 ns from near its final state | fundamental admittance over whole drive periods after 4 ns, balance point between the two runs (doc/datasheet.md, Behavioural model); carrier from zero crossings after 6 ns (transistors) and 15 ns (model); freq_error_pct for each code |
| kit_rules | `layout/kit_rules.py` on the core's GDS | farthest point of N+ active outside NWell from a substrate tie, counts of wide-metal spacing violations, and the tank wiring's loss, strap inductance and current density (see Tank wiring) |

Tuning, pushing and pn start each oscillating run with `top` and the tank's common mode at their oscillating averages (an `.ic` carried over from the previous run) and a 40 mA, 80 ps differential current kick, which puts the tank near full swing at once. Starting from rest moved `top` by about 0.1 V, and the tail's drain capacitance kicked the filtered gate by up to 7 mV at ss_cold, which the 4 MOhm filter holds for 0.4 ms. Each of these testbenches prints the gate's largest shift from its DC value over its window (gate_shift_mv). The start-up testbench must start from rest, so it prints the shift and is read with it.

The phase-noise figures are estimates, because ngspice has no periodic noise analysis and its devices are silent in a transient. The pn testbench finds the core's devices in the simulated netlist (`oratank/netlist.py`): the pair by its drain and gate on the two tank nets, the tail group by the nets it reaches from `top`, and the loss as every other noise source. It refuses a run in which any group is empty. It computes:

- F as 1 plus the pair and tail noise at the tank over the tank loss noise, from the `.noise` contributions at quiescent bias at f0. The tail's noise near 2 f0, which is common mode at quiescent bias, is added as (2/pi)^2 of its power, the share that the commutating pair mixes down. The pair's own flicker noise is left out.
- The loaded Q and the parallel resistance from the quiescent differential admittance with the pairs' -(gm_n + gm_p)/2 taken out, and Ps from the oscillating swing. F, Ps and Q therefore come from the quiescent tank and are not a physical set, although their product in Leeson's formula is.
- KI twice: from the frequency-modulation part of the sidebands of a 20 MHz tone injected into `top` through 100 pF and 1 kOhm, with the tone started where its steady current crosses zero so that the capacitor starts charged, and quasi-statically from two 16 ns runs at the same fixed 2 ps step with 75 uA of each sign added at `top`. The larger reading sets both terms that KI scales, the tail's flicker and the tail's white noise moved to the carrier.
- The tail's noise current from `.noise` of vco_tail's schematic alone, with top held at the period-averaged V(top) of the injection transient. Its flicker sources, with the mirror, bypass and filter noise that the filter shapes, form the flicker term KI^2 i_n^2 / (2 fm^2). Its white rest is added to the Leeson term as the 1/f^2 floor. The corner is where the flicker term meets that floor, searched up to 100 MHz. KI times the tail noise at 500 kHz is printed in total and for its flicker part.

The kit's varactor model stops every transient above 52.47 C (see doc/failures.md). Every testbench applies the kit's own fix, vj = 0.3357 V on each varactor's well-diode card, with altermod. `benches/varactor_fix.spice` writes ngspice's expanded listing at run time and `oratank/hot_varactor.py` turns it into one altermod line per varactor found, so the fix follows the instance names of whatever netlist is simulated. The pn testbench finds the varactors in its own decks.

The main configuration selects KLU, which solves the extracted core's capacitor mesh several times faster. KLU breaks `.noise`, so the pn testbench returns its noise decks to the default solver. KLU's operating point of the whole circuit is fragile at tt: plain ops there need source stepping, and a start from rest without help falls back to a transient op, which leaves the filtered gate millivolts from its DC value. Every testbench therefore takes the gate's DC value from one op (the pn testbench's on the default solver), which holds for every code and vtune because no DC path joins the tank, the band bank or the varactor wells to the tail. The start-up testbench holds top and the tank's common mode at their DC values from that op during each transient's operating point, and still starts from rest. A run whose log shows a transient op is refused.

## Extraction

The varactor's model card holds one capacitance beside each gate's own: ck_g12 between gate 1 and gate 2, equal to (ck0 + ckw·w + ckwnx·w/(Nx·Ny))·Nx·Ny, which is 15.69 fF for the 9.74 × 0.3 µm, Nx = 10 device. The card sets lov = 0 and has no gate-to-well or gate-to-substrate term. Magic finds 22.0 fF between the gates of a lone varactor cell, 5.05 and 5.21 fF from the gates to the well and about 1.1 fF from each gate to the substrate. `layout/write_extracted.py` therefore takes off only the card's share of the gate-to-gate figure, 15.69 fF a varactor and 533.4 fF for the 34 varactors, and keeps the rest as wiring. The netlist's header states the amount removed. The first drawn core's netlist removed all of the lone cell's capacitance and left out about 56 fF differential at 18 varactors.

Over and above the varactor cells' own, the drawn tank nets hold 146.5 fF between tank_p and tank_n, 201 and 181 fF to vss, 118 fF each to top and 34 and 35 fF to vtune (tank_p and tank_n), 318 fF differential in all. The pair units carry Metal2 only at their bus contacts, because full Metal2 strips double the drain-to-source capacitance. Every other varactor row is drawn upside down so that neighbouring rows share one gate bar per net, and the schematic lists those 16 varactors with tank_n as gate 1, which changes nothing electrically because the device's two gates are alike.

## Tank wiring

The kit-rule testbench also estimates the tank's wiring from the drawn shapes, because the extracted netlist holds capacitance only (`layout/wiring.py`). Each net is cut into a grid of metal pixels and via cuts with the kit's sheet and via resistances, and each group of tank capacitance (varactor gates, band units, pair drains and gates) is solved from the coil pins. Three rows hold its figures:

- the loss that the series resistance adds at code 7, against the coil's own loss read from `models/coil.lib` (at most 10 %);
- the largest loop inductance of the straps and leads between the coil pins and any group, from Ruehli's bar and Grover's filament formulas, against the coil (at most 0.5 %);
- the worst DC plus RF rms current per via cut and per µm of metal on the tail, top, pair-source and tank paths, against the kit's DC limits (at most 1). DC currents are taken at the largest trim code, RF currents at 2.8 GHz with 0.63 V peak a side. The limits are those of the *SG13G2 Process Specification*, and for TopMetal2 and TopVia2, which it does not list here, the kit's technology LEF (16 mA/µm and 10 mA a cut).

The tests in `tests/test_wiring.py` draw a small cross-coupled core at test time and put each estimate just inside and just outside its limit. A layer without a limit, a missing label or an unreadable coil fails the testbench.

The inductance row is not met (doc/attempts/strap_inductance.md). The worst loops run to the pair's gates and drains, about 190 µm from the coil pins behind the varactor rows and the band bank.

`make wired` hangs the estimated resistances on the extracted core and the strap inductance in series with the coil's pins, because signoff accepts only resistors and capacitors in an extraction. The inductance of each pin is each group's loop weighted by its share of the tank capacitance, which is an upper bound where groups share a strap. At ff_hot, code 0, the band units sit behind their off switches and are left out. It reruns tuning and start-up at ss_cold and tuning at ff_hot beside the same runs without the wiring.

It was run once on 2026-12-25 from the project at commit 07b7647, whose drawing is the same as today's (the later change to the layout script was checked by a GDS XOR). The estimate gave a wiring loss of 9.23 % of the coil's at code 7 (0.94 mS), a worst series resistance of 4.4 ohm, a worst loop of 210 pH (26.1 % of the coil) and a worst current of 0.52 of the kit's limit. Each coil pin carries 54.8 pH at code 7 and 68.1 pH at code 0.

| Bench | Corner | Row | Limit | Unit | Extracted core | With wiring R and L | Change | Status with wiring |
|---|---|---|---|---|---|---|---|---|
| tuning | ss_cold | band_high | at least 2.8 | GHz | 2.86451 | 2.68327 | -0.1812 | missed |
| tuning | ss_cold | band_low | at most 2.2 | GHz | 2.07164 | 1.94882 | -0.1228 | met |
| tuning | ss_cold | band_overlap | at least 0 | MHz | 35.1106 | 33.535 | -1.576 | met |
| tuning | ss_cold | device_stress | at most 1.5 | V | 1.15831 | 1.15925 | +0.00094 | met |
| tuning | ss_cold | tuning_gate_shift | at most 1 | mV | 0.74165 | 0.579141 | -0.1625 | met |
| startup | ss_cold | startup | at most 50 | ns | 38.9368 | 29.4865 | -9.45 | met |
| tuning | ff_hot | band_high | at least 2.8 | GHz | 2.84678 | 2.62372 | -0.2231 | missed |
| tuning | ff_hot | band_low | at most 2.2 | GHz | 2.16455 | 2.0032 | -0.1614 | met |
| tuning | ff_hot | band_overlap | at least 0 | MHz | 64.675 | 58.247 | -6.428 | met |
| tuning | ff_hot | device_stress | at most 1.5 | V | 1.27327 | 1.27266 | -0.00061 | met |
| tuning | ff_hot | tuning_gate_shift | at most 1 | mV | 0.173692 | 0.213124 | +0.03943 | met |

With the wiring, start-up at ss_cold is faster (29.5 against 38.9 ns), and no row but band_high moves past its limit. Its inductance lowers the band by 6.3 % at ss_cold and 7.8 % at ff_hot, so band_high is missed by 4.2 % and 6.3 % with it. The band's margins of about 1 % cannot absorb an inductance of 14 to 17 % of the coil. This holds only as far as the upper bound of the estimate does, and it stays open with the inductance row.

## Band retune

The band is judged over vtune 0.25 to 0.85 V, the window of a cascoded charge pump at 1.14 V. Over that window the first drawn core's varactors (18 devices) swung too little: the least overlap at ss_cold fell to 17.5 MHz and the band's tuning ratio fell short of what 1 % beyond each edge at the crossings needs. The tank was retuned with the tuning testbench on the extracted core, one trial at a time.

| Trial | Varactors, band plate, switch, coil | Drawing | ss_cold f7 at 0.25 V, f0 at 0.85 V (GHz) | ff_hot f7, f0 (GHz) | Least overlap, ss_cold (MHz) |
|---|---|---|---|---|---|
| 0 | 18, 19.5 µm, 120 µm, 1.314 nH | first drawn core | 2.1106, 2.8712 | 2.1788, 2.8182 | 17.5 |
| 1 | 24, 20.9 µm, 138 µm, 1.314 nH | first compact drawing | 1.8359, 2.4270 | 1.8993, 2.3969 | 25.9 |
| 2 | 30, 22.8 µm, 150 µm, 1.314 nH | first compact drawing | 1.6814, 2.2680 | 1.7487, 2.2455 | 27.4 |
| 3 | 30, 26 µm, 150 µm, 1.314 nH | first compact drawing | 1.5699, 2.2564 | 1.6503, 2.2337 | 7.3 |
| 4 | 34, 24 µm, 150 µm, 0.79 nH | second compact drawing | 2.0923, 2.8935 | 2.1865, 2.8759 | 35.8 |
| 5 | 34, 24 µm, 150 µm, 0.806 nH | second compact drawing | 2.0716, 2.8645 | 2.1646, 2.8468 | 35.1 |

Larger band plates raise the step with little more capacitance in the off state, which the switch's junction sets, so they carry the tuning ratio (trial 3). More varactors restore the overlap that the larger step takes away, at about three times their swing in fixed capacitance. The second drawing took 251 fF of wiring capacitance off the tank, and the coil was then set to centre the band between ff_hot's two edges. Trial 5 is the design. The project rows band_low_margin (at most 2.178 GHz), band_high_margin (at least 2.828 GHz) and band_overlap_search (at least 35 MHz) hold it at every corner.

Against the first drawn core (CI run of commit 91421d8), the CI run of commit 20c454a shows what the retune cost and gave. The slowest start-up, ss_cold code 7, went from 8.5 to 38.9 ns (limit 50 ns), because the shorter coil gives the tank less parallel resistance, and the swing at tt fell from 0.86 to about 0.66 V. The worst phase noise at 1 MHz went from -115.65 to -119.62 dBc/Hz (ff_hot), and the worst 1/f3 corner from 77 to 45 kHz, because KI fell with the larger tank capacitance. Pushing fell from 33.2 to at most 20.2 MHz/V, and the total draw stayed at 6.87 mW. The band keeps 1 % beyond each edge at every corner and crossing, where the first band kept 1.2 % at ff_hot and missed one crossing.

## Drift

The band-select search's margin rests on how far a code drifts after lock at a fixed vtune. `make drift` runs the core testbench (extracted core, coil, buffer and divide-by-2 loads, vtune 0.55 V) at codes 0, 4 and 7 over 0 and 100 °C and 1.14 and 1.26 V with each process corner's transistors and passives, 36 runs. It was run once on 2026-12-25 from the project at commit 97921b5. Over temperature is the larger change at either supply, over supply the larger at either temperature, and the whole span covers all four points, since a search at one end may be followed by a hold at the other.

| Process and passives | Code | Frequency (GHz) | Over temperature (MHz) | Over supply (MHz) | Whole span (MHz) |
|---|---|---|---|---|---|
| tt | 0 | 2.7282 to 2.7418 | 11.7 | 2.0 | 13.6 |
| tt | 4 | 2.3625 to 2.3719 | 9.1 | 0.7 | 9.4 |
| tt | 7 | 2.1590 to 2.1678 | 8.7 | 0.6 | 8.8 |
| ss, wcs | 0 | 2.7404 to 2.7533 | 11.5 | 1.5 | 12.9 |
| ss, wcs | 4 | 2.3295 to 2.3397 | 10.0 | 0.9 | 10.3 |
| ss, wcs | 7 | 2.1084 to 2.1205 | 10.7 | 3.8 | 12.0 |
| ff, bcs | 0 | 2.7147 to 2.7289 | 11.9 | 3.1 | 14.2 |
| ff, bcs | 4 | 2.3929 to 2.4022 | 7.8 | 1.5 | 9.2 |
| ff, bcs | 7 | 2.2087 to 2.2161 | 7.0 | 0.7 | 7.4 |

The frequency rises with temperature at every code. Code 0 drifts most, up to 14.2 MHz, and code 7 at ff least. The core testbench prints the frequency to 0.1 MHz.

## Recorded runs

These runs are make targets, outside CI, each run once on 2026-12-25. The wired, drift and crossings runs are described in their own sections above and below.

| Run | Command | Project and view | Result |
|---|---|---|---|
| KI near 1 MHz against the two CI readings | `make ki-1mhz` | commit 07b7647, extracted core at tt | at code 3, vtune 0.706 V: 3.37 MHz/mA from a 1 MHz injection, 8.27 MHz/mA from the 20 MHz injection and 8.45 MHz/mA quasi-statically |
| Settled mismatch starts against ramped ones | `make whole-start-check` | the first drawn core (commit c028205's layout) with this project's whole testbench, samples 1 to 3 | at tt and ss_cold the settled start agrees with a ramped start of the same sample in the same window within 0.1 % of clock frequency, 0.02 points of duty, 0.8 % of draw and 0.9 % of swing |
| Start-up with en held low | `make startup-dead` | commit 6957635, first drawn core at tt | the startup bench printed no t90 ("final swing 0.000 V is under 0.3 V: the core did not start"), so the row was not measured |
| Pushing at half the time step | `make pushing-halfstep` | commit ed03330, first drawn core at tt | 33.249 MHz/V at a 1 ps step against 33.202 MHz/V at 2 ps, 0.14 % apart |
| Current-injection sizing sweep | `make sweep` | schematic, before the core was drawn | doc/sizing.md |
| Datasheet figures | `make datasheet-plots SIGNOFF_RUN=... RUN_NAME=...` | the CI sign-off run named in the datasheet | doc/tuning.png, doc/model_tuning.png, doc/phase_noise.png, doc/startup.png and doc/vco_core_layout.png |

The start-up and pushing runs were not repeated on the retuned tank.

KI is read in CI twice, from the sidebands of a 20 MHz injection and quasi-statically from a DC current of each sign at top, and the larger reading sets both terms that KI scales. Below 20 MHz the injected tone is scaled down with its frequency, so that the modulation index stays small. At tt the quasi-static reading is the larger by 2 % (8.45 against 8.27 MHz/mA at code 3). The 1 MHz injection reads 3.37 MHz/mA, 60 % below both. Its cause was not established: the varactor well follows the tank's common mode through the vtune pin's 1 kOhm and 220 pF, whose pole lies near 0.7 MHz, so the well follows most near 1 MHz and least at DC and 20 MHz, which would lower KI there, but the small tone at 1 MHz may also read low. The CI readings are the larger either way. Because KI scales the tail's white term as well as the flicker term, a KI 2 % higher moves the 1 MHz figure by about 0.1 dB. On the first drawn core at tt the quasi-static reading was 2.2 to 2.4 % above the 20 MHz one and moved the 1 MHz figure by 0.08 dB, not by nothing, as the first datasheet said.

The tail noise that the flicker term uses is taken with top at its oscillating average, from vco_tail's schematic. At ss_cold the quiescent top leaves the tail in triode and gives a lower reading, which is printed only for comparison (in_500k_quiescent_pa).

The whole testbench reads the duty cycle from the written clocks over every whole cycle of its window, from crossings of half the supply interpolated between time points, so the figure no longer carries the 0.24 % step of a meas result. duty_pct is the clock farther from 50 %, and both clocks are printed beside it. The post script fails any run whose start does not match its sample number. The tests in `tests/test_duty.py` cover clocks of known duty, unequal clocks in both orders, and missing, garbled and truncated files.

## Crossings

The tuning testbench was run once, outside CI, at the crossings of process, supply, temperature and passives that the locked corners do not hold, with `signoff sim tests/cases/crossings.toml tuning --corner ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs --samples 0` on 2026-12-25: ff_hot_low and ss_cold_bcs from the project at commit 97921b5, ss_cold_high and ff_hot_wcs again with the 1e11 ohm node shunt of commit 2609f25, which the first run lacked (doc/failures.md). Extracted core, buffer schematic, lumped coil. Every band row, with the project's 1 % margins and 35 MHz overlap, holds at all four.

| Row | ss, 0 °C, 1.26 V | ff, 100 °C, 1.14 V | ss, 0 °C, 1.14 V, passives bcs | ff, 100 °C, 1.26 V, passives wcs |
|---|---|---|---|---|
| Lowest frequency, code 7 at 0.25 V (GHz), at most 2.178 | 2.0763 | 2.1649 | 2.1699 | 2.0704 |
| Highest frequency, code 0 at 0.85 V (GHz), at least 2.828 | 2.8598 | 2.8494 | 2.8718 | 2.8373 |
| Least overlap (MHz), at least 35 | 35.0 | 65.3 | 56.8 | 44.1 |
| Largest voltage across two terminals (V) | 1.28 | 1.15 | 1.16 | 1.28 |
| Tail gate shift (mV) | 0.39 | 0.18 | 0.56 | 0.17 |

The tightest crossings are the two that the first band missed: code 7 with slow transistors and low-capacitance passives keeps 1.4 % below 2.2 GHz, and code 0 with fast transistors and high-capacitance passives 1.3 % above 2.8 GHz. The other testbenches (whole, startup, pushing, enable, pn) were not rerun at the crossings on the retuned tank; their crossings figures of the first drawn core no longer apply.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, rebuilds and runs against one row or check.

| Fault | Slip | Rebuilds | Caught by |
|---|---|---|---|
| fault_startup | the bias mirror 80 µm wide instead of 800 µm, which cuts the tail current tenfold | netlists, layout and extraction | function_typ at tt: the VCO does not start |
| fault_model | the buffer's amplifier and slicer stages ten times too wide | netlists | power at tt (11.28 mW); the tank capacitance that the model refits rises by 37 to 42 fF at every code |
| fault_layout | the gate bar shared by the two lowest varactor rows drawn on tank_p instead of tank_n in the layout script | layout | LVS of the core configuration |
| fault_vias | in the lowest varactor row, each gate comb reaches its TopMetal1 bar through one riser with a single Via4 cut | layout and extraction | current_density of the core configuration: 1.2 mA through the cut, 3.0 times the kit's 0.4 mA (the good drawing's worst is 0.52); the wiring loss also rises from 9.05 to 10.84 % at 0.79 nH |

fault_model first widened the mirror's reference transistor instead, which doubled the mirror current and raised the tail current that the model refits from 3.67 to 6.2 mA. Run alone it failed the total draw at tt (11.32 mW), but when signoff ran it beside fault_startup, which rebuilds the same layout, the fault copy's extraction check found the reference transistor at its unpatched width and refused the run, which is no catch. The cause was found later (Design failures, "Planted via fault judged on the unpatched drawing"): two layout builds side by side removed each other's temporary PCell file, and a failed drawing left the copy's unpatched one in place. A fault in the buffer, which is simulated from its schematic, rebuilds no layout. The figures in this table come from runs of the patched project at tt on 2026-12-25.

## Bench timing

Each bench was timed in the CI run of commit 20c454a from the file times of its run folders. The run simulated 8 benches at a time on 8 cores, with nothing else running. The whole run took 33 minutes 5 seconds (171 CPU-minutes), over the 30 minutes allowed, and both fault sets were caught (fault_startup and fault_model in the whole circuit's configuration, fault_layout and fault_vias in the core's).

| Bench | Runs at a corner | Time at tt / ss_cold / ff_hot (s) |
|---|---|---|
| whole | 1, plus 20 mismatch samples started settled | 734 / 815 / 962 in all, 29 to 103 s a run |
| tuning | 1 op and 25 transients in one deck | 460 / 424 / 475 |
| startup | 1 op and 4 transients from rest in one deck | 529 / 485 / 540 |
| pushing | 2 ops and 4 transients in one deck | 107 to 109 |
| pn | about 23 decks: transients, quasi-static runs, an op, `.op`/`.ac`/`.noise` and tail `.noise` | 483 to 546 |
| model | 38 decks: 3 ops, 26 driven runs, the model and 8 oscillator runs | 399 to 451 |
| enable | 1 transient of vco_tail and the IP held off | 54 to 268 |

The mismatch samples of the whole testbench start from their operating point with en low at full supply and run 46 ns, against 2.05 us for the nominal run, against 63 to 90 s a sample in the CI run of commit 91421d8.

The CI run of commit 2b2bae0 on 2026-12-26 ran on a machine with 8 cores at 2.0 GHz. It took 64 minutes 34 seconds (337 CPU-minutes). The whole circuit's spec check took 2689 s, and its longest single runs were pn at ff_hot (1071 s), startup at tt (1070 s) and pn at tt (1062 s), against the 30 minutes that signoff allows a run. An earlier CI run on the same machine, of commit 3fca356, took 79 minutes 48 seconds, and its longest run was startup at ff_hot (1374 s).
