"""The filter's testbench, its calibration and the figures measured at the calibrated point."""

import fcntl
import hashlib
import json
import math
import os
import pickle
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from namlay.bench import calibrate as calibration
from namlay.bench.ac import AcBench, read_table, signoff_environment
from namlay.errors import NamlayError
from namlay.sim import measure
from namlay.size import filter as sizing_file

ROOT = Path(__file__).resolve().parents[2]
CELLS = (ROOT / "cells" / "ccap50f.spice", ROOT / "cells" / "bpf.spice")
MAX_SUPPLY_A = 10e-3

TESTBENCH = ROOT / "benches" / "bpf_testbench.spi"

# Under signoff the s21, noise, kick and compress benches each calibrate the same netlist at the same
# corner and sample, so the first to finish leaves its outcome here for the others. The key holds
# every input of the calibration and the code that runs it.
CALIBRATIONS = ROOT / "build" / "calibration"
CALIBRATION_CODE = tuple(ROOT / "namlay" / folder / name for folder, name in (
    ("bench", "ac.py"), ("bench", "bpf.py"), ("bench", "calibrate.py"), ("sim", "measure.py"), ("sim", "ngspice.py")))

# operating-point figures read through the pins and labelled nets only, so they hold on an
# extracted netlist too
OP = {
    "idd": "-i(vdd)",
    "vin": "v(in)", "vout": "v(out)",
    "vx1": "v(xdut.x1)", "vp1": "v(xdut.p1)", "vx2": "v(xdut.x2)", "vp2": "v(xdut.p2)",
}


# M1 and M3 of both inductors, found by model and nets

HEADROOM_MODEL = "sg13_lv_nmos"
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}


@dataclass(frozen=True)
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float

    def size(self):
        return f"{self.name} (w={self.width * 1e6:.4g}u l={self.length * 1e6:.4g}u)"


def _spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * _SCALE.get(match.group(2) or "", 1.0)


