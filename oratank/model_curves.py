# Tuning curves of the fitted model
"""Runs the Verilog-A model oratank_vco with fitted parameters and draws its tuning curves and KVCO."""

import argparse
import csv
import json
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from oratank import pn_bench  # noqa: E402
from oratank.measure import carrier_frequency, read_wrdata  # noqa: E402
from oratank.waveform import WaveformError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "models" / "oratank.va"
MODULE = "oratank_vco"
CODES = range(8)
TUNE_LOW, TUNE_HIGH = 0.25, 0.85
VDD = 1.2
TRIM_CODE = 2
KICK_V = 0.05
STOP_S = 20e-9
WINDOW_S = 8e-9
STEP_S = 1e-12
LEAST_SWING_V = 0.05
STEADINESS = 0.02
BAND = (2.2, 2.8)
CORNER_STYLES = ("-", "--", ":", "-.")
CORNER_MARKERS = ("o", "s", "^", "D")
TABLE_FIELDS = ("corner", "code", "vtune", "freq_ghz", "kvco_mhz_per_v", "swing_v")

PARAMETER = re.compile(r"\bparameter\s+real\s+(\w+)\s*=\s*([^;]*?)\s+from\b")


class ModelError(RuntimeError):
    """A fit, a run or a table that gives no curve."""


def model_parameters(source=SOURCE):
    """{name: default text} of every parameter of the Verilog-A source."""
    found = dict(PARAMETER.findall(Path(source).read_text()))
    if not found:
        raise ModelError(f"{source}: no parameter declarations found")
    return found


def read_fit(path, names):
    """(corner, {name: value}) from a fit file, with every name checked against the model."""
    try:
        fit = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    if not isinstance(fit, dict) or not isinstance(fit.get("corner"), str) or not isinstance(fit.get("params"), dict):
        raise ModelError(f"{path}: expected an object with a corner name and a params object")
    unknown = sorted(set(fit["params"]) - set(names))
    if unknown:
        raise ModelError(f"{path}: {MODULE} has no parameter {', '.join(unknown)}")
    params = {}
    for name, value in fit["params"].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} = {value!r} is not a finite number")
        params[name] = float(value)
    return fit["corner"], params


def tune_grid(step):
    """Tuning voltages from TUNE_LOW to TUNE_HIGH in steps that divide the range exactly."""
    count = round((TUNE_HIGH - TUNE_LOW) / step)
    if count < 1 or abs(count * step - (TUNE_HIGH - TUNE_LOW)) > 1e-9:
        raise ModelError(f"a step of {step:g} V does not divide {TUNE_LOW:g} to {TUNE_HIGH:g} V")
    return [round(TUNE_LOW + index * step, 6) for index in range(count + 1)]


def bits(code, width=3):
    """Pin levels of a code, most significant bit first."""
    return [VDD if code >> bit & 1 else 0.0 for bit in reversed(range(width))]


