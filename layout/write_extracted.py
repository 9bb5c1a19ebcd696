# Extracted netlist of the drawn core

import argparse
import hashlib
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

VARACTOR = "sg13_hv_svaricap"
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
LABEL_KEY = re.compile(r"label\d+x")

# GDS layers whose texts in the top cell name nets (the layers signoff reads labels from)
NET_LAYERS = {1, 5, 8, 10, 30, 31, 40, 46, 50, 67, 126, 134}

SCALES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error "no cell {cell} in the GDS" }}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o magic.spice
puts "UNIT [cif scale out]"
puts "SCRIPT FINISHED"
quit -noprompt
"""


class ExtractionError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ExtractionError(f"cannot read the number '{text}'")
    return float(match[1]) * SCALES.get(match[2] or "", 1.0)


def spice_cards(text):
    """Whole cards of a SPICE text, continuations joined, comments dropped."""
    cards = []
    for line in text.splitlines():
        line = re.sub(r"\s\$\s.*$|;.*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def subcircuit(text, cell):
    """(ports, element cards) of one .subckt in a SPICE text."""
    ports, body, inside = None, [], False
    for card in spice_cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(card)
    raise ExtractionError(f"no .subckt {cell} in the netlist")


def split_element(card):
    """(name, nodes, model, {key: value}) of a device card; model is empty for a plain R or C."""
    words = re.sub(r"\s*=\s*", "=", card).split()
    plain = [word for word in words[1:] if "=" not in word]
    values = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
    if words[0][0].upper() in "RC" and len(plain) == 3:
        return words[0], plain[:2], "", {"value": plain[2], **values}
    return words[0], plain[:-1], plain[-1] if plain else "", values


# Nets named from labels

class Nets:
    """Union of Magic's node names that its aliases join."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def magic_net_names(ext_text, spice_nodes, labels):
    """{Magic node: net name}. A net takes the text of its labels; any other net keeps Magic's name, made safe."""
    nets = Nets()
    for a, b in re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext_text, re.M):
        nets.join(a, b)
    substrates = re.findall(r'^substrate "([^"]+)"', ext_text, re.M)
    for name in substrates:
        nets.join(name, name.rstrip("!"))
    nodes = set(spice_nodes) | set(re.findall(r'^node "([^"]+)"', ext_text, re.M)) | set(nets.parent)

    texts = defaultdict(set)
    for key, text in labels.items():
        if key in nodes:
            texts[nets.find(key)].add(text)
    shorted = {root: sorted(found) for root, found in texts.items() if len(found) > 1}
    if shorted:
        raise ExtractionError("labels of different nets are joined in the layout: " + "; ".join(" and ".join(found) for found in shorted.values()))
    pieces = defaultdict(set)
    for root, found in texts.items():
        pieces[next(iter(found))].add(root)
    opened = sorted(text for text, roots in pieces.items() if len(roots) > 1)
    if opened:
        raise ExtractionError(f"a net is drawn in pieces that its labels do not join: {', '.join(opened)}")

    taken = {text.lower() for text in pieces} | {"0", "gnd"}
    names = {}
    for node in sorted(nodes):
        root = nets.find(node)
        if root in texts:
            names[node] = next(iter(texts[root]))
            continue
        word = "n_" + re.sub(r"\W", "_", root).strip("_")
        while word.lower() in taken and names.get(root) != word:
            word += "_"
        names.setdefault(root, word)
        names[node] = names[root]
    return names


def deck_net_name(net, labels, magic_name_of_label):
    """The Magic net that a KLayout net is, found through the label keys in its name."""
    keys = [key for key in LABEL_KEY.findall(net) if key in labels]
    found = {magic_name_of_label[key] for key in keys if key in magic_name_of_label}
    if not found:
        return None
    if len(found) > 1:
        raise ExtractionError(f"the PDK's LVS deck joins nets that Magic keeps apart: {', '.join(sorted(found))}")
    return found.pop()


# Devices

