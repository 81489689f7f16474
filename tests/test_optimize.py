import csv
import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
import yaml

from namlay.errors import NamlayError
from namlay.size import filter as bpf
from namlay.size import optimize
from namlay.size.optimize import CornerFigures

ROOT = Path(__file__).resolve().parents[1]
LOCKED = ROOT / "signoff" / "bpf.limits.toml"


@pytest.fixture(scope="module")
def spec():
    return optimize.load_spec()


def _copy(tmp_path, change):
    data = yaml.safe_load(optimize.SPEC.read_text())
    change(data)
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


# the spec file

@pytest.mark.parametrize("path", [optimize.SPEC, ROOT / "specs" / "probes" / "wur_2g45_wide.yaml"])
def test_every_limit_of_the_spec_is_the_locked_one(path):
    spec = optimize.load_spec(path)
    locked = {entry["name"]: entry for entry in tomllib.loads(LOCKED.read_text())["spec"]}
    assert set(spec.rows) == {"f0_band", "gain", "supply_current", "nf", "kick"}
    for name, row in spec.rows.items():
        assert row.figure == locked[name]["figure"]
        assert row.low == locked[name].get("min")
        assert row.high == locked[name].get("max")
    # the margins of design review R18 and R19
    assert spec.rows["gain"].design == (12.0, None)
    assert spec.rows["supply_current"].design == (None, 475.0)


@pytest.mark.parametrize("change, phrase", [
    (lambda data: data["rows"]["gain"].update(min=9), "gain.min is 9.0"),
    (lambda data: data["rows"]["supply_current"].update(max=520), "supply_current.max is 520.0"),
    (lambda data: data["rows"]["f0_band"].pop("max"), "f0_band.max is None"),
    (lambda data: data["rows"]["gain"].update(margin=-1), "must not be negative"),
    (lambda data: data["rows"].pop("nf"), "rows lack nf"),
    (lambda data: data["rows"].update(area={"figure": "bpf.area_um2", "max": 1e4}), "unknown row area"),
    (lambda data: data.update(devices=["sg13_lv_nmos", "nokit"]), "device 'nokit' is not a model"),
    (lambda data: data.update(kit="nokit"), "kit 'nokit' is not the kit"),
    (lambda data: data.update(corners=["tt", "nocorner"]), "unknown corner 'nocorner'"),
    (lambda data: data["space"].update({"m9.w": [1, 2, 0.1]}), "names no device size"),
    (lambda data: data["space"].update(ratio=[4.5, 6]), "two integers"),
    (lambda data: data["space"].update({"m1.w": [2.0, 9.0]}), "needs a positive step"),
    (lambda data: data["space"].update({"m1.w": [9.0, 2.0, 0.01]}), "positive and rising"),
    (lambda data: data["headroom"].update(devices=["m1", "m7"]), "unknown devices m7"),
    (lambda data: data.pop("latch"), "lacks latch"),
    (lambda data: data["first_point"].pop("ib2_ua"), "first_point must hold"),
    (lambda data: data["first_point"].update(vd_v="high"), "first_point.vd_v must be a number"),
    (lambda data: data.update(extra=1), "unknown keys extra"),
    (lambda data: data.update(objective="gain"), "objective must be one of nf, supply_current"),
])
def test_a_bad_spec_is_refused(tmp_path, change, phrase):
    with pytest.raises(NamlayError, match=phrase):
        optimize.load_spec(_copy(tmp_path, change))


def test_a_missing_or_garbled_spec_is_refused(tmp_path):
    with pytest.raises(NamlayError, match="cannot read the sizing spec"):
        optimize.load_spec(tmp_path / "none.yaml")
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("rows: [gain: {min: 10\n")
    with pytest.raises(NamlayError, match="is not YAML"):
        optimize.load_spec(garbled)
    garbled.write_text("- a list\n")
    with pytest.raises(NamlayError, match="not a table of keys"):
        optimize.load_spec(garbled)


def test_the_command_refuses_a_spec_of_nokit(run_namlay, tmp_path):
    path = _copy(tmp_path, lambda data: data.update(devices=["nokit"]))
    done = run_namlay("size", "ai", "--spec", str(path), "--trials", "1")
    assert done.returncode == 1
    assert "device 'nokit' is not a model of ihp-sg13g2" in done.stderr


