import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from namlay import prims
from namlay.errors import NamlayError
from namlay.prims import rows, spice

ROOT = Path(__file__).resolve().parents[1]


def devices(spice_text):
    """(instance, nets, model, w, l, ng) of every transistor line, instance names dropped."""
    found = []
    for line in spice_text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(item.split("=") for item in fields if "=" in item)
            found.append((tuple(fields[1:5]), fields[5], params["w"], params["l"], params["ng"]))
    return sorted(found)


def ports(spice_text):
    match = re.search(r"^\.subckt\s+\S+\s+(.*)$", spice_text, re.M)
    return match.group(1).split()


# bad input

def test_unknown_device_fails_cleanly(tmp_path, run_namlay):
    out = tmp_path / "p.gds"
    done = run_namlay("prim", "pair", "--dev", "nokit", "-o", str(out))
    assert done.returncode != 0
    assert "unknown device 'nokit'" in done.stderr
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("ratio", ["1-4", "1:", "0:4", "a:b", "1:4:2", "-1:4"])
def test_malformed_ratio_fails_cleanly(tmp_path, run_namlay, ratio):
    done = run_namlay("prim", "mirror", "--ratio", ratio, "-o", str(tmp_path / "m.gds"))
    assert done.returncode != 0
    assert "ratio" in done.stderr
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("width, phrase", [("-2.0", "must be positive"), ("0", "must be positive"),
                                           ("2.001", "off the 5 nm grid"), ("2.0x", "is not a length"),
                                           ("1.105", "below 1.11 um")])
def test_bad_width_fails_cleanly(tmp_path, run_namlay, width, phrase):
    done = run_namlay("prim", "pair", "--w", width, "-o", str(tmp_path / "p.gds"))
    assert done.returncode != 0
    assert phrase in done.stderr
    assert not list(tmp_path.iterdir())


def test_missing_around_file_fails_cleanly(tmp_path, run_namlay):
    done = run_namlay("prim", "ring", "--kind", "ptap", "--around", str(tmp_path / "none.gds"),
                      "-o", str(tmp_path / "r.gds"))
    assert done.returncode != 0
    assert "does not exist" in done.stderr
    assert not list(tmp_path.iterdir())


def test_ring_without_subcircuit_fails_cleanly(tmp_path, run_namlay):
    built = prims.cross_pair(out=tmp_path / "core.gds")
    built.spice.unlink()
    done = run_namlay("prim", "ring", "--kind", "ptap", "--around", str(built.gds), "-o", str(tmp_path / "r.gds"))
    assert done.returncode != 0
    assert "core.spice is missing" in done.stderr
    assert not (tmp_path / "r.gds").exists()


def test_ring_around_garbled_gds_fails_cleanly(tmp_path, run_namlay):
    garbled = tmp_path / "bad.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    garbled.with_suffix(".spice").write_text(".subckt bad A\n.ends bad\n")
    done = run_namlay("prim", "ring", "--kind", "ptap", "--around", str(garbled), "-o", str(tmp_path / "r.gds"))
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert not (tmp_path / "r.gds").exists()


@pytest.mark.parametrize("fingers", [3, 1, "4:2", "2:4"])
def test_cross_style_takes_equal_even_counts_only(fingers):
    with pytest.raises(NamlayError, match="same even number of fingers"):
        prims.cross_pair(fingers=fingers, out="build/unused.gds")


@pytest.mark.parametrize("text, counts", [("2", (2, 2)), ("1", (1, 1)), ("3:1", (3, 1)), ("1:3", (1, 3)),
                                          (" 5 : 2 ", (5, 2))])
def test_finger_counts_parse(text, counts):
    assert rows.finger_counts(text) == counts


@pytest.mark.parametrize("text", ["", "3:", ":1", "a", "1:2:3", "0", "0:1", "2:0", "-1:2", "1.5"])
def test_garbled_finger_counts_fail(text):
    with pytest.raises(NamlayError, match="fingers"):
        rows.finger_counts(text)