def _logical_lines(text, where):
    """(where, line) for each line of a SPICE text, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r";.*|(?<=\s)\$(?=\s|$).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NamlayError(f"{where} begins with a continuation line: {raw!r}")
            lines[-1] = (where, f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((where, line))
    return lines


def _netlist_lines(text, where, folder, seen=()):
    """The lines in the order ngspice reads them, with each .include read in its place."""
    found = []
    for place, line in _logical_lines(text, where):
        include = re.fullmatch(r"\.inc(?:lude)?\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))", line, re.I)
        if not include:
            found.append((place, line))
            continue
        path = Path(next(part for part in include.groups() if part))
        path = path if path.is_absolute() else folder / path
        found += _file_lines(path, seen)
    return found


def _file_lines(path, seen=()):
    path = Path(path).resolve()
    if path in seen:
        raise NamlayError(f"{path} includes itself")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NamlayError(f"cannot read the netlist {path}: {error}") from None
    return _netlist_lines(text, str(path), path.parent, (*seen, path))


def filter_subcircuit(cells, text="", name="bpf"):
    """Where the subcircuit is defined and its body lines. ngspice keeps the first definition, and
    reads the cells files before the text, so the search goes in that order."""
    lines = [entry for path in cells for entry in _file_lines(path)]
    if text:
        lines += _netlist_lines(text, "the cell text", Path.cwd())
    body, where, depth = None, None, 0
    for place, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
                body, where = [], place
            continue
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                return where, body
            depth -= 1
        body.append(line)
    sources = ", ".join([str(path) for path in cells] + (["the cell text"] if text else [])) or "no netlist"
    if body is None:
        raise NamlayError(f"no subcircuit {name} in {sources}")
    raise NamlayError(f"the subcircuit {name} in {where} has no .ends")


def _mosfets(where, lines, model=HEADROOM_MODEL):
    found = []
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        if not words[0].lower().startswith("x"):
            continue
        # the nets, then the subcircuit's name, come before the first parameter
        nets = [word for word in words[1:] if word.lower() != "params:"]
        nets = nets[:next((index for index, word in enumerate(nets) if "=" in word), len(nets))]
        if not nets or nets.pop().lower() != model:
            continue
        if len(nets) != 4:
            raise NamlayError(f"{where}: the {model} line {line!r} has {len(nets)} terminals, not 4")
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            width, length = _spice_number(values["w"]), _spice_number(values["l"])
        except (KeyError, ValueError):
            raise NamlayError(f"{where}: the {model} line {line!r} has no readable w and l") from None
        found.append(Mosfet(words[0].lower(), *(net.lower() for net in nets), width, length))
    return found


def _roles(k):
    """Description and test of M1 and M3 of inductor k."""
    p, x = f"p{k}", f"x{k}"
    return {
        f"m1_{k}": (f"{HEADROOM_MODEL} between P{k} and VSS with its gate not on VSS",
                    lambda device: {device.drain, device.source} == {p, "vss"} and device.gate != "vss"),
        f"m3_{k}": (f"{HEADROOM_MODEL} between X{k} and P{k} with its gate on VD",
                    lambda device: {device.drain, device.source} == {x, p} and device.gate == "vd"),
    }


def headroom_devices(cells, text=""):
    """Instance name of M1 and M3 of each inductor in the filter's subcircuit, lowercased as ngspice
    has it. An extracted netlist renumbers the devices and may swap drain and source, so they are
    found by their nets."""
    where, lines = filter_subcircuit(cells, text)
    mosfets = _mosfets(where, lines)
    found = {}
    for k in (1, 2):
        for role, (description, plays) in _roles(k).items():
            matches = [device for device in mosfets if plays(device)]
            if not matches:
                raise NamlayError(f"no {role.upper()} in subcircuit bpf of {where} (no {description})")
            first = matches[0]
            odd = [device for device in matches
                   if (device.gate, device.bulk, device.width, device.length)
                   != (first.gate, first.bulk, first.width, first.length)]
            if odd:
                raise NamlayError(f"{role.upper()} in subcircuit bpf of {where} is not one device split in fingers: "
                                  f"{first.size()} beside {', '.join(device.size() for device in odd)}")
            # fingers of one device share their bias, so the first one stands for all
            found[role] = first.name
    return found


def headroom_op(devices):
    """V_DSsat of each device that headroom() reads, vdsat1_1 for M1_1."""
    return {f"vdsat{role[1:]}": f"@n.xdut.{name}.n{HEADROOM_MODEL}[vdss]" for role, name in devices.items()}


def headroom(op):
    """Least V_DS - V_DSsat of M1 and of M3 over the two inductors."""
    m1 = min(op["vp1"] - op["vdsat1_1"], op["vp2"] - op["vdsat1_2"])
    m3 = min(op["vx1"] - op["vp1"] - op["vdsat3_1"], op["vx2"] - op["vp2"] - op["vdsat3_2"])
    return m1, m3


KICK_AT_S = 300e-9
KICK_SPAN_S = 100e-9
KICK_STEP_S = 10e-12

# peak source amplitudes of the compression runs, V. At 0.32 V the transient stops with a
# time step too small at ff_cold, so the list ends at 0.24 V.
COMPRESS_AMPLITUDES = (0.002, 0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.06, 0.08, 0.12, 0.16, 0.24)
COMPRESS_SETTLE_S = 30e-9
COMPRESS_CYCLES = 24
COMPRESS_SAMPLES_PER_CYCLE = 40


def _supply_problem(op):
    # ngspice can settle on a false operating point (seen at ff and 85 C with I_VDD of -0.64 A)
    if not 0 <= op["idd"] <= MAX_SUPPLY_A:
        return f"the operating point failed (I_VDD {op['idd'] * 1e6:.4g} uA)"
    return ""


@dataclass
class Calibrated:
    outcome: calibration.Outcome
    ib2: float

    @property
    def point(self):
        return self.outcome.point


class FilterBench:
    """The filter in its testbench, from the committed cells at a corner, or from signoff's header
    and netlist. devices=False leaves out the headroom figures, which read the filter's own devices."""

    def __init__(self, corner=None, header=None, cells=None, cells_text="", folder=None, sizing=None,
                 settings=None, vdd=1.2, log=None, op=None, devices=True, shared=None):
        self.shared = Path(shared) if shared else None
        self.sizing = sizing or sizing_file.load()
        self.settings = settings or calibration.load()
        self.vdd = vdd
        self.log = log
        self.cells_text = cells_text
        # signoff's header sets vdd itself
        self.own_vdd = header is None
        low_vd, low_ib = self.settings.vd_range[0], self.settings.ib_range[0]
        # the deck's own IB2 before the alter lines set it: the bottom of the knob's range, or of IB1's
        low_knob = (self.settings.knob_range or self.settings.ib_range)[0] if self.sizing.split else None
        includes = tuple(cells if cells is not None else CELLS)
        devices_op = headroom_op(headroom_devices(includes, cells_text)) if devices else {}
        self.ac = AcBench(
            "bpf", self.netlist(low_vd, low_ib, low_knob),
            knobs=lambda vd, ib, knob=None: [f"alter vvd dc={vd:.7g}", f"alter iib1 dc={ib:.7g}",
                                             f"alter iib2 dc={self.ib2(ib, knob):.7g}"],
            first="v(xdut.x1)/v(in)", s21="2*v(ol)", second="v(xdut.x2)/v(in)", op={**(op or OP), **devices_op},
            corner=corner, header=header, includes=includes,
            folder=folder, check_op=_supply_problem, headroom=headroom if devices else None)

    @classmethod
    def from_signoff(cls, log=None):
        """The bench inside a signoff command run, which sets these variables."""
        env = signoff_environment()
        folder = Path(env["SIGNOFF_DIR"]) / "runs"
        folder.mkdir(parents=True, exist_ok=True)
        try:
            vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        except ValueError:
            raise NamlayError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
        return cls(header=Path(env["SIGNOFF_HEADER"]), cells=(Path(env["SIGNOFF_NETLIST"]),),
                   folder=folder, vdd=vdd, log=log, shared=CALIBRATIONS)

    @property
    def runs(self):
        return self.ac.runs

    def ib2(self, ib, knob=None):
        """IB2 at a point: the loss knob where IB2 is one, else the sizing's ratio of IB1."""
        if not self.sizing.split:
            return self.sizing.ib_ratio * ib
        if knob is None:
            raise NamlayError("IB2 is the loss knob of this filter, so every point needs its value")
        return knob

    def evaluate(self, points, label="sweep"):
        return self.ac.evaluate(points, label)

    def calibrate(self, ib_start=None, knob=None):
        """The calibration; where IB2 is the loss knob, a given knob holds it there, else it is tuned."""
        tune = self.sizing.split and knob is None
        if self.sizing.split and tune and not self.settings.knob_range:
            raise NamlayError("IB2 is the loss knob of this filter, but the calibration settings give no knob range")
        if self.shared is None:
            return self._calibrate(ib_start, knob, tune)
        self.shared.mkdir(parents=True, exist_ok=True)
        key = self.calibration_key(ib_start, knob)
        path = self.shared / f"{key}.pickle"
        with open(self.shared / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if path.is_file():
                try:
                    found = pickle.loads(path.read_bytes())
                except (pickle.UnpicklingError, EOFError, AttributeError, ValueError) as error:
                    raise NamlayError(f"the shared calibration {path} is garbled ({error}); delete it") from None
                if not isinstance(found, Calibrated):
                    raise NamlayError(f"the shared calibration {path} holds no calibrated point; delete it")
                if self.log:
                    self.log(f"calibration: taken from {path}, run by an earlier bench on the same inputs")
                return found
            found = self._calibrate(ib_start, knob, tune)
            partial = path.with_name(path.name + ".partial")
            partial.write_bytes(pickle.dumps(found))
            partial.replace(path)
            return found

    def _calibrate(self, ib_start, knob, tune):
        outcome = calibration.calibrate(lambda points: self.evaluate(points, "calibration"), self.settings,
                                        ib_start, self.log, knob=knob if self.sizing.split else None,
                                        tune_knob=tune)
        return Calibrated(outcome, self.ib2(outcome.ib, outcome.knob))

    def calibration_key(self, ib_start=None, knob=None):
        """A digest of every input of the calibration: the deck's parts, the settings, the sizing
        and the code that runs it. Comment lines of the cells files are left out, since signoff
        names the bench in them."""
        digest = hashlib.sha256()
        for part in (repr(self.settings), repr(self.sizing), repr(self.vdd), repr(ib_start), repr(knob),
                     self.cells_text, self.ac.netlist, repr(self.ac.corner), repr(sorted(self.ac.op.items())),
                     repr(self.ac.sweep), self.ac.first, self.ac.s21, self.ac.second):
            digest.update(part.encode() + b"\0")
        files = ([self.ac.header] if self.ac.header else []) + [TESTBENCH, *CALIBRATION_CODE]
        for path in files:
            digest.update(Path(path).read_bytes() + b"\0")
        for path in self.ac.includes:
            lines = Path(path).read_text().splitlines()
            digest.update("\n".join(line for line in lines if not line.startswith("*")).encode() + b"\0")
        return digest.hexdigest()[:32]

    def netlist(self, vd, ib, knob=None):
        lines = [f".param vd_set={vd:.7g} ib1_set={ib:.7g} ib2_set={self.ib2(ib, knob):.7g}"]
        if self.own_vdd:
            lines.append(f".param vdd={self.vdd:.6g}")
        return "\n".join(lines) + "\n" + self.cells_text + f".include {TESTBENCH}\n"

    # figures at the calibrated point

    def noise_figure(self, point):
        f0 = point.f0_hz
        if f0 is None:
            raise NamlayError("the calibrated point has no centre frequency, so no noise figure can be taken")
        control = "\n".join([f"noise v(ol) vs lin 1 {f0:.7g} {f0:.7g}", "setplot noise1",
                             "print inoise_spectrum"])
        result = self.ac.run("noise", self.netlist(point.vd, point.ib, point.knob), control)
        return measure.noise_figure_db(result["inoise_spectrum"])

    def kick_netlist(self, point):
        """Power-up with VDD, then VD, then the control currents, with the DC blocks precharged to the
        s21 operating point, then a 1 mV, 100 ps kick at the source."""
        op = point.op
        ib2 = self.ib2(point.ib, point.knob)
        return self.cells_text + f"""
XDUT IN OUT IB1 IB2 VD VDD 0 bpf
VDD VDD 0 pwl(0 0 10n {self.vdd:.6g})
VVD VD 0 pwl(0 0 20n 0 30n {point.vd:.7g})
IIB1 IB1 0 pwl(0 0 40n 0 60n {point.ib:.7g})
IIB2 IB2 0 pwl(0 0 40n 0 60n {ib2:.7g})
VS SRC 0 pulse(0 1m {KICK_AT_S:.6g} 10p 10p 100p 1)
RS SRC SIN 1k
CS SIN IN 1p ic={-op['vin']:.7g}
CL OUT OL 1p ic={op['vout']:.7g}
RL OL 0 1k
"""

    def ring_ratio(self, point):
        stop = KICK_AT_S + KICK_SPAN_S
        control = "\n".join([f"tran {KICK_STEP_S:.3g} {stop:.6g} {KICK_AT_S - 20e-9:.6g} {KICK_STEP_S:.3g} uic",
                             "let vo = v(out)", "wrdata kick.txt vo"])

        def read(result, folder):
            path = folder / "kick.txt"
            if not path.is_file():
                raise NamlayError(f"the kick run wrote no waveform{result._why()}")
            return np.loadtxt(path)

        data = self.ac.run("kick", self.kick_netlist(point), control, read)
        time, wave = data[:, 0], data[:, 1]
        keep = np.concatenate(([True], np.diff(time) > 0))
        return measure.ring_ratio(time[keep], wave[keep], KICK_AT_S, point.op["vout"], span_s=KICK_SPAN_S)

    def compression(self, point, amplitudes=COMPRESS_AMPLITUDES):
        """Fundamental at IN and OUT at f0 for each source amplitude, then the 1 dB point."""
        f0 = point.f0_hz
        if f0 is None:
            raise NamlayError("the calibrated point has no centre frequency, so no compression can be taken")
        period = 1 / f0
        start = COMPRESS_SETTLE_S
        stop = start + COMPRESS_CYCLES * period
        step = period / COMPRESS_SAMPLES_PER_CYCLE
        netlist = self.netlist(point.vd, point.ib, point.knob)
        # The joins between the segments of the long resistors are high-impedance nodes with a few
        # tenths of a fF, and on the extracted filter every other transient stopped at its first
        # step (time step too small there). 1 TOhm from every node to ground lets it start.
        lines = ["option rshunt=1e12"]
        for index, amplitude in enumerate(amplitudes):
            lines += [f"alter @vs[sin] = [ 0 {amplitude:.6g} {f0:.7g} ]",
                      f"tran {step:.4g} {stop + 0.2e-9:.7g} {start - 1e-9:.7g} {step:.4g}",
                      "let vi = v(in)", "let vo = v(out)", f"wrdata tran_{index}.txt vi vo", "destroy all"]

        def read(result, folder):
            found = []
            for index in range(len(amplitudes)):
                path = folder / f"tran_{index}.txt"
                if not path.is_file():
                    raise NamlayError(f"the compression run wrote no {path.name}{result._why()}")
                found.append(np.loadtxt(path))
            return found

        waves = self.ac.run("compress", netlist, "\n".join(lines), read)
        inputs, gains = [], []
        for data in waves:
            time = data[:, 0]
            keep = np.concatenate(([True], np.diff(time) > 0))
            amplitude_in = measure.fundamental(time[keep], data[keep, 1], f0, start, COMPRESS_CYCLES)
            amplitude_out = measure.fundamental(time[keep], data[keep, 3], f0, start, COMPRESS_CYCLES)
            inputs.append(amplitude_in)
            gains.append(20 * math.log10(max(amplitude_out, measure.FLOOR) / max(amplitude_in, measure.FLOOR)))
        return inputs, gains, measure.compression_point(inputs, gains)


def s21_figures(calibrated):
    """The figures of the s21 bench, with the calibrated point beside them."""
    outcome = calibrated.outcome
    point = outcome.point
    band = point.passband
    figures = {"vd_v": outcome.vd, "ib1_ua": outcome.ib * 1e6, "ib2_ua": calibrated.ib2 * 1e6,
               "x1_peak_db": point.first_peak_db,
               # where each resonator peaks for the input, so a sample that detunes one of them shows (R25)
               "x1_peak_ghz": point.first_peak_hz / 1e9, "x2_peak_ghz": point.second_peak_hz / 1e9,
               "calibration_met": 1.0 if outcome.met else 0.0,
               "runs": float(outcome.runs)}
    if outcome.window:
        figures.update(vd_low_v=outcome.window[0], vd_high_v=outcome.window[1])
    if point.headroom:
        figures.update(headroom_m1_mv=point.headroom[0] * 1e3, headroom_m3_mv=point.headroom[1] * 1e3)
    if "idd" in point.op:
        figures["idd_ua"] = point.op["idd"] * 1e6
    for name in ("vin", "vout", "vx1", "vp1", "vx2", "vp2"):
        if name in point.op:
            figures[f"{name}_v"] = point.op[name]
    if band is None or band.dead:
        # Without two -3 dB edges there is no centre. The maximum of S21 and its frequency are
        # printed instead, so the rows fail on a number rather than on a missing figure.
        figures["band_measured"] = 0.0
        if point.s21 is not None:
            magnitude = 20 * np.log10(np.maximum(np.abs(point.s21), measure.FLOOR))
            peak = int(np.argmax(magnitude))
            figures.update(gain_db=float(magnitude[peak]), f0_ghz=float(point.freq[peak]) / 1e9)
        else:
            # no operating point, so no S21: the floor and a centre at 0 Hz fail the rows on a number
            figures.update(gain_db=20 * math.log10(measure.FLOOR), f0_ghz=0.0)
        return figures
    figures["band_measured"] = 1.0
    figures["gain_db"] = band.gain_db
    if not band.dead:
        figures.update(f0_ghz=band.f0_hz / 1e9, bw_mhz=band.bw_hz / 1e6, ripple_db=band.ripple_db,
                       peak_ghz=band.peak_hz / 1e9, delay_ns=point.delay_s * 1e9)
        if band.spur_db is not None:
            figures["spur_db"] = band.spur_db
    return figures


def print_figures(figures, stream=None):
    """Each figure as a "name = number" line; one that is not a number is left out, so its row
    fails as missing."""
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}", file=stream, flush=True)


