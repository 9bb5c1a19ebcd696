# Tests of the Verilog-A model and its tuning curves

import csv
import json
import math
import subprocess
from pathlib import Path

import pytest

from oratank import model_curves

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "models" / "oratank.osdi"

# model defaults
L_COIL = 0.806e-9
R_COIL = 2 * math.pi * 2.5e9 * L_COIL / 10
C_WINDING = 20e-15
C_FIXED = 2.6e-12
C_BAND2 = 0.52e-12
G_LOSS = 2e-3
I_TAIL = 3.6e-3
V_CM = 0.42

# band and trim codes, vtune
CASES = {
    "nominal": (4, 2, 0.55),
    "code_0": (0, 2, 0.55),
    "code_7": (7, 2, 0.55),
    "tune_low": (4, 2, 0.3),
    "tune_high": (4, 2, 0.8),
    "trim_0": (4, 0, 0.55),
    "trim_3": (4, 3, 0.55),
}


@pytest.fixture(scope="module")
def osdi():
    print("compiling models/oratank.va")
    done = subprocess.run(["make", "--no-print-directory", "build/models/oratank.osdi"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert OSDI.stat().st_size > 0
    return OSDI


@pytest.fixture(scope="module")
def runs(osdi, tmp_path_factory):
    """Frequency in Hz and differential swing in V of every case, from one ngspice process."""
    folder = tmp_path_factory.mktemp("model")
    lines = ["* oratank_vco cases", ".model vco oratank_vco",
             "n1 tank_p tank_n vtune band2 band1 band0 trim1 trim0 0 vco",
             "vtune vtune 0 0", "vband2 band2 0 0", "vband1 band1 0 0", "vband0 band0 0 0",
             "vtrim1 trim1 0 0", "vtrim0 trim0 0 0",
             f".ic v(tank_p)={V_CM + 0.05} v(tank_n)={V_CM - 0.05}",
             ".control", f"pre_osdi {osdi}", "set num_threads=1"]
    for name, (code, trim, tune) in CASES.items():
        levels = model_curves.bits(code) + model_curves.bits(trim, width=2)
        for pin, level in zip(("vband2", "vband1", "vband0", "vtrim1", "vtrim0"), levels):
            lines.append(f"alter {pin} dc={level:g}")
        lines += [f"alter vtune dc={tune}", "tran 1p 20n 12n 1p uic", f"wrdata {name}.txt v(tank_p)-v(tank_n)",
                  "destroy all"]
    lines += [".endc", ".end"]
    print(f"running {len(CASES)} cases in {folder}")
    model_curves.run_deck(folder, "cases", "\n".join(lines) + "\n")
    return {name: model_curves.settled_point(folder / f"{name}.txt") for name in CASES}


def test_frequency_matches_the_tank(runs):
    # code 4 adds c_band2, and the varactor sits at its midpoint at 0.55 V
    capacitance = C_FIXED + C_BAND2 + C_WINDING / 2
    expected = 1 / (2 * math.pi * math.sqrt(L_COIL * capacitance))
    frequency, _ = runs["nominal"]
    print(f"code 4 at 0.55 V: {frequency / 1e9:.4f} GHz, tank alone {expected / 1e9:.4f} GHz")
    assert frequency == pytest.approx(expected, rel=0.015)


def test_swing_matches_the_limited_current(runs):
    # The coil's series resistance is taken as its parallel equivalent Q*w*L = (w*L)^2/r_coil at the
    # simulated frequency, and the limited pair current as a square wave of fundamental (4/pi)*i_tail.
    frequency, swing = runs["nominal"]
    reactance = 2 * math.pi * frequency * L_COIL
    expected = 4 / math.pi * I_TAIL / (G_LOSS + R_COIL / reactance**2)
    print(f"differential swing {swing:.3f} V, expected {expected:.3f} V")
    assert swing == pytest.approx(expected, rel=0.2)


def test_band_code_lowers_the_frequency(runs):
    assert runs["code_7"][0] < runs["nominal"][0] < runs["code_0"][0]


def test_vtune_raises_the_frequency(runs):
    assert runs["tune_high"][0] > runs["nominal"][0] > runs["tune_low"][0]


def test_trim_raises_the_swing(runs):
    assert runs["trim_3"][1] > runs["nominal"][1] > runs["trim_0"][1]


def test_curves_are_drawn_and_tabled(osdi, tmp_path):
    fit = tmp_path / "model_fit.json"
    fit.write_text(json.dumps({"corner": "tt", "params": {"c_fixed": 2.65e-12, "gm": 0.025}}))
    transistors = tmp_path / "transistors.csv"
    transistors.write_text("corner,code,vtune,freq_ghz\ntt,0,0.25,2.58\ntt,7,0.85,2.41\n")
    out, table = tmp_path / "model_tuning.png", tmp_path / "model_tuning.csv"
    status = model_curves.main([str(fit), "--osdi", str(osdi), "--out", str(out), "--run", "test run",
                                "--transistors", str(transistors), "--csv", str(table), "--step", "0.3",
                                "--work", str(tmp_path / "work")])
    assert status == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with open(table, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 8 * 3
    assert {float(row["vtune"]) for row in rows} == {0.25, 0.55, 0.85}
    curve = [float(row["freq_ghz"]) for row in rows if row["code"] == "3"]
    assert curve == sorted(curve)
    assert all(float(row["kvco_mhz_per_v"]) > 0 for row in rows)


def test_a_dead_model_fails(osdi, tmp_path):
    fit = tmp_path / "model_fit.json"
    fit.write_text(json.dumps({"corner": "tt", "params": {"gm": 1e-3}}))
    status = model_curves.main([str(fit), "--osdi", str(osdi), "--out", str(tmp_path / "out.png"), "--run", "test",
                                "--step", "0.6", "--work", str(tmp_path / "work")])
    assert status == 1
    assert not (tmp_path / "out.png").exists()


def test_unknown_parameter_fails(tmp_path):
    fit = tmp_path / "model_fit.json"
    fit.write_text(json.dumps({"corner": "tt", "params": {"c_tank": 3e-12}}))
    with pytest.raises(model_curves.ModelError):
        model_curves.read_fit(fit, model_curves.model_parameters())


def test_grid_must_divide_the_range():
    assert model_curves.tune_grid(0.05)[-1] == pytest.approx(0.85)
    assert len(model_curves.tune_grid(0.05)) == 13
    with pytest.raises(model_curves.ModelError):
        model_curves.tune_grid(0.25)


def test_transistor_points_come_from_the_tuning_and_model_benches(tmp_path):
    tuning = tmp_path / "spec" / "tuning" / "tt"
    model = tmp_path / "spec" / "model" / "tt"
    tuning.mkdir(parents=True)
    model.mkdir(parents=True)
    tuning.joinpath("post.log").write_text("".join(f"code {code} vtune {tune}: {2.8 - 0.08 * code:.4f} GHz, tail gate shift 0.2 mV\n"
                                                   for code in range(8) for tune in ("0.25", "0.55", "0.85")))
    model.joinpath("command.log").write_text("code 3 vtune 0.5500 V: 2.4671 GHz\ncode 3: model 2.4656 GHz\n")
    points = model_curves.run_transistors(tmp_path)
    assert len(points) == 25
    assert ("tt", 3, 0.55, 2.4671) in points


def test_transistor_points_need_both_benches(tmp_path):
    (tmp_path / "spec" / "tuning" / "tt").mkdir(parents=True)
    with pytest.raises(model_curves.ModelError):
        model_curves.run_transistors(tmp_path)
