import math
from types import SimpleNamespace

import pytest

from namlay.errors import NamlayError
from namlay.size import filter as bpf
from namlay.size import knob


# the command line refuses bad input before any run

@pytest.mark.parametrize("arguments, phrase", [
    (["--candidate", "a", "--ib2-ua", "8,x"], "not a list of numbers"),
    (["--candidate", "a", "--ib2-ua", "8,-4"], "must be positive"),
    (["--candidate", "a"], "needs the list of IB2 values"),
    (["--candidate", "c"], "runs on the paired control"),
    (["--candidate", "a", "--ib2-ua", "8", "--sizing", "specs/probes/knob_paired.toml"], "control is 'split'"),
    (["--candidate", "a", "--ib2-ua", "8", "--corners", "nocorner"], "unknown corner 'nocorner'"),
    (["--candidate", "c", "--sizing", "specs/probes/none.toml"], "cannot read the filter sizing"),
])
def test_knob_study_refuses_bad_input(run_namlay, arguments, phrase):
    done = run_namlay("sim", "knob", *arguments)
    assert done.returncode == 1
    assert phrase in done.stderr


@pytest.mark.parametrize("arguments, phrase", [
    (["--samples", "0"], "at least 1"),
    (["--corner", "nocorner"], "unknown corner 'nocorner'"),
])
def test_mismatch_refuses_bad_input(run_namlay, arguments, phrase):
    done = run_namlay("sim", "mismatch", *arguments)
    assert done.returncode == 1
    assert phrase in done.stderr


# the opened coupling capacitor

def test_opened_netlist_has_no_coupling_array():
    text = bpf.CELL.read_text()
    opened = knob.opened(text)
    assert "XCC " in text and "XCC " not in opened


def test_opened_refuses_a_netlist_the_patch_does_not_fit():
    with pytest.raises(NamlayError, match="does not apply"):
        knob.opened("* no filter here\n")


# tables

def sample(seed, gain, problem=""):
    band = SimpleNamespace(dead=False, f0_hz=2.44e9, gain_db=gain)
    point = SimpleNamespace(passband=band, first_peak_hz=2.40e9, second_peak_hz=2.43e9, op={"idd": 4.5e-4})
    outcome = SimpleNamespace(vd=0.76, ib=30e-6, problem=problem)
    return knob.Sample(seed, SimpleNamespace(outcome=outcome, point=point, ib2=14e-6))


@pytest.mark.parametrize("gains", [(10.07, 11.78), (11.78, 10.07)])
def test_sample_table_gives_the_gain_spread_in_either_order(gains):
    text = knob.sample_table([sample(1, gains[0]), sample(2, gains[1], "a miss")])
    assert "gain 10.07 to 11.78 dB over 2 samples" in text
    assert "seed 2: a miss" in text
    assert "2.40" in text and "2.43" in text


def test_sample_without_a_passband_shows_a_dash():
    broken = sample(3, 11.0)
    broken.calibrated.point.passband = None
    row = broken.row()
    assert math.isnan(row["gain_db"]) and math.isnan(row["f0_ghz"])
    assert "gain" not in knob.sample_table([broken]).splitlines()[-1]


def test_mismatch_header_is_seeded(tmp_path):
    from namlay.sim import ngspice
    path = knob.mismatch_header(ngspice.corner("tt"), 7, tmp_path)
    text = path.read_text()
    assert ".option seed=7" in text and "mos_tt_mismatch" in text
