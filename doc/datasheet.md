# Oratank datasheet

Oratank is a 2.5 GHz complementary cross-coupled LC VCO for the core-clock PLL of an inference accelerator, on IHP SG13G2 with sg13_lv devices at 1.2 V. An NMOS and a PMOS cross-coupled pair of equal gm drive a tank of a 0.806 nH coil, an accumulation-mode varactor array and a 3-bit binary band bank. A thick-oxide PMOS tail sets about 3.7 mA from a 50 µA reference, and a differential-to-CMOS buffer drives complementary clocks into the PLL's divide-by-2. You supply the coil, the reference current, the tuning voltage from the loop filter and the static band, trim and enable pins.

Every figure below names the run that made it and its view. "Extracted" means the core (pair, tail, varactors and band bank) simulated from its drawn layout with the buffer from its schematic and the lumped coil; "model" means the Verilog-A model of this IP; "schematic" means a block simulated from its schematic.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| iref | input | 50 µA into the pin; the figures assume a source of 1 MΩ and 1 pF |
| en | input | high runs the VCO; low stops the tail and the buffer, holds clk_p and clk_n low and keeps the bias filter charged; hold low until the supply is up |
| trim1, trim0 | input | tail current 0.75, 0.875, 1.0 and 1.125 of nominal for codes 0 to 3; every figure here is at code 2 |
| band2, band1, band0 | input | band code; code 0 opens every band switch (highest band), code 7 closes every switch |
| vtune | input | 0.25 to 0.85 V from the loop filter, the window of a cascoded charge pump at 1.14 V; the figures assume 1 kΩ with 220 pF at the pin |
| clk_p, clk_n | output | complementary CMOS clocks into the divide-by-2 |
| tank_p, tank_n | inout | the coil's two ends |

Hold en low until the supply is up. If en follows a supply ramp of 10 µs or longer, the filter's bypass opens before the bias mirror has started, and the tail current stays far below its settled value while the filter recharges through its 4 MΩ, over several of its 256 µs time constants. The VCO does not run at its bias meanwhile. Once the supply is up, the tail current is within 1 % of its settled value 40 ns after en rises. Digital pins are static: change the band code only while the loop is open.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | 0 to 100 °C |
| Reference current | 50 µA |
| Tuning voltage | 0.25 to 0.85 V |
| Coil | 0.806 nH differential, Q = 10 at 2.5 GHz, as `models/coil.lib` |
| Load | the divide-by-2 input and 15 fF of wiring on each clock |

## Electrical characteristics

Every row comes from the CI sign-off run of commit 20c454a (2026-12-25), on the extracted core with the buffer's schematic, except the model row, which compares the model with the transistors in the same run. Corners are tt (1.2 V, 27 °C), ss_cold (ss, 1.14 V, 0 °C, passives wcs) and ff_hot (ff, 1.26 V, 100 °C, passives bcs). Phase-noise rows are estimates (see Phase noise). The band rows are judged over vtune 0.25 to 0.85 V.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Clock at the divide-by-2, mid code, mid tune (GHz) | 2.2 to 2.8 | 2.364 | 2.325 | 2.400 |
| Phase noise at 1 MHz from 2.5 GHz, worst code (dBc/Hz) | at most -110 (-115 stretch) | -121.09 | -122.28 | -119.62 |
| 1/f3 corner, worst code (kHz) | at most 500 (200 stretch) | 26 | 11 | 45 |
| Lowest frequency, code 7 at vtune 0.25 V (GHz) | at most 2.2 (2.178 project row) | 2.1174 | 2.0716 | 2.1646 |
| Highest frequency, code 0 at vtune 0.85 V (GHz) | at least 2.8 (2.828 project row) | 2.8558 | 2.8645 | 2.8468 |
| Least overlap of adjacent codes (MHz) | at least 0 (35 project row) | 52.6 | 35.1 | 64.7 |
| Swing to 90 % of final from 1 mV, worst of 4 (ns) | at most 50 | 11.40 | 38.93 | 11.70 |
| Supply pushing, mid code, mid tune (MHz/V) | at most 50 | 3.1 | 20.2 | 8.8 |
| Duty cycle, 20 mismatch samples and the nominal run (%) | 47 to 53 | 50.26 to 50.97 | 49.59 to 50.89 | 50.21 to 50.90 |
| Total draw (mW) | at most 10, at tt | 6.87 | 5.97 (not a row) | 7.97 (not a row) |
| Model frequency against transistors, worst code (%) | at most 1 | 0.17 | 0.27 | 0.15 |
| Tail current error 40 ns after en rises, vco_tail schematic (%) | at most 1 (project row) | 0.60 | 0.58 | 0.77 |
| Largest voltage across two terminals of a band switch or pair transistor (V) | at most 1.5 (project row) | 1.22 | 1.16 | 1.27 |