def merged_mos(elements):
    """MOS fingers in parallel, merged into one device each: widths, junctions and fingers add."""
    groups, order = {}, []
    for name, nodes, model, values in elements:
        if len(nodes) != 4:
            raise ExtractionError(f"the transistor {name} has {len(nodes)} terminals")
        drain, gate, source, body = nodes
        swapped = drain > source
        if swapped:
            drain, source = source, drain
        length = number(values["l"])
        key = (model.lower(), round(length * 1e12), drain, gate, source, body)
        copies = number(values.get("m", "1")) * number(values.get("ng", values.get("nf", "1")))
        width = number(values["w"]) * number(values.get("m", "1"))
        area = {side: number(values.get(side, "0")) * number(values.get("m", "1")) for side in ("as", "ad", "ps", "pd")}
        if swapped:
            area = {"as": area["ad"], "ad": area["as"], "ps": area["pd"], "pd": area["ps"]}
        if key not in groups:
            groups[key] = {"model": model, "l": length, "w": 0.0, "ng": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
            order.append(key)
        group = groups[key]
        group["w"] += width
        group["ng"] += copies
        for side, value in area.items():
            group[side] += value
    lines = []
    for n, key in enumerate(order, 1):
        group, (_, _, drain, gate, source, body) = groups[key], key
        # The PDK's default pre_layout = 1 adds overlap capacitance for wiring that Magic's
        # own capacitors already hold, so it is switched off here.
        lines.append(f"XM{n} {drain} {gate} {source} {body} {group['model']} w={group['w'] * 1e6:.6g}u l={group['l'] * 1e6:.6g}u "
                     f"ng={round(group['ng'])} as={group['as']:.6g} ad={group['ad']:.6g} ps={group['ps']:.6g} pd={group['pd']:.6g} pre_layout=0")
    return lines


def deck_varactors(deck_text, cell):
    """[(name, [G1, W, G2, bn], {key: value})] of the PDK deck's extracted netlist."""
    _, cards = subcircuit(deck_text, cell)
    found = []
    for card in cards:
        name, nodes, model, values = split_element(card)
        if model.lower() == VARACTOR:
            if len(nodes) != 4:
                raise ExtractionError(f"the varactor {name} has {len(nodes)} terminals, not G1 W G2 bn")
            found.append((name, nodes, values))
    return found


def varactor_lines(varactors, labels, magic_name_of_label, areas):
    """The varactors from the drawn shapes, on Magic's nets, one in each marked varactor area."""
    if not varactors:
        raise ExtractionError("the PDK's LVS deck found no varactor in the layout")
    if len(varactors) != len(areas):
        raise ExtractionError(f"the PDK's LVS deck found {len(varactors)} varactors in {len(areas)} cells marked SVaricap")
    lines = []
    for n, (name, nodes, values) in enumerate(varactors, 1):
        nets = []
        for terminal, net in zip(("G1", "W", "G2", "bn"), nodes):
            named = deck_net_name(net, labels, magic_name_of_label)
            if named is None:
                raise ExtractionError(f"the varactor {name} has its {terminal} on a net with no label ({net})")
            nets.append(named)
        count = round(number(str(values.get("nx", "1"))))
        lines.append(f"XCV{n} {' '.join(nets)} {VARACTOR} w={values.get('w', '')} l={values.get('l', '')} Nx={count}")
    return lines


def size_key(model, width, length):
    return model.lower(), None if width is None else round(width, 3), None if length is None else round(length, 3)


def magic_devices(ext_text, unit):
    """[((model, w, l) in um, x, y)] of the devices in Magic's .ext, at a point of each in um."""
    found = []
    for line in re.findall(r"^device .*$", ext_text, re.M):
        words = line.split()
        if words[1] in ("Ignore", "None"):
            continue
        values = dict(word.split("=", 1) for word in words[7:] if "=" in word and not word.startswith('"'))
        width, length = (int(values[key]) * unit if re.fullmatch(r"\d+", values.get(key, "")) else None for key in "wl")
        found.append((size_key(words[2], width, length), int(words[3]) * unit, int(words[4]) * unit))
    return found


def resistor_bodies(ext_text, names):
    """{body net: (end, end)} of Magic's resistors, whose bodies it extracts as nets of their own."""
    bodies = {}
    for line in re.findall(r"^device rsubckt .*$", ext_text, re.M):
        nodes = [names.get(word, word) for word in re.findall(r'"([^"]*)"', line)]
        if len(nodes) == 4:
            bodies[nodes[1]] = (nodes[2], nodes[3])
    return bodies


def in_varactors(devices, places, areas):
    """The Magic devices (ids of their elements) that lie in a varactor area. The netlist does not say
    where a device is, so a kind (model and size) found there must be found nowhere else."""
    inner, total = defaultdict(int), defaultdict(int)
    for key, x, y in places:
        total[key] += 1
        inner[key] += inside(areas, x, y)
    keys = [size_key(model, *(number(values[side]) * 1e6 if side in values else None for side in "wl")) for _, _, model, values in devices]
    counted = defaultdict(int)
    for key in keys:
        counted[key] += 1
    if counted != total:
        raise ExtractionError("Magic's netlist and its .ext list other devices")
    mixed = [key for key in inner if 0 < inner[key] < total[key]]
    if any(model != VARACTOR for model, _, _ in mixed):
        raise ExtractionError("devices of one kind lie both in varactors and elsewhere, so they cannot be told apart: "
                              + ", ".join(f"{model} w={width} l={length}" for model, width, length in mixed))
    return {id(element) for element, key in zip(devices, keys) if inner[key] == total[key]}


def split_bodies(a, b, farads, bodies):
    """A capacitor with an end on a resistor body, as shares on the resistor's ends."""
    ends_a, ends_b = bodies.get(a, (a,)), bodies.get(b, (b,))
    share = farads / len(ends_a) / len(ends_b)
    return [(end_a, end_b, share) for end_a in ends_a for end_b in ends_b]


def inside(areas, x, y):
    return any(x1 - 1e-3 <= x <= x2 + 1e-3 and y1 - 1e-3 <= y <= y2 + 1e-3 for x1, y1, x2, y2 in areas)


def card_coupling(text):
    """The gate-to-gate coupling ck_g12 of the varactor's model card, as a function of w (m), Nx and Ny."""
    line = re.search(r"^ck_g12\s+G1\s+G2a\s+c\s*=\s*'([^']*)'", text, re.M | re.I)
    if not line or re.sub(r"\s", "", line[1]).lower() != "(((ck0+(ckw*w))+((ckwnx*w)/(nx*ny)))*nx)*ny":
        raise ExtractionError("the varactor card's ck_g12 line is missing or no longer has the form this writer reads")
    values = {}
    for name in ("ck0", "ckw", "ckwnx"):
        found = re.search(rf"^\.params\s+{name}\s*=\s*(\S+)", text, re.M | re.I)
        if not found:
            raise ExtractionError(f"the varactor card sets no {name}")
        values[name] = number(found[1])
    return lambda w, nx, ny=1: ((values["ck0"] + values["ckw"] * w) + values["ckwnx"] * w / (nx * ny)) * nx * ny


def deembed(capacitors, varactors, lone, coupling):
    """Take each varactor's gate-to-gate capacitance off its two gate nets, as much of the lone cell's
    {(terminal, terminal): farads} as the card's ck_g12 holds, never below zero. Returns {(net, net): farads removed}."""
    removed = defaultdict(float)
    for line in varactors:
        words = line.split()
        nets = dict(zip(("G1", "W", "G2", "bn"), words[1:5]))
        values = {key.lower(): value for key, value in (word.split("=", 1) for word in words[6:] if "=" in word)}
        held = min(lone.get(("G1", "G2"), 0.0), coupling(number(values["w"]), number(values["nx"])))
        pair = tuple(sorted((nets["G1"], nets["G2"])))
        if pair[0] == pair[1]:
            continue
        taken = min(held, capacitors.get(pair, 0.0))
        if taken > 0:
            capacitors[pair] -= taken
            removed[pair] += taken
    return dict(removed)


def assemble(cell, ports, inner, magic_spice, magic_ext, unit, deck_netlist, labels, areas, lone=None, coupling=None):
    """The netlist text, from Magic's extraction, the PDK deck's netlist, the top cell's labels {key: text}
    and the varactor areas [(x1, y1, x2, y2) in um]. With lone, the capacitance that Magic finds inside
    one varactor cell on its own, and coupling, the card's ck_g12, the gate-to-gate part that the card
    holds comes off every varactor's gates."""
    _, cards = subcircuit(magic_spice, cell)
    elements = [split_element(card) for card in cards]
    names = magic_net_names(magic_ext, {node for _, nodes, _, _ in elements for node in nodes}, labels)
    named = sorted(set(names.values()))
    missing = [net for net in [*ports, *inner] if net not in named]
    if missing:
        raise ExtractionError(f"no label in the top cell names {', '.join(missing)}")
    by_label = {key: names[key] for key in labels if key in names}

    # Magic reads a varactor's shapes as other devices, so every device in a varactor area is dropped
    devices = [(name, [names.get(node, node) for node in nodes], model, values) for name, nodes, model, values in elements if model]
    dropped = in_varactors(devices, magic_devices(magic_ext, unit), areas)
    stray = [element[0] for element in devices if element[2].lower() == VARACTOR and id(element) not in dropped]
    if stray:
        raise ExtractionError(f"Magic finds varactor gates outside the cells marked SVaricap: {', '.join(stray[:5])}")

    # A resistor body's capacitance goes half to each end, as the body is that resistor
    bodies = {body: ends for body, ends in resistor_bodies(magic_ext, names).items()
              if not any(body in element[1] for element in devices)}

    mos, others, capacitors = [], [], defaultdict(float)
    kept = iter(devices)
    for name, nodes, model, values in elements:
        if model:
            element = next(kept)
            if id(element) in dropped:
                continue
        nodes = [names.get(node, node) for node in nodes]
        if MOS.match(model):
            mos.append((name, nodes, model, values))
        elif not model and name[0].upper() == "C":
            for a, b, farads in split_bodies(nodes[0], nodes[1], number(values["value"]), bodies):
                if a != b and farads > 0:
                    capacitors[tuple(sorted((a, b)))] += farads
        elif not model:
            raise ExtractionError(f"Magic wrote an element that is no device or capacitor: {name}")
        else:
            others.append(f"X{name.lstrip('Xx')} {' '.join(nodes)} {model} " + " ".join(f"{key}={value}" for key, value in values.items()))

    lines = merged_mos(mos)
    varactors = varactor_lines(deck_varactors(deck_netlist, cell), labels, by_label, areas)
    lines += varactors
    lines += others

    # The varactor card's only term beside the two gates is ck_g12, between them. It has lov = 0 and no
    # wiring, so Magic's gate-to-well and gate-to-substrate capacitance inside the cell stays in.
    removed = deembed(capacitors, varactors, lone, coupling) if lone is not None else {}
    capacitors = {pair: farads for pair, farads in capacitors.items() if farads > 0}
    lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(capacitors.items()))]

    # ngspice needs a DC path from metal that only capacitors touch
    wired = {node for line in lines if not line.startswith("Cw") for node in line.split()[1:]}
    loose = sorted({node for pair in capacitors for node in pair} - wired - set(ports))
    lines += [f"Rfloat{n} {node} 0 1e15" for n, node in enumerate(loose)]
    total = sum(capacitors.values())
    head = [f"* {cell}, extracted by the project: Magic's devices and {total * 1e15:.4g} fF of wiring capacitance, "
            "with the varactors of the PDK's LVS deck", "* Written by layout/write_extracted.py"]
    if lone is not None:
        head.append(f"* Varactor gate coupling that the model card holds (ck_g12) taken off, {sum(removed.values()) * 1e15:.4g} fF in all:")
        head += [f"*   {a} {b} {farads * 1e15:.4g} fF" for (a, b), farads in sorted(removed.items())]
    head.append(f".subckt {cell} {' '.join(ports)}")
    return "\n".join([*head, *lines, f".ends {cell}", ""])