@pytest.mark.parametrize("arguments, phrase", [
    (["--trials", "0", "--corners", "ss_hot"], "at least 1"),
    (["--corners", "nocorner"], "unknown corner 'nocorner'"),
    (["--finalists", "-1"], "must not be negative"),
])
def test_the_command_refuses_bad_arguments(run_namlay, arguments, phrase):
    done = run_namlay("size", "ai", "--no-first", *arguments)
    assert done.returncode == 1
    assert phrase in done.stderr


# trial values

def test_values_land_on_the_steps_and_inside_the_space(spec):
    start = bpf.load()
    values = optimize.within(dict(optimize.values_of(start, spec.space), **{"m4.w": 0.1549, "m1.w": 20.0,
                                                                            "ratio": 5.6}), spec.space)
    assert values["m4.w"] == 0.15 and values["m1.w"] == 9.0 and values["ratio"] == 6
    sized = optimize.apply(start, values)
    assert sized.m4.w == 0.15 and sized.m1.w == 9.0 and sized.ratio == 6 and sized.m1.l == start.m1.l


# constraints just inside and just past each limit

def _figures(corner="ss_hot", **changes):
    figures = CornerFigures(corner, f0_ghz=2.44, gain_db=13.0, idd_ua=450.0, nf_db=14.0, delay_ns=1.0,
                            headroom_mv={name: 80.0 for name in optimize.DEVICES}, latch_ratio=0.2)
    for name, value in changes.items():
        setattr(figures, name, value)
    return figures


@pytest.mark.parametrize("name, inside, outside", [
    ("gain", {"gain_db": 12.01}, {"gain_db": 11.99}),
    ("supply_current", {"idd_ua": 474.9}, {"idd_ua": 475.1}),
    ("f0_band", {"f0_ghz": 2.4001}, {"f0_ghz": 2.3999}),
    ("f0_band", {"f0_ghz": 2.4799}, {"f0_ghz": 2.4801}),
    ("nf", {"nf_db": 14.99}, {"nf_db": 15.01}),
    ("delay", {"delay_ns": 1e-3}, {"delay_ns": -1e-3}),
    ("headroom_mq", {"headroom_mv": dict.fromkeys(optimize.DEVICES, 80.0) | {"mq": 50.1}},
     {"headroom_mv": dict.fromkeys(optimize.DEVICES, 80.0) | {"mq": 49.9}}),
    ("latch", {"latch_ratio": 0.99}, {"latch_ratio": 1.01}),
])
def test_each_constraint_breaks_just_past_its_limit(spec, name, inside, outside):
    held = optimize.corner_constraints(spec, _figures(**inside))
    assert held[name] <= 0 and not optimize.broken(held)
    missed = optimize.corner_constraints(spec, _figures(**outside))
    assert missed[name] > 0 and optimize.broken(missed) == [name]


def test_a_missing_figure_breaks_its_constraint(spec):
    found = optimize.corner_constraints(spec, _figures(gain_db=float("nan"), headroom_mv={}))
    assert found["gain"] == optimize.UNMEASURED
    assert found["headroom_m1"] == optimize.UNMEASURED


def test_the_crossings_judge_headroom_and_the_latch_only(spec):
    found = optimize.corner_constraints(spec, _figures("ff_hot", gain_db=1.0), rows=False)
    assert set(found) == {f"headroom_{name}" for name in optimize.DEVICES} | {"latch"}


def test_a_corner_that_did_not_run_counts_as_broken(spec):
    values = optimize.constraints(spec, {"ss_hot": _figures()})
    assert list(values) == optimize.constraint_names(spec)
    assert values["ss_hot:gain"] < 0
    assert values["tt:gain"] == 1.0 and values["ff_hot:latch"] == 1.0


# the worst corner, from unequal values in both orders

@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_the_objective_is_the_greatest_nf(spec, order):
    values = {"tt": 13.5, "ss_hot": 14.7, "ff_cold": 12.9}
    found = {corner: _figures(corner, nf_db=values[corner]) for corner in order}
    assert optimize.objective(spec, found) == 14.7
    assert optimize.worst(found, "nf_db") == ("ss_hot", 14.7)
    assert optimize.worst(found, "nf_db", greatest=False) == ("ff_cold", 12.9)


