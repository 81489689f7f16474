"""Operating point and AC response of a testbench at a list of knob settings, in one ngspice run."""

import math
import os
import re
import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from namlay.errors import NamlayError
from namlay.sim import measure, ngspice

SWEEP = (0.5e9, 4.5e9, 401)

# how ngspice says that it found no operating point
NO_OPERATING_POINT = re.compile(r"op failed|gmin stepping failed|source stepping failed|singular matrix|"
                                r"iteration limit reached", re.I)


class NoOperatingPoint(NamlayError):
    """ngspice found no operating point in a run."""


def signoff_environment(*extra):
    """The variables that signoff sets for a command bench, with its header and netlist checked."""
    names = (*extra, "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise NamlayError(f"not run by signoff: {', '.join(missing)} unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise NamlayError(f"{name} names {os.environ[name]}, which does not exist")
    return {name: os.environ[name] for name in names}


def read_table(path, columns):
    """The columns of a wrdata file, at least 3 rows of at least the given count."""
    path = Path(path)
    if not path.is_file():
        raise NamlayError(f"the deck wrote no {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NamlayError(f"{path} is garbled ({error})") from None
    if data.shape[1] < columns or data.shape[0] < 3:
        raise NamlayError(f"{path} has shape {data.shape}, expected at least 3 rows of {columns} columns")
    return data


@dataclass
class Point:
    vd: float
    ib: float
    op: dict
    freq: np.ndarray = field(repr=False, default=None)
    s21: np.ndarray = field(repr=False, default=None)
    first: np.ndarray = field(repr=False, default=None)
    passband: measure.Passband = None
    delay_s: float = float("nan")
    first_peak_db: float = float("nan")
    first_peak_hz: float = float("nan")
    first_delay_s: float = float("nan")
    problem: str = ""
    band_problem: str = ""
    headroom: tuple | None = None   # least V_DS - V_DSsat of M1 and of M3, V
    knob: float | None = None       # the loss knob, where the bench has one
    second_peak_hz: float = float("nan")   # peak of the second response, where the bench reads one

    @property
    def f0_hz(self):
        band = self.passband
        if self.problem or self.band_problem or band is None or band.dead:
            return None
        return band.f0_hz

    @property
    def first_stable(self):
        """The first resonator shows a rising phase lag through its peak, as a positive node
        conductance gives; a negative one gives the same magnitude with the slope reversed."""
        return not self.problem and self.first_delay_s > 0

    @property
    def stable(self):
        """The first resonator and S21 both show a rising phase lag through their peaks."""
        return self.first_stable and self.f0_hz is not None and self.delay_s > 0


@dataclass
class AcBench:
    """A testbench whose knobs (V_D, the control current and a loss knob where there is one) are
    set by alter lines.

    knobs(vd, ib) or knobs(vd, ib, knob), for points of two or three values, gives the lines,
    first and s21 are ngspice expressions of the first resonator's response and of S21, and op
    names the operating-point figures to read at each point.
    """
    name: str
    netlist: str
    knobs: object
    first: str
    s21: str
    op: dict = field(default_factory=dict)
    corner: ngspice.Corner | None = None
    header: Path | None = None
    includes: tuple = ()
    folder: Path | None = None
    sweep: tuple = SWEEP
    check_op: object = None
    headroom: object = None     # headroom(op) gives the (M1, M3) margins of a point
    second: str = ""            # an expression of a second resonator's response, whose peak is read too
    runs: int = 0

    def job(self, label, netlist, control):
        if self.header:
            return ngspice.Job(label, netlist, control, header=self.header, includes=self.includes)
        return ngspice.Job(label, netlist, control, self.corner or ngspice.corner("tt"), includes=self.includes)

    def run(self, label, netlist, control, read=None):
        """One ngspice run in a folder of its own; read(result, folder) picks what is needed before
        a temporary folder goes."""
        self.runs += 1
        if self.folder:
            folder = Path(self.folder) / f"{self.runs:04d}_{label.replace(' ', '_')}"
            keep = True
        else:
            folder = Path(tempfile.mkdtemp(prefix=f"namlay-{label.replace(' ', '_')}-"))
            keep = False
        try:
            result = ngspice.run(self.job(label, netlist, control), folder=folder)
            if result.failed:
                kind = NoOperatingPoint if NO_OPERATING_POINT.search(result.failed) else NamlayError
                raise kind(f"{self.name} {label} failed in {folder}: {result.failed}{result._why()}")
            return read(result, folder) if read else result
        finally:
            if not keep:
                shutil.rmtree(folder, ignore_errors=True)

    def _control(self, points):
        start, stop, count = self.sweep
        lines = []
        for index, point in enumerate(points):
            lines += self.knobs(*point) + ["op"]
            for name, expression in self.op.items():
                lines += [f"let {name}_{index} = {expression}", f'echo "{name}_{index} = $&{name}_{index}"']
            lines += [f"ac lin {count} {start:g} {stop:g}",
                      f"let s21 = {self.s21}", f"let first = {self.first}",
                      "let s21re = real(s21)", "let s21im = imag(s21)",
                      "let firstre = real(first)", "let firstim = imag(first)"]
            if self.second:
                lines += [f"let second = {self.second}", "let secondre = real(second)", "let secondim = imag(second)",
                          f"wrdata ac_{index}.txt s21re s21im firstre firstim secondre secondim", "destroy all"]
            else:
                lines += [f"wrdata ac_{index}.txt s21re s21im firstre firstim", "destroy all"]
        return "\n".join(lines)

    def evaluate(self, points, label="sweep"):
        try:
            points = [tuple(float(value) for value in point) for point in points]
        except (TypeError, ValueError) as error:
            raise NamlayError(f"{self.name}: garbled point in {points!r} ({error})") from None
        if any(len(point) not in (2, 3) for point in points):
            raise NamlayError(f"{self.name}: a point is (vd, ib) or (vd, ib, knob), got {points!r}")
        if not points:
            raise NamlayError(f"{self.name}: no points to evaluate")
        try:
            return self.run(label, self.netlist, self._control(points),
                            lambda result, folder: self._read(result, folder, points, label))
        except NoOperatingPoint as error:
            # A run stops at the first point without an operating point, and what it printed after
            # that is not to be trusted, so each point is run again on its own. A point that still
            # has none is a failed reading, which the calibration treats as unusable.
            if len(points) > 1:
                return [found for point in points for found in self.evaluate([point], label)]
            vd, ib, *knob = points[0]
            reason = str(error).splitlines()[0].split(": ", 1)[-1]
            return [Point(vd, ib, {name: math.nan for name in self.op}, knob=knob[0] if knob else None,
                          problem=f"ngspice found no operating point ({reason})")]

    def _read(self, result, folder, points, label):
        found = []
        for index, (vd, ib, *knob) in enumerate(points):
            op = {}
            for name in self.op:
                key = f"{name}_{index}"
                if key not in result.figures:
                    raise NamlayError(f"{self.name} {label} printed no {key}{result._why()}")
                op[name] = result.figures[key]
            point = Point(vd, ib, op, knob=knob[0] if knob else None)
            point.problem = self.check_op(op) if self.check_op else ""
            if self.headroom and not point.problem:
                point.headroom = self.headroom(op)
            if point.problem:
                found.append(point)
                continue

            try:
                data = read_table(folder / f"ac_{index}.txt", 12 if self.second else 8)
            except NamlayError as error:
                raise NamlayError(f"{self.name} {label}: {error}{result._why()}") from None
            point.freq = data[:, 0]
            point.s21 = data[:, 1] + 1j * data[:, 3]
            point.first = data[:, 5] + 1j * data[:, 7]
            first_db = 20 * np.log10(np.maximum(np.abs(point.first), measure.FLOOR))
            peak = int(np.argmax(first_db))
            point.first_peak_db = float(first_db[peak])
            point.first_peak_hz = float(point.freq[peak])
            if self.second:
                second = np.abs(data[:, 9] + 1j * data[:, 11])
                point.second_peak_hz = float(point.freq[int(np.argmax(second))])
            try:
                point.first_delay_s = measure.group_delay_s(point.freq, point.first, point.first_peak_hz)
            except NamlayError as error:
                point.problem = f"first resonator: {error}"
                found.append(point)
                continue

            # a passband that cannot be measured leaves the first resonator's figures standing
            try:
                point.passband = measure.passband(point.freq, point.s21)
                if not point.passband.dead:
                    point.delay_s = measure.group_delay_s(point.freq, point.s21, point.passband.peak_hz)
            except NamlayError as error:
                point.passband = None
                point.band_problem = str(error)
            found.append(point)
        return found
