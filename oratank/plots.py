# Datasheet plots from a signoff run
"""Draws the tuning curves of every corner in a signoff run from its tuning logs."""

import argparse
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^code (\d) vtune ([\d.]+): ([\d.]+) GHz\b")


CORNERS = ("tt", "ss_cold", "ff_hot")
POINTS = 24


def read_tuning(log):
    """{(code, vtune): GHz} from the lines that oratank.measure prints for the tuning bench."""
    table = {}
    for line in Path(log).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            table[(int(match[1]), float(match[2]))] = float(match[3])
    if len(table) != POINTS:
        raise ValueError(f"{log}: {len(table)} of {POINTS} tuning points")
    return table


def read_run(run):
    """Tables of the corners that a run holds, in corner order; a run with none fails."""
    logs = {corner: Path(run) / "spec" / "tuning" / corner / "post.log" for corner in CORNERS}
    tables = {corner: read_tuning(log) for corner, log in logs.items() if log.parent.is_dir()}
    if not tables:
        raise ValueError(f"{run}: no tuning run at {', '.join(CORNERS)}")
    return tables


def short_folder(folder):
    """A run folder from its build/ part on, for captions."""
    parts = Path(folder).resolve().parts
    return "/".join(parts[parts.index("build"):]) if "build" in parts else Path(folder).name


def save_with_caption(figure, caption, out):
    """Write the figure with its caption under the axes, because it is read without the notes."""
    figure.text(0.01, 0.01, textwrap.fill(caption, 150), fontsize=8, va="bottom")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(out, dpi=100)
    plt.close(figure)


def draw(tables, out, caption):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for (corner, table), colour in zip(tables.items(), ("tab:blue", "tab:red", "tab:green")):
        for code in range(8):
            ends = sorted(tune for (band, tune) in table if band == code)
            axes.plot(ends, [table[(code, tune)] for tune in ends], color=colour,
                      label=corner if code == 0 else None)
    axes.axhspan(2.2, 2.8, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning, codes 0 (top) to 7\n{caption}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run folder, such as build/signoff/oratank or build/signoff/oratank.sim.tuning")
    parser.add_argument("--out", default="build/plots/tuning.png")
    parser.add_argument("--caption", required=True, help="the view and the run that made the figures")
    options = parser.parse_args(argv)
    try:
        tables = read_run(options.run)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"drawing {options.out} from {', '.join(tables)}")
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    draw(tables, options.out, options.caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())
