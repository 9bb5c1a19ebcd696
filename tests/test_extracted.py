# Tests of the extracted netlist writer

import importlib.util
import re
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "layout" / "write_extracted.py"
spec = importlib.util.spec_from_file_location("write_extracted", PATH)
writer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(writer)

PORTS = ["tank_p", "tank_n", "vtune", "vss"]
VARACTOR_MODEL = "sg13_hv_svaricap"
LABELS = {"label0x": "tank_p", "label1x": "tank_n", "label2x": "vtune", "label3x": "vss", "label4x": "top"}

# Magic's netlist of a small core: two nmos fingers in parallel (one drawn the other way
# round), one on an inner labelled net, a resistor whose body Magic takes for a net, and
# two varactors of one gate finger pair each, which Magic reads as four gates and a small pmos
MAGIC_SPICE = """* NGSPICE file created from core.ext - technology: ihp-sg13g2
.subckt core label0x label1x label2x label3x label4x
X0 label3x label1x label0x label3x sg13_lv_nmos ad=0.68p pd=4.68u as=0.5p ps=3u w=2u l=0.13u
X1 label0x label1x label3x label3x sg13_lv_nmos ad=0.5p pd=3u as=0.68p ps=4.68u w=2u l=0.13u
X2 label4x label1x label3x label3x sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u
N3 {cv1_g1} label2x sg13_hv_svaricap l=0.3u w=3.915u
N4 label1x label2x sg13_hv_svaricap l=0.3u w=3.915u
N5 label0x label2x sg13_hv_svaricap l=0.3u w=3.915u
N6 label1x label2x sg13_hv_svaricap l=0.3u w=3.915u
X7 label0x label2x label3x label3x sg13_lv_pmos w=0.2u l=0.17u
X8 label4x a_500_500# label3x rppd l=10u w=0.5u
C0 label0x label2x 0.61814f
C1 label1x label0x 2.05033f
C2 label0x label3x 3.3553f
C3 label1x label3x 1.6f
C4 label1x a_1200_300# 1.63389f
C5 label4x label3x 0
C6 a_600_600# label3x 2f
C7 a_600_600# label4x 0.5f
.ends
"""

MAGIC_EXT = """tech ihp-sg13g2
substrate "label3x" 0 0 2080 -40 m1 0 0
node "label0x" 1 0 1200 -640 m1
node "label1x" 2 0 1200 438 m1
node "label2x" 4 0 300 -26 m2
node "label4x" 5 0 2929 -100 m2
node "a_1200_300#" 1 0 1200 300 m1
device msubckt sg13_lv_nmos 1787 -200 1788 -199 l=26 w=400 "label3x" "label1x" 52 0 "label0x" 400 27200,936 "label3x" 400 20000,600
device msubckt sg13_lv_nmos 2387 -200 2388 -199 l=26 w=400 "label3x" "label1x" 52 0 "label0x" 400 27200,936 "label3x" 400 20000,600
device msubckt sg13_lv_nmos 2987 -200 2988 -199 l=26 w=400 "label3x" "label1x" 52 0 "label4x" 400 27200,936 "label3x" 400 27200,936
device veriloga sg13_hv_svaricap -85 -429 -84 -428 w=783 l=60 "None" "label0x" 1674 0 "label2x" 1726 93306,2748
device veriloga sg13_hv_svaricap -85 -349 -84 -348 w=783 l=60 "None" "label1x" 1674 0 "label2x" 1726 93306,2748
device veriloga sg13_hv_svaricap 715 -429 716 -428 w=783 l=60 "None" "label0x" 1674 0 "label2x" 1726 93306,2748
device veriloga sg13_hv_svaricap 715 -349 716 -348 w=783 l=60 "None" "label1x" 1674 0 "label2x" 1726 93306,2748
device msubckt sg13_lv_pmos 10 0 11 1 l=34 w=40 "label3x" "label2x" 68 0 "label0x" 40 800,80 "label3x" 40 800,80
device rsubckt rppd 600 600 601 601 w=100 l=2000 "label3x" "a_600_600#" 0 0 "label4x" 100 8600,372 "a_500_500#" 100 8600,372
"""
UNIT = 0.005
# the two varactor cells, in um
AREAS = [(-1.2, -3.2, 1.1, 3.2), (2.8, -3.2, 5.1, 3.2)]

# The PDK deck's netlist of the same layout; its nets carry the label keys, one with the
# varactor's own marker text beside it
DECK = """* Extracted by KLayout with SG13G2 LVS runset
.SUBCKT core label3x label0x SVaricap|label2x label1x label4x
M$1 label0x label1x label3x label3x sg13_lv_nmos L=0.13u W=2u
C$4 {cv1_g1} SVaricap|label2x label1x label3x sg13_hv_svaricap w=3.74u l=0.3u
+ Nx=1
C$5 label0x SVaricap|label2x label1x label3x sg13_hv_svaricap w=3.74u l=0.3u Nx=1
.ENDS core
"""


