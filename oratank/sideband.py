# Sideband measurement of an injected tone

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
import scipy.linalg
from scipy.interpolate import CubicSpline
from scipy.optimize import minimize_scalar

from oratank.waveform import WaveformError, check_waveform, read_wrdata

MIN_CROSSINGS = 10
MIN_PERIODS = 2
MAX_GRID_POINTS = 400_000

# Raw points per period needed to fit a tone, and to add a harmonic to the sideband fit
POINTS_PER_PERIOD = 4
POINTS_PER_HARMONIC_PERIOD = 8

__all__ = [
    "WaveformError", "Sidebands", "read_wrdata", "carrier_frequency", "tones",
    "sidebands", "modulation", "ki_hz_per_a", "ki_from_beta", "main",
]


@dataclass(frozen=True)
class Sidebands:
    """Carrier frequency and complex amplitudes (peak phasors) of the carrier and both sidebands."""

    f0: float
    carrier: complex
    upper: complex
    lower: complex


def carrier_frequency(t, v):
    """Carrier frequency from rising crossings of the mean, over whole carrier periods."""
    t, v = check_waveform(t, v)
    crossings = _rising_crossings(t, v - v.mean())
    if len(crossings) < MIN_CROSSINGS:
        raise WaveformError(f"{len(crossings)} rising crossings, need at least {MIN_CROSSINGS}")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def tones(t, v, freqs):
    """Complex amplitudes of freqs (v = Re{A exp(j 2 pi f t)}) by least squares with a DC term.

    The transient's uneven steps are first resampled onto a uniform grid by a cubic
    spline, so every part of the record weighs the same in the fit.
    """
    t, v = check_waveform(t, v)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    span = t[-1] - t[0]
    grid, values = _resample(t, v, t[0], span)
    _check_tones(freqs, span, np.median(np.diff(t)))
    amplitudes, _ = _fit(grid, values, freqs)
    return amplitudes * np.exp(-2j * np.pi * freqs * t[0])


def sidebands(t, v, fm, f0=None):
    """Carrier and first sidebands at f0 +- fm over the last whole number of fm periods.

    f0 (from the zero crossings unless given) is refined to the frequency that leaves the
    least residual after fitting the carrier, its sidebands and resolvable harmonics.
    """
    t, v = check_waveform(t, v)
    if not (math.isfinite(fm) and fm > 0):
        raise ValueError(f"modulation frequency must be positive, got {fm}")

    # trim to whole modulation periods at the end of the record
    periods = math.floor((t[-1] - t[0]) * fm + 1e-9)
    if periods < MIN_PERIODS:
        raise WaveformError(f"record holds {periods} periods of {fm:g} Hz, need at least {MIN_PERIODS}")
    span = periods / fm
    start = t[-1] - span
    inside = t >= start
    if f0 is None:
        f0 = carrier_frequency(t[inside], v[inside])
    if f0 <= 4 * fm:
        raise WaveformError(f"carrier {f0:g} Hz too close to the modulation {fm:g} Hz")

    # choose harmonics the time steps resolve
    step = np.median(np.diff(t[inside]))
    harmonics = [1] + [k for k in (2, 3) if step * POINTS_PER_HARMONIC_PERIOD * (k * f0 + 2 * fm) <= 1]
    _check_tones(_tone_set(f0, fm, harmonics), span, step)
    grid, values = _resample(t, v, start, span)

    # refine f0 by least residual
    def residual(frequency):
        return _fit(grid, values, _tone_set(frequency, fm, harmonics))[1]

    half_width = 0.5 / span
    search = minimize_scalar(
        residual, bounds=(f0 - half_width, f0 + half_width), method="bounded",
        options={"xatol": 1e-6 / span},
    )
    if abs(search.x - f0) > 0.9 * half_width:
        raise WaveformError(f"carrier search ended at the edge of its bracket ({search.x:g} Hz)")
    f0 = float(search.x)

    # fit and refer the phases to t = 0
    freqs = _tone_set(f0, fm, harmonics)
    amplitudes, _ = _fit(grid, values, freqs)
    amplitudes = amplitudes * np.exp(-2j * np.pi * freqs * start)
    carrier, upper, lower = amplitudes[:3]
    if carrier == 0:
        raise WaveformError("no carrier")
    return Sidebands(f0, complex(carrier), complex(upper), complex(lower))


