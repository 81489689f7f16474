import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from namlay.bench import bpf
from namlay.bench import calibrate as calibration
from namlay.bench.ac import NO_OPERATING_POINT, AcBench, NoOperatingPoint
from namlay.bench.ac import Point as AcPoint
from namlay.errors import NamlayError
from namlay.sim import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# the committed typical point

CORNERS = ("tt", "ss_hot", "ff_cold")


@pytest.fixture(scope="module")
def calibrated():
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        found = pool.map(lambda corner: bpf.FilterBench(corner=ngspice.corner(corner)).calibrate(), CORNERS)
    return dict(zip(CORNERS, found))


def test_committed_corner_points_are_what_the_calibration_gives_now(calibrated):
    assert bpf.CORNER_POINTS.read_text() == bpf.corners_text(calibrated)


def test_committed_typical_point_is_what_the_extracted_filter_gives_now():
    assert bpf.EXTRACTED.is_file(), f"{bpf.EXTRACTED} is missing; run make extract"
    found = bpf.FilterBench(corner=ngspice.corner("tt"), cells=(bpf.EXTRACTED,)).calibrate()
    assert bpf.POINT.read_text() == bpf.point_text(found, "tt", "the extracted netlist (build/extracted/bpf.spice)")


@pytest.mark.parametrize("corner", CORNERS)
def test_calibrated_v_d_keeps_the_headroom(calibrated, corner):
    outcome = calibrated[corner].outcome
    low, high = outcome.window
    print(f"{corner}: V_D {outcome.vd:.4f} V in {low:.3f} to {high:.3f} V, margins "
          f"{outcome.point.headroom[0] * 1e3:.0f} and {outcome.point.headroom[1] * 1e3:.0f} mV")
    assert outcome.met, outcome.problem
    assert low <= outcome.vd <= high
    assert min(outcome.point.headroom) >= 0.05


def test_old_floor_of_v_d_puts_m1_in_triode_at_ss_hot():
    """The first calibration stepped V_D up from 0.60 V; at ss_hot M1 has no V_DS - V_DSsat there."""
    vd, ib1, ib2 = bpf.read_corner_point("ss_hot")
    bench = bpf.FilterBench(corner=ngspice.corner("ss_hot"))
    floor, chosen = bench.evaluate([(0.60, ib1, ib2), (vd, ib1, ib2)])
    print(f"M1 margin {floor.headroom[0] * 1e3:.0f} mV at 0.60 V, {chosen.headroom[0] * 1e3:.0f} mV at {vd:.4f} V")
    assert floor.headroom[0] < 0
    assert chosen.headroom[0] >= 0.05


@pytest.mark.parametrize("text, message", [
    ("[tt]\nvd = 0.7\nib1 = 2e-5\n", "incomplete or garbled"),
    ("[tt]\nvd = 0.7\nib1 = 'x'\nib2 = 1e-5\n", "incomplete or garbled"),
    ("[tt]\nvd = -0.7\nib1 = 2e-5\nib2 = 1e-5\n", "out of range"),
    ("[ss_hot]\nvd = 0.7\nib1 = 2e-5\nib2 = 1e-5\n", "no point for corner 'tt'"),
    ("[tt\n", "cannot read the corner points"),
])
def test_corner_points_refuse_bad_files(tmp_path, text, message):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(NamlayError, match=message):
        bpf.read_corner_point("tt", path)


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "holds no"),
    (".param vd_typ=0.7 ib1_typ=4e-05x ib2_typ=2e-05\n", "garbled value"),
])
def test_point_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "point.spi"
    path.write_text(text)
    with pytest.raises(NamlayError, match=message):
        bpf.read_point(path)


def test_point_missing_file(tmp_path):
    with pytest.raises(NamlayError, match="cannot read the typical point"):
        bpf.read_point(tmp_path / "none.spi")


# kick from power-up (case C2)

def test_a_latched_circuit_rings_near_1_and_the_filter_does_not():
    """The latch case's operating point is its symmetric one, but power-up tips it to a side, so
    OUT sits far from the s21 operating point in both windows."""
    latch = bpf.FilterBench(corner=ngspice.corner("tt"), cells=(CASES / "latch_bpf.spice",), devices=False)
    # IB2 at the 0.58 of IB1 that the latch case was drawn with
    point = latch.evaluate([(0.7, 20e-6, 11.6e-6)])[0]
    latched = latch.ring_ratio(point)

    healthy_bench = bpf.FilterBench(corner=ngspice.corner("tt"))
    vd, ib1, ib2 = bpf.read_point()
    healthy = healthy_bench.ring_ratio(healthy_bench.evaluate([(vd, ib1, ib2)])[0])
    print(f"ring ratio: latch {latched:.3g}, filter at the typical point {healthy:.3g}")
    assert latched > 0.5
    assert healthy < 0.1