def test_the_objective_of_a_trial_that_stopped_early_is_high(spec):
    assert optimize.objective(spec, {"ss_hot": _figures(nf_db=12.0)}) == optimize.UNMEASURED_NF_DB
    found = {corner: _figures(corner) for corner in spec.corners}
    found["tt"].nf_db = float("nan")
    assert optimize.objective(spec, found) == optimize.UNMEASURED_NF_DB


@pytest.mark.parametrize("currents, expected", [((2e-6, 1e-6), 0.4), ((1e-6, 2e-6), 0.8)])
def test_the_latch_bound_takes_the_worse_inductor(currents, expected):
    # surplus of 10 uA at X1 and 5 uA at X2, half of each allowed
    assert optimize.latch_bound(*currents, (10e-6, 5e-6), 0.5) == pytest.approx(expected)


def test_the_latch_bound_refuses_garbled_readings():
    with pytest.raises(NamlayError, match="needs numbers"):
        optimize.latch_bound(float("nan"), 1e-6, (10e-6, 5e-6), 0.5)
    assert optimize.latch_bound(1e-6, 1e-6, (0.0, 5e-6), 0.5) == math.inf


def test_ranking_puts_holding_trials_first_by_objective():
    def trial(number, objective, violation):
        found = optimize.Trial(number, {}, None, objective=objective)
        found.constraints = {"a": violation}
        return found

    trials = [trial(0, 13.0, 0.5), trial(1, 14.0, -1.0), trial(2, 12.0, 0.2), trial(3, 13.5, -1.0)]
    assert [item.number for item in optimize.ranked(trials)] == [3, 1, 2, 0]
    assert [item.number for item in optimize.ranked(trials[::-1])] == [3, 1, 2, 0]


def test_a_finalist_is_refused_where_cc_open_passes_8_db(spec):
    base = optimize.Trial(0, {}, None)
    held = optimize.Finalist(base, kick={"tt": 0.001}, open_gain_db={"tt": 7.99, "ss_hot": 6.0})
    assert held.refused(spec) == ""
    missed = optimize.Finalist(base, kick={"tt": 0.001}, open_gain_db={"tt": 6.0, "ss_hot": 8.01})
    assert "cc_open leaves 8.0 dB at ss_hot" in missed.refused(spec)
    assert "ring ratio" in optimize.Finalist(base, kick={"tt": 0.11}).refused(spec)
    assert optimize.choose(spec, [missed, held]) is held


# the model's figures against hand calculations

def test_the_odd_mode_and_node_q_match_a_hand_calculation():
    # 20 fF at X, 30 fF at P and 20 fF of odd-mode coupling, 1 mS and 0.5 mS: omega0^2 = 5e-7 / 1e-27
    values = {optimize.C_X: 20e-15, optimize.C_P: 30e-15, optimize.C_ODD: 20e-15, optimize.G_M1: 1e-3,
              optimize.G_M3: 0.5e-3, optimize.G_M4: 0.05e-3}
    omega = float(optimize.odd_mode_omega().subs(values))
    assert omega == pytest.approx(math.sqrt(5e-7 / 1e-27), rel=1e-9)
    q = float(optimize.node_q().subs({**values, optimize.OMEGA: omega}))
    assert q == pytest.approx(0.9 * 1e-3 / (omega * 20e-15), rel=1e-9)
    # the most Q at a held current where M1's gate capacitance equals the rest of C_X
    assert float(optimize.best_width().subs({optimize.C_REST: 12.0, optimize.C_G1: 4.0})) == pytest.approx(3.0)
    assert optimize.mim_side(optimize.mim_ff(1.9)) == pytest.approx(1.9)


def test_the_peak_q_of_a_parallel_rlc_is_its_hand_value():
    # 1 kOhm, 10 nH and 0.4 pF: f0 = 2.516 GHz and Q = R sqrt(C / L) = 6.32
    resistance, inductance, capacitance = 1e3, 10e-9, 0.4e-12
    freq = np.linspace(1.5e9, 3.5e9, 4001)
    omega = 2 * np.pi * freq
    z = 1 / (1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance)
    peak_hz, q = optimize.first_peak(SimpleNamespace(freq=freq, first=z))
    assert peak_hz == pytest.approx(1 / (2 * np.pi * math.sqrt(inductance * capacitance)), rel=1e-3)
    assert q == pytest.approx(resistance * math.sqrt(capacitance / inductance), rel=0.01)


