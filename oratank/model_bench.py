# Model fitting bench
"""Fits the Verilog-A model from driven runs of the core, then compares it with the transistors at every code."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from oratank.pn_bench import (CODES, GATE_LIMIT_MV, SPARSE, TANK, Bench, BenchError, _average, _printed, _value,
                               from_environment, nearest_start, run_command)
from oratank.sideband import carrier_frequency, tones
from oratank.waveform import read_wrdata

MID_TUNE = 0.55
VARACTOR_TUNES = (0.25, 0.4, 0.7, 0.85)
VARACTOR_CODE = 4
FIRST_DRIVE = (0.9, 2.75e9)
DRIVEN_STOP_S = 8e-9
DRIVEN_SETTLE_S = 4e-9
OSCILLATOR_STOP_S = 12e-9
MODEL_STOP_S = 30e-9
MODEL_SETTLE_S = 15e-9
HARMONICS = 5
CORE_PROBE = "vcore_probe"


def coil_values(path):
    """Inductance, series resistance and winding capacitance of the lumped coil."""
    text = Path(path).read_text()
    params = dict(re.findall(r"(\w+)=([\d.eE+-]+[a-zA-Z]*)", " ".join(re.findall(r"(?mi)^\.param\s+(.*)$", text))))
    try:
        inductance = _spice_number(params["inductance"])
        quality = _spice_number(params["quality"])
        fq = _spice_number(params["fq"])
    except KeyError as error:
        raise BenchError(f"{path} sets no {error} parameter") from None
    winding = re.findall(r"(?mi)^C\w*\s+\S+\s+\S+\s+([\d.eE+-]+[a-zA-Z]*)\s*$", text)
    if len(winding) != 2 or len(set(winding)) != 1:
        raise BenchError(f"{path} has {len(winding)} winding capacitors, not two equal ones")
    return {"l_coil": inductance, "r_coil": 2 * math.pi * fq * inductance / quality,
            "c_winding": _spice_number(winding[0])}


def _spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+\d.eE]+)([a-zA-Z]*)", text.strip())
    if not match:
        raise BenchError(f"{text!r} is not a number")
    suffix = match[2].lower()
    for key in sorted(scale, key=len, reverse=True):
        if suffix.startswith(key):
            return float(match[1]) * scale[key]
    return float(match[1])


def bits(code):
    return code & 1, (code >> 1) & 1, (code >> 2) & 1


def tanh_fundamental(amplitude, gm, limit):
    """Fundamental amplitude of limit*tanh(gm*v/limit) driven by v = amplitude*sin."""
    theta = np.linspace(0, math.pi, 721)
    current = limit * np.tanh(gm * amplitude * np.sin(theta) / limit)
    return 2 / math.pi * float(np.trapezoid(current * np.sin(theta), theta))


def steady_state(capacitance, g_loss, i_tail, gm, coil):
    """Frequency and differential amplitude at which the model's tank balances."""
    total = capacitance + coil["c_winding"] / 2
    inductance, resistance = coil["l_coil"], coil["r_coil"]
    omega_squared = 1 / (inductance * total) - (resistance / inductance) ** 2
    if omega_squared <= 0:
        raise BenchError("the fitted tank does not oscillate")
    needed = g_loss + resistance * total / inductance
    if gm <= needed:
        raise BenchError(f"the pair's gm {gm * 1e3:.2f} mS does not exceed the tank loss {needed * 1e3:.2f} mS")
    amplitude = brentq(lambda a: tanh_fundamental(a, gm, i_tail) - needed * a, 1e-6, 10 * i_tail / needed)
    return math.sqrt(omega_squared) / (2 * math.pi), amplitude


def varactor_curve(tune, span, centre, width):
    return -0.5 * span * np.tanh((np.asarray(tune) - centre) / width)


