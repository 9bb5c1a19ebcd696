# Phase noise estimate tests

from pathlib import Path

import numpy as np
import pytest

from oratank.phase_noise import (
    CornerNotFound, db, estimate, flicker_corner_hz, flicker_dbc, leeson_white_dbc, loaded_q,
    noise_at_hz, noise_factor, read_noise_table, tank_power_w,
)
from oratank.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
KI = 1e11


def white_121(offset):
    return -121 - 20 * np.log10(offset / 1e6)


def flicker_noise(freqs):
    # 1/f current noise with KI i_n = 1.26 Hz/sqrt(Hz) at 500 kHz
    return 1.26 / KI * np.sqrt(5e5 / freqs)


# Leeson and flicker terms

def test_leeson_hand_case():
    # 2 F k T / Ps = 2 * 5.6234 * 1.380649e-23 * 300 / 1e-3 = 4.6584e-17, which is -163.318 dB
    # (f0 / (2 Q offset))^2 = (2.5e9 / 15e6)^2 = 27778, which is +44.437 dB
    assert leeson_white_dbc(1e6, 2.5e9, 7.5, 1e-3, 7.5, 300) == pytest.approx(-118.881, abs=0.01)


def test_flicker_hand_case():
    # (1e11 * 12.6e-12)^2 / (2 * 5e5^2) = 1.5876 / 5e11 = 3.175e-12, which is -114.98 dB
    assert flicker_dbc(5e5, KI, 12.6e-12) == pytest.approx(-114.98, abs=0.01)


def test_white_slope_20db_per_decade():
    levels = leeson_white_dbc(np.array([1e5, 1e6, 1e7]), 2.5e9, 7.5, 1e-3, 7.5, 300)
    assert np.diff(levels) == pytest.approx([-20, -20], abs=1e-9)


def test_flicker_slope_30db_per_decade():
    freqs = np.array([1e4, 1e5, 1e6])
    assert np.diff(flicker_dbc(freqs, KI, flicker_noise(freqs))) == pytest.approx([-30, -30], abs=1e-9)


def test_terms_reject_bad_inputs():
    with pytest.raises(ValueError):
        leeson_white_dbc(0.0, 2.5e9, 7.5, 1e-3, 7.5, 300)
    with pytest.raises(ValueError):
        leeson_white_dbc(1e6, 2.5e9, 7.5, 0.0, 7.5, 300)
    with pytest.raises(ValueError):
        flicker_dbc(1e6, KI, 0.0)


# corner

def test_corner_analytic():
    # KI^2 a / (2 f^3) = c / f^2 crosses at f = KI^2 a / (2 c)
    freqs = np.logspace(3, 8, 51)
    a = (1.26 / KI) ** 2 * 5e5
    c = 10 ** (-121 / 10) * 1e12
    expected = KI ** 2 * a / (2 * c)
    corner = flicker_corner_hz(freqs, flicker_noise(freqs), KI, white_121)
    assert corner == pytest.approx(expected, rel=0.02)
    assert corner == pytest.approx(5e5, rel=0.02)


def test_corner_moves_with_ki():
    freqs = np.logspace(3, 8, 51)
    low = flicker_corner_hz(freqs, flicker_noise(freqs), KI / 2, white_121)
    high = flicker_corner_hz(freqs, flicker_noise(freqs), KI, white_121)
    assert high / low == pytest.approx(4, rel=0.02)


def test_corner_takes_highest_fall():
    # flicker minus white is -(x - 4)(x - 5)(x - 6) with x = log10(f): falls at 10 kHz and 1 MHz
    freqs = np.logspace(3, 8, 97)

    def white(offset):
        x = np.log10(offset)
        return flicker_dbc(offset, KI, flicker_noise(offset)) + (x - 4) * (x - 5) * (x - 6)

    assert flicker_corner_hz(freqs, flicker_noise(freqs), KI, white) == pytest.approx(1e6, rel=0.01)


def test_corner_outside_grid():
    freqs = np.logspace(3, 8, 51)
    with pytest.raises(CornerNotFound, match="below"):
        flicker_corner_hz(freqs, flicker_noise(freqs), KI / 1e3, white_121)
    narrow = np.logspace(3, 5, 21)
    with pytest.raises(CornerNotFound, match="above"):
        flicker_corner_hz(narrow, flicker_noise(narrow), KI, white_121)


def test_corner_rejects_bad_grid():
    freqs = np.logspace(3, 8, 51)
    with pytest.raises(ValueError):
        flicker_corner_hz(freqs[::-1], flicker_noise(freqs), KI, white_121)
    noise = flicker_noise(freqs)
    noise[7] = 0.0
    with pytest.raises(ValueError):
        flicker_corner_hz(freqs, noise, KI, white_121)
    noise[7] = np.nan
    with pytest.raises(ValueError):
        flicker_corner_hz(freqs, noise, KI, white_121)


