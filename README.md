# Oratank

Oratank is a 2.5 GHz complementary cross-coupled LC VCO for the core-clock PLL of an inference accelerator. It is built on IHP SG13G2 with sg13_lv devices at 1.2 V and works from 1.14 to 1.26 V and 0 to 100 °C. An NMOS and a PMOS cross-coupled pair of equal gm drive a tank made of a lumped 1.32 nH coil (Q = 10), an accumulation-mode varactor pair and a 3-bit binary band bank. A thick-oxide PMOS tail, fed from the bench's 50 µA reference through a filtered mirror, sets about 3.5 mA. A differential-to-CMOS buffer delivers complementary clocks to the PLL's divide-by-2.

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

RESULTS_TABLE

## Commands

You need the PDK under `$PDK_ROOT` (ihp-sg13g2), ngspice, xschem, Python 3 with the packages in `requirements.txt`, and the `signoff` command, which is the project's sign-off tool. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | netlists the cells and runs every testbench at the typical corner |
| `make check` | runs the tests, then `signoff run signoff/oratank.toml` and prints `signoff/pending` |

CI runs `.ci/run`, which installs what is missing and calls `make check`.

More make targets: `make sweep` runs the current-injection sizing sweep (doc/sizing.md), `make ki-fm` compares KI at 5 MHz and 20 MHz at the typical corner, and `make startup-dead` shows that the start-up testbench prints no start-up time when en is held low.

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
