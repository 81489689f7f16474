import json

import klayout.db as kdb
import pytest

from namlay import cells
from namlay.errors import NamlayError
from namlay.prims.runner import run_script

METAL_TEXT = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0), (50, 25): (50, 0)}


@pytest.fixture(scope="module")
def bpf_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("bpf") / "bpf.gds"
    cells.build_bpf(out, log=lambda text: None)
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


def test_ports_and_probed_nets_are_labelled_once_on_metal(bpf_gds):
    found, inner = top_labels(bpf_gds)
    assert sorted(found) == sorted(cells.BPF_PORTS + cells.BPF_LABELS)
    assert all(flags == [True] for flags in found.values())
    assert inner == 0


def test_filter_fits_its_area(bpf_gds):
    left, bottom, right, top = json.loads(bpf_gds.with_suffix(".report.json").read_text())["bbox_um"]
    assert right - left <= 100 and top - bottom <= 100


def gate_sizes(path):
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


def test_every_transistor_is_drawn_at_its_size(bpf_gds):
    instances = cells.read_subckt(cells.BPF_CELL)
    expected = []
    for instance in instances.values():
        if not instance.model.startswith("sg13_lv_"):
            continue
        fingers = int(instance.values.get("ng", "1"))
        size = (round(float(instance.values["w"].rstrip("u")) / fingers, 3), float(instance.values["l"].rstrip("u")))
        # every row has a dummy at either end; M1 and M4 share a row, each with the dummy at its end
        expected += [size] * (fingers + (1 if instance.name[:2] in ("M1", "M4") else 2))
    assert gate_sizes(bpf_gds) == sorted(expected)


def test_inductors_are_mirror_images(bpf_gds):
    parts = json.loads(bpf_gds.with_suffix(".report.json").read_text())["parts"]
    axes = []
    for left, right in (("pair_1", "pair_2"), ("m3_1", "m3_2"), ("ct1", "ct2"), ("cp_1", "cp_2"), ("rg_1", "rg_2"),
                        ("rt1", "rt2")):
        a, b = parts[left], parts[right]
        assert b[2] - b[0] == pytest.approx(a[2] - a[0], abs=1e-3)
        assert b[1] == pytest.approx(a[1], abs=1e-3)
        axes.append((a[0] + b[2]) / 2)
    assert max(axes) - min(axes) < 0.01


# the schematic reader and the floorplan

def test_missing_schematic_fails(tmp_path):
    with pytest.raises(NamlayError, match="does not exist"):
        cells.read_subckt(tmp_path / "none.spice")


@pytest.mark.parametrize("text, message", [
    (".subckt other A B\nX1 A B rppd w=0.5u l=1u\n.ends other\n", "no subcircuit bpf in"),
    (".subckt bpf A B\nX1 A B rppd w=0.5u l=1u\n", "subcircuit bpf in .* has no .ends"),
    (".subckt bpf A B\nR1 A B 1k\n.ends bpf\n", "is not a subcircuit instance"),
    (".subckt bpf A B\nX1 rppd\n.ends bpf\n", "has no nets"),
])
def test_garbled_schematic_fails(tmp_path, text, message):
    path = tmp_path / "bpf.spice"
    path.write_text(text)
    with pytest.raises(NamlayError, match=message):
        cells.read_subckt(path)


def test_continued_lines_are_joined(tmp_path):
    path = tmp_path / "bpf.spice"
    path.write_text(".subckt bpf A B\nXR1 A B VSS rppd\n+ w=0.5u l=2u\n.ends bpf\n")
    assert cells.read_subckt(path)["R1"].values == {"w": "0.5u", "l": "2u"}


def test_instance_without_a_place_fails(tmp_path):
    text = cells.BPF_CELL.read_text().replace(".ends bpf", "XEXTRA IN VSS VSS rppd w=0.5u l=2u\n.ends bpf")
    path = tmp_path / "bpf.spice"
    path.write_text(text)
    with pytest.raises(NamlayError, match="no place for EXTRA"):
        cells.bpf_parts(cells.read_subckt(path), tmp_path / "parts", log=lambda text: None)


def test_pair_that_is_not_cross_coupled_fails(tmp_path):
    text = cells.BPF_CELL.read_text().replace("XM4_1 X1 P1 VSS", "XM4_1 X1 X1 VSS")
    path = tmp_path / "bpf.spice"
    path.write_text(text)
    with pytest.raises(NamlayError, match="not the cross-coupled pair"):
        cells.bpf_parts(cells.read_subckt(path), tmp_path / "parts", log=lambda text: None)


# the router on made-up parts in rows

def strip_part(path, width, port="A"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strip")
    top.shapes(layout.layer(10, 0)).insert(kdb.DBox(0, 0, width, 2.0))
    top.shapes(layout.layer(10, 25)).insert(kdb.DText(port, kdb.DTrans(kdb.DVector(round(width / 2, 3), 1.0))))
    layout.write(str(path))
    return str(path)


def route(tmp_path, parts, stack, signals=("X",)):
    params = {"cell": "t", "parts": parts, "signals": list(signals), "supplies": [], "below": [], "ports": ["X"],
              "stack": stack, "part_gap": 1.5}
    return run_script(cells.ROUTER, params, {"gds": tmp_path / "t.gds", "report": tmp_path / "t.report.json"})


THREE_ROWS = [{"row": 0}, {"channel": "low"}, {"row": 1}, {"channel": "high"}, {"row": 2}]


def test_net_in_two_channels_gets_one_trunk(tmp_path):
    strip = strip_part(tmp_path / "s.gds", 1.0)
    parts = [{"kind": "gds", "name": f"s{row}", "gds": strip, "nets": {"A": "X"}, "row": row} for row in (0, 1, 2)]
    parts[1]["nets"] = {"A": "Y"}
    report = route(tmp_path, parts, THREE_ROWS, signals=("X", "Y"))
    assert report["trunks"] == 1
    assert set(report["buses"]) == {"X@low", "X@high", "Y@high"}


def test_part_in_a_row_the_stack_lacks_fails(tmp_path):
    part = {"kind": "gds", "name": "s", "gds": strip_part(tmp_path / "s.gds", 1.0), "nets": {"A": "X"}, "row": 3}
    with pytest.raises(NamlayError, match="row 3, which the stack does not hold"):
        route(tmp_path, [part], THREE_ROWS)


def rppd_lengths(path):
    """Body lengths in um of the rppd segments of a GDS, from their PolyRes marker."""
    layout = kdb.Layout()
    layout.read(str(path))
    bodies = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(128, 0)))
    return sorted(round(polygon.bbox().to_dtype(layout.dbu).height(), 3) for polygon in bodies.merged().each())


@pytest.mark.parametrize("length, stack, count", [
    (40.0, [{"row": 0}, {"channel": "low"}], 4),      # both ends up: an even count
    (40.0, [{"channel": "low"}, {"row": 0}, {"channel": "high"}], 3),   # one end each way: an odd one
])
def test_resistor_stands_in_segments_that_add_up(tmp_path, length, stack, count):
    part = {"kind": "rppd", "name": "r", "w": 0.5, "l": length, "segment_max": 15.0, "nets": ["X", "Y"], "row": 0}
    params = {"cell": "t", "parts": [part], "signals": ["X", "Y"], "supplies": [], "below": ["X"], "ports": ["X"],
              "stack": stack}
    run_script(cells.ROUTER, params, {"gds": tmp_path / "t.gds", "report": tmp_path / "t.report.json"})
    lengths = rppd_lengths(tmp_path / "t.gds")
    assert len(lengths) == count
    assert sum(lengths) == pytest.approx(length, abs=1e-6)
