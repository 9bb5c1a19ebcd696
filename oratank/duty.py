# Clock duty cycle
"""Duty cycle of the whole testbench's clock outputs, from their written waveforms."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from oratank.waveform import WaveformError, check_waveform, read_wrdata

MIN_CYCLES = 4
CLOCKS = ("clk_p", "clk_n")
STARTS = ("ramp", "settled")

# ngspice's echo rounds the window's times to 6 digits
WINDOW_DIGITS = 1e-6


def crossings(t, v, level):
    """Times at which v crosses level, by linear interpolation, and whether each one rises."""
    t, v = check_waveform(t, v, min_points=2)
    above = v >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index]), above[index + 1]


def duty_cycle(t, v, level, start=None, stop=None, min_cycles=MIN_CYCLES):
    """Duty cycle in % and the count of whole cycles between start and stop.

    A cycle runs from one rising crossing of level to the next. The figure is the
    summed high time over the summed periods of every whole cycle, which is the
    mean of the cycles' duty cycles weighted by their periods."""
    t, v = check_waveform(t, v)
    keep = np.ones(len(t), dtype=bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    if keep.sum() < 2:
        raise WaveformError(f"no points between {start} and {stop} s")
    times, rising = crossings(t[keep], v[keep], level)

    # whole cycles, from the first rising crossing to the last
    if not rising.any():
        raise WaveformError(f"no rising crossing of {level:g} V")
    first = int(np.argmax(rising))
    last = len(rising) - 1 - int(np.argmax(rising[::-1]))
    times, rising = times[first:last + 1], rising[first:last + 1]
    if not (rising[::2].all() and not rising[1::2].any()):
        raise WaveformError(f"crossings of {level:g} V do not alternate between rising and falling")
    cycles = (len(times) - 1) // 2
    if cycles < min_cycles:
        raise WaveformError(f"{cycles} whole cycles, need at least {min_cycles}")

    high = np.sum(times[1::2] - times[:-1:2])
    return 100 * high / (times[-1] - times[0]), cycles


def read_window(path):
    """The start and stop times, written in ns and returned in s, and the kind of start."""
    try:
        words = Path(path).read_text().split()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None
    try:
        start, stop = float(words[0]) * 1e-9, float(words[1]) * 1e-9
    except (IndexError, ValueError):
        raise WaveformError(f"{path}: expected a start and a stop time, found {' '.join(words)!r}") from None
    kind = words[2] if len(words) == 3 else None
    if kind not in STARTS:
        raise WaveformError(f"{path}: expected {' or '.join(STARTS)} after the window, found {' '.join(words[2:])!r}")
    if not (np.isfinite([start, stop]).all() and 0 <= start < stop):
        raise WaveformError(f"{path}: window {start:g} to {stop:g} s is empty")
    return start, stop, kind


def check_start(kind, seed):
    """Refuse a mismatch sample that was not started settled, or a nominal run that was."""
    wanted = "settled" if seed else "ramp"
    if kind != wanted:
        what = f"mismatch sample {seed}" if seed else "the nominal run"
        raise WaveformError(f"{what} started from the {kind} state, not the {wanted} state")


def whole(folder, supply, seed=None):
    """duty_pct of each clock output of a whole testbench run, in the order of CLOCKS."""
    folder = Path(folder)
    start, stop, kind = read_window(folder / "whole_window.txt")
    if seed is not None:
        check_start(kind, seed)
    t, *clocks = read_wrdata(folder / "whole_clocks.txt", columns=2 * len(CLOCKS))
    if t[0] > start or t[-1] < stop * (1 - WINDOW_DIGITS):
        raise WaveformError(f"the clocks run from {t[0]:g} to {t[-1]:g} s, short of the window {start:g} to {stop:g} s")
    duties = []
    for name, v in zip(CLOCKS, clocks):
        duty, cycles = duty_cycle(t, v, supply / 2, start, stop)
        print(f"{name}: {duty:.4f} % over {cycles} cycles from {start * 1e9:.2f} ns, {kind} start", flush=True)
        duties.append(duty)
    return duties


def worst(duties, centre=50.0):
    """The duty cycle that lies farthest from centre, the figure that the duty row reads."""
    if not duties:
        raise WaveformError("no duty cycle to judge")
    return max(duties, key=lambda duty: abs(duty - centre))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--supply", type=float, default=None,
                        help="supply in V, whose half is the threshold (default: $SIGNOFF_VDD)")
    options = parser.parse_args(argv)
    supply = options.supply if options.supply is not None else os.environ.get("SIGNOFF_VDD")
    try:
        if supply is None:
            raise ValueError("no supply: give --supply or set SIGNOFF_VDD")
        supply = float(supply)
        if not (np.isfinite(supply) and supply > 0):
            raise ValueError(f"supply must be positive, got {supply}")
        duties = whole(options.folder, supply, os.environ.get("SIGNOFF_SEED"))
    except (WaveformError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, duty in zip(CLOCKS, duties):
        print(f"duty_{name.removeprefix('clk_')}_pct = {duty:.6g}")
    print(f"duty_pct = {worst(duties):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
