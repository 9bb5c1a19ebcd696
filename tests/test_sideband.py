# Sideband and waveform reader tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from oratank import sideband
from oratank.sideband import (
    Sidebands, WaveformError, carrier_frequency, ki_hz_per_a, modulation, read_wrdata,
    sidebands, tones,
)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
F0 = 2.5e9
FM = 20e6


def transient(beta=0.0, m=0.0, pf=0.0, pa=0.0, periods=3.3, harmonic=0.0, seed=1):
    """Tank voltage with FM and AM at FM on uneven steps of 5 to 15 ps, as a transient gives."""
    rng = np.random.default_rng(seed)
    count = int(periods / FM / 10e-12)
    t = 7e-9 + np.cumsum(10e-12 * rng.uniform(0.5, 1.5, count))
    phase = 2 * np.pi * F0 * t + beta * np.sin(2 * np.pi * FM * t + pf) + 0.3
    envelope = 0.6 * (1 + m * np.cos(2 * np.pi * FM * t + pa))
    return t, envelope * np.cos(phase) + harmonic * np.cos(3 * phase + 0.2) + 0.05


def write_wrdata(path, *columns):
    rows = np.column_stack(columns)
    path.write_text("".join(" " + "  ".join(f"{x:.8e}" for x in row) + " \n" for row in rows))
    return path


# modulation indices

@pytest.mark.parametrize("pf", [0.0, 1.1, -2.0])
def test_pure_fm(pf):
    bands = sidebands(*transient(beta=0.05, pf=pf), FM)
    beta, m = modulation(bands)
    assert beta == pytest.approx(0.05, rel=0.02)
    assert m < 0.002
    assert bands.f0 == pytest.approx(F0, abs=1e3)


def test_pure_am():
    beta, m = modulation(sidebands(*transient(m=0.03, pa=0.7), FM))
    assert m == pytest.approx(0.03, rel=0.02)
    assert beta < 0.001


@pytest.mark.parametrize("pa, upper_larger", [(0.4, True), (0.4 + np.pi, False)])
def test_mixed_am_fm_either_sideband_larger(pa, upper_larger):
    bands = sidebands(*transient(beta=0.05, m=0.03, pf=0.4, pa=pa), FM)
    assert (abs(bands.upper) > abs(bands.lower)) == upper_larger
    beta, m = modulation(bands)
    assert beta == pytest.approx(0.05, rel=0.02)
    assert m == pytest.approx(0.03, rel=0.02)


def test_mixed_phases_differ():
    beta, m = modulation(sidebands(*transient(beta=0.04, m=0.02, pf=-1.0, pa=2.2), FM))
    assert beta == pytest.approx(0.04, rel=0.02)
    assert m == pytest.approx(0.02, rel=0.02)


def test_negative_beta_same_index():
    beta, _ = modulation(sidebands(*transient(beta=-0.05, m=0.03, pf=0.4, pa=0.4), FM))
    assert beta == pytest.approx(0.05, rel=0.02)


def test_modulation_formula():
    # FM of index 0.1 at phase 0 and AM of index 0.04 at phase pi/2
    carrier = 2 + 1j
    upper = carrier * (0.02j + 0.05)
    lower = carrier * (-0.02j - 0.05)
    beta, m = modulation(Sidebands(F0, carrier, upper, lower))
    assert beta == pytest.approx(0.1, rel=1e-9)
    assert m == pytest.approx(0.04, rel=1e-9)


@pytest.mark.parametrize("harmonic", [0.0, 0.08])
def test_ki(harmonic):
    # 1 MHz deviation from 10 uA gives 1e11 Hz/A
    t, v = transient(beta=1e6 / FM, m=0.01, pf=0.3, pa=1.5, harmonic=harmonic)
    assert ki_hz_per_a(t, v, FM, 10e-6) == pytest.approx(1e11, rel=0.02)


def test_ki_rejects_bad_current():
    t, v = transient(beta=0.05)
    for current in (0.0, -1e-6):
        with pytest.raises(ValueError):
            ki_hz_per_a(t, v, FM, current)


def test_too_few_modulation_periods():
    with pytest.raises(WaveformError, match="periods"):
        sidebands(*transient(beta=0.05, periods=1.8), FM)


# carrier and tones

