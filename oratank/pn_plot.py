# Phase-noise plot of a pn run
"""Draws the phase-noise estimate of a pn run's worst code against offset, with its terms."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from oratank import phase_noise, pn_bench  # noqa: E402
from oratank.plots import save_with_caption, short_folder  # noqa: E402
from oratank.waveform import WaveformError  # noqa: E402

OFFSETS_HZ = np.logspace(4, 8, 161)
LIMIT_OFFSET_HZ, LIMIT_DBC = 1e6, -110.0
NEEDED = ("pn_1m_dbc", "f_db", "ps_dbm", "q_loaded", "ki_mhz_per_ma", "pn_f0_ghz", "pn_code", "pn_vtune_v",
          "pn_top_v")
FIGURE = re.compile(r"^(\w+) = ([-+\d.eE]+)$")
VIEW = re.compile(r"^vco_core from the sign-off netlist: (\w+) view", re.MULTILINE)

# printed figures are rounded to 6 digits, so a recomputed one may differ a little
AGREEMENT_DB = 0.01
AGREEMENT_CORNER = 0.01


class PlotError(ValueError):
    """A run folder that cannot be drawn."""


def read_codes(log):
    """The printed figures of each estimated code, in print order."""
    codes, current = [], None
    for line in _read(log).splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match[1], float(match[2])
        if name == "pn_1m_dbc":
            current = {}
        if current is None:
            continue
        current[name] = value
        if name == "pn_top_v":
            codes.append(current)
            current = None
    if not codes:
        raise PlotError(f"{log}: no phase-noise figures printed; the bench did not finish")
    for figures in codes:
        missing = [name for name in NEEDED if name not in figures]
        if missing:
            raise PlotError(f"{log}: code {figures.get('pn_code', '?')} printed no {', '.join(missing)}")
    return codes


def read_view(log):
    match = VIEW.search(_read(log))
    if not match:
        raise PlotError(f"{log}: the bench printed no view of vco_core")
    return match[1]


def read_conditions(header):
    """Temperature in kelvin and supply in volts from a run's header.spice."""
    text = _read(header)
    temp = re.search(r"(?m)^\.temp (\S+)", text)
    vdd = re.search(r"(?m)^\.param vdd=(\S+)", text)
    if not (temp and vdd):
        raise PlotError(f"{header}: no .temp or vdd")
    return float(temp[1]) + 273.15, float(vdd[1])


def tail_spectra(folder, code, top):
    """Frequencies, total and low-frequency tail noise of the run a code used.

    The bench reuses a tail run for a later code whose V(top) rounds to the same
    4 decimals and then writes no file of its own, so the deck is found by its
    held V(top) when the code's own is missing."""
    own = folder / f"tail_noise_{code}.cir"
    decks = [own] if own.is_file() else sorted(folder.glob("tail_noise_*.cir"))
    for deck in decks:
        hold = re.search(r"(?m)^vhold hold 0 (\S+)", _read(deck))
        if hold and abs(float(hold[1]) - top) < 1e-4:
            table = deck.with_suffix(".txt")
            print(f"reading {table.name} (top held at {float(hold[1]):.4f} V)")
            try:
                return pn_bench.split_tail_noise(*pn_bench.read_spectra(table))
            except OSError as error:
                raise PlotError(f"{table}: cannot read ({error.strerror})") from None
    raise PlotError(f"{folder}: no tail noise run with top held at {top:.4f} V for code {code:g}")


def terms(figures, temp_k, freqs, total, low):
    """Each term of the estimate in dBc/Hz over OFFSETS_HZ, and the recomputed figures."""
    f0 = figures["pn_f0_ghz"] * 1e9
    power = 1e-3 * 10 ** (figures["ps_dbm"] / 10)
    ki = figures["ki_mhz_per_ma"] * 1e9
    args = (f0, figures["q_loaded"], power, figures["f_db"], temp_k)

    # tail noise on the plot's grid
    total_at = np.array([phase_noise.noise_at_hz(freqs, total, offset) for offset in OFFSETS_HZ])
    low_at = np.array([phase_noise.noise_at_hz(freqs, low, offset) for offset in OFFSETS_HZ])

    leeson = 10 ** (phase_noise.leeson_white_dbc(OFFSETS_HZ, *args) / 10)
    tail_white = ki ** 2 * np.maximum(total_at ** 2 - low_at ** 2, 0.0) / (2 * OFFSETS_HZ ** 2)
    flicker = 10 ** (phase_noise.flicker_dbc(OFFSETS_HZ, ki, low_at) / 10)
    lines = {"total": leeson + tail_white + flicker, "floor": leeson + tail_white, "leeson": leeson,
             "tail_white": tail_white, "flicker": flicker}
    with np.errstate(divide="ignore"):
        lines = {name: np.where(value > 0, 10 * np.log10(np.where(value > 0, value, 1.0)), np.nan)
                 for name, value in lines.items()}
    return lines, pn_bench.noise_figures(*args, ki, freqs, total, low)