def modulation(bands):
    """Return (beta, m): the FM index and the AM index, first order in both."""
    # s = A (1 + m cos(wm t + pa)) cos(w0 t + beta sin(wm t + pf)) gives
    # U/C = (m/2) e^{j pa} + (beta/2) e^{j pf} and L/C = (m/2) e^{-j pa} - (beta/2) e^{-j pf},
    # so U/C - conj(L/C) = beta e^{j pf} and U/C + conj(L/C) = m e^{j pa}.
    if bands.carrier == 0:
        raise WaveformError("no carrier")
    upper = bands.upper / bands.carrier
    lower = np.conj(bands.lower / bands.carrier)
    return float(abs(upper - lower)), float(abs(upper + lower))


def ki_hz_per_a(t, v, fm, current_amplitude_a):
    """Frequency deviation per ampere of injected current at fm."""
    _check_current(current_amplitude_a)
    beta, _ = modulation(sidebands(t, v, fm))
    return ki_from_beta(beta, fm, current_amplitude_a)


def ki_from_beta(beta, fm, current_amplitude_a):
    """KI in Hz/A from an FM index measured at fm."""
    _check_current(current_amplitude_a)
    return fm * beta / current_amplitude_a


def _check_current(current_amplitude_a):
    if not (math.isfinite(current_amplitude_a) and current_amplitude_a > 0):
        raise ValueError(f"current amplitude must be positive, got {current_amplitude_a}")


def _rising_crossings(t, v):
    index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _tone_set(f0, fm, harmonics):
    # keep the carrier and first sidebands first, as sidebands() unpacks them
    freqs = [f0, f0 + fm, f0 - fm, f0 + 2 * fm, f0 - 2 * fm, fm, 2 * fm]
    for k in harmonics[1:]:
        freqs += [k * f0 + offset * fm for offset in (0, 1, -1, 2, -2)]
    return np.array(freqs)


def _check_tones(freqs, span, step):
    if not (np.isfinite(freqs).all() and np.all(freqs > 0)):
        raise WaveformError("tone frequencies must be finite and positive")
    ordered = np.sort(freqs)
    if ordered.size > 1 and np.min(np.diff(ordered)) * span < 1:
        raise WaveformError("tones closer than 1/record length cannot be separated")
    if step * POINTS_PER_PERIOD * ordered[-1] > 1:
        raise WaveformError(f"time step {step:g} s too coarse for {ordered[-1]:g} Hz")


def _resample(t, v, start, span):
    # Use the median raw step as the grid step, and leave out the end point so that
    # tones with whole periods in the window stay orthogonal.
    count = min(MAX_GRID_POINTS, max(2, math.ceil(span / np.median(np.diff(t)))))
    offset = span * np.arange(count) / count
    return offset, CubicSpline(t, v)(start + offset)


def _fit(grid, values, freqs):
    phase = 2 * np.pi * np.outer(grid, freqs)
    matrix = np.hstack([np.ones((len(grid), 1)), np.cos(phase), np.sin(phase)])
    # Solve the normal equations, which whole-period windows keep well conditioned.
    try:
        solution = scipy.linalg.solve(matrix.T @ matrix, matrix.T @ values, assume_a="pos")
    except scipy.linalg.LinAlgError as error:
        raise WaveformError(f"tone fit failed ({error})") from None
    count = len(freqs)
    amplitudes = solution[1:count + 1] - 1j * solution[count + 1:]
    residual = float(np.sum((values - matrix @ solution) ** 2))
    return amplitudes, residual


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m oratank.sideband",
        description="FM and AM index and KI from the sidebands of an injected tone.",
    )
    parser.add_argument("wrdata", help="ngspice wrdata file of the tank voltage")
    parser.add_argument("--fm", type=float, required=True, help="injected frequency in Hz")
    parser.add_argument("--current", type=float, required=True, help="injected current amplitude in A")
    parser.add_argument("--differential", action="store_true",
                        help="file holds two vectors (t v1 t v2); measure v1 - v2")
    parser.add_argument("--start", type=float, default=None, help="drop the record before this time in s")
    args = parser.parse_args(argv)

    try:
        # read the record
        if args.differential:
            t, first, second = read_wrdata(args.wrdata, columns=4)
            v = first - second
        else:
            t, v = read_wrdata(args.wrdata)
        if args.start is not None:
            keep = t >= args.start
            t, v = t[keep], v[keep]

        # measure
        bands = sidebands(t, v, args.fm)
        beta, am_index = modulation(bands)
        ki = ki_from_beta(beta, args.fm, args.current)
    except (WaveformError, ValueError) as error:
        print(f"sideband: {error}", file=sys.stderr)
        return 1

    print(f"f0_ghz = {bands.f0 / 1e9:.7g}")
    print(f"beta = {beta:.6g}")
    print(f"am_index = {am_index:.6g}")
    print(f"ki_mhz_per_ma = {ki * 1e-9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
