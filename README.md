# Oratank

Oratank is a 2.5 GHz complementary cross-coupled LC VCO for the core-clock PLL of an inference accelerator. It is built on IHP SG13G2 with sg13_lv devices at 1.2 V and works from 1.14 to 1.26 V and 0 to 100 °C. An NMOS and a PMOS cross-coupled pair of equal gm drive a tank made of a lumped 1.32 nH coil (Q = 10), an accumulation-mode varactor pair and a 3-bit binary band bank. A thick-oxide PMOS tail, fed from the bench's 50 µA reference through a filtered mirror, sets about 3.6 mA at trim code 2. A differential-to-CMOS buffer delivers complementary clocks to the PLL's divide-by-2.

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
```

## Results

All figures below come from one `signoff run signoff/oratank.toml` (the `make check` of CI, run on a clean clone of this project) on the schematic netlists with estimated wire loads. None comes from an extracted layout or from a model, which do not exist yet. Corners are tt (1.2 V, 27 °C), ss_cold (ss, 1.14 V, 0 °C, passives wcs) and ff_hot (ff, 1.26 V, 100 °C, passives bcs). Phase-noise figures are estimates.

| Row | Limit | Worst (schematic) | At | Range over corners |
|---|---|---|---|---|
| Clock at the divide-by-2, mid code and mid tune | 2.2 to 2.8 GHz | 2.346 GHz | ss_cold | 2.346 to 2.355 |
| Phase noise at 1 MHz from 2.5 GHz (estimate) | at most -110 dBc/Hz | -116.2 dBc/Hz | ff_hot | -118.3 to -116.2 |
| 1/f3 corner (estimate) | at most 500 kHz | 89 kHz | ff_hot | 65 to 89 |
| Lowest frequency, code 7 | at most 2.2 GHz | 2.122 GHz | ff_hot | 2.066 to 2.122 |
| Highest frequency, code 0 | at least 2.8 GHz | 2.828 GHz | ff_hot | 2.828 to 2.897 |
| Least overlap of adjacent codes | at least 0 | 19.2 MHz | ss_cold | 19.2 to 42.6 |
| Swing to 90 % of final from 1 mV | at most 50 ns | 8.9 ns | ss_cold | 1.9 to 8.9 |
| Supply pushing, mid code and mid tune | at most 50 MHz/V | 27.2 MHz/V | tt | 22.4 to 27.2 |
| Buffer duty cycle, 20 mismatch samples a corner | 47 to 53 % | 51.1 % | ss_cold, sample 3 | 49.8 to 51.1 |
| Total draw | at most 10 mW | 6.01 mW | tt | tt only |
| Stretch: phase noise at 1 MHz | at most -115 dBc/Hz | -116.4 dBc/Hz | tt | tt only |
| Stretch: 1/f3 corner | at most 200 kHz | 74 kHz | tt | tt only |
| Model frequency against transistors | at most 1 % | not measured | | the model is not built yet |

![Tuning curves of every code at tt, ss_cold and ff_hot](doc/tuning.png)

The tuning curves come from the tuning bench of the same run (schematic), drawn by `make plots`. The grey band is the 2.2 to 2.8 GHz range that the codes must cover.

The project's own rows from the same run: the tail current is within 0.32 % of its settled value 1 us and 10 us after en rises (limits 1 % and 0.5 %), and both clocks stay under 0.01 mV while en is low (limit 50 mV).

| Phase-noise detail (pn bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Band code, vtune at 2.5 GHz | 3, 0.836 V | 3, 0.888 V | 3, 0.811 V |
| KI (MHz/mA) | 38.4 | 32.4 | 41.2 |
| Tail noise at 500 kHz, total / flicker part (pA/sqrt(Hz)) | 40.1 / 12.5 | 37.4 / 11.0 | 42.6 / 13.7 |
| F (dB) | 10.5 | 10.0 | 7.7 |
| Loaded Q | 6.8 | 7.4 | 6.5 |
| Ps (dBm) | 4.3 | 4.3 | 3.6 |
| Differential swing, peak (V) | 0.88 | 0.92 | 0.80 |
| Tail V_SD in oscillation, whole bench (mV) | 343 | 251 | 476 |


## Blocks

| Block | Ports, in order | Contents |
|---|---|---|
| vco_pair | tank_p tank_n top vss | NMOS 192 µm and PMOS 448 µm cross-coupled pairs at 0.13 µm, equal gm at quiescent bias, PMOS wells on top |
| vco_tail | iref en trim1 trim0 top vdd vss | 1:1 NMOS mirror (40/4 µm), thick-oxide PMOS diode and tail (L 1 µm, 6 units plus 1 and 2 trim units switched in their drains), 4 MΩ rppd and 64 pF cap_cmim filter with a bypass while en is low and about 1 µs after, 1100 µm enable switch on the tail's drain |
| vco_band_bank | tank_p tank_n band2 band1 band0 vdd vss | 1, 2 and 4 units of two 19.5 µm cap_cmim plates around a 120 µm switch, biased by 52 kΩ rppd to 0 V (on) or vdd (off) |
| vco_varactor | tank_p tank_n vtune vss | 18 sg13_hv_svaricap (9.74 × 0.3 µm, Nx = 10), gates on the tank, well on vtune |
| vco_buffer | tank_p tank_n en clk_p clk_n vdd vss | 183 fF cap_cmim coupling, rppd-biased self-biased inverters, a replica slicer, drive and output inverters, a weak latch gated by en |
| vco_core | tank_p tank_n vtune band2 band1 band0 trim1 trim0 en iref vdd vss | pair, tail, varactors and band bank (hand-written SPICE) |
| oratank | vdd vss iref en trim1 trim0 band2 band1 band0 vtune clk_p clk_n | core, buffer and the lumped coil (hand-written SPICE) |

| Pin | Use |
|---|---|
| iref | 50 µA into the pin from the bench |
| en | high runs the VCO; low stops the tail and the buffer, holds clk_p and clk_n low and keeps the bias filter charged |
| trim1 trim0 | tail current 0.75, 0.875, 1.0 and 1.125 of nominal for codes 0 to 3; every row holds at code 2 |
| band2 band1 band0 | code 0 has every band switch open (highest band), code 7 every switch closed |
| vtune | 0.2 to 0.9 V from the loop filter, mid tune 0.55 V |
| clk_p clk_n | complementary CMOS clocks to the divide-by-2 |

## Changes against the method

The sizing method comes from *Design of the CMOS Voltage-Controlled Oscillator*, section 4.5. The port changes five things.

- Headroom. At 1.14 V and 0 °C the pair needs about 1.1 V of Vgs at quiescent bias, so the tail sits in triode there (V_SD 50 mV) and regains saturation in oscillation (250 mV in the whole bench). The pair was widened to the size where the slow corner keeps that margin.
- Tail. The lowest gm²/W at fixed current is bounded by the tail's V_SD in oscillation at the slow corner. The tail is thick-oxide, because a thin-oxide tail of that area leaks 4 to 9 nA of gate current across the 4 MΩ filter at 100 °C. Its length of 1 µm halves its output conductance, which sets the supply pushing.
- Varactors. The only accumulation-mode varactor is the thick-oxide sg13_hv_svaricap. Its gates sit on the tank, so the tank's common mode moves its bias and adds to KI.
- Coil. With a lumped coil of fixed Q, L²gL² is 1/(Qω)² whatever L is, so the L²gL²/Ibias step cannot choose L. L = 1.32 nH was set by band coverage at tt with margin for the corners.
- Sizing sweep. The current-injection sweep (doc/sizing.md) shows KI falling as the pair narrows at constant gm. One run at ss_cold with the pair at 0.85 of its width left the tail 28 mV over Vdsat in oscillation, under the plan's 50 mV, so the pair stays at full width and the phase-noise rows are met through the tail's low flicker noise instead.

More detail is in doc/verification.md (how each bench measures, recorded runs, bench timing), doc/sizing.md, doc/design_review.rst and doc/failures.md.

## Commands

You need the PDK under `$PDK_ROOT` (ihp-sg13g2), ngspice, xschem, Python 3 with the packages in `requirements.txt`, and the `signoff` command, which is the project's sign-off tool. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | netlists the cells and runs every testbench at the typical corner |
| `make check` | runs the tests, then `signoff run signoff/oratank.toml` and prints `signoff/pending` |

CI runs `.ci/run`, which installs what is missing and calls `make check`.

More make targets: `make plots` draws doc/tuning.png from the last sign-off run, `make sweep` runs the current-injection sizing sweep (doc/sizing.md), `make ki-fm` compares KI at 5 MHz and 20 MHz at the typical corner, and `make startup-dead` shows that the start-up testbench prints no start-up time when en is held low.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells (`vco_pair`, `vco_tail`, `vco_band_bank`, `vco_varactor`, `vco_buffer`), the SPICE levels above them (`vco_core`, `oratank`) and the writer of the array schematics |
| `models/` | the lumped coil |
| `benches/` | ngspice testbenches and the divide-by-2 load |
| `oratank/` | measurement code: sidebands, phase noise, bench figures, the pn bench and the sizing sweep |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet notes, sizing, design review and design failures |
| `tests/` | pytest tests and their inputs |
