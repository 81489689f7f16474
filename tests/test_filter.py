import dataclasses

import pytest

from namlay.errors import NamlayError
from namlay.size import filter as bpf
from namlay.size import study


# committed schematic and its generator

def test_committed_schematic_is_the_generated_one():
    assert bpf.CELL.read_text() == bpf.cell_text(bpf.load())


def test_schematic_holds_kit_devices_and_own_cells_only():
    text = bpf.netlist(bpf.load())
    models = {line.split()[-1] if "=" not in line.split()[-1] else
              next(word for word in line.split() if word.startswith(("sg13_", "rppd", "cap_cmim", "ccap50f")))
              for line in text.splitlines() if line.startswith("X")}
    assert models <= {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "ccap50f"}, models
    assert " m=" not in text


@pytest.mark.parametrize("text, phrase", [
    ("ratio = 4\n[m1]\nw = 2.0\n", "incomplete or garbled"),
    ("ratio = = 4\n", "cannot read the filter sizing"),
    ("", "incomplete or garbled"),
])
def test_garbled_sizing_fails(tmp_path, text, phrase):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(NamlayError, match=phrase):
        bpf.load(path)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(NamlayError, match="cannot read the filter sizing"):
        bpf.load(tmp_path / "none.toml")


@pytest.mark.parametrize("ohms", [0.0, -1000.0])
def test_resistor_that_is_not_positive_fails(ohms):
    with pytest.raises(NamlayError, match="must be positive"):
        bpf.netlist(dataclasses.replace(bpf.load(), r_out=ohms))


def test_unknown_corner_fails_cleanly(run_namlay):
    done = run_namlay("sim", "bpf", "--corners", "nocorner")
    assert done.returncode == 1
    assert "unknown corner 'nocorner'" in done.stderr


# the study's calibration on the committed sizing

@pytest.fixture(scope="module")
def typical():
    return study.run_corner(bpf.load(), "tt")


def test_typical_corner_calibrates_in_band(typical):
    row = typical.row()
    assert not row["problem"], row["problem"]
    assert study.BAND_HZ[0] / 1e9 <= row["f0_ghz"] <= study.BAND_HZ[1] / 1e9
    assert min(row["headroom_m1_mv"], row["headroom_m3_mv"]) >= study.HEADROOM_V * 1e3
    print(study.table([typical]))


def test_typical_corner_settles_after_the_kick(typical):
    assert 0 <= typical.ring < 1, typical.ring
