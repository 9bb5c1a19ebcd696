# Phase-noise estimate bench
"""Tunes the VCO to 2.5 GHz, then estimates its phase noise at 1 MHz and its 1/f3 corner."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from oratank import phase_noise
from oratank.sideband import carrier_frequency, ki_from_beta, modulation, sidebands, tones
from oratank.waveform import WaveformError, read_table, read_wrdata

TARGET_HZ = 2.5e9
TOLERANCE_HZ = 5e6
TUNE_RANGE = (0.2, 0.9)
INJECTION_V = 0.1
SETTLE_S = 30e-9
CORNER_SPAN_HZ = 100e6
TAIL_DRAIN = "tail_drain"
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|cannot compute|undefined parameter",
                    re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    """A run that gives no figure."""


class Bench:
    def __init__(self, root, folder, header, netlist, vdd, temp_c):
        self.root, self.folder = Path(root).resolve(), Path(folder)
        self.header, self.netlist = Path(header), Path(netlist)
        self.vdd, self.temp_k = vdd, temp_c + 273.15
        self.runs = 0
        hot = (self.root / "benches" / "hot_varactor.spice").read_text()
        self.hot_varactor = "\n".join(line for line in hot.splitlines() if not line.startswith("*"))

    def run(self, name, body, control):
        """Write and run one deck; return its log text, or raise on any ngspice error."""
        self.runs += 1
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(f"* pn bench {name}\n.include {self.header}\n.include {self.netlist}\n{body}\n"
                        f".control\n{control}\n.endc\n.end\n")
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=False)
        text = log.read_text(errors="replace")
        found = ERRORS.search(text)
        if done.returncode != 0 or found:
            reason = found[0].strip() if found else f"exit code {done.returncode}"
            raise BenchError(f"ngspice failed in {name}: {reason}; see {log}")
        if "transient op" in text.lower():
            raise BenchError(f"{name}: the operating point converged only through the transient fallback")
        return text

    def circuit(self, code, tune, extra=""):
        return (f".include {self.root}/benches/fixture.spice\n.param code={code} vt={tune}\n"
                f"vdd vdd 0 {{vdd}}\nven en_src 0 {{vdd}}\n{extra}")

    # frequency at one code and tuning voltage
    def frequency(self, code, tune):
        name = f"tune_{code}_{tune:.4f}"
        kick = "vkick kick 0 pwl(0 0 0.5n 0 0.55n 0.6)\nckick kick xdut.tank_p 0.1p\n"
        self.run(name, self.circuit(code, tune, kick),
                 f"{self.hot_varactor}\nsave xdut.tank_p xdut.tank_n\ntran 2p 30n 0 4p\n"
                 f"wrdata {name}.txt v(xdut.tank_p)-v(xdut.tank_n)")
        t, v = read_wrdata(self.folder / f"{name}.txt")
        keep = t >= 18e-9
        frequency = carrier_frequency(t[keep], v[keep])
        print(f"code {code} vtune {tune:.4f} V: {frequency / 1e9:.4f} GHz", flush=True)
        return frequency

    def tune(self):
        """Band code and tuning voltage for the target, as the PLL would find them."""
        code, visited = 4, set()
        while True:
            if code in visited or not 0 <= code <= 7:
                raise BenchError(f"{TARGET_HZ / 1e9} GHz lies in no band")
            visited.add(code)
            low, high = (self.frequency(code, tune) for tune in TUNE_RANGE)
            if low <= TARGET_HZ <= high:
                break
            code += -1 if high < TARGET_HZ else 1
        return code, *self.solve_tune(code, low, high)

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
    def injection(self, code, tune, fm):
        stop = SETTLE_S + 2 / fm + 2e-9
        extra = ("vkick kick 0 pwl(0 0 0.5n 0 0.55n 0.6)\nckick kick xdut.tank_p 0.1p\n"
                 f"vinj inj 0 sin(0 {INJECTION_V} {fm})\ncinj inj inj_c 100p\nrinj inj_c inj_r 1k\n"
                 "vprobe inj_r xdut.xcore.top 0\n")
        self.run("inject", self.circuit(code, tune, extra),
                 f"{self.hot_varactor}\nsave xdut.tank_p xdut.tank_n vprobe#branch vtune xdut.xcore.top\n"
                 f"tran 2p {stop:.4g} 0 4p\n"
                 "wrdata inject.txt v(xdut.tank_p)-v(xdut.tank_n) i(vprobe) v(vtune) "
                 "(v(xdut.tank_p)+v(xdut.tank_n))/2 v(xdut.xcore.top)")
        t, difference, current, vtune, common, top = read_wrdata(self.folder / "inject.txt", columns=10)
        keep = t >= SETTLE_S
        t, difference, current, vtune, common, top = (x[keep] for x in (t, difference, current, vtune, common, top))
        bands = sidebands(t, difference, fm)
        beta, _ = modulation(bands)
        window = t >= t[-1] - 2 / fm
        amplitude = abs(tones(t[window], current[window], [fm])[0])
        follow = abs(tones(t[window], vtune[window], [fm])[0]) / abs(tones(t[window], common[window], [fm])[0])
        return {
            "f0": bands.f0, "swing": abs(bands.carrier), "ki": ki_from_beta(beta, fm, amplitude),
            "current": amplitude, "follow": follow, "top": float(np.mean(top[window])),
        }

    # quiescent .noise and tank admittance
    def quiescent(self, code, tune, f0, pair_devices):
        gm = " ".join(f"@{device}[gm]" for device in pair_devices)
        text = self.run("quiescent", self.circuit(code, tune, "iz xdut.tank_n xdut.tank_p dc 0 ac 1\n"),
                        f"{self.hot_varactor}\nop\nprint v(xdut.xcore.xtail.{TAIL_DRAIN}) v(xdut.xcore.top) {gm}\n"
                        f"ac lin 5 {f0 * 0.99} {f0 * 1.01}\n"
                        "let zr = real(v(xdut.tank_p)-v(xdut.tank_n))\nlet zi = imag(v(xdut.tank_p)-v(xdut.tank_n))\n"
                        "wrdata impedance.txt zr zi\n"
                        f"noise v(xdut.tank_p, xdut.tank_n) iz lin 3 {f0 * 0.999} {f0 * 1.001} 1\n"
                        "setplot noise1\nset wr_vecnames\nset wr_singlescale\nwrdata contributions.txt all")
        values = dict(re.findall(r"(?m)^(\S+) = ([-+\d.eE]+)\s*$", text))
        drain = _value(values, f"v(xdut.xcore.xtail.{TAIL_DRAIN})")
        top = _value(values, "v(xdut.xcore.top)")
        gms = [_value(values, f"@{device}[gm]") for device in pair_devices]
        freqs, (real, imag) = read_table(self.folder / "impedance.txt", columns=4, min_points=5)
        return {"vsd": self.vdd - drain, "top": top, "gm": gms, "freqs": freqs, "z": real + 1j * imag,
                "contributions": read_contributions(self.folder / "contributions.txt")}

    # tail noise current with top held at its oscillating average
    def tail_noise(self, top, name="tail_noise"):
        body = ("vdd vdd 0 {vdd}\niref 0 iref dc 50u ac 1\nrref iref 0 1meg\ncref iref 0 1p\n"
                "ren vdd en 1k\nrtrim1 vdd trim1 1k\nrtrim0 trim0 0 1k\n"
                "xtail iref en trim1 trim0 top vdd 0 vco_tail\n"
                f"vhold hold 0 {top:.6f}\nvsense top hold 0\nhsense sense 0 vsense 1\n")
        self.run(name, body, "noise v(sense) iref dec 20 100 1e10 1\nsetplot noise1\n"
                 f"set wr_vecnames\nset wr_singlescale\nwrdata {name}.txt all")
        return split_tail_noise(*read_spectra(self.folder / f"{name}.txt"))


def _value(values, name):
    for key, value in values.items():
        if key.lower() == name.lower():
            return float(value)
    raise BenchError(f"{name} was not printed")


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
        owner = next((total for total in totals if name.startswith(total + "_")), None)
        if owner is None:
            if LOW_FREQUENCY_PARTS.search(name):
                low += density ** 2
        elif not LOW_FREQUENCY_PARTS.search(owner) and re.search(r"(?i)flicker|1/f|1overf", name[len(owner):]):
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


def pair_devices(netlist):
    """ngspice paths of the vco_pair transistors in the quiescent deck."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+vco_pair\b.*?$(.*?)^\.ends", text)
    if not body:
        raise BenchError("vco_pair is not in the netlist")
    devices = []
    for line in body[1].splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 5 and re.match(r"sg13_lv_[np]mos", words[5]):
            devices.append(f"n.xdut.xcore.xpair.{words[0].lower()}.n{words[5].lower()}")
    if not devices:
        raise BenchError("vco_pair holds no transistor")
    return devices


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


