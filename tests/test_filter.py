import dataclasses

import pytest

from namlay.errors import NamlayError
from namlay.size import filter as bpf
from namlay.size import study


# committed schematic and its generator

def test_committed_schematic_is_the_generated_one():
    assert bpf.CELL.read_text() == bpf.cell_text(bpf.load())


def test_committed_inductor_is_the_generated_one():
    assert bpf.AI_CELL.read_text() == bpf.ai_text(bpf.load())


def test_committed_zin_reference_is_the_generated_one():
    assert bpf.REFERENCE.read_text() == bpf.reference_text(bpf.load())


def test_inductor_cell_holds_the_devices_of_inductor_1():
    def devices(text, suffix):
        found = {}
        for line in text.splitlines():
            if line.startswith("X"):
                name, *rest = line.split()
                found[name.removesuffix(suffix)] = [word for word in rest if "=" in word]
        return found

    cell = devices(bpf.ai_netlist(bpf.load()), "")
    inductor = devices(bpf.netlist(bpf.load()), "_1")
    assert set(cell) == {"XM1", "XM3", "XM4", "XRG", "XMP", "XRP", "XCP"}
    assert {name: inductor[name] for name in cell} == cell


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


@pytest.mark.parametrize("changes, phrase", [
    (dict(q_units=3, c_q_side=0.0), "no cmim to drive its gate"),
    (dict(c_tap_side=-1.0), "must not be negative"),
])
def test_feed_or_taps_without_their_parts_fail(changes, phrase):
    with pytest.raises(NamlayError, match=phrase):
        bpf.netlist(dataclasses.replace(bpf.load(), **changes))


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


# the admittance model's copy of the filter

def test_admittance_model_refuses_the_gate_resistor():
    from namlay.size import admittance
    with pytest.raises(NamlayError, match="no gate resistor"):
        admittance.lead_candidate(bpf.load(), admittance.Bias(0.7, 40e-6))


def test_admittance_lead_has_the_devices_of_the_filter_netlist():
    from namlay.size import admittance
    from namlay.size.circuit import Mim, Rppd
    from namlay.size.devices import Device

    sizing = bpf.load(admittance.ATTEMPT_1)
    entry = admittance.lead_candidate(sizing, admittance.Bias(0.79, 25e-6))
    modelled = {}
    for part in list(entry.core) + list(entry.parts):
        if isinstance(part, Device):
            modelled[part.name] = (part.w, part.l, part.ng)
        elif isinstance(part, Rppd):
            modelled[part.name] = (part.w, part.l)
        elif isinstance(part, Mim) and part.name == "cf":
            modelled[part.name] = (part.side, part.side)

    netlist = {}
    for line in bpf.netlist(sizing).splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=") for word in words if "=" in word)
            if "w" not in values:
                continue
            size = tuple(float(values[key].rstrip("u")) for key in ("w", "l"))
            netlist[words[0]] = size + ((int(values["ng"]),) if "ng" in values else ())

    pairs = {"m1": "XM1_1", "m3": "XM3_1", "m4": "XM4_1", "mr": "XMR_1", "mp": "XMP_1", "mi": "XMI", "mb": "XMB",
             "mpb": "XMPB", "mo": "XMO", "rr": "XRR_1", "rf": "XRF_1", "rp": "XRP_1", "rpb": "XRPB", "rin": "XRIN",
             "ro": "XRO", "cf": "XCF_1"}
    for model_name, netlist_name in pairs.items():
        assert modelled[model_name] == pytest.approx(netlist[netlist_name]), model_name


# split control: IB1 places the centre, IB2 is the loss knob

def gates(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(("XMP_", "XMQ_", "XMPB", "XRQG_")):
            words = line.split()
            found[words[0]] = (words[1:4], next((word for word in words if word.startswith("ng=")), ""))
    return found


def test_split_control_feeds_x_from_ib1_and_p_from_ib2():
    sizing = bpf.load()
    assert sizing.split
    found = gates(bpf.netlist(sizing))
    assert found["XMP_1"] == (["X1", "G1", "S1"], f"ng={sizing.ratio}")
    assert found["XMP_2"] == (["X2", "G1", "S2"], f"ng={sizing.ratio_2}")
    assert found["XMPB"][0][1] == "G1"
    assert found["XMQ_1"][1] == f"ng={sizing.q_units}"
    assert found["XMQ_2"][1] == f"ng={sizing.q_units_2}"
    assert {found[name][0][0] for name in ("XRQG_1", "XRQG_2")} == {"G2"}


def test_paired_control_keeps_one_mirror_for_each_inductor():
    paired = bpf.load(bpf.ROOT / "specs" / "probes" / "knob_paired.toml")
    found = gates(bpf.netlist(paired))
    assert found["XMP_1"][0][1] == "G1" and found["XMP_2"][0][1] == "G2"
    assert found["XMP_2"][1] == f"ng={paired.ratio}"


@pytest.mark.parametrize("changes, phrase", [
    (dict(control="both"), "control must be 'paired' or 'split'"),
    (dict(control="split", q_units=0), "needs the feed into P"),
    (dict(ratio_2=-1), "must not be negative"),
    (dict(q_units_2=-2), "must not be negative"),
    (dict(control="paired", ib_ratio=0.58), "size the outputs of a split control"),
    (dict(control="paired", ratio_2=0, ib_ratio=0.58), "size the outputs of a split control"),
    (dict(control="paired", q_units_2=0, ib_ratio=0.58), "size the outputs of a split control"),
])
def test_bad_control_fails(changes, phrase):
    with pytest.raises(NamlayError, match=phrase):
        bpf.netlist(dataclasses.replace(bpf.load(), **changes))


def test_grid_sweep_refuses_a_split_sizing():
    with pytest.raises(NamlayError, match="loss knob"):
        study.sweep(bpf.load(), "tt", [(0.7, 20e-6, 10e-6)])
