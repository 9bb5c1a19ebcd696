# Start-up plot of a startup run
"""Draws the differential envelope of each start-up case of a startup run, with its 90 % point."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from oratank import measure, pn_bench  # noqa: E402
from oratank.plots import save_with_caption, short_folder  # noqa: E402
from oratank.netlist import NetlistError, read_lines  # noqa: E402
from oratank.sideband import carrier_frequency  # noqa: E402
from oratank.waveform import WaveformError, read_table, read_wrdata  # noqa: E402

CASES = ((0, "0.25"), (0, "0.85"), (7, "0.25"), (7, "0.85"))
COLOURS = ("tab:blue", "tab:cyan", "tab:red", "tab:orange")
FINAL_WINDOW_S = 20e-9


class PlotError(ValueError):
    """A run folder that cannot be drawn."""


def read_case(folder, code, tune, kick, gate_dc):
    """Envelope, t90 and final swing of one case, measured as the bench measures them."""
    path = folder / f"startup_{code}_{tune}.txt"
    if not path.is_file():
        raise PlotError(f"{path}: missing; the run holds no waveform for code {code} at vtune {tune} V")
    print(f"reading {path.name}")
    t, difference, gate = read_wrdata(path, columns=4)
    measure.settled_bias(gate_dc, gate[0])
    figures = measure.startup_figures(t, difference, kick, FINAL_WINDOW_S)

    # the same one-period windows as the bench's envelope
    final = t >= t[-1] - FINAL_WINDOW_S
    centres, peaks = measure.envelope(t, difference, 1.0 / carrier_frequency(t[final], difference[final]))
    return {"code": code, "tune": tune, "t": centres, "envelope": peaks, "stop": t[-1], **figures}


def core_view(folder):
    try:
        return pn_bench.core_view(read_lines(folder / "cells.spice"))
    except (NetlistError, pn_bench.BenchError) as error:
        raise PlotError(str(error)) from None


def load(folder, kick):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    measure.refuse_transient_op(folder)
    _, (gate_dc,) = read_table(folder / "startup_op.txt", min_points=1)
    cases = [read_case(folder, code, tune, kick, gate_dc[0]) for code, tune in CASES]
    return {"cases": cases, "view": core_view(folder), "corner": folder.name, "kick": kick}


def draw(data, out, run, folder):
    figure, axes = plt.subplots(figsize=(9, 6))
    kick = data["kick"]
    latest = max(case["t90_ns"] for case in data["cases"]) + kick * 1e9
    for case, colour in zip(data["cases"], COLOURS):
        label = (f"code {case['code']}, vtune {case['tune']} V: t90 {case['t90_ns']:.2f} ns, "
                 f"swing {case['swing_v']:.3f} V")
        axes.plot(case["t"] * 1e9, case["envelope"], color=colour, label=label)
        axes.axhline(case["swing_v"], color=colour, linewidth=0.8, linestyle=":")

        # 90 % point
        at = case["t90_ns"] + kick * 1e9
        axes.plot([at], [0.9 * case["swing_v"]], "o", color=colour)
        axes.vlines(at, 0, 0.9 * case["swing_v"], color=colour, linewidth=0.8, linestyle="--")
    axes.axvline(kick * 1e9, color="0.5", linewidth=1)
    axes.annotate("kick", (kick * 1e9, 0.02), xycoords=("data", "axes fraction"), xytext=(3, 0),
                  textcoords="offset points", fontsize=8)

    # The runs last far longer than the start-up, so only its first part is shown.
    axes.set_xlim(0, min(data["cases"][0]["stop"] * 1e9, 2 * latest + 5))
    axes.set_ylim(0, 1.1 * max(case["envelope"].max() for case in data["cases"]))
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential envelope, tank_p - tank_n (V)")
    axes.set_title(f"Start-up from rest, {data['corner']}, codes 0 and 7 at both vtune ends", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")

    core = "extracted core" if data["view"] == "extracted" else f"{data['view']} core"
    stop = data["cases"][0]["stop"] * 1e9
    caption = (f"Envelope is the peak of each period. t90 runs from the kick at {kick * 1e9:g} ns to 90 % of the "
               f"final swing, which is the mean over the last {FINAL_WINDOW_S * 1e9:g} ns of a {stop:.0f} ns run "
               f"(dotted). Views: {core}, buffer schematic. Run: {run}, folder {short_folder(folder)}.")
    save_with_caption(figure, caption, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder",
                        help="a startup run folder, such as build/signoff/oratank.sim.startup/spec/startup/ss_cold")
    parser.add_argument("--out", default="doc/startup.png")
    parser.add_argument("--run", required=True, help="name of the run, for the caption")
    parser.add_argument("--kick", type=float, default=2e-9, help="time of the start-up kick, s")
    options = parser.parse_args(argv)
    try:
        data = load(options.folder, options.kick)
    except (PlotError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for case in data["cases"]:
        print(f"code {case['code']} vtune {case['tune']} V: t90_ns = {case['t90_ns']:.4g}, "
              f"swing_v = {case['swing_v']:.4g}")
    print(f"drawing {options.out}")
    draw(data, options.out, options.run, options.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