def test_estimate():
    freqs = np.logspace(3, 8, 51)
    result = estimate(2.5e9, 7.5, 1e-3, 7.5, 300, KI, freqs, flicker_noise(freqs))
    white = leeson_white_dbc(1e6, 2.5e9, 7.5, 1e-3, 7.5, 300)
    flicker = flicker_dbc(1e6, KI, flicker_noise(1e6))
    assert result["white_1m_dbc"] == pytest.approx(white, abs=1e-9)
    assert result["flicker_1m_dbc"] == pytest.approx(flicker, abs=0.01)
    assert result["pn_1m_dbc"] == pytest.approx(10 * np.log10(10 ** (white / 10) + 10 ** (flicker / 10)), abs=0.01)
    # flicker KI^2 a / (2 f^3) meets white c / f^2 at KI^2 a / (2 c)
    c = 10 ** (white / 10) * 1e12
    expected = (1.26 ** 2 * 5e5) / (2 * c)
    assert result["corner_khz"] == pytest.approx(expected / 1e3, rel=0.02)


def test_noise_at_hz():
    freqs = np.logspace(3, 8, 11)
    assert noise_at_hz(freqs, flicker_noise(freqs), 5e5) == pytest.approx(12.6e-12, rel=1e-6)
    with pytest.raises(ValueError):
        noise_at_hz(freqs, flicker_noise(freqs), 2e8)


# noise factor, power and Q

CONTRIBUTIONS = {"mn1": 1.0, "mn2": 1.0, "mp1": 0.5, "tail": 1.0, "rtank": 1.2, "gcoil": 0.3}


def test_noise_factor_by_names():
    f = noise_factor(CONTRIBUTIONS, ["mn1", "mn2", "mp1", "tail"], ["rtank", "gcoil"])
    assert f == pytest.approx(1 + 3.5 / 1.5)


def test_noise_factor_by_predicate():
    f = noise_factor(CONTRIBUTIONS, lambda name: name.startswith("m"), ["rtank", "gcoil"])
    assert f == pytest.approx(1 + 2.5 / 1.5)


@pytest.mark.parametrize("active, tank", [
    (["mn1", "mn3"], ["rtank"]),
    (["mn1"], ["rcoil"]),
    ([], ["rtank"]),
    (["mn1"], lambda name: name.startswith("x")),
    (["mn1", "rtank"], ["rtank"]),
    (["mn1", "mn1"], ["rtank"]),
])
def test_noise_factor_bad_groups(active, tank):
    with pytest.raises(ValueError):
        noise_factor(CONTRIBUTIONS, active, tank)


def test_noise_factor_zero_tank():
    with pytest.raises(ValueError):
        noise_factor({"mn1": 1.0, "rtank": 0.0}, ["mn1"], ["rtank"])


def test_db():
    assert db(10 ** 0.75) == pytest.approx(7.5)
    with pytest.raises(ValueError):
        db(0.0)


def test_tank_power():
    assert tank_power_w(1.0, 500.0) == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        tank_power_w(1.0, 0.0)


def rlc(freqs, q=7.5, f0=2.5e9, inductance=1e-9):
    w0 = 2 * np.pi * f0
    capacitance = 1 / (w0 ** 2 * inductance)
    resistance = q * w0 * inductance
    w = 2 * np.pi * freqs
    return np.abs(1 / (1 / resistance + 1j * w * capacitance + 1 / (1j * w * inductance)))


@pytest.mark.parametrize("points", [2001, 81])
def test_loaded_q(points):
    freqs = np.linspace(1.5e9, 3.5e9, points)
    assert loaded_q(freqs, rlc(freqs)) == pytest.approx(7.5, rel=0.01)
    assert loaded_q(freqs, rlc(freqs, q=15)) == pytest.approx(15, rel=0.01)


def test_loaded_q_limits():
    narrow = np.linspace(2.4e9, 2.6e9, 101)
    with pytest.raises(ValueError, match="outside"):
        loaded_q(narrow, rlc(narrow))
    edge = np.linspace(2.5e9, 3.5e9, 101)
    with pytest.raises(ValueError, match="edge"):
        loaded_q(edge, rlc(edge))
    freqs = np.linspace(1.5e9, 3.5e9, 201)
    with pytest.raises(ValueError):
        loaded_q(freqs[::-1], rlc(freqs)[::-1])


# noise table reader

def test_read_noise_table(tmp_path):
    freqs = np.logspace(3, 8, 26)
    rows = np.column_stack([freqs, 1e-22 / freqs, freqs, np.full(26, 1e-24)])
    path = tmp_path / "noise.txt"
    path.write_text("".join(" " + "  ".join(f"{x:.8e}" for x in row) + " \n" for row in rows))
    table_freqs, tail, loss = read_noise_table(path)
    assert table_freqs == pytest.approx(freqs, rel=1e-8)
    assert tail[0] == pytest.approx(1e-25, rel=1e-8)
    assert loss == pytest.approx(np.full(26, 1e-24), rel=1e-8)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "no data"),
    ("text_in_column.txt", "not a number"),
    ("nan_value.txt", "not finite"),
    ("truncated.txt", "columns"),
    ("noise_negative.txt", "negative"),
])
def test_bad_noise_tables_fail(name, message):
    with pytest.raises(WaveformError, match=message):
        read_noise_table(CASES / name)


def test_short_noise_table_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("".join(f" {f:.8e}  1.0e-20 \n" for f in (1e3, 1e4, 1e5)))
    with pytest.raises(WaveformError, match="3 points"):
        read_noise_table(path)
