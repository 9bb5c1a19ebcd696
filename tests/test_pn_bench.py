# Tests of the phase-noise bench's own arithmetic

import math

import numpy as np
import pytest

from oratank import pn_bench
from oratank.waveform import WaveformError

HEADER = ("frequency frequency inoise_spectrum onoise_n.xdut.xcore.xpair.xmn1.nsg13_lv_nmos "
          "onoise_n.xdut.xcore.xpair.xmn1.nsg13_lv_nmos_flicker onoise_n.xdut.xcoil.r1 "
          "onoise_n.xdut.xcoil.r1_body thermal noise onoise_spectrum")


def write_contributions(path, rows):
    path.write_text(HEADER + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_contributions_are_read_by_name_at_the_middle_row(tmp_path):
    path = tmp_path / "contributions.txt"
    write_contributions(path, [[1, 1, 0, 1e-9, 0, 2e-9, 2e-9, 3e-9],
                               [2, 2, 0, 4e-9, 0, 5e-9, 5e-9, 6e-9],
                               [3, 3, 0, 7e-9, 0, 8e-9, 8e-9, 9e-9]])
    contributions = pn_bench.read_contributions(path)
    assert contributions["onoise_n.xdut.xcoil.r1_body thermal noise"] == pytest.approx(5e-9)
    totals = pn_bench.device_totals(contributions)
    assert set(totals) == {"onoise_n.xdut.xcore.xpair.xmn1.nsg13_lv_nmos", "onoise_n.xdut.xcoil.r1"}
    assert totals["onoise_n.xdut.xcore.xpair.xmn1.nsg13_lv_nmos"] == pytest.approx(4e-9)


def test_contributions_with_a_short_row_fail(tmp_path):
    path = tmp_path / "contributions.txt"
    path.write_text(HEADER + "\n1 1 0 1e-9\n")
    with pytest.raises(WaveformError):
        pn_bench.read_contributions(path)


def test_contributions_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        pn_bench.read_contributions(tmp_path / "none.txt")


def test_pair_devices_come_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_pair tank_p tank_n top vss\n"
                       "XMP1 tank_p tank_n top top sg13_lv_pmos w=448u l=0.13u ng=64 m=1\n"
                       "XMN1 tank_p tank_n vss vss sg13_lv_nmos w=192u l=0.13u ng=32 m=1\n"
                       ".ends\n.subckt other a\nXMQ a a a a sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert pn_bench.pair_devices(netlist) == ["n.xdut.xcore.xpair.xmp1.nsg13_lv_pmos",
                                              "n.xdut.xcore.xpair.xmn1.nsg13_lv_nmos"]
    netlist.write_text(".subckt other a\n.ends\n")
    with pytest.raises(pn_bench.BenchError):
        pn_bench.pair_devices(netlist)


def parallel_rlc(freqs, resistance, inductance, capacitance, negative=0.0):
    omega = 2 * math.pi * freqs
    admittance = 1 / resistance - negative + 1j * (omega * capacitance - 1 / (omega * inductance))
    return 1 / admittance


def test_tank_figures_recover_q_with_the_pair_removed():
    inductance, capacitance, resistance, gm = 1.32e-9, 3.07e-12, 150.0, 0.02
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    freqs = f0 * np.linspace(0.99, 1.01, 5)
    impedance = parallel_rlc(freqs, resistance, inductance, capacitance, negative=gm / 2)
    found_resistance, q_loaded = pn_bench.tank_figures(freqs, impedance, gm / 2)
    assert found_resistance == pytest.approx(resistance, rel=1e-6)
    assert q_loaded == pytest.approx(resistance / (2 * math.pi * f0 * inductance), rel=1e-3)


def test_tank_figures_refuse_a_negative_loss():
    freqs = np.linspace(2.49e9, 2.51e9, 5)
    impedance = parallel_rlc(freqs, 150.0, 1.32e-9, 3.07e-12, negative=0.05)
    with pytest.raises(pn_bench.BenchError):
        pn_bench.tank_figures(freqs, impedance, 0.0)


def test_noise_figures_keep_the_corner_only_when_the_terms_cross(capsys):
    freqs = np.logspace(2, 10, 161)
    white = np.full_like(freqs, 30e-12)
    low = 20e-12 * np.sqrt(1e6 / freqs)
    total = np.sqrt(white ** 2 + low ** 2)
    figures = pn_bench.noise_figures(2.5e9, 7.0, 2.5e-3, 7.5, 300.0, 5e9, freqs, total, low)
    assert 1 < figures["corner_khz"] < 100
    assert figures["floor_1m_dbc"] > figures["white_1m_dbc"]
    assert figures["pn_1m_dbc"] > max(figures["floor_1m_dbc"], figures["flicker_1m_dbc"])
    figures = pn_bench.noise_figures(2.5e9, 7.0, 2.5e-3, 7.5, 300.0, 5e10, freqs, total * 100, total * 100)
    assert "corner_khz" not in figures
    assert "pn_1m_dbc" in figures
    assert "no 1/f3 corner" in capsys.readouterr().out


def test_a_larger_flicker_part_moves_the_corner_up():
    freqs = np.logspace(2, 10, 161)
    white = np.full_like(freqs, 30e-12)
    corners = []
    for scale in (10e-12, 40e-12):
        low = scale * np.sqrt(1e6 / freqs)
        total = np.sqrt(white ** 2 + low ** 2)
        corners.append(pn_bench.noise_figures(2.5e9, 7.0, 2.5e-3, 7.5, 300.0, 5e9, freqs, total, low)["corner_khz"])
    assert corners[1] == pytest.approx(corners[0] * 16, rel=0.25)


def spectra_file(path, low_names, other_names, value=1e-12):
    names = ["frequency", *low_names, *other_names, "onoise_spectrum"]
    rows = []
    for frequency in np.logspace(2, 6, 12):
        densities = [value] * (len(low_names) + len(other_names))
        rows.append([frequency, *densities, value * math.sqrt(len(densities))])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_split_tail_noise_takes_flicker_mirror_and_filter(tmp_path):
    path = tmp_path / "tail.txt"
    low = ["onoise_n.xtail.xmref.nsg13_lv_nmos", "onoise_n.xtail.xrfilter1.nr1", "onoise_n.xtail.xmtail.nsg13_hv_pmos_flicker"]
    other = ["onoise_n.xtail.xmtail.nsg13_hv_pmos", "onoise_n.xtail.xmtail.nsg13_hv_pmos_idid",
             "onoise_n.xtail.xmref.nsg13_lv_nmos_idid", "onoise_n.xtail.xrfilter1.nr1_body thermal noise"]
    spectra_file(path, low, other)
    freqs, total, low_part = pn_bench.split_tail_noise(*pn_bench.read_spectra(path))
    assert low_part == pytest.approx(np.full_like(freqs, 1e-12 * math.sqrt(3)))
    assert total == pytest.approx(np.full_like(freqs, 1e-12 * math.sqrt(7)))


def test_split_tail_noise_fails_without_a_total(tmp_path):
    path = tmp_path / "tail.txt"
    path.write_text("frequency onoise_n.xtail.xmref.nsg13_lv_nmos\n" + "\n".join(f"{f} 1e-12" for f in range(1, 13)) + "\n")
    with pytest.raises(WaveformError):
        pn_bench.split_tail_noise(*pn_bench.read_spectra(path))
