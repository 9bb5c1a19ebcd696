# Bench figures from tank waveforms
"""Figures of the tuning, startup and pushing benches."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from oratank.sideband import carrier_frequency
from oratank.waveform import WaveformError, read_table, read_wrdata

CODES = range(8)
TUNE_LOW, TUNE_HIGH = "0.2", "0.9"


def settled_frequency(t, v, start):
    """Carrier frequency over whole periods after start."""
    keep = t >= start
    if keep.sum() < 100:
        raise WaveformError(f"fewer than 100 points after {start:g} s")
    return carrier_frequency(t[keep], v[keep])


def tuning_figures(frequencies):
    """f_low, f_high and the least overlap of adjacent codes, from {(code, tune): Hz}.

    A code's range runs from its high-capacitance end (lowest tuning voltage) to
    its low-capacitance end. Code k+1 carries more capacitance than code k, so
    the overlap of the pair is f(k+1, high tune) minus f(k, low tune)."""
    missing = [(code, tune) for code in CODES for tune in (TUNE_LOW, TUNE_HIGH) if (code, tune) not in frequencies]
    if missing:
        raise WaveformError(f"no frequency for code and tuning voltage {missing}")
    overlaps = [frequencies[(code + 1, TUNE_HIGH)] - frequencies[(code, TUNE_LOW)] for code in CODES if code < 7]
    return {
        "f_low_ghz": frequencies[(7, TUNE_LOW)] / 1e9,
        "f_high_ghz": frequencies[(0, TUNE_HIGH)] / 1e9,
        "overlap_min_mhz": min(overlaps) / 1e6,
    }


def envelope(t, v, period):
    """Peak of |v| in each window of one period, at the window's centre."""
    edges = np.arange(t[0], t[-1] - period, period)
    centres, peaks = [], []
    for left in edges:
        window = (t >= left) & (t < left + period)
        if window.sum() >= 4:
            centres.append(left + period / 2)
            peaks.append(np.max(np.abs(v[window] - np.mean(v[window]))))
    return np.array(centres), np.array(peaks)


def startup_figures(t, v, kick, window=20e-9, least_swing=0.3, steadiness=0.02):
    """t90 from the kick and the final swing, or an error when the oscillation is not steady."""
    if t[-1] - kick < 100e-9:
        raise WaveformError("a start-up run must last at least 100 ns after the kick")
    tail = t >= t[-1] - window
    period = 1.0 / carrier_frequency(t[tail], v[tail])
    centres, peaks = envelope(t, v, period)
    final = peaks[centres >= t[-1] - window]
    if len(final) < 4:
        raise WaveformError("too few periods in the final window")
    swing = float(np.mean(final))
    if swing < least_swing:
        raise WaveformError(f"final swing {swing:.3f} V is under {least_swing} V: the core did not start")
    if (final.max() - final.min()) / swing > steadiness:
        raise WaveformError("the swing still moves in the final window")
    after = centres > kick
    reached = np.nonzero(peaks[after] >= 0.9 * swing)[0]
    if len(reached) == 0:
        raise WaveformError("the swing never reaches 90 % of final")
    index = reached[0]
    times, levels = centres[after], peaks[after]
    if index > 0:
        fraction = (0.9 * swing - levels[index - 1]) / (levels[index] - levels[index - 1])
        crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
    else:
        crossing = times[0]
    return {"t90_ns": (crossing - kick) * 1e9, "swing_v": swing}


def pushing_figure(low, high, step_v):
    """Magnitude of the frequency change per volt of supply, in MHz/V."""
    if step_v <= 0:
        raise ValueError("the supply step must be positive")
    return abs(high - low) / step_v / 1e6


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def _tuning(folder):
    frequencies = {}
    for path in sorted(Path(folder).glob("tuning_*_*.txt")):
        match = re.fullmatch(r"tuning_(\d)_([\d.]+)\.txt", path.name)
        if not match:
            continue
        t, v = read_wrdata(path)
        frequency = settled_frequency(t, v, 20e-9)
        print(f"code {match[1]} vtune {match[2]}: {frequency / 1e9:.4f} GHz")
        frequencies[(int(match[1]), match[2])] = frequency
    _print(tuning_figures(frequencies))


def settled_bias(gate_dc, gate_start, tolerance=1e-3):
    """Raise unless the tail gate starts the transient at its DC operating point."""
    if abs(gate_start - gate_dc) > tolerance:
        raise WaveformError(f"tail gate starts at {gate_start:.4f} V, {abs(gate_start - gate_dc) * 1e3:.1f} mV "
                            f"from its DC value {gate_dc:.4f} V: the bias is not settled")


def _startup(folder, kick):
    folder = Path(folder)
    log = folder / "run.log"
    if log.exists() and "transient op" in log.read_text(errors="replace").lower():
        raise WaveformError("an operating point converged only through the transient fallback")
    paths = sorted(folder.glob("startup_[0-9]*_*.txt"))
    if not paths:
        raise WaveformError(f"no start-up waveform in {folder}")
    for path in paths:
        print(f"reading {path.name}")
        _, (gate_dc,) = read_table(path.with_name(path.name.replace("startup_", "startup_op_")), min_points=1)
        t, difference, gate = read_wrdata(path, columns=4)
        settled_bias(gate_dc[0], gate[0])
        _print(startup_figures(t, difference, kick))


def _pushing(folder, step_v):
    frequencies = []
    for name in ("pushing_0.txt", "pushing_0.04.txt"):
        t, v = read_wrdata(Path(folder) / name)
        frequencies.append(settled_frequency(t, v, 20e-9))
        print(f"{name}: {frequencies[-1] / 1e9:.5f} GHz")
    _print({"pushing_mhz_per_v": pushing_figure(*frequencies, step_v)})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["tuning", "startup", "pushing"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--kick", type=float, default=2e-9, help="time of the start-up kick, s")
    parser.add_argument("--step", type=float, default=0.04, help="supply step of the pushing runs, V")
    options = parser.parse_args(argv)
    try:
        if options.bench == "tuning":
            _tuning(options.folder)
        elif options.bench == "startup":
            _startup(options.folder, options.kick)
        else:
            _pushing(options.folder, options.step)
    except (WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
