# Current-injection sizing sweep
"""Sweeps the pair's width at constant gm and records KI at 2.5 GHz."""

import argparse
import io
import math
import os
import re
import sys
import tempfile
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from oratank.pn_bench import SETTLE_S, Bench, BenchError
from oratank.sideband import modulation, sidebands
from oratank.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
SCALES = (0.7, 0.85, 1.0, 1.4, 2.0)
NOMINAL_IREF_UA = 50.0
IREF_RANGE_UA = (10.0, 200.0)
ITERATIONS = 8
GM_TOLERANCE = 0.005
FINGER_UM = {"nmos": 6.0, "pmos": 7.0}
PAIR = "n.xdut.xcore.xpair"
GM_NAMES = (f"@{PAIR}.xmn1.nsg13_lv_nmos[gm]", f"@{PAIR}.xmp1.nsg13_lv_pmos[gm]")
CURRENT_NAMES = (f"@{PAIR}.xmn1.nsg13_lv_nmos[ids]", f"@{PAIR}.xmn2.nsg13_lv_nmos[ids]")
LENGTH = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(u|n|m|p)?$")
PREFIXES = {None: 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


CORNERS = {
    "tt": Corner("tt", 1.2, 27),
    "ss_cold": Corner("ss", 1.14, 0, "wcs", "wcs", "wcs"),
    "ff_hot": Corner("ff", 1.26, 100, "bcs", "bcs", "bcs"),
}


class OutOfRange(ValueError):
    """A target that the function does not reach inside the bracket."""

    def __init__(self, message, nearest):
        super().__init__(message)
        self.nearest = nearest


# kit models and start-up file

def header(corner, root=ROOT, pdk_root=None):
    folder = f"{pdk_root or os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", f"res_{corner.res}"),
                ("CAP", f"cap_{corner.cap}"), ("HBT", f"hbt_{corner.hbt}"), ("DIO", f"dio_{diode}")]
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections]
    lines += [".option seed=1 reltol=1e-4 method=gear", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
              f".include {Path(root) / 'models' / 'coil.lib'}"]
    return "\n".join(lines) + "\n"


