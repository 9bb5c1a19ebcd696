# Tests of the phase-noise bench's own arithmetic and core classification

import math
from types import SimpleNamespace

import numpy as np
import pytest

from oratank import measure, pn_bench
from oratank.netlist import read_lines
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


# A small oscillator: the schematic core calls its blocks, the extracted one is flat with
# renumbered devices, Magic's net names and a coupling capacitor from top to the band bank.
BLOCKS = """.subckt vco_pair tank_p tank_n top vss
XMP1 tank_p tank_n top top sg13_lv_pmos w=448u l=0.13u ng=64
XMP2 tank_n tank_p top top sg13_lv_pmos w=448u l=0.13u ng=64
XMN1 tank_p tank_n vss vss sg13_lv_nmos w=192u l=0.13u ng=32
XMN2 tank_n tank_p vss vss sg13_lv_nmos w=192u l=0.13u ng=32
.ends
.subckt vco_tail iref en top vdd vss
XMref iref iref vss vss sg13_lv_nmos w=40u l=4u
XMmirror bias_filtered iref vss vss sg13_lv_nmos w=800u l=4u
XCfilter bias_filtered vdd cap_cmim w=73u l=73u
XMtail tail_drain bias_filtered vdd vdd sg13_hv_pmos w=4440u l=1u
XMenable top switch_gate tail_drain vdd sg13_lv_pmos w=1100u l=0.13u
XMinv switch_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
.subckt vco_varactor tank_p tank_n vtune vss
XCV1 tank_p vtune tank_n vss sg13_hv_svaricap w=9.74u l=0.3u Nx=10
.ends
.subckt vco_band_bank tank_p tank_n band0 vss
XCP1 tank_p a1 cap_cmim w=19.5u l=19.5u
XMS1 a1 band0 c1 vss sg13_lv_nmos w=120u l=0.13u
XCN1 tank_n c1 cap_cmim w=19.5u l=19.5u
XRP1 a1 off0 vss rppd w=0.5u l=100u
XMI off0 band0 vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""

SCHEMATIC_CORE = """.subckt vco_core tank_p tank_n vtune band0 en iref vdd vss
xpair tank_p tank_n top vss vco_pair
xtail iref en top vdd vss vco_tail
xvar tank_p tank_n vtune vss vco_varactor
xbank tank_p tank_n band0 vss vco_band_bank
.ends
"""

FLAT_CORE = """.subckt vco_core tank_p tank_n vtune band0 en iref vdd vss
XM1 a_10_20# band0 a_10_40# vss sg13_lv_nmos w=120u l=0.13u
XM2 tank_n tank_p top top sg13_lv_pmos w=448u l=0.13u ng=64
XM3 top a_30_5# tail_drain vdd sg13_lv_pmos w=1100u l=0.13u
XM4 tank_p tank_n vss vss sg13_lv_nmos w=192u l=0.13u ng=32
XM5 bias_filtered iref vss vss sg13_lv_nmos w=800u l=4u
XM6 tail_drain bias_filtered vdd vdd sg13_hv_pmos w=4440u l=1u
XM7 tank_n tank_p vss vss sg13_lv_nmos w=192u l=0.13u ng=32
XM8 a_30_5# en vdd vdd sg13_lv_pmos w=1u l=0.13u
XM9 tank_p tank_n top top sg13_lv_pmos w=448u l=0.13u ng=64
XM10 iref iref vss vss sg13_lv_nmos w=40u l=4u
XM11 a_50_5# band0 vss vss sg13_lv_nmos w=1u l=0.13u
XCV1 tank_p vtune tank_n vss sg13_hv_svaricap w=9.74u l=0.3u Nx=10
X12 tank_p a_10_20# cap_cmim w=19.5u l=19.5u
X13 tank_n a_10_40# cap_cmim w=19.5u l=19.5u
X14 a_10_20# a_50_5# vss rppd w=0.5u l=100u
X15 bias_filtered vdd cap_cmim w=73u l=73u
Cw0 top a_10_20# 0.4f
Cw1 tank_p vss 12f
.ends
"""

OSCILLATOR = """.subckt coil a b vss
L1 a mid 1.32n
R1 mid b 2
.ends
.subckt oratank vdd vss iref en band0 vtune
xcore tank_p tank_n vtune band0 en iref vdd vss vco_core
xcoil tank_p tank_n vss coil
.ends
xdut vdd 0 iref en band0 vtune oratank
vdd vdd 0 1.2
rref iref 0 1meg
"""


def core_of(folder, core, blocks=BLOCKS):
    path = folder / "deck.sp"
    path.write_text("* oscillator\n" + blocks + core + OSCILLATOR)
    print(f"classifying {path}")
    return pn_bench.find_core(read_lines(path))


def paths(devices):
    return sorted(device.path for device in devices)


def test_flat_core_with_renumbered_devices_is_classified(tmp_path):
    core = core_of(tmp_path, FLAT_CORE)
    assert core.path == "xdut.xcore"
    assert paths(core.pair) == ["xdut.xcore.xm2", "xdut.xcore.xm4", "xdut.xcore.xm7", "xdut.xcore.xm9"]
    assert paths(core.tail) == ["xdut.xcore.cw0", "xdut.xcore.x15", "xdut.xcore.xm3", "xdut.xcore.xm5",
                                "xdut.xcore.xm6", "xdut.xcore.xm8"]
    assert (core.top, core.tail_drain, core.bias_filtered) == ("xdut.xcore.top", "xdut.xcore.tail_drain",
                                                               "xdut.xcore.bias_filtered")
    assert len(core.inside) == 18


def test_hierarchical_core_is_classified(tmp_path):
    core = core_of(tmp_path, SCHEMATIC_CORE)
    assert paths(core.pair) == ["xdut.xcore.xpair.xmn1", "xdut.xcore.xpair.xmn2", "xdut.xcore.xpair.xmp1",
                                "xdut.xcore.xpair.xmp2"]
    assert paths(core.tail) == ["xdut.xcore.xtail.xcfilter", "xdut.xcore.xtail.xmenable", "xdut.xcore.xtail.xminv",
                                "xdut.xcore.xtail.xmmirror", "xdut.xcore.xtail.xmtail"]
    assert (core.top, core.tail_drain, core.bias_filtered) == ("xdut.xcore.top", "xdut.xcore.xtail.tail_drain",
                                                               "xdut.xcore.xtail.bias_filtered")


def test_unlabelled_tail_nets_are_found_by_their_devices(tmp_path):
    core = core_of(tmp_path, FLAT_CORE.replace("tail_drain", "a_70_5#").replace("bias_filtered", "a_90_5#"))
    assert (core.tail_drain, core.bias_filtered) == ("xdut.xcore.a_70_5#", "xdut.xcore.a_90_5#")


@pytest.mark.parametrize("core", [FLAT_CORE, SCHEMATIC_CORE])
def test_a_core_without_its_pmos_pair_fails(tmp_path, core):
    blocks = "\n".join(line for line in BLOCKS.splitlines() if not line.startswith("XMP"))
    core = "\n".join(line for line in core.splitlines() if "tank_n top top" not in line and "tank_p top top" not in line)
    with pytest.raises(pn_bench.BenchError, match="pair"):
        core_of(tmp_path, core + "\n", blocks + "\n")


@pytest.mark.parametrize("core", [FLAT_CORE, SCHEMATIC_CORE])
def test_a_core_without_a_tail_fails(tmp_path, core):
    blocks = "\n".join(line for line in BLOCKS.splitlines() if not line.startswith(("XMenable", "XMtail")))
    core = "\n".join(line for line in core.splitlines() if not line.startswith(("XM3 ", "XM6 ")))
    with pytest.raises(pn_bench.BenchError, match="reached from"):
        core_of(tmp_path, core + "\n", blocks + "\n")


def test_core_view_tells_flat_from_hierarchical(tmp_path):
    path = tmp_path / "cells.spice"
    for text, view in ((BLOCKS + FLAT_CORE, "extracted"), (BLOCKS + SCHEMATIC_CORE, "schematic")):
        path.write_text("* cells\n" + text)
        assert pn_bench.core_view(read_lines(path)) == view
    for text in (BLOCKS, BLOCKS + FLAT_CORE + FLAT_CORE):
        path.write_text("* cells\n" + text)
        with pytest.raises(pn_bench.BenchError, match="defines"):
            pn_bench.core_view(read_lines(path))


def test_noise_columns_go_to_their_devices(tmp_path):
    core = core_of(tmp_path, FLAT_CORE)
    names = ["onoise_n.xdut.xcore.xm2.nsg13_lv_pmos", "onoise_n.xdut.xcore.xm2.nsg13_lv_pmos_idid",
             "onoise_n.xdut.xcore.xm6.nsg13_hv_pmos", "onoise_n.xdut.xcore.xm6.nsg13_hv_pmos_flicker",
             "onoise_r.xdut.xcoil.r1", "onoise_r.xdut.xcoil.r1_thermal",
             "onoise_n.xdut.xcore.xm10.nsg13_lv_nmos", "onoise_n.xdut.xcore.xm10.nsg13_lv_nmos_idid",
             "onoise_rref", "onoise_rref_thermal", "onoise_spectrum"]
    groups = pn_bench.noise_groups({name: 2e-9 for name in names}, core)
    assert set(groups["pair"]) == {"onoise_n.xdut.xcore.xm2.nsg13_lv_pmos"}
    assert set(groups["tail"]) == {"onoise_n.xdut.xcore.xm6.nsg13_hv_pmos"}
    assert set(groups["loss"]) == {"onoise_r.xdut.xcoil.r1", "onoise_n.xdut.xcore.xm10.nsg13_lv_nmos", "onoise_rref"}
    assert groups["pair"]["onoise_n.xdut.xcore.xm2.nsg13_lv_pmos"] == pytest.approx(4e-18)

    # a column of no device, and an empty loss group
    with pytest.raises(pn_bench.BenchError, match="no device"):
        pn_bench.noise_groups({name: 2e-9 for name in names + ["onoise_n.xdut.xcore.xm99.nsg13_lv_nmos"]}, core)
    without_loss = [name for name in names if "xcoil" not in name and "xm10" not in name and "rref" not in name]
    with pytest.raises(pn_bench.BenchError, match="loss"):
        pn_bench.noise_groups({name: 2e-9 for name in without_loss}, core)
    without_tail = [name for name in names if ".xm6." not in name]
    with pytest.raises(pn_bench.BenchError, match="tail"):
        pn_bench.noise_groups({name: 2e-9 for name in without_tail}, core)


def bench_without_ngspice(frequencies):
    """A bench whose transients are a table of (code, vtune) to frequency."""
    bench = object.__new__(pn_bench.Bench)
    bench.runs = 0

    def frequency(code, tune):
        bench.runs += 1
        low, high = frequencies[code]
        (tune_low, tune_high) = pn_bench.TUNE_RANGE
        return low + (high - low) * (tune - tune_low) / (tune_high - tune_low)

    bench.frequency = frequency
    return bench


def test_tune_all_finds_every_code_that_reaches_the_target(capsys):
    bands = {code: (2.75e9 - 0.09e9 * code, 2.9e9 - 0.09e9 * code) for code in range(8)}
    points = bench_without_ngspice(bands).tune_all()
    print(points)
    assert [code for code, _, _ in points] == [3, 4]
    for code, tune, frequency in points:
        assert abs(frequency - 2.5e9) <= pn_bench.TOLERANCE_HZ
        assert 0.25 <= tune <= 0.85
    assert "codes reaching 2.5 GHz: 3, 4" in capsys.readouterr().out
    assert [code for code, _, _ in bench_without_ngspice(bands).tune_all(first=True)] == [4]


def test_tune_all_fails_outside_every_band():
    bands = {code: (2.0e9, 2.2e9) for code in range(8)}
    with pytest.raises(pn_bench.BenchError, match="no band"):
        bench_without_ngspice(bands).tune_all()


def test_start_point_takes_the_nearest_earlier_run():
    bench = object.__new__(pn_bench.Bench)
    bench.starts = {}
    assert bench.start_point(3, 0.5) == pn_bench.FIRST_START
    bench.starts = {(4, 0.2): (0.91, 0.45), (3, 0.9): (0.88, 0.47), (3, 0.2): (0.87, 0.44)}
    assert bench.start_point(3, 0.6) == (0.88, 0.47)
    assert bench.start_point(5, 0.9) == (0.91, 0.45)


def test_copies_take_the_core_from_the_sign_off_netlist_alone(tmp_path):
    root, folder = tmp_path / "root", tmp_path / "run"
    for name in ("cells", "benches", "build/cells"):
        (root / name).mkdir(parents=True)
    folder.mkdir()
    (root / "cells" / "oratank.spice").write_text("* IP\n.include vco_core.spice\n.subckt oratank a\n.ends\n")
    (root / "benches" / "fixture.spice").write_text("* fixture\n.include ../cells/oratank.spice\n.include div2.spice\n")
    (root / "build" / "cells" / "vco_tail.spice").write_text(
        "** sch_path: vco_tail.sch\n**.subckt vco_tail a b\nR1 a b 1k\n**.ends\n.end\n")
    bench = object.__new__(pn_bench.Bench)
    bench.root, bench.folder = root, folder
    bench.copy_cells()
    assert ".include" not in (folder / "oratank.spice").read_text()
    fixture = (folder / "fixture.spice").read_text().splitlines()
    assert fixture[1:] == [".include oratank.spice", f".include {root / 'benches' / 'div2.spice'}"]
    tail = (folder / "vco_tail.spice").read_text()
    assert ".subckt vco_tail a b" in tail and "\n.ends" in tail and ".end\n" not in tail.replace(".ends", "")

    # a second core include or a missing tail netlist stops the bench
    (root / "cells" / "oratank.spice").write_text("* IP\n.include vco_core.spice\n.include other.spice\n")
    with pytest.raises(pn_bench.BenchError, match="include"):
        bench.copy_cells()
    (root / "cells" / "oratank.spice").write_text("* IP\n.include vco_core.spice\n")
    (root / "build" / "cells" / "vco_tail.spice").unlink()
    with pytest.raises(pn_bench.BenchError, match="make netlists"):
        bench.copy_cells()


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


def test_tuning_search_keeps_to_the_judged_window():
    assert pn_bench.TUNE_RANGE == (float(measure.TUNE_LOW), float(measure.TUNE_HIGH)) == (0.25, 0.85)


def injected_current(fm, phase_deg):
    """Current of the injection's R and C driven from the operating point, and its steady state."""
    resistance, capacitance, amplitude = pn_bench.INJECTION_R, pn_bench.INJECTION_C, pn_bench.INJECTION_V
    phase, omega = math.radians(phase_deg), 2 * math.pi * fm

    # the operating point charges C to the source's value at t = 0
    t = np.linspace(0, 2 / fm, 200001)
    source = amplitude * np.sin(omega * t + phase)
    decay = math.exp(-(t[1] - t[0]) / (resistance * capacitance))
    charge = np.empty_like(t)
    charge[0] = source[0]
    for index in range(1, len(t)):
        middle = (source[index] + source[index - 1]) / 2
        charge[index] = middle + (charge[index - 1] - middle) * decay
    current = (source - charge) / resistance

    # steady state, leading the source by atan(1/(omega R C))
    lead = math.atan(1 / (omega * resistance * capacitance))
    size = amplitude / math.hypot(resistance, 1 / (omega * capacitance))
    return current, size * np.sin(omega * t + phase + lead), size