def deck(corner, params, osdi, tunes, v_cm):
    """One deck that runs every code and tuning voltage of a corner in turn."""
    card = " ".join(f"{name}={value:.12g}" for name, value in sorted(params.items()))
    trim1, trim0 = bits(TRIM_CODE, width=2)
    lines = [
        f"* oratank_vco tuning curves at {corner}",
        f".model vco {MODULE} {card}",
        "n1 tank_p tank_n vtune band2 band1 band0 trim1 trim0 0 vco",
        f"vtune vtune 0 {tunes[0]:g}",
        "vband2 band2 0 0", "vband1 band1 0 0", "vband0 band0 0 0",
        f"vtrim1 trim1 0 {trim1:g}", f"vtrim0 trim0 0 {trim0:g}",
        f".ic v(tank_p)={v_cm + KICK_V:.6g} v(tank_n)={v_cm - KICK_V:.6g}",
        ".control",
        f"pre_osdi {Path(osdi).resolve()}",
        "set num_threads=1",
    ]
    for code in CODES:
        for pin, level in zip(("vband2", "vband1", "vband0"), bits(code)):
            lines.append(f"alter {pin} dc={level:g}")
        for tune in tunes:
            # Start each run with uic from the small kick. Without uic the .ic operating point
            # drives about 50 mA through the coil and starts the tank far above its final swing.
            lines += [f"alter vtune dc={tune:g}",
                      f"tran {STEP_S:g} {STOP_S:g} {STOP_S - WINDOW_S:g} {STEP_S:g} uic",
                      f"wrdata {wave_name(corner, code, tune)} v(tank_p)-v(tank_n)",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def wave_name(corner, code, tune):
    return f"{corner}_{code}_{tune:.3f}.txt"


def run_deck(folder, name, text):
    """Write and run one deck; return its log, or raise on any ngspice error."""
    try:
        return pn_bench.run_deck(folder, name, text)
    except pn_bench.BenchError as error:
        raise ModelError(str(error)) from None


def settled_point(path):
    """Frequency in Hz and differential swing in V of one run, or an error when it does not oscillate."""
    t, v = read_wrdata(path)
    half = t >= (t[0] + t[-1]) / 2
    early, late = float(np.max(np.abs(v[~half]))), float(np.max(np.abs(v[half])))
    if late < LEAST_SWING_V:
        raise ModelError(f"{path.name}: swing {late * 1e3:.1f} mV, the model does not oscillate")
    if abs(late - early) / late > STEADINESS:
        raise ModelError(f"{path.name}: swing moves from {early:.3f} to {late:.3f} V, not settled")
    return carrier_frequency(t, v), late


def kvco(tunes, frequencies):
    """Slope of a tuning curve in MHz/V."""
    return np.gradient(np.asarray(frequencies) / 1e6, np.asarray(tunes))


def simulate(corner, params, osdi, tunes, folder, defaults):
    """Rows of the curve table for every code of one corner."""
    v_cm = params.get("v_cm", float(defaults["v_cm"]))
    print(f"{corner}: {len(CODES) * len(tunes)} runs in one ngspice process", flush=True)
    run_deck(folder, f"model_{corner}", deck(corner, params, osdi, tunes, v_cm))
    rows = []
    for code in CODES:
        points = [settled_point(Path(folder) / wave_name(corner, code, tune)) for tune in tunes]
        frequencies = [frequency for frequency, _ in points]
        slopes = kvco(tunes, frequencies)
        for tune, (frequency, swing), slope in zip(tunes, points, slopes):
            rows.append({"corner": corner, "code": code, "vtune": tune, "freq_ghz": frequency / 1e9,
                         "kvco_mhz_per_v": float(slope), "swing_v": swing})
        print(f"{corner} code {code}: {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz, "
              f"swing {min(swing for _, swing in points):.3f} V or more", flush=True)
    return rows


def read_transistors(path):
    """Rows (corner, code, vtune, freq_ghz) of the transistor points a bench measured."""
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            missing = {"corner", "code", "vtune", "freq_ghz"} - set(reader.fieldnames or ())
            if missing:
                raise ModelError(f"{path}: no column {', '.join(sorted(missing))}")
            rows = [(row["corner"], int(row["code"]), float(row["vtune"]), float(row["freq_ghz"])) for row in reader]
    except (OSError, ValueError, TypeError) as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    if not rows:
        raise ModelError(f"{path}: no points")
    if any(code not in CODES for _, code, _, _ in rows):
        raise ModelError(f"{path}: a code outside 0 to {CODES[-1]}")
    return rows


MODEL_POINT = re.compile(r"(?m)^code (\d) vtune ([\d.]+) V: ([\d.]+) GHz$")


def run_transistors(run):
    """Transistor points of a signoff run: the tuning bench's code ends and the model bench's mid points."""
    from oratank.plots import read_tuning

    rows = []
    for bench, name in (("tuning", "post.log"), ("model", "command.log")):
        folders = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir())
        if not folders:
            raise ModelError(f"{run} holds no {bench} bench run")
        for folder in folders:
            try:
                if bench == "tuning":
                    points = [(code, tune, ghz) for (code, tune), ghz in read_tuning(folder / name).items()]
                else:
                    points = [(int(code), float(tune), float(ghz))
                              for code, tune, ghz in MODEL_POINT.findall((folder / name).read_text())]
            except (OSError, ValueError) as error:
                raise ModelError(f"{folder / name}: cannot read ({error})") from None
            if not points:
                raise ModelError(f"{folder / name}: no transistor points")
            rows += [(folder.name, code, tune, ghz) for code, tune, ghz in points]
    return rows


