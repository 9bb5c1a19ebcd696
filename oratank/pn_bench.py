# Phase-noise estimate bench
"""Tunes the VCO to 2.5 GHz in every band that reaches it, then estimates its phase noise at 1 MHz and its 1/f3 corner."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from oratank import phase_noise
from oratank.hot_varactor import altermod_lines, varactor_paths
from oratank.measure import TUNE_HIGH, TUNE_LOW
from oratank.netlist import NetlistError, calls, definitions, flatten, nets_named, owner, read_lines, reached
from oratank.sideband import carrier_frequency, ki_from_beta, modulation, sidebands, tones
from oratank.waveform import WaveformError, read_table, read_wrdata

TARGET_HZ = 2.5e9
TOLERANCE_HZ = 5e6
TUNE_RANGE = (float(TUNE_LOW), float(TUNE_HIGH))
CODES = range(8)
INJECTION_V = 0.1
INJECTION_FULL_HZ = 20e6
INJECTION_R = 1e3
INJECTION_C = 100e-12
STATIC_CURRENT_A = 75e-6
STATIC_STEP_S = 2e-12
SETTLE_S = 6e-9
TUNE_STOP_S = 16e-9
CORNER_SPAN_HZ = 100e6
GATE_LIMIT_MV = 1.0

# first start point, before any transient has measured one: V(top) and the tank's common mode
FIRST_START = (0.9, 0.46)

CORE = "vco_core"
IP = "oratank"
BLOCKS = ("vco_pair", "vco_tail", "vco_varactor", "vco_band_bank")
VIEWS = ("extracted", "schematic")
TANK = ("xdut.tank_p", "xdut.tank_n")
PAIR_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MOS = re.compile(r"sg13_(lv|hv)_[np]mos$")
CAPACITORS = ("c", "cap_cmim", "cap_rfcmim", "cparasitic")
TAIL_SCHEMATIC = Path("build/cells/vco_tail.spice")

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|cannot compute|undefined parameter"
                    r"|unrecognized parameter", re.IGNORECASE | re.MULTILINE)



# KLU, which the configuration may select for the transients, breaks .noise, so every
# deck with a .noise analysis returns to the default solver.
SPARSE = ".option sparse\n"

class BenchError(RuntimeError):
    """A run that gives no figure."""


@dataclass
class Core:
    """The core's devices and probed nets, found in the netlist being simulated."""
    path: str
    devices: list
    inside: list
    pair: list
    tail: list
    top: str
    tail_drain: str
    bias_filtered: str


def find_core(lines):
    """Split the deck's core into the pair and the tail group, and name its probed nets.

    The pair is the MOS devices with the gate on one tank net and the drain on the
    other. The tail group is every other device reached from top through nets that
    are neither tank nets, supplies nor the IP's pins. Capacitors are reached but not
    crossed, so that extracted coupling capacitance does not join the band bank to
    the tail."""
    instances = [device for device in flatten(lines, stop=(CORE,)) if device.cell == CORE]
    duts = [device for device in flatten(lines, stop=(IP,)) if device.cell == IP]
    if len(instances) != 1 or len(duts) != 1:
        raise BenchError(f"the deck holds {len(instances)} {CORE} and {len(duts)} {IP} instances, not one each")
    path = instances[0].path
    devices = flatten(lines)
    inside = [device for device in devices if device.path.startswith(path + ".")]
    if not inside:
        raise BenchError(f"{path} holds no device")

    # pair by its tank terminals
    # Merged extracted transistors may list drain and source either way round.
    pair = []
    for device in inside:
        if device.cell in PAIR_MODELS and device.nets[1] in TANK:
            other = TANK[1 - TANK.index(device.nets[1])]
            if other in (device.nets[0], device.nets[2]):
                pair.append(device)
    kinds = {device.cell for device in pair}
    if kinds != set(PAIR_MODELS):
        raise BenchError(f"no cross-coupled pair of both kinds on {' and '.join(TANK)} (found {len(pair)} devices)")

    # tail group from top
    top = _one_net(inside, "top")
    barriers = {*TANK, *duts[0].nets, "0"}
    paired = {device.path for device in pair}
    tail = [device for device in reached(inside, top, barriers, CAPACITORS) if device.path not in paired]
    if not any(MOS.match(device.cell) for device in tail):
        raise BenchError(f"no transistor is reached from {top} outside the pair")

    # probed nets, by name or by their devices
    tail_drain = _one_net(inside, "tail_drain", optional=True)
    if tail_drain is None:
        tail_drain = _one_of(
            {channel for device in tail if MOS.match(device.cell) and top in _channel(device)
             for channel in _channel(device) if channel != top},
            f"the enable switch's drain on {top}")
    bias_filtered = _one_net(inside, "bias_filtered", optional=True)
    if bias_filtered is None:
        bias_filtered = _one_of(
            {device.nets[1] for device in tail if MOS.match(device.cell) and tail_drain in _channel(device)
             and set(_channel(device)) & barriers},
            f"the tail transistor's gate between {tail_drain} and a supply")
    return Core(path, devices, inside, pair, tail, top, tail_drain, bias_filtered)


