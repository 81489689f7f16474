import json
import re

import klayout.db as kdb
import pytest

from namlay import cells
from namlay.errors import NamlayError
from namlay.prims.runner import run_script
from namlay.size import filter as bpf

METAL_TEXT = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0), (50, 25): (50, 0)}


@pytest.fixture(scope="module")
def ai_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("ai") / "ai.gds"
    cells.build_ai(out, log=lambda text: None)
    return out


def top_labels(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for (text_layer, text_type), drawn in METAL_TEXT.items():
        shapes = kdb.Region(top.begin_shapes_rec(layout.layer(*drawn)))
        for text in top.shapes(layout.layer(text_layer, text_type)).each():
            point = text.text.trans.disp
            on_metal = not shapes.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty()
            found.setdefault(text.text.string, []).append(on_metal)
    inner = sum(layout.cell(index).shapes(layout.layer(*key)).size()
                for index in top.called_cells() for key in METAL_TEXT)
    return found, inner


def test_ai_ports_are_labelled_once_on_metal(ai_gds):
    found, inner = top_labels(ai_gds)
    assert sorted(found) == sorted(["X", "P", "VD", "G", "VDD", "VSS"])
    assert all(flags == [True] for flags in found.values())
    assert inner == 0


def test_ai_parts_stand_apart(ai_gds):
    parts = json.loads(ai_gds.with_suffix(".report.json").read_text())["parts"]
    assert list(parts) == ["RP", "mp", "RG", "pair", "m3", "cp"]
    boxes = sorted(parts.values())
    for left, right in zip(boxes, boxes[1:]):
        assert right[0] - left[2] >= 2.0 - 1e-6


def gate_sizes(path):
    """(width, length) in um of every gate, dummies included."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    found = []
    for polygon in (poly & activ).merged().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        found.append((round(box.height(), 3), round(box.width(), 3)))
    return sorted(found)


def test_ai_draws_every_transistor_at_its_size(ai_gds):
    s = bpf.load()
    m1, m3, m4 = ((mos.w, mos.l) for mos in (s.m1, s.m3, s.m4))
    units = s.mirror.ng * s.ratio
    mp = (s.mirror.w, s.mirror.l)

    # each row has a dummy of its neighbour's size at either end
    expected = [m1, m1, m4, m4] + [m3] * 3 + [mp] * (units + 2)
    assert gate_sizes(ai_gds) == sorted(expected)


def test_sizing_without_gate_resistor_is_refused(tmp_path):
    with pytest.raises(NamlayError, match="gate resistor"):
        cells.build_ai(tmp_path / "ai.gds", bpf.ROOT / "specs" / "bpf_sizing_attempt1.toml", log=lambda text: None)


def test_sizing_with_fingers_on_m1_is_refused(tmp_path):
    text, count = re.subn(r"(\[m1\]\nw = [^\n]+\nl = [^\n]+)", r"\1\nng = 2", bpf.SIZING.read_text())
    assert count == 1
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(text)
    with pytest.raises(NamlayError, match="m1 with one finger"):
        cells.build_ai(tmp_path / "ai.gds", sizing, log=lambda text: None)


def test_output_must_be_gds(tmp_path):
    with pytest.raises(NamlayError, match="must end in .gds"):
        cells.build_ai(tmp_path / "ai.oas", log=lambda text: None)


# the router on made-up parts

def strip_part(path, width, port="A"):
    """A part of one Metal2 strip `width` um wide with a label in its middle."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strip")
    top.shapes(layout.layer(10, 0)).insert(kdb.DBox(0, 0, width, 2.0))
    top.shapes(layout.layer(10, 25)).insert(kdb.DText(port, kdb.DTrans(kdb.DVector(round(width / 2, 3), 1.0))))
    layout.write(str(path))
    return str(path)


def route(tmp_path, parts, ports=("X",)):
    params = {"cell": "t", "parts": parts, "signals": ["X"], "supplies": ["VSS"], "below": [], "ports": list(ports)}
    return run_script(cells.ROUTER, params, {"gds": tmp_path / "t.gds", "report": tmp_path / "t.report.json"})


@pytest.mark.parametrize("width, passed", [(0.29, True), (0.28, False)])
def test_pin_just_too_narrow_for_a_via_fails(tmp_path, width, passed):
    part = {"kind": "gds", "name": "s", "gds": strip_part(tmp_path / "s.gds", width), "nets": {"A": "X"}}
    if passed:
        assert route(tmp_path, [part])["risers"] == 1
    else:
        with pytest.raises(NamlayError, match="no free riser slot on A"):
            route(tmp_path, [part])


def test_label_the_cell_does_not_map_fails(tmp_path):
    part = {"kind": "gds", "name": "s", "gds": strip_part(tmp_path / "s.gds", 1.0, port="B"), "nets": {"A": "X"}}
    with pytest.raises(NamlayError, match="port label B that the cell does not map"):
        route(tmp_path, [part])


def test_mapped_port_without_label_fails(tmp_path):
    part = {"kind": "gds", "name": "s", "gds": strip_part(tmp_path / "s.gds", 1.0), "nets": {"A": "X", "C": "VSS"}}
    with pytest.raises(NamlayError, match="no label for C"):
        route(tmp_path, [part])


def test_port_with_no_pin_fails(tmp_path):
    part = {"kind": "gds", "name": "s", "gds": strip_part(tmp_path / "s.gds", 1.0), "nets": {"A": "X"}}
    with pytest.raises(NamlayError, match="ports without a pin in any part: VSS"):
        route(tmp_path, [part], ports=("X", "VSS"))


def test_garbled_part_fails(tmp_path):
    garbled = tmp_path / "g.gds"
    garbled.write_bytes(b"not a layout")
    part = {"kind": "gds", "name": "g", "gds": str(garbled), "nets": {"A": "X"}}
    with pytest.raises(NamlayError):
        route(tmp_path, [part])


def test_part_of_another_database_unit_fails(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.0005
    top = layout.create_cell("strip")
    top.shapes(layout.layer(10, 0)).insert(kdb.DBox(0, 0, 1.0, 2.0))
    top.shapes(layout.layer(10, 25)).insert(kdb.DText("A", kdb.DTrans(kdb.DVector(0.5, 1.0))))
    layout.write(str(tmp_path / "fine.gds"))
    part = {"kind": "gds", "name": "s", "gds": str(tmp_path / "fine.gds"), "nets": {"A": "X"}}
    with pytest.raises(NamlayError, match="database unit of 0.0005 um"):
        route(tmp_path, [part])
