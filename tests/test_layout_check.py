import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from namlay.checks.layout import CONTACT_REACH_UM, check_file

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import layout_cases as cases  # noqa: E402


def namlay(*arguments):
    command = [sys.executable, "-m", "namlay", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def check_layout(*paths):
    return namlay("check", "layout", *paths)


# real cells from the generators, which need klayout and PDK_ROOT

@pytest.fixture(scope="session")
def real(tmp_path_factory):
    folder = tmp_path_factory.mktemp("real")
    narrow = ["--w", "5.29:0.15", "--l", "0.13:1.0", "--fingers", "1", "--style", "apart", "--open-gate"]
    steps = [
        [["prim", "pair", "-o", folder / "xpair_core.gds"],
         ["prim", "mirror", "--ratio", "1:4", "-o", folder / "pm14_core.gds"],
         ["prim", "pair", *narrow, "-o", folder / "narrow_core.gds"]],
        [["prim", "ring", "--kind", "ptap", "--around", folder / "xpair_core.gds", "-o", folder / "xpair.gds"],
         ["prim", "ring", "--kind", "ntap", "--around", folder / "pm14_core.gds", "-o", folder / "pm14.gds"],
         ["prim", "ring", "--kind", "ptap", "--around", folder / "narrow_core.gds", "-o", folder / "narrow.gds"]],
    ]

    # the cells of one step are built side by side
    for step in steps:
        running = [subprocess.Popen([sys.executable, "-m", "namlay", *map(str, arguments)], cwd=ROOT,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
                   for arguments in step]
        for process in running:
            output, _ = process.communicate()
            if process.returncode != 0:
                pytest.fail(f"the real cells could not be built (klayout and PDK_ROOT are needed):\n{output}")
    return folder


@pytest.mark.parametrize("name", ["xpair", "pm14", "narrow"])
def test_real_ringed_cell_passes(real, name):
    report = check_file(real / f"{name}.gds")
    assert report.passed, report.text()


def test_narrow_device_shares_the_row_of_its_wide_neighbour(real):
    report = check_file(real / "narrow.gds")
    assert "device at (1.98, 0.15): 1 NMOS device, 1 finger" in report.text()
    assert "device at (0.41, 2.65): 1 NMOS device, 1 finger" in report.text()


def test_narrow_device_without_its_dummy_fails(real, tmp_path):
    # the gate of the right-hand dummy is taken away, which leaves its dogbone as bare diffusion
    layout = kdb.Layout()
    layout.read(str(real / "narrow.gds"))
    top = layout.top_cell()
    top.flatten(-1, True)
    poly = top.shapes(layout.layer(5, 0))
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    gates = sorted((shape for shape in poly.each() if not activ.interacting(kdb.Region(shape.polygon)).is_empty()),
                   key=lambda shape: shape.bbox().left)
    poly.erase(gates[-1])
    layout.write(str(tmp_path / "narrow_no_dummy.gds"))
    report = check_file(tmp_path / "narrow_no_dummy.gds")
    assert not report.passed
    assert "no dummy at the right end of device at (1.98, 0.15)" in report.text()


@pytest.mark.parametrize("name, phrase", [
    ("xpair_core", "no closed ptap guard ring around pair at (1.17, 1.00)"),
    ("pm14_core", "no closed ntap guard ring around mirror at (4.55, 1.00)"),
])
def test_real_core_fails_for_its_ring(real, name, phrase):
    report = check_file(real / f"{name}.gds")
    assert not report.passed
    assert phrase in report.text()


def test_command_passes_real_cells(real):
    done = check_layout(real / "xpair.gds", real / "pm14.gds")
    assert done.returncode == 0, done.stdout + done.stderr


# synthetic cells

def test_good_pair_passes(tmp_path):
    report = check_file(cases.write_pair(tmp_path / "pair.gds"))
    assert report.passed, report.text()
    assert "pair at (1.17, 1.00)" in report.text()


def test_good_mirror_passes(tmp_path):
    report = check_file(cases.write_mirror(tmp_path / "mirror.gds"))
    assert report.passed, report.text()
    assert "mirror at (1.17, 1.00)" in report.text()


def test_ring_cut_in_activ_fails(tmp_path):
    report = check_file(cases.write_pair(tmp_path / "cut.gds", activ_cut=0.005))
    assert not report.passed
    assert "no closed ptap guard ring around pair at (1.17, 1.00)" in report.text()


@pytest.mark.parametrize("metal_cut, passed", [(-0.005, True), (0.005, False)])
def test_ring_cut_in_metal1_fails(tmp_path, metal_cut, passed):
    # the tap Activ stays closed in both, and the halves of the Metal1 overlap or part by 5 nm
    report = check_file(cases.write_pair(tmp_path / "metal_cut.gds", metal_cut=metal_cut))
    assert report.passed == passed, report.text()
    assert ("the Metal1 of the ptap ring around pair at (1.17, 1.00) is not closed" in report.text()) != passed


@pytest.mark.parametrize("distance, passed", [(CONTACT_REACH_UM - 0.005, True), (CONTACT_REACH_UM + 0.005, False)])
def test_contact_gap_just_past_the_reach_fails(tmp_path, distance, passed):
    gap = cases.contact_gap_for(distance)
    report = check_file(cases.write_pair(tmp_path / "gap.gds", contact_gaps={"right": gap}))
    assert report.passed == passed, report.text()
    assert ("ptap ring around pair at (1.17, 1.00) has no contact within 1.0 um of (4.45, 1.00)"
            in report.text()) != passed


@pytest.mark.parametrize("short, long", [("left", "right"), ("right", "left")])
def test_longer_contact_gap_fails_on_either_side(tmp_path, short, long):
    gaps = {short: cases.contact_gap_for(CONTACT_REACH_UM - 0.005),
            long: cases.contact_gap_for(CONTACT_REACH_UM + 0.005)}
    report = check_file(cases.write_pair(tmp_path / "gaps.gds", contact_gaps=gaps))
    assert not report.passed
    spot = {"left": "(-2.11, 1.00)", "right": "(4.45, 1.00)"}[long]
    assert report.text().count("has no contact within") == 1
    assert f"has no contact within 1.0 um of {spot}" in report.text()


@pytest.mark.parametrize("layer, phrase", [
    ("Metal1", "the Metal1 of the ptap ring around pair at (1.17, 1.00) is not closed"),
    ("Cont", "the ptap ring around pair at (1.17, 1.00) has no contact within 1.0 um"),
])
def test_ring_without_metal1_or_contacts_fails(tmp_path, layer, phrase):
    report = check_file(cases.write_pair(tmp_path / "bare.gds", without=(layer,)))
    assert not report.passed
    assert phrase in report.text()


def test_ring_of_the_wrong_tap_fails(tmp_path):
    report = check_file(cases.write_pair(tmp_path / "ntap.gds", ring="ntap"))
    assert not report.passed
    assert "no closed ptap guard ring" in report.text()


@pytest.mark.parametrize("ring, phrase", [
    ("ntap-over", "6 gates inside NWell are not under pSD, so not PMOS"),
    ("ptap-over", "6 gates outside NWell are under pSD, so not NMOS"),
])
def test_gate_under_the_wrong_implant_fails(tmp_path, ring, phrase):
    report = check_file(cases.write_pair(tmp_path / "over.gds", ring=ring))
    assert not report.passed
    assert phrase in report.text()


@pytest.mark.parametrize("layer, edge, passed", [
    ("nwell", 0.005, True), ("nwell", -0.005, False), ("psd", 0.005, True), ("psd", -0.005, False),
])
def test_nmos_gate_just_touched_by_nwell_or_psd_fails(tmp_path, layer, edge, passed):
    report = check_file(cases.write_pair(tmp_path / "nmos.gds", **{f"{layer}_edge": edge}))
    assert report.passed == passed, report.text()
    if not passed:
        phrase = {"nwell": "1 gate is partly in NWell", "psd": "1 gate outside NWell is under pSD"}[layer]
        assert f"{phrase}, so " in report.text()
        assert "(the first at (0.41, 1.00))" in report.text()


@pytest.mark.parametrize("layer, edge, passed", [
    (None, None, True), ("nwell", 0.005, True), ("nwell", -0.005, False), ("psd", 0.005, True), ("psd", -0.005, False),
])
def test_pmos_gate_just_short_of_nwell_or_psd_fails(tmp_path, layer, edge, passed):
    options = {f"{layer}_edge": edge} if layer else {}
    report = check_file(cases.write_pmos_pair(tmp_path / "pmos.gds", **options))
    assert report.passed == passed, report.text()
    if passed:
        assert "PMOS devices" in report.text() and "closed ntap ring" in report.text()
    else:
        phrase = {"nwell": "1 gate is partly in NWell", "psd": "1 gate inside NWell is not under pSD"}[layer]
        assert f"{phrase}, so " in report.text()


@pytest.mark.parametrize("inner_first", [True, False])
@pytest.mark.parametrize("tied", ["inner", "outer"])
def test_nested_rings_pass_when_either_is_tied(tmp_path, tied, inner_first):
    report = check_file(cases.write_nested(tmp_path / "nested.gds", tied, inner_first))
    assert report.passed, report.text()


@pytest.mark.parametrize("inner_first", [True, False])
def test_nested_rings_with_neither_tied_fail(tmp_path, inner_first):
    report = check_file(cases.write_nested(tmp_path / "nested.gds", None, inner_first))
    assert not report.passed
    for side in ("left", "right"):
        assert f"dummy at the {side} end of pair at (1.17, 1.00) is not tied to the ptap ring" in report.text()


@pytest.mark.parametrize("side", ["left", "right"])
def test_missing_dummy_fails(tmp_path, side):
    report = check_file(cases.write_pair(tmp_path / "missing.gds", **{side: None}))
    assert not report.passed
    assert f"no dummy at the {side} end of pair at (1.17, 1.00)" in report.text()


@pytest.mark.parametrize("side", ["left", "right"])
def test_dummy_gate_off_the_ring_fails(tmp_path, side):
    report = check_file(cases.write_pair(tmp_path / "gate_off.gds", **{side: "gate-off"}))
    assert not report.passed
    assert f"no dummy at the {side} end of pair" in report.text()
    assert "on 2 nets" in report.text()


def test_dummy_not_tied_to_the_ring_fails(tmp_path):
    report = check_file(cases.write_pair(tmp_path / "untied.gds", left="untied"))
    assert not report.passed
    assert "dummy at the left end of pair at (1.17, 1.00) is not tied to the ptap ring" in report.text()


@pytest.mark.parametrize("dummy_gap, passed", [(1.32, True), (1.325, False)])
def test_dummy_just_past_the_row_gap_fails(tmp_path, dummy_gap, passed):
    # 1.32 um between the Activ edges puts the gates exactly 2.0 um apart
    report = check_file(cases.write_pair(tmp_path / "far.gds", dummy_gap=dummy_gap))
    assert report.passed == passed, report.text()


def test_transistor_without_pair_or_mirror_fails(tmp_path):
    # the lone transistor is judged as a device now, and its ring has no dummies in it
    report = check_file(cases.write_lone(tmp_path / "lone.gds"))
    assert not report.passed
    assert "no dummy at the left end of device at (0.41, 1.00)" in report.text()


# devices in no pair or mirror

def test_device_in_its_ring_passes(tmp_path):
    # a cell with neither pair nor mirror passes on the rings and dummies of its devices
    report = check_file(cases.write_device(tmp_path / "device.gds"))
    assert report.passed, report.text()
    assert "device at (0.66, 1.00): 1 NMOS device, 2 fingers, closed ptap ring" in report.text()


def test_device_without_ring_fails(tmp_path):
    report = check_file(cases.write_device(tmp_path / "device.gds", ring=None))
    assert not report.passed
    assert "no closed ptap guard ring around device at (0.66, 1.00)" in report.text()


@pytest.mark.parametrize("side", ["left", "right"])
def test_device_without_a_dummy_fails(tmp_path, side):
    report = check_file(cases.write_device(tmp_path / "device.gds", **{side: None}))
    assert not report.passed
    assert f"no dummy at the {side} end of device at (0.66, 1.00)" in report.text()


@pytest.mark.parametrize("device_first, labels", [
    (True, ["device at (0.66, 1.00)", "pair at (2.79, 1.00)"]),
    (False, ["pair at (1.17, 1.00)", "device at (3.30, 1.00)"]),
])
def test_pair_beside_a_device_in_one_row_passes(tmp_path, device_first, labels):
    report = check_file(cases.write_shared_row(tmp_path / "shared.gds", device_first))
    assert report.passed, report.text()
    assert [structure.label for structure in report.structures] == labels


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("device_first", [True, False])
def test_missing_dummy_in_a_shared_row_is_reported_once_for_each(tmp_path, device_first, side):
    # the pair and the device both lose that row end, and each says so exactly once
    report = check_file(cases.write_shared_row(tmp_path / "shared.gds", device_first, **{side: None}))
    assert not report.passed
    assert sorted(structure.name for structure in report.structures) == ["device", "pair"]
    for structure in report.structures:
        assert len(structure.problems) == 1, report.text()
        assert structure.problems[0].startswith(f"no dummy at the {side} end of {structure.label} ")
    assert report.text().count("no dummy at") == 2


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("device_first", [True, False])
def test_device_without_a_dummy_fails_beside_a_good_pair(tmp_path, device_first, side):
    report = check_file(cases.write_pair_and_device(tmp_path / "two.gds", device_first, **{side: None}))
    assert not report.passed
    structures = {structure.name: structure for structure in report.structures}
    assert sorted(structures) == ["device", "pair"]
    assert not structures["pair"].problems
    device_x = "0.66" if device_first else "10.66"
    assert structures["device"].problems == [
        f"no dummy at the {side} end of device at ({device_x}, 1.00) "
        "(the row at y = 1.00 ends in a finger of the device)"]


def test_dummies_without_a_device_fail(tmp_path):
    report = check_file(cases.write_dummies_only(tmp_path / "dummies.gds"))
    assert not report.passed
    assert "no device found among 2 transistor fingers (every one is a dummy)" in report.text()


def test_no_transistors_fails(tmp_path):
    report = check_file(cases.write_ring_only(tmp_path / "ring.gds"))
    assert not report.passed
    assert "no transistors found" in report.text()


# worst over structures and over files

@pytest.mark.parametrize("first, second", [({}, {"ring": None}), ({"ring": None}, {})])
def test_bad_structure_fails_the_file_in_either_order(tmp_path, first, second):
    report = check_file(cases.write_two_pairs(tmp_path / "two.gds", first, second))
    assert not report.passed
    assert len(report.structures) == 2
    assert report.text().count("no closed ptap guard ring") == 1


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_bad_file_fails_the_command_in_either_order(tmp_path, order):
    files = {
        "good": cases.write_pair(tmp_path / "good.gds"),
        "bad": cases.write_pair(tmp_path / "bad.gds", ring=None),
    }
    done = check_layout(*(files[name] for name in order))
    assert done.returncode != 0
    assert "good.gds: pass" in done.stdout
    assert "bad.gds: FAIL" in done.stdout


def test_command_passes_good_file(tmp_path):
    done = check_layout(cases.write_pair(tmp_path / "pair.gds"))
    assert done.returncode == 0, done.stdout + done.stderr


# unreadable inputs

@pytest.mark.parametrize("name, build, message", [
    ("missing", None, "no such file"),
    ("garbled", cases.write_garbled, "not a GDS file"),
    ("truncated", cases.write_truncated, "cannot read"),
    ("no_top", cases.write_no_top, "no top cell"),
    ("two_tops", cases.write_two_tops, "2 top cells"),
])
def test_unreadable_input_fails_the_command(tmp_path, name, build, message):
    path = tmp_path / f"{name}.gds"
    if build:
        build(path)
    report = check_file(path)
    assert not report.passed
    assert message in report.text()

    done = check_layout(path)
    assert done.returncode != 0
    assert "ERROR" in done.stdout and message in done.stdout


def test_folder_fails_the_command(tmp_path):
    done = check_layout(tmp_path)
    assert done.returncode != 0
    assert "ERROR cannot read" in done.stdout