def write_table(rows, path):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=TABLE_FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.6g}" if isinstance(value, float) else value)
                             for name, value in row.items()})


def draw(rows, corners, run, out, transistors=()):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 6.4), sharex=True)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(CODES)))

    # one line per code and corner
    for corner, style in zip(corners, CORNER_STYLES):
        for code, colour in zip(CODES, colours):
            curve = [row for row in rows if row["corner"] == corner and row["code"] == code]
            tunes = [row["vtune"] for row in curve]
            upper.plot(tunes, [row["freq_ghz"] for row in curve], style, color=colour, linewidth=1.2,
                       label=f"code {code}" if corner == corners[0] else None)
            lower.plot(tunes, [row["kvco_mhz_per_v"] for row in curve], style, color=colour, linewidth=1.2)
        upper.plot([], [], style, color="black", label=corner)

    # transistor points
    markers = dict(zip(dict.fromkeys(corner for corner, *_ in transistors), CORNER_MARKERS * 4))
    for corner, code, tune, frequency in transistors:
        upper.plot(tune, frequency, markers[corner], color=colours[code], markerfacecolor="none", markersize=5)
    for corner, marker in markers.items():
        upper.plot([], [], marker, color="black", markerfacecolor="none", label=f"{corner} transistors")

    upper.axhspan(*BAND, color="0.9", zorder=0)
    upper.set_ylabel("frequency (GHz)")
    upper.legend(fontsize=7, ncol=2, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    upper.grid(alpha=0.3)
    lower.set_xlabel("vtune (V)")
    lower.set_ylabel("KVCO (MHz/V)")
    lower.grid(alpha=0.3)
    upper.set_title(f"Model (Verilog-A, {MODULE}), fitted at {', '.join(corners)}\nrun {run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fits", nargs="+", type=Path, help="model_fit.json of each corner")
    parser.add_argument("--osdi", type=Path, required=True, help="the compiled model")
    parser.add_argument("--out", type=Path, default=Path("doc/model_tuning.png"))
    parser.add_argument("--run", required=True, help="name of the run folder the fits came from")
    parser.add_argument("--transistors", type=Path, help="CSV of corner,code,vtune,freq_ghz drawn as markers")
    parser.add_argument("--transistors-run", type=Path,
                        help="a signoff run folder whose tuning and model benches give the markers")
    parser.add_argument("--csv", type=Path, help="write the curve table here")
    parser.add_argument("--step", type=float, default=0.05, help="tuning voltage step, V")
    parser.add_argument("--work", type=Path, help="folder for the decks and waveforms (default: a new temp folder)")
    options = parser.parse_args(argv)

    try:
        # read the fits and the overlay
        if not options.osdi.is_file():
            raise ModelError(f"{options.osdi} is missing; run make model-osdi")
        defaults = model_parameters()
        fits = [read_fit(path, defaults) for path in options.fits]
        corners = [corner for corner, _ in fits]
        if len(set(corners)) != len(corners):
            raise ModelError(f"a corner is fitted twice: {', '.join(corners)}")
        if len(corners) > len(CORNER_STYLES):
            raise ModelError(f"at most {len(CORNER_STYLES)} corners fit on one figure")
        transistors = read_transistors(options.transistors) if options.transistors else []
        if options.transistors_run:
            transistors += run_transistors(options.transistors_run)
        tunes = tune_grid(options.step)

        # run every corner
        work = options.work or Path(tempfile.mkdtemp(prefix="oratank_model_"))
        work.mkdir(parents=True, exist_ok=True)
        print(f"model curves of {', '.join(corners)} in {work}", flush=True)
        rows = []
        for corner, params in fits:
            rows += simulate(corner, params, options.osdi, tunes, work, defaults)
    except (ModelError, WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # write the table and the figure
    if options.csv:
        print(f"writing {options.csv}", flush=True)
        write_table(rows, options.csv)
    print(f"drawing {options.out}", flush=True)
    draw(rows, corners, options.run, options.out, transistors)
    return 0


if __name__ == "__main__":
    sys.exit(main())
