# Tests of the datasheet plots

import pytest

from oratank import plots


TUNES = {"0.25": 0.0, "0.55": 0.05, "0.85": 0.1}


def write_log(path, points=24):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"code {code} vtune {tune}: {2.9 - 0.1 * code + rise:.4f} GHz"
             for code in range(8) for tune, rise in TUNES.items()][:points]
    path.write_text("reading\n" + "\n".join(lines) + "\nf_low_ghz = 2.1\n")


def test_tuning_log_is_read(tmp_path):
    log = tmp_path / "post.log"
    write_log(log)
    table = plots.read_tuning(log)
    assert table[(0, 0.85)] == pytest.approx(3.0)
    assert table[(3, 0.55)] == pytest.approx(2.65)
    assert table[(7, 0.25)] == pytest.approx(2.2)


def test_short_tuning_log_fails(tmp_path):
    log = tmp_path / "post.log"
    write_log(log, points=23)
    with pytest.raises(ValueError):
        plots.read_tuning(log)


def test_missing_run_fails(tmp_path):
    assert plots.main([str(tmp_path), "--caption", "a run"]) == 1


def test_run_with_one_corner_is_drawn(tmp_path):
    write_log(tmp_path / "spec" / "tuning" / "tt" / "post.log")
    out = tmp_path / "plots" / "tuning.png"
    assert plots.main([str(tmp_path), "--caption", "a run", "--out", str(out)]) == 0
    assert out.stat().st_size > 0


def test_corner_with_a_short_log_fails(tmp_path):
    write_log(tmp_path / "spec" / "tuning" / "tt" / "post.log")
    write_log(tmp_path / "spec" / "tuning" / "ff_hot" / "post.log", points=20)
    assert plots.main([str(tmp_path), "--caption", "a run", "--out", str(tmp_path / "tuning.png")]) == 1
