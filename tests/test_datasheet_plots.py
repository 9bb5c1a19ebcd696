# Tests of the phase-noise and start-up plots

import math

import numpy as np
import pytest

from oratank import phase_noise, pn_bench, pn_plot, startup_plot

PNG = b"\x89PNG"
TAIL_NAMES = ("onoise_n.xtail.xmtail.nsg13_hv_pmos", "onoise_n.xtail.xmtail.nsg13_hv_pmos_flicker",
              "onoise_n.xtail.xmtail.nsg13_hv_pmos_idid")
GATE_DC = 0.5


def tail_spectra():
    freqs = np.logspace(2, 10, 161)
    white = np.full_like(freqs, 30e-12)
    flicker = 20e-12 * np.sqrt(1e6 / freqs)
    total = np.sqrt(white ** 2 + flicker ** 2)
    return freqs, total, flicker, white


def write_tail_run(folder, name, top):
    freqs, total, flicker, white = tail_spectra()
    rows = np.column_stack([freqs, total, flicker, white, total])
    header = " ".join(["frequency", *TAIL_NAMES, "onoise_spectrum"])
    body = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    (folder / f"{name}.txt").write_text(f"{header}\n{body}\n")
    (folder / f"{name}.cir").write_text(f"* pn bench {name}\nvhold hold 0 {top:.6f}\n")


def printed_block(code, top, f_db, temp_k):
    freqs, total, flicker, _ = tail_spectra()
    f0, q_loaded, ps_dbm, ki_mhz_per_ma = 2.5e9, 7.0, 4.0, 30.0
    figures = pn_bench.noise_figures(f0, q_loaded, 1e-3 * 10 ** (ps_dbm / 10), f_db, temp_k, ki_mhz_per_ma * 1e9,
                                     freqs, total, flicker)
    figures |= {"f_db": f_db, "ps_dbm": ps_dbm, "q_loaded": q_loaded, "ki_mhz_per_ma": ki_mhz_per_ma,
                "pn_f0_ghz": f0 / 1e9, "pn_code": code, "pn_vtune_v": 0.55, "pn_swing_v": 0.9, "pn_top_v": top}
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())


def write_pn_run(folder):
    """Two codes at the same V(top), so the worse one reuses the other's tail run."""
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* ff_hot\n.temp 27\n.param vdd=1.2\n")
    log = ["vco_core from the sign-off netlist: extracted view, 40 devices, 4 in the pair and 9 in the tail group",
           "codes reaching 2.5 GHz: 4, 5", printed_block(4, 0.84, 9.0, 300.15), printed_block(5, 0.84, 11.0, 300.15),
           "gate_shift_mv = 0.5", "pn_runs = 12"]
    (folder / "command.log").write_text("\n".join(log) + "\n")
    write_tail_run(folder, "tail_noise_4", 0.84)
    return folder


def write_startup_run(folder):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(".subckt vco_core tank_p tank_n vss\n"
                                        "XM1 tank_p tank_n vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    (folder / "startup_op.txt").write_text(f"0 {GATE_DC}\n")
    t = np.arange(0, 122e-9, 5e-12)
    for index, (code, tune) in enumerate(startup_plot.CASES):
        swing, middle = 1.0 - 0.05 * index, (4 + index) * 1e-9
        amplitude = swing / (1 + np.exp(-(t - middle) / 0.5e-9))
        difference = amplitude * np.sin(2 * math.pi * 2.5e9 * t)
        rows = np.column_stack([t, difference, t, np.full_like(t, GATE_DC)])
        np.savetxt(folder / f"startup_{code}_{tune}.txt", rows, fmt="%.10e")
    return folder


@pytest.fixture(scope="module")
def startup_run(tmp_path_factory):
    print("writing a synthetic startup run")
    return write_startup_run(tmp_path_factory.mktemp("startup") / "ss_cold")


def test_pn_plot_draws_the_worst_code(tmp_path, capsys):
    print("drawing a synthetic pn run")
    folder = write_pn_run(tmp_path / "ff_hot")
    out = tmp_path / "phase_noise.png"
    assert pn_plot.main([str(folder), "--out", str(out), "--run", "synthetic"]) == 0
    assert out.read_bytes()[:4] == PNG
    text = capsys.readouterr().out
    assert "worst code 5" in text
    assert "tail_noise_4.txt" in text


def test_pn_plot_terms_add_up_to_the_printed_figure(tmp_path):
    folder = write_pn_run(tmp_path / "ff_hot")
    data = pn_plot.load(folder)
    at = int(np.argmin(np.abs(pn_plot.OFFSETS_HZ - 1e6)))
    assert data["lines"]["total"][at] == pytest.approx(data["figures"]["pn_1m_dbc"], abs=0.01)
    parts = sum(10 ** (data["lines"][name] / 10) for name in ("leeson", "tail_white", "flicker"))
    assert phase_noise.db(parts) == pytest.approx(data["lines"]["total"])


def test_pn_plot_fails_without_the_tail_noise(tmp_path, capsys):
    folder = write_pn_run(tmp_path / "ff_hot")
    (folder / "tail_noise_4.txt").unlink()
    assert pn_plot.main([str(folder), "--out", str(tmp_path / "pn.png"), "--run", "synthetic"]) == 1
    assert "tail_noise_4.txt" in capsys.readouterr().err
    assert not (tmp_path / "pn.png").exists()


def test_pn_plot_fails_on_a_log_without_figures(tmp_path, capsys):
    folder = write_pn_run(tmp_path / "ff_hot")
    (folder / "command.log").write_text("error: ngspice failed in inject\n")
    assert pn_plot.main([str(folder), "--out", str(tmp_path / "pn.png"), "--run", "synthetic"]) == 1
    assert "no phase-noise figures" in capsys.readouterr().err


def test_pn_plot_refuses_figures_it_cannot_reproduce(tmp_path, capsys):
    folder = write_pn_run(tmp_path / "ff_hot")
    log = folder / "command.log"
    log.write_text(log.read_text().replace("pn_1m_dbc = -1", "pn_1m_dbc = -2"))
    assert pn_plot.main([str(folder), "--out", str(tmp_path / "pn.png"), "--run", "synthetic"]) == 1
    assert "printed" in capsys.readouterr().err


def test_startup_plot_draws_every_case(startup_run, tmp_path, capsys):
    out = tmp_path / "startup.png"
    assert startup_plot.main([str(startup_run), "--out", str(out), "--run", "synthetic"]) == 0
    assert out.read_bytes()[:4] == PNG
    text = capsys.readouterr().out
    assert text.count("t90_ns = ") == 4


def test_startup_plot_fails_without_a_case(startup_run, tmp_path, capsys):
    folder = tmp_path / "ss_cold"
    folder.mkdir()
    for path in startup_run.iterdir():
        if path.name != "startup_7_0.85.txt":
            (folder / path.name).symlink_to(path)
    assert startup_plot.main([str(folder), "--out", str(tmp_path / "startup.png"), "--run", "synthetic"]) == 1
    assert "startup_7_0.85.txt" in capsys.readouterr().err
    assert not (tmp_path / "startup.png").exists()
