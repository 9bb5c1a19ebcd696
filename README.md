# Oratank

Oratank is a 2.5 GHz complementary cross-coupled LC VCO for the core-clock PLL of an inference accelerator. It is built on IHP SG13G2 with sg13_lv devices at 1.2 V and works from 1.14 to 1.26 V and 0 to 100 °C. An NMOS and a PMOS cross-coupled pair of equal gm drive a tank made of a lumped 0.806 nH coil (Q = 10), an accumulation-mode varactor array tuned over 0.25 to 0.85 V and a 3-bit binary band bank. A thick-oxide PMOS tail, fed from the bench's 50 µA reference through a 1 mA mirror and a 4 MΩ, 64 pF filter, sets about 3.7 mA at trim code 2. A differential-to-CMOS buffer delivers complementary clocks to the PLL's divide-by-2. The core (pair, tail, varactors and band bank) is drawn, and every testbench simulates it from its extracted netlist.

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

All figures below come from the sign-off run of CI (`make check`) on a clean clone of commit 20c454a, run on 2026-12-25. `signoff/oratank.toml` ended SIGNOFF PASS and `signoff/oratank_core.toml` SIGNOFF OPEN, with only the strap inductance row open. Every testbench simulates the core extracted from its layout and the buffer from its schematic, with the lumped coil. signoff words such rows "met on the schematic", because the buffer is not drawn. The enable rows and the tail noise of the pn testbench come from vco_tail's schematic. Only the model row compares the Verilog-A model, fitted in the same run, with the transistors. Corners are tt (1.2 V, 27 °C), ss_cold (ss, 1.14 V, 0 °C, passives wcs) and ff_hot (ff, 1.26 V, 100 °C, passives bcs). Phase-noise figures are estimates. The band rows are judged over vtune 0.25 to 0.85 V.

| Row | Limit | Worst | At | Range over corners | Status |
|---|---|---|---|---|---|
| Clock at the divide-by-2, mid code and mid tune, typical | at least 2.2, at most 2.8 GHz | 2.3641 GHz | tt | tt | met on the schematic |
| Clock at the divide-by-2, mid code and mid tune | at least 2.2, at most 2.8 GHz | 2.3245 GHz | ss_cold | 2.3245 to 2.4001 | met on the schematic |
| Phase noise at 1 MHz from 2.5 GHz (estimate) | at most -110 dBc/Hz | -119.62 dBc/Hz | ff_hot | -122.45 to -119.62 | met on the schematic |
| 1/f3 corner (estimate) | at most 500 kHz | 45.489 kHz | ff_hot | 2.8849 to 45.489 | met on the schematic |
| Phase noise at 1 MHz, stretch | at most -115 dBc/Hz | -121.09 dBc/Hz | tt | -121.4 to -121.09 | met on the schematic (stretch) |
| 1/f3 corner, stretch | at most 200 kHz | 26.427 kHz | tt | 18.828 to 26.427 | met on the schematic (stretch) |
| Lowest frequency, code 7 | at most 2.2 GHz | 2.1646 GHz | ff_hot | 2.0716 to 2.1646 | met on the schematic |
| Highest frequency, code 0 | at least 2.8 GHz | 2.8468 GHz | ff_hot | 2.8468 to 2.8645 | met on the schematic |
| Least overlap of adjacent codes | at least 0 MHz | 35.111 MHz | ss_cold | 35.111 to 64.674 | met on the schematic |
| Swing to 90% of final from 1 mV | at most 50 ns | 38.931 ns | ss_cold | 4.0815 to 38.931 | met on the schematic |
| Supply pushing, mid code and mid tune (magnitude) | at most 50 MHz/V | 20.151 MHz/V | ss_cold | 3.0805 to 20.151 | met on the schematic |
| Buffer duty cycle, untrimmed, under mismatch | at least 47, at most 53 % | 50.971 % | tt sample 4 | 49.588 to 50.971 | met on the schematic |
| Total draw | at most 10 mW | 6.8652 mW | tt | tt | met on the schematic |
| Model frequency against transistors, every code | at most 1 % | 0.26647 % | ss_cold | 0.0036167 to 0.26647 | met on the schematic |
| Tail current error 1 us after the filter bypass opens, against the settled tail | at most 1 % | 0.24454 % | ss_cold | 0.15538 to 0.24454 | met on the schematic |
| Tail current error 10 us after en rises | at most 0.5 % | 0.23991 % | ss_cold | 0.15116 to 0.23991 | met on the schematic |
| Tail current error 40 ns after en rises, where the whole testbench reads its figures | at most 1 % | 0.77152 % | ff_hot | 0.57914 to 0.77152 | met on the schematic |
| Tail current error 10 us after a 20 ns supply ramp, en following the supply | at most 1 % | 0.24682 % | tt | 0.18033 to 0.24682 | met on the schematic |
| Both clock outputs while en is low | at most 50 mV | 0.0090913 mV | ff_hot | 4.0844e-06 to 0.0090913 | met on the schematic |
| Lowest frequency, code 7, 1 % under 2.2 GHz | at most 2.178 GHz | 2.1646 GHz | ff_hot | 2.0716 to 2.1646 | met on the schematic |
| Highest frequency, code 0, 1 % over 2.8 GHz | at least 2.828 GHz | 2.8468 GHz | ff_hot | 2.8468 to 2.8645 | met on the schematic |
| Least overlap of adjacent codes, for the band-select search | at least 35 MHz | 35.111 MHz | ss_cold | 35.111 to 64.674 | met on the schematic |
| Largest voltage across two terminals of the band switches and the cross-coupled pair | at most 1.5 V | 1.2733 V | ff_hot | 1.1583 to 1.2733 | met on the schematic |
| Tail gate shift from its DC value over the tuning testbench's window | at most 1 mV | 0.74165 mV | ss_cold | 0.17369 to 0.74165 | met on the schematic |
| Tail gate shift from its DC value over the pushing testbench's window | at most 1 mV | 0.21887 mV | ss_cold | 0.1292 to 0.21887 | met on the schematic |
| Tail gate shift from its DC value over the pn testbench's windows | at most 1 mV | 0.50668 mV | ss_cold | 0.19115 to 0.50668 | met on the schematic |
| KI times the tail's flicker noise current at 500 kHz | at most 0.6 Hz/sqrt(Hz) | 0.19593 Hz/sqrt(Hz) | ff_hot | 0.01106 to 0.19593 | met on the schematic |

