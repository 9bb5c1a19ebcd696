# Settled against ramped start of the whole testbench
"""Reruns mismatch samples of a whole testbench run from the supply ramp and compares their figures."""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

from oratank import duty
from oratank.pn_bench import BenchError, _printed, run_deck
from oratank.waveform import WaveformError

# Edits that turn a sample's deck into a ramped start. The first keeps the sample's
# window and clock count, so that the start alone differs; the second runs the
# nominal deck's ramp and window.
SAME_WINDOW = (("alterparam settled=1", "alterparam settled=0"), ("alterparam t_en=10n", "alterparam t_en=2u"),
               ("set start_kind = settled", "set start_kind = ramp"))
NOMINAL_WINDOW = (("if abs(drawn) > 0", "if 0"),)
RAMPS = {"same window": SAME_WINDOW, "nominal window": NOMINAL_WINDOW}

# figure, printed by, unit, tolerance as a fraction of the ramped value or in the unit
FIGURES = (
    ("fclk_ghz", "run", "GHz", ("relative", 1e-3)),
    ("duty_p_pct", "post", "%", ("absolute", 0.05)),
    ("duty_n_pct", "post", "%", ("absolute", 0.05)),
    ("total_mw", "run", "mW", ("relative", 1e-2)),
    ("swing_mv", "run", "mV", ("relative", 1e-2)),
)


def ramped_deck(text, edits):
    """The sample's deck with each edit made once; a line that is missing or repeated stops it."""
    for old, new in edits:
        if text.count(old) != 1:
            raise BenchError(f"the deck holds {text.count(old)} lines {old!r}, not one")
        text = text.replace(old, new)
    return text


def figures(run_log, post_log):
    """The compared figures of one run, from ngspice's log and the duty script's output."""
    printed = {"run": _printed(run_log), "post": _printed(post_log)}
    found = {}
    for name, source, _, _ in FIGURES:
        values = [value for key, value in printed[source].items() if key.lower() == name]
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times, not once")
        found[name] = float(values[0])
    return found


def within(settled, ramped, tolerance):
    kind, size = tolerance
    error = settled - ramped
    if kind == "relative":
        error /= ramped
    return abs(error) <= size, error


def post_output(folder, supply):
    """Run the duty script on a folder as signoff does, and return what it printed."""
    log = folder / "post.log"
    with open(log, "w") as stream:
        stdout, sys.stdout = sys.stdout, stream
        try:
            status = duty.main([str(folder), "--supply", str(supply)])
        finally:
            sys.stdout = stdout
    if status:
        raise BenchError(f"the duty script failed in {folder}")
    return log.read_text()


def deck_supply(text):
    """The supply that the deck's last vdd parameter sets, as signoff writes it."""
    found = re.findall(r"(?mi)^\.param\s+vdd\s*=\s*([-+\d.eE]+)\s*$", text)
    if not found:
        raise BenchError("the deck sets no vdd parameter")
    return float(found[-1])


def ramp_sample(sample, out):
    """Rerun one sample's deck from the ramp in out, in both windows; return the settled and the ramped figures."""
    spice = sample.parent.parent.parent / "spice"
    if not (spice / ".spiceinit").is_file():
        raise BenchError(f"no .spiceinit in {spice}")
    os.environ["SPICE_USERINIT_DIR"] = str(spice)
    settled_window = duty.read_window(sample / "whole_window.txt")
    if settled_window[2] != "settled":
        raise BenchError(f"{sample} did not start settled")
    settled = figures((sample / "run.log").read_text(errors="replace"), (sample / "post.log").read_text())

    # rerun from the ramp, each window in its own folder
    deck = (sample / "run.sp").read_text()
    ramped = {}
    for label, edits in RAMPS.items():
        folder = out / label.replace(" ", "_")
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(sample / "cells.spice", folder / "cells.spice")
        print(f"{sample.name}: ramped start, {label}, in {folder}", flush=True)
        log = run_deck(folder, "run", ramped_deck(deck, edits))
        start, stop, kind = duty.read_window(folder / "whole_window.txt")
        if kind != "ramp" or (label == "same window") != (stop - start < 8e-9):
            raise BenchError(f"{folder} did not run the ramp over the {label}")
        ramped[label] = figures(log, post_output(folder, deck_supply(deck)))
    return settled, ramped


def difference(settled, ramped, tolerance, unit):
    error = within(settled, ramped, tolerance)[1]
    return f"{error * 1e2:+.3f} %" if tolerance[0] == "relative" else f"{error:+.4f} {unit}"


def compare(samples, out):
    """Print a table of settled against ramped figures; return whether every one is within its tolerance.

    The tolerance holds in the sample's own window, where the start alone differs.
    The difference from the nominal window is printed beside it."""
    rows, passed = [], True
    for sample in samples:
        settled, ramped = ramp_sample(sample, out / sample.name)
        same, nominal = ramped["same window"], ramped["nominal window"]
        for name, _, unit, tolerance in FIGURES:
            ok = within(settled[name], same[name], tolerance)[0]
            passed &= ok
            limit = f"{tolerance[1] * 1e2:g} %" if tolerance[0] == "relative" else f"{tolerance[1]:g} {unit}"
            rows.append((sample.name, name, f"{settled[name]:.6g}", f"{same[name]:.6g}",
                         difference(settled[name], same[name], tolerance, unit), limit, "pass" if ok else "FAIL",
                         f"{nominal[name]:.6g}", difference(settled[name], nominal[name], tolerance, unit)))

    print("| Sample | Figure | Settled | Ramped, same window | Difference | Tolerance | Status "
          "| Ramped, nominal window | Difference |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the whole testbench's folder of a signoff run, such as .../spec/whole")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", default="1,2,3", help="sample numbers, with commas between them")
    parser.add_argument("--out", default="build/start_check")
    options = parser.parse_args(argv)
    try:
        numbers = [int(word) for word in re.split(r"\s*,\s*", options.samples.strip())]
        samples = [Path(options.run).resolve() / f"{options.corner}_sample_{number}" for number in numbers]
        missing = [str(sample) for sample in samples if not (sample / "run.sp").is_file()]
        if missing:
            raise BenchError(f"no sample deck in {', '.join(missing)}")
        passed = compare(samples, Path(options.out).resolve())
    except (BenchError, WaveformError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("every figure within its tolerance" if passed else "some figures differ by more than their tolerance")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
