# Tests of the sizing sweep's own arithmetic

import math

import pytest

from oratank import sizing
from oratank.pn_bench import BenchError

XSCHEM = """** sch_path: cells/vco_pair.sch
**.subckt vco_pair tank_p tank_n top vss
*.iopin tank_p
XMP1 tank_p tank_n top top sg13_lv_pmos w=448u l=0.13u ng=64 m=1
XMP2 tank_n tank_p top top sg13_lv_pmos w=448u l=0.13u ng=64 m=1
XMN1 tank_p tank_n vss vss sg13_lv_nmos w=192u l=0.13u ng=32 m=1
XMN2 tank_n tank_p vss vss sg13_lv_nmos w=192u l=0.13u ng=32 m=1
**.ends
.end
"""
OTHER = ".subckt vco_buffer a b\nXM1 a b 0 0 sg13_lv_nmos w=9u l=0.13u ng=6 m=1\n.ends\n"


def pair_text():
    return sizing.restore(XSCHEM) + OTHER


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("XM")]


# netlist text

def test_restore_uncomments_the_top_subckt_and_drops_end():
    text = sizing.restore(XSCHEM)
    assert ".subckt vco_pair tank_p tank_n top vss" in text.splitlines()
    assert ".ends" in text.splitlines()
    assert ".end" not in text.splitlines()
    assert "**" not in text.replace("** sch_path", "")


def test_cell_netlist_joins_the_core_and_the_buffer(tmp_path):
    (tmp_path / "vco_core.spice").write_text(".subckt vco_core a\n.ends\n" + XSCHEM)
    (tmp_path / "vco_buffer.spice").write_text("**.subckt vco_buffer a\n**.ends\n.end\n")
    (tmp_path / "vco_tail.spice").write_text("**.subckt vco_tail a\n**.ends\n.end\n")
    text = sizing.cell_netlist(tmp_path)
    assert ".subckt vco_pair" in text and ".subckt vco_buffer a" in text and ".subckt vco_core a" in text
    assert "vco_tail" not in text
    assert ".end" not in text.splitlines()


def test_cell_netlist_without_cells_fails(tmp_path):
    with pytest.raises(BenchError):
        sizing.cell_netlist(tmp_path)


@pytest.mark.parametrize("scale, wn, ngn, wp, ngp", [
    (0.5, "96u", 16, "224u", 32),
    (0.7, "134.4u", 22, "313.6u", 45),
    (1.0, "192u", 32, "448u", 64),
    (2.0, "384u", 64, "896u", 128),
])
def test_scale_pair_widths_and_fingers(scale, wn, ngn, wp, ngp):
    text = sizing.scale_pair(pair_text(), scale)
    lines = device_lines(text)
    assert lines[0] == f"XMP1 tank_p tank_n top top sg13_lv_pmos w={wp} l=0.13u ng={ngp} m=1"
    assert lines[1] == f"XMP2 tank_n tank_p top top sg13_lv_pmos w={wp} l=0.13u ng={ngp} m=1"
    assert lines[2] == f"XMN1 tank_p tank_n vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn} m=1"
    assert lines[3] == f"XMN2 tank_n tank_p vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn} m=1"
    assert sizing.pair_widths(text) == pytest.approx((192 * scale, 448 * scale))


def test_scale_pair_keeps_finger_widths():
    text = sizing.scale_pair(pair_text(), 1.4)
    for line in device_lines(text)[:4]:
        words = dict(word.split("=") for word in line.split()[6:])
        finger = sizing.parse_length(words["w"]) * 1e6 / int(words["ng"])
        nominal = 7.0 if "pmos" in line else 6.0
        assert finger == pytest.approx(nominal, rel=0.05)


def test_scale_pair_leaves_other_cells_alone():
    text = sizing.scale_pair(pair_text(), 0.5)
    assert text.endswith(OTHER)
    assert "XMP1 tank_p tank_n top top sg13_lv_pmos w=448u" not in text


def test_scale_pair_reads_si_widths():
    text = pair_text().replace("w=192u", "w=1.92e-4")
    scaled = sizing.scale_pair(text, 0.5)
    assert "XMN1 tank_p tank_n vss vss sg13_lv_nmos w=96u l=0.13u ng=16 m=1" in scaled


def test_scale_pair_without_the_pair_fails():
    with pytest.raises(ValueError):
        sizing.scale_pair(OTHER, 0.5)
    with pytest.raises(ValueError):
        sizing.scale_pair(pair_text(), 0)


def test_pair_widths_with_unequal_sides_fail():
    text = pair_text().replace("XMN2 tank_n tank_p vss vss sg13_lv_nmos w=192u", "XMN2 tank_n tank_p vss vss sg13_lv_nmos w=190u")
    with pytest.raises(ValueError):
        sizing.pair_widths(text)


def test_parse_length_rejects_garbage():
    assert sizing.parse_length("0.13u") == pytest.approx(0.13e-6)
    assert sizing.parse_length("2e-6") == pytest.approx(2e-6)
    with pytest.raises(ValueError):
        sizing.parse_length("wide")


# constant-gm search