def _channel(device):
    return device.nets[0], device.nets[2]


def _one_net(devices, name, optional=False):
    found = nets_named(devices, name)
    if not found and optional:
        return None
    return _one_of(found, f"a net named {name}")


def _one_of(nets, what):
    if len(nets) != 1:
        raise BenchError(f"{len(nets)} nets are {what}, not one: {', '.join(sorted(nets)) or 'none'}")
    return next(iter(nets))


def core_view(lines):
    """extracted for a flat vco_core, schematic for one that calls its blocks."""
    count = definitions(lines, CORE)
    if count != 1:
        raise BenchError(f"the sign-off netlist defines {CORE} {count} times, not once; the bench's cells must include it")
    return "schematic" if calls(lines, CORE) & set(BLOCKS) else "extracted"


def run_deck(folder, name, text):
    """Write one deck to folder, run it in ngspice and return its log; raise on any ngspice error."""
    deck, log = Path(folder) / f"{name}.sp", Path(folder) / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, check=False)
    output = log.read_text(errors="replace")
    found = ERRORS.search(output)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {name}: {reason}; see {log}")
    return output


def nearest_start(starts, point):
    """The averages of the nearest earlier run to point, compared key by key in order, or FIRST_START."""
    if not starts:
        return FIRST_START
    nearest = min(starts, key=lambda key: tuple(abs(a - b) for a, b in zip(key, point)))
    return starts[nearest]