def test_garbled_fingers_fail_cleanly_from_the_command(tmp_path, run_namlay):
    done = run_namlay("prim", "pair", "--fingers", "3:x", "--style", "interdig", "-o", str(tmp_path / "p.gds"))
    assert done.returncode == 1
    assert "not N or N1:N2" in done.stderr
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("text, sizes", [("5.29:1.11", (5.29, 1.11)), ("2.0", (2.0, 2.0)), (" 1.5 : 2u ", (1.5, 2.0)),
                                         ("1110n:1.11", (1.11, 1.11))])
def test_size_pair_parse(text, sizes):
    assert rows.size_pair(text, "--w", "W") == pytest.approx(sizes)


@pytest.mark.parametrize("text", ["", "5.29:", ":1.11", "1:2:3", "a:1.11", "1.11:-2", "1.11:2.001", "1.11;2"])
def test_garbled_size_pair_fails(text):
    with pytest.raises(NamlayError, match="--l"):
        rows.size_pair(text, "--l", "L")


def test_garbled_length_pair_fails_cleanly_from_the_command(tmp_path, run_namlay):
    done = run_namlay("prim", "pair", "--l", "0.13:x", "--style", "apart", "-o", str(tmp_path / "p.gds"))
    assert done.returncode == 1
    assert "--l 'x' is not a length" in done.stderr
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("style", ["cross", "interdig"])
@pytest.mark.parametrize("w, l", [("5.29:1.11", "0.13"), ("2.0", "0.13:0.295")])
def test_shared_diffusion_styles_refuse_unequal_sizes(style, w, l):
    with pytest.raises(NamlayError, match="use --style apart"):
        prims.cross_pair(w=w, l=l, fingers=2, style=style, out="build/unused.gds")


def test_apart_refuses_m1_below_three_tracks():
    with pytest.raises(NamlayError, match="below 1.11 um.*only M2 can be narrower"):
        prims.cross_pair(w="1.105:1.11", l="0.13:0.295", fingers=1, style="apart", out="build/unused.gds")


def test_apart_refuses_m2_below_the_kit():
    with pytest.raises(NamlayError, match="below the kit's 0.15 um"):
        prims.cross_pair(w="5.29:0.145", l="0.13:1.0", fingers=1, style="apart", out="build/unused.gds")


@pytest.mark.parametrize("w", ["0.155", "0.295"])
def test_apart_refuses_a_dogbone_off_the_10nm_steps(w):
    # the kit's PCell would draw it without contacts
    with pytest.raises(NamlayError, match="not on the 10 nm steps"):
        prims.cross_pair(w=f"5.29:{w}", l="0.13:1.0", fingers=1, style="apart", out="build/unused.gds")


@pytest.mark.parametrize("style", ["cross", "interdig"])
def test_shared_diffusion_styles_refuse_narrow_fingers(style):
    with pytest.raises(NamlayError, match="below 1.11 um"):
        prims.cross_pair(w="0.5", l="0.13", fingers=2, style=style, out="build/unused.gds")


@pytest.mark.parametrize("fingers", ["0", "x", "1.5", "2:2", ""])
def test_garbled_mos_fingers_fail(fingers):
    with pytest.raises(NamlayError, match="fingers"):
        prims.mos(fingers=fingers, out="build/unused.gds")


def test_mos_refuses_a_finger_below_two_tracks(tmp_path, run_namlay):
    done = run_namlay("prim", "mos", "--w", "0.695", "-o", str(tmp_path / "m.gds"))
    assert done.returncode == 1
    assert "below 0.70 um, which the two Metal2 tracks" in done.stderr
    assert not list(tmp_path.iterdir())


def test_open_gate_twin():
    text = spice.pair("xp", "sg13_lv_nmos", ((5.29, 0.13), (1.11, 0.295)), (1, 2), open_gate=True)
    assert ports(text) == ["D1", "D2", "G1", "S", "B"]
    assert devices(text) == [(("D1", "G1", "S", "B"), "sg13_lv_nmos", "5.29u", "0.13u", "1"),
                             (("D2", "D1", "S", "B"), "sg13_lv_nmos", "2.22u", "0.295u", "2")]