# the committed typical point, read by the mc and startup decks, which signoff runs on the extracted filter

POINT = ROOT / "specs" / "bpf_point.spi"
EXTRACTED = ROOT / "build" / "extracted" / "bpf.spice"
_POINT_LINE = re.compile(r"^\.param\s+vd_typ=(\S+)\s+ib1_typ=(\S+)\s+ib2_typ=(\S+)\s*$", re.M)


def point_text(calibrated, corner, source="the schematic"):
    outcome, band = calibrated.outcome, calibrated.point.passband
    figures = (f"centre {band.f0_hz / 1e9:.4f} GHz, gain {band.gain_db:.2f} dB"
               if band is not None and not band.dead else "no centre")
    return (f"* typical calibrated point of the filter, {corner} on {source} ({figures})\n"
            "* written by namlay bench point; do not edit by hand\n"
            f".param vd_typ={outcome.vd:.7g} ib1_typ={outcome.ib:.7g} ib2_typ={calibrated.ib2:.7g}\n")


def read_point(path=POINT):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NamlayError(f"cannot read the typical point {path}: {error}") from None
    match = _POINT_LINE.search(text)
    if not match:
        raise NamlayError(f"{path} holds no '.param vd_typ=... ib1_typ=... ib2_typ=...' line")
    try:
        return tuple(float(value) for value in match.groups())
    except ValueError:
        raise NamlayError(f"{path} has a garbled value in {match.group(0)!r}") from None


