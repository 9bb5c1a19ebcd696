# Oratank

Oratank is a 2.5 GHz complementary cross-coupled LC VCO for the core-clock PLL of an inference accelerator. It is built on IHP SG13G2 with sg13_lv devices at 1.2 V and works from 1.14 to 1.26 V and 0 to 100 °C. An NMOS and a PMOS cross-coupled pair of equal gm drive a tank made of a lumped 1.314 nH coil (Q = 10), an accumulation-mode varactor pair and a 3-bit binary band bank. A thick-oxide PMOS tail, fed from the bench's 50 µA reference through a 1 mA mirror and a 4 MΩ, 64 pF filter, sets about 3.7 mA at trim code 2. A differential-to-CMOS buffer delivers complementary clocks to the PLL's divide-by-2. The core (pair, tail, varactors and band bank) is drawn, and every testbench simulates it from its extracted netlist.

The pair, tail and bias were sized by current-injection sizing: a small tone injected into the tail node raises FM sidebands, whose ratio to the carrier gives the tail-current-to-frequency sensitivity KI. The phase noise is an estimate from Leeson's formula, with F taken from `.noise` at quiescent bias and a low-frequency term of KI squared times the tail's noise current.

```
 iref ──► vco_tail ──(top)──┬──────────────────────────────┐
 en ────────┘  ▲ trim1:0    │ vco_pair (PMOS wells on top)  │
               │            ├── tank_p ──── coil ──── tank_n┤
            vdd│            │ vco_varactor (well on vtune)  │
                            │ vco_band_bank (band2:0)       │
                            │ vco_pair (NMOS cross pair)    │
                            └────────────── vss ────────────┘
 tank_p, tank_n ──► vco_buffer ──► clk_p, clk_n ──► divide-by-2 (bench)
 └──────────── vco_core: drawn, extracted ───────────┘
```

## Results

All figures below come from the sign-off run of CI (`make check`) on a clean clone of commit 91421d8, run on 2026-12-25, which ended SIGNOFF PASS for both configurations. Every testbench simulates the core extracted from its layout and the buffer from its schematic, with the lumped coil. signoff words such rows "met on the schematic", because the buffer is not drawn. The enable rows and the tail noise of the pn testbench come from vco_tail's schematic. Only the model row compares the Verilog-A model, fitted in the same run, with the transistors. Corners are tt (1.2 V, 27 °C), ss_cold (ss, 1.14 V, 0 °C, passives wcs) and ff_hot (ff, 1.26 V, 100 °C, passives bcs). Phase-noise figures are estimates.

| Row | Limit | Worst | At | Range over corners |
|---|---|---|---|---|
| Clock at the divide-by-2, mid code and mid tune | 2.2 to 2.8 GHz | 2.360 GHz | ss_cold | 2.360 to 2.398 |
| Phase noise at 1 MHz from 2.5 GHz (estimate) | at most -110 dBc/Hz | -115.65 dBc/Hz | ff_hot | -119.29 to -115.65 |
| 1/f3 corner (estimate) | at most 500 kHz | 77 kHz | ff_hot | 53 to 77 |
| Lowest frequency, code 7 | at most 2.2 GHz | 2.173 GHz | ff_hot | 2.106 to 2.173 |
| Highest frequency, code 0 | at least 2.8 GHz | 2.832 GHz | ff_hot | 2.832 to 2.886 |
| Least overlap of adjacent codes | at least 0 | 29.3 MHz | ss_cold | 29.3 to 54.2 |
| Swing to 90 % of final from 1 mV | at most 50 ns | 8.47 ns | ss_cold | 2.00 to 8.47 |
| Supply pushing, mid code and mid tune | at most 50 MHz/V | 33.2 MHz/V | tt | 27.6 to 33.2 |
| Buffer duty cycle, 20 mismatch samples a corner | 47 to 53 % | 51.24 % | ss_cold, sample 19 | 49.84 to 51.24 |
| Total draw | at most 10 mW | 6.87 mW | tt | tt only |
| Stretch: phase noise at 1 MHz | at most -115 dBc/Hz | -116.90 dBc/Hz | tt | tt only |
| Stretch: 1/f3 corner | at most 200 kHz | 69 kHz | tt | tt only |
| Model frequency against transistors, every code | at most 1 % | 0.37 % | ss_cold, code 0 | 0.00 to 0.37 |
| Core alone with the coil, mid code and mid tune (`signoff/oratank_core.toml`) | 2.2 to 2.8 GHz | 2.356 GHz | ss_cold | 2.356 to 2.397 |

![Tuning curves of every code at tt, ss_cold and ff_hot](doc/tuning.png)

The tuning curves come from the tuning testbench of the same run (extracted core, buffer schematic), drawn by `make plots`. Each code is drawn between its two measured ends, vtune 0.2 and 0.9 V. The grey band is the 2.2 to 2.8 GHz range that the codes must cover.

The project's own rows from the same run all hold. The tail current is within 0.25 % of its settled value 1 us after the filter bypass opens and 10 us after en rises (limits 1 % and 0.5 %), within 0.77 % 40 ns after en rises, where the whole testbench reads its figures (limit 1 %), and within 0.25 % 10 us after the supply comes up with en following it (limit 1 %), all on vco_tail's schematic. Both clocks stay under 0.01 mV while en is low (limit 50 mV). No band switch or pair transistor sees more than 1.28 V across two terminals (limit 1.5 V). The tail gate moves by at most 0.46, 0.18 and 0.74 mV from its DC value over the tuning, pushing and pn windows (limit 1 mV), and KI times the tail's flicker noise at 500 kHz is at most 0.52 Hz/sqrt(Hz) (limit 0.6). Over the whole testbench's window, which no row holds, the gate moves by 0.77, 0.83 and 1.21 mV at tt, ss_cold and ff_hot.