The drawn core's configuration (`signoff/oratank_core.toml`) in the same run: DRC, LVS and PEX pass, and its rows are below. The strap inductance row is missed and stands in `signoff/pending`, so that configuration ends SIGNOFF OPEN.

| Row | Limit | Worst | At | Range over corners | Status |
|---|---|---|---|---|---|
| Extracted core with the lumped coil, mid code and mid tune | at least 2.2, at most 2.8 GHz | 2.3295 GHz | ss_cold | 2.3295 to 2.4007 | met |
| Farthest point of N+ active outside NWell from a substrate tie (LU.b) | at most 20 um | 8.281 um | tt | tt | met |
| LU.b areas and wide-metal spacing violations, all rules | at most 0  | 0  | tt | tt | met |
| Tank loss that the series resistance of the drawn wiring adds at code 7, against the coil's loss | at most 10 % | 9.23 % | tt | tt | met |
| Largest loop inductance of the straps and leads from the coil pins to a group of tank capacitance, against the coil | at most 0.5 % | 26.063 % | tt | tt | missed |
| Worst current per via cut and per um of metal on the tail, pair-source and tank paths (DC and RF rms), against the kit's DC limit | at most 1  | 0.519  | tt | tt | met |

![Tuning curves of every code at tt, ss_cold and ff_hot](doc/tuning.png)

The tuning curves come from the tuning testbench of the same run (extracted core, buffer schematic), drawn by `make datasheet-plots`. Each code is drawn through its three measured points, vtune 0.25, 0.55 and 0.85 V. The grey band is the 2.2 to 2.8 GHz range that the codes must cover.

The tank's strap inductance is not met: the kit-rule script estimates up to 210 pH of loop inductance from the coil pins to the pair, against a limit of 0.5 % of the coil (4 pH), and a recorded run that adds the estimate to the coil lowers the band by 6 to 8 % and misses band_high (doc/verification.md, Tank wiring). The automatic band-select search is not built yet. Both stand in `signoff/pending`.

The datasheet, doc/datasheet.md, gives the pins, every row at each corner, the drift over temperature and supply, the phase-noise estimate and its limits, the behavioural model and its fitted parameters, the changes against the sizing method, and the notes for integrating the IP.

## Blocks

