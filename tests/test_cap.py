import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from namlay import prims
from namlay.cli import run
from namlay.errors import NamlayError
from namlay.prims import mim
from namlay.prims.runner import run_script

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
UNIT = re.compile(r"XC\d+ PLUS MINUS cap_cmim w=(\d+(?:\.\d+)?)u l=(\d+(?:\.\d+)?)u")
TARGET_FF = 50.0
FREQUENCY = 1e6


@pytest.fixture(scope="module")
def cap50(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cap50")
    return prims.cap(kind="cap_cmim", value="50f", out=folder / "ccap50f.gds")


def hand_ff(spice_text):
    """cmim_core at cap_typ: 1.5 fF/um^2 of area and 0.04 fF/um of edge."""
    lines = [line for line in spice_text.splitlines() if line.startswith("X")]
    units = [UNIT.fullmatch(line.strip()) for line in lines]
    assert lines and all(units), f"unparsed unit lines in:\n{spice_text}"
    total = 0.0
    for unit in units:
        w, l = float(unit.group(1)), float(unit.group(2))
        total += 1.5 * w * l + 0.04 * 2 * (w + l)
    return total


def simulated_ff(spice_path, cell, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck = folder / "ac.cir"
    deck.write_text(f"""* {cell} capacitance from one ac point
.lib {KIT}/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include {spice_path}
XDUT top 0 {cell}
VDRIVE top 0 dc 0 ac 1
.control
set num_threads=1
set rndseed=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let c_ff = -imag(i(vdrive)) / (2 * pi * real(frequency)) * 1e15
print c_ff
.endc
.end
""")
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    found = re.search(r"^c_ff\s*=\s*([-+0-9.eE]+)\s*$", done.stdout, re.M)
    assert done.returncode == 0 and found, f"ngspice gave no c_ff:\n{done.stdout}\n{done.stderr}"
    return float(found.group(1))


# hand check and simulation

def test_twin_repeats_units_without_multiplier(cap50):
    text = cap50.spice.read_text()
    assert ".subckt ccap50f PLUS MINUS" in text
    assert "m=" not in text
    assert len(UNIT.findall(text)) == 4


def test_hand_value_near_target(cap50):
    hand = hand_ff(cap50.spice.read_text())
    assert abs(hand - TARGET_FF) <= 0.02 * TARGET_FF, f"hand value {hand:.3f} fF"


def test_simulation_matches_hand_value(cap50, tmp_path):
    hand = hand_ff(cap50.spice.read_text())
    simulated = simulated_ff(cap50.spice, cap50.cell, tmp_path)
    assert abs(simulated - hand) <= 0.01 * hand, f"simulated {simulated:.3f} fF against hand {hand:.3f} fF"


def test_hand_value_reads_every_unit():
    one = "XC1 PLUS MINUS cap_cmim w=2.835u l=2.835u"
    assert hand_ff("\n".join([one] * 2)) == pytest.approx(2 * hand_ff(one))


def test_hand_value_refuses_garbled_twin():
    with pytest.raises(AssertionError):
        hand_ff("XC1 PLUS MINUS cap_cmim w=2.835u l=2.835u m=2")
    with pytest.raises(AssertionError):
        hand_ff(".subckt empty PLUS MINUS\n.ends empty")


# layout

def test_layout_ports_and_dummies(cap50):
    layout = kdb.Layout()
    layout.read(str(cap50.gds))
    top = layout.top_cell()

    def merged(number):
        return kdb.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()

    def labels(number):
        return {shape.text.string: shape.text.trans.disp for shape in top.shapes(layout.layer(number, 25)).each()
                if shape.is_text()}

    mim_region, metal5, topvia1, topmetal1 = merged(36), merged(67), merged(125), merged(126)
    assert mim_region.count() == 16 and metal5.count() == 1 and topmetal1.count() == 2

    plus = labels(126)["PLUS"]
    minus = labels(67)["MINUS"]
    plus_plate = [polygon for polygon in topmetal1.each() if polygon.inside(kdb.Point(plus.x, plus.y))]
    assert len(plus_plate) == 1
    assert kdb.Region(plus_plate[0]).interacting(topvia1).is_empty()
    assert mim_region.inside(kdb.Region(plus_plate[0])).count() == 4
    assert metal5.interacting(kdb.Region(kdb.Box(minus.x - 1, minus.y - 1, minus.x + 1, minus.y + 1))).count() == 1

    ring = topmetal1 - kdb.Region(plus_plate[0])
    assert topvia1.count() == 12 and topvia1.inside(ring).count() == 12
    assert (topvia1 & mim_region).is_empty()


# limits of the value

def exact(value_ff):
    return f"{value_ff!r}f"


def test_smallest_value_builds_one_unit(tmp_path):
    made = prims.cap(value=exact(mim.min_ff()), out=tmp_path / "small.gds")
    assert len(UNIT.findall(made.spice.read_text())) == 1
    assert made.report["side"] == mim.MIN_SIDE


def test_largest_value_builds(tmp_path):
    made = prims.cap(value=exact(mim.capacity_ff()), out=tmp_path / "large.gds")
    assert made.report["total_ff"] == pytest.approx(mim.capacity_ff(), abs=1e-9)
    assert made.report["outline_um"] <= mim.OUTLINE_MAX
    bbox = made.report["bbox_um"]
    assert bbox[2] - bbox[0] <= mim.OUTLINE_MAX + 1e-6


@pytest.mark.parametrize("value, message", [
    ("fifty", "not a value"),
    ("", "not a value"),
    ("0f", "must be positive"),
    ("-50f", "not a value"),
    (f"{mim.min_ff() * 0.99:.4f}f", "below one minimum unit"),
    (exact(mim.min_ff() - 0.01), "below one minimum unit"),
    (exact(mim.capacity_ff() + 0.01), "more than the array holds"),
    (f"{mim.capacity_ff() * 1.01:.3f}f", "more than the array holds"),
])
def test_bad_value_from_cli(value, message, tmp_path, monkeypatch, capsys):
    out = tmp_path / "bad.gds"
    monkeypatch.setattr(sys, "argv", ["namlay", "prim", "cap", "--value", value, "-o", str(out)])
    with pytest.raises(SystemExit) as stop:
        run()
    assert stop.value.code == 1
    error = capsys.readouterr().err
    assert error.startswith("namlay: error:") and message in error
    assert list(tmp_path.iterdir()) == []


def test_value_that_rounds_to_the_largest_side_is_refused():
    # Just short of halfway to the next grid side, side_for still rounds down
    # to a side that fits (81.05 fF with the present constants).
    core = max((1,) + mim.CORES, key=mim.core_ff)
    side = mim.largest_side(core)
    halfway = core * core * (mim.unit_ff(side) + mim.unit_ff(side + mim.GRID_UM)) / 2
    assert mim.side_for(halfway - 1e-6, core * core) == side
    with pytest.raises(NamlayError, match="more than the array holds"):
        mim.plan("cap_cmim", halfway - 1e-6)


def figure(message):
    return float(re.search(r"([0-9.]+) fF( at most)?\)", message).group(1))


def test_printed_limits_are_accepted():
    with pytest.raises(NamlayError) as high:
        mim.plan("cap_cmim", mim.capacity_ff() + 0.01)
    with pytest.raises(NamlayError) as low:
        mim.plan("cap_cmim", mim.min_ff() - 0.01)
    top, bottom = figure(str(high.value)), figure(str(low.value))
    assert mim.capacity_ff() - 0.001 < top <= mim.capacity_ff()
    assert mim.min_ff() <= bottom < mim.min_ff() + 0.001
    assert mim.plan("cap_cmim", top)["total_ff"] <= mim.capacity_ff()
    assert mim.plan("cap_cmim", bottom)["core"] == 1


# core and side choice

@pytest.mark.parametrize("value_ff, core", [
    (4 * mim.min_ff() - 0.01, 1),
    (4 * mim.min_ff(), 2),
    (mim.core_ff(2), 2),
    (mim.core_ff(2) + 0.01, 3),
], ids=["below-2x2", "at-2x2", "top-of-2x2", "past-2x2"])
def test_core_switch(value_ff, core):
    chosen = mim.plan("cap_cmim", value_ff)
    assert chosen["core"] == core
    assert mim.outline(core, chosen["side"]) <= mim.OUTLINE_MAX + 1e-9


def test_core_switch_sides():
    assert mim.plan("cap_cmim", 4 * mim.min_ff())["side"] == mim.MIN_SIDE
    assert mim.plan("cap_cmim", mim.core_ff(2))["side"] == mim.largest_side(2)


@pytest.mark.parametrize("units", [1, 4, 9])
@pytest.mark.parametrize("fraction, pick", [(0.3, 0), (0.7, 1)], ids=["lower-nearer", "higher-nearer"])
def test_side_for_takes_the_nearer_side(units, fraction, pick):
    low = 2.835
    sides = (low, round(low + mim.GRID_UM, 3))
    totals = [units * mim.unit_ff(side) for side in sides]
    value_ff = totals[0] + fraction * (totals[1] - totals[0])
    assert mim.side_for(value_ff, units) == sides[pick]


# plate model guard in the generator

def plate_params(offset_um):
    side = 2.835
    return {"cell": "plate", "side": side, "core": 2, "unit_space": mim.UNIT_SPACE,
            "tm1_min_width": mim.TM1_MIN_WIDTH, "m5_over_mim": mim.M5_OVER_MIM,
            "plate_width": mim.plate_width(side) + offset_um, "exit": "none"}


@pytest.mark.parametrize("offset_um", [-0.005, -0.004, 0.004, 0.005])
def test_plate_model_mismatch_fails(offset_um, tmp_path):
    outputs = {"gds": tmp_path / "plate.gds", "report": tmp_path / "plate.report.json"}
    with pytest.raises(NamlayError, match="the sizing assumed"):
        run_script("cap.py", plate_params(offset_um), outputs)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("offset_um", [-0.002, 0.002])
def test_plate_model_within_tolerance_builds(offset_um, tmp_path):
    outputs = {"gds": tmp_path / "plate.gds", "report": tmp_path / "plate.report.json"}
    report = run_script("cap.py", plate_params(offset_um), outputs)
    assert report["active"] == 4 and outputs["gds"].is_file()


@pytest.mark.parametrize("plate_width, reason", [(None, "KeyError: 'plate_width'"), ("wide", "TypeError")],
                         ids=["missing", "garbled"])
def test_plate_model_without_width_fails(plate_width, reason, tmp_path):
    params = plate_params(0.0)
    if plate_width is None:
        del params["plate_width"]
    else:
        params["plate_width"] = plate_width
    outputs = {"gds": tmp_path / "plate.gds", "report": tmp_path / "plate.report.json"}
    with pytest.raises(NamlayError, match="cap.py failed") as failed:
        run_script("cap.py", params, outputs)
    assert reason in str(failed.value)
    assert list(tmp_path.iterdir()) == []


def test_unknown_kind(tmp_path):
    with pytest.raises(NamlayError, match="unknown capacitor kind 'nokit'"):
        prims.cap(kind="nokit", value="50f", out=tmp_path / "nokit.gds")
    assert list(tmp_path.iterdir()) == []


def test_unknown_kind_from_cli(tmp_path, monkeypatch):
    out = tmp_path / "nokit.gds"
    monkeypatch.setattr(sys, "argv", ["namlay", "prim", "cap", "--kind", "nokit", "-o", str(out)])
    with pytest.raises(SystemExit) as stop:
        run()
    assert stop.value.code == 2
    assert list(tmp_path.iterdir()) == []


# array opened on one side

def drawn(gds):
    """Merged region of a layer and the labels of its text layer, read from the top cell."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(number):
        found = kdb.Region()
        found.insert(kdb.Region(top.begin_shapes_rec(layout.layer(number, 0))))
        return found.merged()

    def labels(number):
        return {shape.text.string: shape.text.trans.disp for shape in top.shapes(layout.layer(number, 25)).each()
                if shape.is_text()}

    return layout.dbu, region, labels


def spot(point):
    return kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def under(point, region):
    """The polygons of region under a label."""
    return region.interacting(spot(point))


def down_to_metal5(pad, region):
    found = pad
    for number in (49, 50, 66, 67):
        found = region(number).interacting(found)
    return found


@pytest.fixture(scope="module")
def cap6_top(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cap6_top")
    return prims.cap(kind="cap_cmim", value="5.72f", exit_side="top", out=folder / "ccap6f_top.gds")


def test_exit_labels_sit_on_metal3(cap6_top):
    dbu, region, labels = drawn(cap6_top.gds)
    metal3 = region(30)
    found = labels(30)
    assert set(found) == {"PLUS", "MINUS"}
    for net, point in found.items():
        assert not spot(point).inside(metal3).is_empty(), f"{net} label is not inside drawn Metal3"
        pad = under(point, metal3).bbox().to_dtype(dbu)
        pin = cap6_top.report["pins"][net]
        assert pin["layer"] == "Metal3"
        assert [round(value, 3) for value in (pad.left, pad.bottom, pad.right, pad.top)] == pin["box_um"]
    assert labels(126) == {} and labels(67) == {}


def test_exit_lands_plus_beyond_the_plate(cap6_top):
    dbu, region, labels = drawn(cap6_top.gds)
    metal3, mims = region(30), region(36)
    plus_pad = under(labels(30)["PLUS"], metal3)
    minus_pad = under(labels(30)["MINUS"], metal3)

    plate = down_to_metal5(minus_pad, region)
    assert plate.count() == 1 and mims.inside(plate).count() == mims.count()
    outline = kdb.Region(plate.bbox())
    assert (plus_pad & outline).is_empty()
    assert plus_pad.bbox().bottom > plate.bbox().top

    island = down_to_metal5(plus_pad, region)
    assert island.count() == 1 and not island.interacting(plate).count()
    island_gap = kdb.Region(island.bbox().enlarged(round(0.21 / dbu))) & plate
    assert island_gap.is_empty(), "the island is closer than M5.b to the plate"

    route = region(126).interacting(region(125).interacting(island))
    assert route.count() == 1
    assert mims.inside(route).count() == 1
    assert region(125).interacting(route).count() == 1


EXIT_CASES = [
    ("5.72f", "top", 1), ("5.72f", "bottom", 1), ("5.72f", "left", 1), ("5.72f", "right", 1),
    ("50f", "top", 2), ("78f", "right", 1),
    (exact(mim.min_ff()), "left", 1), (exact(mim.capacity_ff()), "bottom", 1),
]
BEYOND = {
    "top": lambda pad, plate: pad.bottom > plate.top,
    "bottom": lambda pad, plate: pad.top < plate.bottom,
    "left": lambda pad, plate: pad.right < plate.left,
    "right": lambda pad, plate: pad.left > plate.right,
}


@pytest.mark.parametrize("value, exit_side, freed", EXIT_CASES,
                         ids=["core1-top", "core1-bottom", "core1-left", "core1-right", "core2-top", "core3-right",
                              "smallest-left", "largest-bottom"])
def test_exit_frees_the_middle_dummies(value, exit_side, freed, tmp_path):
    made = prims.cap(value=value, exit_side=exit_side, out=tmp_path / "open.gds")
    report = made.report
    core = report["core"]
    assert report["exit"] == exit_side and report["freed"] == freed
    assert report["dummies"] == 4 * (core + 1) - freed

    dbu, region, labels = drawn(made.gds)
    mims, topvia1, topmetal1 = region(36), region(125), region(126)
    assert mims.count() == core * core + report["dummies"]

    # every dummy keeps its own via, inside the one ring
    plus_pad = under(labels(30)["PLUS"], region(30))
    island = down_to_metal5(plus_pad, region)
    route = topmetal1.interacting(topvia1.interacting(island))
    ring = topmetal1 - route
    assert ring.count() == 1
    assert mims.inside(ring).count() == report["dummies"]
    assert topvia1.inside(ring).count() == report["vias"] == report["dummies"]
    assert (topvia1 & mims).is_empty()
    assert topvia1.space_check(round(0.42 / dbu)).is_empty()

    plate = down_to_metal5(under(labels(30)["MINUS"], region(30)), region)
    assert BEYOND[exit_side](plus_pad.bbox(), plate.bbox())

    assert len(UNIT.findall(made.spice.read_text())) == core * core


def test_exit_keeps_the_twin(cap6_top, tmp_path):
    closed = prims.cap(value="5.72f", out=tmp_path / "ccap6f_top.gds")
    assert cap6_top.spice.read_text() == closed.spice.read_text()


@pytest.mark.parametrize("exit_side", ["middle", "", "TOP", "top,left"])
def test_bad_exit_from_cli(exit_side, tmp_path, monkeypatch, capsys):
    out = tmp_path / "bad.gds"
    monkeypatch.setattr(sys, "argv", ["namlay", "prim", "cap", "--value", "5.72f", "--exit", exit_side, "-o", str(out)])
    with pytest.raises(SystemExit) as stop:
        run()
    assert stop.value.code == 2
    assert "Invalid value for '--exit'" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("exit_side", ["middle", None, "nokit"])
def test_bad_exit_from_python(exit_side, tmp_path):
    with pytest.raises(NamlayError, match=f"unknown exit '{exit_side}'"):
        prims.cap(value="5.72f", exit_side=exit_side, out=tmp_path / "bad.gds")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("exit_side, reason", [("sideways", "unknown exit 'sideways'"), (None, "KeyError: 'exit'")],
                         ids=["garbled", "missing"])
def test_bad_exit_in_generator(exit_side, reason, tmp_path):
    params = plate_params(0.0)
    if exit_side is None:
        del params["exit"]
    else:
        params["exit"] = exit_side
    outputs = {"gds": tmp_path / "plate.gds", "report": tmp_path / "plate.report.json"}
    with pytest.raises(NamlayError) as failed:
        run_script("cap.py", params, outputs)
    assert reason in str(failed.value)
    assert list(tmp_path.iterdir()) == []


# The closed 50f cell as it was before the exit option, figure for figure.
CLOSED_50F = {36: (16, 128.5956), 67: (1, 304.8516), 125: (12, 2.1168), 126: (2, 205.6756), 129: (64, 11.2896)}


def test_default_stays_closed(cap50, tmp_path, monkeypatch):
    dbu, region, labels = drawn(cap50.gds)
    for number, (count, area) in CLOSED_50F.items():
        found = region(number)
        assert (found.count(), round(found.area() * dbu * dbu, 4)) == (count, area), f"layer {number}"
    for number in (30, 49, 50, 66):
        assert region(number).is_empty()
    assert cap50.report["bbox_um"] == [-0.6, -0.6, 16.86, 16.86]
    assert cap50.report["exit"] == "none" and cap50.report["freed"] == 0
    assert labels(126) == {"PLUS": kdb.Vector(8130, 8130)} and labels(67) == {"MINUS": kdb.Vector(-300, -300)}

    out = tmp_path / "ccap50f.gds"
    monkeypatch.setattr(sys, "argv", ["namlay", "prim", "cap", "--value", "50f", "--exit", "none", "-o", str(out)])
    run()
    before, after = kdb.Layout(), kdb.Layout()
    before.read(str(cap50.gds))
    after.read(str(out))
    assert kdb.LayoutDiff().compare(before, after)


# signed-off cap cells against their committed schematics

def makefile_caps():
    """(prim arguments, cell) of every cap that `make layout` builds."""
    calls = re.findall(r"^\t\$\(NAMLAY\) prim cap (.*) -o \$\(GDS\)/(\w+)\.gds$", (ROOT / "Makefile").read_text(), re.M)
    assert len(calls) >= 2, "the Makefile's cap calls were not found"
    return calls


@pytest.mark.parametrize("arguments, cell", makefile_caps(), ids=[cell for _, cell in makefile_caps()])
def test_cap_twin_matches_committed_schematic(arguments, cell, tmp_path, run_namlay):
    done = run_namlay("prim", "cap", *arguments.split(), "-o", str(tmp_path / f"{cell}.gds"))
    assert done.returncode == 0, done.stderr
    committed = (ROOT / "cells" / f"{cell}.spice").read_text()
    twin = (tmp_path / f"{cell}.spice").read_text()
    assert f".subckt {cell} PLUS MINUS" in committed and f".subckt {cell} PLUS MINUS" in twin
    assert sorted(UNIT.findall(twin)) == sorted(UNIT.findall(committed))
    assert len(UNIT.findall(committed)) >= 1


# single unit without dummies

SINGLE_SIDES = (1.4, 3.15, 4.05, 5.0)
SINGLE_LINE = re.compile(r"^X\S* .*$", re.M)
M3_SPACE = 0.21


@pytest.fixture(scope="module")
def singles(tmp_path_factory):
    """Each (side, exit) is drawn once for the module."""
    folder = tmp_path_factory.mktemp("singles")
    built = {}

    def build(side, exit_side):
        if (side, exit_side) not in built:
            out = folder / f"{mim.single_name(side)}_{exit_side}.gds"
            built[side, exit_side] = prims.mim_single(side, exit_side=exit_side, out=out)
        return built[side, exit_side]

    return build


def corridor(pad, outline, exit_side):
    """The strip a pad-wide Metal3 wire takes from the pad to the cell's edge on the exit side."""
    return {"bottom": kdb.Box(pad.left, outline.bottom, pad.right, pad.top),
            "top": kdb.Box(pad.left, pad.bottom, pad.right, outline.top),
            "left": kdb.Box(outline.left, pad.bottom, pad.right, pad.top),
            "right": kdb.Box(pad.left, pad.bottom, outline.right, pad.top)}[exit_side]


@pytest.mark.parametrize("exit_side", mim.SINGLE_EXITS)
@pytest.mark.parametrize("side", SINGLE_SIDES)
def test_single_pins_sit_inside_the_cell(side, exit_side, singles):
    made = singles(side, exit_side)
    report = made.report
    assert report["side"] == side and report["exit"] == exit_side
    left, bottom, right, top = report["bbox_um"]
    assert right - left <= side + 2.5 + 1e-6 and top - bottom <= side + 2.5 + 1e-6

    dbu, region, labels = drawn(made.gds)
    layout = kdb.Layout()
    layout.read(str(made.gds))
    outline = layout.top_cell().dbbox()
    assert [round(value, 3) for value in (outline.left, outline.bottom, outline.right, outline.top)] == report["bbox_um"]

    metal3 = region(30)
    found = labels(30)
    assert set(found) == set(report["pins"]) == {"PLUS", "MINUS"}
    assert metal3.count() == 2
    for net, pin in report["pins"].items():
        assert pin["layer"] == "Metal3"
        pin_left, pin_bottom, pin_right, pin_top = pin["box_um"]
        assert left <= pin_left < pin_right <= right and bottom <= pin_bottom < pin_top <= top, f"{net} pad leaves the cell"
        pad = under(found[net], metal3).bbox().to_dtype(dbu)
        assert [round(value, 3) for value in (pad.left, pad.bottom, pad.right, pad.top)] == pin["box_um"]


@pytest.mark.parametrize("exit_side", mim.SINGLE_EXITS)
@pytest.mark.parametrize("side", SINGLE_SIDES)
def test_single_pads_reach_their_plates(side, exit_side, singles):
    dbu, region, labels = drawn(singles(side, exit_side).gds)
    metal3, mims = region(30), region(36)
    assert mims.count() == 1

    plate = down_to_metal5(under(labels(30)["MINUS"], metal3), region)
    assert plate.count() == 1 and mims.inside(plate).count() == 1

    island = down_to_metal5(under(labels(30)["PLUS"], metal3), region)
    assert island.count() == 1 and not island.interacting(plate).count()
    gap = kdb.Region(island.bbox().enlarged(round(0.24 / dbu) - 1)) & plate
    assert gap.is_empty(), "the island is closer than 0.24 um to the bottom plate"

    route = region(126).interacting(region(125).interacting(island))
    assert route.count() == 1 and region(126).count() == 1
    assert mims.inside(route).count() == 1
    assert region(129).inside(route).count() == region(129).count() > 0


@pytest.mark.parametrize("exit_side", mim.SINGLE_EXITS)
@pytest.mark.parametrize("side", (SINGLE_SIDES[0], SINGLE_SIDES[-1]))
def test_single_pads_face_the_exit(side, exit_side, singles):
    made = singles(side, exit_side)
    dbu, region, labels = drawn(made.gds)
    metal3 = region(30)
    plate = down_to_metal5(under(labels(30)["MINUS"], metal3), region)
    outline = kdb.DBox(*made.report["bbox_um"]).to_itype(dbu)
    space = round(M3_SPACE / dbu)
    for net, point in labels(30).items():
        pad = under(point, metal3)
        strip = corridor(pad.bbox(), outline, exit_side)
        assert ((kdb.Region(strip) - pad) & plate).is_empty(), f"{net} is not on the {exit_side} side of the plate"
        wire = kdb.Region(strip.enlarged(space, space))
        assert (wire & (metal3 - pad)).is_empty(), f"a Metal3 wire from the {exit_side} cannot reach {net}"


@pytest.mark.parametrize("side", SINGLE_SIDES)
def test_single_spice_line_matches_the_side(side, singles):
    made = singles(side, "bottom")
    text = made.spice.read_text()
    assert f".subckt {made.cell} PLUS MINUS" in text and f".ends {made.cell}" in text
    assert SINGLE_LINE.findall(text) == [f"XC1 PLUS MINUS cap_cmim w={side:g}u l={side:g}u"]
    assert hand_ff(text) == pytest.approx(mim.unit_ff(side))


def test_single_default_name(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    made = prims.mim_single("3.15u", exit_side="left")
    assert made.cell == "cmim_3p15" and made.gds == Path("build") / "cmim_3p15.gds"
    assert (tmp_path / made.gds).is_file() and (tmp_path / made.gds.with_suffix(".report.json")).is_file()


@pytest.mark.parametrize("side", [mim.MIN_SIDE, 1.405, mim.MAX_SIDE], ids=["smallest", "odd-centre", "largest"])
def test_single_side_limits_build(side, tmp_path):
    made = prims.mim_single(side, out=tmp_path / "edge.gds")
    left, bottom, right, top = made.report["bbox_um"]
    assert right - left <= side + 2.5 + 1e-6 and top - bottom <= side + 2.5 + 1e-6
    dbu, region, labels = drawn(made.gds)
    assert region(126).width_check(round(mim.TM1_MIN_WIDTH / dbu)).is_empty()


BAD_SIDES = [
    ("1.14", "below the kit's 1.145 um MIM minimum"),
    ("1.0u", "below the kit's 1.145 um MIM minimum"),
    ("20.005", "above the 20 um"),
    ("25", "above the 20 um"),
    ("1.4003", "off the 5 nm grid"),
    ("big", "is not a length"),
    ("0", "must be positive"),
    ("-3.15", "must be positive"),
]


@pytest.mark.parametrize("side, message", BAD_SIDES)
def test_single_bad_side(side, message, tmp_path):
    with pytest.raises(NamlayError, match=re.escape(message)):
        prims.mim_single(side, out=tmp_path / "bad.gds")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("side, message", BAD_SIDES)
def test_single_bad_side_from_cli(side, message, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["namlay", "prim", "mim", "--side", side, "-o", str(tmp_path / "bad.gds")])
    with pytest.raises(SystemExit) as stop:
        run()
    assert stop.value.code == 1
    error = capsys.readouterr().err
    assert error.startswith("namlay: error:") and message in error
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("exit_side", ["none", "middle", "", "TOP", None])
def test_single_unknown_exit(exit_side, tmp_path):
    with pytest.raises(NamlayError, match=f"unknown exit '{exit_side}'"):
        prims.mim_single(3.15, exit_side=exit_side, out=tmp_path / "bad.gds")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("exit_side", ["none", "middle", "TOP", "top,left"])
def test_single_unknown_exit_from_cli(exit_side, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["namlay", "prim", "mim", "--side", "3.15", "--exit", exit_side,
                                      "-o", str(tmp_path / "bad.gds")])
    with pytest.raises(SystemExit) as stop:
        run()
    assert stop.value.code == 2
    assert "Invalid value for '--exit'" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_single_unknown_exit_in_generator(tmp_path):
    params = {"cell": "single", "side": 3.15, "tm1_min_width": mim.TM1_MIN_WIDTH, "exit": "none"}
    outputs = {"gds": tmp_path / "single.gds", "report": tmp_path / "single.report.json"}
    with pytest.raises(NamlayError, match="unknown exit 'none'"):
        run_script("mim_single.py", params, outputs)
    assert list(tmp_path.iterdir()) == []


def test_single_from_cli(tmp_path, run_namlay):
    out = tmp_path / "cf.gds"
    done = run_namlay("prim", "mim", "--side", "5", "--exit", "right", "-o", str(out))
    assert done.returncode == 0, done.stderr
    assert f"wrote {out}" in done.stdout
    assert "XC1 PLUS MINUS cap_cmim w=5u l=5u" in out.with_suffix(".spice").read_text()
    assert out.with_suffix(".report.json").is_file()