The datasheet, doc/datasheet.md, gives the pins, every row at each corner, the phase-noise estimate and its limits, the behavioural model and its fitted parameters, the changes against the sizing method, and the notes for integrating the IP.

## Blocks

| Block | Ports, in order | Contents |
|---|---|---|
| vco_pair | tank_p tank_n top vss | NMOS 192 µm and PMOS 448 µm cross-coupled pairs at 0.13 µm, equal gm at quiescent bias, PMOS wells on top |
| vco_tail | iref en trim1 trim0 top vdd vss | NMOS mirror (40/4 µm reference, 800/4 µm 1 mA leg), thick-oxide PMOS diode (1600/1 µm) and tail (6 units of 740/1 µm, trim segments of 740 and 1480 µm switched in their drains), eight rppd of about 0.5 MΩ and eight 73 µm cap_cmim as the 4 MΩ, 64 pF filter, a 40 µm bypass while en is low and about 1 µs after, a 1100 µm enable switch on the tail's drain |
| vco_band_bank | tank_p tank_n band2 band1 band0 vdd vss | 1, 2 and 4 units of two 19.5 µm cap_cmim plates around a 120 µm switch, biased by 52 kΩ rppd to 0 V (on) or to a divider inside the rails (off) |
| vco_varactor | tank_p tank_n vtune vss | 18 sg13_hv_svaricap (9.74 × 0.3 µm, Nx = 10), gates on the tank, well on vtune |
| vco_buffer | tank_p tank_n en clk_p clk_n vdd vss | 183 fF cap_cmim coupling, rppd-biased self-biased inverters, a replica slicer, drive and output inverters, a weak latch gated by en |
| vco_core | tank_p tank_n vtune band2 band1 band0 trim1 trim0 en iref vdd vss | pair, tail, varactors and band bank (hand-written SPICE), drawn by `layout/vco_core.tcl` |
| oratank | vdd vss iref en trim1 trim0 band2 band1 band0 vtune clk_p clk_n | core, buffer and the lumped coil (hand-written SPICE) |

## Layout

![The drawn core](doc/vco_core_layout.png)

`layout/vco_core.tcl` draws vco_core in Magic from the kit's device generators, with its sizes read from the same schematics that the netlists come from. The core is 339 × 842 µm (286,640 µm²). Both cross-coupled pairs are common-centroid with dummies, the band bank is mirrored about the tank's axis, and the tank nets run symmetric. The tail's supply and top metal were sized from a resistance estimate of the drawn widths: the tail path drops about 4.6 mV at 3.6 mA and the mirror's 1 mA leg about 2 mV. `layout/write_extracted.py` writes the extracted netlist from Magic's devices and capacitance, with the varactors as the kit's KLayout LVS deck finds them in the drawing. `layout/kit_rules.py` measures the latch-up rule LU.b and the wide-metal spacing rules, which the kit's DRC deck leaves out.

`signoff run signoff/oratank_core.toml` passes on the core in the same CI run: DRC with the kit's deck, LVS against `build/cells/vco_core.spice`, and PEX. The farthest point of N+ active outside an NWell lies 8.3 µm from a substrate tie (LU.b allows 20 µm), and no wide-metal spacing rule is broken.

## Commands

You need the PDK under `$PDK_ROOT` (ihp-sg13g2), ngspice, xschem, Magic, KLayout with its Python module, netgen, OpenVAF, Python 3 with the packages in `requirements.txt`, and the `signoff` command, which is the project's sign-off tool. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | netlists the cells, draws and extracts the core, and runs the whole, tuning, startup, pushing, pn and enable testbenches at the typical corner, side by side |
| `make check` | runs the tests, then `signoff run` on `signoff/oratank.toml` and `signoff/oratank_core.toml`, and prints `signoff/pending` |

CI runs `.ci/run`, which installs what is missing and calls `make check`. The CI run of commit 91421d8 took 26 minutes 58 seconds on 8 cores (170 CPU-minutes), with nothing else running.

More make targets: `make layout` and `make extracted` draw and extract the core, `make kit-rules` measures the kit rules on it, `make model-osdi` compiles the Verilog-A model, `make datasheet-plots` draws the datasheet's figures from the last sign-off run (`make plots` and `make model-curves` draw parts of them), `make layout-png` draws the core's picture, `make sweep` runs the current-injection sizing sweep (doc/sizing.md), `make crossings` runs each block's testbenches at the crossings of the specification's ranges, and `make ki-fm`, `make startup-dead` and `make pushing-halfstep` make the recorded runs of doc/verification.md.

More detail is in doc/verification.md (how each testbench measures, recorded runs, crossings, bench timing), doc/sizing.md, doc/design_review.rst and doc/failures.md.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells (`vco_pair`, `vco_tail`, `vco_band_bank`, `vco_varactor`, `vco_buffer`), the SPICE levels above them (`vco_core`, `oratank`) and the writer of the array schematics |
| `layout/` | the Magic script that draws the core, the writer of its extracted netlist, the kit-rule script and the layout picture |
| `models/` | the lumped coil and the Verilog-A model of the VCO |
| `benches/` | ngspice testbenches and the divide-by-2 load |
| `oratank/` | measurement code: sidebands, phase noise, bench figures, the pn and model testbenches, the sizing sweep and the datasheet figures |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `doc/` | verification notes, sizing, design review, design failures and the figures |
| `tests/` | pytest tests, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
