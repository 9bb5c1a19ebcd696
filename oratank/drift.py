# Frequency drift table of a core run
"""Tabulates the core testbench's frequency at a fixed code and vtune over temperature
and supply, from the values.csv of a run with --at code=... --at temp=... --at vdd=..."""

import argparse
import csv
import re
import sys
from pathlib import Path

ROW = "core_function"
WHERE = re.compile(r"^(?P<corner>\S+)\s+(?P<settings>.*)$")


class DriftError(ValueError):
    """A run that does not hold the whole grid."""


def read_points(path):
    """{(corner, code): {(temp, vdd): frequency in GHz}} from the core rows of a values.csv."""
    points = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        if row.get("row") != ROW:
            continue
        match = WHERE.match(row["where"])
        if not match:
            raise DriftError(f"{path}: unreadable place '{row['where']}'")
        settings = dict(item.split("=", 1) for item in match["settings"].split())
        missing = {"code", "temp", "vdd"} - set(settings)
        if missing:
            raise DriftError(f"{path}: '{row['where']}' sets no {', '.join(sorted(missing))}; "
                             "run the core testbench with --at code, temp and vdd")
        try:
            frequency = float(row["value"])
        except ValueError as error:
            raise DriftError(f"{path}: no frequency at '{row['where']}'") from error
        key = (match["corner"], int(float(settings["code"])))
        points.setdefault(key, {})[(float(settings["temp"]), float(settings["vdd"]))] = frequency
    if not points:
        raise DriftError(f"{path}: no {ROW} values")
    return points


def drift(grid):
    """Worst drift in MHz over temperature at either supply, over supply at either
    temperature, and over the whole grid."""
    temps = sorted({temp for temp, _ in grid})
    supplies = sorted({vdd for _, vdd in grid})
    if len(temps) < 2 or len(supplies) < 2 or len(grid) != len(temps) * len(supplies):
        raise DriftError(f"incomplete grid: {sorted(grid)}")
    over_temp = max(abs(grid[(temps[-1], vdd)] - grid[(temps[0], vdd)]) for vdd in supplies)
    over_supply = max(abs(grid[(temp, supplies[-1])] - grid[(temp, supplies[0])]) for temp in temps)
    span = max(grid.values()) - min(grid.values())
    return over_temp * 1e3, over_supply * 1e3, span * 1e3


def table(points):
    lines = ["| Corner | Code | f range (GHz) | Over temperature (MHz) | Over supply (MHz) | Whole span (MHz) |",
             "|---|---|---|---|---|---|"]
    for (corner, code), grid in sorted(points.items()):
        over_temp, over_supply, span = drift(grid)
        lines.append(f"| {corner} | {code} | {min(grid.values()):.4f} to {max(grid.values()):.4f} "
                     f"| {over_temp:.1f} | {over_supply:.1f} | {span:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the core run")
    arguments = parser.parse_args(argv)
    print(f"drift: reading {arguments.values}", file=sys.stderr)
    try:
        if not Path(arguments.values).is_file():
            raise DriftError(f"{arguments.values}: missing")
        print(table(read_points(arguments.values)))
    except DriftError as error:
        print(f"drift: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