class Bench:
    def __init__(self, root, folder, header, netlist, vdd, temp_c, view="extracted"):
        self.root, self.folder = Path(root).resolve(), Path(folder).resolve()
        self.header, self.netlist = Path(header).resolve(), Path(netlist).resolve()
        self.vdd, self.temp_k = vdd, temp_c + 273.15
        self.runs, self.seconds = 0, 0.0
        self.starts, self.gate_shifts, self.tail_runs = {}, [], {}
        self.gate_dc = None

        # the sign-off netlist's core
        try:
            found = core_view(read_lines(self.netlist))
        except NetlistError as error:
            raise BenchError(f"{self.netlist}: {error}") from None
        if found != view:
            raise BenchError(f"the {CORE} of {self.netlist} is the {found} view, not the {view} view")
        self.view = found
        self.copy_cells()

        # classify the core as the oscillator decks hold it
        lines = self.read_circuit("core", self.circuit(4, 0.55))
        try:
            self.core = find_core(lines)
        except NetlistError as error:
            raise BenchError(f"core: {error}") from None
        print(f"{CORE} from the sign-off netlist: {self.view} view, {len(self.core.inside)} devices, "
              f"{len(self.core.pair)} in the pair and {len(self.core.tail)} in the tail group", flush=True)
        print(f"probes: {self.core.top}, {self.core.tail_drain}, {self.core.bias_filtered}", flush=True)

    def copy_cells(self):
        """The run's own oratank, fixture and vco_tail, so that the core comes from the sign-off netlist alone."""
        oratank = (self.root / "cells" / "oratank.spice").read_text()
        lines = oratank.splitlines()
        kept = [line for line in lines if not re.match(r"(?i)\s*\.inc(lude)?\b", line)]
        if len(lines) - len(kept) != 1:
            raise BenchError(f"cells/oratank.spice has {len(lines) - len(kept)} .include lines, not one")
        (self.folder / "oratank.spice").write_text("\n".join(kept) + "\n")

        # fixture: the copy of oratank, other includes by absolute path
        fixture, found = [], 0
        for line in (self.root / "benches" / "fixture.spice").read_text().splitlines():
            match = re.match(r"(?i)\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", line)
            if match and Path(match[1]).name == "oratank.spice":
                line, found = ".include oratank.spice", found + 1
            elif match:
                line = f".include {(self.root / 'benches' / match[1]).resolve()}"
            fixture.append(line)
        if found != 1:
            raise BenchError(f"benches/fixture.spice includes oratank.spice {found} times, not once")
        (self.folder / "fixture.spice").write_text("\n".join(fixture) + "\n")

        # vco_tail schematic with its subcircuit lines restored
        source = self.root / TAIL_SCHEMATIC
        if not source.is_file():
            raise BenchError(f"{source} is missing; run make netlists")
        text = re.sub(r"(?m)^\*\*\.(subckt|ends)\b", r".\1", source.read_text())
        text = "\n".join(line for line in text.splitlines() if line.strip().lower() != ".end") + "\n"
        (self.folder / "vco_tail.spice").write_text(text)
        count = definitions(read_lines(self.folder / "vco_tail.spice"), "vco_tail")
        if count != 1:
            raise BenchError(f"{source} defines vco_tail {count} times, not once")

    def read_circuit(self, name, body, core=True):
        """Write a deck's circuit and read it back as ngspice will, with every include."""
        path = self.folder / f"{name}.cir"
        cells = self.netlist if core else self.folder / "vco_tail.spice"
        path.write_text(f"* pn bench {name}\n.include {self.header}\n.include {cells}\n{body}\n")
        try:
            lines = read_lines(path)
        except NetlistError as error:
            raise BenchError(f"{name}: {error}") from None
        if core and definitions(lines, CORE) != 1:
            raise BenchError(f"{name}: the deck defines {CORE} {definitions(lines, CORE)} times, not once")
        return lines

    def run(self, name, body, control, core=True):
        """Write and run one deck; return its log text, or raise on any ngspice error."""
        self.runs += 1
        lines = self.read_circuit(name, body, core)
        fixes = []
        if core:
            # the kit's fix of the varactor well diode, on every varactor the deck holds
            try:
                fixes = altermod_lines(varactor_paths(lines))
            except NetlistError as error:
                raise BenchError(f"{name}: {error}") from None
        start = time.monotonic()
        text = run_deck(self.folder, name, f"* pn bench {name}\n.include {name}.cir\n.control\n" +
                        "\n".join(fixes + [control]) + "\n.endc\n.end\n")
        self.seconds += time.monotonic() - start
        if "transient op" in text.lower():
            raise BenchError(f"{name}: the operating point converged only through the transient fallback")
        return text

    def circuit(self, code, tune, extra=""):
        return (f".include fixture.spice\n.param code={code} vt={tune}\n"
                f"vdd vdd 0 {{vdd}}\nven en_src 0 {{vdd}}\n{extra}")

    # start near the oscillating state
    def start(self, code, tune):
        """.ic on top and the tank's common mode, and a differential kick to about full swing.

        A differential .ic is never set: the coil shorts the tank at DC, so a forced
        difference drives hundreds of mA through it and rings at several volts."""
        top, common = self.start_point(code, tune)
        return (f".ic v({self.core.top})={top:.4f} v({TANK[0]})={common:.4f} v({TANK[1]})={common:.4f}\n"
                f"ikick {TANK[1]} {TANK[0]} pwl(0 0 0.02n 40m 0.08n 40m 0.1n 0)\n")

    def start_point(self, code, tune):
        """The averages of the nearest earlier transient, in code first and then in vtune."""
        return nearest_start(self.starts, (code, tune))

    def transient(self, name, code, tune, extra, stop, vectors, saves=(), step=4e-12, record=True):
        """Run a transient from the start point; return its time and vectors after SETTLE_S.

        The averages of top and of the tank's common mode start later runs unless
        record is false. The tail gate's largest shift from its DC value (dc_gate)
        over the window is kept. A run that started from another point's averages
        and moved the gate by more than GATE_LIMIT_MV, or the bench's first run, is
        repeated once from its own.
        step is the largest time step."""
        own = (code, tune) in self.starts
        first = not self.starts
        t, columns, shift = self.oscillation(name, code, tune, extra, stop, vectors, saves, step, record)

        # The first run starts from FIRST_START, not from any measured averages, so
        # it is always repeated from its own.
        if (shift > GATE_LIMIT_MV and not own) or first:
            print(f"{name}: repeated from its own averages", flush=True)
            t, columns, shift = self.oscillation(name, code, tune, extra, stop, vectors, saves, step, True)
        self.gate_shifts.append(shift)
        return t, columns

    def dc_gate(self, code, tune):
        """The tail gate's DC value, from one op with the default solver.

        No DC path joins the tank, the band switches or the varactor wells to the
        filtered gate, so its DC value holds for every code and vtune. The op runs
        on the default solver because KLU's op of the extracted core fails at some
        points and falls back to a transient op, which leaves the 4 MOhm filter
        short of its DC value."""
        if self.gate_dc is None:
            gate = f"v({self.core.bias_filtered})"
            text = self.run("dc_gate", self.circuit(code, tune, SPARSE), f"op\nprint {gate}")
            self.gate_dc = _value(_printed(text), gate)
        return self.gate_dc

    def oscillation(self, name, code, tune, extra, stop, vectors, saves, step=4e-12, record=True):
        top, common, gate = (f"v({self.core.top})", f"(v({TANK[0]})+v({TANK[1]}))/2", f"v({self.core.bias_filtered})")
        saved = " ".join([*TANK, self.core.top, self.core.bias_filtered, *saves])
        dc = self.dc_gate(code, tune)
        self.run(name, self.circuit(code, tune, self.start(code, tune) + extra),
                 f"save {saved}\ntran 2p {stop:.4g} 0 {step:.4g}\n"
                 f"wrdata {name}.txt {' '.join(vectors.values())}\n"
                 f"wrdata {name}_state.txt {top} {common} {gate}")
        t, *columns = read_wrdata(self.folder / f"{name}.txt", columns=2 * len(vectors))
        state_t, *state = read_wrdata(self.folder / f"{name}_state.txt", columns=6)
        keep, state_keep = t >= SETTLE_S, state_t >= SETTLE_S
        t, columns = t[keep], [column[keep] for column in columns]
        state_t, (top, common, gate) = state_t[state_keep], [column[state_keep] for column in state]
        if record:
            self.starts[(code, tune)] = (_average(state_t, top), _average(state_t, common))
        shift = 1e3 * float(np.max(np.abs(gate - dc)))
        print(f"{name}: tail gate within {shift:.3f} mV of its DC value after {SETTLE_S * 1e9:g} ns", flush=True)
        return t, columns, shift

    # frequency at one code and tuning voltage
    def frequency(self, code, tune, stop=TUNE_STOP_S):
        name = f"tune_{code}_{tune:.4f}"
        t, (difference,) = self.transient(name, code, tune, "", stop,
                                          {"difference": f"v({TANK[0]})-v({TANK[1]})"})
        frequency = carrier_frequency(t, difference)
        print(f"code {code} vtune {tune:.4f} V: {frequency / 1e9:.4f} GHz", flush=True)
        return frequency

    def tune(self):
        """The first band code and tuning voltage for the target, as the PLL would find them."""
        return self.tune_all(first=True)[0]

    def tune_all(self, first=False):
        """Every band code whose tuning range reaches the target, with its tuning voltage.

        The search walks from code 4 towards the target, then takes the neighbours
        of the first band that reaches it for as long as they reach it too."""
        ends = {}

        def reaches(code):
            if code not in ends:
                ends[code] = tuple(self.frequency(code, tune) for tune in TUNE_RANGE)
            return ends[code][0] <= TARGET_HZ <= ends[code][1]

        code = 4
        while not reaches(code):
            following = code - 1 if ends[code][1] < TARGET_HZ else code + 1
            if following not in CODES or following in ends:
                raise BenchError(f"{TARGET_HZ / 1e9} GHz lies in no band")
            code = following
        found = [code]
        for step in () if first else (-1, 1):
            other = code + step
            while other in CODES and reaches(other):
                found.append(other)
                other += step
        found.sort()
        print(f"codes reaching {TARGET_HZ / 1e9:g} GHz: {', '.join(map(str, found))}", flush=True)
        return [(code, *self.solve_tune(code, *ends[code])) for code in found]

    def solve_tune(self, code, f_low, f_high):
        """Regula falsi on vtune, frequency rising with vtune."""
        (v_low, v_high), side = TUNE_RANGE, 0
        for _ in range(10):
            tune = v_low + (TARGET_HZ - f_low) * (v_high - v_low) / (f_high - f_low)
            frequency = self.frequency(code, tune)
            if abs(frequency - TARGET_HZ) <= TOLERANCE_HZ:
                return tune, frequency
            if frequency < TARGET_HZ:
                v_low, f_low = tune, frequency
                f_high = f_high / 2 + TARGET_HZ / 2 if side == -1 else f_high
                side = -1
            else:
                v_high, f_high = tune, frequency
                f_low = f_low / 2 + TARGET_HZ / 2 if side == 1 else f_low
                side = 1
        raise BenchError(f"no tuning voltage within {TOLERANCE_HZ / 1e6:g} MHz of the target in code {code}")

    # sidebands of a tone injected into top
    def injection(self, code, tune, fm, name="inject"):
        """KI from the sidebands over the last two whole periods of fm."""
        stop = SETTLE_S + 2 / fm + 1e-9

        # Start the tone where its steady-state current crosses zero. The operating
        # point then charges the capacitor to its steady-state voltage at t = 0, and
        # no RC decay (100 ns) sits in the fit window.
        extra = (f"vinj inj 0 sin(0 {injection_amplitude(fm):.6g} {fm} 0 0 {injection_phase_deg(fm):.6f})\n"
                 f"cinj inj inj_c {INJECTION_C:g}\nrinj inj_c inj_r {INJECTION_R:g}\n"
                 f"vprobe inj_r {self.core.top} 0\n")
        vectors = {"difference": f"v({TANK[0]})-v({TANK[1]})", "current": "i(vprobe)", "vtune": "v(vtune)",
                   "common": f"(v({TANK[0]})+v({TANK[1]}))/2", "top": f"v({self.core.top})"}
        t, (difference, current, vtune, common, top) = self.transient(name, code, tune, extra, stop, vectors,
                                                                      ("vprobe#branch", "vtune"))
        bands = sidebands(t, difference, fm)
        beta, _ = modulation(bands)
        window = t >= t[-1] - 2 / fm
        amplitude = abs(tones(t[window], current[window], [fm])[0])
        follow = abs(tones(t[window], vtune[window], [fm])[0]) / abs(tones(t[window], common[window], [fm])[0])
        return {
            "f0": bands.f0, "swing": abs(bands.carrier), "ki": ki_from_beta(beta, fm, amplitude),
            "current": amplitude, "follow": follow, "top": _average(t[window], top[window]),
        }

    # quasi-static KI from a small DC current of each sign at top
    def static_ki(self, code, tune, current=STATIC_CURRENT_A):
        """KI in Hz/A from the carrier with +current and -current added at top.

        Both runs start from the point's own averages, keep them for no later run,
        and use the same fixed time step, so that the period error cancels."""
        frequencies = []
        for sign, label in ((1, "plus"), (-1, "minus")):
            extra = f"istatic 0 {self.core.top} dc {sign * current:.6g}\n"
            t, (difference,) = self.transient(f"static_{code}_{label}", code, tune, extra, TUNE_STOP_S,
                                              {"difference": f"v({TANK[0]})-v({TANK[1]})"}, step=STATIC_STEP_S,
                                              record=False)
            frequencies.append(carrier_frequency(t, difference))
        ki = quasi_static_ki(frequencies[0], frequencies[1], current, -current)
        print(f"code {code}: {frequencies[0] / 1e9:.6f} GHz at +{current * 1e6:g} uA, {frequencies[1] / 1e9:.6f} GHz at "
              f"-{current * 1e6:g} uA into top, KI {ki * 1e-9:.3f} MHz/mA", flush=True)
        return abs(ki)

    # quiescent .noise and tank admittance
    def pair_gm_vectors(self):
        return [f"@n.{device.path}.n{device.cell}[gm]" for device in self.core.pair]

    def pair_gm(self, values):
        """(gm_n + gm_p)/2 of one side from the printed gm of every pair device."""
        kinds = {}
        for device, name in zip(self.core.pair, self.pair_gm_vectors()):
            kinds.setdefault(device.cell, []).append(_value(values, name))

        # Each kind sits on both sides of the pair, so half its summed gm is one side's.
        return sum(sum(kind) / 2 for kind in kinds.values()) / 2

    def quiescent(self, code, tune, f0):
        pair = self.pair_gm_vectors()
        drain, top = f"v({self.core.tail_drain})", f"v({self.core.top})"
        text = self.run(f"quiescent_{code}", self.circuit(code, tune, f"{SPARSE}iz {TANK[1]} {TANK[0]} dc 0 ac 1\n"),
                        f"op\nprint {drain} {top} {' '.join(pair)}\n"
                        f"ac lin 5 {f0 * 0.99} {f0 * 1.01}\n"
                        f"let zr = real(v({TANK[0]})-v({TANK[1]}))\nlet zi = imag(v({TANK[0]})-v({TANK[1]}))\n"
                        f"wrdata impedance_{code}.txt zr zi\n"
                        f"noise v({TANK[0]}, {TANK[1]}) iz lin 3 {f0 * 0.999} {f0 * 1.001} 1\n"
                        f"setplot noise1\nset wr_vecnames\nset wr_singlescale\nwrdata contributions_{code}.txt all")
        values = _printed(text)
        gm_pair = self.pair_gm(values)
        freqs, (real, imag) = read_table(self.folder / f"impedance_{code}.txt", columns=4, min_points=5)
        return {"vsd": self.vdd - _value(values, drain), "top": _value(values, top), "gm_pair": gm_pair,
                "freqs": freqs, "z": real + 1j * imag,
                "contributions": read_contributions(self.folder / f"contributions_{code}.txt")}

    # tail noise current with top held, from the vco_tail schematic
    def tail_noise(self, top, name="tail_noise"):
        key = round(top, 4)
        if key in self.tail_runs:
            return self.tail_runs[key]
        body = (f"{SPARSE}vdd vdd 0 {{vdd}}\niref 0 iref dc 50u ac 1\nrref iref 0 1meg\ncref iref 0 1p\n"
                "ren vdd en 1k\nrtrim1 vdd trim1 1k\nrtrim0 trim0 0 1k\n"
                "xtail iref en trim1 trim0 top vdd 0 vco_tail\n"
                f"vhold hold 0 {top:.6f}\nvsense top hold 0\nhsense sense 0 vsense 1\n")
        self.run(name, body, "noise v(sense) iref dec 20 100 1e10 1\nsetplot noise1\n"
                 f"set wr_vecnames\nset wr_singlescale\nwrdata {name}.txt all", core=False)
        self.tail_runs[key] = split_tail_noise(*read_spectra(self.folder / f"{name}.txt"))
        return self.tail_runs[key]