def test_mos_twin():
    text = spice.transistor("m", "sg13_lv_pmos", 1.03, 0.3, 4)
    assert ports(text) == ["D", "G", "S", "B"]
    assert devices(text) == [(("D", "G", "S", "B"), "sg13_lv_pmos", "4.12u", "0.3u", "4")]


# finger plans

@pytest.mark.parametrize("ref, out", [(1, 4), (1, 2), (2, 3), (4, 1), (2, 2)])
def test_centroid_mirror_is_symmetric(ref, out):
    groups, offset = rows.centroid_order({"REF": ref, "OUT": out})
    assert groups == groups[::-1]
    assert offset == 0
    assert groups.count("REF") == ref and groups.count("OUT") == out


@pytest.mark.parametrize("ref, out", [(3, 5), (5, 3), (1, 1)])
def test_centroid_with_two_odd_counts_keeps_offset_small(ref, out):
    groups, offset = rows.centroid_order({"REF": ref, "OUT": out})
    assert groups.count("REF") == ref and groups.count("OUT") == out
    assert offset <= 0.5


def test_cross_pair_row_is_common_centroid():
    plan = rows.pair_plan(4, "cross")
    owners = [gate["device"] for gate in plan["gates"]]
    centre = (len(owners) - 1) / 2
    for name in ("D1", "D2"):
        where = [i for i, owner in enumerate(owners) if owner == name]
        assert len(where) == 4
        assert sum(where) / len(where) == centre
    # every finger sits between one source column and its own drain
    for i, owner in enumerate(owners):
        assert sorted(plan["columns"][i:i + 2]) == sorted([owner, "S"])


@pytest.mark.parametrize("first, second", [(1, 1), (1, 2), (2, 1), (3, 1), (1, 3), (2, 2), (3, 3), (4, 1),
                                           (2, 5), (5, 2), (6, 2)])
def test_interdig_pair_takes_any_counts(first, second):
    plan = rows.pair_plan((first, second), "interdig")
    owners = [gate["device"] for gate in plan["gates"]]
    assert owners.count("D1") == first and owners.count("D2") == second
    assert len(plan["columns"]) == len(owners) + 1
    for i, owner in enumerate(owners):
        assert sorted(plan["columns"][i:i + 2]) == sorted([owner, "S"])


def test_interdig_pair_spreads_equal_groups():
    owners = [gate["device"] for gate in rows.pair_plan((4, 4), "interdig")["gates"]]
    assert owners == ["D1", "D1", "D2", "D2", "D1", "D1", "D2", "D2"]


# geometry on the 5 nm grid

def shapes(gds, layer):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    # a Region made from an iterator reads the layout lazily, so it is copied out
    region = kdb.Region()
    region.insert(kdb.Region(top.begin_shapes_rec(layout.layer(*layer))))
    return layout.dbu, region


@pytest.mark.parametrize("build", [
    lambda out: prims.cross_pair(w="2.0", l="0.135", out=out),
    lambda out: prims.mirror("6:2", w="3.31", l="0.545", dummies=2, out=out),
    lambda out: prims.cross_pair(w="1.5", l="0.675", fingers="3:1", style="interdig", out=out),
])
def test_contacts_stay_square_at_odd_step_lengths(tmp_path, build):
    made = build(tmp_path / "row.gds")
    dbu, contacts = shapes(made.gds, (6, 0))
    sizes = {(round(box.width() * dbu, 3), round(box.height() * dbu, 3)) for box in (p.bbox() for p in contacts.each())}
    assert sizes == {(0.16, 0.16)}
    grid = round(0.005 / dbu)
    assert all(point.x % grid == 0 and point.y % grid == 0
               for polygon in contacts.each() for point in polygon.each_point_hull())


def test_metal2_tracks_keep_their_space_at_any_width(tmp_path):
    made = prims.mirror("4:4", w="3.965", l="0.43", dummies=2, style="interdig", out=tmp_path / "m.gds")
    dbu, metal2 = shapes(made.gds, (10, 0))
    assert metal2.merged().space_check(round(0.21 / dbu)).is_empty()