The total draw is held at tt only; the figures at ss_cold and ff_hot come from the whole testbench of the same run. The project's other rows (tail settling, outputs while off, tail gate shifts and KI times the tail's flicker noise) are listed in the README.

## Tuning

![Tuning curves and KVCO of the model, with the transistor points](model_tuning.png)

The curves come from the model with the parameters fitted at each corner in the CI sign-off run of commit 20c454a, drawn by `make datasheet-plots` on a 0.05 V grid of vtune at trim code 2. The markers are the transistor frequencies of the same run: the tuning testbench's three points of each code at vtune 0.25, 0.55 and 0.85 V. The model agrees with the transistors within 0.27 % at mid tune, where it was fitted and compared. The KVCO curves are the derivative of the model's curves; the transistors were not swept on this grid.

## Frequency drift

At a fixed band code and vtune 0.55 V, the frequency drifts with temperature and supply as below (`make drift`, core testbench on the extracted core with the coil, the buffer and the divide-by-2 loads, run once on 2026-12-25 from commit 97921b5). Each process corner is run with its own passives at 0 and 100 °C and 1.14 and 1.26 V. The frequency rises with temperature at every code. A band chosen at one temperature and supply must hold the whole span to keep lock.

| Code | Over 0 to 100 °C (MHz) | Over 1.14 to 1.26 V (MHz) | Whole span (MHz) |
|---|---|---|---|
| 0 | 11.5 to 11.9 | 1.5 to 3.1 | 12.9 to 14.2 |
| 4 | 7.8 to 10.0 | 0.7 to 1.5 | 9.2 to 10.3 |
| 7 | 7.0 to 10.7 | 0.6 to 3.8 | 7.4 to 12.0 |

The ranges run over tt, ss and ff; doc/verification.md gives each corner.

## Phase noise

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the phase noise is an estimate. The pn testbench tunes the VCO to 2.5 GHz in every band that reaches it and, at each, adds three terms:

- Leeson's white term, with F from the `.noise` contributions of the pair and the tail against the tank loss at quiescent bias, the loaded Q from the quiescent tank admittance, and Ps from the oscillating swing across the same loss.
- The tail's white noise moved to the carrier by KI, the sensitivity of the frequency to the tail current, which the testbench measures from the FM sidebands of a 20 MHz tone injected into the tail node and quasi-statically, taking the larger reading.
- The tail's flicker noise moved the same way, KI² i_n² / (2 fm²).

![Phase noise against offset at the worst corner](phase_noise.png)

The plot shows the worst corner of the CI sign-off run of commit 20c454a, ff_hot, at -119.62 dBc/Hz at 1 MHz. At tt the worst code reads -121.09 dBc/Hz and at ss_cold -122.28 dBc/Hz, and the 1/f3 corner is at most 45 kHz. KI at the tuned points is 6 to 15 MHz/mA at tt and ff_hot and about 1 MHz/mA at ss_cold, lower than the first tank's 28 to 35 MHz/mA because the tank holds more capacitance, and the larger of the two readings, injection and quasi-static, is used. KI times the tail's flicker noise at 500 kHz is at most 0.20 Hz/sqrt(Hz) (project row at most 0.6).

