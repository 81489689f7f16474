from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from namlay.bench import bpf
from namlay.errors import NamlayError
from namlay.sim import ngspice

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ff_cold")


def states(corner, ib1=None, cells=None):
    bench = bpf.FilterBench(corner=ngspice.corner(corner), cells=cells)
    vd, point_ib1, point_ib2 = bpf.read_corner_point(corner)
    ib1 = ib1 or point_ib1
    return bpf.check_second_state(bench, vd, ib1, ib1 * point_ib2 / point_ib1)


# the committed schematic at each corner's calibrated point and at the top of the current range

@pytest.fixture(scope="module")
def found():
    top = bpf.calibration.load().ib_range[1]
    cases = [(corner, None) for corner in CORNERS] + [(corner, top) for corner in CORNERS]
    with ThreadPoolExecutor(len(cases)) as pool:
        return dict(zip(cases, pool.map(lambda case: states(*case), cases)))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("current", ["calibrated", "top of range"])
def test_start_in_the_second_state_ends_normal(found, corner, current):
    top = bpf.calibration.load().ib_range[1]
    normal, started, problem = found[(corner, None if current == "calibrated" else top)]
    print(f"{corner}, {current}: normal {normal}, from the second state {started}")
    assert problem == ""


# the check itself

NORMAL = {"idd": 4e-4, "x1": 0.58, "p1": 0.33, "x2": 0.58, "p2": 0.29}


@pytest.mark.parametrize("shift, caught", [(0.0049, False), (0.0051, True), (-0.0051, True)])
def test_end_state_just_inside_and_outside_5_mv(shift, caught):
    for node in bpf.STATE_NODES:
        started = dict(NORMAL, **{node: NORMAL[node] + shift})
        assert bool(bpf.second_state_problem(NORMAL, started)) is caught, node


@pytest.mark.parametrize("drop, caught", [(0.101, False), (0.099, True)])
def test_normal_state_needs_m3_to_conduct(drop, caught):
    for k in ("1", "2"):
        normal = dict(NORMAL, **{f"p{k}": NORMAL[f"x{k}"] - drop})
        assert bool(bpf.second_state_problem(normal, normal)) is caught


def test_latched_state_is_caught():
    latched = {"idd": 3e-4, "x1": 0.27, "p1": 0.41, "x2": 0.30, "p2": 0.38}
    assert "X1" in bpf.second_state_problem(NORMAL, latched)


def test_the_m4_fault_ends_in_the_second_state(tmp_path):
    """The m4_upsized patch (40 um of M4) latches the inductor, so the check must see it."""
    import subprocess
    import shutil
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    shutil.copytree(ROOT / "specs", tmp_path / "specs")
    done = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i",
                           str(ROOT / "tests" / "faults" / "m4_upsized.patch")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    cells = (tmp_path / "cells" / "ccap50f.spice", tmp_path / "cells" / "bpf.spice")
    _, _, problem = states("ff_cold", cells=cells)
    print(problem)
    assert problem


def test_a_missing_figure_fails(monkeypatch):
    bench = bpf.FilterBench(corner=ngspice.corner("tt"))
    monkeypatch.setattr(bpf, "STATE_NODES", ("x1", "nonet"))
    with pytest.raises(NamlayError, match="failed|printed no"):
        bpf.check_second_state(bench, 0.72, 21e-6, 12e-6)
