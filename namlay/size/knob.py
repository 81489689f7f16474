"""The loss-knob study of the filter (design review R23 to R25): each candidate knob at each corner,
with f0 re-placed by the control current at every point, and the coupling capacitor opened.

    a  IB2 feeds the MQ feeds alone and is held at each value of a list, IB1 feeds both X mirrors
       and MI's bias (the sizing's control = "split")
    b  V_D held at each step of its headroom window, IB1 and IB2 at the sizing's ratio
    c  no knob: the calibration of V_D and the paired control current alone

Candidate a runs on the committed sizing (specs/bpf_sizing.toml, control = "split"); b and c run on
the paired sizing the study started from, kept as specs/probes/knob_paired.toml
(`namlay sim knob --candidate c --sizing specs/probes/knob_paired.toml`).

The opened coupling capacitor is the cc_open patch of tests/faults, applied to a scratch copy of
the netlist, and judged with the knob at the top of its range: the highest IB2 of the list for a,
the top of the healthy window for b.
"""

import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from namlay.bench import bpf as benches
from namlay.bench import calibrate as calibration
from namlay.errors import NamlayError
from namlay.size import filter as bpf
from namlay.size import study

ROOT = Path(__file__).resolve().parents[2]
CC_OPEN = ROOT / "tests" / "faults" / "cc_open.patch"
CANDIDATES = ("a", "b", "c")


def opened(text, patch=CC_OPEN):
    """The netlist text with the cc_open patch applied, in a scratch folder."""
    with tempfile.TemporaryDirectory(prefix="namlay-cc-open-") as folder:
        cell = Path(folder) / "cells" / "bpf.spice"
        cell.parent.mkdir()
        cell.write_text(text)
        found = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-s", "-i", str(Path(patch).resolve())],
                               cwd=folder, capture_output=True, text=True)
        if found.returncode:
            raise NamlayError(f"the cc_open patch does not apply to this netlist: {found.stdout}{found.stderr}")
        result = cell.read_text()
    if result == text:
        raise NamlayError("the cc_open patch left the netlist as it was")
    return result


@dataclass
class Row:
    candidate: str
    corner: str
    setting: str            # the knob's value at this row
    result: object          # study.CornerResult of the healthy filter
    open_gain_db: float = float("nan")
    open_problem: str = ""


def _bench(sizing, corner, text, log=None):
    bench = benches.FilterBench(corner=study.ngspice.corner(corner), sizing=sizing, cells=study.INCLUDES,
                                cells_text=text, op={**benches.OP, **study.device_op(sizing)})
    bench.log = log
    return bench


def _gain(calibrated):
    band = calibrated.point.passband
    return band.gain_db if band is not None else float("nan")


def _placed(bench, vd):
    """IB1 placed on the centre with V_D held, and the final point, as the calibration does it."""
    runner = calibration.Calibration(lambda points: bench.evaluate(points, "knob study"), bench.settings)
    ib, problem = runner.tune_ib(vd)
    if ib is None:
        ib = bench.settings.ib_range[1]
    final = runner._run("final", [(vd, ib)])[0]
    outcome = calibration.Outcome(vd, ib, final, runner.steps, runner.runs, problem)
    return benches.Calibrated(outcome, bench.ib2(ib))


def _figures(bench, corner, calibrated):
    result = study.CornerResult(corner, calibrated)
    point = calibrated.point
    if point.passband is not None and not point.passband.dead and point.delay_s > 0:
        result.nf_db = bench.noise_figure(point)
    return result


def candidate_a(sizing, corner, knob, wiring, log):
    text = bpf.netlist(sizing, wiring=wiring)
    bench = _bench(sizing, corner, text, log)
    healthy = bench.calibrate(knob=knob)
    result = _figures(bench, corner, healthy)
    return result, _bench(sizing, corner, opened(text), log).calibrate(knob=knob)


def candidate_b(sizing, corner, wiring, log, window):
    """V_D at each grid step of the corner's window, found by the committed calibration."""
    text = bpf.netlist(sizing, wiring=wiring)
    settings = calibration.load()
    grid = calibration._grid(*settings.vd_range, settings.vd_steps)
    steps = [vd for vd in grid if window[0] - 1e-9 <= vd <= window[1] + 1e-9]
    found = []
    for vd in steps:
        bench = _bench(sizing, corner, text, log)
        calibrated = _placed(bench, vd)
        calibrated.outcome.window = window
        found.append((f"V_D {vd:.3f}", _figures(bench, corner, calibrated)))
    top = _placed(_bench(sizing, corner, opened(text), log), steps[-1])
    return found, top


