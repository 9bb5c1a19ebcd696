# Tests of the tuning, startup and pushing figures

import numpy as np
import pytest

from oratank import measure
from oratank.waveform import WaveformError


def tone(frequency, stop, amplitude=0.5, step=4e-12):
    t = np.arange(0, stop, step)
    return t, amplitude * np.sin(2 * np.pi * frequency * t)


def band_table(step_hz=100e6, tuning_hz=130e6):
    """Eight codes falling in frequency, each tuning range tuning_hz wide."""
    table = {}
    for code in measure.CODES:
        top = 2.9e9 - code * step_hz
        table[(code, measure.TUNE_HIGH)] = top
        table[(code, measure.TUNE_MID)] = top - tuning_hz / 2
        table[(code, measure.TUNE_LOW)] = top - tuning_hz
    return table


def test_settled_frequency_reads_a_tone():
    t, v = tone(2.5e9, 30e-9)
    assert measure.settled_frequency(t, v, 20e-9) == pytest.approx(2.5e9, rel=1e-4)


def test_tuning_figures_pick_the_band_ends_and_overlap():
    figures = measure.tuning_figures(band_table())
    assert figures["f_high_ghz"] == pytest.approx(2.9)
    assert figures["f_low_ghz"] == pytest.approx(2.9 - 0.7 - 0.13)
    assert figures["overlap_min_mhz"] == pytest.approx(30)
    assert figures["f3_mid_ghz"] == pytest.approx(2.9 - 0.3 - 0.065)
    assert figures["f5_low_ghz"] == pytest.approx(2.9 - 0.5 - 0.13)


def test_tuning_gap_is_negative_in_either_order():
    table = band_table()
    table[(3, measure.TUNE_LOW)] = table[(4, measure.TUNE_HIGH)] + 20e6
    assert measure.tuning_figures(table)["overlap_min_mhz"] == pytest.approx(-20)
    table = band_table()
    table[(5, measure.TUNE_LOW)] = table[(6, measure.TUNE_HIGH)] + 20e6
    table[(1, measure.TUNE_LOW)] = table[(2, measure.TUNE_HIGH)] + 5e6
    assert measure.tuning_figures(table)["overlap_min_mhz"] == pytest.approx(-20)


def test_tuning_missing_code_fails():
    table = band_table()
    del table[(6, measure.TUNE_LOW)]
    with pytest.raises(WaveformError):
        measure.tuning_figures(table)


def test_tuning_missing_mid_tune_fails():
    table = band_table()
    del table[(2, measure.TUNE_MID)]
    with pytest.raises(WaveformError):
        measure.tuning_figures(table)


def growing(final=0.6, rate=0.5e9, kick=2e-9, stop=122e-9, start=1e-3):
    t = np.arange(0, stop, 4e-12)
    envelope = np.where(t < kick, 0.0, final / (1 + (final / start - 1) * np.exp(-rate * (t - kick))))
    return t, envelope * np.sin(2 * np.pi * 2.5e9 * t)


def test_startup_t90_matches_the_envelope():
    final, rate, start = 0.6, 0.5e9, 1e-3
    t, v = growing(final, rate, start=start)
    figures = measure.startup_figures(t, v, 2e-9)
    expected = np.log((final / start - 1) * 9) / rate * 1e9
    assert figures["swing_v"] == pytest.approx(final, rel=0.01)
    assert figures["t90_ns"] == pytest.approx(expected, abs=0.5)


def test_startup_that_never_starts_gives_nothing():
    t = np.arange(0, 122e-9, 4e-12)
    v = 1e-3 * np.exp(-t / 5e-9) * np.sin(2 * np.pi * 2.5e9 * t)
    with pytest.raises(WaveformError):
        measure.startup_figures(t, v, 2e-9)


def test_startup_still_growing_gives_nothing():
    t, v = growing(rate=0.05e9)
    with pytest.raises(WaveformError):
        measure.startup_figures(t, v, 2e-9)


def test_startup_short_run_fails():
    t, v = growing(stop=80e-9)
    with pytest.raises(WaveformError):
        measure.startup_figures(t, v, 2e-9)


