import klayout.db as kdb
import pytest

from namlay import prims
from namlay.errors import NamlayError

NTAP_REFUSED = "an ntap ring needs every transistor of the cell in NWell, and this cell has NMOS"
PTAP_REFUSED = "a ptap ring encloses NMOS only, and this cell has transistors in NWell"


@pytest.fixture(scope="module")
def cores(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cores")
    pair = prims.cross_pair(out=folder / "npair.gds")
    mirror = prims.mirror(out=folder / "pmirror.gds")
    return {"pair": pair.gds, "mirror": mirror.gds}


@pytest.fixture(scope="module")
def mixed(cores, tmp_path_factory):
    """The NMOS pair and the PMOS mirror side by side in one top cell."""
    folder = tmp_path_factory.mktemp("mixed")
    layout = kdb.Layout()
    top = layout.create_cell("mixed")
    x = 0.0
    for name in ("pair", "mirror"):
        source = kdb.Layout()
        source.read(str(cores[name]))
        part = layout.create_cell(name)
        part.copy_tree(source.top_cell())
        top.insert(kdb.DCellInstArray(part.cell_index(), kdb.DTrans(kdb.DVector(x - part.dbbox().left, 0))))
        x += part.dbbox().width() + 5.0
    gds = folder / "mixed.gds"
    layout.write(str(gds))
    gds.with_suffix(".spice").write_text(".subckt mixed A\n.ends mixed\n")
    return gds


@pytest.mark.parametrize("kind, core, message", [
    ("ntap", "pair", NTAP_REFUSED),
    ("ptap", "mirror", PTAP_REFUSED),
])
def test_wrong_kind_is_refused(kind, core, message, cores, tmp_path):
    with pytest.raises(NamlayError) as refused:
        prims.ring(kind, cores[core], out=tmp_path / "ring.gds")
    assert str(refused.value) == message
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("kind, message", [("ntap", NTAP_REFUSED), ("ptap", PTAP_REFUSED)])
def test_mixed_cell_is_refused_either_way(kind, message, mixed, tmp_path):
    with pytest.raises(NamlayError) as refused:
        prims.ring(kind, mixed, out=tmp_path / "ring.gds")
    assert str(refused.value) == message
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("kind, core", [("ptap", "pair"), ("ntap", "mirror")])
def test_right_kind_builds(kind, core, cores, tmp_path):
    made = prims.ring(kind, cores[core], out=tmp_path / "ring.gds")
    assert made.gds.is_file() and made.spice.is_file()
    assert made.report["inner"] == cores[core].stem
