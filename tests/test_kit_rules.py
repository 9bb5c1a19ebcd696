# Tests of the kit-rule script

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "kit_rules.py"

ACTIV, CONT, PSD, IND, NWELL = (1, 0), (6, 0), (14, 0), (27, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

# A contacted substrate tie at x -1..0, and an N+ area whose far end is 2 um from it
TIE = [(ACTIV, (-1, 0, 0, 1)), (PSD, (-1.1, -0.1, 0.1, 1.1)), (CONT, (-0.58, 0.42, -0.42, 0.58)), (METAL[1], (-0.7, 0.3, -0.3, 0.7))]
NEAR_NPLUS = [(ACTIV, (1, 0, 2, 1))]


def write_gds(path, shapes, top="top", sub_shapes=()):
    """A GDS whose top cell holds shapes [(layer, (x1, y1, x2, y2) in um)], and sub_shapes in a placed subcell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if sub_shapes:
        sub = layout.create_cell("sub")
        for layer, box in sub_shapes:
            sub.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(0, 0))))
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--no-wiring", *options], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def measure(tmp_path, shapes, **keywords):
    result, figures = run(write_gds(tmp_path / "case.gds", TIE + shapes, **keywords))
    assert result.returncode == 0, result.stderr
    assert figures["kit_rule_violations"] == sum(value for name, value in figures.items() if name.endswith("_violations") and name != "kit_rule_violations")
    return figures


def fails(path, *options, says):
    result, figures = run(path, *options)
    assert result.returncode != 0
    assert figures == {}
    assert says in result.stderr


def wide_pair(layer, width, space, run, length=None, neighbour=0.2, x=100):
    """A wide line and a narrow neighbour above it, their facing edges overlapping by run."""
    length = length or run + 4
    return [(layer, (x, 0, x + length, width)), (layer, (x + 2, width + space, x + 2 + run, width + space + neighbour))]


def metal_counts(figures):
    return {name: value for name, value in figures.items() if value and name.startswith(("metal", "topmetal"))}


# LU.b: the farthest point of an N+ area counts

@pytest.mark.parametrize("far_end, violations", [(19.9, 0), (20.1, 1)])
def test_lub_limit(tmp_path, far_end, violations):
    figures = measure(tmp_path, [(ACTIV, (far_end - 1, 0, far_end, 1))])
    assert figures["lub_worst_um"] == pytest.approx(far_end, abs=0.005)
    assert figures["lub_violations"] == violations


def test_lub_long_strip_far_end(tmp_path):
    figures = measure(tmp_path, [(ACTIV, (0.5, 0, 30, 0.5))])
    assert figures["lub_worst_um"] == pytest.approx(30, abs=0.005)
    assert figures["lub_violations"] == 1


@pytest.mark.parametrize("corner, violations", [(14.0, 0), (14.3, 1)])
def test_lub_diagonal_is_euclidean(tmp_path, corner, violations):
    # The far corner lies at (corner, 1 + corner) from the tie's corner (0, 1)
    figures = measure(tmp_path, [(ACTIV, (corner - 1, 1 + corner - 1, corner, 1 + corner))])
    assert figures["lub_worst_um"] == pytest.approx(corner * 2 ** 0.5, abs=0.005)
    assert figures["lub_violations"] == violations


def test_lub_ignores_nplus_in_nwell_and_counts_only_ties_outside(tmp_path):
    figures = measure(tmp_path, NEAR_NPLUS + [
        (ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2)),
        (ACTIV, (5, 5, 6, 6)), (PSD, (4.9, 4.9, 6.1, 6.1)), (CONT, (5.4, 5.4, 5.56, 5.56)), (NWELL, (4, 4, 7, 7)),
    ])
    assert figures["lub_worst_um"] == pytest.approx(2, abs=0.005)
    assert figures["lub_violations"] == 0


def test_lub_needs_a_contact_on_the_tie(tmp_path):
    figures = measure(tmp_path, [(ACTIV, (24, 0, 25, 1)), (ACTIV, (22, 0, 23, 1)), (PSD, (21.9, -0.1, 23.1, 1.1))])
    assert figures["lub_worst_um"] == pytest.approx(25, abs=0.005)
    assert figures["lub_violations"] == 1


def test_lub_counts_each_area_once(tmp_path):
    figures = measure(tmp_path, NEAR_NPLUS + [(ACTIV, (25, 0, 26, 1)), (ACTIV, (0, 30, 1, 31))])
    assert figures["lub_worst_um"] == pytest.approx(30.017, abs=0.005)
    assert figures["lub_violations"] == 2


def test_subcell_shapes_are_flattened(tmp_path):
    path = write_gds(tmp_path / "case.gds", TIE, sub_shapes=[(ACTIV, (20.1, 0, 21, 1))])
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["lub_violations"] == 1


# Metal1: 0.22 um beside a line wider than 0.3 um over a run above 1 um

@pytest.mark.parametrize("width, space, run, violations", [
    (1.0, 0.21, 5, 1),
    (1.0, 0.23, 5, 0),
    (1.0, 0.22, 5, 0),
    (0.30, 0.21, 5, 0),
    (0.32, 0.21, 5, 1),
    (1.0, 0.21, 0.9, 0),
    (1.0, 0.21, 1.0, 0),
    (1.0, 0.21, 1.1, 1),
])
def test_metal1_wide_space(tmp_path, width, space, run, violations):
    figures = measure(tmp_path, NEAR_NPLUS + wide_pair(METAL[1], width, space, run))
    assert figures["metal1_wide_space_violations"] == violations
    assert figures["kit_rule_violations"] == violations


def test_metal1_notch_beside_a_wide_line(tmp_path):
    figures = measure(tmp_path, NEAR_NPLUS + wide_pair(METAL[1], 1.0, 0.21, 5) + [(METAL[1], (106.8, 1.0, 107, 1.21))])
    assert figures["metal1_wide_space_violations"] == 1


def test_metal1_taper_is_no_space(tmp_path):
    figures = measure(tmp_path, NEAR_NPLUS + [(METAL[1], (100, 0, 105, 1)), (METAL[1], (105, 0.4, 110, 0.6)), (METAL[1], (100, 1, 101, 6))])
    assert metal_counts(figures) == {}


# Metal2 to Metal5: 0.24 um beside a line wider than 0.39 um

@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("width, space, violations", [(1.0, 0.23, 1), (1.0, 0.25, 0), (0.38, 0.23, 0), (0.40, 0.23, 1)])
def test_metaln_wide_space(tmp_path, number, width, space, violations):
    figures = measure(tmp_path, NEAR_NPLUS + wide_pair(METAL[number], width, space, 5))
    assert figures[f"metal{number}_wide_space_violations"] == violations
    assert figures["kit_rule_violations"] == violations


def test_metal1_is_held_to_its_own_space(tmp_path):
    figures = measure(tmp_path, NEAR_NPLUS + wide_pair(METAL[1], 1.0, 0.23, 5) + wide_pair(METAL[2], 1.0, 0.25, 5))
    assert metal_counts(figures) == {}


# Metal1 to Metal5: 0.6 um where width and run both pass 10 um

@pytest.mark.parametrize("number", [1, 3])
@pytest.mark.parametrize("width, space, run, violations", [
    (12, 0.59, 15, 1),
    (12, 0.61, 15, 0),
    (9.9, 0.59, 15, 0),
    (12, 0.59, 9.9, 0),
    (12, 0.59, 10.1, 1),
])
def test_wide10_space(tmp_path, number, width, space, run, violations):
    figures = measure(tmp_path, NEAR_NPLUS + wide_pair(METAL[number], width, space, run, length=20))
    assert figures[f"metal{number}_wide10_space_violations"] == violations
    assert figures[f"metal{number}_wide_space_violations"] == 0


# TopMetal2: 5 um beside a line wider than 5 um over a run above 50 um

@pytest.mark.parametrize("width, space, run, violations", [
    (6, 4.9, 51, 1),
    (6, 5.1, 51, 0),
    (6, 4.9, 49, 0),
    (4.9, 4.9, 51, 0),
    (5.1, 4.9, 51, 1),
])
def test_topmetal2_wide_space(tmp_path, width, space, run, violations):
    figures = measure(tmp_path, NEAR_NPLUS + wide_pair(TOPMETAL2, width, space, run, length=60, neighbour=2))
    assert figures["topmetal2_wide_space_violations"] == violations
    assert figures["kit_rule_violations"] == violations


def test_topmetal2_inductor_is_exempt(tmp_path):
    figures = measure(tmp_path, NEAR_NPLUS + wide_pair(TOPMETAL2, 6, 4.9, 51, length=60, neighbour=2) + [(IND, (90, -10, 170, 20))])
    assert figures["topmetal2_wide_space_violations"] == 0


# A check that cannot run must fail

def test_missing_file_fails(tmp_path):
    fails(tmp_path / "none.gds", says="no layout file")


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 20, bytes(range(256)) * 8])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    fails(path, says="cannot read")


def test_truncated_file_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", TIE + NEAR_NPLUS).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    fails(path, says="cannot read")


def test_missing_top_cell_fails(tmp_path):
    fails(write_gds(tmp_path / "case.gds", TIE + NEAR_NPLUS), "--top", "vco_core", says="no cell vco_core")


def test_named_top_cell_is_used(tmp_path):
    result, figures = run(write_gds(tmp_path / "case.gds", TIE + NEAR_NPLUS, top="vco_core"), "--top", "vco_core")
    assert result.returncode == 0, result.stderr
    assert figures["lub_worst_um"] == pytest.approx(2, abs=0.005)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.create_cell("first").shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    layout.create_cell("second")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    fails(path, says="2 top cells")


@pytest.mark.parametrize("shapes, says", [
    ([(METAL[1], (0, 0, 1, 1))], "no Activ"),
    ([(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1)), (CONT, (0.4, 0.4, 0.56, 0.56))], "no N+"),
    ([(ACTIV, (0, 0, 1, 1)), (METAL[1], (0, 0, 1, 1))], "no contacted p+"),
    ([(ACTIV, (-1, 0, 0, 1)), (PSD, (-1.1, -0.1, 0.1, 1.1)), (CONT, (-0.58, 0.42, -0.42, 0.58)), (ACTIV, (1, 0, 2, 1))], "no Metal1"),
])
def test_empty_layer_fails(tmp_path, shapes, says):
    fails(write_gds(tmp_path / "case.gds", shapes), says=says)


# The layout of the simulated netlist

def fingerprinted(tmp_path, gds, element="XM1 d g s b sg13_lv_nmos w=1u l=0.13u"):
    """An extracted netlist that carries gds's fingerprint, as layout/write_extracted.py writes it."""
    import hashlib
    digest = hashlib.sha256(gds.read_bytes()).hexdigest()
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(f"* Layout {gds.name} sha256 {digest}\n* comment\n.subckt top d g s b\n{element}\n.ends top\n")
    return extracted


def test_layout_of_the_simulated_netlist(tmp_path):
    gds = write_gds(tmp_path / "a.gds", TIE + NEAR_NPLUS)
    extracted = fingerprinted(tmp_path, gds)
    simulated = tmp_path / "cells.spice"
    simulated.write_text("* The cells\n.SUBCKT top d g s b\nXM1 d g s b SG13_LV_NMOS W=1u L=0.13u\n.ENDS top\n")
    result, figures = run(gds, "--top", "top", "--netlist", simulated, "--extracted", extracted)
    assert result.returncode == 0, result.stderr
    assert figures["lub_violations"] == 0


def test_other_gds_than_the_extracted_one_fails(tmp_path):
    gds = write_gds(tmp_path / "a.gds", TIE + NEAR_NPLUS)
    extracted = fingerprinted(tmp_path, gds)
    other = write_gds(tmp_path / "b.gds", TIE + [(ACTIV, (1, 0, 3, 1))])
    fails(other, "--top", "top", "--netlist", extracted, "--extracted", extracted, says="is not the layout of")


def test_other_simulated_netlist_fails(tmp_path):
    gds = write_gds(tmp_path / "a.gds", TIE + NEAR_NPLUS)
    extracted = fingerprinted(tmp_path, gds)
    simulated = tmp_path / "cells.spice"
    simulated.write_text(".subckt top d g s b\nXM1 d g s b sg13_lv_nmos w=2u l=0.13u\n.ends top\n")
    fails(gds, "--top", "top", "--netlist", simulated, "--extracted", extracted, says="is not the top of")


def test_netlist_without_fingerprint_fails(tmp_path):
    gds = write_gds(tmp_path / "a.gds", TIE + NEAR_NPLUS)
    plain = tmp_path / "plain.spice"
    plain.write_text(".subckt top d g s b\nXM1 d g s b sg13_lv_nmos w=1u l=0.13u\n.ends top\n")
    fails(gds, "--top", "top", "--netlist", plain, "--extracted", plain, says="names no layout fingerprint")


def test_netlist_without_extracted_fails(tmp_path):
    gds = write_gds(tmp_path / "a.gds", TIE + NEAR_NPLUS)
    fails(gds, "--netlist", gds, says="go together")


def test_netlist_without_top_fails(tmp_path):
    gds = write_gds(tmp_path / "a.gds", TIE + NEAR_NPLUS)
    extracted = fingerprinted(tmp_path, gds)
    fails(gds, "--netlist", extracted, "--extracted", extracted, says="needs --top")