def test_settled_bias_tolerance():
    measure.settled_bias(0.5, 0.5004)
    with pytest.raises(WaveformError):
        measure.settled_bias(0.5, 0.502)
    with pytest.raises(WaveformError):
        measure.settled_bias(0.502, 0.5)


def test_pushing_is_a_magnitude_in_both_orders():
    assert measure.pushing_figure(2.500e9, 2.501e9, 0.04) == pytest.approx(25)
    assert measure.pushing_figure(2.501e9, 2.500e9, 0.04) == pytest.approx(25)
    with pytest.raises(ValueError):
        measure.pushing_figure(2.5e9, 2.5e9, 0)


def test_command_fails_on_missing_files(tmp_path, capsys):
    assert measure.main(["tuning", str(tmp_path)]) == 1
    assert measure.main(["startup", str(tmp_path)]) == 1
    assert measure.main(["pushing", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_command_fails_on_garbled_file(tmp_path, capsys):
    (tmp_path / "pushing_0.txt").write_text("0 0.1\n1e-12 garbage\n")
    (tmp_path / "pushing_0.04.txt").write_text("0 0.1\n")
    assert measure.main(["pushing", str(tmp_path)]) == 1
    assert "pushing_mhz_per_v" not in capsys.readouterr().out


def test_command_pushing_end_to_end(tmp_path, capsys):
    for step, frequency, shift in (("0", 2.5e9, 0.0002), ("0.04", 2.501e9, -0.0005)):
        t, v = tone(frequency, 22e-9)
        gate = np.full_like(t, 0.4 + shift)
        np.savetxt(tmp_path / f"pushing_{step}.txt", np.column_stack([t, v, t, gate]))
        (tmp_path / f"pushing_op_{step}.txt").write_text(" 0.0 0.4\n")
    assert measure.main(["pushing", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["pushing_mhz_per_v"]) == pytest.approx(25, rel=1e-3)
    assert float(printed["gate_shift_mv"]) == pytest.approx(0.5)


def test_terminal_stress_takes_the_largest_pair():
    t = np.linspace(0, 1e-9, 200)
    swing = 0.4 * np.sin(2 * np.pi * 2.5e9 * t)
    nodes = {"d": 0.8 + swing, "g": np.zeros_like(t), "s": 0.8 - swing, "b": np.zeros_like(t)}
    worst = measure.terminal_stress(nodes, {"switch": ("d", "g", "s", "b")})
    assert worst["switch"] == pytest.approx(1.2, abs=2e-3)
    nodes["g"] = np.full_like(t, 1.2)
    assert measure.terminal_stress(nodes, {"switch": ("d", "g", "s", "b")})["switch"] == pytest.approx(1.2, abs=2e-3)
    nodes["b"] = np.full_like(t, -0.5)
    assert measure.terminal_stress(nodes, {"switch": ("d", "g", "s", "b")})["switch"] == pytest.approx(1.7, abs=2e-3)


def test_terminal_stress_needs_every_terminal():
    with pytest.raises(WaveformError):
        measure.terminal_stress({"d": np.zeros(3)}, {"switch": ("d", "g", "s", "b")})


def test_gate_shift_is_the_largest_move_either_way():
    assert measure.gate_shift(np.array([0.5, 0.5012, 0.4995]), 0.5) == pytest.approx(1.2e-3)
    assert measure.gate_shift(np.array([0.5, 0.4988, 0.5005]), 0.5) == pytest.approx(1.2e-3)


def test_startup_steady_with_uneven_time_steps():
    # a steady 0.835 V swing at 2.85 GHz, sampled every 4 ps but every 0.5 ps over
    # 60 ps around one peak in the final window, as the solver's steps fall
    t = np.arange(0, 122e-9, 4e-12)
    dense = np.arange(112.34e-9, 112.40e-9, 0.5e-12)
    t = np.union1d(t, dense)
    ramp = np.clip((t - 2e-9) / 10e-9, 0.0, 1.0)
    v = 0.835 * ramp * np.sin(2 * np.pi * 2.85e9 * t)
    figures = measure.startup_figures(t, v, 2e-9)
    assert figures["swing_v"] == pytest.approx(0.835, rel=0.01)
