import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from namlay import prims
from namlay.errors import NamlayError
from namlay.prims import rows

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


def test_odd_fingers_in_cross_style_rejected():
    with pytest.raises(NamlayError, match="even number of fingers"):
        prims.cross_pair(fingers=3, out="build/unused.gds")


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


# generated twins against the committed schematics

@pytest.mark.parametrize("cell, build", [
    ("xpair", lambda out: prims.ring("ptap", prims.cross_pair(out=out / "xpair_core.gds").gds, out=out / "xpair.gds")),
    ("pmirror14", lambda out: prims.ring("ntap", prims.mirror("1:4", out=out / "pmirror14_core.gds").gds,
                                         out=out / "pmirror14.gds")),
])
def test_twin_matches_committed_schematic(tmp_path, cell, build):
    made = build(tmp_path)
    committed = (ROOT / "cells" / f"{cell}.spice").read_text()
    twin = made.spice.read_text()
    assert ports(twin) == ports(committed)
    assert devices(twin) == devices(committed)


def test_generators_run_side_by_side(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    running = [subprocess.Popen([sys.executable, "-m", "namlay", "prim", "pair", "-o", str(tmp_path / f"p{i}.gds")],
                                env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
               for i in range(4)]
    outputs = [process.communicate()[0] for process in running]
    assert [process.returncode for process in running] == [0] * 4, outputs
