# Wired against unwired rows

import argparse
import csv
import sys
import tomllib
from pathlib import Path


def limits(config):
    """{row: (min, max)} of a configuration and the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    found = {}
    include = data.get("include")
    if include:
        found.update(limits(include))
    for row in data.get("spec", []):
        found[row["name"]] = (row.get("min"), row.get("max"))
    return found


def values(folder, bounds):
    """{(row, corner): (worst value, unit)} from a run's spec/values.csv, or None when the run left none."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        return None
    found = {}
    with path.open(newline="") as stream:
        for line in csv.DictReader(stream):
            found.setdefault((line["row"], line["where"]), []).append((line["value"], line["unit"]))
    return {key: worst(entries, bounds.get(key[0], (None, None))) for key, entries in found.items()}


def worst(entries, bounds):
    """The entry farthest towards the row's bound: a failed reading first, then the highest against a
    maximum, the lowest against a minimum."""
    def number(entry):
        try:
            return float(entry[0])
        except ValueError:
            return None

    if any(number(entry) is None for entry in entries):
        return next(entry for entry in entries if number(entry) is None)
    low, high = bounds
    if high is not None or low is None:
        return max(entries, key=number)
    return min(entries, key=number)


def limit_text(bounds):
    low, high = bounds
    parts = ([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else [])
    return " and ".join(parts) or "none"


def status(value, bounds):
    try:
        number = float(value)
    except (TypeError, ValueError):
        return "not measured"
    low, high = bounds
    return "missed" if (low is not None and number < low) or (high is not None and number > high) else "met"


def main(argv=None):
    parser = argparse.ArgumentParser(description="rows with the tank wiring beside the rows without it")
    parser.add_argument("folder", help="folder of wired.BENCH.CORNER and own.BENCH.CORNER runs")
    parser.add_argument("--config", default="tests/cases/wired.toml")
    parser.add_argument("runs", nargs="+", help="BENCH:CORNER, or BENCH:CORNER:STATE")
    arguments = parser.parse_args(argv)
    bounds = limits(arguments.config)
    folder = Path(arguments.folder)
    failed = False

    print("| Bench | Corner | Row | Limit | Unit | Extracted core | With wiring R and L | Change | Status with wiring |")
    print("|---|---|---|---|---|---|---|---|---|")
    for run in arguments.runs:
        bench, corner = run.split(":")[:2]
        own = values(folder / f"own.{bench}.{corner}", bounds)
        wired = values(folder / f"wired.{bench}.{corner}", bounds)
        if wired is None:
            print(f"| {bench} | {corner} | no rows: the wired run left no values | | | | | | failed |")
            failed = True
            continue
        for (row, where), (value, unit) in sorted(wired.items()):
            if where != corner:
                continue
            before = own.get((row, where), ("", ""))[0] if own else ""
            try:
                change = f"{float(value) - float(before):+.4g}"
            except ValueError:
                change = ""
            verdict = status(value, bounds.get(row, (None, None)))
            failed |= verdict == "not measured"
            print(f"| {bench} | {corner} | {row} | {limit_text(bounds.get(row, (None, None)))} | {unit} | "
                  f"{before or 'not run'} | {value} | {change} | {verdict} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
