# Varactor well diode above 52 C
"""Writes the altermod lines that apply the kit's own fix to every sg13_hv_svaricap of a netlist.

The kit's sg13_hv_svaricap carries a well-to-substrate diode card (dsubw) with vj = 0.1 V,
so every ngspice transient stops above 52.47 C. The kit closed its record of this failure
by raising vj to 0.3357 V, which the installed models do not have yet. ngspice names a
model card inside a subcircuit after the instance path (xdut.x1.xcv3:dsubw), so the lines
must name every varactor of the netlist being simulated, whatever its instance names.

A testbench finds them at run time from ngspice's own expanded listing:

    shell rm -f varactor_vj.spiceinit
    listing expand > varactor_listing.txt
    shell PYTHONPATH=$ROOT python3 -m oratank.hot_varactor --listing varactor_listing.txt --out varactor_vj.spiceinit
    source varactor_vj.spiceinit

ngspice runs a sourced file as commands in the loaded circuit only when its name holds
.spiceinit; under any other name it loads the file as a new, empty circuit. Source the
file again after every reset. Netlist files can be read instead of a listing.
"""

import argparse
import re
import sys
from pathlib import Path

from oratank.netlist import NetlistError, flatten, read_lines

VARACTOR = "sg13_hv_svaricap"
DIODE_CARD = "dsubw"
JUNCTION_POTENTIAL = 0.3357


def varactor_paths(lines):
    """ngspice paths of every sg13_hv_svaricap instance, expanded from the top level."""
    return [device.path for device in flatten(lines) if device.cell == VARACTOR]


def listing_paths(text):
    """Instance paths of every varactor well-diode card in an ngspice 'listing expand'."""
    cards = re.findall(rf"(?im)^\s*(?:\d+\s*:\s*)?\.model\s+(\S+):{DIODE_CARD}\s", text)
    return sorted(set(cards))


def altermod_lines(paths):
    if not paths:
        raise NetlistError(f"no {VARACTOR} instance under the top level")
    return [f"altermod {path}:{DIODE_CARD} vj={JUNCTION_POTENTIAL}" for path in paths]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlists", nargs="*", help="SPICE files read in order as one netlist")
    parser.add_argument("--listing", help="the output of ngspice's 'listing expand', read instead of netlists")
    parser.add_argument("--out", help="file to write, default standard output")
    options = parser.parse_args(argv)
    if bool(options.listing) == bool(options.netlists):
        parser.error("give either netlists or --listing")
    if options.out and options.listing and ".spiceinit" not in Path(options.out).name:
        parser.error("ngspice sources a command file only when its name holds .spiceinit")
    try:
        if options.listing:
            try:
                paths = listing_paths(Path(options.listing).read_text(errors="replace"))
            except OSError as error:
                raise NetlistError(f"{options.listing}: cannot read ({error})") from None
        else:
            paths = varactor_paths([line for path in options.netlists for line in read_lines(path)])
        lines = altermod_lines(paths)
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
