# Tank wiring added to the extracted core

import argparse
import json
import math
import re
import sys
from pathlib import Path

TANKS = {"tank_p": "p", "tank_n": "n"}
BAND_PINS = {"band0": 1, "band1": 2, "band2": 4}
SMALLEST_OHM = 1e-3


class WiringError(Exception):
    pass


def progress(message):
    print(f"add_wiring: {message}", flush=True)


def join_lines(text):
    """SPICE cards with their continuation lines joined."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def split(card):
    """(name, nodes, model, parameters) of an X element, or None."""
    words = card.split()
    if not words or words[0][0].lower() != "x":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        return None
    return words[0], positional[:-1], positional[-1].lower(), [word for word in words[1:] if "=" in word]


def band_bits(elements):
    """{net: bit} of the nets on a band switch's channel, from the switch's gate pin."""
    bits = {}
    for _, nodes, model, _ in elements:
        if model.startswith("sg13_lv_") and len(nodes) == 4 and nodes[1] in BAND_PINS:
            bits[nodes[0]] = bits[nodes[2]] = BAND_PINS[nodes[1]]
    return bits


def classify(elements):
    """{(element index, node position): class} for every terminal of tank capacitance on a tank net."""
    bits = band_bits(elements)
    terminals = {}
    for index, (name, nodes, model, _) in enumerate(elements):
        if model == "sg13_hv_svaricap":
            for position in (0, 2):
                if nodes[position] in TANKS:
                    terminals[(index, position)] = f"varactor_{TANKS[nodes[position]]}"
        elif model == "cap_cmim":
            for position in (0, 1):
                if nodes[position] in TANKS:
                    other = nodes[1 - position]
                    if other not in bits:
                        raise WiringError(f"{name}: its plate away from the tank meets no band switch")
                    terminals[(index, position)] = f"band{bits[other]}_{TANKS[nodes[position]]}"
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            kind = model[-4:]
            for position, role in ((0, "drain"), (2, "drain"), (1, "gate")):
                if nodes[position] in TANKS and not (role == "drain" and nodes[2 - position] in TANKS):
                    terminals[(index, position)] = f"{kind}_{role}_{TANKS[nodes[position]]}"
    return terminals


def lumped(groups, omega):
    """Per tank net: the common R and L, and per class its own R, L and capacitance."""
    result = {}
    for label, side in TANKS.items():
        own = [group for group in groups if group["net"] == label]
        if not own:
            raise WiringError(f"the wiring file holds no group on {label}")
        currents = [omega * group["capacitance_f"] for group in own]
        loss = sum(group["r_loaded_ohm"] * current ** 2 for group, current in zip(own, currents))
        alone = sum(group["r_alone_ohm"] * current ** 2 for group, current in zip(own, currents))
        spread = sum(currents) ** 2 - sum(current ** 2 for current in currents)
        # Share a common resistance so that the loss with every group on matches the estimate
        common_ohm = min(max((loss - alone) / spread, 0.0), min(group["r_alone_ohm"] for group in own)) if spread > 0 else 0.0
        common_henry = min(group["inductance_h"] for group in own)
        classes = {}
        for group in own:
            entry = classes.setdefault(group["class"], {"weighted_ohm": 0.0, "weighted_henry": 0.0, "capacitance": 0.0})
            square = group["capacitance_f"] ** 2
            entry["weighted_ohm"] += (group["r_alone_ohm"] - common_ohm) * square
            entry["weighted_henry"] += (group["inductance_h"] - common_henry) * square
            entry["capacitance"] += group["capacitance_f"]
        for entry in classes.values():
            entry["ohm"] = entry["weighted_ohm"] / entry["capacitance"] ** 2
            entry["henry"] = entry["weighted_henry"] / entry["capacitance"] ** 2
        result[label] = {"common_ohm": common_ohm, "common_henry": common_henry, "classes": classes}
    return result


def series(name, first, second, ohm, henry):
    lines = [f"R{name} {first} {name}_mid {max(ohm, SMALLEST_OHM):.6g}"]
    if henry > 0:
        lines.append(f"L{name} {name}_mid {second} {henry:.6g}")
    else:
        lines.append(f"R{name}_short {name}_mid {second} {SMALLEST_OHM}")
    return lines


def wire(text, record, cell="vco_core"):
    """The netlist with the tank's capacitance moved behind its series R and L."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise WiringError(f"no subcircuit {cell}")
    body = join_lines(found.group(0))
    elements = []
    positions = []
    for number, card in enumerate(body):
        parsed = split(card)
        if parsed:
            elements.append(parsed)
            positions.append(number)
    terminals = classify(elements)
    if not terminals:
        raise WiringError("no tank capacitance found in the netlist")
    omega = 2 * math.pi * record["code7_hz"]
    plan = lumped(record["groups"], omega)
    used = {}
    for (index, position), name in terminals.items():
        net = elements[index][1][position]
        if name not in plan[net]["classes"]:
            raise WiringError(f"the netlist has {name} devices, which the wiring file does not hold")
        elements[index][1][position] = f"{net}_{name}"
        used[name] = used.get(name, 0) + 1
    for label in TANKS:
        missing = set(plan[label]["classes"]) - set(used)
        if missing:
            raise WiringError(f"the wiring file has groups {', '.join(sorted(missing))}, which the netlist lacks")
    added = []
    for label, entry in plan.items():
        added += series(f"wire_{label}", label, f"{label}_bank", entry["common_ohm"], entry["common_henry"])
        progress(f"{label}: common {entry['common_ohm']:.3g} ohm, {entry['common_henry'] * 1e12:.1f} pH")
        for name, part in sorted(entry["classes"].items()):
            added += series(f"wire_{name}", f"{label}_bank", f"{label}_{name}", part["ohm"], part["henry"])
            progress(f"{label}: {used[name]} {name} terminals behind {part['ohm']:.3g} ohm, {part['henry'] * 1e12:.1f} pH "
                     f"({part['capacitance'] * 1e15:.0f} fF estimated)")
    for index, number in enumerate(positions):
        name, nodes, model, parameters = elements[index]
        body[number] = " ".join([name, *nodes, model, *parameters])
    body[-1:-1] = ["* Tank wiring estimated from the drawn shapes"] + added
    return text[:found.start()] + "\n".join(body) + text[found.end():]


def main(argv=None):
    parser = argparse.ArgumentParser(description="add the tank wiring's R and L to the extracted core")
    parser.add_argument("wiring", help="JSON written by layout/kit_rules.py --wiring-json")
    parser.add_argument("extracted", help="extracted netlist of the core")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        record = json.loads(Path(arguments.wiring).read_text())
        if "groups" not in record or "code7_hz" not in record:
            raise WiringError(f"{arguments.wiring} is not a wiring file")
        text = Path(arguments.extracted).read_text()
        wired = wire(text, record)
    except (OSError, ValueError, KeyError, WiringError) as error:
        print(f"add_wiring: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(wired)
    progress(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