def spice_init(pdk_root=None):
    models = sorted(Path(pdk_root or os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise BenchError("no OSDI models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in models]) + "\n"


# cell netlists

def restore(text):
    """An xschem netlist with its top .subckt lines uncommented and no .end."""
    text = re.sub(r"(?m)^\*\*\.subckt\b", ".subckt", text)
    text = re.sub(r"(?m)^\*\*\.ends\b", ".ends", text)
    return "\n".join(line for line in text.splitlines() if line.strip().lower() != ".end") + "\n"


def cell_netlist(folder):
    """The schematic core with its blocks, and the buffer."""
    paths = [Path(folder) / name for name in ("vco_core.spice", "vco_buffer.spice")]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise BenchError(f"no cell netlist {', '.join(missing)}; run make netlists")
    return "".join(restore(path.read_text()) for path in paths)


def parse_length(text):
    match = LENGTH.match(text)
    if not match:
        raise ValueError(f"cannot read the length {text!r}")
    return float(match[1]) * PREFIXES[match[2] and match[2].lower()]


def _pair_span(text):
    match = re.search(r"(?ims)^\.subckt\s+vco_pair\b.*?$(.*?)^\.ends\b", text)
    if not match:
        raise ValueError("vco_pair is not in the netlist")
    return match.span(1)


def _device(line):
    """(kind, width in m, fingers) of a pair transistor card, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x"):
        return None
    kind = re.fullmatch(r"(?i)sg13_lv_(nmos|pmos)", words[5])
    if not kind:
        return None
    values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    if "w" not in values or "ng" not in values:
        raise ValueError(f"pair device without w or ng: {line.strip()}")
    return kind[1].lower(), parse_length(values["w"]), int(values["ng"])


def pair_widths(text):
    """Total width in um of the NMOS and of the PMOS of one side of vco_pair."""
    start, end = _pair_span(text)
    found = {}
    for line in text[start:end].splitlines():
        device = _device(line)
        if device:
            kind, width, _ = device
            if found.setdefault(kind, width) != width:
                raise ValueError(f"the {kind} devices of vco_pair differ in width")
    if set(found) != {"nmos", "pmos"}:
        raise ValueError("vco_pair needs both NMOS and PMOS devices")
    return found["nmos"] * 1e6, found["pmos"] * 1e6


def scale_pair(text, scale):
    """The netlist with every vco_pair transistor scaled in width, fingers kept near their nominal width."""
    if not scale > 0:
        raise ValueError(f"width scale must be positive, got {scale}")
    start, end = _pair_span(text)
    lines = []
    for line in text[start:end].split("\n"):
        device = _device(line)
        if device:
            kind, width, _ = device
            width_um = round(width * 1e6 * scale, 3)
            fingers = max(1, round(width_um / FINGER_UM[kind]))
            line = re.sub(r"(?i)(?<=\s)w=\S+", f"w={width_um:g}u", line)
            line = re.sub(r"(?i)(?<=\s)ng=\S+", f"ng={fingers}", line)
        lines.append(line)
    return text[:start] + "\n".join(lines) + text[end:]


# constant-gm search

def match(function, target, low, high, iterations=ITERATIONS, tolerance=GM_TOLERANCE):
    """Bisection in log(x) for function(x) = target, function rising with x.

    Returns (x, value) of the evaluated point nearest the target. Both ends are
    evaluated first, and a target outside them raises OutOfRange."""
    if not 0 < low < high:
        raise ValueError(f"bracket must be 0 < low < high, got {low}, {high}")
    value_low, value_high = function(low), function(high)
    if value_high <= value_low:
        raise ValueError(f"the function does not rise from {low:g} to {high:g}")
    if not value_low <= target <= value_high:
        nearest = (low, value_low) if target < value_low else (high, value_high)
        raise OutOfRange(f"target {target:.6g} is outside {value_low:.6g} to {value_high:.6g}", nearest)
    points = [(low, value_low), (high, value_high)]
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        value = function(middle)
        points.append((middle, value))
        if abs(value / target - 1) <= tolerance:
            break
        if value < target:
            low = middle
        else:
            high = middle
    return min(points, key=lambda point: abs(point[1] - target))


# bench with the reference current as a parameter

class SizingBench(Bench):
    def __init__(self, root, folder, header_path, netlist, corner, iref_ua, stop):
        self.iref_ua, self.stop = iref_ua, stop
        super().__init__(root, folder, header_path, netlist, corner.vdd, corner.temp, view="schematic")

    def run(self, name, body, control):
        if self.stop.is_set():
            raise BenchError("stopped because another point failed")
        return super().run(name, body, control)

    def circuit(self, code, tune, extra=""):
        return super().circuit(code, tune, f".param iref_ua={self.iref_ua:.6g}\n{extra}")

    def operating_point(self, iref_ua):
        """Quiescent gm of the N and P pair devices and the tail current at one reference current."""
        self.iref_ua = iref_ua
        names = (*GM_NAMES, *CURRENT_NAMES)
        text = self.run(f"op_{iref_ua:.4f}", self.circuit(4, 0.55), f"op\nprint {' '.join(names)}")
        values = {key.lower(): float(value) for key, value in re.findall(r"(?m)^(\S+) = ([-+\d.eE]+)\s*$", text)}
        missing = [name for name in names if name.lower() not in values]
        if missing:
            raise BenchError(f"{', '.join(missing)} not printed; see {self.folder}")
        gm_n, gm_p, current_1, current_2 = (values[name.lower()] for name in names)
        return {"gm_n": gm_n, "gm_p": gm_p, "gm": gm_n + gm_p, "tail": current_1 + current_2}

    def injection(self, code, tune, fm):
        found = super().injection(code, tune, fm)
        t, difference = read_wrdata(self.folder / "inject.txt", columns=10)[:2]
        keep = t >= SETTLE_S
        _, found["am"] = modulation(sidebands(t[keep], difference[keep], fm))
        return found


# one point of the sweep

def measure_point(scale, target, settings):
    folder = settings["work"] / f"scale_{scale:.2f}"
    folder.mkdir(parents=True, exist_ok=True)
    text = scale_pair(settings["cells"], scale)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    width_n, width_p = pair_widths(text)
    bench = SizingBench(ROOT, folder, settings["header"], netlist, settings["corner"], NOMINAL_IREF_UA,
                        settings["stop"])
    row = {"scale": scale, "wn": width_n, "wp": width_p}

    # set the reference current for the nominal gm
    print(f"matching gm {target * 1e3:.2f} mS with {width_n:g}/{width_p:g} um", flush=True)
    points = {}

    def gm(iref_ua):
        points[iref_ua] = bench.operating_point(iref_ua)
        print(f"iref {iref_ua:7.2f} uA: gm {points[iref_ua]['gm'] * 1e3:.2f} mS, "
              f"tail {points[iref_ua]['tail'] * 1e3:.3f} mA", flush=True)
        return points[iref_ua]["gm"]

    try:
        iref, _ = match(gm, target, *IREF_RANGE_UA)
    except OutOfRange as error:
        iref, _ = error.nearest
        print(f"gm not reachable: {error}", flush=True)
        return {**row, "iref": iref, **points[iref], "reached": False}
    row.update(iref=iref, reached=True, **points[iref])

    # tune to 2.5 GHz and inject into top
    bench.iref_ua = iref
    code, tune, _ = bench.tune()
    print(f"injecting {settings['fm'] / 1e6:g} MHz at code {code}, vtune {tune:.4f} V", flush=True)
    injected = bench.injection(code, tune, settings["fm"])
    row.update(code=code, vtune=tune, f0=injected["f0"], swing=injected["swing"], ki=injected["ki"],
               am=injected["am"], top=injected["top"], runs=bench.runs)
    print(f"KI {row['ki'] * 1e-9:.2f} MHz/mA, swing {row['swing']:.3f} V, AM index {row['am']:.4f}", flush=True)
    return row


# output

COLUMNS = [
    ("Scale", "{scale:.2f}"), ("Wn (um)", "{wn:g}"), ("Wp (um)", "{wp:g}"), ("iref (uA)", "{iref:.2f}"),
    ("Tail (mA)", "{tail_ma:.3f}"), ("gm (mS)", "{gm_ms:.2f}"), ("Code", "{code}"), ("vtune (V)", "{vtune:.3f}"),
    ("f0 (GHz)", "{f0_ghz:.4f}"), ("Swing (V)", "{swing:.3f}"), ("V(top) (V)", "{top:.3f}"),
    ("KI (MHz/mA)", "{ki_mhz:.2f}"), ("AM index", "{am:.4f}"),
]


def table(rows):
    """Markdown table of the sweep; a point whose gm was not reached shows its quiescent figures only."""
    lines = ["| " + " | ".join(name for name, _ in COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for row in rows:
        values = {**row, "tail_ma": row["tail"] * 1e3, "gm_ms": row["gm"] * 1e3}
        if row["reached"]:
            values.update(f0_ghz=row["f0"] / 1e9, ki_mhz=row["ki"] * 1e-9)
            cells = [form.format(**values) for _, form in COLUMNS]
        else:
            cells = [form.format(**values) for _, form in COLUMNS[:6]] + ["not reached"] + ["-"] * (len(COLUMNS) - 7)
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    measured = [row for row in rows if row["reached"]]
    figure, axes = pyplot.subplots(figsize=(4.8, 3.2), dpi=100)
    axes.plot([row["wn"] + row["wp"] for row in measured], [row["ki"] * 1e-9 for row in measured], "o-", color="C0")
    for row in measured:
        axes.annotate(f"{row['scale']:g}", (row["wn"] + row["wp"], row["ki"] * 1e-9), textcoords="offset points",
                      xytext=(4, 4), fontsize=7)
    axes.set_xlabel("N plus P pair width (um)")
    axes.set_ylabel("KI (MHz/mA)")
    axes.set_title("KI at constant gm, 2.5 GHz", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def document(rows, corner_name, target, fm):
    measured = [row for row in rows if row["reached"]]
    best = min(measured, key=lambda row: row["ki"])
    nominal = next((row for row in measured if row["scale"] == 1), None)
    lost = [row for row in rows if not row["reached"]]
    budget_um = sum(pair_widths_budget())
    text = ["# Current-injection sizing", "",
            "The cross-coupled pair is sized by current injection. Its width is scaled at constant small-signal "
            "gm, and at each width the VCO is tuned to 2.5 GHz and a small tone is injected into the tail node "
            "`top`. The frequency-modulation part of the sidebands gives KI, the sensitivity of the frequency to "
            "the tail current, which turns the tail's flicker current into phase noise. The method comes from "
            "*Design of the CMOS Voltage-Controlled Oscillator*, section 4.5.2, which moves the pair's current "
            "and width at constant gm to the lowest sideband.", "",
            "## Sweep", "",
            "Both pair devices of `cells/vco_pair.sch` are scaled in width by the same factor, with fingers kept "
            "near 6 um (N) and 7 um (P). At every width the bench's reference current is set by bisection until "
            f"the quiescent gm_n + gm_p of one side equals its value at full width and {NOMINAL_IREF_UA:g} uA "
            f"({target * 1e3:.2f} mS). The VCO is then tuned to 2.5 GHz as the phase-noise bench does, and a "
            f"{fm / 1e6:g} MHz tone is injected into `top` through 100 pF and 1 kOhm. Tail is the quiescent "
            "current of the NMOS pair. Swing is the differential carrier amplitude (peak) and V(top) the "
            "average of the tail node in oscillation.", "",
            f"The table comes from `python3 -m oratank.sizing --corner {corner_name} --out doc` (which `make sweep` "
            f"runs) on the schematic netlists in `build/cells`, at corner {corner_name}. Every figure is from the "
            "schematic.", "",
            "## Results", "", table(rows),
            "![KI against pair width at constant gm](sizing_ki.png)", ""]
    if lost:
        scales = ", ".join(f"{row['scale']:g}" for row in lost)
        text += [f"At width scale {scales} no reference current up to {IREF_RANGE_UA[1]:g} uA reaches the "
                 "nominal gm, because the tail leaves saturation at the quiescent point and the pair's current "
                 "stops rising. The row shows the quiescent point at that limit, and has no KI.", ""]

    # reading of the minimum
    text += ["## Reading", ""]
    edge = best is measured[0] or best is measured[-1]
    reading = (f"KI is lowest at width scale {best['scale']:g} ({best['wn']:g} um N, {best['wp']:g} um P), "
               f"{best['ki'] * 1e-9:.2f} MHz/mA")
    if nominal is not None and nominal is not best:
        reading += (f", {100 * (1 - best['ki'] / nominal['ki']):.0f} % below the {nominal['ki'] * 1e-9:.2f} MHz/mA "
                    "at full width")
    reading += "."
    if edge:
        reading += " The minimum lies at an end of the measured range, so KI may fall further beyond it."
    spread = max(row["ki"] for row in measured) / best["ki"] - 1
    reading += f" Across the measured widths KI moves by {100 * spread:.0f} %."
    if best["wn"] + best["wp"] > 1.02 * budget_um:
        reading += (f" That width exceeds the pair's share of the tank capacitance (about {budget_um:g} um of N "
                    "plus P), so it would cost band coverage.")
    if nominal is not None and best["top"] > nominal["top"]:
        reading += (f" V(top) in oscillation is {best['top']:.3f} V there against {nominal['top']:.3f} V at full "
                    f"width, so the tail loses {1e3 * (best['top'] - nominal['top']):.0f} mV of headroom at this "
                    "corner, and the slow corner bounds how far the pair can be narrowed.")
    ratios = [row["am"] / row["ki"] for row in measured]
    if len(measured) > 1 and max(ratios) / min(ratios) < 1.25:
        reading += (f" The AM index per unit of KI stays within {100 * (max(ratios) / min(ratios) - 1):.0f} % "
                    "across the sweep, which suggests that KI comes from the swing's response to the tail "
                    "current (an amplitude-dependent tank capacitance) rather than from the current itself.")
    if nominal is not None and (nominal is best or nominal["ki"] / best["ki"] - 1 < 0.15):
        reading += (" KI depends only weakly on the pair's width at constant gm, so the pair keeps its nominal "
                    "size and KI has to be lowered elsewhere in the tank.")
    text += [reading, ""]
    return "\n".join(text)


def pair_widths_budget():
    """N and P width (um) of the pair's capacitance share: 1.0 pF at about 1.5 fF/um, split as at full width."""
    return 192.0 * 650 / 640, 448.0 * 650 / 640


class Labelled(io.TextIOBase):
    """Standard output that starts each line with the label of the thread that wrote it."""

    def __init__(self, stream):
        self.stream, self.local, self.lock = stream, threading.local(), threading.Lock()

    def label(self, text):
        self.local.label = text

    def write(self, text):
        buffered = getattr(self.local, "buffer", "") + text
        *lines, self.local.buffer = buffered.split("\n")
        label = getattr(self.local, "label", "")
        with self.lock:
            for line in lines:
                self.stream.write(f"{label}{line}\n")
            self.stream.flush()
        return len(text)

    def flush(self):
        self.stream.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.strip())
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for sizing.md and sizing_ki.png")
    parser.add_argument("--work", type=Path, help="run folder (default: a new folder under the system's temp)")
    parser.add_argument("--fm", type=float, default=20e6, help="injected tone, Hz")
    parser.add_argument("--scales", type=float, nargs="+", default=list(SCALES))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="points run at once")
    options = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 2
    corner = CORNERS[options.corner]
    work = options.work or Path(tempfile.mkdtemp(prefix="oratank_sizing_"))

    # write the corner header, start-up file and cell netlist
    try:
        work.mkdir(parents=True, exist_ok=True)
        (work / "header.spice").write_text(header(corner))
        (work / ".spiceinit").write_text(spice_init())
        cells = cell_netlist(ROOT / "build" / "cells")
        pair_widths(cells)
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    os.environ["SPICE_USERINIT_DIR"] = str(work.resolve())
    print(f"sizing sweep at {options.corner} in {work}", flush=True)
    stop = threading.Event()
    settings = {"work": work.resolve(), "header": work.resolve() / "header.spice", "cells": cells,
                "corner": corner, "fm": options.fm, "stop": stop}

    # read the nominal gm
    try:
        nominal = SizingBench(ROOT, work, settings["header"], _write(work / "cells.spice", cells), corner,
                              NOMINAL_IREF_UA, stop).operating_point(NOMINAL_IREF_UA)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    target = nominal["gm"]
    print(f"nominal gm {target * 1e3:.3f} mS at {NOMINAL_IREF_UA:g} uA, tail {nominal['tail'] * 1e3:.3f} mA",
          flush=True)

    # run the points two at a time
    output = Labelled(sys.stdout)
    sys.stdout = output

    def task(scale):
        output.label(f"[{scale:g}] ")
        try:
            return measure_point(scale, target, settings)
        except BaseException:
            stop.set()
            raise

    try:
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            futures = [pool.submit(task, scale) for scale in options.scales]
            done, _ = wait(futures, return_when=FIRST_EXCEPTION)
            failed = [future for future in futures if future.done() and future.exception()]
            if failed:
                stop.set()
            wait(futures)
            if failed:
                raise failed[0].exception()
            rows = sorted((future.result() for future in futures), key=lambda row: row["scale"])
    except (BenchError, WaveformError, ValueError) as error:
        sys.stdout = output.stream
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout = output.stream

    # write the table, figure and document
    if not any(row["reached"] for row in rows):
        print("error: no width reached the nominal gm", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)
    plot(rows, options.out / "sizing_ki.png")
    (options.out / "sizing.md").write_text(document(rows, options.corner, target, options.fm))
    print(table(rows), flush=True)
    print(f"wrote {options.out / 'sizing.md'} and {options.out / 'sizing_ki.png'}", flush=True)
    lost = [f"{row['scale']:g}" for row in rows if not row["reached"]]
    if lost:
        print(f"error: no KI at width scale {', '.join(lost)}: the nominal gm is out of reach", file=sys.stderr)
        return 1
    return 0


def _write(path, text):
    path.write_text(text)
    return path


if __name__ == "__main__":
    sys.exit(main())