def _printed(text):
    return dict(re.findall(r"(?m)^(\S+) = ([-+\d.eE]+)\s*$", text))


def _value(values, name):
    for key, value in values.items():
        if key.lower() == name.lower():
            return float(value)
    raise BenchError(f"{name} was not printed")


def _average(t, v):
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def injection_amplitude(fm):
    """Tone amplitude in V, scaled down below INJECTION_FULL_HZ.

    The first sidebands read the modulation index only while it is well under one
    radian. With 0.1 V at 1 MHz it is about 1.8 rad and KI reads 1.8 times high, so
    the tone shrinks with fm to keep the index of the 20 MHz injection."""
    return INJECTION_V * min(1.0, fm / INJECTION_FULL_HZ)


def injection_phase_deg(fm, resistance=INJECTION_R, capacitance=INJECTION_C):
    """Phase of the injected tone at which its steady-state current through R and C crosses zero."""
    return -math.degrees(math.atan(1 / (2 * math.pi * fm * resistance * capacitance)))


def quasi_static_ki(f_plus, f_minus, i_plus, i_minus):
    """KI in Hz/A from the carrier frequencies at two DC currents added at top."""
    if not all(math.isfinite(value) for value in (f_plus, f_minus, i_plus, i_minus)):
        raise ValueError("quasi-static KI needs finite frequencies and currents")
    if i_plus == i_minus:
        raise ValueError("quasi-static KI needs two different currents")
    return (f_plus - f_minus) / (i_plus - i_minus)


