import pytest

from namlay.errors import NamlayError
from namlay.size import filter as bpf
from namlay.size import wiring


def test_committed_wiring_loads_and_reaches_the_netlist():
    caps = wiring.load()
    totals = wiring.totals(caps)
    assert totals["X1"] == pytest.approx(13.582)
    assert totals["P1"] == pytest.approx(17.695)
    assert "Written by `namlay size wiring`" in wiring.WIRING.read_text()
    text = bpf.netlist(bpf.load(), wiring=wiring.lines(caps))
    assert any(line.startswith("CW") and line.endswith(" P1 X1 3.194f") for line in text.splitlines())
    assert text.index("CW1 ") < text.index(".ends bpf")
    assert "CW" not in bpf.CELL.read_text()


def test_scale_multiplies_every_capacitor():
    caps = [wiring.Cap("X1", "P1", 2.4), wiring.Cap("T1", "VSS", 3.0)]
    assert wiring.lines(caps, 0.25)[1:] == ["CW1 X1 P1 0.6f", "CW2 T1 VSS 0.75f"]
    assert wiring.lines(caps, 0.0) == []


@pytest.mark.parametrize("scale", [-0.01, float("nan")])
def test_a_bad_scale_fails(scale):
    with pytest.raises(NamlayError, match="wiring scale"):
        wiring.lines([wiring.Cap("X1", "VSS", 1.0)], scale)


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[cap\\]\\] entries"),
    ("[[cap]]\na = 'X1'\nb = 'VSS'\n", "incomplete or garbled"),
    ("[[cap]]\na = 'X1'\nb = 'VSS'\nff = 'x'\n", "incomplete or garbled"),
    ("[[cap]]\na = 'X9'\nb = 'VSS'\nff = 1.0\n", "names net 'X9'"),
    ("[[cap]]\na = 'X1'\nb = 'X1'\nff = 1.0\n", "two nets with a positive"),
    ("[[cap]]\na = 'X1'\nb = 'VSS'\nff = 0.0\n", "two nets with a positive"),
    ("[[cap]\n", "cannot read the wiring file"),
])
def test_bad_wiring_files_fail(tmp_path, text, message):
    path = tmp_path / "wiring.toml"
    path.write_text(text)
    with pytest.raises(NamlayError, match=message):
        wiring.load(path)


def test_missing_wiring_file_fails(tmp_path):
    with pytest.raises(NamlayError, match="cannot read the wiring file"):
        wiring.load(tmp_path / "none.toml")


# the wiring file written from an extraction

CASE = bpf.ROOT / "tests" / "cases" / "bpf_extracted_wiring.spice"


def test_extraction_is_summed_net_pair_by_net_pair():
    caps, unnamed = wiring.from_extraction(CASE)
    found = {(cap.a, cap.b): cap.ff for cap in caps}
    # both orders of a pair and either case of a name land on one pair, VSS last
    assert found == {("P1", "X1"): 2.0, ("X1", "VSS"): 3.5, ("P1", "VSS"): 3.0}
    assert unnamed == pytest.approx(2.25)
    totals = wiring.totals(caps)
    assert totals["X1"] == pytest.approx(5.5)
    assert totals["P1"] == pytest.approx(5.0)


def test_pairs_under_the_floor_are_left_out():
    caps, _ = wiring.from_extraction(CASE, least_ff=0.004)
    assert ("T1", "T2") in {(cap.a, cap.b) for cap in caps}
    caps, _ = wiring.from_extraction(CASE, least_ff=0.0041)
    assert ("T1", "T2") not in {(cap.a, cap.b) for cap in caps}


def test_written_file_loads_back(tmp_path):
    caps, unnamed = wiring.from_extraction(CASE)
    path = tmp_path / "wiring.toml"
    path.write_text(wiring.text(caps, CASE.name, unnamed))
    assert wiring.load(path) == caps
    assert "do not edit by hand" in path.read_text()


@pytest.mark.parametrize("text, message", [
    (".subckt bpf A B\nX0 A B rppd w=0.5u l=1u\n.ends bpf\n", "holds no capacitors"),
    (".subckt bpf A B\nCw0 x1 VSS\n.ends bpf\n", "is not 'Cname a b value'"),
    (".subckt bpf A B\nCw0 x1 VSS x2\n.ends bpf\n", "is not a number"),
    ("Cw0 x1 VSS 2f\n.subckt bpf A B\nCw1 x1 VSS 2f\n.ends bpf\n", "is outside the subcircuit bpf"),
])
def test_garbled_extraction_fails(tmp_path, text, message):
    path = tmp_path / "bpf.spice"
    path.write_text(text)
    with pytest.raises(NamlayError, match=message):
        wiring.from_extraction(path)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(NamlayError, match="cannot read the extracted netlist"):
        wiring.from_extraction(tmp_path / "none.spice")


def test_devices_drop_the_kits_layout_estimate_only_under_wiring():
    sizing = bpf.load()
    plain = bpf.netlist(sizing)
    wired = bpf.netlist(sizing, wiring=wiring.lines([wiring.Cap("X1", "VSS", 1.0)]))
    mos = [line for line in wired.splitlines() if " sg13_lv_" in line]
    assert mos and all(line.endswith(" pre_layout=0") for line in mos)
    assert "pre_layout" not in plain
    assert "pre_layout" not in wired.replace(" pre_layout=0", "")