Every code that reaches 2.5 GHz is estimated, two at each corner here, and the worst is held to the limit.

Read the estimate with these limits:

- F, Ps and Q come from the quiescent tank, whose loss is lower than the oscillating tank's, so they are not a physical set, but their product in Leeson's formula is, because F is taken against the same loss.
- The pair's own flicker noise is left out, although it reaches the frequency through the same common-mode path as the tail's.
- The tail noise comes from vco_tail's schematic alone, with its top node held at the oscillating average of the extracted core, because the extracted core is flat.
- KI is read from a 20 MHz injection and quasi-statically from a DC current of each sign at top, and the larger reading sets both the flicker term and the tail's white term. A recorded injection near 1 MHz at tt reads KI 60 % lower than both, so the figures here are not optimistic on that account (doc/verification.md, Recorded runs).

## Start-up

![Start-up envelope at ss_cold](startup.png)

The start-up testbench starts the core from rest, with the tail settled, and kicks the tank with about 1 mV at 2 ns. The plot shows ss_cold, the slowest corner, in the CI sign-off run of commit 20c454a: the slowest case reaches 90 % of its final swing in 38.9 ns, against the limit of 50 ns. The 0.806 nH coil gives the tank less parallel resistance than the first tank's 1.314 nH, so start-up is slower than the first tank's 8.5 ns. At tt and ff_hot every case reaches 90 % within 11.7 ns.

## Behavioural model

`models/oratank.va` models the tank and the pair for OpenVAF. `make model-osdi` compiles it to `build/models/oratank.osdi`, which ngspice loads with `pre_osdi`. The module `oratank_vco` has the ports tank_p, tank_n, vtune, band2, band1, band0, trim1, trim0 and vss, and holds the coil itself, so you connect no coil to it. Between tank_p and tank_n it places

- the tank capacitance C = c_fixed + b0 c_band0 + b1 c_band1 + b2 c_band2 − c_var_span/2 · tanh((vtune − v_var)/v_width), with b0 to b2 the band pins above v_logic,
- the loss g_loss,
- the pair's current −i_limit · tanh(gm v / i_limit), with i_limit = i_tail (0.75 + 0.125 trim code),
- the coil l_coil in series with r_coil, and c_winding from each tank node to vss,

and holds each tank node at v_cm through r_cm.

The model testbench (bench `model`, `oratank/model_bench.py`) fits one parameter set at each corner from block runs of the extracted core, never from the oscillator runs it is compared with. It replaces the coil by a differential voltage source and keeps the tail on, the buffer and its divide-by-2 loads attached, so that the tank's common mode, the tail's operating point and the swing are those of the oscillating core:

1. An op gives the pair's quiescent gm, and another with en low gives the core's bias branches, which are taken off the core's supply current to leave the tail current.
2. At each band code at vtune 0.55 V, two driven runs at two amplitudes give the fundamental admittance and the period-average tail current. The balance point is the amplitude at which the in-phase admittance cancels the coil's parallel loss, interpolated between the runs, and the capacitance is the quadrature part of the admittance there. The second run's amplitude is the one at which the model, with the first run's figures, balances.
3. Each drive carries the third harmonic that the tank would hold, which the tank impedance gives the core's third-harmonic current of the previous run. A pure sine reads the capacitance about 2 % low at code 0, because the pair's and varactors' capacitance follows the whole waveform.
4. The eight capacitances give c_fixed and the three band steps by least squares, and four more balance points at code 4 (vtune 0.25, 0.4, 0.7 and 0.85 V) give the varactor's tanh.
5. i_tail is the mean tail current over the codes. g_loss is the mean loss that puts the model's balance at each code's amplitude, floored at zero.

The testbench then runs the model at every code at vtune 0.55 V and the transistor oscillator (extracted core, coil and buffer) at the same points, started near its final state, and prints freq_error_pct for each code. The fitted parameters are written to model_fit.json in the testbench's run folder; `make model-curves` draws the curves above from them.

