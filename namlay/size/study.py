"""Schematic runs of the filter for the gain study.

Each corner is calibrated on a fixed grid of V_D and the control current, then refined on a finer
grid around the best point, and the s21, noise and kick figures are measured at the final point.
The grids have fixed step counts, so a run takes the same number of simulations every time.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from namlay.bench import bpf as benches
from namlay.bench import calibrate as calibration
from namlay.errors import NamlayError
from namlay.sim import measure, ngspice
from namlay.size import filter as bpf

ROOT = Path(__file__).resolve().parents[2]
INCLUDES = (ROOT / "cells" / "ccap50f.spice",)

# datasheet ranges of the knobs, shared with the benches; the ratio of IB2 to IB1 is the sizing's
_SETTINGS = calibration.load()
VD_RANGE = _SETTINGS.vd_range
IB_RANGE = _SETTINGS.ib_range

BAND_HZ = (2.40e9, 2.48e9)
CENTRE_HZ = 2.44e9
TARGET_GAIN_DB = 13.0
HEADROOM_V = 0.05
# the top of the IB range keeps VDD at or below 475 uA at ss_hot, and tt is aimed near 270 uA
SUPPLY_CAP_A = 475e-6

COARSE_VD = 26
COARSE_IB = 23
FINE_VD = 9
FINE_IB = 9

# device figures of the schematic, beside the bench's own pin and net figures
DEVICE_OP = {
    "im1_1": "@n.xdut.xm1_1.nsg13_lv_nmos[ids]", "im1_2": "@n.xdut.xm1_2.nsg13_lv_nmos[ids]",
    "im4_1": "@n.xdut.xm4_1.nsg13_lv_nmos[ids]", "im4_2": "@n.xdut.xm4_2.nsg13_lv_nmos[ids]",
    "imi": "@n.xdut.xmi.nsg13_lv_nmos[ids]", "imo": "@n.xdut.xmo.nsg13_lv_nmos[ids]",
    "imb": "@n.xdut.xmb.nsg13_lv_nmos[ids]",
    "imp_1": "abs(@n.xdut.xmp_1.nsg13_lv_pmos[ids])", "imp_2": "abs(@n.xdut.xmp_2.nsg13_lv_pmos[ids])",
    "gm3_1": "@n.xdut.xm3_1.nsg13_lv_nmos[gm]", "gm4_1": "@n.xdut.xm4_1.nsg13_lv_nmos[gm]",
    "gm3_2": "@n.xdut.xm3_2.nsg13_lv_nmos[gm]", "gm4_2": "@n.xdut.xm4_2.nsg13_lv_nmos[gm]",
}

# V_DS and V_DSsat of the devices around the inductors, for their headroom (PSP gives both as
# magnitudes for the PMOS)
OTHER_DEVICES = {"mp_1": "pmos", "mp_2": "pmos", "mi": "nmos", "mo": "nmos"}
FEED_DEVICES = {"mq_1": "pmos", "mq_2": "pmos"}


def device_op(sizing):
    devices = dict(OTHER_DEVICES, **(FEED_DEVICES if sizing.q_units else {}))
    found = dict(DEVICE_OP)
    for name, kind in devices.items():
        for figure in ("vds", "vdss"):
            found[f"{figure}_{name}"] = f"@n.xdut.x{name}.nsg13_lv_{kind}[{figure}]"
        if name.startswith("mq"):
            found[f"i{name}"] = f"abs(@n.xdut.x{name}.nsg13_lv_pmos[ids])"
    return found


@dataclass
class Point:
    corner: str
    vd: float
    ib1: float
    ib2: float
    op: dict
    freq: np.ndarray = field(repr=False, default=None)
    s21: np.ndarray = field(repr=False, default=None)
    passband: measure.Passband = None
    delay_s: float = float("nan")
    problem: str = ""

    @property
    def ib(self):
        return self.ib1

    @property
    def f0_hz(self):
        # the headroom note of a fallback point leaves its centre standing
        band = self.passband
        return None if band is None or band.dead else band.f0_hz

    @property
    def headroom(self):
        """V_DS - V_DSsat of M1 and M3 in both inductors, the least of each."""
        return benches.headroom(self.op)

    @property
    def gm_ratio(self):
        return max(self.op["gm4_1"] / self.op["gm3_1"], self.op["gm4_2"] / self.op["gm3_2"])

    def usable(self, supply_cap, headroom=True):
        """In band, stable by the phase slope, with headroom and within the supply cap."""
        band = self.passband
        if self.problem or band is None or band.dead:
            return False
        return (BAND_HZ[0] <= band.f0_hz <= BAND_HZ[1] and self.delay_s > 0
                and (not headroom or min(self.headroom) >= HEADROOM_V) and self.op["idd"] <= supply_cap)


def filter_bench(sizing, corner, wiring=(), folder=None):
    return benches.FilterBench(corner=ngspice.corner(corner), sizing=sizing, cells=INCLUDES, folder=folder,
                               cells_text=bpf.netlist(sizing, wiring=wiring), op={**benches.OP, **device_op(sizing)})


def sweep(sizing, corner, points, label="sweep"):
    """Operating point and S21 at each (vd, ib1, ib2), all in one ngspice run of the bench's
    testbench. IB2 is always the sizing's ratio of IB1, so a sizing whose IB2 is a loss knob of its
    own is refused."""
    if sizing.split:
        raise NamlayError("the grid sweep holds IB2 at the sizing's ratio of IB1, but this sizing's IB2 is its "
                          "loss knob; calibrate it with the benches' calibration instead")
    found = filter_bench(sizing, corner).evaluate([(vd, ib1) for vd, ib1, _ in points], label)
    return [Point(corner, point.vd, point.ib, sizing.ib_ratio * point.ib, point.op, point.freq, point.s21,
                  point.passband, point.delay_s, point.problem or point.band_problem)
            for point in found]


def _steps(low, high, count):
    return [low + (high - low) * index / (count - 1) for index in range(count)]


def _choose(points, supply_cap, target, headroom=True):
    usable = [point for point in points if point.usable(supply_cap, headroom)]
    if not usable:
        return None

    # at or above the target gain, the least current; below it, the most gain
    reaching = [point for point in usable if point.passband.gain_db >= target]
    if reaching:
        return min(reaching, key=lambda point: (point.passband.gain_db - target > 6, point.op["idd"]))
    return max(usable, key=lambda point: point.passband.gain_db)


def calibrate(sizing, corner, target=TARGET_GAIN_DB, supply_cap=SUPPLY_CAP_A, progress=None):
    """The grid calibration of the study: a coarse grid of V_D and IB1, then a finer one around the best point.

    It returns the chosen point, or the best point it saw when none is usable, with the reason.
    """
    ratio = sizing.ib_ratio
    coarse = [(vd, ib, ib * ratio) for vd in _steps(*VD_RANGE, COARSE_VD) for ib in _steps(*IB_RANGE, COARSE_IB)]
    points = sweep(sizing, corner, coarse, "coarse")
    if progress:
        progress(f"{corner}: coarse grid of {len(coarse)} points done")
    best = _choose(points, supply_cap, target)
    headroom = True
    if best is None:
        # without a point that keeps the headroom, the figures are still taken where the
        # filter works, and the point carries the reason
        best = _choose(points, supply_cap, target, headroom=False)
        headroom = False
    if best is None:
        seen = [point for point in points if point.passband and not point.passband.dead and not point.problem]
        fallback = max(seen, key=lambda point: point.passband.gain_db) if seen else points[0]
        fallback.problem = fallback.problem or "no point of the coarse grid is in band and stable"
        return fallback

    vd_step = (VD_RANGE[1] - VD_RANGE[0]) / (COARSE_VD - 1)
    ib_step = (IB_RANGE[1] - IB_RANGE[0]) / (COARSE_IB - 1)
    fine = [(vd, ib, ib * ratio)
            for vd in _steps(max(VD_RANGE[0], best.vd - vd_step), min(VD_RANGE[1], best.vd + vd_step), FINE_VD)
            for ib in _steps(max(IB_RANGE[0], best.ib1 - ib_step), min(IB_RANGE[1], best.ib1 + ib_step), FINE_IB)]
    points = sweep(sizing, corner, fine, "fine")
    if progress:
        progress(f"{corner}: fine grid of {len(fine)} points done")
    chosen = _choose(points, supply_cap, target, headroom) or best

    # among the fine points that reach the target, the one whose centre is nearest 2.44 GHz
    near = [point for point in points if point.usable(supply_cap, headroom)
            and target <= point.passband.gain_db <= target + 3]
    if near:
        chosen = min(near, key=lambda point: abs(point.passband.f0_hz - CENTRE_HZ))
    if not headroom:
        m1, m3 = chosen.headroom
        chosen.problem = (f"no point in band keeps {HEADROOM_V * 1e3:.0f} mV of headroom; "
                          f"at this one M1 has {m1 * 1e3:.0f} mV and M3 {m3 * 1e3:.0f} mV")
    return chosen


# noise and kick at the chosen point, with the benches' own code

def noise_figure(sizing, point):
    return filter_bench(sizing, point.corner).noise_figure(point)


def ring_ratio(sizing, point):
    return filter_bench(sizing, point.corner).ring_ratio(point)


# a whole corner, calibrated as the benches calibrate

@dataclass
class CornerResult:
    corner: str
    calibrated: object
    nf_db: float = float("nan")
    ring: float = float("nan")

    @property
    def point(self):
        return self.calibrated.point

    @property
    def problem(self):
        return self.calibrated.outcome.problem

    def headroom(self):
        """V_DS - V_DSsat of every device that has a margin to keep, the least of each pair, in V."""
        op, point = self.point.op, self.point
        found = {"m1": point.headroom[0], "m3": point.headroom[1]}
        for name in sorted({key.split("_", 1)[1] for key in op if key.startswith("vdss_")}):
            margin = op[f"vds_{name}"] - op[f"vdss_{name}"]
            device = name.split("_")[0]
            found[device] = min(found.get(device, margin), margin)
        return found

    def row(self):
        outcome, point, op = self.calibrated.outcome, self.point, self.point.op
        band = point.passband
        measured = band is not None and not band.dead
        window = outcome.window or (float("nan"), float("nan"))
        row = {
            "corner": self.corner, "vd_v": outcome.vd, "vd_low_v": window[0], "vd_high_v": window[1],
            "ib1_ua": outcome.ib * 1e6, "ib2_ua": self.calibrated.ib2 * 1e6,
            "f0_ghz": band.f0_hz / 1e9 if measured else float("nan"),
            "gain_db": band.gain_db if band else float("nan"),
            "bw_mhz": band.bw_hz / 1e6 if measured else float("nan"),
            "ripple_db": band.ripple_db if band else float("nan"),
            "nf_db": self.nf_db, "idd_ua": op["idd"] * 1e6, "ring_ratio": self.ring,
            "gm4_gm3": max(op["gm4_1"] / op["gm3_1"], op["gm4_2"] / op["gm3_2"]),
            "vp1_v": op["vp1"], "vp2_v": op["vp2"],
            "im1_1_ua": op["im1_1"] * 1e6, "im1_2_ua": op["im1_2"] * 1e6,
            "imi_ua": op["imi"] * 1e6, "imo_ua": op["imo"] * 1e6,
            "imp_1_ua": op["imp_1"] * 1e6, "imp_2_ua": op["imp_2"] * 1e6, "imb_ua": op["imb"] * 1e6,
            "imq_1_ua": op.get("imq_1", 0.0) * 1e6, "imq_2_ua": op.get("imq_2", 0.0) * 1e6,
            "problem": self.problem,
        }
        row.update({f"headroom_{name}_mv": margin * 1e3 for name, margin in self.headroom().items()})
        return row


def run_corner(sizing, corner, progress=None, figures=True, wiring=()):
    bench = filter_bench(sizing, corner, wiring)
    if progress:
        bench.log = lambda text: progress(f"{corner}: {text}")
    calibrated = bench.calibrate()
    result = CornerResult(corner, calibrated)
    point = calibrated.point
    measurable = point.passband is not None and not point.passband.dead and point.delay_s > 0
    if figures and measurable:
        result.nf_db = bench.noise_figure(point)
        if progress:
            progress(f"{corner}: noise done")
        result.ring = bench.ring_ratio(point)
        if progress:
            progress(f"{corner}: kick done")
    return result


def run(sizing, corners, workers=None, figures=True, stream=sys.stderr, wiring=()):
    """Every corner on its own worker, each ngspice run on one thread."""
    def progress(text):
        print(f"  {text}", file=stream, flush=True)

    workers = workers or min(len(corners), os.cpu_count() or 1)
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda corner: run_corner(sizing, corner, progress, figures, wiring), corners))


COLUMNS = [
    ("corner", "{}"), ("vd_v", "{:.3f}"), ("vd_low_v", "{:.3f}"), ("vd_high_v", "{:.3f}"), ("ib1_ua", "{:.1f}"),
    ("ib2_ua", "{:.1f}"), ("f0_ghz", "{:.3f}"), ("gain_db", "{:.1f}"), ("bw_mhz", "{:.0f}"), ("nf_db", "{:.1f}"),
    ("idd_ua", "{:.0f}"), ("ring_ratio", "{:.2g}"), ("gm4_gm3", "{:.3f}"),
    ("headroom_m1_mv", "{:.0f}"), ("headroom_m3_mv", "{:.0f}"), ("headroom_mp_mv", "{:.0f}"),
    ("headroom_mq_mv", "{:.0f}"), ("headroom_mi_mv", "{:.0f}"), ("headroom_mo_mv", "{:.0f}"),
]


def format_table(columns, rows):
    """Lines of a right-aligned table: columns are (name, template) pairs and rows are dicts, with a
    dash for a figure a row lacks or holds as NaN."""
    header = [name for name, _ in columns]
    cells = [["-" if name not in row or (isinstance(row[name], float) and math.isnan(row[name]))
              else template.format(row[name]) for name, template in columns] for row in rows]
    widths = [max(len(header[i]), *(len(line[i]) for line in cells)) for i in range(len(header))]
    return ["  ".join(text.rjust(width) for text, width in zip(line, widths)) for line in [header, *cells]]


def table(results):
    lines = format_table(COLUMNS, [result.row() for result in results])
    for result in results:
        if result.problem:
            lines.append(f"{result.corner}: {result.problem}")
    return "\n".join(lines)


CURRENTS = [("X1", "imp_1_ua"), ("X2", "imp_2_ua"), ("P1", "imq_1_ua"), ("P2", "imq_2_ua"), ("MO", "imo_ua"),
            ("MI bias", "imb_ua"), ("total", "idd_ua")]


def currents_table(results, reference="tt"):
    """Branch currents in uA at each calibrated point, and their growth over the reference corner."""
    rows = {result.corner: result.row() for result in results}
    for row in rows.values():
        row["refs_ua"] = row["ib1_ua"] + row["ib2_ua"]
    names = CURRENTS[:-1] + [("references", "refs_ua"), CURRENTS[-1]]
    base = rows.get(reference)
    header = ["corner"] + [name for name, _ in names]
    lines = ["  ".join(f"{text:>10}" for text in header)]
    for corner, row in rows.items():
        cells = [f"{row[key]:.1f}" + (f" ({row[key] / base[key]:.2f}x)" if base and corner != reference and base[key] else "")
                 for _, key in names]
        lines.append("  ".join(f"{text:>10}" for text in [corner] + cells))
    return "\n".join(lines)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4))
    for result in results:
        point = result.point
        if point.freq is None:
            continue
        magnitude = 20 * np.log10(np.maximum(np.abs(point.s21), measure.FLOOR))
        axis.plot(point.freq / 1e9, magnitude, label=f"{result.corner} (V_D {point.vd:.3f} V, IB1 {point.ib * 1e6:.1f} uA)")
    axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9")
    axis.axhline(10, color="0.5", linestyle=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_ylim(-30, 30)
    save_figure(figure, [axis], path, 120)


def save_figure(figure, axes, path, dpi):
    """Grid and legend on each axis, then the PNG."""
    import matplotlib.pyplot as plt

    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=dpi)
    plt.close(figure)
