# SPICE netlist reader
"""Flattens a SPICE netlist into leaf devices with their full ngspice paths and nets.

Benches find the core's devices here, in the netlist that is simulated, so that a
schematic core and a flat extracted core with renumbered devices read alike."""

import re
from dataclasses import dataclass
from pathlib import Path

PRIMITIVES = "rclvidebgefhkmqjdsw"


class NetlistError(ValueError):
    """A netlist that cannot be read."""


@dataclass(frozen=True)
class Device:
    path: str        # ngspice instance path, as x1.x2.r3
    cell: str        # kit subcircuit or model name, or the element letter of a primitive
    nets: tuple      # terminal nets, resolved to the top level


def read_lines(path, seen=None):
    """Logical lines of a SPICE file and its .include files, continuations joined, lower case."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read ({error})") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
            continue
        lines.append(line.strip())

    # follow includes, but not the kit's .lib sections
    # The case of an included path is kept, since file names are case-sensitive.
    joined = []
    for line in lines:
        match = re.match(r"(?i)\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", line)
        if match:
            joined += read_lines(path.parent / match[1], seen)
        else:
            joined.append(line.lower())
    return joined


def parse(lines):
    """Top-level element lines, and each subcircuit's ports and element lines.

    A later definition of a subcircuit replaces an earlier one. Reading stops at .control."""
    top, subcircuits, current = [], {}, None
    for line in lines:
        words = line.replace("(", " ").replace(")", " ").split()
        if not words:
            continue
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word and word not in ("params:",)]
            current = subcircuits[words[1]] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif words[0] in (".control", ".end"):
            break
        elif words[0][0] in PRIMITIVES or words[0][0] == "x":
            (top if current is None else current[1]).append(words)
    if current is not None:
        raise NetlistError("a .subckt has no .ends")
    return top, subcircuits


def _terminals(words):
    """Nets and the cell name of one element line."""
    names = [word for word in words[1:] if "=" not in word]
    letter = words[0][0]
    if letter == "x":
        if not names:
            raise NetlistError(f"{words[0]}: no subcircuit name")
        return names[:-1], names[-1]
    count = {"m": 4, "q": 3, "j": 3, "e": 4, "g": 4}.get(letter, 2)
    if letter == "d" or letter in "rclvi":
        count = 2
    if len(names) < count:
        raise NetlistError(f"{words[0]}: too few nodes")
    return names[:count], names[count] if letter in "mqjd" and len(names) > count else letter


def flatten(lines, stop=()):
    """Leaf devices under the top level: primitives, and calls of subcircuits that the
    netlist does not define (the kit's devices). Subcircuits named in stop stay leaves too."""
    top, subcircuits = parse(lines)
    devices = []

    def expand(elements, prefix, nets, depth):
        if depth > 50:
            raise NetlistError("subcircuits nest more than 50 deep")
        for words in elements:
            terminals, cell = _terminals(words)
            resolved = tuple(nets.get(net, prefix + net) if net not in ("0", "gnd") else "0" for net in terminals)
            path = prefix + words[0]
            if words[0][0] == "x" and cell in subcircuits and cell not in stop:
                ports, body = subcircuits[cell]
                if len(ports) != len(resolved):
                    raise NetlistError(f"{path}: {len(resolved)} nodes for the {len(ports)} ports of {cell}")
                expand(body, path + ".", dict(zip(ports, resolved)), depth + 1)
            else:
                devices.append(Device(path, cell, resolved))

    expand(top, "", {}, 0)
    return devices


def definitions(lines, name):
    """How many times lines define the subcircuit name."""
    return sum(1 for line in lines if line.split()[:2] == [".subckt", name])


def calls(lines, name):
    """The cells that the subcircuit name instantiates directly."""
    _, subcircuits = parse(lines)
    if name not in subcircuits:
        raise NetlistError(f"no subcircuit {name}")
    return {_terminals(words)[1] for words in subcircuits[name][1] if words[0][0] == "x"}


def nets_named(devices, name):
    """The nets whose own name, after the last dot, is name, at any depth."""
    return sorted({net for device in devices for net in device.nets if net.rsplit(".", 1)[-1] == name})


def reached(devices, start, barriers, passive=()):
    """The devices connected to the net start through any nets but the barriers.

    Devices of the cells in passive are reached but not passed through, so that a
    coupling capacitor does not join two circuits."""
    barriers = set(barriers)
    by_net = {}
    for device in devices:
        for net in set(device.nets):
            by_net.setdefault(net, []).append(device)
    found, nets, queue = {}, {start}, [start]
    while queue:
        for device in by_net.get(queue.pop(), []):
            if device.path in found:
                continue
            found[device.path] = device
            if device.cell in passive:
                continue
            for net in device.nets:
                if net not in nets and net not in barriers:
                    nets.add(net)
                    queue.append(net)
    return list(found.values())


def owner(name, paths):
    """The longest of paths that name starts with, followed by its end, a dot or an underscore."""
    best = None
    for path in paths:
        if name.startswith(path) and (len(name) == len(path) or name[len(path)] in "._"):
            if best is None or len(path) > len(best):
                best = path
    return best