# post scripts of the plain decks

def write_startup(folder, tau=4e-9, end=None, op=None, deck="startup", step=10e-9, stop=200e-9):
    time = np.linspace(0, stop, int(round(stop / 0.1e-9)) + 1)
    rise = np.where(time < step, 0.0, 1 - np.exp(-(time - step) / tau))
    supply, x1 = 400e-6 * rise, 0.65 * rise
    if end is not None:
        x1[-1] = end
    np.savetxt(folder / f"{deck}.txt", np.column_stack([time, supply, time, x1]))
    (folder / f"{deck}_op.txt").write_text(op if op is not None else "0.0004 0.65\n")


def test_startup_settles_as_an_rc_by_hand(tmp_path):
    write_startup(tmp_path)
    figures = bpf.post_startup(tmp_path)
    assert figures["settle_ns"] == pytest.approx(4 * np.log(100), rel=0.01)
    assert figures["started"] == 1.0


@pytest.mark.parametrize("supply_op, started", [(0.000404, 1.0), (0.000405, 0.0)])
def test_startup_end_just_inside_and_outside_1_percent_of_the_operating_point(tmp_path, supply_op, started):
    write_startup(tmp_path, op=f"{supply_op} 0.65\n")
    assert bpf.post_startup(tmp_path)["started"] == started


def test_startup_takes_the_slower_of_the_two_signals(tmp_path):
    time = np.linspace(0, 200e-9, 2001)
    fast = 1 - np.exp(-np.maximum(time - 10e-9, 0) / 2e-9)
    slow = 1 - np.exp(-np.maximum(time - 10e-9, 0) / 8e-9)
    for first, second in ((fast, slow), (slow, fast)):
        np.savetxt(tmp_path / "startup.txt", np.column_stack([time, 4e-4 * first, time, 0.65 * second]))
        (tmp_path / "startup_op.txt").write_text("0.0004 0.65\n")
        assert bpf.post_startup(tmp_path)["settle_ns"] == pytest.approx(8 * np.log(100), rel=0.01)


@pytest.mark.parametrize("damage, message", [
    ("no waveform", "wrote no"),
    ("no operating point", "cannot read the operating point"),
    ("garbled operating point", "cannot read the operating point"),
    ("garbled waveform", "garbled"),
    ("short waveform", "expected at least 3 rows"),
])
def test_startup_refuses_missing_or_garbled_files(tmp_path, damage, message):
    write_startup(tmp_path)
    if damage == "no waveform":
        (tmp_path / "startup.txt").unlink()
    elif damage == "no operating point":
        (tmp_path / "startup_op.txt").unlink()
    elif damage == "garbled operating point":
        (tmp_path / "startup_op.txt").write_text("0.0004\n")
    elif damage == "garbled waveform":
        (tmp_path / "startup.txt").write_text("0 1 0 x\n1 2 1 3\n")
    else:
        (tmp_path / "startup.txt").write_text("0 1 0 1\n")
    with pytest.raises(NamlayError, match=message):
        bpf.post_startup(tmp_path)


# VD after the control currents

LATE_VD = "startup_late_vd"
LATE_VD_STEP_S = 60e-9


