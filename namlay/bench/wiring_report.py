"""What the extracted wiring capacitance of each signal net costs the filter, and what the trim buys back."""

import csv
import math
import re
import shutil
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from namlay.bench import bpf
from namlay.bench.ac import SWEEP
from namlay.errors import NamlayError
from namlay.sim import ngspice

NETS = ("X1", "X2", "P1", "P2", "T1", "T2", "IN", "OUT")
EVERY = "all"
FULL = "full"

# what measure.group_delay_s says of a sweep too coarse for the phase, and the sweep run then
TOO_COARSE = "sample the sweep more finely"
FINE_SWEEP = (SWEEP[0], SWEEP[1], 4 * (SWEEP[2] - 1) + 1)


# the wiring capacitors of an extracted netlist

@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    farad: float
    rows: tuple     # the line and its continuations, counted from 0

    def touches(self, net):
        return net in (self.a, self.b)

    def other(self, net):
        return self.b if self.a == net else self.a


@dataclass(frozen=True)
class NetWiring:
    net: str
    lines: int
    total_ff: float
    vss_ff: float
    partner: str = ""
    partner_ff: float = math.nan


@dataclass
class Wiring:
    path: Path
    text: list          # the file's lines with their line ends
    capacitors: list
    nets: set           # every node of the subcircuit, lowercased

    def net(self, name):
        net = name.lower()
        if net == EVERY:
            return net
        if net not in self.nets:
            named = sorted(node.upper() for node in self.nets if not node.startswith("net_"))
            raise NamlayError(f"unknown net '{name}': subcircuit bpf of {self.path} has no such node "
                              f"(named nets: {', '.join(named)})")
        if not any(capacitor.touches(net) for capacitor in self.capacitors):
            raise NamlayError(f"net '{name}' of {self.path} has no wiring capacitor, so there is nothing to report")
        return net

    def touching(self, name):
        net = self.net(name)
        if net == EVERY:
            return list(self.capacitors)
        return [capacitor for capacitor in self.capacitors if capacitor.touches(net)]

    def summary(self, name):
        """Wiring capacitance on a net in fF: every line that touches it, its part to VSS and the
        other net it couples to most."""
        net = self.net(name)
        found = self.touching(name)
        total = sum(capacitor.farad for capacitor in found) * 1e15
        if net == EVERY:
            vss = sum(capacitor.farad for capacitor in found if capacitor.touches("vss")) * 1e15
            return NetWiring(EVERY, len(found), total, vss)
        vss = sum(capacitor.farad for capacitor in found if capacitor.other(net) == "vss") * 1e15
        partners = {}
        for capacitor in found:
            other = capacitor.other(net)
            if other not in ("vss", net):
                partners[other] = partners.get(other, 0.0) + capacitor.farad * 1e15
        if not partners:
            return NetWiring(name.upper(), len(found), total, vss)
        partner = max(partners, key=partners.get)
        return NetWiring(name.upper(), len(found), total, vss, _display(partner), partners[partner])

    def without(self, name):
        """The netlist text with every capacitor line that touches the net deleted, and nothing else."""
        dropped = {row for capacitor in self.touching(name) for row in capacitor.rows}
        return "".join(line for row, line in enumerate(self.text) if row not in dropped)

    def write_without(self, name, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.without(name))
        return path


def _display(net):
    return net if net.startswith("net_") else net.upper()