@pytest.mark.parametrize("fm", [1e6, 5e6, 20e6])
def test_injection_phase_leaves_no_decay_in_the_capacitor(fm):
    current, steady, size = injected_current(fm, pn_bench.injection_phase_deg(fm))
    assert np.max(np.abs(current - steady)) < 2e-3 * size


def test_a_tone_from_zero_phase_leaves_a_decay():
    current, steady, size = injected_current(5e6, 0.0)
    assert np.max(np.abs(current - steady)) > 0.3 * size


def test_quasi_static_ki_in_either_order():
    assert pn_bench.quasi_static_ki(2.5006e9, 2.4994e9, 75e-6, -75e-6) == pytest.approx(8e9)
    assert pn_bench.quasi_static_ki(2.4994e9, 2.5006e9, -75e-6, 75e-6) == pytest.approx(8e9)
    assert pn_bench.quasi_static_ki(2.4994e9, 2.5006e9, 75e-6, -75e-6) == pytest.approx(-8e9)


@pytest.mark.parametrize("values", [(2.5e9, 2.5e9, 75e-6, 75e-6), (math.nan, 2.5e9, 75e-6, -75e-6),
                                    (2.5e9, math.inf, 75e-6, -75e-6)])
def test_quasi_static_ki_refuses_bad_readings(values):
    with pytest.raises(ValueError):
        pn_bench.quasi_static_ki(*values)