# Tools

def varactor_areas(layout, top):
    """Boxes in um of the varactors, known by the PDK's SVaricap text (63/0) that its LVS deck needs too."""
    import klayout.db as db

    marker = layout.find_layer(63, 0)
    if marker is None:
        return []
    areas, found = [], top.begin_shapes_rec(marker)
    wells = db.Region(top.begin_shapes_rec(layout.layer(31, 0)))
    while not found.at_end():
        shape = found.shape()
        if shape.is_text() and re.fullmatch(r"(?i)svaricap", shape.text.string):
            if found.cell().cell_index() == top.cell_index():
                # take the well of a varactor drawn flat
                point = found.trans() * shape.text.trans.disp
                box = wells.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).merged().bbox()
            else:
                box = found.trans() * found.cell().bbox()
            if box.empty():
                raise ExtractionError(f"an SVaricap text lies on no well at {shape.text}")
            areas.append(tuple(value * layout.dbu for value in (box.left, box.bottom, box.right, box.top)))
        found.next()
    return areas


def flatten(gds, cell, target):
    """The top cell flat, each net label renamed to a key of its own, texts of lower cells on net layers dropped.
    Returns ({key: label text}, varactor areas)."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise ExtractionError(f"{gds} has no cell {cell}")
    top = layout.cell(cell)
    areas = varactor_areas(layout, top)
    labels = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).layer not in NET_LAYERS:
            continue
        for child in top.called_cells():
            layout.cell(child).shapes(index).clear(db.Shapes.STexts)
        texts = [shape.text for shape in top.shapes(index).each(db.Shapes.STexts)]
        top.shapes(index).clear(db.Shapes.STexts)
        for text in texts:
            key = f"label{len(labels)}x"
            labels[key] = text.string
            top.shapes(index).insert(db.Text(key, text.trans))
    top.flatten(True)
    keep = db.SaveLayoutOptions()
    keep.add_cell(top.cell_index())
    layout.write(str(target), keep)
    if not labels:
        raise ExtractionError(f"the top cell {cell} has no net label")
    return labels, areas


def lone_varactor(gds, folder):
    """Magic's capacitance inside one varactor cell of the GDS, drawn alone: {(terminal, terminal): farads}
    with the terminals G1 (lower gate comb), G2, W and bn."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    marker = layout.find_layer(63, 0)
    cells = set()
    for index in ([] if marker is None else [marker]):
        for found in layout.each_cell():
            if any(re.fullmatch(r"(?i)svaricap", shape.text.string) for shape in found.shapes(index).each(db.Shapes.STexts)):
                cells.add(found.cell_index())
    if len(cells) != 1:
        raise ExtractionError(f"the GDS holds {len(cells)} varactor cells, where one drawing is expected")
    cell = layout.cell(cells.pop())
    cell.flatten(True)

    # Find the terminals: the two Metal1 combs on the gates and the Metal1 on the well contact
    metal = db.Region(cell.shapes(layout.layer(8, 0))).merged()
    contacts = db.Region(cell.shapes(layout.layer(6, 0)))
    poly = db.Region(cell.shapes(layout.layer(5, 0)))
    gates = sorted(metal.interacting(contacts & poly).each(), key=lambda polygon: polygon.bbox().bottom)
    wells = list(metal.not_interacting(contacts & poly).interacting(contacts).each())
    if len(gates) != 2 or len(wells) != 1:
        raise ExtractionError(f"the varactor cell {cell.name} has {len(gates)} gate combs and {len(wells)} well contacts, not 2 and 1")
    texts = layout.layer(8, 25)
    for name, polygon in zip(("G1", "G2", "W"), [*gates, *wells]):
        cell.shapes(texts).insert(db.Text(name, db.Trans(inner_point(polygon))))
    alone = folder / "varactor.gds"
    keep = db.SaveLayoutOptions()
    keep.add_cell(cell.cell_index())
    layout.write(str(alone), keep)

    labels, _ = flatten(alone, cell.name, folder / "varactor_flat.gds")
    spice, ext, _ = run_magic(folder / "varactor_flat.gds", cell.name, folder)
    _, cards = subcircuit(spice, cell.name)
    elements = [split_element(card) for card in cards]
    names = magic_net_names(ext, {node for _, nodes, _, _ in elements for node in nodes}, labels)
    substrate = {names.get(name, name) for name in re.findall(r'^substrate "([^"]+)"', ext, re.M)}
    terminal = {net: net for net in ("G1", "G2", "W")} | {net: "bn" for net in substrate}
    found = defaultdict(float)
    for name, nodes, model, values in elements:
        if model or name[0].upper() != "C":
            continue
        a, b = (terminal.get(names.get(node, node)) for node in nodes)
        if a is None or b is None:
            raise ExtractionError(f"Magic's capacitor {name} in the lone varactor ends on no terminal: {' '.join(nodes)}")
        if a != b:
            found[tuple(sorted((a, b)))] += number(values["value"])
    if ("G1", "G2") not in found:
        raise ExtractionError("Magic finds no gate coupling in the lone varactor")
    return dict(found)


