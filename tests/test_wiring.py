import pytest

from namlay.errors import NamlayError
from namlay.size import filter as bpf
from namlay.size import wiring


def test_committed_wiring_loads_and_reaches_the_netlist():
    caps = wiring.load()
    totals = wiring.totals(caps)
    assert totals["X1"] == pytest.approx(8.33)
    assert totals["P1"] == pytest.approx(9.16)
    text = bpf.netlist(bpf.load(), wiring=wiring.lines(caps))
    assert "CW2 X1 P1 1.98f" in text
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