def read_contributions(path):
    """Noise densities at the middle frequency of a wrdata file written with wr_vecnames, by name."""
    freqs, columns = read_spectra(path, least=1)
    return {name: density[len(freqs) // 2] for name, density in columns}


def read_spectra(path, least=10):
    """Frequencies, and (name, density) for each column of a wrdata file written with wr_vecnames.

    Names may repeat (a PSP device has two flicker columns), so a list is returned."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < least + 1:
        raise WaveformError(f"{path}: fewer than {least} frequencies")
    names = [name.strip() for name in re.split(r"\s+(?=(?:onoise_|inoise_|frequency\b))", lines[0].strip())]
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.isfinite(rows).all() or (rows < 0).any():
        raise WaveformError(f"{path}: {len(names)} names but rows of other lengths or values")
    if names[0] != "frequency" or np.any(np.diff(rows[:, 0]) <= 0):
        raise WaveformError(f"{path}: no rising frequency column first")
    return rows[:, 0], list(zip(names[1:], rows[:, 1:].T))


LOW_FREQUENCY_PARTS = re.compile(r"(?i)\.x?m(ref|mirror|diode|bypass)\.|\.x?rfilter\d*\.|^onoise_r(?!.*\.xtail\.)")


def split_tail_noise(freqs, columns):
    """The tail's noise current, total and its low-frequency part, in A/sqrt(Hz).

    The low-frequency part is every flicker source of the tail block, with all the
    noise of the mirror, the bypass switch and the filter resistors (which the filter
    shapes) and of the bench's reference source. The rest, the channel and
    parasitic-resistance noise of the tail and trim devices, is white at the
    offsets that matter and adds to the 1/f2 floor instead."""
    spectra = dict(columns)
    if "onoise_spectrum" not in spectra:
        raise WaveformError("no total noise spectrum")
    names = noise_sources(name for name, _ in columns)
    totals = device_names(names)
    low = np.zeros_like(freqs)
    for name, density in columns:
        if name not in names:
            continue
        owner_name = next((total for total in totals if name.startswith(total + "_")), None)
        if owner_name is None:
            if LOW_FREQUENCY_PARTS.search(name):
                low += density ** 2
        elif not LOW_FREQUENCY_PARTS.search(owner_name) and re.search(r"(?i)flicker|1/f|1overf", name[len(owner_name):]):
            low += density ** 2
    total = spectra["onoise_spectrum"]
    if np.any(low > total ** 2 * 1.0001):
        raise WaveformError("the low-frequency part exceeds the total tail noise")
    return freqs, total, np.sqrt(np.minimum(low, total ** 2))


def noise_sources(names):
    """The output-noise columns of single sources, without the total spectrum."""
    return [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]


def device_names(names):
    """The devices' totals among noise columns: the names that others extend with a suffix."""
    return [name for name in names if any(other.startswith(name + "_") for other in names)]


def device_totals(contributions):
    """Each device's total noise density."""
    return {name: contributions[name] for name in device_names(noise_sources(contributions))}


def column_device(name, paths):
    """The device path that a noise column belongs to: onoise_<letter>.<path>... or onoise_<top-level name>..."""
    rest = name[len("onoise_"):]
    inner = re.match(r"[a-z]\.(.+)", rest)
    return owner(inner[1], paths) if inner else owner(rest, paths)


def noise_groups(contributions, core):
    """The squared noise densities of the pair, the tail group and the loss, device totals only.

    Every source column must belong to a device of the deck, and no group may be empty."""
    paths = [device.path for device in core.devices]
    pair, tail = {device.path for device in core.pair}, {device.path for device in core.tail}
    unowned = [name for name in noise_sources(contributions) if column_device(name, paths) is None]
    if unowned:
        raise BenchError(f"{len(unowned)} noise columns belong to no device of the deck, first {unowned[0]}")
    groups = {"pair": {}, "tail": {}, "loss": {}}
    for name, density in device_totals(contributions).items():
        path = column_device(name, paths)
        group = "pair" if path in pair else "tail" if path in tail else "loss"
        groups[group][name] = density ** 2
    empty = [group for group, members in groups.items() if not members]
    if empty:
        raise BenchError(f"no noise source in the {' and '.join(empty)} of the .noise table")
    return groups


def tank_figures(freqs, impedance, gm_pair):
    """Loaded parallel resistance and Q at the middle frequency, from the quiescent admittance.

    The cross-coupled pairs add -(gm_n + gm_p)/2 to the differential admittance, so the
    loss is Re(Y) plus that. The susceptance slope of a parallel LC is 2C at resonance."""
    admittance = 1 / np.asarray(impedance)
    middle = len(freqs) // 2
    conductance = admittance[middle].real + gm_pair
    if conductance <= 0:
        raise BenchError("the tank loss from the quiescent admittance is not positive")
    omega = 2 * math.pi * np.asarray(freqs)
    slope = np.gradient(admittance.imag, omega)[middle]
    return 1 / conductance, omega[middle] * slope / 2 / conductance


def rerun_bench(folder, view, fm):
    """A bench in a new folder beside an earlier signoff run, with that run's header and cells."""
    folder = Path(folder).resolve()
    header = (folder / "header.spice").read_text()
    vdd = re.search(r"(?m)^\.param vdd=(\S+)", header)
    temp = re.search(r"(?m)^\.temp (\S+)", header)
    if not (vdd and temp):
        raise BenchError(f"{folder}/header.spice gives no vdd or temperature")
    spice = next(iter(folder.parent.parent.parent.glob("spice/.spiceinit")), None)
    if spice is None:
        raise BenchError(f"no .spiceinit beside {folder}")
    os.environ["SPICE_USERINIT_DIR"] = str(spice.parent)
    target = folder / f"ki_{fm / 1e6:g}mhz"
    target.mkdir(exist_ok=True)
    return Bench(Path.cwd(), target, folder / "header.spice", folder / "cells.spice", float(vdd[1]), float(temp[1]),
                 view)


def compare_fm(bench, tones_hz):
    """KI at each injected tone and the quasi-static KI, at the first tuned point, against the first tone."""
    code, tune, _ = bench.tune()
    readings = []
    for fm in tones_hz:
        print(f"code {code}: injecting {fm / 1e6:g} MHz into top", flush=True)
        readings.append((f"injection at {fm / 1e6:g} MHz", f"ki_{fm / 1e6:g}mhz_mhz_per_ma",
                         bench.injection(code, tune, fm, f"inject_{fm / 1e6:g}mhz")["ki"] * 1e-9))
    print(f"code {code}: quasi-static KI", flush=True)
    readings.append(("quasi-static, DC current of each sign", "ki_static_mhz_per_ma", bench.static_ki(code, tune) * 1e-9))

    # table against the first tone
    reference = readings[0][2]
    print(f"KI at code {code}, vtune {tune:.4f} V", flush=True)
    print("| Reading | KI (MHz/mA) | Against the first |")
    print("|---|---|---|")
    for label, _, value in readings:
        print(f"| {label} | {value:.4f} | {100 * (value / reference - 1):+.2f} % |")
    return [(name, value) for _, name, value in readings] + [("ki_code", code), ("ki_vtune_v", tune)]


def from_environment(kind=Bench, **options):
    """A bench of the given kind in the signoff run's folder, header and netlist."""
    environment = os.environ
    return kind(Path.cwd(), environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]), **options)


