"""`namlay size ai`: a seeded TPE search of the attempt-3 filter on the benches' own calibration."""

import csv
import json
import math
import os
import queue
import re
import shutil
import sys
import threading
import tomllib
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

import sympy
import yaml

from namlay.bench import bpf as benches
from namlay.errors import NamlayError
from namlay.sim import measure, ngspice
from namlay.size import filter as bpf
from namlay.size import knob, study, wiring

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "specs" / "wur_2g45.yaml"

ROW_NAMES = ("f0_band", "gain", "supply_current", "nf", "kick")
# rows the search can minimise at their worst corner, and the figure of each
OBJECTIVES = {"nf": "nf_db", "supply_current": "idd_ua"}
DEVICES = ("m1", "m3", "mp", "mq", "mi", "mo")
MOS_FIELDS = {"m1", "m3", "m4", "mi", "mo", "mirror", "bias"}
INTEGER_FIELDS = {"ratio", "ratio_2", "q_units", "q_units_2", "bias_units"}

# figures of a trial that cannot be measured score this far past their limit
UNMEASURED = 10.0
UNMEASURED_NF_DB = 40.0

# scales that bring each constraint to about one per step of its margin
SCALE = {"f0_band": 0.04, "gain": 2.0, "supply_current": 25.0, "nf": 1.0, "headroom": 50.0}


# the spec file

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    margin: float

    @property
    def design(self):
        """The limits with the margin taken off each side that has one."""
        return (None if self.low is None else self.low + self.margin,
                None if self.high is None else self.high - self.margin)


@dataclass(frozen=True)
class Parameter:
    name: str
    low: float
    high: float
    step: float | None = None    # None for mirror units, which are integers

    @property
    def integer(self):
        return self.step is None


@dataclass(frozen=True)
class Spec:
    path: Path
    kit: str
    devices: tuple
    limits: Path
    start: Path
    wiring: Path
    corners: tuple
    crossings: tuple
    rows: dict
    objective: str
    headroom_mv: float
    headroom_devices: tuple
    headroom_corners: tuple
    latch_vgs_below_vdd: float
    latch_fraction: float
    finalists: int
    mismatch_samples: int
    mismatch_corner: str
    cc_open_max_db: float
    space: tuple
    first_point: tuple = ()      # (vd, ib1, ib2) in V and A

    def but(self, **changes):
        return replace(self, **changes)


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NamlayError(f"{what} must be a number, got {value!r}")
    return float(value)


def _names(value, what):
    if not isinstance(value, list) or not value or not all(isinstance(item, str) for item in value):
        raise NamlayError(f"{what} must be a list of names, got {value!r}")
    return tuple(value)


def _path(value, what, base):
    if not isinstance(value, str) or not value:
        raise NamlayError(f"{what} must be a path, got {value!r}")
    path = Path(value)
    return path if path.is_absolute() else base / path