# the calibrated point of every corner, read by the zin bench and the DC-state test

CORNER_POINTS = ROOT / "specs" / "bpf_corners.toml"


def corners_text(calibrated):
    """calibrated maps each corner's name to its Calibrated point."""
    lines = ["# calibrated point of the filter at each corner of the specification, on the schematic",
             "# written by namlay bench point; do not edit by hand"]
    for corner, found in calibrated.items():
        outcome, band = found.outcome, found.point.passband
        window = outcome.window
        lines += ["", f"[{corner}]", f"vd = {outcome.vd:.7g}", f"ib1 = {outcome.ib:.7g}", f"ib2 = {found.ib2:.7g}",
                  f"vd_window = [{window[0]:.7g}, {window[1]:.7g}]" if window else "vd_window = []"]
        if band is not None and not band.dead:
            lines += [f"f0_ghz = {band.f0_hz / 1e9:.4f}", f"gain_db = {band.gain_db:.2f}"]
        lines.append(f"problem = {json.dumps(outcome.problem)}")
    return "\n".join(lines) + "\n"


def read_corner_point(corner, path=CORNER_POINTS):
    """(vd, ib1, ib2) of a corner from the committed file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NamlayError(f"cannot read the corner points {path}: {error}") from None
    if corner not in data:
        raise NamlayError(f"{path} has no point for corner '{corner}' (it has: {', '.join(data) or 'none'})")
    entry = data[corner]
    try:
        values = tuple(float(entry[name]) for name in ("vd", "ib1", "ib2"))
    except (KeyError, TypeError, ValueError) as error:
        raise NamlayError(f"the point of corner '{corner}' in {path} is incomplete or garbled ({error})") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise NamlayError(f"the point of corner '{corner}' in {path} is out of range: {values}")
    return values


def _table(folder, name, columns):
    return read_table(Path(folder) / name, columns)


def post_mc(folder):
    """Centre of the mc deck's S21 (wrdata mc_s21.txt of its real and imaginary parts)."""
    data = _table(folder, "mc_s21.txt", 4)
    band = measure.passband(data[:, 0], data[:, 1] + 1j * data[:, 3])
    if band.dead:
        return {"gain_db": band.gain_db}
    return {"f0_ghz": band.f0_hz / 1e9, "gain_db": band.gain_db}


