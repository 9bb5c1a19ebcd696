# LU.b and wide-metal spacing on SG13G2
"""The latch-up rule LU.b and the wide-line spacing rules, measured on a GDS."""

import argparse
import hashlib
import math
import os
import re
import sys

import klayout.db as db

import wiring

# GDS layers of the kit
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LUB_REACH_UM = 20.0

# Wide-line rules: figure prefix, layer, width above, run above, least space (um)
SPACING_RULES = [("metal1_wide_space", "metal1", 0.3, 1.0, 0.22), ("metal1_wide10_space", "metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING_RULES += [
        (f"metal{number}_wide_space", f"metal{number}", 0.39, 1.0, 0.24),
        (f"metal{number}_wide10_space", f"metal{number}", 10.0, 10.0, 0.6),
    ]
SPACING_RULES.append(("topmetal2_wide_space", "topmetal2", 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


def progress(message):
    print(f"kit_rules: {message}", flush=True)


def read_top(path, top_name=None):
    """The layout and its top cell, or LayoutError."""
    if not os.path.isfile(path):
        raise LayoutError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {top_name}")
        return layout, cell
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells ({', '.join(tops)}): name one with --top")
    return layout, layout.top_cell()


def flat_region(layout, cell, layer):
    """Every shape of one layer under the cell, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius):
    """A 256-gon inscribed in a circle, in database units."""
    corners = 256
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / corners)), round(radius * math.sin(2 * math.pi * k / corners)))
        for k in range(corners)
    ])


def uncovered(nplus, ties, reach):
    """The parts of N+ farther than reach from every tie."""
    return nplus - ties.minkowski_sum(disk(reach)).merged()


def latch_up(nplus, ties, reach):
    """The farthest distance from any point of N+ to a tie, and the N+ areas beyond reach.

    The reach is grown with an inscribed polygon, so it errs short by under
    2 nm at 20 um and the worst distance errs long by as much."""
    violating = nplus.interacting(uncovered(nplus, ties, reach))

    # Search the worst distance down to 2 database units
    if violating.is_empty():
        low, high = 0, reach
    else:
        box = (nplus + ties).bbox()
        low, high = reach, math.ceil(math.hypot(box.width(), box.height()))
    while high - low > 2:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high, violating.count()


def wide_space_violations(metal, width, run, space, exempt):
    """Places where metal comes closer than space to a part wider than width over a run above run.

    The wide parts are what survives shrinking by half the width and growing
    back. The run is the overlap of the two facing edges, as in the kit's deck.
    Shielding is off, so that a notch between a wide line and its own narrow
    branch is measured too; with shielding on, the branch's edge along the wide
    line hides it."""
    half = width // 2
    wide = (metal - exempt).sized(-half).sized(half)
    pairs = metal.separation_check(wide, space, False, db.Metrics.Projection, None, run + 1, None, False)
    return pairs.polygons().merged().count()


def measure(path, top_name=None):
    """Every figure of the layout, as {name: value}."""
    progress(f"reading {path}")
    layout, cell = read_top(path, top_name)
    dbu = layout.dbu
    progress(f"top cell {cell.name}, database unit {dbu} um")

    def region(layer):
        return flat_region(layout, cell, layer)

    def to_dbu(microns):
        return round(microns / dbu)

    # Derive N+ and the contacted substrate ties outside NWell and PWell:block
    activ = region(ACTIV)
    if activ.is_empty():
        raise LayoutError(f"{cell.name} has no Activ shapes")
    wells = region(NWELL) + region(PWELL_BLOCK)
    nplus = activ - region(PSD) - region(NSD_BLOCK) - wells
    ties = ((activ & region(PSD)) - wells).interacting(region(CONT))
    progress(f"{nplus.count()} N+ areas and {ties.count()} substrate ties outside NWell")
    if nplus.is_empty():
        raise LayoutError(f"{cell.name} has no N+ Activ outside NWell")
    if ties.is_empty():
        raise LayoutError(f"{cell.name} has no contacted p+ Activ outside NWell, so every N+ area lacks a substrate tie")

    # Measure LU.b
    progress("measuring LU.b")
    worst, lub_violations = latch_up(nplus, ties, to_dbu(LUB_REACH_UM))
    figures = {"lub_worst_um": round(worst * dbu, 3), "lub_violations": lub_violations}

    # Measure the wide-line spacing rules
    metals = {name: region(layer) for name, layer in METALS.items()}
    if metals["metal1"].is_empty():
        raise LayoutError(f"{cell.name} has Activ but no Metal1 shapes")
    for name, shapes in metals.items():
        if shapes.is_empty():
            progress(f"{name} has no shapes")
    # Exempt TopMetal2 under IND, as the kit's deck does for inductor turns
    exempt = {"topmetal2": region(IND)}
    for figure, layer, width, run, space in SPACING_RULES:
        progress(f"measuring {figure} on {layer}")
        figures[f"{figure}_violations"] = wide_space_violations(
            metals[layer], to_dbu(width), to_dbu(run), to_dbu(space), exempt.get(layer, db.Region()))

    figures["kit_rule_violations"] = sum(value for name, value in figures.items() if name.endswith("_violations"))
    return figures


def subcircuit_lines(text, cell):
    """The element lines of one subcircuit, without comments and in lower case (as SPICE reads them), or None."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", text)
    if not found:
        return None
    return [line.lower().split() for line in found.group(0).splitlines() if line.strip() and not line.startswith("*")]


def same_layout(gds, top, netlist, extracted):
    """Refuses a GDS other than the one from which the simulated netlist was extracted.

    The extracted netlist carries the fingerprint of the GDS it came from; the simulated
    netlist must hold the same subcircuit, element for element."""
    with open(gds, "rb") as stream:
        digest = hashlib.sha256(stream.read()).hexdigest()
    with open(extracted, errors="replace") as stream:
        own = stream.read()
    found = re.findall(r"(?m)^\* Layout (\S+) sha256 ([0-9a-f]{64})$", own)
    if not found:
        raise LayoutError(f"{extracted} names no layout fingerprint, so it was not written by layout/write_extracted.py")
    if found[0][1] != digest:
        raise LayoutError(f"{gds} (sha256 {digest[:12]}) is not the layout of {extracted} ({found[0][0]}, {found[0][1][:12]})")
    with open(netlist, errors="replace") as stream:
        simulated = subcircuit_lines(stream.read(), top)
    if simulated is None:
        raise LayoutError(f"{netlist} holds no subcircuit {top}")
    if simulated != subcircuit_lines(own, top):
        raise LayoutError(f"the {top} of {netlist} is not the {top} of {extracted}")
    progress(f"{gds} is the layout of {extracted}, which is the {top} simulated in {netlist}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on an SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the layout's only top cell)")
    parser.add_argument("--netlist", help="simulated netlist, which must hold the extracted netlist's top cell")
    parser.add_argument("--extracted", help="netlist extracted from this GDS by layout/write_extracted.py")
    parser.add_argument("--no-wiring", action="store_true", help="skip the tank wiring estimate")
    parser.add_argument("--coil", default="models/coil.lib", help="lumped coil model (default: models/coil.lib)")
    parser.add_argument("--wiring-json", help="write each tank group's resistance and inductance to this JSON file")
    arguments = parser.parse_args(argv)
    try:
        if bool(arguments.netlist) != bool(arguments.extracted):
            raise LayoutError("--netlist and --extracted go together")
        if arguments.netlist and not arguments.top:
            raise LayoutError("--netlist needs --top, the subcircuit to compare")
        if arguments.netlist:
            same_layout(arguments.gds, arguments.top, arguments.netlist, arguments.extracted)
        figures = measure(arguments.gds, arguments.top)
        if not arguments.no_wiring:
            layout, cell = read_top(arguments.gds, arguments.top)
            figures.update(wiring.estimate(layout, cell, progress, arguments.coil, arguments.wiring_json))
    except (LayoutError, wiring.WiringError, RuntimeError) as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