Fitted parameters and agreement from the CI sign-off run of commit 20c454a:

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| c_fixed (fF) | 4044.9 | 3943.6 | 4131.1 |
| c_band0, c_band1, c_band2 (fF) | 349.9, 703.2, 1411.7 | 405.1, 811.7, 1632.7 | 299.5, 603.0, 1212.6 |
| c_var_span (fF), v_var (V), v_width (V) | 1269.1, 0.602, 0.528 | 1193.7, 0.656, 0.495 | 1331.0, 0.560, 0.566 |
| i_tail, period-average tail current (mA) | 3.667 | 3.369 | 3.886 |
| gm, quiescent (gm_n + gm_p)/2 (mS) | 24.42 | 16.96 | 23.31 |
| g_loss (mS) | 0 | 0 | 0 |
| v_cm (V) | 0.405 | 0.456 | 0.355 |
| l_coil (nH), r_coil (Ω), c_winding (fF) | 0.806, 1.266, 20 | 0.806, 1.266, 20 | 0.806, 1.266, 20 |
| freq_error_pct, worst code | 0.17 | 0.27 | 0.15 |

The fitted steps lie within 1 % of a binary ratio, and the model takes the three steps as fitted. The model testbench takes about 6 minutes a corner on one core (37 to 39 ngspice runs).

The model's limits:

- The band bank is a binary sum of three capacitances, judged by freq_error_pct at every code. The varactor is one tanh, fitted at band code 4 alone, and the model testbench prints the largest residual of that fit (varactor_residual_ff). The model was compared with the transistors at mid tune only.
- The trim scaling is the design ratio of the tail segments and was not fitted; only trim code 2 is fitted.
- g_loss is one value for every code, the mean loss that puts the model's balance at each code's driven amplitude, floored at zero. In this run that mean is zero or below at every corner, so the model keeps no loss. No row holds the model's swing, and the comparison at the ends of the vtune window is not built yet (design review F5 and f3).
- The model has no temperature, supply or process input: use the parameter set of the corner you need.

## Port notes

The sizing method comes from *Design of the CMOS Voltage-Controlled Oscillator*, section 4.5. The port changes four things.

- Headroom. At 1.14 V and 0 °C the pair needs about 1.1 V of Vgs_n + Vsg_p at quiescent bias, so the tail sits in triode there (V_SD about 50 mV) and regains saturation in oscillation (about 250 mV). The current-injection sweep held gm constant within the capacitance budget, and at ss_cold a narrower pair could not reach the full-width gm with the tail working, so the pair stays at full width and the flicker term is held by the tail's low flicker noise instead (doc/sizing.md).
- Tail sizing. The lowest gm²/W at fixed current is bounded by the tail's V_SD in oscillation at the slow corner. The tail, its trim segments and the bias diode are thick-oxide sg13_hv_pmos with L = 1 µm, because a thin-oxide tail of that area leaks 4 to 9 nA of gate current across the 4 MΩ filter at 100 °C. The 1 µm length halves the tail's output conductance, which sets the supply pushing.
- Varactors. The kit's only accumulation-mode varactor is the thick-oxide sg13_hv_svaricap. Its gates sit on the tank and its well on vtune, so the tank's common mode moves its bias and adds to KI. The well follows about 5 to 6 % of the tank's common mode at 20 MHz through the 220 pF at the vtune pin.
- Coil. With a lumped coil of fixed Q, L²gL² equals 1/(Qω)² whatever L is, so the method's L²gL²/Ibias step cannot choose L. L = 0.806 nH was set by the band coverage of the extracted core over vtune 0.25 to 0.85 V, which centres the band between ff_hot's two edges and keeps at least 1 % beyond each edge at every corner and at the four crossings.

## Integration notes

