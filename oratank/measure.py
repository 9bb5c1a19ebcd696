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
TUNE_LOW, TUNE_MID, TUNE_HIGH = "0.25", "0.55", "0.85"
TUNES = {"low": TUNE_LOW, "mid": TUNE_MID, "high": TUNE_HIGH}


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
    missing = [(code, tune) for code in CODES for tune in TUNES.values() if (code, tune) not in frequencies]
    if missing:
        raise WaveformError(f"no frequency for code and tuning voltage {missing}")
    overlaps = [frequencies[(code + 1, TUNE_HIGH)] - frequencies[(code, TUNE_LOW)] for code in CODES if code < 7]
    figures = {
        "f_low_ghz": frequencies[(7, TUNE_LOW)] / 1e9,
        "f_high_ghz": frequencies[(0, TUNE_HIGH)] / 1e9,
        "overlap_min_mhz": min(overlaps) / 1e6,
    }
    for code in CODES:
        figures |= {f"f{code}_{end}_ghz": frequencies[(code, tune)] / 1e9 for end, tune in TUNES.items()}
    return figures


def envelope(t, v, period):
    """Half the peak-to-peak of v in each window of one period, at the window's centre.

    Half the peak-to-peak needs no mean: the solver's time step shrinks near some
    peaks, so a mean over the samples of a window leans towards them."""
    edges = np.arange(t[0], t[-1] - period, period)
    centres, peaks = [], []
    for left in edges:
        window = (t >= left) & (t < left + period)
        if window.sum() >= 4:
            centres.append(left + period / 2)
            peaks.append((np.max(v[window]) - np.min(v[window])) / 2)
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


# Terminals of the lv devices that ride the tank: drain, gate, source, body
STRESSED_DEVICES = {
    "pair nmos": ("tank_p", "tank_n", "vss", "vss"),
    "pair pmos": ("tank_p", "tank_n", "top", "top"),
    "band switch 0": ("a1", "band0", "c1", "vss"),
    "band switch 1": ("a2", "band1", "c2", "vss"),
    "band switch 2": ("a4", "band2", "c4", "vss"),
}
STRESS_NODES = ("band0", "band1", "band2", "a1", "c1", "a2", "c2", "a4", "c4")


def terminal_stress(nodes, devices=STRESSED_DEVICES):
    """Largest voltage across any two terminals of each device, over the whole waveform."""
    worst = {}
    for device, terminals in devices.items():
        missing = [name for name in terminals if name not in nodes]
        if missing:
            raise WaveformError(f"{device}: no waveform for {missing}")
        waves = [np.asarray(nodes[name], dtype=float) for name in terminals]
        worst[device] = max(float(np.max(np.abs(first - second)))
                            for index, first in enumerate(waves) for second in waves[index + 1:])
    return worst


def gate_shift(gate, gate_dc):
    """Largest move of the tail gate from its DC value, in V."""
    return float(np.max(np.abs(np.asarray(gate) - gate_dc)))


def refuse_transient_op(folder):
    """Raise if any operating point of the run fell back to a transient op."""
    log = Path(folder) / "run.log"
    if log.exists() and "transient op" in log.read_text(errors="replace").lower():
        raise WaveformError("an operating point converged only through the transient fallback")


def _tuning(folder, start=6e-9):
    folder = Path(folder)
    refuse_transient_op(folder)
    frequencies, stress, shifts = {}, {}, []
    _, (gate_dc,) = read_table(folder / "tuning_op.txt", min_points=1)
    for path in sorted(folder.glob("tuning_*_*.txt")):
        match = re.fullmatch(r"tuning_(\d)_([\d.]+)\.txt", path.name)
        if not match:
            continue
        t, difference, tank_p, tank_n, top, gate = read_wrdata(path, columns=10)
        frequency = settled_frequency(t, difference, start)
        keep = t >= start
        shift = gate_shift(gate[keep], gate_dc[0])
        stress_t, *levels = read_wrdata(folder / f"tuning_stress_{match[1]}_{match[2]}.txt", columns=18)
        if not np.array_equal(stress_t, t):
            raise WaveformError(f"{path.name}: the stress waveforms have another time axis")
        nodes = {name: level[keep] for name, level in zip(STRESS_NODES, levels)}
        nodes |= {"tank_p": tank_p[keep], "tank_n": tank_n[keep], "top": top[keep], "vss": np.zeros(keep.sum())}
        for device, volts in terminal_stress(nodes).items():
            stress[device] = max(stress.get(device, 0.0), volts)
        print(f"code {match[1]} vtune {match[2]}: {frequency / 1e9:.4f} GHz, tail gate shift {shift * 1e3:.2f} mV")
        frequencies[(int(match[1]), match[2])] = frequency
        shifts.append(shift)
    figures = tuning_figures(frequencies)
    for device, volts in stress.items():
        print(f"{device}: {volts:.3f} V across two terminals at most")
    _print(figures | {"stress_max_v": max(stress.values()), "gate_shift_mv": 1e3 * max(shifts)})


def settled_bias(gate_dc, gate_start, tolerance=1e-3):
    """Raise unless the tail gate starts the transient at its DC operating point."""
    if abs(gate_start - gate_dc) > tolerance:
        raise WaveformError(f"tail gate starts at {gate_start:.4f} V, {abs(gate_start - gate_dc) * 1e3:.1f} mV "
                            f"from its DC value {gate_dc:.4f} V: the bias is not settled")


def _startup(folder, kick, window=20e-9):
    folder = Path(folder)
    refuse_transient_op(folder)
    paths = sorted(folder.glob("startup_[0-9]*_*.txt"))
    if not paths:
        raise WaveformError(f"no start-up waveform in {folder}")
    _, (gate_dc,) = read_table(folder / "startup_op.txt", min_points=1)
    shifts = []
    for path in paths:
        print(f"reading {path.name}")
        t, difference, gate = read_wrdata(path, columns=4)
        settled_bias(gate_dc[0], gate[0])
        _print(startup_figures(t, difference, kick))

        # The start from rest moves top, which kicks the filtered gate through the
        # tail's drain capacitance; the final swing is read with that shift.
        shifts.append(gate_shift(gate[t >= t[-1] - window], gate_dc[0]))
        print(f"tail gate shift over the final window: {shifts[-1] * 1e3:.2f} mV")
    _print({"gate_shift_mv": 1e3 * max(shifts)})


def _pushing(folder, step_v, start=6e-9):
    folder = Path(folder)
    refuse_transient_op(folder)
    frequencies, shifts = [], []
    for step in ("0", "0.04"):
        t, v, gate = read_wrdata(folder / f"pushing_{step}.txt", columns=4)
        _, (gate_dc,) = read_table(folder / f"pushing_op_{step}.txt", min_points=1)
        keep = t >= start
        frequencies.append(settled_frequency(t, v, start))
        shifts.append(gate_shift(gate[keep], gate_dc[0]))
        print(f"supply step {step} V: {frequencies[-1] / 1e9:.5f} GHz, tail gate shift {shifts[-1] * 1e3:.3f} mV")
    _print({"pushing_mhz_per_v": pushing_figure(*frequencies, step_v), "gate_shift_mv": 1e3 * max(shifts)})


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
