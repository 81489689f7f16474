from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from namlay.bench import bpf
from namlay.bench import wiring_report
from namlay.errors import NamlayError
from namlay.sim import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = CASES / "wiring_extracted.spice"
SCHEMATIC_X1 = CASES / "bpf_x1_10f.spice"


def edited(tmp_path, change):
    path = tmp_path / "bpf.spice"
    path.write_text(change(EXTRACTED.read_text()))
    return path


# sums over the capacitor lines

@pytest.mark.parametrize("net, lines, total, vss, partner, partner_ff", [
    # Cw0 2 + Cw1 1.5 + Cw3 0.25 + cw4 0.5 + Cw6 0.75 + Cw9 0.25
    ("X1", 6, 5.25, 2.0, "P1", 1.75),
    # Cw1 1.5 + Cw2 3 + Cw9 0.25
    ("P1", 3, 4.75, 3.0, "X1", 1.75),
    # cw4 0.5 + Cw5 1
    ("X2", 2, 1.5, 1.0, "X1", 0.5),
    # Cw7 4 + Cw8 2, the second on a continuation line
    ("T1", 2, 6.0, 2.0, "T2", 4.0),
    ("IN", 1, 0.75, 0.0, "X1", 0.75),
])
def test_each_net_sums_every_line_that_touches_it(net, lines, total, vss, partner, partner_ff):
    wiring = wiring_report.read(EXTRACTED)
    for name in (net, net.lower()):
        found = wiring.summary(name)
        assert (found.net, found.lines, found.partner) == (net, lines, partner)
        assert found.total_ff == pytest.approx(total)
        assert found.vss_ff == pytest.approx(vss)
        assert found.partner_ff == pytest.approx(partner_ff)


def test_every_line_counts_in_the_all_row():
    found = wiring_report.read(EXTRACTED).summary("all")
    assert found.lines == 10
    assert found.total_ff == pytest.approx(15.25)
    assert found.vss_ff == pytest.approx(8.0)


# deleting a net

def test_deleting_a_net_removes_exactly_its_lines(tmp_path):
    wiring = wiring_report.read(EXTRACTED)
    original = EXTRACTED.read_text().splitlines(keepends=True)
    copy = wiring.write_without("x1", tmp_path / "without.spice")
    gone = ("Cw0 ", "Cw1 ", "Cw3 ", "cw4 ", "Cw6 ", "Cw9 ")
    assert copy.read_text() == "".join(line for line in original if not line.startswith(gone))

    left = wiring_report.read(copy)
    assert [capacitor.name for capacitor in left.capacitors] == ["Cw2", "Cw5", "Cw7", "Cw8"]
    assert left.summary("P1").total_ff == pytest.approx(3.0)
    assert left.summary("T1").total_ff == pytest.approx(6.0)
    with pytest.raises(NamlayError, match="net 'X1' of .* has no wiring capacitor"):
        left.summary("X1")


def test_deleting_a_net_takes_continuation_lines_along():
    text = wiring_report.read(EXTRACTED).without("T1")
    assert "Cw7" not in text and "Cw8" not in text and "+ VSS 2f" not in text
    assert "+ VD VDD VSS" in text


def test_deleting_all_leaves_the_devices():
    text = wiring_report.read(EXTRACTED).without("all")
    assert text == "".join(line for line in EXTRACTED.read_text().splitlines(keepends=True)
                           if not line.startswith(("Cw", "cw", "+ VSS 2f")))


# inputs that must be refused

def test_an_unknown_net_fails():
    wiring = wiring_report.read(EXTRACTED)
    with pytest.raises(NamlayError, match="unknown net 'X9'"):
        wiring.summary("X9")
    with pytest.raises(NamlayError, match="unknown net 'X9'"):
        wiring.without("X9")