def run_command(make_bench, work):
    """Make a bench, run work on it and print its figures; return the exit code."""
    started = time.monotonic()
    try:
        bench = make_bench()
    except KeyError as error:
        print(f"error: {error} is not set; run this as a signoff command bench", file=sys.stderr)
        return 2
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        figures = work(bench)
    except (BenchError, WaveformError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{bench.runs} ngspice runs, {bench.seconds:.0f} s in ngspice, {time.monotonic() - started:.0f} s in all",
          flush=True)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--fm", type=float, default=20e6, help="injected tone, Hz")
    parser.add_argument("--core-view", choices=VIEWS, default="extracted",
                        help="the view of vco_core that the sign-off netlist must hold")
    parser.add_argument("--rerun", metavar="FOLDER",
                        help="compare KI at --fm, at 20 MHz and quasi-static, reusing the header and cells of an "
                             "earlier pn run")
    options = parser.parse_args(argv)
    if options.rerun:
        return run_command(lambda: rerun_bench(options.rerun, options.core_view, options.fm),
                           lambda bench: compare_fm(bench, (options.fm, 20e6)))
    return run_command(lambda: from_environment(view=options.core_view), lambda bench: estimate(bench, options.fm))


def noise_figures(f0, q_loaded, power, noise_factor_db, temp_k, ki, freqs, total, low, offset=1e6,
                  highest=CORNER_SPAN_HZ):
    """Phase noise at the offset and the 1/f3 corner.

    The floor is Leeson's white term plus the white part of the tail noise moved to
    the carrier by KI. The flicker term is KI squared times the low-frequency part of
    the tail noise. The corner is where the two meet, looked for only up to highest.
    Without a crossing the corner is left out, which fails its row, and the other
    figures still stand."""
    def floor_at(at):
        leeson = phase_noise.leeson_white_dbc(at, f0, q_loaded, power, noise_factor_db, temp_k)
        white_tail = max(phase_noise.noise_at_hz(freqs, total, at) ** 2 - phase_noise.noise_at_hz(freqs, low, at) ** 2, 0.0)
        return phase_noise.db(10 ** (leeson / 10) + ki ** 2 * white_tail / (2 * at ** 2))

    floor = floor_at(offset)
    flicker = phase_noise.flicker_dbc(offset, ki, phase_noise.noise_at_hz(freqs, low, offset))
    figures = {"pn_1m_dbc": phase_noise.db(10 ** (floor / 10) + 10 ** (flicker / 10)),
               "white_1m_dbc": phase_noise.leeson_white_dbc(offset, f0, q_loaded, power, noise_factor_db, temp_k),
               "floor_1m_dbc": floor, "flicker_1m_dbc": flicker}
    keep = freqs <= highest
    try:
        corner = phase_noise.flicker_corner_hz(freqs[keep], low[keep], ki, floor_at)
    except phase_noise.CornerNotFound as error:
        print(f"no 1/f3 corner up to {highest / 1e6:g} MHz: {error}", flush=True)
    else:
        figures["corner_khz"] = corner / 1e3
    return figures


