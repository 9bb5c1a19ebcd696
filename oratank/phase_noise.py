# Phase noise estimate of the LC tank oscillator

import math

import numpy as np
from scipy.constants import k as BOLTZMANN

from oratank.waveform import WaveformError, read_table

MIN_NOISE_POINTS = 10


class CornerNotFound(ValueError):
    """The flicker and white terms do not cross inside the frequency grid."""


def db(x):
    """Power ratio in dB."""
    x = np.asarray(x, dtype=float)
    if not (np.isfinite(x).all() and np.all(x > 0)):
        raise ValueError("dB of a non-positive or non-finite value")
    result = 10 * np.log10(x)
    return float(result) if result.ndim == 0 else result


def leeson_white_dbc(offset_hz, f0_hz, q_loaded, ps_w, noise_factor_db, temp_k):
    """Leeson's white term 2FkT/Ps (f0/(2 Q offset))^2 in dBc/Hz, without flicker or floor."""
    for name, value in (("f0_hz", f0_hz), ("q_loaded", q_loaded), ("ps_w", ps_w), ("temp_k", temp_k)):
        _require_positive(name, value)
    if not math.isfinite(noise_factor_db):
        raise ValueError(f"noise_factor_db must be finite, got {noise_factor_db}")
    offset = _positive_array("offset_hz", offset_hz)
    factor = 10 ** (noise_factor_db / 10)
    return db(2 * factor * BOLTZMANN * temp_k / ps_w * (f0_hz / (2 * q_loaded * offset)) ** 2)


def flicker_dbc(offset_hz, ki_hz_per_a, current_noise_a_per_rthz):
    """Tail current noise turned into FM: KI^2 i_n^2 / (2 offset^2) in dBc/Hz, single-sided."""
    _require_positive("ki_hz_per_a", ki_hz_per_a)
    offset = _positive_array("offset_hz", offset_hz)
    noise = _positive_array("current_noise_a_per_rthz", current_noise_a_per_rthz)
    return db(ki_hz_per_a ** 2 * noise ** 2 / (2 * offset ** 2))


def noise_factor(contributions, active, tank):
    """Noise factor F = 1 + sum(active) / sum(tank), linear.

    active and tank each name their contributions, either as an iterable of names or as a
    predicate on the name. Contributions are noise powers in one unit.
    """
    active_names = _select(contributions, active, "active")
    tank_names = _select(contributions, tank, "tank")
    both = set(active_names) & set(tank_names)
    if both:
        raise ValueError(f"contributions in both groups: {sorted(both)}")
    values = {}
    for name in active_names + tank_names:
        value = contributions[name]
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"contribution {name} is {value}")
        values[name] = value

    # A zero sum on either side means the noise analysis lost its sources, so it fails.
    active_sum = sum(values[name] for name in active_names)
    tank_sum = sum(values[name] for name in tank_names)
    if tank_sum <= 0 or active_sum <= 0:
        raise ValueError(f"group sums must be positive (active {active_sum}, tank {tank_sum})")
    return 1 + active_sum / tank_sum


def tank_power_w(v_peak_diff, r_parallel):
    """Power dissipated in the tank's parallel loss, Vpk^2 / (2 Rp)."""
    _require_positive("v_peak_diff", v_peak_diff)
    _require_positive("r_parallel", r_parallel)
    return v_peak_diff ** 2 / (2 * r_parallel)


def loaded_q(freqs, impedance_magnitude):
    """Q = f_peak / (f_high - f_low) from the -3 dB points of |Z| about its peak."""
    freqs = _frequency_grid(freqs)
    magnitude = _positive_array("impedance_magnitude", impedance_magnitude)
    if magnitude.shape != freqs.shape:
        raise ValueError("frequency and impedance lengths differ")
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(freqs) - 1:
        raise ValueError("impedance peak at the edge of the sweep")

    # refine the peak by a parabola through three points
    f_peak, z_peak = _parabola_peak(freqs[peak - 1:peak + 2], magnitude[peak - 1:peak + 2])
    level = z_peak / math.sqrt(2)

    # walk out to the -3 dB points
    below = np.flatnonzero(magnitude[:peak] < level)
    above = np.flatnonzero(magnitude[peak:] < level)
    if below.size == 0 or above.size == 0:
        raise ValueError("a -3 dB point lies outside the sweep")
    low = below[-1]
    high = peak + above[0]
    f_low = np.interp(level, magnitude[low:low + 2], freqs[low:low + 2])
    f_high = np.interp(level, magnitude[high - 1:high + 1][::-1], freqs[high - 1:high + 1][::-1])
    return float(f_peak / (f_high - f_low))