def static_bench(ki_hz_per_a, f0=2.5e9):
    """A bench whose transients are tones moved by ki_hz_per_a times the current added at top."""
    bench = object.__new__(pn_bench.Bench)
    bench.core = SimpleNamespace(top="xdut.xcore.top")
    bench.calls = []

    def transient(name, code, tune, extra, stop, vectors, saves=(), step=4e-12, record=True):
        source, positive, negative, _, current = extra.split()
        assert (source, positive, negative) == ("istatic", "0", bench.core.top)
        current = float(current)
        bench.calls.append((name, step, record, current))
        t = np.arange(pn_bench.SETTLE_S, stop, step)
        return t, [0.5 * np.sin(2 * math.pi * (f0 + ki_hz_per_a * current) * t)]

    bench.transient = transient
    return bench


def test_static_ki_reads_the_slope_with_one_step_and_keeps_no_start(capsys):
    bench = static_bench(-7.5e9)
    assert bench.static_ki(3, 0.55) == pytest.approx(7.5e9, rel=1e-3)
    names, steps, records, currents = zip(*bench.calls)
    assert names == ("static_3_plus", "static_3_minus")
    assert set(steps) == {pn_bench.STATIC_STEP_S}
    assert not any(records)
    assert currents == pytest.approx((pn_bench.STATIC_CURRENT_A, -pn_bench.STATIC_CURRENT_A))
    assert "KI -7.500 MHz/mA" in capsys.readouterr().out