def estimate_code(bench, code, tune, fm):
    """The figures of one tuned point."""
    # sidebands, swing and the oscillating V(top)
    print(f"code {code}: injecting {fm / 1e6:g} MHz into top", flush=True)
    injected = bench.injection(code, tune, fm)

    # quasi-static KI, and the larger reading for both KI terms
    print(f"code {code}: DC current of each sign into top", flush=True)
    static = bench.static_ki(code, tune)
    ki = max(injected["ki"], static)

    # quiescent noise and tank
    print(f"code {code}: quiescent .noise and tank admittance", flush=True)
    quiet = bench.quiescent(code, tune, injected["f0"])
    resistance, q_loaded = tank_figures(quiet["freqs"], quiet["z"], quiet["gm_pair"])

    # tail noise at the oscillating V(top)
    print(f"code {code}: tail .noise of the vco_tail schematic with top held at {injected['top']:.4f} V", flush=True)
    freqs, tail, tail_low = bench.tail_noise(injected["top"], f"tail_noise_{code}")

    # The same at the quiescent V(top), for comparison only: at ss_cold the tail sits
    # in triode there and its noise reads low.
    print(f"code {code}: tail .noise of the vco_tail schematic with top held at {quiet['top']:.4f} V", flush=True)
    quiescent_freqs, quiescent_tail, _ = bench.tail_noise(quiet["top"], f"tail_noise_quiescent_{code}")

    # F: pair and tail at the tank against the tank loss, both at f0
    groups = noise_groups(quiet["contributions"], bench.core)
    transimpedance = abs(quiet["z"][len(quiet["z"]) // 2])
    active = sum(groups["pair"].values()) + sum(groups["tail"].values())
    loss = sum(groups["loss"].values())
    # Tail noise near 2 f0 is mixed down by the commutating pair with the square wave's
    # fundamental, so (2/pi)^2 of its power appears at the tank.
    commutated = (2 / math.pi) ** 2 * phase_noise.noise_at_hz(freqs, tail, 2 * injected["f0"]) ** 2 * transimpedance ** 2
    noise_factor = phase_noise.noise_factor({"active": active + commutated, "loss": loss}, ["active"], ["loss"])

    power = phase_noise.tank_power_w(injected["swing"], resistance)
    figures = noise_figures(injected["f0"], q_loaded, power, phase_noise.db(noise_factor), bench.temp_k,
                            ki, freqs, tail, tail_low)
    in_500k = phase_noise.noise_at_hz(freqs, tail, 5e5)
    in_low_500k = phase_noise.noise_at_hz(freqs, tail_low, 5e5)
    return list((figures | {
        "f_db": phase_noise.db(noise_factor),
        "ps_dbm": 10 * math.log10(power / 1e-3),
        "q_loaded": q_loaded,
        "ki_mhz_per_ma": ki * 1e-9,
        "ki_injection_mhz_per_ma": injected["ki"] * 1e-9,
        "ki_static_mhz_per_ma": static * 1e-9,
        "in_500k_pa": in_500k * 1e12,
        "in_low_500k_pa": in_low_500k * 1e12,
        "in_500k_quiescent_pa": phase_noise.noise_at_hz(quiescent_freqs, quiescent_tail, 5e5) * 1e12,
        "ki_in_500k_hz": ki * in_500k,
        "ki_in_flicker_500k_hz": ki * in_low_500k,
        "vtune_follow_pct": 100 * injected["follow"],
        "vsd_tail_quiescent_mv": 1e3 * quiet["vsd"],
        "pn_f0_ghz": injected["f0"] / 1e9,
        "pn_code": code,
        "pn_vtune_v": tune,
        "pn_swing_v": injected["swing"],
        "pn_top_v": injected["top"],
    }).items())


def estimate(bench, fm):
    print(f"tuning to {TARGET_HZ / 1e9:g} GHz", flush=True)
    points = bench.tune_all()
    figures = []
    for code, tune, _ in points:
        figures += estimate_code(bench, code, tune, fm)
    return figures + [("gate_shift_mv", max(bench.gate_shifts)), ("pn_core_devices", len(bench.core.inside)),
                      ("pn_runs", bench.runs)]


if __name__ == "__main__":
    sys.exit(main())