def inner_point(polygon):
    """A point inside a polygon: the middle of its widest piece."""
    import klayout.db as db

    pieces = sorted(db.Region(polygon).decompose_trapezoids_to_region().each(), key=lambda piece: -piece.area())
    return pieces[0].bbox().center()


def run(command, log, cwd):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, text=True)
    text = Path(log).read_text(errors="replace")
    if done.returncode != 0:
        raise ExtractionError(f"{command[0]} exited with {done.returncode}; see {log}")
    return text


def run_magic(flat_gds, cell, folder):
    rc = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
    script = folder / "magic.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=flat_gds.resolve(), cell=cell))
    for old in (folder / f"{cell}.ext", folder / "magic.spice"):
        old.unlink(missing_ok=True)
    log = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())], folder / "magic.log", folder)
    if "SCRIPT FINISHED" not in log or not (folder / "magic.spice").exists():
        raise ExtractionError(f"Magic stopped early; see {folder / 'magic.log'}")
    ext = (folder / f"{cell}.ext").read_text(errors="replace")
    spice = (folder / "magic.spice").read_text(errors="replace")
    found = len(re.findall(r"^device \S+ (?!Ignore|None)", ext, re.M))
    written = sum(1 for card in subcircuit(spice, cell)[1] if split_element(card)[2])
    if found != written:
        raise ExtractionError(f"Magic found {found} devices and wrote {written}; see {folder / 'magic.log'}")
    return spice, ext, float(re.search(r"^UNIT (\S+)", log, re.M)[1])