- Varactors above 52 °C. The kit's sg13_hv_svaricap carries a well diode card (dsubw) with vj = 0.1 V, which stops every ngspice transient above 52.47 °C. The kit's own fix raises vj to 0.3357 V. Apply it to every varactor of your netlist with altermod lines written from ngspice's expanded listing, in the .control block of your testbench, and again after every reset:

  ```
  shell rm -f varactor_vj.spiceinit
  listing expand > varactor_listing.txt
  shell python3 -m oratank.hot_varactor --listing varactor_listing.txt --out varactor_vj.spiceinit
  source varactor_vj.spiceinit
  ```

  `oratank/hot_varactor.py` finds the varactors by model name, so it works on your own instance names, and it fails when it finds none. The file name must hold `.spiceinit`, or ngspice loads it as a new circuit.
- The coil is yours. The figures here hold for a 0.806 nH differential coil with Q = 10 at 2.5 GHz from a series resistance and 20 fF of winding capacitance at each end, connected at the core's tank_p and tank_n pins. The band covers 2.2 to 2.8 GHz with 1.3 to 1.7 % to spare at the corners and crossings, so a coil more than about 2.6 % away from 0.806 nH, or with more winding capacitance, moves a band edge out of the range.
- Strap inductance. The extraction holds no inductance. The kit-rule script estimates the tank's straps from the coil pins to the pair's gates and drains at up to 210 pH of loop inductance, and a recorded run that puts the estimate (each group's loop weighted by its capacitance, an upper bound) in series with the coil lowers the band by 6.3 % at ss_cold and 7.8 % at ff_hot, which misses band_high (doc/verification.md, Tank wiring). If your coil's model does not already hold the strap inductance of this core, the band may sit that much lower. This is open.
- The reference current. iref takes 50 µA from a high-impedance source; the tail follows it in proportion. The mirror draws 1 mA from vdd whenever vdd is up, en high or low, to keep the filter charged.
- Tail path resistance. The extraction holds capacitance only. From the drawn widths and the kit's sheet resistances, the tail's path from vdd through the tail, the enable switch and the straps to top drops about 4.6 mV at 3.6 mA, and the mirror's 1 mA leg about 2 mV (`layout/vco_core.tcl`). Neither is simulated.
- Load. The buffer drives the divide-by-2 input and 15 fF of wiring on each clock; the duty-cycle figures hold for that load.
- Logic levels. Drive en, trim and band pins to vss or vdd. They are static.

## Layout

![The drawn core](vco_core_layout.png)

The core measures 359.8 × 701.6 µm (252,443 µm²); the picture was drawn by `make layout-png` from the GDS that the CI run named in Electrical characteristics built. The coil lands on tank_p and tank_n at the middle of the bottom edge. Above the pins sit the band bank, mirrored about the tank's axis, then the varactor rows and the two cross-coupled pairs, common-centroid with dummies, tied by tank stripes on TopMetal2 and bars on TopMetal1. The tail, mirror, filter and logic sit behind them at the top. The core passes the kit's DRC, LVS against `build/cells/vco_core.spice` and PEX in `signoff/oratank_core.toml`. The kit-rule script finds the farthest N+ area outside an NWell 8.3 µm from a substrate tie (LU.b allows 20 µm), no wide-metal spacing violation, a wiring loss of 9.2 % of the coil's at code 7, a worst current of 0.52 of the kit's limit, and a worst strap loop of 210 pH, over its 0.5 % row (Integration notes). Over the varactor cells' own, the tank nets hold 318 fF of differential wiring capacitance.

## Verification

The sign-off command `signoff` judges two configurations. `signoff/oratank.toml` runs every testbench at tt, ss_cold and ff_hot on the extracted core, with 20 mismatch samples a corner for the duty cycle, and compares the model with the transistors. `signoff/oratank_core.toml` runs DRC, LVS and PEX on the drawn core, its kit-rule script and one testbench of the core alone. How each testbench measures, the recorded runs outside CI and the crossings of the specification's ranges are in doc/verification.md.