def run(candidate, sizing, corners, knobs=(), wiring=(), workers=None, stream=sys.stderr):
    """Rows of one candidate at each corner; every calibration runs on a worker of its own."""
    if candidate not in CANDIDATES:
        raise NamlayError(f"unknown knob candidate '{candidate}' (known: {', '.join(CANDIDATES)})")
    if candidate == "a":
        if not sizing.split:
            raise NamlayError("candidate a needs a sizing whose control is 'split' (IB2 on the MQ feeds alone)")
        if not knobs:
            raise NamlayError("candidate a needs the list of IB2 values to hold")
    elif sizing.split:
        raise NamlayError(f"candidate {candidate} runs on the paired control, not on a split sizing")
    workers = workers or min(8, os.cpu_count() or 1)

    def log(text):
        print(f"  {text}", file=stream, flush=True)

    rows = []
    with ThreadPoolExecutor(workers) as pool:
        if candidate == "a":
            top = max(knobs)
            jobs = {(corner, knob): pool.submit(candidate_a, sizing, corner, knob, wiring, None)
                    for corner in corners for knob in knobs}
            for (corner, knob), job in jobs.items():
                result, open_found = job.result()
                log(f"{corner}: IB2 {knob * 1e6:.1f} uA done")
                # the opened filter's gain at every IB2, and its calibration's misses at the top
                rows.append(Row("a", corner, f"IB2 {knob * 1e6:.1f}", result, _gain(open_found),
                                open_found.outcome.problem if knob == top else ""))
            return rows

        # b and c start from the committed calibration of the healthy filter
        text = bpf.netlist(sizing, wiring=wiring)
        base = {corner: pool.submit(study.run_corner, sizing, corner, None, True, wiring) for corner in corners}
        opens = {corner: pool.submit(lambda c: _bench(sizing, c, opened(text)).calibrate(), corner)
                 for corner in corners} if candidate == "c" else {}
        for corner in corners:
            result = base[corner].result()
            log(f"{corner}: committed calibration done")
            if candidate == "c":
                open_found = opens[corner].result()
                rows.append(Row("c", corner, "none", result, _gain(open_found), open_found.outcome.problem))
                continue
            window = result.calibrated.outcome.window
            if window is None:
                rows.append(Row("b", corner, "no window", result))
                continue
            found, top = candidate_b(sizing, corner, wiring, None, window)
            for index, (setting, step) in enumerate(found):
                last = index == len(found) - 1
                rows.append(Row("b", corner, setting, step, _gain(top) if last else float("nan"),
                                top.outcome.problem if last else ""))
    return rows


COLUMNS = [("corner", "{}"), ("setting", "{}"), ("vd_v", "{:.3f}"), ("ib1_ua", "{:.1f}"), ("ib2_ua", "{:.1f}"),
           ("f0_ghz", "{:.3f}"), ("gain_db", "{:.1f}"), ("bw_mhz", "{:.0f}"), ("nf_db", "{:.1f}"),
           ("idd_ua", "{:.0f}"), ("imi_ua", "{:.0f}"), ("headroom_m1_mv", "{:.0f}"), ("headroom_m3_mv", "{:.0f}"),
           ("headroom_mp_mv", "{:.0f}"), ("headroom_mq_mv", "{:.0f}"), ("headroom_mi_mv", "{:.0f}"),
           ("headroom_mo_mv", "{:.0f}"), ("open_gain_db", "{:.1f}")]


def table(rows):
    lines = study.format_table(COLUMNS, [dict(row.result.row(), setting=row.setting, open_gain_db=row.open_gain_db)
                                         for row in rows])
    for row in rows:
        if row.result.problem:
            lines.append(f"{row.corner} {row.setting}: {row.result.problem}")
        if row.open_problem:
            lines.append(f"{row.corner} {row.setting}, coupling opened: {row.open_problem}")
    return "\n".join(lines)


# mismatch samples at tt, each calibrated on its own, with the peak of each resonator (R25)

def mismatch_header(corner, seed, folder):
    """A header of the corner's models with their mismatch, seeded, as one sample of the filter."""
    models = study.ngspice.kit_root() / "models"
    lines = [f"* {corner.name} mismatch sample, seed {seed}", *corner.library_lines(models, mismatch=True),
             f".option seed={seed}", f".param vdd={corner.vdd:g}"]
    path = Path(folder) / f"header_{corner.name}_{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@dataclass
class Sample:
    seed: int
    calibrated: object

    def row(self):
        outcome, point = self.calibrated.outcome, self.calibrated.point
        band = point.passband
        measured = band is not None and not band.dead
        return {"seed": self.seed, "vd_v": outcome.vd, "ib1_ua": outcome.ib * 1e6, "ib2_ua": self.calibrated.ib2 * 1e6,
                "f0_ghz": band.f0_hz / 1e9 if measured else float("nan"),
                "gain_db": band.gain_db if band is not None else float("nan"),
                "x1_peak_ghz": point.first_peak_hz / 1e9, "x2_peak_ghz": point.second_peak_hz / 1e9,
                "idd_ua": point.op["idd"] * 1e6, "problem": outcome.problem}


def mismatch(sizing, seeds, corner="tt", wiring=(), workers=None, stream=sys.stderr):
    """Each seed a mismatch sample of the filter, calibrated as the benches calibrate (the loss knob
    tuned where IB2 is one)."""
    found = study.ngspice.corner(corner)
    text = bpf.netlist(sizing, wiring=wiring)
    workers = workers or min(8, os.cpu_count() or 1)

    def one(seed):
        with tempfile.TemporaryDirectory(prefix="namlay-mismatch-") as folder:
            header = mismatch_header(found, seed, folder)
            bench = benches.FilterBench(header=header, sizing=sizing, cells=study.INCLUDES, cells_text=text,
                                        op={**benches.OP, **study.device_op(sizing)})
            sample = Sample(seed, bench.calibrate())
        print(f"  sample {seed} done", file=stream, flush=True)
        return sample

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, seeds))


SAMPLE_COLUMNS = [("seed", "{}"), ("vd_v", "{:.3f}"), ("ib1_ua", "{:.1f}"), ("ib2_ua", "{:.1f}"),
                  ("f0_ghz", "{:.4f}"), ("gain_db", "{:.2f}"), ("x1_peak_ghz", "{:.2f}"), ("x2_peak_ghz", "{:.2f}"),
                  ("idd_ua", "{:.0f}")]


def sample_table(samples):
    rows = [sample.row() for sample in samples]
    lines = study.format_table(SAMPLE_COLUMNS, rows)
    gains = [row["gain_db"] for row in rows if row["gain_db"] == row["gain_db"]]
    if gains:
        lines.append(f"gain {min(gains):.2f} to {max(gains):.2f} dB over {len(gains)} samples")
    lines += [f"seed {row['seed']}: {row['problem']}" for row in rows if row["problem"]]
    return "\n".join(lines)
