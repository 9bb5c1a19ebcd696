# Varactor well diode above 52 C
"""Writes the altermod lines that apply the kit's own fix to every sg13_hv_svaricap of a netlist.

The kit's sg13_hv_svaricap carries a well-to-substrate diode card (dsubw) with vj = 0.1 V,
so every ngspice transient stops above 52.47 C. The kit closed its record of this failure
by raising vj to 0.3357 V, which the installed models do not have yet. ngspice names a
model card inside a subcircuit after the instance path (xdut.x1.xcv3:dsubw), so the lines
must name every varactor of the netlist being simulated, whatever its instance names.
"""

import argparse
import sys
from pathlib import Path

from oratank.netlist import NetlistError, flatten, read_lines

VARACTOR = "sg13_hv_svaricap"
DIODE_CARD = "dsubw"
JUNCTION_POTENTIAL = 0.3357


def varactor_paths(lines):
    """ngspice paths of every sg13_hv_svaricap instance, expanded from the top level."""
    return [device.path for device in flatten(lines) if device.cell == VARACTOR]


def altermod_lines(paths):
    if not paths:
        raise NetlistError(f"no {VARACTOR} instance under the top level")
    return [f"altermod {path}:{DIODE_CARD} vj={JUNCTION_POTENTIAL}" for path in paths]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlists", nargs="+", help="SPICE files read in order as one netlist")
    parser.add_argument("--out", help="file to write, default standard output")
    options = parser.parse_args(argv)
    try:
        lines = altermod_lines(varactor_paths([line for path in options.netlists for line in read_lines(path)]))
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = "\n".join(["* Kit fix of the varactor well diode, written by oratank/hot_varactor.py",
                      f"* {len(lines)} varactors"] + lines) + "\n"
    if options.out:
        Path(options.out).write_text(text)
        print(f"{len(lines)} varactors written to {options.out}", file=sys.stderr)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