def square_root_gm(iref_ua):
    """gm of a square-law pair, 47 mS at 50 uA."""
    return 47e-3 * math.sqrt(iref_ua / 50)


@pytest.mark.parametrize("target_iref", [12.0, 50.0, 77.0, 190.0])
def test_match_finds_the_target(target_iref):
    calls = []

    def function(x):
        calls.append(x)
        return square_root_gm(x)

    x, value = sizing.match(function, square_root_gm(target_iref), 10, 200)
    assert value == pytest.approx(square_root_gm(target_iref), rel=sizing.GM_TOLERANCE)
    assert x == pytest.approx(target_iref, rel=2 * sizing.GM_TOLERANCE + 1e-9)
    assert len(calls) <= 2 + sizing.ITERATIONS


def test_match_stops_after_its_iterations():
    calls = []

    def function(x):
        calls.append(x)
        return x

    x, value = sizing.match(function, 123.4567, 10, 200, iterations=3, tolerance=1e-9)
    assert len(calls) == 5
    assert x == value
    assert abs(x - 123.4567) < abs(200 - 123.4567)


@pytest.mark.parametrize("target, end", [(60e-3, 200), (5e-3, 10)])
def test_match_out_of_range_gives_the_nearest_end(target, end):
    def saturating(x):
        return 44e-3 * x / (x + 10)

    with pytest.raises(sizing.OutOfRange) as caught:
        sizing.match(saturating, target, 10, 200)
    assert caught.value.nearest[0] == end
    assert caught.value.nearest[1] == pytest.approx(saturating(end))


def test_match_falling_function_fails():
    with pytest.raises(ValueError):
        sizing.match(lambda x: -x, -50, 10, 200)
    with pytest.raises(ValueError):
        sizing.match(lambda x: x, 50, 200, 10)


# table and document

def row(scale, ki, reached=True):
    base = {"scale": scale, "wn": 192 * scale, "wp": 448 * scale, "iref": 50 / scale, "tail": 3.4e-3 / scale,
            "gm": 47e-3, "reached": reached}
    if reached:
        base.update(code=3, vtune=0.5123, f0=2.5012e9, swing=0.81234, top=0.83, ki=ki, am=0.01234)
    return base


def test_table_units_and_columns():
    text = sizing.table([row(1.0, 3.2e10), row(0.5, None, reached=False)])
    lines = text.strip().splitlines()
    assert len(lines) == 4
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    assert header[0] == "Scale" and "KI (MHz/mA)" in header
    first = [cell.strip() for cell in lines[2].strip("|").split("|")]
    assert first[header.index("KI (MHz/mA)")] == "32.00"
    assert first[header.index("Tail (mA)")] == "3.400"
    assert first[header.index("gm (mS)")] == "47.00"
    assert first[header.index("f0 (GHz)")] == "2.5012"
    assert first[header.index("Wn (um)")] == "192" and first[header.index("Wp (um)")] == "448"
    second = [cell.strip() for cell in lines[3].strip("|").split("|")]
    assert len(second) == len(header)
    assert second[header.index("Code")] == "not reached"
    assert second[header.index("KI (MHz/mA)")] == "-"
    assert second[header.index("Tail (mA)")] == "6.800"


@pytest.mark.parametrize("order", [1, -1])
def test_document_names_the_lowest_ki_in_either_order(order):
    rows = [row(0.7, 3.0e10), row(1.0, 2.5e10), row(1.4, 2.8e10)][::order]
    text = sizing.document(rows, "tt", 47e-3, 20e6)
    assert "lowest at width scale 1 (192 um N, 448 um P), 25.00 MHz/mA" in text
    assert "an end of the measured range" not in text


def test_document_flags_a_minimum_at_the_edge():
    text = sizing.document([row(0.7, 2.0e10), row(1.0, 2.5e10), row(0.5, None, reached=False)], "tt", 47e-3, 20e6)
    assert "lowest at width scale 0.7" in text
    assert "an end of the measured range" in text
    assert "At width scale 0.5 no reference current" in text


# kit header

def test_header_and_start_up_file(tmp_path):
    osdi = tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True)
    (osdi / "psp103.osdi").write_text("")
    text = sizing.header(sizing.CORNERS["tt"], root=tmp_path / "project", pdk_root=tmp_path)
    assert f".lib {tmp_path}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" in text
    assert "cornerDIO.lib dio_tt" in text and "cornerCAP.lib cap_typ" in text
    assert ".param vdd=1.2" in text and ".temp 27" in text
    assert f".include {tmp_path / 'project' / 'models' / 'coil.lib'}" in text
    slow = sizing.header(sizing.CORNERS["ss_cold"], pdk_root=tmp_path)
    assert "cornerRES.lib res_wcs" in slow and ".param vdd=1.14" in slow and "dio_ss" in slow
    init = sizing.spice_init(pdk_root=tmp_path)
    assert "set num_threads=1" in init and f"osdi {osdi / 'psp103.osdi'}" in init


def test_start_up_file_without_models_fails(tmp_path):
    with pytest.raises(BenchError):
        sizing.spice_init(pdk_root=tmp_path)
