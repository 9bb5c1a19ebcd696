# Tests of the varactor well-diode fix

import pytest

from oratank import hot_varactor
from oratank.netlist import NetlistError, read_lines

HIERARCHICAL = """* varactors one level down
.subckt vco_varactor tank_p tank_n vtune vss
XCV1 tank_p vtune tank_n vss sg13_hv_svaricap w=9.74u l=0.3u Nx=10
XCV2 tank_p vtune tank_n vss sg13_hv_svaricap w=9.74u l=0.3u Nx=10
.ends
.subckt vco_core tank_p tank_n vtune vss
xvar tank_p tank_n vtune vss vco_varactor
.ends
xcore tank_p tank_n vtune 0 vco_core
"""

FLAT = """* varactors renumbered in a flat core
.subckt vco_core tank_p tank_n vtune vss
XM1 tank_p tank_n vss vss sg13_lv_nmos w=1u l=0.13u
XCV7 tank_p vtune tank_n vss sg13_hv_svaricap w=9.74u l=0.3u Nx=10
X12 tank_n vtune tank_p vss sg13_hv_svaricap w=9.74u l=0.3u Nx=10
Cw1 tank_p vss 1f
.ends
xdut tank_p tank_n vtune 0 vco_core
"""


def lines_of(folder, text):
    path = folder / "deck.sp"
    path.write_text(text)
    return read_lines(path)


def test_every_varactor_of_a_hierarchical_netlist(tmp_path):
    paths = hot_varactor.varactor_paths(lines_of(tmp_path, HIERARCHICAL))
    print(paths)
    assert paths == ["xcore.xvar.xcv1", "xcore.xvar.xcv2"]
    assert hot_varactor.altermod_lines(paths)[0] == "altermod xcore.xvar.xcv1:dsubw vj=0.3357"


def test_every_varactor_of_a_flat_netlist_by_model(tmp_path):
    paths = hot_varactor.varactor_paths(lines_of(tmp_path, FLAT))
    print(paths)
    assert paths == ["xdut.xcv7", "xdut.x12"]
    assert len(hot_varactor.altermod_lines(paths)) == 2


def test_a_netlist_without_varactors_fails(tmp_path):
    paths = hot_varactor.varactor_paths(lines_of(tmp_path, "* none\nXM1 a b 0 0 sg13_lv_nmos w=1u l=1u\n"))
    assert paths == []
    with pytest.raises(NetlistError):
        hot_varactor.altermod_lines(paths)


def test_main_writes_the_lines(tmp_path, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text(FLAT)
    out = tmp_path / "fix.spice"
    assert hot_varactor.main([str(deck), "--out", str(out)]) == 0
    text = out.read_text()
    assert "altermod xdut.xcv7:dsubw vj=0.3357" in text and "altermod xdut.x12:dsubw vj=0.3357" in text
    empty = tmp_path / "empty.sp"
    empty.write_text("* none\nR1 a 0 1k\n")
    assert hot_varactor.main([str(empty)]) == 1
    assert "no sg13_hv_svaricap" in capsys.readouterr().err


LISTING = """     1 : * run at ff_hot
    40 : .model xdut.xcore.xcv1:dsubw d is = 2.45e-17 vj = 0.1
    41 : .model xdut.xcore.x12:dsubw d is = 2.45e-17 vj = 0.1
    52 : .model xdut.xcore.x12:sg13_hv_svaricap mosvar version = 1.3
    60 : .model xload.dsubwell d is = 1e-17
"""


def test_listing_gives_every_well_diode_once():
    assert hot_varactor.listing_paths(LISTING + LISTING) == ["xdut.xcore.x12", "xdut.xcore.xcv1"]


def test_listing_command_writes_a_spiceinit(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text(LISTING)
    out = tmp_path / "varactor_vj.spiceinit"
    assert hot_varactor.main(["--listing", str(listing), "--out", str(out)]) == 0
    lines = [line for line in out.read_text().splitlines() if not line.startswith("*")]
    assert lines == ["altermod xdut.xcore.x12:dsubw vj=0.3357", "altermod xdut.xcore.xcv1:dsubw vj=0.3357"]


def test_listing_without_varactors_fails(tmp_path, capsys):
    listing = tmp_path / "listing.txt"
    listing.write_text("     1 : * no varactor\n    2 : .model xload.dsubwell d\n")
    assert hot_varactor.main(["--listing", str(listing), "--out", str(tmp_path / "v.spiceinit")]) == 1
    assert "error" in capsys.readouterr().err


def test_listing_output_needs_a_spiceinit_name(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text(LISTING)
    with pytest.raises(SystemExit):
        hot_varactor.main(["--listing", str(listing), "--out", str(tmp_path / "varactor.cmd")])


# ngspice's expanded listing as a testbench writes it: the extracted core's varactors are
# flat under xcore, the schematic's sit one level lower
EXPANDED = """	* core bench
  1025 : d.xcore.xcv1.dsubw xcore.xcv1.w1 vtune xcore.xcv1:dsubw off area= 8.4309e-12 pj= 1.3e-05
  1027 : .model xcore.xcv1:dsubw d is=2.45e-17 jsw=5.959e-10 n=4 vj=0.1 m=0.1052
  1027 : .model xcore.xcv12:dsubw d is=2.45e-17 jsw=5.959e-10 n=4 vj=0.1 m=0.1052
  1027 : .model xdut.xcore.xvar.xcv3:dsubw d is=2.45e-17 jsw=5.959e-10 n=4 vj=0.1 m=0.1052
  1100 : .model sg13g2_lv_nmos_psp psp103va level=103
"""


def test_expanded_listing_of_both_views():
    assert hot_varactor.altermod_lines(hot_varactor.listing_paths(EXPANDED)) == [
        "altermod xcore.xcv1:dsubw vj=0.3357", "altermod xcore.xcv12:dsubw vj=0.3357",
        "altermod xdut.xcore.xvar.xcv3:dsubw vj=0.3357"]