def test_a_peak_without_two_edges_is_refused():
    freq = np.linspace(1e9, 3e9, 101)
    with pytest.raises(NamlayError, match="-3 dB edge lies outside the sweep"):
        optimize.first_peak(SimpleNamespace(freq=freq, first=freq / 1e9))
    with pytest.raises(NamlayError, match="no peak above the floor"):
        optimize.first_peak(SimpleNamespace(freq=freq, first=np.zeros(freq.size)))


# a short run of the search itself

def test_two_trials_on_one_corner(spec, tmp_path):
    short = spec.but(corners=("ss_hot",), crossings=(), headroom_corners=("ss_hot",))
    lines = []
    trials = optimize.search(short, 2, 7, workers=2, folder=tmp_path / "runs", log=lines.append)
    assert [trial.source for trial in trials] == ["model", "start"]
    for trial in trials:
        assert set(trial.found) == {"ss_hot"} and not trial.problem
        assert list(trial.constraints) == optimize.constraint_names(short)
        assert 2.40 <= trial.found["ss_hot"].f0_ghz <= 2.48
    assert any(line.startswith("model at the start sizing") for line in lines)
    assert sum(line.startswith("trial ") for line in lines) == 2
    path = optimize.write_table(short, trials, tmp_path / "trials.csv")
    rows = list(csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#")))
    assert [row["trial"] for row in rows] == ["0", "1"]
    assert rows[1]["source"] == "start" and rows[1]["broken"]


@pytest.mark.parametrize("gain, f0, refused", [
    (10.01, 2.44, ""), (9.99, 2.44, "gives 10.0 dB"), (12.0, 2.3999, "centres at 2.400 GHz"),
    (12.0, 2.4801, "centres at 2.480 GHz"), (float("nan"), 2.44, "gives nan dB"),
])
def test_a_mismatch_sample_past_a_row_is_a_miss_of_the_finalist(spec, gain, f0, refused):
    sample = SimpleNamespace(row=lambda: {"seed": 3, "gain_db": gain, "f0_ghz": f0})
    finalist = optimize.Finalist(optimize.Trial(0, {}, None), samples=[sample])
    found = finalist.misses(spec)
    assert (refused in found) if refused else found == ""
    assert finalist.refused(spec) == ""


def test_opening_the_coupling_matches_the_cc_open_patch_on_the_committed_cell():
    from namlay.size import knob
    text = (ROOT / "cells" / "bpf.spice").read_text()
    assert optimize.open_coupling(text) == knob.opened(text)
    with pytest.raises(NamlayError, match="no single coupling array"):
        optimize.open_coupling(optimize.open_coupling(text))
    with pytest.raises(NamlayError, match="no single coupling array"):
        optimize.open_coupling(text + "XCC T1 T2 ccap50f\n")


def test_trials_written_as_json_read_back_the_same(spec, tmp_path):
    trial = optimize.Trial(3, {"m1.w": 6.0}, None, objective=14.2, source="tpe")
    trial.found = {"ss_hot": _figures(gain_db=12.5)}
    trial.constraints = optimize.constraints(spec, trial.found)
    path = optimize.write_json(spec, [trial], tmp_path / "trials.json")
    [back] = optimize.load_trials(spec, path)
    assert (back.number, back.values, back.objective, back.source) == (3, {"m1.w": 6.0}, 14.2, "tpe")
    assert back.found["ss_hot"].gain_db == 12.5 and back.found["ss_hot"].headroom_mv["mq"] == 80.0
    assert back.constraints == trial.constraints and back.sizing.m1.w == 6.0


def test_a_missing_or_garbled_trials_file_is_refused(spec, tmp_path):
    with pytest.raises(NamlayError, match="cannot read the trials"):
        optimize.load_trials(spec, tmp_path / "none.json")
    garbled = tmp_path / "trials.json"
    garbled.write_text('{"trials": [{"trial": 1}]}')
    with pytest.raises(NamlayError, match="cannot read the trials"):
        optimize.load_trials(spec, garbled)
    garbled.write_text('{"trials": []}')
    with pytest.raises(NamlayError, match="holds no trials"):
        optimize.load_trials(spec, garbled)