def test_a_net_without_wiring_fails():
    with pytest.raises(NamlayError, match="net 'OUT' of .* has no wiring capacitor"):
        wiring_report.read(EXTRACTED).summary("OUT")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Cw2 p1 VSS 3f", "Cw2 p1 3f"), r":15: capacitor line 'Cw2 p1 3f' is not"),
    (lambda text: text.replace("Cw2 p1 VSS 3f", "Cw2 p1 VSS 3f m=2"), "is not 'Cname a b value'"),
    (lambda text: text.replace("Cw2 p1 VSS 3f", "Cw2 p1 VSS fast"), "capacitor value 'fast' is not a number"),
    (lambda text: text.replace("Cw2 p1 VSS 3f", "Cw2 p1 VSS -3f"), "not a positive capacitance"),
    (lambda text: text.replace(".ends bpf", ""), "has no .ends"),
    (lambda text: text.replace(".subckt bpf", ".subckt ai"), "no subcircuit bpf in"),
    (lambda text: text + "C9 a b 1f\n", "capacitor C9 is outside the subcircuit bpf"),
    (lambda text: text.replace("Cw9 P1 x1 0.25f", ".include more.spice"), "needs the netlist in one file"),
    (lambda text: "+ VD\n" + text, "continuation line with nothing to continue"),
])
def test_a_garbled_netlist_fails(tmp_path, change, message):
    with pytest.raises(NamlayError, match=message):
        wiring_report.read(edited(tmp_path, change))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(NamlayError, match="cannot read the extracted netlist .*none.spice"):
        wiring_report.read(tmp_path / "none.spice")


def test_a_netlist_without_capacitors_fails(tmp_path):
    path = edited(tmp_path, lambda text: "".join(line for line in text.splitlines(keepends=True)
                                                 if line[0] not in "Cc" and line != "+ VSS 2f\n"))
    with pytest.raises(NamlayError, match="holds no capacitors, so it is no extraction with wiring"):
        wiring_report.read(path)


def test_the_command_refuses_an_unknown_net_before_any_run(tmp_path, run_namlay):
    done = run_namlay("bench", "wiring", "--netlist", str(EXTRACTED), "--out", str(tmp_path), "--nets", "X1,X9")
    assert done.returncode == 1
    assert "unknown net 'X9'" in done.stderr
    assert not list(tmp_path.iterdir())


# deletion in simulation

def test_the_case_is_the_schematic_with_one_capacitor():
    lines = SCHEMATIC_X1.read_text().splitlines(keepends=True)
    assert lines[0].startswith("* ")
    assert [line for line in lines[1:] if line != "CW1 X1 VSS 10f\n"] \
        == (ROOT / "cells" / "bpf.spice").read_text().splitlines(keepends=True)


def test_deleted_x1_wiring_runs_as_the_schematic(tmp_path):
    """The copy without X1's capacitor, at the typical point, against cells/bpf.spice there; the
    case itself must land elsewhere, or the check shows nothing."""
    point = bpf.read_point()
    report = wiring_report.WiringReport(SCHEMATIC_X1, "tt", tmp_path, library=bpf.CELLS[:1])
    schematic = bpf.FilterBench(corner=ngspice.corner("tt"), cells=bpf.CELLS, folder=tmp_path / "schematic")
    (tmp_path / "schematic").mkdir()
    with ThreadPoolExecutor(2) as pool:
        deleted = pool.submit(report.fixed, "X1", point)
        loaded = pool.submit(report.fixed, "full", point)
        plain = pool.submit(lambda: schematic.evaluate([point])[0])
    deleted, loaded, plain = deleted.result(), loaded.result(), plain.result()
    print(f"f0 {plain.passband.f0_hz / 1e9:.6f} GHz plain, {deleted.f0_ghz:.6f} GHz without X1's wiring, "
          f"{loaded.f0_ghz:.6f} GHz with it; gain {plain.passband.gain_db:.4f}, {deleted.gain_db:.4f}, "
          f"{loaded.gain_db:.4f} dB")
    assert not deleted.problem and not loaded.problem
    assert deleted.f0_ghz == pytest.approx(plain.passband.f0_hz / 1e9, rel=1e-6)
    assert deleted.gain_db == pytest.approx(plain.passband.gain_db, rel=1e-6)
    assert abs(loaded.f0_ghz - deleted.f0_ghz) > 5e-3