| Block | Ports, in order | Contents |
|---|---|---|
| vco_pair | tank_p tank_n top vss | NMOS 192 µm and PMOS 448 µm cross-coupled pairs at 0.13 µm, equal gm at quiescent bias, PMOS wells on top |
| vco_tail | iref en trim1 trim0 top vdd vss | NMOS mirror (40/4 µm reference, 800/4 µm 1 mA leg), thick-oxide PMOS diode (1600/1 µm) and tail (6 units of 740/1 µm, trim segments of 740 and 1480 µm switched in their drains), eight rppd of about 0.5 MΩ and eight 73 µm cap_cmim as the 4 MΩ, 64 pF filter, a 40 µm bypass while en is low and about 1 µs after, a 1100 µm enable switch on the tail's drain |
| vco_band_bank | tank_p tank_n band2 band1 band0 vdd vss | 1, 2 and 4 units of two 24 µm cap_cmim plates around a 150 µm switch, biased by 52 kΩ rppd to 0 V (on) or to a divider inside the rails (off) |
| vco_varactor | tank_p tank_n vtune vss | 34 sg13_hv_svaricap (9.74 × 0.3 µm, Nx = 10), gates on the tank, well on vtune |
| vco_buffer | tank_p tank_n en clk_p clk_n vdd vss | 183 fF cap_cmim coupling, rppd-biased self-biased inverters, a replica slicer, drive and output inverters, a weak latch gated by en |
| vco_core | tank_p tank_n vtune band2 band1 band0 trim1 trim0 en iref vdd vss | pair, tail, varactors and band bank (hand-written SPICE), drawn by `layout/vco_core.tcl` |
| oratank | vdd vss iref en trim1 trim0 band2 band1 band0 vtune clk_p clk_n | core, buffer and the lumped coil (hand-written SPICE) |

## Layout

![The drawn core](doc/vco_core_layout.png)

`layout/vco_core.tcl` draws vco_core in Magic from the kit's device generators, with its sizes read from the same schematics that the netlists come from. The core is 359.8 × 701.6 µm (252,443 µm²). The coil lands on tank_p and tank_n at the middle of the bottom edge. The band bank sits next to the pins, the varactor rows above it and the two cross-coupled pairs above those, all tied by tank_p and tank_n stripes on TopMetal2 and bars on TopMetal1. The tail, mirror and filter sit behind the tank. Both pairs are common-centroid with dummies, and the bank is mirrored about the tank's axis. `layout/write_extracted.py` writes the extracted netlist from Magic's devices and capacitance, with the varactors as the kit's KLayout LVS deck finds them in the drawing, less the share of their gate-to-gate capacitance that the varactor's model card already holds.

The extraction holds capacitance only, so `layout/kit_rules.py` also estimates the tank's wiring from the drawn shapes: the loss that the series resistance adds at code 7 (9.23 % of the coil's, limit 10 %), the strap inductance from the coil pins to each group of tank capacitance (worst 210 pH, 26.1 % of the coil, against a limit of 0.5 %, which is not met) and the worst current per via cut and per µm of metal (0.52 of the kit's limit). It also measures the latch-up rule LU.b and the wide-metal spacing rules, which the kit's DRC deck leaves out.

## Commands

You need the PDK under `$PDK_ROOT` (ihp-sg13g2), ngspice, xschem, Magic, KLayout with its Python module, netgen, OpenVAF, Python 3 with the packages in `requirements.txt`, and the `signoff` command, which is the project's sign-off tool. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | netlists the cells, draws and extracts the core, and runs the whole, tuning, startup, pushing, pn, enable and model testbenches at the typical corner, side by side. It prints a line as each testbench starts and ends, and a table of every row at tt when all have ended. It runs seven testbenches at once and loads up to 8 cores; it was not timed on this commit, and in the CI run the same testbenches took 2 to 12 minutes each at tt, the whole testbench with its 20 samples the longest. |
| `make check` | runs the tests, then `signoff run` on `signoff/oratank.toml` and `signoff/oratank_core.toml`, and prints `signoff/pending` |

CI runs `.ci/run`, which installs what is missing and calls `make check`. The CI run of commit 20c454a, on a clean clone with an empty HOME, took 33 minutes 5 seconds on 8 cores (171 CPU-minutes), with nothing else running, and exited 0. That is over the 30 minutes that CI is allowed: the three-point tuning testbench and the quasi-static KI runs added more than the settled mismatch starts saved.

More make targets:

| Target | What it does |
|---|---|
| `make layout`, `make extracted`, `make kit-rules` | draw and extract the core, and measure its kit rules and tank wiring |
| `make model-osdi` | compiles the Verilog-A model |
| `make plots` | draws the tuning curves of a `make run` folder (or `PLOT_RUN=...`) into build/plots |
| `make datasheet-plots` | draws the datasheet's figures into doc/ from a sign-off run (`SIGNOFF_RUN=... RUN_NAME=...`) |
| `make layout-png`, `make model-curves` | draw the core's picture and the model's curves into build/plots |
| `make wired`, `make drift`, `make crossings`, `make ki-1mhz`, `make ki-fm`, `make whole-start-check`, `make startup-dead`, `make pushing-halfstep` | the recorded runs of doc/verification.md |
| `make sweep` | the current-injection sizing sweep (doc/sizing.md) |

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