def write_case(folder, cv1_g1="label0x", deck=None, magic=None):
    """Write the three inputs of a case and read them back, as the writer's tools would give them."""
    files = {"magic.spice": magic or MAGIC_SPICE.format(cv1_g1=cv1_g1), "core.ext": MAGIC_EXT,
             "deck.cir": deck if deck is not None else DECK.format(cv1_g1=cv1_g1)}
    for name, text in files.items():
        (folder / name).write_text(text)
    return [(folder / name).read_text() for name in files]


def assemble(folder, **case):
    spice, ext, deck = write_case(folder, **case)
    print(f"assembling the case in {folder}")
    return writer.assemble("core", PORTS, ["top"], spice, ext, UNIT, deck, LABELS, AREAS)


def varactors(text):
    return sorted(line.split()[1:5] for line in text.splitlines() if line.startswith("XCV"))


def test_clean_layout_gives_the_schematic_varactors(tmp_path):
    text = assemble(tmp_path)
    assert text.splitlines()[2] == ".subckt core tank_p tank_n vtune vss"
    assert varactors(text) == [["tank_p", "vtune", "tank_n", "vss"]] * 2
    assert "XCV1 tank_p vtune tank_n vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1" in text


def test_parallel_fingers_merge_with_pre_layout_off(tmp_path):
    lines = [line for line in assemble(tmp_path).splitlines() if line.startswith("XM")]
    assert len(lines) == 2
    merged = lines[0].split()
    assert merged[1:6] == ["tank_p", "tank_n", "vss", "vss", "sg13_lv_nmos"]
    values = dict(word.split("=") for word in merged[6:])
    assert values["w"] == "4u" and values["ng"] == "2" and values["pre_layout"] == "0"
    # the finger drawn the other way round brings its drain area to the drain
    assert float(values["ad"]) == pytest.approx(1.36e-12)
    assert float(values["as"]) == pytest.approx(1.0e-12)
    assert lines[1].split()[1] == "top"


def test_capacitors_keep_magic_nets_and_total(tmp_path):
    text = assemble(tmp_path)
    farads = sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("Cw"))
    # the resistor body's share on its own end (top) is no capacitor
    assert farads == pytest.approx((0.61814 + 2.05033 + 3.3553 + 1.6 + 1.63389 + 2.0 + 0.25) * 1e-15)
    # a net that only capacitors touch gets its DC path
    assert re.search(r"(?m)^Rfloat0 n_a_1200_300 0 1e15$", text)


def test_resistor_body_capacitance_goes_to_its_ends(tmp_path):
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in assemble(tmp_path).splitlines() if line.startswith("Cw")}
    assert capacitors[("top", "vss")] == pytest.approx(1e-15)
    assert capacitors[("n_a_500_500", "vss")] == pytest.approx(1e-15)
    assert capacitors[("n_a_500_500", "top")] == pytest.approx(0.25e-15)
    assert not any("a_600_600" in net for pair in capacitors for net in pair)


def test_gate_on_the_wrong_tank_node_changes_the_netlist(tmp_path):
    for name in ("clean", "faulty"):
        (tmp_path / name).mkdir()
    clean = assemble(tmp_path / "clean")
    faulty = assemble(tmp_path / "faulty", cv1_g1="label1x")
    assert faulty != clean
    assert ["tank_n", "vtune", "tank_n", "vss"] in varactors(faulty)
    assert varactors(faulty) != varactors(clean)


def test_devices_in_varactor_cells_are_dropped(tmp_path):
    text = assemble(tmp_path)
    assert "sg13_lv_pmos" not in text
    assert len([line for line in text.splitlines() if VARACTOR_MODEL in line]) == 2


def test_varactor_gate_outside_the_marked_cells_fails(tmp_path):
    spice, ext, deck = write_case(tmp_path)
    with pytest.raises(writer.ExtractionError, match="outside the cells marked SVaricap"):
        writer.assemble("core", PORTS, [], spice, ext, UNIT, deck, LABELS, AREAS[:1] + [(10, 10, 11, 11)])


def test_one_kind_in_and_out_of_varactors_fails(tmp_path):
    spice, ext, deck = write_case(tmp_path)
    with pytest.raises(writer.ExtractionError, match="cannot be told apart"):
        writer.assemble("core", PORTS, [], spice, ext, UNIT, deck, LABELS, AREAS + [(8.8, -1.1, 9.0, -0.9)])


def test_no_varactor_fails(tmp_path):
    deck = "\n".join(line for line in DECK.format(cv1_g1="label0x").splitlines() if not line.startswith(("C$", "+")))
    with pytest.raises(writer.ExtractionError, match="no varactor"):
        assemble(tmp_path, deck=deck)


