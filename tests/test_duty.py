# Tests of the clock duty cycle

import numpy as np
import pytest

from oratank import duty
from oratank.waveform import WaveformError

SUPPLY = 1.2
PERIOD = 400e-12


def clock(high_fractions, period=PERIOD, edge=20e-12, step=2e-12, delay=137e-12, stop=None):
    """A clock with linear edges, high for the given fraction of each period in turn.

    The threshold crossing of each edge sits at its middle, so a cycle's duty cycle
    is exactly its fraction."""
    t = np.arange(0, stop or delay + period * (len(high_fractions) + 1), step)
    v = np.zeros_like(t)
    for cycle, fraction in enumerate(high_fractions):
        rise = delay + cycle * period
        fall = rise + fraction * period
        up = np.clip((t - rise) / edge + 0.5, 0, 1)
        down = np.clip((t - fall) / edge + 0.5, 0, 1)
        v += SUPPLY * (up - down)
    return t, v


def write_run(folder, duty_p, duty_n, kind="ramp", cycles=30, window=None):
    """Clock and window files as the whole testbench writes them."""
    stop = (cycles + 2) * PERIOD
    t, clk_p = clock([duty_p / 100] * cycles, stop=stop)
    _, clk_n = clock([duty_n / 100] * cycles, delay=337e-12, stop=stop)
    table = np.column_stack([t, clk_p, t, clk_n])
    np.savetxt(folder / "whole_clocks.txt", table, fmt="%.12e")
    start, stop = window or (1e-9, t[-1] - 1e-9)
    (folder / "whole_window.txt").write_text(f"{start * 1e9:.6f} {stop * 1e9:.6f} {kind}\n")


def test_duty_cycle_of_a_known_clock():
    t, v = clock([0.47] * 20)
    value, cycles = duty.duty_cycle(t, v, SUPPLY / 2)
    assert value == pytest.approx(47.0, abs=1e-6)
    assert cycles == 19


def test_duty_cycle_weights_every_cycle_of_the_window():
    fractions = [0.48, 0.52, 0.50, 0.49, 0.51, 0.53]
    t, v = clock(fractions)
    value, cycles = duty.duty_cycle(t, v, SUPPLY / 2)
    assert cycles == len(fractions) - 1
    assert value == pytest.approx(100 * np.mean(fractions[:-1]), abs=1e-6)


def test_duty_cycle_keeps_to_the_window():
    t, v = clock([0.40] * 10 + [0.55] * 10)
    value, cycles = duty.duty_cycle(t, v, SUPPLY / 2, start=137e-12 + 10.5 * PERIOD)
    assert value == pytest.approx(55.0, abs=1e-6)
    assert cycles == 8


def test_duty_cycle_needs_whole_cycles():
    t, v = clock([0.5] * 3)
    with pytest.raises(WaveformError, match="whole cycles"):
        duty.duty_cycle(t, v, SUPPLY / 2)


def test_duty_cycle_refuses_a_flat_clock():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(WaveformError, match="no rising crossing"):
        duty.duty_cycle(t, np.full_like(t, SUPPLY), SUPPLY / 2)


def test_worst_is_the_clock_farthest_from_half():
    assert duty.worst([51.2, 48.5]) == 48.5
    assert duty.worst([48.5, 51.2]) == 48.5
    assert duty.worst([52.1, 49.0]) == 52.1
    assert duty.worst([49.0, 52.1]) == 52.1


@pytest.mark.parametrize("duty_p, duty_n, figure", [(52.0, 49.5, 52.0), (49.5, 52.0, 52.0),
                                                     (50.8, 48.9, 48.9), (48.9, 50.8, 48.9)])
def test_main_prints_both_clocks_and_the_worse(tmp_path, capsys, duty_p, duty_n, figure):
    write_run(tmp_path, duty_p, duty_n)
    assert duty.main([str(tmp_path), "--supply", str(SUPPLY)]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(printed["duty_p_pct"]) == pytest.approx(duty_p, abs=1e-4)
    assert float(printed["duty_n_pct"]) == pytest.approx(duty_n, abs=1e-4)
    assert float(printed["duty_pct"]) == pytest.approx(figure, abs=1e-4)
    assert sum(line.startswith("duty_pct = ") for line in lines) == 1


def test_main_fails_without_the_clock_file(tmp_path, capsys):
    write_run(tmp_path, 50.0, 50.0)
    (tmp_path / "whole_clocks.txt").unlink()
    assert duty.main([str(tmp_path), "--supply", str(SUPPLY)]) != 0
    assert "duty_pct" not in capsys.readouterr().out


def test_main_fails_on_a_garbled_clock_file(tmp_path, capsys):
    write_run(tmp_path, 50.0, 50.0)
    path = tmp_path / "whole_clocks.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert duty.main([str(tmp_path), "--supply", str(SUPPLY)]) != 0
    assert "duty_pct" not in capsys.readouterr().out


def test_main_fails_on_a_truncated_clock_file(tmp_path, capsys):
    write_run(tmp_path, 50.0, 50.0)
    path = tmp_path / "whole_clocks.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    assert duty.main([str(tmp_path), "--supply", str(SUPPLY)]) != 0
    assert "duty_pct" not in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "12.5", "12.5 20 ramp extra", "12.5 x ramp", "20 12.5 ramp", "12.5 20 warm"])
def test_main_fails_on_a_garbled_window(tmp_path, capsys, text):
    write_run(tmp_path, 50.0, 50.0)
    (tmp_path / "whole_window.txt").write_text(text + "\n")
    assert duty.main([str(tmp_path), "--supply", str(SUPPLY)]) != 0
    assert "duty_pct" not in capsys.readouterr().out


def test_main_fails_without_a_supply(tmp_path, monkeypatch):
    write_run(tmp_path, 50.0, 50.0)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert duty.main([str(tmp_path)]) != 0


@pytest.mark.parametrize("kind, seed, passes", [("ramp", "", True), ("settled", "3", True),
                                                ("settled", "", False), ("ramp", "3", False)])
def test_start_must_match_the_sample(tmp_path, monkeypatch, kind, seed, passes):
    write_run(tmp_path, 50.0, 50.0, kind=kind)
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert (duty.main([str(tmp_path), "--supply", str(SUPPLY)]) == 0) == passes