def flicker_corner_hz(freqs, current_noise_a_per_rthz, ki_hz_per_a, white_at):
    """Offset where the flicker term falls to the white term, interpolated in log frequency.

    white_at maps an offset in Hz to the white term in dBc/Hz. With several crossings the
    highest one where flicker falls below white is taken.
    """
    freqs = _frequency_grid(freqs)
    noise = _positive_array("current_noise_a_per_rthz", current_noise_a_per_rthz)
    if noise.shape != freqs.shape:
        raise ValueError("frequency and noise lengths differ")
    white = np.array([white_at(f) for f in freqs], dtype=float)
    if not np.isfinite(white).all():
        raise ValueError("white term not finite")
    excess = flicker_dbc(freqs, ki_hz_per_a, noise) - white

    # find the last fall through zero
    falls = np.flatnonzero((excess[:-1] >= 0) & (excess[1:] < 0))
    if falls.size == 0:
        where = "above" if excess[-1] >= 0 else "below"
        raise CornerNotFound(f"flicker term stays {where} the white term at the sweep's end")
    index = falls[-1]
    fraction = excess[index] / (excess[index] - excess[index + 1])
    log_low, log_high = np.log10(freqs[index:index + 2])
    return float(10 ** (log_low + fraction * (log_high - log_low)))


def noise_at_hz(freqs, noise, offset_hz):
    """Noise density at offset_hz, interpolated in log-log inside the grid."""
    freqs = _frequency_grid(freqs)
    noise = _positive_array("noise", noise)
    if noise.shape != freqs.shape:
        raise ValueError("frequency and noise lengths differ")
    if not freqs[0] <= offset_hz <= freqs[-1]:
        raise ValueError(f"{offset_hz:g} Hz outside the sweep {freqs[0]:g} to {freqs[-1]:g} Hz")
    return float(10 ** np.interp(math.log10(offset_hz), np.log10(freqs), np.log10(noise)))


def estimate(f0_hz, q_loaded, ps_w, noise_factor_db, temp_k, ki_hz_per_a, freqs,
             current_noise_a_per_rthz, offset_hz=1e6):
    """Phase noise at offset_hz (white and flicker terms added as powers) and the 1/f^3 corner."""
    def white_at(offset):
        return leeson_white_dbc(offset, f0_hz, q_loaded, ps_w, noise_factor_db, temp_k)

    white = white_at(offset_hz)
    current_noise = noise_at_hz(freqs, current_noise_a_per_rthz, offset_hz)
    flicker = flicker_dbc(offset_hz, ki_hz_per_a, current_noise)
    corner = flicker_corner_hz(freqs, current_noise_a_per_rthz, ki_hz_per_a, white_at)
    return {
        "pn_1m_dbc": db(10 ** (white / 10) + 10 ** (flicker / 10)),
        "white_1m_dbc": white,
        "flicker_1m_dbc": flicker,
        "corner_khz": corner / 1e3,
    }


def read_noise_table(path, columns=None):
    """Read a .noise sweep written by wrdata. Returns (freqs, v1, v2, ...).

    Checks are those of a transient file, except that 10 points are enough and the
    frequencies and values must not be negative.
    """
    freqs, values = read_table(path, columns, min_points=MIN_NOISE_POINTS)
    if freqs[0] <= 0:
        raise WaveformError(f"{path}: frequencies must be positive")
    if np.any(values < 0):
        raise WaveformError(f"{path}: negative noise value")
    return (freqs, *values)


def _select(contributions, group, label):
    if callable(group):
        names = [name for name in contributions if group(name)]
    else:
        if isinstance(group, str):
            group = [group]
        names = list(group)
        if len(set(names)) != len(names):
            raise ValueError(f"{label} contributions named twice: {names}")
        missing = [name for name in names if name not in contributions]
        if missing:
            raise ValueError(f"{label} contributions missing: {missing}")
    if not names:
        raise ValueError(f"no {label} contributions")
    return names


def _parabola_peak(x, y):
    curvature = (y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])
    if curvature >= 0:
        return x[1], y[1]
    a, b, c = np.polyfit(x - x[1], y, 2)
    shift = -b / (2 * a)
    return x[1] + shift, c - b * b / (4 * a)


def _frequency_grid(freqs):
    freqs = _positive_array("freqs", freqs)
    if freqs.ndim != 1 or freqs.size < 2 or np.any(np.diff(freqs) <= 0):
        raise ValueError("frequencies must be strictly increasing")
    return freqs


def _positive_array(name, value):
    array = np.asarray(value, dtype=float)
    if not (np.isfinite(array).all() and np.all(array > 0)):
        raise ValueError(f"{name} must be finite and positive")
    return array


def _require_positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, got {value}")