class ModelBench(Bench):
    """Driven runs of the core with the coil replaced by a differential sine."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.coil = coil_values(self.root / "models" / "coil.lib")
        self.driven_starts = {}
        self.driven_shifts = []
        self.write_driven_cells()

    def write_driven_cells(self):
        """A copy of oratank without its coil, with the core's supply through a probe."""
        lines = (self.folder / "oratank.spice").read_text().splitlines()
        coils = [index for index, line in enumerate(lines) if line.split()[-1:] == ["coil"]]
        cores = [index for index, line in enumerate(lines) if line.split()[-1:] == ["vco_core"]]
        if len(coils) != 1 or len(cores) != 1:
            raise BenchError(f"oratank.spice has {len(coils)} coil and {len(cores)} vco_core instances, not one each")
        core = lines[cores[0]].split()
        if core.count("vdd") != 1:
            raise BenchError("the vco_core instance does not take vdd once")
        core[core.index("vdd")] = "vdd_core"
        lines[cores[0]] = " ".join(core) + f"\n{CORE_PROBE} vdd vdd_core 0"
        del lines[coils[0]]
        (self.folder / "oratank_driven.spice").write_text("\n".join(lines) + "\n")
        fixture = (self.folder / "fixture.spice").read_text()
        if fixture.count(".include oratank.spice") != 1:
            raise BenchError("the fixture copy does not include oratank.spice once")
        (self.folder / "fixture_driven.spice").write_text(
            fixture.replace(".include oratank.spice", ".include oratank_driven.spice"))

    def driven_circuit(self, code, tune, extra=""):
        return (f".include fixture_driven.spice\n.param code={code} vt={tune}\n"
                f"vdd vdd 0 {{vdd}}\nven en_src 0 {{vdd}}\n{extra}")

    # bias branches of the core, with the tail switched off
    def bias_current(self):
        body = self.driven_circuit(VARACTOR_CODE, MID_TUNE, SPARSE).replace("ven en_src 0 {vdd}", "ven en_src 0 0")
        body += f"vdrive {TANK[0]} {TANK[1]} 0\n"
        probe = f"i(v.xdut.{CORE_PROBE})"
        text = self.run("bias_current", body, f"op\nprint {probe}")
        return _value(_printed(text), probe)

    # small-signal gm of the pair at quiescent bias
    def quiescent_gm(self):
        text = self.run("pair_gm", self.circuit(VARACTOR_CODE, MID_TUNE, SPARSE),
                        f"op\nprint {' '.join(self.pair_gm_vectors())}")
        return self.pair_gm(_printed(text))

    # one driven run
    def driven(self, code, tune, amplitude, frequency, bias, third=0j):
        """Admittance, tail current and averages of the core driven at one amplitude.

        third is the phasor of the drive's third harmonic, against the fundamental
        A sin(2 pi f t).

        A run started from another point's averages that moved the tail gate by more
        than GATE_LIMIT_MV is repeated once from its own."""
        own = (code, tune, round(amplitude, 4)) in self.driven_starts
        result = self.drive(code, tune, amplitude, frequency, bias, third)
        if result["shift"] > GATE_LIMIT_MV and not own:
            print("repeated from its own averages", flush=True)
            result = self.drive(code, tune, amplitude, frequency, bias, third)
        if result["shift"] > GATE_LIMIT_MV:
            raise BenchError(f"driven run at code {code}, vtune {tune}, {amplitude:.4f} V moved the tail gate by "
                             f"{result['shift']:.2f} mV, more than {GATE_LIMIT_MV} mV")
        self.driven_shifts.append(result["shift"])
        return result

    def drive(self, code, tune, amplitude, frequency, bias, third):
        name = f"driven_{code}_{tune:.4f}_{amplitude:.4f}"
        top, common = nearest_start(self.driven_starts, (code, tune, amplitude))
        gate = f"v({self.core.bias_filtered})"

        # fundamental and third harmonic in series; a phasor P is |P| sin(wt + angle(P) + pi/2)
        phase = math.degrees(np.angle(third) + math.pi / 2)
        body = self.driven_circuit(code, tune, (
            f".ic v({self.core.top})={top:.4f} v({TANK[0]})={common:.4f} v({TANK[1]})={common:.4f}\n"
            f"vdrive {TANK[0]} drive_mid sin(0 {amplitude:.6g} {frequency:.8g})\n"
            f"vthird drive_mid {TANK[1]} sin(0 {abs(third):.6g} {3 * frequency:.8g} 0 0 {phase:.4f})\n"))
        dc = self.dc_gate(code, tune)
        saved = " ".join([*TANK, self.core.top, self.core.bias_filtered, "vdrive#branch", f"v.xdut.{CORE_PROBE}#branch"])
        self.run(name, body, f"save {saved}\ntran 1p {DRIVEN_STOP_S:.4g} 0 2p\n"
                 f"wrdata {name}.txt i(vdrive) v({TANK[0]})-v({TANK[1]}) i(v.xdut.{CORE_PROBE}) "
                 f"v({self.core.top}) (v({TANK[0]})+v({TANK[1]}))/2 {gate}")
        t, current, voltage, supply, top_v, common_v, gate_v = read_wrdata(self.folder / f"{name}.txt", columns=12)

        # whole drive periods at the end of the run
        periods = math.floor((t[-1] - DRIVEN_SETTLE_S) * frequency)
        if periods < 8:
            raise BenchError(f"{name}: {periods} drive periods after settling, need 8")
        keep = t >= t[-1] - periods / frequency
        t, current, voltage, supply = t[keep], current[keep], voltage[keep], supply[keep]
        top_v, common_v, gate_v = top_v[keep], common_v[keep], gate_v[keep]
        harmonics = [k * frequency for k in range(1, HARMONICS + 1)]
        drawn = tones(t, -current, harmonics)
        applied = tones(t, voltage, harmonics)
        admittance = drawn[0] / applied[0]
        shift = 1e3 * float(np.max(np.abs(gate_v - dc)))
        self.driven_starts[(code, tune, round(amplitude, 4))] = (_average(t, top_v), _average(t, common_v))
        result = {"c": admittance.imag / (2 * math.pi * frequency), "g": admittance.real, "amplitude": abs(applied[0]),
                  "third_current": drawn[2], "third": applied[2], "frequency": frequency,
                  "i_tail": _average(t, supply) - bias, "top": _average(t, top_v), "common": _average(t, common_v),
                  "shift": shift}
        print(f"{name}: C {result['c'] * 1e15:.2f} fF, G {result['g'] * 1e3:.3f} mS, tail {result['i_tail'] * 1e3:.3f} mA,"
              f" top {result['top']:.4f} V, gate shift {shift:.3f} mV", flush=True)
        return result

    def tank_third(self, run):
        """The third harmonic that the tank gives the core's third-harmonic current of a driven run.

        The coil and the core's own capacitance carry the current that the drive
        absorbed, so the oscillator's tank voltage holds this harmonic."""
        omega = 2 * math.pi * 3 * run["frequency"]
        core = 1j * omega * run["c"]
        coil = 1 / complex(self.coil["r_coil"], omega * self.coil["l_coil"]) + 1j * omega * self.coil["c_winding"] / 2
        return -(run["third_current"] - core * run["third"]) / (coil + core)

    def balance(self, code, tune, amplitude, frequency, bias, gm, third=None):
        """The core at the amplitude where it cancels the coil's loss, from two driven runs.

        Each run carries the third harmonic that the tank would hold, because the pair
        and varactor capacitance follow the whole waveform: a pure sine reads the
        capacitance about 2 % low at code 0. The first run is at a guess. The second is
        at the amplitude where the model's tanh, with the tail current and loss of the
        first run, balances the coil. The balance point lies where the in-phase
        admittance, taken as linear in amplitude between the two runs, cancels the
        coil's parallel loss, and the capacitance and tail current there come from the
        same interpolation."""
        if third is None:
            third = self.tank_third(self.driven(code, tune, amplitude, frequency, bias))
        first = self.driven(code, tune, amplitude, frequency, bias, third)
        third = self.tank_third(first)
        g_loss = first["g"] + tanh_fundamental(first["amplitude"], gm, first["i_tail"]) / first["amplitude"]
        frequency, guess = steady_state(first["c"], g_loss, first["i_tail"], gm, self.coil)
        guess = min(max(guess, 0.8 * first["amplitude"]), 1.25 * first["amplitude"])
        second = self.driven(code, tune, guess, frequency, bias, third)
        if abs(second["amplitude"] - first["amplitude"]) < 1e-3:
            raise BenchError(f"code {code}, vtune {tune}: both driven runs have the same amplitude")

        def at(amplitude_star, key):
            share = (amplitude_star - first["amplitude"]) / (second["amplitude"] - first["amplitude"])
            return first[key] + share * (second[key] - first[key])

        def residual(amplitude_star):
            capacitance = at(amplitude_star, "c") + self.coil["c_winding"] / 2
            return at(amplitude_star, "g") + self.coil["r_coil"] * capacitance / self.coil["l_coil"]

        slope = (residual(second["amplitude"]) - residual(first["amplitude"])) / (second["amplitude"] - first["amplitude"])
        if slope <= 0:
            raise BenchError(f"code {code}, vtune {tune}: the in-phase admittance does not rise with amplitude")
        amplitude_star = second["amplitude"] - residual(second["amplitude"]) / slope
        if not 0.5 * first["amplitude"] < amplitude_star < 2 * first["amplitude"]:
            raise BenchError(f"code {code}, vtune {tune}: the balance amplitude {amplitude_star:.3f} V lies far "
                             f"outside the driven runs")
        point = {key: at(amplitude_star, key) for key in ("c", "g", "i_tail", "top", "common")}
        point["amplitude"] = amplitude_star
        point["third"] = self.tank_third(second)

        # loss that puts the model's own balance at the same amplitude
        total = point["c"] + self.coil["c_winding"] / 2
        point["g_loss"] = (tanh_fundamental(amplitude_star, gm, point["i_tail"]) / amplitude_star
                           - self.coil["r_coil"] * total / self.coil["l_coil"])
        point["frequency"] = steady_state(point["c"], max(point["g_loss"], 0.0), point["i_tail"], gm, self.coil)[0]
        print(f"code {code} vtune {tune}: balance at {amplitude_star:.4f} V with a third harmonic of "
              f"{abs(point['third']):.4f} V, C {point['c'] * 1e15:.2f} fF, tail {point['i_tail'] * 1e3:.3f} mA, "
              f"model loss {point['g_loss'] * 1e3:.3f} mS", flush=True)
        return point

    # run the compiled model
    def model_frequencies(self, params, codes, tune):
        """The model's frequency and swing at each code. The deck carries the tail
        schematic, as every deck without the core does, and leaves it unused."""
        body = "\n".join([
            ".model oratank_fit oratank_vco " + " ".join(f"{key}={value:.8g}" for key, value in params.items()),
            ".param code=0 vt=0.55",
            ".param band2_level={floor(code/4)} band1_level={floor(code/2)-2*floor(code/4)} "
            "band0_level={code-2*floor(code/2)}",
            "vtune vtune 0 {vt}", "vband2 band2 0 {vdd*band2_level}", "vband1 band1 0 {vdd*band1_level}",
            "vband0 band0 0 {vdd*band0_level}", "vtrim1 trim1 0 {vdd}", "vtrim0 trim0 0 0",
            "nvco tank_p tank_n vtune band2 band1 band0 trim1 trim0 0 oratank_fit",
            f".ic v(tank_p)={params['v_cm'] + 0.05:.4f} v(tank_n)={params['v_cm'] - 0.05:.4f}"])
        control = []
        for code in codes:
            control += [f"alterparam code={code}", f"alterparam vt={tune}", "reset",
                        f"tran 1p {MODEL_STOP_S:.4g} 0 1p uic", f"wrdata model_{code}.txt v(tank_p)-v(tank_n)"]
        self.run("model", body, "\n".join(control), core=False)
        found = {}
        for code in codes:
            t, v = read_wrdata(self.folder / f"model_{code}.txt")
            keep = t >= MODEL_SETTLE_S
            if np.ptp(v[keep]) < 0.1:
                raise BenchError(f"the model does not oscillate at code {code}")
            found[code] = (carrier_frequency(t[keep], v[keep]), np.ptp(v[keep]) / 2)
        return found