def _records(text, where):
    """(rows, words) of every element or dot line, with continuation lines joined on."""
    records = []
    for row, raw in enumerate(text):
        line = re.sub(r";.*|(?<=\s)\$(?=\s|$).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not records:
                raise NamlayError(f"{where}:{row + 1} is a continuation line with nothing to continue")
            records[-1][0].append(row)
            records[-1][1].extend(line[1:].split())
        else:
            records.append(([row], line.split()))
    return records


def read(path):
    """The wiring capacitors of the subcircuit bpf in a flat netlist, as signoff extracts it."""
    path = Path(path)
    try:
        text = path.read_text().splitlines(keepends=True)
    except (OSError, UnicodeDecodeError) as error:
        raise NamlayError(f"cannot read the extracted netlist {path}: {error}") from None

    capacitors, nets, outside = [], set(), []
    state = "before"
    for rows, words in _records(text, path):
        where = f"{path}:{rows[0] + 1}"
        keyword = words[0].lower()
        # An include would hide capacitors from the copies, so the netlist must be in one file.
        if keyword in (".include", ".inc", ".lib"):
            raise NamlayError(f"{where}: the wiring report needs the netlist in one file, not {words[0]}")
        if keyword == ".subckt":
            if state == "inside":
                raise NamlayError(f"{where}: a subcircuit inside bpf; the wiring report reads a flat extraction")
            if len(words) > 1 and words[1].lower() == "bpf":
                if state == "after":
                    raise NamlayError(f"{where}: a second subcircuit bpf")
                state = "inside"
                nets.update(word.lower() for word in words[2:])
            continue
        if keyword == ".ends":
            if state == "inside":
                state = "after"
            continue
        if keyword.startswith("c") and state != "inside":
            outside.append(f"{where}: capacitor {words[0]} is outside the subcircuit bpf")
        if state != "inside" or keyword.startswith("."):
            continue

        nets.update(word.lower() for word in words[1:] if "=" not in word)
        if not keyword.startswith("c"):
            continue
        if len(words) != 4:
            raise NamlayError(f"{where}: capacitor line {' '.join(words)!r} is not 'Cname a b value'")
        try:
            farad = bpf._spice_number(words[3])
        except ValueError:
            raise NamlayError(f"{where}: capacitor value {words[3]!r} is not a number") from None
        if not (math.isfinite(farad) and farad > 0):
            raise NamlayError(f"{where}: capacitor value {words[3]!r} is not a positive capacitance")
        capacitors.append(Capacitor(words[0], words[1].lower(), words[2].lower(), farad, tuple(rows)))

    if state == "before":
        raise NamlayError(f"no subcircuit bpf in {path}")
    if state == "inside":
        raise NamlayError(f"the subcircuit bpf in {path} has no .ends")
    if outside:
        raise NamlayError(outside[0])
    if not capacitors:
        raise NamlayError(f"{path} holds no capacitors, so it is no extraction with wiring")
    return Wiring(path, text, capacitors, nets)


# the runs

@dataclass
class Run:
    case: str
    mode: str                       # fixed or calibrated
    f0_ghz: float = math.nan
    gain_db: float = math.nan
    vd_v: float = math.nan
    ib1_ua: float = math.nan
    ib2_ua: float = math.nan
    seconds: float = math.nan
    runs: int = 0
    problem: str = ""               # the run measured nothing
    missed: str = ""                # the calibration ran through but missed an aim
    note: str = ""
    point: object = field(default=None, repr=False)

    def text(self):
        found = [f"f0 {self.f0_ghz:.4f} GHz, gain {self.gain_db:.2f} dB"]
        if self.mode == "calibrated":
            found.append(f"V_D {self.vd_v:.4f} V, IB1 {self.ib1_ua:.3f} uA, IB2 {self.ib2_ua:.3f} uA")
        found.append(f"{self.runs} ngspice runs in {self.seconds:.0f} s")
        if self.note:
            found.append(self.note)
        if self.missed:
            found.append(f"missed: {self.missed}")
        if self.problem:
            found.append(f"problem: {self.problem}")
        return ", ".join(found)


class WiringReport:
    """The extracted filter at a corner, and copies of it without the wiring of one net.

    library holds cell files that the netlist instantiates but does not define (none for a flat
    extraction, cells/ccap50f.spice for the schematic).
    """

    def __init__(self, netlist, corner="tt", folder="build/wiring", library=(), log=None, workers=2):
        self.wiring = read(netlist)
        self.corner = ngspice.corner(corner)
        self.folder = Path(folder)
        self.library = tuple(Path(path) for path in library)
        self.log = log or (lambda text: None)
        if workers < 1:
            raise NamlayError(f"the wiring report needs at least one worker, got {workers}")
        self.workers = workers
        self._lock = threading.Lock()
        self._written = set()

    def cases(self, nets):
        """The nets in capitals, each checked against the netlist, and the row without any wiring."""
        found = []
        for name in nets:
            if self.wiring.net(name) == EVERY:
                raise NamlayError(f"'{EVERY}' is the row without any wiring, which every report has")
            if name.upper() not in found:
                found.append(name.upper())
        if not found:
            raise NamlayError("the wiring report needs at least one net")
        return [*found, EVERY]

    def copy(self, case):
        """The netlist of a case, written once from the text read at the start. The full netlist is
        copied too, because a new extraction can land while the report runs."""
        name = "bpf_full.spice" if case == FULL else f"bpf_without_{case.lower()}.spice"
        path = self.folder / "netlists" / name
        with self._lock:
            if path not in self._written:
                if case == FULL:
                    path.parent.mkdir(parents=True, exist_ok=True)
                    path.write_text("".join(self.wiring.text))
                else:
                    self.wiring.write_without(case, path)
                self._written.add(path)
        return path

    def bench(self, case, mode):
        folder = self.folder / f"{case.lower()}_{mode}"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        return bpf.FilterBench(corner=self.corner, cells=(*self.library, self.copy(case)), folder=folder)

    def fixed(self, case, point):
        """The case at a given (vd, ib1, ib2), with the trim left as it is."""
        start = time.monotonic()
        self.log(f"{case} fixed: started")
        run = Run(case, "fixed", vd_v=point[0], ib1_ua=point[1] * 1e6, ib2_ua=point[2] * 1e6)
        try:
            bench = self.bench(case, "fixed")
            found = bench.evaluate([tuple(point)], "fixed")[0]
            if TOO_COARSE in found.problem + found.band_problem:
                # Near the edge of oscillation a peak turns its phase too fast for the usual sweep,
                # so the point is run once more on a finer one.
                bench.ac.sweep = FINE_SWEEP
                found = bench.evaluate([tuple(point)], "fixed")[0]
                run.note = f"run again on a {FINE_SWEEP[2]}-point sweep"
            run.runs = bench.runs
            run.point = found
            band = found.passband
            if found.problem or found.band_problem:
                run.problem = found.problem or found.band_problem
            elif band is None or band.dead:
                run.problem = "S21 has no passband"
            else:
                run.f0_ghz, run.gain_db = band.f0_hz / 1e9, band.gain_db
        except NamlayError as error:
            run.problem = str(error).splitlines()[0]
        run.seconds = time.monotonic() - start
        self.log(f"{case} fixed: {run.text()}")
        return run

    def calibrated(self, case):
        """The case calibrated afresh: the trim's own V_D, IB1 and IB2."""
        start = time.monotonic()
        self.log(f"{case} calibrated: started")
        run = Run(case, "calibrated")
        try:
            bench = self.bench(case, "calibrated")
            calibrated = bench.calibrate()
            run.runs = bench.runs
            run.point = calibrated
            figures = bpf.s21_figures(calibrated)
            run.vd_v, run.ib1_ua, run.ib2_ua = figures["vd_v"], figures["ib1_ua"], figures["ib2_ua"]
            if figures["band_measured"]:
                run.f0_ghz, run.gain_db = figures["f0_ghz"], figures["gain_db"]
                run.missed = calibrated.outcome.problem
            else:
                run.problem = calibrated.outcome.problem or "S21 has no passband at the calibrated point"
        except NamlayError as error:
            run.problem = str(error).splitlines()[0]
        run.seconds = time.monotonic() - start
        self.log(f"{case} calibrated: {run.text()}")
        return run

    def run(self, nets=NETS):
        """Every row of the report: the full netlist, each net and every capacitor at once."""
        cases = self.cases(nets)
        results = {}
        pool = ThreadPoolExecutor(self.workers)
        try:
            full = pool.submit(self.calibrated, FULL)
            trims = {case: pool.submit(self.calibrated, case) for case in cases}
            reference = full.result()
            results[FULL, "calibrated"] = reference
            if reference.point is None:
                for case in (FULL, *cases):
                    results[case, "fixed"] = Run(case, "fixed", problem="the full netlist has no calibrated point")
            else:
                outcome = reference.point.outcome
                point = (outcome.vd, outcome.ib, reference.point.ib2)
                fixed = {case: pool.submit(self.fixed, case, point) for case in (FULL, *cases)}
                results.update({(case, "fixed"): future.result() for case, future in fixed.items()})
            results.update({(case, "calibrated"): future.result() for case, future in trims.items()})
        finally:
            pool.shutdown(cancel_futures=True)
        return rows(self.wiring, cases, results)


# the table

COLUMNS = (
    ("case", "case", ""),
    ("lines", "C lines", "d"),
    ("wiring_ff", "C fF", ".2f"),
    ("vss_ff", "to VSS", ".2f"),
    ("partner", "partner", ""),
    ("partner_ff", "fF", ".2f"),
    ("fixed_f0_ghz", "f0 GHz", ".4f"),
    ("fixed_shift_mhz", "df0 MHz", "+.1f"),
    ("fixed_gain_db", "gain dB", ".2f"),
    ("fixed_change_db", "dgain dB", "+.2f"),
    ("fixed_s", "s", ".0f"),
    ("trim_f0_ghz", "f0 GHz", ".4f"),
    ("trim_gain_db", "gain dB", ".2f"),
    ("trim_vd_v", "V_D V", ".4f"),
    ("trim_ib1_ua", "IB1 uA", ".3f"),
    ("trim_ib1_change_ua", "dIB1 uA", "+.3f"),
    ("trim_ib2_ua", "IB2 uA", ".3f"),
    ("trim_met", "met", ""),
    ("trim_runs", "runs", "d"),
    ("trim_s", "s", ".0f"),
    ("notes", "notes", ""),
    ("problem", "problem", ""),
)


def rows(wiring, cases, results):
    """One row a case, the full netlist first; the changes are taken against the full netlist."""
    reference_fixed, reference_trim = results[FULL, "fixed"], results[FULL, "calibrated"]
    found = []
    for case in (FULL, *cases):
        fixed, trim = results[case, "fixed"], results[case, "calibrated"]
        if case == FULL:
            summary = wiring.summary(EVERY)
            summary = NetWiring(FULL, summary.lines, summary.total_ff, summary.vss_ff)
        else:
            summary = wiring.summary(case)
        problems = [f"{run.mode}: {run.problem}" for run in (fixed, trim) if run.problem]
        found.append({
            "case": case, "lines": summary.lines, "wiring_ff": summary.total_ff, "vss_ff": summary.vss_ff,
            "partner": summary.partner, "partner_ff": summary.partner_ff,
            "fixed_f0_ghz": fixed.f0_ghz, "fixed_shift_mhz": (fixed.f0_ghz - reference_fixed.f0_ghz) * 1e3,
            "fixed_gain_db": fixed.gain_db, "fixed_change_db": fixed.gain_db - reference_fixed.gain_db,
            "fixed_s": fixed.seconds,
            "trim_f0_ghz": trim.f0_ghz, "trim_gain_db": trim.gain_db, "trim_vd_v": trim.vd_v,
            "trim_ib1_ua": trim.ib1_ua, "trim_ib1_change_ua": trim.ib1_ua - reference_trim.ib1_ua,
            "trim_ib2_ua": trim.ib2_ua, "trim_met": "" if trim.problem else ("no" if trim.missed else "yes"),
            "trim_runs": trim.runs, "trim_s": trim.seconds,
            "notes": "; ".join(text for text in (fixed.note and f"fixed: {fixed.note}",
                                                  trim.missed and f"the calibration missed: {trim.missed}") if text),
            "problem": "; ".join(problems),
        })
    return found


def _cell(value, spec):
    if isinstance(value, float) and not math.isfinite(value):
        return ""
    return format(value, spec) if spec else str(value)


def write_csv(found, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow([name for name, _, _ in COLUMNS])
        for row in found:
            writer.writerow([_cell(row[name], ".6g" if isinstance(row[name], float) else "")
                             for name, _, _ in COLUMNS])
    return path


def table(found):
    """A text table: the wiring, then the trim held (fixed), then the trim run again."""
    shown = [column for column in COLUMNS if column[0] not in ("notes", "problem")]
    cells = [[heading for _, heading, _ in shown]]
    cells += [[_cell(row[name], spec) or "-" for name, _, spec in shown] for row in found]
    widths = [max(len(line[index]) for line in cells) for index in range(len(shown))]
    groups = {"case": "", "fixed_f0_ghz": "trim held", "trim_f0_ghz": "calibrated again"}
    top, lines = [], []
    for index, (name, _, _) in enumerate(shown):
        top.append(groups.get(name, "").ljust(widths[index]))
    lines.append("  ".join(top).rstrip())
    for line in cells:
        lines.append("  ".join(text.ljust(width) if index in (0, 4) else text.rjust(width)
                               for index, (text, width) in enumerate(zip(line, widths))))
    notes = [f"{row['case']}: {row['notes']}" for row in found if row["notes"]]
    notes += [f"{row['case']}: {row['problem']}" for row in found if row["problem"]]
    return "\n".join(lines + ([""] if notes else []) + notes)