def rerun_bench(folder):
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
    target = folder / "ki_fm"
    target.mkdir(exist_ok=True)
    return Bench(Path.cwd(), target, folder / "header.spice", folder / "cells.spice", float(vdd[1]), float(temp[1]))


def compare_fm(bench, tones_hz):
    """KI at each injected tone, at the tuned point."""
    code, tune, _ = bench.tune()
    return {f"ki_{fm / 1e6:g}mhz_mhz_per_ma": bench.injection(code, tune, fm)["ki"] * 1e-9 for fm in tones_hz}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--fm", type=float, default=20e6, help="injected tone, Hz")
    parser.add_argument("--rerun", metavar="FOLDER",
                        help="compare KI at --fm and 20 MHz, reusing the header and cells of an earlier pn run")
    options = parser.parse_args(argv)
    try:
        if options.rerun:
            bench = rerun_bench(options.rerun)
        else:
            environment = os.environ
            bench = Bench(Path.cwd(), environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"],
                          environment["SIGNOFF_NETLIST"], float(environment["SIGNOFF_VDD"]),
                          float(environment["SIGNOFF_TEMP"]))
    except KeyError as error:
        print(f"error: {error} is not set; run this as a signoff command bench", file=sys.stderr)
        return 2
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        figures = compare_fm(bench, (options.fm, 20e6)) if options.rerun else estimate(bench, options.fm)
    except (BenchError, WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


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


def estimate(bench, fm):
    # tune to the target
    print("tuning to 2.5 GHz", flush=True)
    code, tune, _ = bench.tune()

    # sidebands, swing and the oscillating V(top)
    print(f"injecting {fm / 1e6:g} MHz into top", flush=True)
    injected = bench.injection(code, tune, fm)

    # quiescent noise and tank
    print("quiescent .noise and tank admittance", flush=True)
    devices = pair_devices(bench.netlist)
    quiet = bench.quiescent(code, tune, injected["f0"], devices)
    nmos = [gm for device, gm in zip(devices, quiet["gm"]) if "nmos" in device]
    pmos = [gm for device, gm in zip(devices, quiet["gm"]) if "pmos" in device]
    gm_pair = (np.mean(nmos) + np.mean(pmos)) / 2
    resistance, q_loaded = tank_figures(quiet["freqs"], quiet["z"], gm_pair)

    # tail noise at the oscillating V(top)
    print(f"tail .noise with top held at {injected['top']:.4f} V", flush=True)
    freqs, tail, tail_low = bench.tail_noise(injected["top"])

    # The same at the quiescent V(top), for comparison only: at ss_cold the tail sits
    # in triode there and its noise reads low.
    quiescent_freqs, quiescent_tail, _ = bench.tail_noise(quiet["top"], "tail_noise_quiescent")

    # F: pair and tail at the tank against the tank loss, both at f0
    totals = device_totals(quiet["contributions"])
    transimpedance = abs(quiet["z"][len(quiet["z"]) // 2])
    active = sum(v ** 2 for name, v in totals.items() if ".xpair." in name or ".xtail." in name)
    loss = sum(v ** 2 for name, v in totals.items() if ".xpair." not in name and ".xtail." not in name)
    # Tail noise near 2 f0 is mixed down by the commutating pair with the square wave's
    # fundamental, so (2/pi)^2 of its power appears at the tank.
    commutated = (2 / math.pi) ** 2 * phase_noise.noise_at_hz(freqs, tail, 2 * injected["f0"]) ** 2 * transimpedance ** 2
    noise_factor = phase_noise.noise_factor({"active": active + commutated, "loss": loss}, ["active"], ["loss"])

    power = phase_noise.tank_power_w(injected["swing"], resistance)
    figures = noise_figures(injected["f0"], q_loaded, power, phase_noise.db(noise_factor), bench.temp_k,
                            injected["ki"], freqs, tail, tail_low)
    return figures | {
        "f_db": phase_noise.db(noise_factor),
        "ps_dbm": 10 * math.log10(power / 1e-3),
        "q_loaded": q_loaded,
        "ki_mhz_per_ma": injected["ki"] * 1e-9,
        "in_500k_pa": phase_noise.noise_at_hz(freqs, tail, 5e5) * 1e12,
        "in_low_500k_pa": phase_noise.noise_at_hz(freqs, tail_low, 5e5) * 1e12,
        "in_500k_quiescent_pa": phase_noise.noise_at_hz(quiescent_freqs, quiescent_tail, 5e5) * 1e12,
        "vtune_follow_pct": 100 * injected["follow"],
        "vsd_tail_quiescent_mv": 1e3 * quiet["vsd"],
        "pn_f0_ghz": injected["f0"] / 1e9,
        "pn_code": code,
        "pn_vtune_v": tune,
        "pn_swing_v": injected["swing"],
        "pn_top_v": injected["top"],
        "pn_runs": bench.runs,
    }


if __name__ == "__main__":
    sys.exit(main())