def fit(bench):
    """Model parameters of one corner, and the comparison with the transistors."""
    coil = bench.coil
    bias = bench.bias_current()
    gm = bench.quiescent_gm()
    print(f"core bias branches with en low {bias * 1e3:.3f} mA, pair gm {gm * 1e3:.2f} mS", flush=True)

    # capacitance, tail current and loss per code at mid tune
    points = {}
    amplitude, frequency = FIRST_DRIVE
    third = None
    for code in CODES:
        points[code] = bench.balance(code, MID_TUNE, amplitude, frequency, bias, gm, third)
        amplitude, frequency, third = (points[code][key] for key in ("amplitude", "frequency", "third"))

    # binary band bank from the eight codes
    matrix = np.array([[1.0, *bits(code)] for code in CODES])
    solution, *_ = np.linalg.lstsq(matrix, np.array([points[code]["c"] for code in CODES]), rcond=None)
    fixed_mid, band0, band1, band2 = solution

    # varactor curve at one code
    varactor = {MID_TUNE: points[VARACTOR_CODE]["c"]}
    for tune in VARACTOR_TUNES:
        point = points[VARACTOR_CODE]
        varactor[tune] = bench.balance(VARACTOR_CODE, tune, point["amplitude"], point["frequency"], bias, gm,
                                       point["third"])["c"]
    tunes = np.array(sorted(varactor))
    femto = np.array([varactor[tune] for tune in tunes]) * 1e15
    result = least_squares(lambda p: p[0] + varactor_curve(tunes, p[1], p[2], p[3]) - femto,
                           [femto.mean(), femto[0] - femto[-1], MID_TUNE, 0.3],
                           bounds=([0, 0, -1, 0.02], [np.inf, np.inf, 2, 5]))
    if not result.success:
        raise BenchError(f"the varactor fit did not converge: {result.message}")
    _, span, centre, width = result.x
    span *= 1e-15
    worst = float(np.max(np.abs(result.fun)))
    print(f"varactor: span {span * 1e15:.1f} fF, centre {centre:.3f} V, width {width:.3f} V, "
          f"worst residual {worst:.2f} fF", flush=True)

    params = coil | {
        "c_fixed": fixed_mid - varactor_curve(MID_TUNE, span, centre, width),
        "c_band0": band0, "c_band1": band1, "c_band2": band2,
        "c_var_span": span, "v_var": centre, "v_width": width,
        # At ss_cold the driven runs need more fundamental current than a tanh limited
        # by the period-average tail current gives, and the loss that would balance
        # them is negative: the model keeps no loss there and its swing runs low.
        "g_loss": max(float(np.mean([points[code]["g_loss"] for code in CODES])), 0.0),
        "i_tail": float(np.mean([points[code]["i_tail"] for code in CODES])),
        "gm": gm, "v_cm": float(np.mean([points[code]["common"] for code in CODES])),
    }
    (bench.folder / "model_fit.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", "unknown"), "params": params}, indent=1) + "\n")

    # the model and the transistors at every code
    model = bench.model_frequencies(params, CODES, MID_TUNE)
    figures = []
    for code in CODES:
        transistors = bench.frequency(code, MID_TUNE, OSCILLATOR_STOP_S)
        error = 100 * abs(model[code][0] - transistors) / transistors
        print(f"code {code}: model {model[code][0] / 1e9:.4f} GHz, transistors {transistors / 1e9:.4f} GHz, "
              f"{error:.3f} % apart", flush=True)
        figures += [("freq_error_pct", error), ("f_model_ghz", model[code][0] / 1e9),
                    ("f_transistors_ghz", transistors / 1e9), ("model_swing_v", model[code][1]),
            ("driven_swing_v", points[code]["amplitude"])]
    return figures + [
        ("c_fixed_ff", params["c_fixed"] * 1e15), ("band_step_ff", band0 * 1e15),
        ("band1_ff", band1 * 1e15), ("band2_ff", band2 * 1e15), ("varactor_span_ff", span * 1e15),
        ("varactor_centre_v", centre), ("varactor_width_v", width), ("varactor_residual_ff", worst),
        ("g_loss_ms", params["g_loss"] * 1e3),
        ("g_loss_mean_ms", float(np.mean([points[code]["g_loss"] for code in CODES])) * 1e3),
        ("i_tail_ma", params["i_tail"] * 1e3), ("gm_ms", gm * 1e3), ("v_cm_v", params["v_cm"]),
        ("model_gate_shift_mv", max(bench.driven_shifts + bench.gate_shifts)), ("model_runs", bench.runs)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    return run_command(lambda: from_environment(ModelBench), fit)


if __name__ == "__main__":
    sys.exit(main())
