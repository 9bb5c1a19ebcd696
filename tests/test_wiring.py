# Tests of the tank wiring estimate

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import add_wiring  # noqa: E402
import wiring  # noqa: E402

SCRIPT = ROOT / "layout" / "kit_rules.py"

ACTIV, POLY, CONT, PSD, NWELL, MIM, VMIM = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (36, 0), (129, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
CUTS = [((19, 0), 0.19, 0.48), ((29, 0), 0.19, 0.48), ((49, 0), 0.19, 0.48), ((66, 0), 0.19, 0.48), ((125, 0), 0.42, 0.84)]
METAL1, METAL2, METAL3, METAL5, TOPMETAL1 = 0, 1, 2, 4, 5

COIL = """* Test coil
.subckt coil a b vss
.param inductance=1.314n quality=10 fq=2.5e9
L1 a mid {inductance}
R1 mid b {2*3.14159265*fq*inductance/quality}
C1 a vss 20f
C2 b vss 20f
.ends coil
"""


class Drawing:
    """Boxes in um on a fresh layout, with via arrays and MOS rows."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("core")

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def array(self, layer, size, pitch, x1, y1, x2, y2, margin=0.1):
        columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch) + 1)
        rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch) + 1)
        left = (x1 + x2 - (columns - 1) * pitch - size) / 2
        bottom = (y1 + y2 - (rows - 1) * pitch - size) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, first, last):
        """Metal from level first to last over the box, with full via arrays between."""
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            layer, size, pitch = CUTS[level]
            self.array(layer, size, pitch, x1, y1, x2, y2)

    def mos(self, x, y, nets, width, strip, kind="nmos", gate=0.13):
        """A row of fingers, strips and gates alternating, each strip contacted under a Metal1 bar.

        Returns {strip number: bar box} and {gate number: gate x centre}."""
        count = len(nets)
        right = x + count * strip + (count - 1) * gate
        self.box(ACTIV, x, y, right, y + width)
        if kind == "pmos":
            self.box(NWELL, x - 0.5, y - 0.5, right + 0.5, y + width + 0.5)
            self.box(PSD, x - 0.1, y - 0.1, right + 0.1, y + width + 0.1)
        bars, gates = {}, {}
        for number in range(count):
            left = x + number * (strip + gate)
            bars[number] = (left + min(0.3, strip / 4), y, left + strip - min(0.3, strip / 4), y + width)
            self.array(CONT, 0.16, 0.36, *bars[number], margin=0.07)
            self.box(METALS[METAL1], *bars[number])
            if number < count - 1:
                gates[number] = left + strip + gate / 2
        return bars, gates

    def gate_pad(self, x, y_from, y_pad):
        """Extends a gate's poly from its row edge to a contacted pad at y_pad; returns the pad's Metal1 box."""
        self.box(POLY, x - 0.065, y_from, x + 0.065, y_pad)
        self.box(POLY, x - 0.18, y_pad - 0.18, x + 0.18, y_pad + 0.18)
        self.box(CONT, x - 0.08, y_pad - 0.08, x + 0.08, y_pad + 0.08)
        pad = (x - 0.18, y_pad - 0.18, x + 0.18, y_pad + 0.18)
        self.box(METALS[METAL1], *pad)
        return pad

    def write(self, path):
        self.layout.write(str(path))
        return path


def core(path, strip=3.0, width=5.0, mim=20.0, gap=4.0, strap=6.0, neck=4.0, band=True, labels=True):
    """A small cross-coupled core: the pair and varactors round two tank bars, a band MIM on each
    side at the end of a Metal5 strap, the tail, enable and mirror above, and vss through a neck."""
    drawing = Drawing()
    poly_gate = 0.13
    pitch = strip + poly_gate

    # Pair rows: PMOS above, NMOS below, tank_p and tank_n strips in the same columns
    pmos_bars, pmos_gates = drawing.mos(0, width + 5, ["tank_p", "top", "tank_n"], width, strip, "pmos")
    nmos_bars, nmos_gates = drawing.mos(0, 0, ["tank_p", "vss", "tank_n"], width, strip)
    for rows in (pmos_bars, nmos_bars):
        for gate in range(2):
            drawing.box(POLY, pmos_gates[gate] - 0.065, 0, pmos_gates[gate] + 0.065, width)
    for gate in range(2):
        x = pmos_gates[gate]
        drawing.box(POLY, x - 0.065, width + 5, x + 0.065, 2 * width + 5)
    tank_p_x = (pmos_bars[0][0], pmos_bars[0][2])
    tank_n_x = (pmos_bars[2][0], pmos_bars[2][2])
    top_y = 2 * width + 5

    # Cross-coupled gates: the tank_p finger's gate to tank_n and the tank_n finger's to tank_p
    pads = [drawing.gate_pad(pmos_gates[0], top_y, top_y + 0.55), drawing.gate_pad(pmos_gates[1], top_y, top_y + 1.3),
            drawing.gate_pad(nmos_gates[0], 0, -0.55), drawing.gate_pad(nmos_gates[1], 0, -1.3)]
    for pad, (x1, x2), y in ((pads[0], tank_n_x, top_y + 0.55), (pads[1], tank_p_x, top_y + 1.3),
                             (pads[2], tank_n_x, -0.55), (pads[3], tank_p_x, -1.3)):
        drawing.box(METALS[METAL2], pad[0], y - 0.15, (x1 + x2) / 2, y + 0.15)
        drawing.box(METALS[METAL2], *pad)
        for x in (pad[0] + 0.18, (x1 + x2) / 2):
            drawing.box(CUTS[0][0], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # Varactors under the bars, and the bars joined from the lowest to the highest pad
    for (x1, x2), name in ((tank_p_x, "p"), (tank_n_x, "n")):
        left = x1 - 0.3
        drawing.box(NWELL, left - 0.5, -8.5, left + strip + 0.5, -2.5)
        drawing.box(ACTIV, left, -8, left + strip, -3)
        middle = left + strip / 2
        drawing.box(POLY, middle - 0.5, -8.3, middle + 0.5, -2.0)
        drawing.box(CONT, middle - 0.08, -2.38, middle + 0.08, -2.22)
        drawing.box(METALS[METAL1], x1, -2.7, x2, top_y + 1.5)
        drawing.stack(x1, 0, x2, top_y, METAL1, METAL2)
        drawing.stack(x1, width + 1, x2, width + 4, METAL1, TOPMETAL1)

    # Tank pins on the stacks between the rows
    for (x1, x2), label in ((tank_p_x, "tank_p"), (tank_n_x, "tank_n")):
        drawing.box((126, 2), x1, width + 1, x2, width + 4)
        if labels:
            drawing.label(METALS[TOPMETAL1], label, (x1 + x2) / 2, width + 2.5)

    # Band MIMs with their Metal5 bottom plates on the tank, the top plates floating
    if band:
        middle_y = width + 2.5
        for (x1, x2), sign in ((tank_p_x, -1), (tank_n_x, 1)):
            near = x1 if sign < 0 else x2
            edge = near + sign * gap
            far = edge + sign * mim
            drawing.box(METALS[METAL5], (x1 + x2) / 2, middle_y - strap / 2, edge, middle_y + strap / 2)
            drawing.box(METALS[METAL5], edge, middle_y - mim / 2, far, middle_y + mim / 2)
            inner = (min(edge, far) + 0.6, middle_y - mim / 2 + 0.6, max(edge, far) - 0.6, middle_y + mim / 2 - 0.6)
            drawing.box(MIM, *inner)
            drawing.array(VMIM, 0.42, 0.84, *inner, margin=0.3)
            drawing.box(METALS[TOPMETAL1], *inner)

    # Substrate tie for the kit-rule script's latch-up check
    drawing.box(ACTIV, -40, 0, -38, 2)
    drawing.box(PSD, -40.1, -0.1, -37.9, 2.1)
    drawing.array(CONT, 0.16, 0.36, -40, 0, -38, 2)
    drawing.box(METALS[METAL1], -40, 0, -38, 2)

    # Tail, enable and mirror in one PMOS row above, the mirror's NMOS beside it
    row_y = top_y + 15
    dc_x = pmos_bars[1][0] - 0.3 - 3 * pitch
    bars, gates = drawing.mos(dc_x, row_y, ["bias", "vdd", "tail_drain", "top"], 10, strip, "pmos")
    for gate in range(3):
        drawing.box(POLY, gates[gate] - 0.065, row_y - 0.3, gates[gate] + 0.065, row_y + 10.6)
    drawing.box(POLY, bars[0][0] + 0.5, row_y + 10.4, gates[1] + 0.065, row_y + 10.8)
    drawing.box(CONT, bars[0][0] + 0.6, row_y + 10.52, bars[0][0] + 0.76, row_y + 10.68)
    drawing.box(METALS[METAL1], bars[0][0], row_y, bars[0][2], row_y + 11)
    mirror_x = dc_x - 1.5 - 2 * strip - poly_gate
    mirror_bars, mirror_gates = drawing.mos(mirror_x, row_y, ["vss", "bias"], 10, strip)
    drawing.box(POLY, mirror_gates[0] - 0.065, row_y - 0.3, mirror_gates[0] + 0.065, row_y + 10.3)
    drawing.box(METALS[METAL1], mirror_bars[1][0], row_y + 1, bars[0][2], row_y + 9)
    if labels:
        drawing.label(METALS[METAL1], "tail_drain", (bars[2][0] + bars[2][2]) / 2, row_y + 5)

    # vdd up on TopMetal1
    x1, _, x2, _ = bars[1]
    drawing.stack(x1, row_y, x2, row_y + 10, METAL1, TOPMETAL1)
    drawing.box(METALS[TOPMETAL1], x1 - 1, row_y, x2 + 1, row_y + 25)
    drawing.box((126, 2), x1 - 1, row_y + 23, x2 + 1, row_y + 25)
    if labels:
        drawing.label(METALS[TOPMETAL1], "vdd", (x1 + x2) / 2, row_y + 24)

    # top down on TopMetal1 to the pair
    x1, _, x2, _ = bars[3]
    drawing.stack(x1, row_y, x2, row_y + 10, METAL1, TOPMETAL1)
    drawing.stack(*pmos_bars[1], METAL1, TOPMETAL1)
    drawing.box(METALS[TOPMETAL1], x1, top_y - width, x2, row_y + 10)
    if labels:
        drawing.label(METALS[TOPMETAL1], "top", (x1 + x2) / 2, top_y + 5)

    # vss on Metal3: down from the pair through the neck, and from the mirror, to the pin
    x1, y1, x2, y2 = nmos_bars[1]
    drawing.stack(x1, y1, x2, y2, METAL1, METAL3)
    middle = (x1 + x2) / 2
    drawing.box(METALS[METAL3], middle - 3, y2, middle + 3, -10)
    drawing.box(METALS[METAL3], middle - neck / 2, -10, middle + neck / 2, -15)
    drawing.box(METALS[METAL3], middle - 3, -15, middle + 3, -25)
    x1, _, x2, _ = mirror_bars[0]
    drawing.stack(x1, row_y, x2, row_y + 10, METAL1, METAL3)
    drawing.box(METALS[METAL3], x1, -25, x2, row_y + 10)
    drawing.box(METALS[METAL3], x1, -31, middle + 3, -25)
    pin_x = (x2 + middle - 3) / 2
    drawing.box((30, 2), pin_x - 1, -31, pin_x + 1, -25)
    if labels:
        drawing.label(METALS[METAL3], "vss", pin_x, -28)
    return drawing.write(path)


COMPACT = {"strip": 0.8, "width": 1.0, "mim": 10}


def estimate(tmp_path, **keywords):
    coil = tmp_path / "coil.lib"
    coil.write_text(COIL)
    layout = db.Layout()
    layout.read(str(core(tmp_path / "core.gds", **keywords)))
    lines = []
    figures = wiring.estimate(layout, layout.top_cell(), lines.append, coil)
    print("\n".join(lines))
    return figures, lines


def run_script(tmp_path, gds, coil_text=COIL):
    coil = tmp_path / "coil.lib"
    coil.write_text(coil_text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--coil", str(coil)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


# Each estimate just inside and just outside its limit

@pytest.mark.parametrize("strap, inside", [(0.21, True), (0.19, False)])
def test_wiring_loss_limit(tmp_path, strap, inside):
    figures, _ = estimate(tmp_path, **{**COMPACT, "mim": 20, "gap": 50, "strap": strap})
    loss = figures["wiring_loss_pct"]
    assert (loss <= 10) == inside
    assert 8.5 < loss < 11.5


def test_wiring_loss_follows_the_coil(tmp_path):
    figures, _ = estimate(tmp_path, **COMPACT, gap=5)
    lossier = COIL.replace("quality=10", "quality=5")
    coil = tmp_path / "coil.lib"
    coil.write_text(lossier)
    layout = db.Layout()
    layout.read(str(tmp_path / "core.gds"))
    halved = wiring.estimate(layout, layout.top_cell(), print, coil)
    assert halved["wiring_loss_pct"] == pytest.approx(figures["wiring_loss_pct"] / 2, rel=0.01)
    assert halved["wiring_loss_ms"] == figures["wiring_loss_ms"]


@pytest.mark.parametrize("gap, inside", [(5, True), (6, False)])
def test_strap_inductance_limit(tmp_path, gap, inside):
    figures, lines = estimate(tmp_path, **{**COMPACT, "gap": gap})
    share = figures["strap_inductance_pct"]
    assert (share <= 0.5) == inside
    assert 0.4 < share < 0.6
    assert any("worst loop band_p" in line or "worst loop band_n" in line for line in lines)


@pytest.mark.parametrize("neck, inside", [(2.8, True), (2.5, False)])
def test_current_density_limit(tmp_path, neck, inside):
    figures, lines = estimate(tmp_path, neck=neck)
    ratio = figures["current_density_ratio"]
    assert (ratio <= 1) == inside
    assert 0.9 < ratio < 1.1
    worst = next(line for line in lines if "worst current" in line)
    assert "vss: Metal3" in worst


# A missing shape, label or coil term fails the script

def test_script_prints_the_figures(tmp_path):
    result = run_script(tmp_path, core(tmp_path / "core.gds", **COMPACT, gap=5))
    assert result.returncode == 0, result.stderr
    for name in ("wiring_loss_pct", "strap_inductance_pct", "current_density_ratio"):
        assert f"{name} = " in result.stdout


@pytest.mark.parametrize("keywords, says", [({"band": False}, "no band group found"),
                                            ({"labels": False}, "no label")])
def test_missing_shape_fails(tmp_path, keywords, says):
    result = run_script(tmp_path, core(tmp_path / "core.gds", **COMPACT, **keywords))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert says in result.stderr


@pytest.mark.parametrize("coil, says", [(COIL.replace("/quality}", "/qualty}"), "cannot evaluate"),
                                        (COIL.replace("R1 mid b", "* R1 mid b"), "no series inductance and resistance"),
                                        (COIL.replace(".subckt coil", ".subckt winding"), "no subcircuit coil")])
def test_unreadable_coil_fails(tmp_path, coil, says):
    result = run_script(tmp_path, core(tmp_path / "core.gds", **COMPACT), coil)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert says in result.stderr


# The wired netlist and coil


CORE = """* Layout core.gds sha256 0000
.subckt vco_core tank_p tank_n vtune band0 vss
XV1 tank_p vtune tank_n vss sg13_hv_svaricap W=9.74u L=0.3u
XC1 tank_p a1 cap_cmim w=20u l=20u
XC2 tank_n c1 cap_cmim w=20u l=20u
XS1 a1 band0 c1 vss sg13_lv_nmos w=10u l=0.13u
XM1 tank_p tank_n vss vss sg13_lv_nmos w=10u l=0.13u
XM2 tank_n tank_p vss vss sg13_lv_nmos w=10u l=0.13u
C1 tank_p vss 1f
.ends vco_core
"""


def group(net, kind, name, farads, ohm, henry):
    return {"net": net, "kind": kind, "class": name, "capacitance_f": farads, "r_alone_ohm": ohm, "r_loaded_ohm": ohm,
            "inductance_h": henry, "path_um": 10.0}


def record():
    groups = []
    for net, side in (("tank_p", "p"), ("tank_n", "n")):
        groups += [group(net, "varactor", f"varactor_{side}", 1e-12, 2.0, 40e-12),
                   group(net, "band", f"band1_{side}", 1e-12, 1.0, 80e-12),
                   group(net, "pair_drain", f"nmos_drain_{side}", 1e-14, 3.0, 20e-12),
                   group(net, "pair_gate", f"nmos_gate_{side}", 1e-14, 3.0, 20e-12)]
    return {"code7_hz": 2.2e9, "groups": groups}


def test_wired_netlist_moves_the_tank_behind_resistors():
    text, strap = add_wiring.wire(CORE, record())
    lines = text.splitlines()
    assert "XV1 tank_p_varactor_p vtune tank_n_varactor_n vss sg13_hv_svaricap W=9.74u L=0.3u" in lines
    assert "XC1 tank_p_band1_p a1 cap_cmim w=20u l=20u" in lines
    assert "XM1 tank_p_nmos_drain_p tank_n_nmos_gate_n vss vss sg13_lv_nmos w=10u l=0.13u" in lines
    assert "Rwire_varactor_p tank_p_bank tank_p_varactor_p 2" in lines
    assert "Rwire_tank_p tank_p tank_p_bank 0.001" in lines
    assert not any(line.startswith("L") for line in lines)
    assert strap["tank_p"]["code7"] == pytest.approx((40 + 80 + 0.2 + 0.2) / 2.02 * 1e-12)
    assert strap["tank_p"]["code0"] == pytest.approx((40 + 0.2 + 0.2) / 1.02 * 1e-12)


def test_wired_coil_keeps_the_model():
    coil = add_wiring.wired_coil(COIL, {"tank_p": 50e-12, "tank_n": 60e-12})
    assert ".subckt coil_bare a b vss" in coil
    assert "R1 mid b {2*3.14159265*fq*inductance/quality}" in coil
    assert "Lstrap_p a a_bare 5e-11" in coil and "Lstrap_n b b_bare 6e-11" in coil


def test_wired_netlist_refuses_a_missing_group():
    partial = record()
    partial["groups"] = [one for one in partial["groups"] if one["kind"] != "band"]
    with pytest.raises(add_wiring.WiringError, match="band1"):
        add_wiring.wire(CORE, partial)


# The table of wired against unwired rows

def test_wired_table_takes_each_row_worst(tmp_path, capsys):
    from oratank import wired_table

    config = tmp_path / "wired.toml"
    config.write_text('[[spec]]\nname = "startup"\nfigure = "startup.t90_ns"\nmax = 50\n'
                      '[[spec]]\nname = "band_high"\nfigure = "tuning.f_high_ghz"\nmin = 2.8\n')
    for run, rows in (("own.startup.ss_cold", ["startup,ss_cold,5,ns,x", "startup,ss_cold,15,ns,x"]),
                      ("wired.startup.ss_cold", ["startup,ss_cold,14,ns,x", "startup,ss_cold,60,ns,x"]),
                      ("wired.tuning.ff_hot", ["band_high,ff_hot,2.85,GHz,x", "band_high,ff_hot,2.81,GHz,x"])):
        (tmp_path / run / "spec").mkdir(parents=True)
        (tmp_path / run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    assert wired_table.main([str(tmp_path), "--config", str(config), "startup:ss_cold", "tuning:ff_hot:code0"]) == 0
    table = capsys.readouterr().out
    assert "| startup | ss_cold | startup | at most 50 | ns | 15 | 60 | +45 | missed |" in table
    assert "| tuning | ff_hot | band_high | at least 2.8 | GHz | not run | 2.81 |  | met |" in table

    assert wired_table.main([str(tmp_path), "--config", str(config), "startup:tt"]) == 1
    assert "the wired run left no values" in capsys.readouterr().out