def gates(gds):
    """(left, bottom, width, length) in um of every gate, left to right."""
    dbu, poly = shapes(gds, (5, 0))
    _, activ = shapes(gds, (1, 0))
    found = []
    for polygon in (poly & activ).each():
        box = polygon.bbox()
        found.append((round(box.left * dbu, 3), round(box.bottom * dbu, 3),
                      round(box.height() * dbu, 3), round(box.width() * dbu, 3)))
    return sorted(found)


def labels(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    found = set()
    for layer in ((8, 25), (10, 25)):
        found |= {shape.text.string for shape in top.shapes(layout.layer(*layer)).each() if shape.is_text()}
    return found


def test_apart_row_draws_each_device_at_its_own_size(tmp_path):
    made = prims.cross_pair(w="5.29:1.11", l="0.13:0.295", fingers=1, style="apart", open_gate=True,
                            out=tmp_path / "ai.gds")
    drawn = gates(made.gds)

    # dummy, M1, M2, dummy, each dummy at the size of its neighbour
    assert [(width, length) for _, _, width, length in drawn] == [(5.29, 0.13), (5.29, 0.13), (1.11, 0.295),
                                                                   (1.11, 0.295)]
    assert {bottom for _, bottom, _, _ in drawn} == {0.0}
    assert labels(made.gds) == {"D1", "D2", "G1", "S", "B"}


def narrow_pair(tmp_path, fingers=1):
    return prims.cross_pair(w="5.29:0.15", l="0.13:1.0", fingers=f"1:{fingers}", style="apart", open_gate=True,
                            out=tmp_path / "narrow.gds")


@pytest.mark.parametrize("fingers", [1, 2])
def test_narrow_m2_is_drawn_at_its_size(tmp_path, fingers):
    made = narrow_pair(tmp_path, fingers)
    drawn = gates(made.gds)
    assert [(width, length) for _, _, width, length in drawn] == [(5.29, 0.13)] * 2 + [(0.15, 1.0)] * (fingers + 1)
    assert labels(made.gds) == {"D1", "D2", "G1", "S", "B"}
    assert devices(made.spice.read_text()) == [
        (("D1", "G1", "S", "B"), "sg13_lv_nmos", "5.29u", "0.13u", "1"),
        (("D2", "D1", "S", "B"), "sg13_lv_nmos", f"{0.15 * fingers:g}u", "1u", str(fingers))]


def nets_of(gds):
    """Shapes of the row joined into nets from poly to Metal2, as klayout's netlist extractor sees them."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    names = {"poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0)}
    layers = {name: l2n.make_layer(layout.layer(*number), name) for name, number in names.items()}
    activ = l2n.make_layer(layout.layer(1, 0), "activ")
    layers["diffusion"] = activ - layers["poly"]
    l2n.register(layers["diffusion"], "diffusion")
    for region in layers.values():
        l2n.connect(region)
    for upper, lower in (("cont", "poly"), ("cont", "diffusion"), ("cont", "metal1"), ("via1", "metal1"),
                         ("via1", "metal2")):
        l2n.connect(layers[upper], layers[lower])
    for text_layer, drawn in (((8, 25), "metal1"), ((10, 25), "metal2")):
        l2n.connect(layers[drawn], l2n.make_text_layer(layout.layer(*text_layer), f"{drawn}_text"))
    l2n.extract_netlist()
    return l2n, layers, layout.dbu


def test_narrow_m2_terminals_reach_their_tracks(tmp_path):
    made = narrow_pair(tmp_path)
    l2n, layers, dbu = nets_of(made.gds)
    _, poly = shapes(made.gds, (5, 0))
    _, activ = shapes(made.gds, (1, 0))
    narrow = [polygon.bbox() for polygon in (poly & activ).each() if polygon.bbox().height() * dbu < 0.2]
    m2_gate = min(narrow, key=lambda box: box.left)

    def net_at(layer, x, y):
        net = l2n.probe_net(layers[layer], kdb.Point(round(x), round(y)))
        return net.expanded_name() if net is not None else None

    # the gate of M2 on D1, and its source and drain on S and D2, each one net with its label
    centre = m2_gate.center()
    assert net_at("poly", centre.x, centre.y) == "D1"
    source_y = drain_y = centre.y
    source_x = m2_gate.left - round(0.2 / dbu)
    drain_x = m2_gate.right + round(0.2 / dbu)
    assert net_at("diffusion", source_x, source_y) == "S"
    assert net_at("diffusion", drain_x, drain_y) == "D2"


def test_narrow_m2_climbs_only_to_tracks_of_the_least_finger(tmp_path):
    made = narrow_pair(tmp_path)
    assert made.report["track_y"] == pytest.approx({"D2": 0.965, "S": 0.555, "D1": 0.145})

    # Metal1 over M2's dogbone ends at the landing on the D2 track
    dbu, metal1 = shapes(made.gds, (8, 0))
    _, activ = shapes(made.gds, (1, 0))
    dogbones = sorted((polygon.bbox() for polygon in activ.merged().each() if polygon.bbox().height() * dbu < 0.35),
                      key=lambda box: box.left)
    m2 = dogbones[0]
    column = kdb.Region(kdb.Box(m2.left, -10 ** 6, m2.right, 10 ** 6))
    assert max(polygon.bbox().top for polygon in (metal1 & column).each()) * dbu == pytest.approx(0.965 + 0.145)


def test_mos_at_the_narrowest_finger_takes_a_ring(tmp_path, run_namlay):
    core = tmp_path / "m_core.gds"
    done = run_namlay("prim", "mos", "--dev", "sg13_lv_pmos", "--w", "0.70", "--l", "0.3", "--fingers", "2",
                      "-o", str(core))
    assert done.returncode == 0, done.stderr
    assert [(width, length) for _, _, width, length in gates(core)] == [(0.7, 0.3)] * 4
    assert labels(core) == {"D", "G", "S", "B"}
    done = run_namlay("prim", "ring", "--kind", "ntap", "--around", str(core), "-o", str(tmp_path / "m.gds"))
    assert done.returncode == 0, done.stderr
    twin = (tmp_path / "m.spice").read_text()
    assert ports(twin) == ["D", "G", "S", "B"]
    assert devices(twin) == [(("D", "G", "S", "B"), "sg13_lv_pmos", "1.4u", "0.3u", "2")]


# generated twins against the committed schematics

def makefile_cells():
    """(cell, ring kind, prim arguments) of every ringed cell that `make layout` builds."""
    calls = re.findall(r"^\t\$\(call ringed,(\w+),(\w+),([^)]*)\)$", (ROOT / "Makefile").read_text(), re.M)
    assert len(calls) >= 8, "the Makefile's ringed calls were not found"
    return calls


@pytest.mark.parametrize("cell, kind, arguments", makefile_cells(), ids=lambda value: str(value).split()[0])
def test_twin_matches_committed_schematic(tmp_path, run_namlay, cell, kind, arguments):
    core = tmp_path / f"{cell}_core.gds"
    done = run_namlay("prim", *arguments.split(), "-o", str(core))
    assert done.returncode == 0, done.stderr
    done = run_namlay("prim", "ring", "--kind", kind, "--around", str(core), "-o", str(tmp_path / f"{cell}.gds"))
    assert done.returncode == 0, done.stderr
    committed = (ROOT / "cells" / f"{cell}.spice").read_text()
    twin = (tmp_path / f"{cell}.spice").read_text()
    assert ports(twin) == ports(committed)
    assert devices(twin) == devices(committed)


def test_generators_run_side_by_side(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    running = [subprocess.Popen([sys.executable, "-m", "namlay", "prim", "pair", "-o", str(tmp_path / f"p{i}.gds")],
                                env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
               for i in range(4)]
    outputs = [process.communicate()[0] for process in running]
    assert [process.returncode for process in running] == [0] * 4, outputs