# the last input to step on in each order of the startup decks, from which settling is timed
STARTUP_STEPS_S = {"startup": 10e-9, "startup_late_vd": 60e-9}
STARTUP_TOLERANCE = 0.01


def post_startup(folder, deck="startup"):
    """Settling of the supply current and V(X1) after the last input steps on (the control currents
    in startup, VD in startup_late_vd), judged against the values at the end, and whether the end
    matches the operating point."""
    if deck not in STARTUP_STEPS_S:
        raise NamlayError(f"no startup deck '{deck}' (known: {', '.join(STARTUP_STEPS_S)})")
    step = STARTUP_STEPS_S[deck]
    data = _table(folder, f"{deck}.txt", 4)
    time, supply, x1 = data[:, 0], data[:, 1], data[:, 3]
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, supply, x1 = time[keep], supply[keep], x1[keep]
    path = Path(folder) / f"{deck}_op.txt"
    try:
        supply_op, x1_op = (float(value) for value in path.read_text().split())
    except (OSError, ValueError) as error:
        raise NamlayError(f"cannot read the operating point {path}: {error}") from None

    settle = max(measure.settle_time(time, supply, step, supply[-1], STARTUP_TOLERANCE),
                 measure.settle_time(time, x1, step, x1[-1], STARTUP_TOLERANCE))
    started = (abs(supply[-1] - supply_op) <= STARTUP_TOLERANCE * abs(supply_op)
               and abs(x1[-1] - x1_op) <= STARTUP_TOLERANCE * abs(x1_op))
    return {"settle_ns": settle * 1e9, "started": 1.0 if started else 0.0,
            "idd_ua": supply[-1] * 1e6, "vx1_v": x1[-1]}