def kit_devices(kit):
    """The subcircuit names of the kit's model files under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NamlayError("PDK_ROOT is not set; it must point at the folder that holds the kit")
    models = Path(root) / kit / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise NamlayError(f"kit '{kit}' is not installed under PDK_ROOT ({models} is missing)")
    found = set()
    for path in models.glob("*.lib"):
        found.update(name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"),
                                                          re.M | re.I))
    return found


def _row(name, entry, where):
    if not isinstance(entry, dict):
        raise NamlayError(f"{where}: row {name} must be a table, got {entry!r}")
    unknown = set(entry) - {"figure", "min", "max", "margin"}
    if unknown:
        raise NamlayError(f"{where}: row {name} has unknown keys {', '.join(sorted(unknown))}")
    if "figure" not in entry or ("min" not in entry and "max" not in entry):
        raise NamlayError(f"{where}: row {name} needs a figure and a min or max")
    low = _number(entry["min"], f"{where}: {name}.min") if "min" in entry else None
    high = _number(entry["max"], f"{where}: {name}.max") if "max" in entry else None
    margin = _number(entry.get("margin", 0.0), f"{where}: {name}.margin")
    if margin < 0:
        raise NamlayError(f"{where}: the margin of {name} must not be negative")
    return Row(name, str(entry["figure"]), low, high, margin)


def _parameter(name, entry, where):
    head = name.split(".")[0]
    if "." in name:
        if head not in MOS_FIELDS or name.split(".", 1)[1] not in ("w", "l"):
            raise NamlayError(f"{where}: space entry {name} names no device size of the filter")
    elif name not in {item.name for item in fields(bpf.Sizing)} or name in MOS_FIELDS:
        raise NamlayError(f"{where}: space entry {name} names no value of the filter sizing")
    if not isinstance(entry, list) or len(entry) not in (2, 3):
        raise NamlayError(f"{where}: space entry {name} must be [low, high] or [low, high, step], got {entry!r}")
    low, high = (_number(value, f"{where}: {name}") for value in entry[:2])
    step = _number(entry[2], f"{where}: {name} step") if len(entry) == 3 else None
    if name in INTEGER_FIELDS:
        if step is not None or low != int(low) or high != int(high):
            raise NamlayError(f"{where}: {name} counts mirror units, so its range is two integers")
    elif step is None or step <= 0:
        raise NamlayError(f"{where}: {name} needs a positive step")
    if not 0 < low < high:
        raise NamlayError(f"{where}: the range of {name} must be positive and rising, got {entry!r}")
    return Parameter(name, low, high, step)


def load_spec(path=SPEC, base=ROOT):
    """The spec file, checked against the kit and the locked limits it names."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as error:
        raise NamlayError(f"cannot read the sizing spec {path}: {error}") from None
    except yaml.YAMLError as error:
        raise NamlayError(f"the sizing spec {path} is not YAML: {error}") from None
    if not isinstance(data, dict):
        raise NamlayError(f"the sizing spec {path} is not a table of keys")
    where = str(path)
    needed = ("kit", "devices", "limits", "start", "first_point", "wiring", "corners", "crossings", "rows",
              "objective", "headroom", "latch", "finalists", "space")
    missing = [key for key in needed if key not in data]
    if missing:
        raise NamlayError(f"{where} lacks {', '.join(missing)}")
    unknown = set(data) - set(needed)
    if unknown:
        raise NamlayError(f"{where} has unknown keys {', '.join(sorted(unknown))}")

    kit = data["kit"]
    if kit != ngspice.KIT:
        raise NamlayError(f"{where}: kit '{kit}' is not the kit of this project ({ngspice.KIT})")
    devices = _names(data["devices"], f"{where}: devices")
    known = kit_devices(kit)
    for device in devices:
        if device.lower() not in known:
            raise NamlayError(f"{where}: device '{device}' is not a model of {kit}")

    rows = {}
    if not isinstance(data["rows"], dict):
        raise NamlayError(f"{where}: rows must be a table")
    for name, entry in data["rows"].items():
        if name not in ROW_NAMES:
            raise NamlayError(f"{where}: unknown row {name} (known: {', '.join(ROW_NAMES)})")
        rows[name] = _row(name, entry, where)
    lacking = [name for name in ROW_NAMES if name not in rows]
    if lacking:
        raise NamlayError(f"{where}: rows lack {', '.join(lacking)}")
    if data["objective"] not in OBJECTIVES:
        raise NamlayError(f"{where}: the objective must be one of {', '.join(OBJECTIVES)}, got {data['objective']!r}")

    corners = _names(data["corners"], f"{where}: corners")
    crossings = tuple(data["crossings"] or ())
    for name in corners + crossings:
        ngspice.corner(name)

    point = data["first_point"]
    if not isinstance(point, dict) or set(point) != {"vd_v", "ib1_ua", "ib2_ua"}:
        raise NamlayError(f"{where}: first_point must hold vd_v, ib1_ua and ib2_ua")
    first_point = (_number(point["vd_v"], f"{where}: first_point.vd_v"),
                   _number(point["ib1_ua"], f"{where}: first_point.ib1_ua") * 1e-6,
                   _number(point["ib2_ua"], f"{where}: first_point.ib2_ua") * 1e-6)
    headroom = data["headroom"]
    latch = data["latch"]
    final = data["finalists"]
    for name, entry in (("headroom", headroom), ("latch", latch), ("finalists", final)):
        if not isinstance(entry, dict):
            raise NamlayError(f"{where}: {name} must be a table")
    try:
        headroom_devices = _names(headroom["devices"], f"{where}: headroom.devices")
        headroom_corners = _names(headroom["corners"], f"{where}: headroom.corners")
        spec = Spec(
            path=path, kit=kit, devices=devices, limits=_path(data["limits"], f"{where}: limits", base),
            start=_path(data["start"], f"{where}: start", base), wiring=_path(data["wiring"], f"{where}: wiring", base),
            corners=corners, crossings=crossings, rows=rows, objective=data["objective"],
            headroom_mv=_number(headroom["min_mv"], f"{where}: headroom.min_mv"),
            headroom_devices=headroom_devices, headroom_corners=headroom_corners,
            latch_vgs_below_vdd=_number(latch["vgs_below_vdd_v"], f"{where}: latch.vgs_below_vdd_v"),
            latch_fraction=_number(latch["surplus_fraction"], f"{where}: latch.surplus_fraction"),
            finalists=int(_number(final["count"], f"{where}: finalists.count")),
            mismatch_samples=int(_number(final["mismatch_samples"], f"{where}: finalists.mismatch_samples")),
            mismatch_corner=str(final["mismatch_corner"]),
            cc_open_max_db=_number(final["cc_open_max_db"], f"{where}: finalists.cc_open_max_db"),
            space=(), first_point=first_point,
        )
    except KeyError as error:
        raise NamlayError(f"{where}: missing key {error}") from None
    unknown_devices = set(headroom_devices) - set(DEVICES)
    if unknown_devices:
        raise NamlayError(f"{where}: headroom names unknown devices {', '.join(sorted(unknown_devices))}")
    for name in headroom_corners:
        if name not in corners + crossings:
            raise NamlayError(f"{where}: headroom corner {name} is neither a corner nor a crossing of the spec")
    ngspice.corner(spec.mismatch_corner)

    bpf.load(spec.start)
    if not isinstance(data["space"], dict) or not data["space"]:
        raise NamlayError(f"{where}: space must be a table of ranges")
    space = tuple(_parameter(name, entry, where) for name, entry in data["space"].items())
    check_limits(spec.but(space=space))
    return spec.but(space=space)