def run_deck(flat_gds, cell, folder):
    deck = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs")
    netlist = folder / "deck.cir"
    netlist.unlink(missing_ok=True)
    settings = {"input": flat_gds.resolve(), "topcell": cell, "target_netlist": netlist.resolve(), "report": (folder / "deck.lvsdb").resolve(),
                "log": (folder / "deck.log").resolve(), "run_mode": "flat", "thr": 1, "net_only": "true", "no_simplify": "true",
                "top_lvl_pins": "true"}
    command = ["klayout", "-b", "-r", str(deck), *(word for key, value in settings.items() for word in ("-rd", f"{key}={value}"))]
    log = run(command, folder / "deck.out", folder)
    if "LVS Total Run time" not in log or not netlist.exists():
        raise ExtractionError(f"the PDK's LVS deck stopped early; see {folder / 'deck.out'}")
    return netlist.read_text(errors="replace")


def gds_digest(gds):
    return hashlib.sha256(Path(gds).read_bytes()).hexdigest()


def write_netlist(args):
    target = Path(args.out)
    folder = target.parent / f"{target.stem}.work"
    folder.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    ports, _ = subcircuit(Path(args.schematic).read_text(), args.cell)

    print(f"write_extracted: flattening {args.cell} of {args.gds}", flush=True)
    flat = folder / "flat.gds"
    labels, areas = flatten(args.gds, args.cell, flat)
    print(f"write_extracted: {len(labels)} net labels and {len(areas)} varactor cells", flush=True)

    print("write_extracted: Magic extraction with capacitance", flush=True)
    spice, ext, unit = run_magic(flat, args.cell, folder)

    print("write_extracted: varactors from the PDK's LVS deck", flush=True)
    deck = run_deck(flat, args.cell, folder)

    print("write_extracted: Magic extraction of one varactor cell alone", flush=True)
    alone = folder / "varactor"
    alone.mkdir(exist_ok=True)
    lone = lone_varactor(args.gds, alone)
    print("write_extracted: " + ", ".join(f"{a}-{b} {farads * 1e15:.3g} fF" for (a, b), farads in sorted(lone.items())), flush=True)

    card = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_svaricaphv_mod.lib")
    print(f"write_extracted: ck_g12 from {card}", flush=True)
    coupling = card_coupling(card.read_text(errors="replace"))
    text = assemble(args.cell, ports, args.inner, spice, ext, unit, deck, labels, areas, lone, coupling)
    # The layout's fingerprint, by which a layout check knows that its GDS is the one simulated
    text = f"* Layout {Path(args.gds).name} sha256 {gds_digest(args.gds)}\n" + text
    target.write_text(text)
    for line in text.splitlines():
        if line.startswith("* Varactor gate coupling") or line.startswith("*   "):
            print("write_extracted: " + line[1:].strip())
    counts = {kind: len(re.findall(rf"(?m)^{kind}", text)) for kind in ("XM", "XCV", "Cw")}
    print(f"write_extracted: wrote {target} with {counts['XM']} transistors, {counts['XCV']} varactors and {counts['Cw']} capacitors")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extracted netlist of a drawn cell with IHP varactors.")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write the extracted netlist of a GDS")
    netlist.add_argument("gds")
    netlist.add_argument("--cell", default="vco_core")
    netlist.add_argument("--schematic", default="cells/vco_core.spice", help="file whose .subckt line gives the ports and their order")
    netlist.add_argument("--inner", nargs="*", default=[], help="inner nets that must be labelled in the top cell")
    netlist.add_argument("--out", required=True)
    netlist.set_defaults(action=write_netlist)
    args = parser.parse_args(argv)
    try:
        args.action(args)
    except (ExtractionError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
