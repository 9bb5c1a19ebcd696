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
STATES = {"code7": ("varactor", "band", "pair_drain", "pair_gate"), "code0": ("varactor", "pair_drain", "pair_gate")}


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
    """Per tank net: the common R, per class its own R and capacitance, and the strap inductance."""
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

        # Weight each group's loop by its share of the capacitance. Groups along one strap share
        # its inductance, and this bounds their sum from above. Code 7 has every group on; at
        # code 0 the band units hang behind their off switches and carry almost nothing.
        strap_henry = {state: weighted_henry([group for group in own if group["kind"] in kinds])
                       for state, kinds in STATES.items()}
        classes = {}
        for group in own:
            entry = classes.setdefault(group["class"], {"weighted_ohm": 0.0, "capacitance": 0.0})
            square = group["capacitance_f"] ** 2
            entry["weighted_ohm"] += (group["r_alone_ohm"] - common_ohm) * square
            entry["capacitance"] += group["capacitance_f"]
        for entry in classes.values():
            entry["ohm"] = entry["weighted_ohm"] / entry["capacitance"] ** 2
        result[label] = {"common_ohm": common_ohm, "strap_henry": strap_henry, "classes": classes}
    return result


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
    strap_henry = {}
    for label, entry in plan.items():
        added.append(resistor(f"wire_{label}", label, f"{label}_bank", entry["common_ohm"]))
        strap_henry[label] = entry["strap_henry"]
        progress(f"{label}: {entry['common_ohm']:.3g} ohm ahead of every group; strap in the coil's pin "
                 + ", ".join(f"{henry * 1e12:.1f} pH at {state}" for state, henry in entry["strap_henry"].items()))
        for name, part in sorted(entry["classes"].items()):
            added.append(resistor(f"wire_{name}", f"{label}_bank", f"{label}_{name}", part["ohm"]))
            progress(f"{label}: {used[name]} {name} terminals behind {part['ohm']:.3g} ohm "
                     f"({part['capacitance'] * 1e15:.0f} fF estimated)")
    for index, number in enumerate(positions):
        name, nodes, model, parameters = elements[index]
        body[number] = " ".join([name, *nodes, model, *parameters])
    body[-1:-1] = ["* Tank wiring resistance estimated from the drawn shapes"] + added
    return text[:found.start()] + "\n".join(body) + text[found.end():], strap_henry


def resistor(name, first, second, ohm):
    return f"R{name} {first} {second} {max(ohm, SMALLEST_OHM):.6g}"


def weighted_henry(groups):
    if not groups:
        raise WiringError("no group of tank capacitance for the strap inductance")
    return sum(group["inductance_h"] * group["capacitance_f"] for group in groups) / sum(
        group["capacitance_f"] for group in groups)


def wired_coil(text, strap_henry, name="coil"):
    """The coil's model renamed, behind the tank straps' inductance on each pin."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+(\S+)\s+(\S+)\s+(\S+).*?^\.ends\b[^\n]*", text)
    if not found:
        raise WiringError(f"no subcircuit {name} with three pins in the coil model")
    bare = re.sub(rf"(?i)^\.subckt\s+{name}\b", f".subckt {name}_bare", found.group(0))
    bare = re.sub(r"(?im)^\.ends\b.*\Z", f".ends {name}_bare", bare)
    return "\n".join([
        bare,
        "",
        f".subckt {name} a b vss",
        f"Lstrap_p a a_bare {strap_henry['tank_p']:.6g}",
        f"Lstrap_n b b_bare {strap_henry['tank_n']:.6g}",
        f"xbare a_bare b_bare vss {name}_bare",
        f".ends {name}",
        ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="add the tank wiring's R and L to the extracted core and the coil")
    parser.add_argument("wiring", help="JSON written by layout/kit_rules.py --wiring-json")
    parser.add_argument("extracted", help="extracted netlist of the core")
    parser.add_argument("--coil", default="models/coil.lib", help="lumped coil model (default: models/coil.lib)")
    parser.add_argument("--out", required=True, help="folder for the wired vco_core.spice and coil_STATE.lib")
    arguments = parser.parse_args(argv)
    try:
        record = json.loads(Path(arguments.wiring).read_text())
        if "groups" not in record or "code7_hz" not in record:
            raise WiringError(f"{arguments.wiring} is not a wiring file")
        core, strap_henry = wire(Path(arguments.extracted).read_text(), record)
        coil = Path(arguments.coil).read_text()
        coils = {state: wired_coil(coil, {label: henry[state] for label, henry in strap_henry.items()}) for state in STATES}
    except (OSError, ValueError, KeyError, WiringError) as error:
        print(f"add_wiring: error: {error}", file=sys.stderr)
        return 1

    # Write both with a header that names their sources
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    header = (f"* Generated by layout/add_wiring.py from {arguments.extracted}, {arguments.coil} and {arguments.wiring}.\n"
              "* Do not edit: make wired writes it again.\n")
    (folder / "vco_core.spice").write_text(header + core)
    for state, text in coils.items():
        (folder / f"coil_{state}.lib").write_text(
            header + f"* The coil with the tank straps' estimated inductance on its pins, groups on at {state}\n" + text)
    progress(f"wrote vco_core.spice and " + ", ".join(f"coil_{state}.lib" for state in coils) + f" in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
