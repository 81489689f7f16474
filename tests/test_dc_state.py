import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from namlay.bench import bpf, dcstate
from namlay.errors import NamlayError
from namlay.size import filter as sizing

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ff_cold")


def at_point(corner, ib1=None, cell=bpf.CELLS[1], ib2=None):
    vd, point_ib1, point_ib2 = bpf.read_corner_point(corner)
    return dcstate.check(corner, vd, ib1 or point_ib1, cell, ib2 or point_ib2)


# the committed schematic at each corner's calibrated point and at the top of the current range,
# with the loss knob at the top of its range too

@pytest.fixture(scope="module")
def found():
    top = bpf.calibration.load().ib_range[1]
    knob_top = bpf.calibration.load().knob_range[1]
    cases = [(corner, None, None) for corner in CORNERS] + [(corner, top, knob_top) for corner in CORNERS]
    with ThreadPoolExecutor(len(cases)) as pool:
        return dict(zip(cases, pool.map(lambda case: at_point(case[0], case[1], ib2=case[2]), cases)))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("current", ["calibrated", "top of range"])
def test_release_from_the_second_state_ends_normal(found, corner, current):
    top = bpf.calibration.load().ib_range[1]
    knob_top = bpf.calibration.load().knob_range[1]
    case = (corner, None, None) if current == "calibrated" else (corner, top, knob_top)
    normal, released, problem = found[case]
    print(f"{corner}, {current}: operating point {normal}, released {released}")
    assert problem == ""


# a latching M4 that a plain .op still finds normal at ss_hot: 2/0.295 um did so on the sizing of
# the loss-knob study, and on the sized filter the .op already finds it latched, so that case is a
# listed miss beside 1.11/0.295 um, which shows it now

@pytest.mark.parametrize("width", [
    pytest.param(2.0, marks=pytest.mark.xfail(strict=True, reason=(
        "on the sized filter a plain .op already finds 2/0.295 um latched at ss_hot (X1 - P1 is -125 mV), "
        "so the case no longer shows what the release adds"))),
    1.11,
])
def test_a_latching_m4_stays_in_the_second_state(tmp_path, width):
    cell = tmp_path / "bpf.spice"
    cell.write_text(sizing.cell_text(sizing.load().but(m4=sizing.Mos(width, 0.295))))
    normal, released, problem = at_point("ss_hot", cell=cell)
    print(problem)
    assert normal["x1"] - normal["p1"] > dcstate.NORMAL_M3_DROP_V
    assert problem.startswith("released from the second state")


# where the latch starts: the committed M4 is 0.16/1.18 um, and the cases keep the sizes of the
# loss-knob study (0.15/1.0 um then)

BOUND_CASES = [((0.3, 1.0), corner, False) for corner in CORNERS] + [((0.5, 1.0), "ff_cold", True)]
BOUND_CASES += [((1.11, 0.295), corner, True) for corner in CORNERS]
# a listed miss: with the loss knob at 14 uA at ff_cold (10.1 uA on the paired control before it),
# 0.3/1.0 um latches there, under 2.2 times the W/L of the committed 0.16/1.18 um (design review G19)
NARROW_MARGIN = {2: "0.3/1.0 um latches at ff_cold with the knob at 14 uA"}
LATCHED = ("released from the second state", "the operating point is not normal")


@pytest.fixture(scope="module")
def bound(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bound")

    def one(case):
        (width, length), corner, _ = case
        cell = folder / f"bpf_{width}_{length}_{corner}.spice"
        cell.write_text(sizing.cell_text(sizing.load().but(m4=sizing.Mos(width, length))))
        return at_point(corner, cell=cell)[2]

    with ThreadPoolExecutor(4) as pool:
        return dict(zip(range(len(BOUND_CASES)), pool.map(one, BOUND_CASES)))


@pytest.mark.parametrize("index", [
    pytest.param(index, id=f"{w}x{l}-{c}",
                 marks=[pytest.mark.xfail(strict=True, reason=NARROW_MARGIN[index])] if index in NARROW_MARGIN else [])
    for index, ((w, l), c, _) in enumerate(BOUND_CASES)])
def test_latch_bound_of_m4(bound, index):
    """0.3/1.0 um (twice the width of the loss-knob study's M4) should still release at every corner,
    0.5/1.0 um latches at ff_cold, and the 1.11/0.295 um of attempt 2 latches at every corner, either
    from the held state or already in the plain operating point."""
    _, _, latches = BOUND_CASES[index]
    print(bound[index] or "normal")
    assert bound[index].startswith(LATCHED) is latches
    if not latches:
        assert bound[index] == ""


def test_the_m4_fault_is_caught(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    shutil.copytree(ROOT / "specs", tmp_path / "specs")
    done = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i",
                           str(ROOT / "tests" / "faults" / "m4_upsized.patch")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    _, _, problem = at_point("ff_cold", cell=tmp_path / "cells" / "bpf.spice")
    print(problem)
    assert problem


# the check itself

NORMAL = {"idd": 4e-4, "x1": 0.58, "p1": 0.33, "x2": 0.58, "p2": 0.29}
HELD = {f"held_{node}": value for node, value in dcstate.SECOND_STATE.items()}


@pytest.mark.parametrize("shift, caught", [(0.0049, False), (0.0051, True), (-0.0051, True)])
def test_end_state_just_inside_and_outside_5_mv(shift, caught):
    for node in dcstate.STATE_NODES:
        released = dict(NORMAL, **HELD, **{node: NORMAL[node] + shift})
        assert bool(dcstate.second_state_problem(NORMAL, released)) is caught, node


@pytest.mark.parametrize("drop, caught", [(0.101, False), (0.099, True)])
def test_operating_point_needs_m3_to_conduct(drop, caught):
    for k in ("1", "2"):
        normal = dict(NORMAL, **{f"p{k}": NORMAL[f"x{k}"] - drop})
        assert bool(dcstate.second_state_problem(normal, dict(normal, **HELD))) is caught


@pytest.mark.parametrize("miss, caught", [(0.049, False), (0.051, True), (-0.051, True)])
def test_hold_must_take(miss, caught):
    for node in dcstate.STATE_NODES:
        held = dict(HELD, **{f"held_{node}": HELD[f"held_{node}"] + miss})
        assert bool(dcstate.second_state_problem(NORMAL, dict(NORMAL, **held))) is caught, node


def test_held_cell_refuses_other_text():
    with pytest.raises(NamlayError, match="one subcircuit bpf"):
        dcstate.held_cell(".subckt other A\n.ends other\n")


def test_a_missing_figure_fails(monkeypatch):
    monkeypatch.setattr(dcstate, "STATE_NODES", ("x1", "nonet"))
    with pytest.raises(NamlayError, match="failed|printed no"):
        at_point("tt")