def locked_limits(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NamlayError(f"cannot read the locked limits {path}: {error}") from None
    return {entry.get("name"): entry for entry in data.get("spec", [])}


def check_limits(spec):
    """Every limit of the spec equals the locked row of the same name."""
    locked = locked_limits(spec.limits)
    for name, row in spec.rows.items():
        entry = locked.get(name)
        if entry is None:
            raise NamlayError(f"{spec.path}: row {name} is not a row of {spec.limits}")
        if row.figure != entry.get("figure"):
            raise NamlayError(f"{spec.path}: row {name} reads {row.figure}, the locked row {entry.get('figure')}")
        for key, value in (("min", row.low), ("max", row.high)):
            if value != (float(entry[key]) if key in entry else None):
                raise NamlayError(f"{spec.path}: {name}.{key} is {value}, the locked row has {entry.get(key)}")


# trial sizings

def _grid(value, step, low):
    return round(round((value - low) / step) * step + low, 6)


def apply(sizing, values):
    """The sizing with the named values of a trial in place."""
    changes = {}
    for name, value in values.items():
        if "." in name:
            device, size = name.split(".", 1)
            mos = changes.get(device, getattr(sizing, device))
            changes[device] = replace(mos, **{size: float(value)})
        elif name in INTEGER_FIELDS:
            changes[name] = int(value)
        else:
            changes[name] = float(value)
    return sizing.but(**changes)


def values_of(sizing, space):
    found = {}
    for parameter in space:
        if "." in parameter.name:
            device, size = parameter.name.split(".", 1)
            found[parameter.name] = getattr(getattr(sizing, device), size)
        else:
            found[parameter.name] = getattr(sizing, parameter.name)
    return found


def within(values, space):
    """Values clamped into the space and rounded onto its steps."""
    found = {}
    for parameter in space:
        value = min(parameter.high, max(parameter.low, values[parameter.name]))
        found[parameter.name] = int(round(value)) if parameter.integer else _grid(value, parameter.step, parameter.low)
    return found


def suggest(trial, space):
    values = {}
    for parameter in space:
        if parameter.integer:
            values[parameter.name] = trial.suggest_int(parameter.name, int(parameter.low), int(parameter.high))
        else:
            values[parameter.name] = trial.suggest_float(parameter.name, parameter.low, parameter.high,
                                                         step=parameter.step)
    return within(values, space)


# figures of one corner and the constraints they give

@dataclass
class CornerFigures:
    corner: str
    f0_ghz: float = float("nan")
    gain_db: float = float("nan")
    idd_ua: float = float("nan")
    nf_db: float = float("nan")
    delay_ns: float = float("nan")
    bw_mhz: float = float("nan")
    vd_v: float = float("nan")
    ib1_ua: float = float("nan")
    ib2_ua: float = float("nan")
    headroom_mv: dict = field(default_factory=dict)
    latch_ratio: float = float("nan")
    problem: str = ""


def _finite(value):
    return isinstance(value, (int, float)) and math.isfinite(value)


def _over(value, low, high, scale):
    """How far value lies outside [low, high], in units of scale; a missing value is far outside."""
    if not _finite(value):
        return UNMEASURED
    found = -math.inf
    if low is not None:
        found = max(found, (low - value) / scale)
    if high is not None:
        found = max(found, (value - high) / scale)
    return found


def corner_constraints(spec, figures, rows=True):
    """Named constraint values of one corner: at most zero where it holds, positive where it breaks."""
    found = {}
    if rows:
        for name in ("f0_band", "gain", "supply_current", "nf"):
            row = spec.rows[name]
            value = {"f0_band": figures.f0_ghz, "gain": figures.gain_db, "supply_current": figures.idd_ua,
                     "nf": figures.nf_db}[name]
            found[name] = _over(value, *row.design, SCALE[name])
        found["delay"] = -1.0 if _finite(figures.delay_ns) and figures.delay_ns > 0 else 1.0
    if figures.corner in spec.headroom_corners:
        for device in spec.headroom_devices:
            found[f"headroom_{device}"] = _over(figures.headroom_mv.get(device), spec.headroom_mv, None,
                                                SCALE["headroom"])
    found["latch"] = figures.latch_ratio - 1.0 if _finite(figures.latch_ratio) else UNMEASURED
    return found


def constraint_names(spec):
    names = []
    for corner in spec.corners + spec.crossings:
        figures = CornerFigures(corner)
        for name in corner_constraints(spec, figures, rows=corner in spec.corners):
            names.append(f"{corner}:{name}")
    return names


def constraints(spec, found):
    """One value per constraint of every corner and crossing, in a fixed order; a corner that did
    not run counts one step past each of its constraints."""
    values = {}
    for corner in spec.corners + spec.crossings:
        rows = corner in spec.corners
        figures = found.get(corner)
        named = corner_constraints(spec, figures or CornerFigures(corner), rows)
        for name, value in named.items():
            values[f"{corner}:{name}"] = value if figures is not None else 1.0
    return values


def worst(found, figure, greatest=True):
    """The corner and value of the greatest (or least) of a figure over the corners that have it."""
    measured = [(corner, getattr(figures, figure)) for corner, figures in found.items()
                if _finite(getattr(figures, figure))]
    if not measured:
        return None, float("nan")
    return (max if greatest else min)(measured, key=lambda item: item[1])


def objective(spec, found):
    """The objective row at its worst corner (the greatest NF); an unmeasured one scores high."""
    figure = OBJECTIVES[spec.objective]
    values = [getattr(found[corner], figure) for corner in spec.corners if corner in found]
    if len(values) < len(spec.corners) or not all(_finite(value) for value in values):
        return UNMEASURED_NF_DB
    return max(values)


def broken(values):
    return [name for name, value in values.items() if value > 0]


# simulation of one corner

LATCH_DECK = """* M4 of each inductor in triode, as the second DC state would hold it
VG G 0 {vgs:.6g}
VP1 D1 0 {vp1:.6g}
VP2 D2 0 {vp2:.6g}
XM4A D1 G 0 0 sg13_lv_nmos w={w} l={l} ng={ng}
XM4B D2 G 0 0 sg13_lv_nmos w={w} l={l} ng={ng}
"""


def latch_ratio(sizing, corner, op, spec, folder=None):
    """M4's triode current at V_GS = VDD - 0.1 V and V_DS at the normal V_P, over the fraction of the
    surplus at its X node (the mirror output less MI's current at X1), the greater of the two."""
    from namlay.units import spice_um
    vdd = ngspice.corner(corner).vdd
    netlist = LATCH_DECK.format(vgs=vdd - spec.latch_vgs_below_vdd, vp1=op["vp1"], vp2=op["vp2"],
                                w=spice_um(sizing.m4.w), l=spice_um(sizing.m4.l), ng=sizing.m4.ng)
    control = "\n".join(["op", 'echo "i4a = $&@n.xm4a.nsg13_lv_nmos[ids]"',
                         'echo "i4b = $&@n.xm4b.nsg13_lv_nmos[ids]"'])
    result = ngspice.run(ngspice.Job("latch", netlist, control, ngspice.corner(corner)), folder=folder)
    if result.failed:
        raise NamlayError(f"the latch run failed: {result.failed}{result._why()}")
    surplus = (op["imp_1"] - op["imi"], op["imp_2"])
    return latch_bound(result["i4a"], result["i4b"], surplus, spec.latch_fraction)


def latch_bound(current_1, current_2, surplus, fraction):
    """The greater over the inductors of M4's triode current over the allowed part of the surplus."""
    ratios = []
    for current, extra in zip((current_1, current_2), surplus):
        if not (_finite(current) and _finite(extra)):
            raise NamlayError(f"the latch bound needs numbers, got {current!r} and {extra!r}")
        ratios.append(math.inf if extra <= 0 else current / (fraction * extra))
    return max(ratios)


def figures_of(result, corner):
    """The CornerFigures of a study.CornerResult."""
    row = result.row()
    point = result.point
    figures = CornerFigures(corner, f0_ghz=row["f0_ghz"], gain_db=row["gain_db"], idd_ua=row["idd_ua"],
                            nf_db=result.nf_db, bw_mhz=row["bw_mhz"], vd_v=row["vd_v"], ib1_ua=row["ib1_ua"],
                            ib2_ua=row["ib2_ua"], problem=result.problem)
    figures.delay_ns = point.delay_s * 1e9 if _finite(point.delay_s) else float("nan")
    figures.headroom_mv = {name: value * 1e3 for name, value in result.headroom().items()}
    return figures


def run_corner(spec, sizing, corner, lines, folder, noise=True):
    """Calibrate one corner with the wiring in, then take NF and the latch bound at its point."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    bench = study.filter_bench(sizing, corner, lines, folder / "runs")
    result = study.CornerResult(corner, bench.calibrate())
    point = result.point
    if noise and point.passband is not None and not point.passband.dead and point.delay_s > 0:
        result.nf_db = bench.noise_figure(point)
    figures = figures_of(result, corner)
    figures.latch_ratio = latch_ratio(sizing, corner, point.op, spec, folder / "latch")
    shutil.rmtree(folder, ignore_errors=True)
    return figures


@dataclass
class Trial:
    number: int
    values: dict
    sizing: object
    found: dict = field(default_factory=dict)      # corner -> CornerFigures
    constraints: dict = field(default_factory=dict)
    objective: float = UNMEASURED_NF_DB
    problem: str = ""
    source: str = "tpe"

    @property
    def feasible(self):
        return not self.problem and not broken(self.constraints)

    @property
    def violation(self):
        return sum(max(0.0, value) for value in self.constraints.values())


def evaluate(spec, trial, lines, folder, log=None):
    """Corners in the spec's order, stopping at the first corner that breaks a row; the crossings
    run only once every corner holds."""
    try:
        for corner in spec.corners:
            figures = run_corner(spec, trial.sizing, corner, lines, Path(folder) / corner)
            trial.found[corner] = figures
            if log:
                log(trial, corner)
            if broken(corner_constraints(spec, figures)):
                break
        else:
            for corner in spec.crossings:
                figures = run_corner(spec, trial.sizing, corner, lines, Path(folder) / corner, noise=False)
                trial.found[corner] = figures
                if log:
                    log(trial, corner)
    except NamlayError as error:
        # a sizing that ngspice cannot solve is a bad sizing, and the search goes on
        trial.problem = str(error).splitlines()[0][:200]
    trial.constraints = constraints(spec, trial.found)
    trial.objective = objective(spec, trial.found)
    return trial


# the first sizing, from the sympy model

C_X, C_P, C_ODD, G_M1, G_M3, G_M4, OMEGA = sympy.symbols("C_X C_P C_odd g_m1 g_m3 g_m4 omega", positive=True)
WIDTH, C_G1, C_REST = sympy.symbols("w C_g1 C_rest", positive=True)


def odd_mode_omega():
    """omega0 of the odd mode: L = (C_P + 2 C_coupling) / (g_m1 g_m3) resonating C_X."""
    inductance = (C_P + C_ODD) / (G_M1 * G_M3)
    return 1 / sympy.sqrt(inductance * C_X)


def node_q():
    """The plan's node Q at X, (1 - g_m4 / g_m3) g_m1 / (omega0 C_X)."""
    return (1 - G_M4 / G_M3) * G_M1 / (OMEGA * C_X)


def best_width():
    """The M1 width scale w that maximises the node Q at a held current, with g_m1 growing as
    sqrt(w) (square law) and M1's gate capacitance w C_g1 beside the rest C_rest of C_X."""
    q = node_q().subs({G_M1: G_M1 * sympy.sqrt(WIDTH), C_X: C_REST + WIDTH * C_G1})
    found = sympy.solve(sympy.diff(q, WIDTH), WIDTH)
    return [value for value in found if value.is_positive][0]


def needed_c_p():
    """C_P that places the odd mode on omega."""
    return sympy.solve(sympy.Eq(odd_mode_omega(), OMEGA), C_P)[0]


def mim_ff(side):
    return bpf.MIM_AREA_FF * side ** 2 + bpf.MIM_EDGE_FF * 4 * side


def mim_side(ff):
    side = sympy.Symbol("side", positive=True)
    found = sympy.solve(sympy.Eq(bpf.MIM_AREA_FF * side ** 2 + bpf.MIM_EDGE_FF * 4 * side, ff), side)
    return float(found[0]) if found else 0.0


CAP_OP = {
    "cgg1": "@n.xdut.xm1_1.nsg13_lv_nmos[cgg]", "cgsol1": "@n.xdut.xm1_1.nsg13_lv_nmos[cgsol]",
    "cgdol1": "@n.xdut.xm1_1.nsg13_lv_nmos[cgdol]", "cdd1": "@n.xdut.xm1_1.nsg13_lv_nmos[cdd]",
    "cjd1": "@n.xdut.xm1_1.nsg13_lv_nmos[cjd]", "gm1": "@n.xdut.xm1_1.nsg13_lv_nmos[gm]",
    "cdd3": "@n.xdut.xm3_1.nsg13_lv_nmos[cdd]", "cjd3": "@n.xdut.xm3_1.nsg13_lv_nmos[cjd]",
    "cgdol3": "@n.xdut.xm3_1.nsg13_lv_nmos[cgdol]", "css3": "@n.xdut.xm3_1.nsg13_lv_nmos[css]",
    "cjs3": "@n.xdut.xm3_1.nsg13_lv_nmos[cjs]", "cgsol3": "@n.xdut.xm3_1.nsg13_lv_nmos[cgsol]",
    "cdd4": "@n.xdut.xm4_1.nsg13_lv_nmos[cdd]", "cjd4": "@n.xdut.xm4_1.nsg13_lv_nmos[cjd]",
    "cgdol4": "@n.xdut.xm4_1.nsg13_lv_nmos[cgdol]", "cgg4": "@n.xdut.xm4_1.nsg13_lv_nmos[cgg]",
    "cgsol4": "@n.xdut.xm4_1.nsg13_lv_nmos[cgsol]",
    "cddp": "@n.xdut.xmp_1.nsg13_lv_pmos[cdd]", "cjdp": "@n.xdut.xmp_1.nsg13_lv_pmos[cjd]",
    "cgdolp": "@n.xdut.xmp_1.nsg13_lv_pmos[cgdol]",
    "cddi": "@n.xdut.xmi.nsg13_lv_nmos[cdd]", "cjdi": "@n.xdut.xmi.nsg13_lv_nmos[cjd]",
    "cgdoli": "@n.xdut.xmi.nsg13_lv_nmos[cgdol]",
    "cddq": "@n.xdut.xmq_1.nsg13_lv_pmos[cdd]", "cjdq": "@n.xdut.xmq_1.nsg13_lv_pmos[cjd]",
    "cgdolq": "@n.xdut.xmq_1.nsg13_lv_pmos[cgdol]",
}

# X swings against P, so the coupling between them loads X by about 1.56 times its value (R26)
ANTIPHASE = 1.56


@dataclass
class Hand:
    """The node capacitances and transconductances of inductor 1 at a point, and the model's figures."""
    c_x_ff: float
    c_g1_ff: float
    c_p_ff: float
    c_odd_ff: float
    gm1_ms: float
    gm3_ms: float
    gm4_ms: float
    f0_ghz: float = float("nan")
    q: float = float("nan")


def hand_figures(sizing, op, caps):
    """The model's f0 and node Q from the operating point of inductor 1 and the wiring."""
    ff = 1e15
    totals = wiring.totals(caps)
    coupling = sum(cap.ff for cap in caps if {cap.a, cap.b} == {"X1", "P1"})
    wiring_x = totals.get("X1", 0.0) - coupling + ANTIPHASE * coupling
    wiring_p = totals.get("P1", 0.0) - coupling + ANTIPHASE * coupling
    c_g1 = (op["cgg1"] + op["cgsol1"] + op["cgdol1"]) * ff
    c_x = (c_g1 + (op["cdd3"] + op["cjd3"] + op["cgdol3"] + op["cdd4"] + op["cjd4"] + op["cgdol4"]
                   + op["cddp"] + op["cjdp"] + op["cgdolp"] + op["cddi"] + op["cjdi"] + op["cgdoli"]) * ff + wiring_x)
    c_p = ((op["cdd1"] + op["cjd1"] + op["cgdol1"] + op["css3"] + op["cjs3"] + op["cgsol3"] + op["cgg4"]
            + op["cgsol4"] + op["cgdol4"] + op["cddq"] + op["cjdq"] + op["cgdolq"]) * ff
           + (mim_ff(sizing.c_p_side) if sizing.c_p_side else 0.0) + wiring_p)
    # the odd mode holds the middle of ccap50f at AC ground, so each tap cmim sees twice the 50 fF
    tap = totals.get("T1", 0.0)
    c_tap = mim_ff(sizing.c_tap_side) if sizing.c_tap_side else math.inf
    c_odd = 2 * 50.0 if math.isinf(c_tap) else c_tap * (2 * 50.0 + tap) / (c_tap + 2 * 50.0 + tap)
    hand = Hand(c_x, c_g1, c_p, c_odd, op["gm1"] * 1e3, op["gm3_1"] * 1e3, op["gm4_1"] * 1e3)
    values = {C_X: c_x * 1e-15, C_P: c_p * 1e-15, C_ODD: c_odd * 1e-15, G_M1: op["gm1"], G_M3: op["gm3_1"],
              G_M4: op["gm4_1"]}
    omega = float(odd_mode_omega().subs(values))
    hand.f0_ghz = omega / (2 * math.pi) / 1e9
    hand.q = float(node_q().subs({**values, OMEGA: omega}))
    return hand


def first_peak(point):
    """Frequency and Q (peak over the -3 dB width) of the peak of V(X1) / V(IN), from the passband
    measure of the benches."""
    band = measure.passband(point.freq, point.first)
    if band.dead:
        raise NamlayError("V(X1) has no peak above the floor, so no Q can be taken")
    return band.peak_hz, band.peak_hz / band.bw_hz


def ac_check(sizing, lines, point, corner="tt"):
    """One .ac point of the sizing, with the wiring in, at point (vd, ib1, ib2)."""
    vd, ib1, ib2 = point
    bench = benches.FilterBench(corner=ngspice.corner(corner), sizing=sizing, cells=study.INCLUDES,
                                cells_text=bpf.netlist(sizing, wiring=lines),
                                op={**benches.OP, **study.device_op(sizing), **CAP_OP})
    point = bench.evaluate([(vd, ib1, ib2) if sizing.split else (vd, ib1)], "first sizing")[0]
    if point.problem:
        raise NamlayError(f"the .ac check of the first sizing failed: {point.problem}")
    return point


def first_sizing(spec, start, caps, lines, log=print):
    """The start with M1 at the width that the model gives the most node Q, and the cmim at P that
    the model says places the odd mode on 2.44 GHz, each beside the .ac peak of V(X1)."""
    before = ac_check(start, lines, spec.first_point)
    hand = hand_figures(start, before.op, caps)
    peak_hz, peak_q = first_peak(before)
    log(f"model at the start sizing: f0 {hand.f0_ghz:.3f} GHz, node Q {hand.q:.2f} "
        f"(C_X {hand.c_x_ff:.1f} fF of which M1 {hand.c_g1_ff:.1f}, C_P {hand.c_p_ff:.1f}, odd coupling "
        f"{hand.c_odd_ff:.1f}, g_m1 {hand.gm1_ms:.3f}, g_m3 {hand.gm3_ms:.3f}, g_m4 {hand.gm4_ms:.4f} mS); "
        f".ac peak of V(X1) {peak_hz / 1e9:.3f} GHz, Q {peak_q:.2f}")

    scale = float(best_width().subs({C_REST: hand.c_x_ff - hand.c_g1_ff, C_G1: hand.c_g1_ff}))
    width = start.m1.w * scale
    sized = start.but(m1=replace(start.m1, w=width))
    # g_m1 grows as sqrt(w) and C_X by M1's share at the held current
    c_x = hand.c_x_ff - hand.c_g1_ff + scale * hand.c_g1_ff
    # the model misses the lags of RG and the NQS charge, so its omega is aimed high by the ratio
    # that the .ac of the start shows
    ratio = peak_hz / (hand.f0_ghz * 1e9)
    values = {C_X: c_x * 1e-15, C_ODD: hand.c_odd_ff * 1e-15, G_M1: hand.gm1_ms * 1e-3 * math.sqrt(scale),
              G_M3: hand.gm3_ms * 1e-3, OMEGA: 2 * math.pi * study.CENTRE_HZ / ratio}
    c_p = float(needed_c_p().subs(values)) * 1e15
    cmim = c_p - (hand.c_p_ff - (mim_ff(start.c_p_side) if start.c_p_side else 0.0))
    side = mim_side(cmim) if cmim > 0 else 0.0
    sized = sized.but(c_p_side=side)
    clamped = apply(sized, within(values_of(sized, spec.space), spec.space))
    log(f"first sizing: M1 {start.m1.w:.2f} -> {width:.2f} um for the most node Q, cmim at P "
        f"{start.c_p_side:.2f} -> {side:.2f} um ({cmim:.1f} fF) for 2.44 GHz with the model aimed at "
        f"{study.CENTRE_HZ / ratio / 1e9:.2f} GHz; in the space M1 "
        f"{clamped.m1.w:.2f} um, cmim {clamped.c_p_side:.2f} um")
    after = ac_check(clamped, lines, spec.first_point)
    hand_after = hand_figures(clamped, after.op, caps)
    peak_hz, peak_q = first_peak(after)
    log(f"model at the first sizing: f0 {hand_after.f0_ghz:.3f} GHz, node Q {hand_after.q:.2f}; "
        f".ac peak of V(X1) {peak_hz / 1e9:.3f} GHz, Q {peak_q:.2f} (the spec's first point, tt)")
    return clamped


# the search

TABLE_COLUMNS = ["trial", "source", "feasible", "objective_db"]


def trial_row(spec, trial):
    row = {"trial": trial.number, "source": trial.source, "feasible": int(trial.feasible),
           "objective_db": round(trial.objective, 3)}
    row.update({name: value for name, value in trial.values.items()})
    for corner in spec.corners + spec.crossings:
        figures = trial.found.get(corner)
        for name in ("f0_ghz", "gain_db", "idd_ua", "nf_db"):
            row[f"{corner}.{name}"] = "" if figures is None or not _finite(getattr(figures, name)) else \
                round(getattr(figures, name), 4)
        if figures is not None and figures.headroom_mv:
            device, margin = min(((name, value) for name, value in figures.headroom_mv.items()
                                  if name in spec.headroom_devices), key=lambda item: item[1])
            row[f"{corner}.headroom"] = f"{device} {margin:.0f}"
        else:
            row[f"{corner}.headroom"] = ""
        row[f"{corner}.latch"] = "" if figures is None or not _finite(figures.latch_ratio) else \
            round(figures.latch_ratio, 3)
    row["broken"] = " ".join(ran_broken(trial)) or ("error" if trial.problem else "")
    row["not_run"] = " ".join(corner for corner in spec.corners + spec.crossings if corner not in trial.found)
    row["problem"] = trial.problem
    return row


def write_table(spec, trials, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [trial_row(spec, trial) for trial in trials]
    with path.open("w", newline="") as handle:
        handle.write(f"# trials of namlay size ai --spec {spec.path.name}, written by namlay/size/optimize.py\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]) if rows else TABLE_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return path


def write_json(spec, trials, path):
    """Every trial with its values, figures and constraints, for tables written after the run."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = [{"trial": trial.number, "source": trial.source, "values": trial.values, "objective": trial.objective,
             "feasible": trial.feasible, "problem": trial.problem, "constraints": trial.constraints,
             "found": {corner: asdict(figures) for corner, figures in trial.found.items()}} for trial in trials]
    path.write_text(json.dumps({"spec": str(spec.path.name), "trials": data}, indent=1, allow_nan=True) + "\n")
    return path


def _sampler(seed):
    import optuna
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    return optuna.samplers.TPESampler(seed=seed, multivariate=True)


# trials asked of the sampler at a time, whatever the worker count, so a seed repeats a run exactly
BATCH = 6


def search(spec, trials, seed, workers=2, folder="build/size", log=None, first=True):
    """Run the trials, asked and told in batches of BATCH in their order, and return them all."""
    import optuna
    if trials < 1:
        raise NamlayError(f"--trials must be at least 1, got {trials}")
    if workers < 1:
        raise NamlayError(f"--workers must be at least 1, got {workers}")
    log = log or (lambda text: print(text, file=sys.stderr, flush=True))
    folder = Path(folder)
    caps = wiring.load(spec.wiring)
    lines = wiring.lines(caps)
    start = bpf.load(spec.start)
    for parameter in spec.space:
        if parameter.name in ("ratio_2", "q_units_2") and not start.split:
            raise NamlayError(f"{parameter.name} sizes a split control, and the start sizing is paired")

    enqueued = []
    if first:
        enqueued.append(("model", first_sizing(spec, start, caps, lines, log)))
    enqueued.append(("start", apply(start, within(values_of(start, spec.space), spec.space))))

    study_ = optuna.create_study(direction="minimize", sampler=_sampler(seed))
    for _, sizing in enqueued[:trials]:
        study_.enqueue_trial(values_of(sizing, spec.space))
    names = constraint_names(spec)
    done = []
    lock = threading.Lock()
    free = queue.SimpleQueue()
    for index in range(workers):
        free.put(index)

    def progress(trial, corner):
        figures = trial.found[corner]
        with lock:
            log(f"  trial {trial.number:3d} {corner}: f0 {figures.f0_ghz:.3f} GHz, gain {figures.gain_db:.1f} dB, "
                f"{figures.idd_ua:.0f} uA, NF {figures.nf_db:.1f} dB")

    def one(trial):
        worker = free.get()
        try:
            return evaluate(spec, trial, lines, folder / f"worker{worker}", progress)
        finally:
            free.put(worker)

    with ThreadPoolExecutor(workers) as pool:
        while len(done) < trials:
            batch = []
            for _ in range(min(BATCH, trials - len(done))):
                asked = study_.ask()
                values = suggest(asked, spec.space)
                source = enqueued[asked.number][0] if asked.number < len(enqueued) else "tpe"
                batch.append((asked, Trial(asked.number, values, apply(start, values), source=source)))
            results = list(pool.map(one, [trial for _, trial in batch]))
            for (asked, _), trial in zip(batch, results):
                for name in names:
                    asked.set_constraint(name, trial.constraints[name])
                study_.tell(asked, trial.objective)
                done.append(trial)
                state = "holds" if trial.feasible else f"breaks {', '.join(ran_broken(trial)[:4]) or trial.problem}"
                best = min((item.objective for item in done if item.feasible), default=None)
                log(f"trial {trial.number + 1}/{trials} ({trial.source}): NF {trial.objective:.2f} dB, {state}"
                    + (f"; best holding {best:.2f} dB" if best is not None else ""))
    return done


def ranked(trials):
    """Holding trials by objective, then the rest by their whole violation."""
    return sorted(trials, key=lambda trial: (not trial.feasible, trial.violation if not trial.feasible else 0.0,
                                             trial.objective))


# finalists

@dataclass
class Finalist:
    trial: Trial
    kick: dict = field(default_factory=dict)          # corner -> ring ratio
    open_gain_db: dict = field(default_factory=dict)  # corner -> S21 with the coupling opened
    samples: list = field(default_factory=list)       # knob.Sample
    problem: str = ""

    def refused(self, spec):
        """Why the finalist is refused (a cc_open gain over the R24 bound, or a ring), or an empty string."""
        reasons = []
        if self.problem:
            reasons.append(self.problem)
        for corner, gain in self.open_gain_db.items():
            if not _finite(gain) or gain > spec.cc_open_max_db:
                reasons.append(f"cc_open leaves {gain:.1f} dB at {corner}, above {spec.cc_open_max_db:g} dB")
        limit = spec.rows["kick"].design[1]
        for corner, ratio in self.kick.items():
            if not _finite(ratio) or ratio > limit:
                reasons.append(f"ring ratio {ratio:.3g} at {corner}")
        return "; ".join(reasons)

    def misses(self, spec):
        """The mismatch samples that miss the gain or f0_band row, which are reported, not refused."""
        found = []
        band = spec.rows["f0_band"]
        for sample in self.samples:
            row = sample.row()
            if not _finite(row["gain_db"]) or row["gain_db"] < spec.rows["gain"].low:
                found.append(f"mismatch seed {row['seed']} gives {row['gain_db']:.1f} dB")
            if not _finite(row["f0_ghz"]) or not band.low <= row["f0_ghz"] <= band.high:
                found.append(f"mismatch seed {row['seed']} centres at {row['f0_ghz']:.3f} GHz")
        return "; ".join(found)


def open_coupling(text):
    """The netlist without its coupling array, as the cc_open patch leaves the committed one. The
    patch itself holds the committed sizing's lines as context, so it cannot open another sizing."""
    kept = [line for line in text.splitlines(keepends=True) if not line.startswith("XCC ")]
    if len(kept) != len(text.splitlines(keepends=True)) - 1:
        raise NamlayError("the netlist has no single coupling array (XCC) to open")
    return "".join(kept)


def ran_broken(trial):
    """The broken constraints of the corners that ran."""
    return [name for name in broken(trial.constraints) if name.split(":")[0] in trial.found]


def judge_finalist(spec, trial, lines, workers, folder, log):
    finalist = Finalist(trial)
    text = bpf.netlist(trial.sizing, wiring=lines)

    def corner_kick(corner):
        return study.run_corner(trial.sizing, corner, wiring=lines).ring

    def corner_open(corner):
        return knob._gain(knob._bench(trial.sizing, corner, open_coupling(text)).calibrate())

    try:
        with ThreadPoolExecutor(workers) as pool:
            kicks = {corner: pool.submit(corner_kick, corner) for corner in spec.corners}
            opens = {corner: pool.submit(corner_open, corner) for corner in spec.corners}
            finalist.kick = {corner: job.result() for corner, job in kicks.items()}
            finalist.open_gain_db = {corner: job.result() for corner, job in opens.items()}
        log(f"  finalist {trial.number}: ring ratio "
            + ", ".join(f"{corner} {value:.2g}" for corner, value in finalist.kick.items())
            + "; cc_open " + ", ".join(f"{corner} {value:.1f} dB" for corner, value in finalist.open_gain_db.items()))
        finalist.samples = knob.mismatch(trial.sizing, range(1, spec.mismatch_samples + 1), spec.mismatch_corner,
                                         lines, workers, stream=open(os.devnull, "w"))
        log(f"  finalist {trial.number}: {spec.mismatch_samples} mismatch samples done")
    except NamlayError as error:
        finalist.problem = str(error).splitlines()[0][:200]
    return finalist


def finalists(spec, trials, workers=2, folder="build/size", log=None):
    log = log or (lambda text: print(text, file=sys.stderr, flush=True))
    lines = wiring.lines(wiring.load(spec.wiring))
    chosen = ranked(trials)[:spec.finalists]
    found = []
    for trial in chosen:
        log(f"finalist trial {trial.number}: " + describe(spec, trial))
        found.append(judge_finalist(spec, trial, lines, workers, folder, log))
    return found


def sizing_text(sizing, note):
    from namlay.size import search as random_search
    return "".join(f"# {line}\n" for line in note.splitlines()) + random_search.toml_text(sizing)


CORNER_COLUMNS = [("trial", "{}"), ("corner", "{}"), ("vd_v", "{:.3f}"), ("ib1_ua", "{:.2f}"), ("ib2_ua", "{:.1f}"),
                  ("f0_ghz", "{:.4f}"), ("gain_db", "{:.2f}"), ("bw_mhz", "{:.0f}"), ("nf_db", "{:.2f}"),
                  ("idd_ua", "{:.1f}"), ("least_headroom", "{}"), ("latch_ratio", "{:.3f}")]


def corner_table(spec, trials):
    rows = []
    for trial in trials:
        for corner in spec.corners + spec.crossings:
            figures = trial.found.get(corner)
            if figures is None:
                continue
            row = {key: getattr(figures, key) for key in ("vd_v", "ib1_ua", "ib2_ua", "f0_ghz", "gain_db", "bw_mhz",
                                                          "nf_db", "idd_ua", "latch_ratio")}
            if figures.headroom_mv:
                device, margin = min(figures.headroom_mv.items(), key=lambda item: item[1])
                row["least_headroom"] = f"{device} {margin:.0f} mV"
            rows.append(dict(row, trial=trial.number, corner=corner))
    return "\n".join(study.format_table(CORNER_COLUMNS, rows))


def describe(spec, trial):
    """The worst NF that was measured, what broke and which corners did not run."""
    corner, nf = worst(trial.found, "nf_db")
    text = f"worst NF {nf:.2f} dB at {corner}" if corner else "no NF measured"
    if trial.feasible:
        return text + ", holds every constraint of the search"
    not_run = [name for name in spec.corners + spec.crossings if name not in trial.found]
    return (text + f", breaks {', '.join(ran_broken(trial)) or trial.problem}"
            + (f", not run at {', '.join(not_run)}" if not_run else ""))


def choose(spec, found):
    """The first finalist, in the search's ranking, that no check refuses."""
    for finalist in found:
        if not finalist.refused(spec):
            return finalist
    return None


def finalist_report(spec, found):
    lines = []
    for finalist in found:
        trial = finalist.trial
        reason = finalist.refused(spec)
        misses = finalist.misses(spec)
        lines.append(f"trial {trial.number}: {describe(spec, trial)}" + (f"; refused: {reason}" if reason else "; not refused")
                     + (f"; with the wiring in, {misses}" if misses else ""))
        lines.append("  ring ratio: " + ", ".join(f"{corner} {value:.3g}" for corner, value in finalist.kick.items()))
        lines.append("  cc_open S21: " + ", ".join(f"{corner} {value:.2f} dB"
                                                   for corner, value in finalist.open_gain_db.items()))
        if finalist.samples:
            lines += ["  " + line for line in knob.sample_table(finalist.samples).splitlines()]
    return "\n".join(lines)


def plot(spec, trials, path):
    """The summed violation of each trial by how far it ran, and gain against supply at the first corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4))
    first = spec.corners[0]
    stages = [(f"stopped at {first}", "tab:red", lambda trial: len(trial.found) <= 1)]
    if len(spec.corners) > 1:
        stages.append((f"reached {spec.corners[1]}", "tab:orange",
                       lambda trial: len(trial.found) > 1 and not trial.feasible))
    stages.append(("holds", "tab:green", lambda trial: trial.feasible))
    for label, colour, chosen in stages:
        group = [trial for trial in trials if chosen(trial)]
        left.scatter([trial.number for trial in group], [max(trial.violation, 1e-3) for trial in group], s=12,
                     color=colour, label=label)
        found = [trial.found[first] for trial in group if first in trial.found]
        right.scatter([item.idd_ua for item in found], [item.gain_db for item in found], s=12, color=colour,
                      label=label)
    left.set_yscale("log")
    left.set_xlabel("trial")
    left.set_ylabel("summed constraint violation")
    right.set_xlabel(f"I_VDD at {first} (uA)")
    right.set_ylabel(f"gain at {first} (dB)")
    right.set_ylim(-5, 25)
    right.axvline(spec.rows["supply_current"].design[1], color="0.5", linestyle=":")
    right.axhline(spec.rows["gain"].design[0], color="0.5", linestyle=":")
    study.save_figure(figure, (left, right), path, 110)


def load_trials(spec, path):
    """The trials of a run from its trials.json, with their sizings rebuilt from the spec's start."""
    try:
        data = json.loads(Path(path).read_text())
        start = bpf.load(spec.start)
        trials = []
        for entry in data["trials"]:
            trial = Trial(entry["trial"], entry["values"], apply(start, entry["values"]),
                          objective=entry["objective"], problem=entry["problem"], source=entry["source"])
            trial.constraints = entry["constraints"]
            trial.found = {corner: CornerFigures(**figures) for corner, figures in entry["found"].items()}
            trials.append(trial)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NamlayError(f"cannot read the trials of {path}: {error}") from None
    if not trials:
        raise NamlayError(f"{path} holds no trials")
    return trials