def test_carrier_frequency():
    t = np.cumsum(np.random.default_rng(3).uniform(5e-12, 15e-12, 5000))
    assert carrier_frequency(t, np.sin(2 * np.pi * 2.4e9 * t) + 0.2) == pytest.approx(2.4e9, rel=1e-4)


def test_carrier_frequency_short_record():
    t = np.arange(200) * 10e-12
    with pytest.raises(WaveformError, match="crossings"):
        carrier_frequency(t, np.sin(2 * np.pi * 2.5e9 * t))


def test_tones_phasor_convention():
    t = np.cumsum(np.random.default_rng(4).uniform(5e-12, 15e-12, 20000))
    v = 0.5 * np.cos(2 * np.pi * F0 * t + 0.7) + 0.1 * np.sin(2 * np.pi * 3 * F0 * t) + 0.2
    carrier, third = tones(t, v, [F0, 3 * F0])
    assert carrier == pytest.approx(0.5 * np.exp(0.7j), abs=1e-3)
    assert third == pytest.approx(-0.1j, abs=1e-3)


# reader

def test_read_wrdata(tmp_path):
    t = np.arange(200) * 1e-12
    path = write_wrdata(tmp_path / "pair.txt", t, np.sin(t * 1e10), t, np.cos(t * 1e10))
    time, first, second = read_wrdata(path, columns=4)
    assert time[-1] == pytest.approx(199e-12)
    assert first[100] == pytest.approx(np.sin(1.0), abs=1e-8)
    assert second[100] == pytest.approx(np.cos(1.0), abs=1e-8)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "no data"),
    ("text_in_column.txt", ":57: not a number"),
    ("nan_value.txt", ":81: value not finite"),
    ("truncated.txt", ":121: 1 columns"),
    ("time_backwards.txt", ":92: x not strictly increasing"),
    ("time_repeated.txt", ":64: x not strictly increasing"),
    ("too_short.txt", "40 points"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_mismatched_x_columns_fail(tmp_path):
    t = np.arange(200) * 1e-12
    path = write_wrdata(tmp_path / "pair.txt", t, t, t * 1.5, t)
    with pytest.raises(WaveformError, match="differs"):
        read_wrdata(path, columns=4)


def test_arrays_checked():
    t = np.arange(500) * 1e-12
    v = np.sin(t * 2e10)
    with pytest.raises(WaveformError, match="increasing"):
        carrier_frequency(t[::-1], v)
    with pytest.raises(WaveformError, match="finite"):
        carrier_frequency(t, np.where(t > 2e-10, np.nan, v))


# command line

def test_command_line(tmp_path, capsys):
    path = write_wrdata(tmp_path / "tank.txt", *transient(beta=0.05, m=0.01, pf=0.5, pa=2.0))
    assert sideband.main([str(path), "--fm", str(FM), "--current", "10e-6"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"f0_ghz", "beta", "am_index", "ki_mhz_per_ma"}
    assert float(figures["f0_ghz"]) == pytest.approx(2.5, abs=1e-5)
    assert float(figures["beta"]) == pytest.approx(0.05, rel=0.02)
    assert float(figures["am_index"]) == pytest.approx(0.01, rel=0.05)
    assert float(figures["ki_mhz_per_ma"]) == pytest.approx(100, rel=0.02)


def test_command_line_differential(tmp_path, capsys):
    t, v = transient(beta=0.05, pf=0.5, periods=4.5)
    path = write_wrdata(tmp_path / "tank.txt", t, v / 2, t, -v / 2)
    arguments = [str(path), "--fm", str(FM), "--current", "10e-6", "--differential", "--start", str(t[0] + 40e-9)]
    assert sideband.main(arguments) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["ki_mhz_per_ma"]) == pytest.approx(100, rel=0.02)


def test_command_line_fails_on_garbled(capsys):
    assert sideband.main([str(CASES / "text_in_column.txt"), "--fm", "2e7", "--current", "1e-5"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not a number" in captured.err


def test_module_exits_nonzero_on_missing_file():
    run = subprocess.run(
        [sys.executable, "-m", "oratank.sideband", str(CASES / "missing.txt"), "--fm", "2e7", "--current", "1e-5"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode != 0
    assert run.stdout == ""
    assert "cannot read" in run.stderr
