import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from namlay.bench import bpf
from namlay.errors import NamlayError
from namlay.sim import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = CASES / "bpf_extracted.spice"
RENAMED = CASES / "bpf_renamed.spice"

SCHEMATIC_NAMES = {"m1_1": "xm1_1", "m3_1": "xm3_1", "m1_2": "xm1_2", "m3_2": "xm3_2"}
EXTRACTED_NAMES = {"m1_1": "x6", "m3_1": "x7", "m1_2": "x11", "m3_2": "x12"}


def edited(tmp_path, change):
    path = tmp_path / "bpf.spice"
    path.write_text(change(EXTRACTED.read_text()))
    return path


# finding M1 and M3

def test_schematic_devices_are_found_under_their_own_names():
    assert bpf.headroom_devices(bpf.CELLS) == SCHEMATIC_NAMES
    assert bpf.headroom_op(SCHEMATIC_NAMES)["vdsat3_2"] == "@n.xdut.xm3_2.nsg13_lv_nmos[vdss]"


def test_extracted_devices_are_found_by_their_nets():
    # X6 is M1_1 with drain and source swapped, X12 and X13 are the two fingers of M3_2
    assert bpf.headroom_devices((EXTRACTED,)) == EXTRACTED_NAMES


def test_the_cells_files_come_before_the_cell_text():
    """ngspice keeps the first definition of bpf, and the deck reads the cells files first."""
    text = (ROOT / "cells" / "bpf.spice").read_text()
    assert bpf.headroom_devices((EXTRACTED,), text) == EXTRACTED_NAMES
    assert bpf.headroom_devices((bpf.CELLS[0],), text) == SCHEMATIC_NAMES


def test_signoff_bench_reads_the_devices_of_its_netlist(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", EXTRACTED), ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    bench = bpf.FilterBench.from_signoff()
    assert bench.ac.op["vdsat1_1"] == "@n.xdut.x6.nsg13_lv_nmos[vdss]"
    assert bench.ac.op["vdsat3_2"] == "@n.xdut.x12.nsg13_lv_nmos[vdss]"


# netlists that must be refused

@pytest.mark.parametrize("change, message", [
    (lambda text: "this is not a netlist\n", "no subcircuit bpf in"),
    (lambda text: text.replace(".ends bpf", ""), "the subcircuit bpf in .* has no .ends"),
    (lambda text: text.replace("X7 x1 VD p1 VSS", "X7 x1 VD p1"), "has 3 terminals, not 4"),
    (lambda text: text.replace("w=6.76u l=0.13u pre_layout=0 rfmode=1", "w=wide l=0.13u"), "no readable w and l"),
    (lambda text: "+ VD VDD VSS\n" + text, "begins with a continuation line"),
])
def test_garbled_netlist_is_refused(tmp_path, change, message):
    with pytest.raises(NamlayError, match=message):
        bpf.headroom_devices((edited(tmp_path, change),))


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(NamlayError, match="cannot read the netlist .*none.spice"):
        bpf.headroom_devices((tmp_path / "none.spice",))


def test_netlist_without_m3_2_is_refused(tmp_path):
    path = edited(tmp_path, lambda text: "\n".join(line for line in text.splitlines()
                                                   if not line.startswith(("X12 ", "X13 ", "+ w=3.98u"))))
    with pytest.raises(NamlayError, match=rf"no M3_2 in subcircuit bpf of {re.escape(str(path))} \(no sg13_lv_nmos "
                                          r"between X2 and P2 with its gate on VD\)"):
        bpf.headroom_devices((path,))
    with pytest.raises(NamlayError, match="no M3_2"):
        bpf.FilterBench(corner=ngspice.corner("tt"), cells=(path,))


def test_two_sizes_for_one_device_are_refused(tmp_path):
    path = edited(tmp_path, lambda text: text.replace(
        ".ends bpf", "X30 p1 xg1 VSS VSS sg13_lv_nmos w=3.38u l=0.13u rfmode=1\n.ends bpf"))
    with pytest.raises(NamlayError, match=r"M1_1 in subcircuit bpf of .* is not one device split in fingers: "
                                          r"x6 \(w=6.76u l=0.13u\) beside x30 \(w=3.38u l=0.13u\)"):
        bpf.headroom_devices((path,))


# the same filter under other device names

def test_renamed_case_follows_the_cell():
    def devices(path):
        words = [line.lower().split()[1:] for line in bpf.filter_subcircuit((path,))[1]]
        return sorted((sorted(word for word in line if "=" not in word), [word for word in line if "=" in word])
                      for line in words)

    assert devices(RENAMED) == devices(ROOT / "cells" / "bpf.spice")


def test_renamed_filter_gives_the_same_headroom():
    """One operating point of the schematic and of its copy with renumbered devices and M3 reversed."""
    point = (0.70, 14.6e-6, 13e-6)
    cells = {"schematic": bpf.CELLS, "renamed": (bpf.CELLS[0], RENAMED)}
    benches = {name: bpf.FilterBench(corner=ngspice.corner("tt"), cells=found) for name, found in cells.items()}
    assert benches["renamed"].ac.op["vdsat3_1"] == "@n.xdut.x30.nsg13_lv_nmos[vdss]"

    with ThreadPoolExecutor(2) as pool:
        found = dict(zip(benches, pool.map(lambda bench: bench.evaluate([point])[0], benches.values())))
    schematic, renamed = found["schematic"], found["renamed"]
    print(f"headroom of M1 and M3: schematic {schematic.headroom[0] * 1e3:.2f} and {schematic.headroom[1] * 1e3:.2f} mV, "
          f"renamed {renamed.headroom[0] * 1e3:.2f} and {renamed.headroom[1] * 1e3:.2f} mV")
    assert not schematic.problem and not renamed.problem
    assert renamed.headroom == pytest.approx(schematic.headroom, abs=1e-4)