def test_compare_fm_prints_every_reading_against_the_first(capsys):
    bench = object.__new__(pn_bench.Bench)
    bench.tune = lambda: (4, 0.5123, 2.5e9)
    names = []

    def injection(code, tune, fm, name):
        names.append(name)
        return {"ki": {1e6: 8.0e9, 20e6: 7.6e9}[fm]}

    bench.injection = injection
    bench.static_ki = lambda code, tune: 8.2e9
    figures = dict(pn_bench.compare_fm(bench, (1e6, 20e6)))
    assert figures["ki_1mhz_mhz_per_ma"] == pytest.approx(8.0)
    assert figures["ki_20mhz_mhz_per_ma"] == pytest.approx(7.6)
    assert figures["ki_static_mhz_per_ma"] == pytest.approx(8.2)
    out = capsys.readouterr().out
    assert "| injection at 20 MHz | 7.6000 | -5.00 % |" in out
    assert "| quasi-static, DC current of each sign | 8.2000 | +2.50 % |" in out
    assert names == ["inject_1mhz", "inject_20mhz"]


@pytest.mark.parametrize("fm", [1e6, 5e6, 20e6])
def test_injection_keeps_the_modulation_index_small(fm):
    from oratank.sideband import modulation, sidebands

    # index of an injection through R and C at 40 MHz/mA, on a scaled-down carrier
    ki = 40e9
    current = pn_bench.injection_amplitude(fm) / math.hypot(pn_bench.INJECTION_R,
                                                            1 / (2 * math.pi * fm * pn_bench.INJECTION_C))
    beta = ki * current / fm
    assert beta < 0.25
    t = np.arange(0, 2 / fm + 1e-9, 0.05e-9)
    v = 0.8 * np.cos(2 * math.pi * 400e6 * t + beta * np.sin(2 * math.pi * fm * t))
    read, _ = modulation(sidebands(t, v, fm))
    assert read == pytest.approx(beta, rel=0.01)


def test_full_tone_at_one_megahertz_reads_high():
    from oratank.sideband import modulation, sidebands

    t = np.arange(0, 2e-6 + 1e-9, 0.05e-9)
    v = 0.8 * np.cos(2 * math.pi * 400e6 * t + 1.8 * np.sin(2 * math.pi * 1e6 * t))
    read, _ = modulation(sidebands(t, v, 1e6))
    assert read / 1.8 > 1.5
