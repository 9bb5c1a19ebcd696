# Tests of the datasheet plots

import pytest

from oratank import plots


def write_log(path, points=16):
    lines = [f"code {code} vtune {tune}: {2.9 - 0.1 * code + (0.1 if tune == '0.9' else 0):.4f} GHz"
             for code in range(8) for tune in ("0.2", "0.9")][:points]
    path.write_text("reading\n" + "\n".join(lines) + "\nf_low_ghz = 2.1\n")


def test_tuning_log_is_read(tmp_path):
    log = tmp_path / "post.log"
    write_log(log)
    table = plots.read_tuning(log)
    assert table[(0, 0.9)] == pytest.approx(3.0)
    assert table[(7, 0.2)] == pytest.approx(2.2)


def test_short_tuning_log_fails(tmp_path):
    log = tmp_path / "post.log"
    write_log(log, points=15)
    with pytest.raises(ValueError):
        plots.read_tuning(log)


def test_missing_run_fails(tmp_path):
    assert plots.main([str(tmp_path), "--caption", "a run"]) == 1