def test_one_missing_varactor_fails(tmp_path):
    deck = DECK.format(cv1_g1="label0x").replace(
        "C$5 label0x SVaricap|label2x label1x label3x sg13_hv_svaricap w=3.74u l=0.3u Nx=1\n", "")
    with pytest.raises(writer.ExtractionError, match="found 1 varactors in 2 cells marked SVaricap"):
        assemble(tmp_path, deck=deck)


def test_terminal_on_an_unlabelled_net_fails(tmp_path):
    with pytest.raises(writer.ExtractionError, match="W on a net with no label"):
        assemble(tmp_path, deck=DECK.format(cv1_g1="label0x").replace("C$4 label0x SVaricap|label2x", "C$4 label0x $7"))


def test_open_and_shorted_labels_fail(tmp_path):
    spice, ext, deck = write_case(tmp_path)
    with pytest.raises(writer.ExtractionError, match="in pieces"):
        writer.assemble("core", PORTS, [], spice, ext, UNIT, deck, LABELS | {"label4x": "tank_p"}, AREAS)
    with pytest.raises(writer.ExtractionError, match="joined"):
        writer.assemble("core", PORTS, [], spice, ext + 'equiv "label0x" "label1x"\n', UNIT, deck, LABELS, AREAS)


def test_missing_port_label_fails(tmp_path):
    spice, ext, deck = write_case(tmp_path)
    with pytest.raises(writer.ExtractionError, match="bias_filtered"):
        writer.assemble("core", PORTS, ["bias_filtered"], spice, ext, UNIT, deck, LABELS, AREAS)


def test_numbers_read_spice_suffixes():
    assert writer.number("0.68p") == pytest.approx(0.68e-12)
    assert writer.number("3.915u") == pytest.approx(3.915e-6)
    assert writer.number("2meg") == pytest.approx(2e6)
    with pytest.raises(writer.ExtractionError):
        writer.number("nine")


# A lone varactor cell's own capacitance, as Magic finds it, by terminal pair
LONE = {("G1", "G2"): 1e-15, ("G1", "W"): 0.5e-15, ("G2", "bn"): 10e-15}


def capacitors(text):
    return {tuple(line.split()[1:3]): float(line.split()[3]) for line in text.splitlines() if line.startswith("Cw")}


def card_share(width, count):
    return 0.6e-15


def test_card_coupling_comes_off_each_varactor(tmp_path):
    spice, ext, deck = write_case(tmp_path)
    print("assembling the case with the card's gate coupling taken off")
    plain = capacitors(writer.assemble("core", PORTS, ["top"], spice, ext, UNIT, deck, LABELS, AREAS))
    text = writer.assemble("core", PORTS, ["top"], spice, ext, UNIT, deck, LABELS, AREAS, LONE, card_share)
    found = capacitors(text)
    # two varactors, each G1 tank_p and G2 tank_n, lose the card's 0.6 fF across the tank
    assert found[("tank_n", "tank_p")] == pytest.approx(plain[("tank_n", "tank_p")] - 1.2e-15)
    # the gate-to-well and gate-to-substrate parts stay in
    for pair in plain:
        if pair != ("tank_n", "tank_p"):
            assert found[pair] == pytest.approx(plain[pair])
    assert "* Varactor gate coupling that the model card holds (ck_g12) taken off, 1.2 fF in all:" in text
    assert "*   tank_n tank_p 1.2 fF" in text


def test_card_coupling_stops_at_the_lone_cell(tmp_path):
    spice, ext, deck = write_case(tmp_path)
    print("assembling the case with a card share larger than the lone cell's")
    plain = capacitors(writer.assemble("core", PORTS, ["top"], spice, ext, UNIT, deck, LABELS, AREAS))
    text = writer.assemble("core", PORTS, ["top"], spice, ext, UNIT, deck, LABELS, AREAS, LONE, lambda width, count: 5e-15)
    assert capacitors(text)[("tank_n", "tank_p")] == pytest.approx(plain[("tank_n", "tank_p")] - 2e-15)


def test_varactor_deembedding_follows_the_gate_nets(tmp_path):
    spice, ext, deck = write_case(tmp_path, cv1_g1="label1x")
    print("assembling the faulty case with the card's gate coupling taken off")
    text = writer.assemble("core", PORTS, ["top"], spice, ext, UNIT, deck, LABELS, AREAS, LONE, card_share)
    # the varactor with both gates on tank_n couples nothing across the tank
    assert capacitors(text)[("tank_n", "tank_p")] == pytest.approx(2.05033e-15 - 0.6e-15)


def test_lone_varactor_needs_one_varactor_cell(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "core.gds"))
    print("looking for a varactor cell in a GDS without one")
    with pytest.raises(writer.ExtractionError, match="0 varactor cells"):
        writer.lone_varactor(tmp_path / "core.gds", tmp_path)