def late_vd_row(name):
    rows = tomllib.loads((ROOT / "signoff" / "bpf.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


def write_late_vd(folder, settle_s=20e-9, op=None):
    """A first-order rise from the VD step that enters the 1 % band settle_s later, over the deck's
    560 ns."""
    write_startup(folder, tau=settle_s / np.log(100), op=op, deck=LATE_VD, step=LATE_VD_STEP_S, stop=560e-9)


def test_late_vd_rows_judge_the_figures_of_its_deck():
    assert late_vd_row("startup_late_vd_settle")["figure"] == f"{LATE_VD}.settle_ns"
    assert late_vd_row("startup_late_vd_started")["figure"] == f"{LATE_VD}.started"
    assert "60n 0 70n" in (ROOT / "benches" / f"{LATE_VD}.sp").read_text()


def test_late_vd_settling_is_timed_from_the_vd_step(tmp_path):
    write_late_vd(tmp_path, settle_s=20e-9)
    figures = bpf.post_startup(tmp_path, LATE_VD)
    assert figures["settle_ns"] == pytest.approx(20, rel=0.01)
    assert figures["started"] == 1.0


@pytest.mark.parametrize("settle_s, inside", [(199e-9, True), (201e-9, False)])
def test_late_vd_settling_just_inside_and_outside_its_limit(tmp_path, settle_s, inside):
    limit = late_vd_row("startup_late_vd_settle")["max"]
    write_late_vd(tmp_path, settle_s=settle_s)
    settle = bpf.post_startup(tmp_path, LATE_VD)["settle_ns"]
    assert settle == pytest.approx(settle_s * 1e9, abs=0.2)
    assert (settle <= limit) == inside


@pytest.mark.parametrize("supply_op, inside", [(0.000404, True), (0.000405, False), (0.000397, True),
                                               (0.000396, False)])
def test_late_vd_end_just_inside_and_outside_1_percent_of_the_operating_point(tmp_path, supply_op, inside):
    limit = late_vd_row("startup_late_vd_started")["min"]
    write_late_vd(tmp_path, op=f"{supply_op} 0.65\n")
    assert (bpf.post_startup(tmp_path, LATE_VD)["started"] >= limit) == inside


@pytest.mark.parametrize("damage, message", [
    ("no waveform", "wrote no"),
    ("only the first order", "wrote no"),
    ("no operating point", "cannot read the operating point"),
    ("garbled operating point", "cannot read the operating point"),
    ("garbled waveform", "garbled"),
    ("short waveform", "expected at least 3 rows"),
])
def test_late_vd_refuses_missing_or_garbled_files(tmp_path, damage, message):
    write_late_vd(tmp_path)
    waveform, operating_point = tmp_path / f"{LATE_VD}.txt", tmp_path / f"{LATE_VD}_op.txt"
    if damage == "no waveform":
        waveform.unlink()
    elif damage == "only the first order":
        waveform.unlink()
        operating_point.unlink()
        write_startup(tmp_path)
    elif damage == "no operating point":
        operating_point.unlink()
    elif damage == "garbled operating point":
        operating_point.write_text("0.0004 x\n")
    elif damage == "garbled waveform":
        waveform.write_text("0 1 0 x\n1 2 1 3\n")
    else:
        waveform.write_text("0 1 0 1\n")
    with pytest.raises(NamlayError, match=message):
        bpf.post_startup(tmp_path, LATE_VD)


def test_unknown_startup_deck_is_refused(tmp_path):
    write_startup(tmp_path)
    with pytest.raises(NamlayError, match="no startup deck 'startup_twice'"):
        bpf.post_startup(tmp_path, "startup_twice")


def test_late_vd_post_command_prints_its_figures(tmp_path, run_namlay):
    write_late_vd(tmp_path, settle_s=20e-9)
    done = run_namlay("bench", "post", LATE_VD, "--folder", str(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = ngspice.parse_figures(done.stdout)
    assert figures["settle_ns"] == pytest.approx(20, rel=0.01)
    assert figures["started"] == 1.0


def test_mc_post_reads_the_centre_of_a_tank(tmp_path):
    # a parallel tank at 2.44 GHz fed from 1 kOhm: its centre is the edge midpoint, near 2.44 GHz
    freq = np.linspace(0.5e9, 4.5e9, 4001)
    omega = 2 * np.pi * freq
    conductance, capacitance = 2e-3, 1e-12
    inductance = 1 / ((2 * np.pi * 2.44e9) ** 2 * capacitance)
    s21 = 2 * 1e-3 / (conductance + 1j * (omega * capacitance - 1 / (omega * inductance)))
    np.savetxt(tmp_path / "mc_s21.txt", np.column_stack([freq, s21.real, freq, s21.imag]))
    assert bpf.post_mc(tmp_path)["f0_ghz"] == pytest.approx(2.44 * (1 + (conductance / (4 * np.pi * 2.44e9 * capacitance)) ** 2) ** 0.5, rel=1e-3)


def test_mc_post_refuses_a_missing_file(tmp_path):
    with pytest.raises(NamlayError, match="wrote no"):
        bpf.post_mc(tmp_path)


# the command line

def test_bench_outside_signoff_says_so(run_namlay):
    done = run_namlay("bench", "s21")
    assert done.returncode == 1
    assert "not run by signoff" in done.stderr


def test_s21_bench_prints_its_figures(run_namlay):
    done = run_namlay("bench", "s21", "--corner", "tt")
    assert done.returncode == 0, done.stderr
    figures = ngspice.parse_figures(done.stdout)
    for name in ("f0_ghz", "gain_db", "bw_mhz", "idd_ua", "ripple_db", "vd_v", "ib1_ua", "x1_peak_db"):
        assert name in figures
    assert "round 3" in done.stderr


# a point without an operating point

class _StopsAtHighVd(AcBench):
    """Runs no ngspice: a run that holds V_D = 0.9 V stops as ngspice does without an operating point."""

    def run(self, label, netlist, control, read=None):
        self.runs += 1
        if "alter vvd dc=0.9\n" in control + "\n":
            raise NoOperatingPoint(f"{self.name} {label} failed in /tmp/x: Error: Transient op failed, "
                                   "timestep too small")
        return [AcPoint(0.0, 0.0, {"idd": 1e-4}) for line in control.splitlines() if line == "op"]


def test_a_run_without_an_operating_point_is_split_and_only_that_point_fails():
    bench = _StopsAtHighVd("bpf", "", knobs=lambda vd, ib: [f"alter vvd dc={vd:g}"], first="", s21="",
                           op={"idd": "-i(vdd)"})
    found = bench.evaluate([(0.7, 1e-5), (0.9, 1e-5), (0.8, 1e-5)])
    assert [bool(point.problem) for point in found] == [False, True, False]
    assert found[1].problem.startswith("ngspice found no operating point (Error: Transient op failed")
    assert (found[1].vd, found[1].ib) == (0.9, 1e-5) and math.isnan(found[1].op["idd"])
    assert not found[1].first_stable and found[1].f0_hz is None
    # one run of three points, then one run of each
    assert bench.runs == 4


def test_only_a_missing_operating_point_is_read_as_one():
    for text in ("Error: Transient op failed, timestep too small", "gmin stepping failed", "singular matrix"):
        assert NO_OPERATING_POINT.search(text)
    for text in ("ngspice exited 1", "Timestep too small; time = 1e-8", "the deck wrote no ac_0.txt"):
        assert not NO_OPERATING_POINT.search(text)


def test_a_final_point_without_s21_prints_failing_numbers(capsys):
    point = AcPoint(0.7, 2e-5, {"idd": math.nan}, problem="ngspice found no operating point (op failed)")
    outcome = calibration.Outcome(0.7, 2e-5, point, problem="the final point failed")
    figures = bpf.s21_figures(bpf.Calibrated(outcome, 1.4e-5))
    assert figures["f0_ghz"] == 0.0 and figures["gain_db"] == pytest.approx(-240.0)
    assert figures["band_measured"] == 0.0 and figures["calibration_met"] == 0.0
    bpf.print_figures(figures)
    printed = capsys.readouterr().out
    assert "f0_ghz = 0\n" in printed and "gain_db = -240\n" in printed
    assert "idd_ua" not in printed and "nan" not in printed


# the calibration shared between the benches of one signoff run

class _Outcome:
    def __init__(self, ib):
        self.ib, self.vd, self.knob = ib, 0.7, 13e-6


def _counting(monkeypatch):
    calls = []

    def fake(evaluate, settings, ib_start, log, knob=None, tune_knob=False):
        calls.append(ib_start)
        return _Outcome(14e-6 + len(calls) * 1e-6)

    monkeypatch.setattr(bpf.calibration, "calibrate", fake)
    return calls


def test_shared_calibration_runs_once_for_the_same_inputs(tmp_path, monkeypatch):
    calls = _counting(monkeypatch)
    first = bpf.FilterBench(corner=ngspice.corner("tt"), shared=tmp_path).calibrate()
    again = bpf.FilterBench(corner=ngspice.corner("tt"), shared=tmp_path).calibrate()
    assert len(calls) == 1
    assert again.outcome.ib == first.outcome.ib


def test_shared_calibration_runs_again_when_an_input_changes(tmp_path, monkeypatch):
    calls = _counting(monkeypatch)
    bpf.FilterBench(corner=ngspice.corner("tt"), shared=tmp_path).calibrate()
    bpf.FilterBench(corner=ngspice.corner("ss_hot"), shared=tmp_path).calibrate()
    bpf.FilterBench(corner=ngspice.corner("tt"), shared=tmp_path, cells_text="* other\n").calibrate()
    bpf.FilterBench(corner=ngspice.corner("tt"), shared=tmp_path).calibrate(ib_start=20e-6)
    assert len(calls) == 4


def test_key_leaves_out_the_comments_of_the_cells_files_only(tmp_path):
    cells = [tmp_path / name for name in ("a.spice", "b.spice")]
    body = bpf.CELLS[1].read_text()
    cells[0].write_text("* The cells of bench s21\n" + body)
    cells[1].write_text("* The cells of bench kick\n" + body)
    keys = [bpf.FilterBench(corner=ngspice.corner("tt"), cells=(bpf.CELLS[0], path)).calibration_key()
            for path in cells]
    assert keys[0] == keys[1]
    cells[1].write_text(body.replace("XRO VDD OUT VSS", "XRO VDD OUT VDD"))
    changed = bpf.FilterBench(corner=ngspice.corner("tt"), cells=(bpf.CELLS[0], cells[1])).calibration_key()
    assert changed != keys[0]


def test_garbled_shared_calibration_fails(tmp_path):
    bench = bpf.FilterBench(corner=ngspice.corner("tt"), shared=tmp_path)
    (tmp_path / f"{bench.calibration_key()}.pickle").write_bytes(b"not a pickle")
    with pytest.raises(NamlayError, match="is garbled"):
        bench.calibrate()