def check_agreement(printed, recomputed):
    """Raise unless the curves give the figures that the bench printed."""
    if abs(recomputed["pn_1m_dbc"] - printed["pn_1m_dbc"]) > AGREEMENT_DB:
        raise PlotError(f"recomputed {recomputed['pn_1m_dbc']:.3f} dBc/Hz at 1 MHz against "
                        f"{printed['pn_1m_dbc']:.3f} printed")
    if ("corner_khz" in printed) != ("corner_khz" in recomputed):
        raise PlotError("the bench and the plot disagree on whether a 1/f3 corner exists")
    if "corner_khz" in printed and not math.isclose(recomputed["corner_khz"], printed["corner_khz"],
                                                    rel_tol=AGREEMENT_CORNER):
        raise PlotError(f"recomputed corner {recomputed['corner_khz']:.2f} kHz against "
                        f"{printed['corner_khz']:.2f} printed")


def load(folder):
    """Everything the plot needs from a pn run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    log = folder / "command.log"
    codes = read_codes(log)
    worst = max(codes, key=lambda figures: figures["pn_1m_dbc"])
    print(f"{len(codes)} codes estimated, worst code {worst['pn_code']:g} at {worst['pn_1m_dbc']:.2f} dBc/Hz")
    temp_k, vdd = read_conditions(folder / "header.spice")
    freqs, total, low = tail_spectra(folder, int(worst["pn_code"]), worst["pn_top_v"])
    lines, recomputed = terms(worst, temp_k, freqs, total, low)
    check_agreement(worst, recomputed)
    return {"figures": worst, "lines": lines, "recomputed": recomputed, "view": read_view(log),
            "corner": folder.name, "temp_c": temp_k - 273.15, "vdd": vdd}


def draw(data, out, run, folder):
    figures, lines = data["figures"], data["lines"]
    figure, axes = plt.subplots(figsize=(9, 6))
    axes.semilogx(OFFSETS_HZ, lines["total"], color="black", linewidth=2, label="total")
    axes.semilogx(OFFSETS_HZ, lines["leeson"], "--", color="tab:blue",
                  label=f"Leeson white (F {figures['f_db']:.2f} dB, Q {figures['q_loaded']:.2f}, "
                        f"Ps {figures['ps_dbm']:.2f} dBm)")
    axes.semilogx(OFFSETS_HZ, lines["tail_white"], ":", color="tab:green", linewidth=2,
                  label="tail white noise, KI² in,white²/(2 fm²)")
    axes.semilogx(OFFSETS_HZ, lines["floor"], color="0.6", linewidth=1, label="1/f² floor, Leeson and tail white")
    axes.semilogx(OFFSETS_HZ, lines["flicker"], "-.", color="tab:orange",
                  label=f"tail flicker, KI² in²/(2 fm²) (KI {figures['ki_mhz_per_ma']:.2f} MHz/mA)")

    # corner and the figure at 1 MHz
    corner_khz = data["recomputed"].get("corner_khz")
    if corner_khz is not None:
        axes.axvline(corner_khz * 1e3, color="0.4", linewidth=1)
        axes.annotate(f"1/f³ corner {corner_khz:.0f} kHz", (corner_khz * 1e3, 0.97),
                      xycoords=("data", "axes fraction"), xytext=(4, 0), textcoords="offset points", va="top",
                      fontsize=9)
    pn = data["recomputed"]["pn_1m_dbc"]
    axes.plot([LIMIT_OFFSET_HZ], [pn], "o", color="black")
    axes.annotate(f"{pn:.2f} dBc/Hz", (LIMIT_OFFSET_HZ, pn), xytext=(6, 6), textcoords="offset points", fontsize=9)
    axes.plot([LIMIT_OFFSET_HZ], [LIMIT_DBC], "v", color="tab:red", markersize=10,
              label=f"limit {LIMIT_DBC:g} dBc/Hz at 1 MHz")

    finite = np.concatenate([values[np.isfinite(values)] for values in lines.values()])
    axes.set_ylim(max(finite.min(), lines["total"][-1] - 15), max(finite.max(), LIMIT_DBC) + 5)
    axes.set_xlim(OFFSETS_HZ[0], OFFSETS_HZ[-1])
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise estimate, {data['corner']} ({data['temp_c']:g} °C, {data['vdd']:g} V), "
                   f"code {figures['pn_code']:g}, vtune {figures['pn_vtune_v']:.3f} V, "
                   f"f0 {figures['pn_f0_ghz']:.4f} GHz", fontsize=10)
    axes.grid(which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")

    # The caveats go under the axes, because the figure is read without the notes.
    core = "its extracted layout" if data["view"] == "extracted" else f"its {data['view']}"
    caption = (f"Estimate, not a periodic noise analysis, which ngspice lacks. F, Ps and Q come from the "
               f"quiescent tank, and the pair's flicker noise is left out. The core is simulated from {core}. "
               f"Run: {run}, folder {short_folder(folder)}.")
    save_with_caption(figure, caption, out)


def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a pn run folder, such as build/signoff/oratank.sim.pn/spec/pn/ff_hot")
    parser.add_argument("--out", default="doc/phase_noise.png")
    parser.add_argument("--run", required=True, help="name of the run, for the caption")
    options = parser.parse_args(argv)
    try:
        data = load(options.folder)
    except (PlotError, WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"pn_1m_dbc = {data['recomputed']['pn_1m_dbc']:.2f} at {data['corner']}, "
          f"corner {data['recomputed'].get('corner_khz', float('nan')):.1f} kHz")
    print(f"drawing {options.out}")
    draw(data, options.out, options.run, options.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
