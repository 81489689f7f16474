import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from namlay.bench import calibrate
from namlay.bench.ac import AcBench
from namlay.errors import NamlayError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CENTRE = 2.44e9


def settings(**changes):
    values = dict(vd_range=(0.6, 1.1), ib_range=(8e-6, 52e-6), target_db=6.0)
    values.update(changes)
    return calibrate.Settings(**values)


@dataclass
class Reading:
    first_peak_db: float = 0.0
    f0_hz: float | None = None
    first_stable: bool = True
    stable: bool = True


def table(function):
    """An evaluate() that reads each point from a function of (vd, ib)."""
    return lambda points: [function(vd, ib) for vd, ib in points]


# V_D on the first resonator, with made-up readings

def test_vd_stops_at_the_first_step_that_reaches_the_target():
    # the peak rises to 8 dB at 0.8 V and falls again; the rising side is taken
    rule = calibrate.Calibration(table(lambda vd, ib: Reading(first_peak_db=8 - 100 * (vd - 0.8) ** 2)),
                                 settings(vd_halvings=8))
    vd, problem = rule.tune_vd(30e-6)
    assert problem == ""
    assert vd == pytest.approx(0.8 - math.sqrt(0.02), abs=0.5 / 2 ** 8 * 0.05 + 1e-9)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_vd_out_of_reach_takes_the_highest_stable_peak(order):
    # two unequal bumps in either order; the taller one is kept, on whichever side it lies
    def peak(vd, ib):
        low, high = (4.0, 5.0) if order == "rising" else (5.0, 4.0)
        return Reading(first_peak_db=low if abs(vd - 0.7) < 1e-9 else high if abs(vd - 1.0) < 1e-9 else 0.0)

    vd, problem = calibrate.Calibration(table(peak), settings()).tune_vd(30e-6)
    assert vd == pytest.approx(1.0 if order == "rising" else 0.7)
    assert "never reaches the target (highest peak 5.00 dB)" in problem


def test_vd_unstable_at_its_lower_bound_stays_there():
    rule = calibrate.Calibration(table(lambda vd, ib: Reading(first_peak_db=10, first_stable=False)), settings())
    assert rule.tune_vd(30e-6) == (0.6, "is unstable at its lower bound")


@pytest.mark.parametrize("target, reached", [(5.99, True), (6.01, False)])
def test_vd_target_just_below_and_above_the_last_stable_peak(target, reached):
    # stable up to 0.75 V with 6 dB there, unstable from 0.8 V on
    def peak(vd, ib):
        return Reading(first_peak_db=6.0 if vd <= 0.75 + 1e-9 else 12.0, first_stable=vd <= 0.75 + 1e-9)

    vd, problem = calibrate.Calibration(table(peak), settings(target_db=target)).tune_vd(30e-6)
    if reached:
        assert (vd, problem) == (pytest.approx(0.6), "")
    else:
        assert vd == pytest.approx(0.75)
        assert "next step is unstable" in problem


# the control current on the centre, with made-up readings

def test_ib_bisects_the_bracket_to_the_centre():
    # centre rises 10 MHz a uA through 2.44 GHz at 30 uA
    rule = calibrate.Calibration(table(lambda vd, ib: Reading(f0_hz=CENTRE + (ib - 30e-6) * 1e13)),
                                 settings(ib_halvings=6))
    ib, problem = rule.tune_ib(0.7)
    assert problem == ""
    assert ib == pytest.approx(30e-6, abs=4e-6 / 2 ** 6)


@pytest.mark.parametrize("slope", [1e13, -1e13])
def test_ib_takes_the_lowest_current_bracket_for_either_slope(slope):
    # the centre crosses 2.44 GHz at 20 and at 40 uA; the lower current wins
    def centre(vd, ib):
        return Reading(f0_hz=CENTRE + slope * (ib - 20e-6) * (40e-6 - ib) / 10e-6)

    ib, problem = calibrate.Calibration(table(centre), settings(ib_halvings=6)).tune_ib(0.7)
    assert problem == ""
    assert ib == pytest.approx(20e-6, abs=4e-6 / 2 ** 6)


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_ib_without_a_bracket_keeps_the_nearest_centre(order):
    # every centre lies above 2.44 GHz; the one nearest it is kept, wherever it lies in the range
    def centre(vd, ib):
        near = ib < 9e-6 if order == "low first" else ib > 51e-6
        return Reading(f0_hz=CENTRE + (5e6 if near else 50e6))

    ib, problem = calibrate.Calibration(table(centre), settings()).tune_ib(0.7)
    assert ib == pytest.approx(8e-6 if order == "low first" else 52e-6)
    assert "no step brackets 2.44 GHz (nearest centre 2.445 GHz)" in problem


def test_ib_skips_unstable_steps():
    def centre(vd, ib):
        return Reading(f0_hz=CENTRE + (ib - 30e-6) * 1e13, stable=ib > 35e-6)

    ib, problem = calibrate.Calibration(table(centre), settings()).tune_ib(0.7)
    assert ib > 35e-6
    assert "no step brackets" in problem


def test_no_usable_step_of_the_current():
    rule = calibrate.Calibration(table(lambda vd, ib: Reading(f0_hz=None)), settings())
    assert rule.tune_ib(0.7) == (None, "no step of the control current gives a stable centre")


def test_run_count_where_both_searches_halve():
    count = settings()
    rule = calibrate.Calibration(table(lambda vd, ib: Reading(first_peak_db=40 * (vd - 0.6) + 0.5,
                                                              f0_hz=CENTRE + (ib - 30e-6) * 1e13)),
                                 count)
    outcome = rule.run()
    per_round = 1 + count.vd_halvings + 1 + count.ib_halvings
    assert outcome.runs == count.rounds * per_round + 1
    assert outcome.problem == ""


def test_a_short_evaluate_fails():
    rule = calibrate.Calibration(lambda points: [Reading()], settings())
    with pytest.raises(NamlayError, match="11 points were run but 1 came back"):
        rule.tune_vd(30e-6)


# settings

def test_committed_settings_load():
    loaded = calibrate.load()
    assert loaded.vd_range == (0.6, 1.1)
    assert loaded.ib_range == pytest.approx((8e-6, 52e-6))


@pytest.mark.parametrize("text, message", [
    ("vd_range = [0.6, 1.1]\ntarget_db = 9\n", "lacks 'ib_range_ua'"),
    ("vd_range = [0.6, 1.1]\nib_range_ua = [8, 52]\n", "incomplete or garbled"),
    ("vd_range = [0.6, 1.1]\nib_range_ua = [8, 'x']\ntarget_db = 9\n", "garbled range"),
    ("vd_range = [1.1, 0.6]\nib_range_ua = [8, 52]\ntarget_db = 9\n", "rising pair"),
    ("vd_range = [0.6, 1.1]\nib_range_ua = [8, 52]\ntarget_db = 9\nsteps = 3\n", "unknown keys: steps"),
    ("vd_range = [0.6, 1.1]\nib_range_ua = [8, 52]\ntarget_db = 9\nvd_steps = 1\n", "at least 2"),
    ("vd_range = [0.6, 1.1\n", "cannot read"),
])
def test_settings_refuse_bad_files(tmp_path, text, message):
    path = tmp_path / "calibration.toml"
    path.write_text(text)
    with pytest.raises(NamlayError, match=message):
        calibrate.load(path)


# ngspice cases

def resonator(slope_s_per_v):
    """The node conductance is 0.6 mS (R1 and RIN) less slope x (V_D - 0.6)."""
    def knobs(vd, ib):
        return [f"alter @gneg[gain] = {-slope_s_per_v * (vd - 0.6):.9g}"]

    netlist = (CASES / "negative_conductance.spi").read_text()
    return AcBench("resonator", netlist, knobs, first="v(n)/v(in)", s21="2*v(n)", sweep=(2.0e9, 2.9e9, 901))


@pytest.mark.parametrize("slope", [1.9e-3, 2.5e-3])
def test_vd_keeps_the_stable_root(slope):
    """R4: the same peak is seen with the node conductance at +G and -G. With 1.9 mS/V the step
    after the last one below the target is stable, with 2.5 mS/V it is already unstable."""
    bench = resonator(slope)
    target = 6.0
    rule = calibrate.Calibration(bench.evaluate, settings(target_db=target))
    vd, problem = rule.tune_vd(30e-6)
    assert problem == ""

    conductance = 0.6e-3 - slope * (vd - 0.6)
    assert conductance > 0
    # 0.1 mS through RIN over the node conductance gives the peak; one last halving of V_D
    # (50 mV / 32) moves it by up to 0.9 dB at 2.5 mS/V
    assert target <= 20 * math.log10(0.1e-3 / conductance) < target + 1.0

    stable, mirror = bench.evaluate([(vd, 30e-6), (0.6 + (0.6e-3 + conductance) / slope, 30e-6)])
    assert stable.first_stable
    assert mirror.first_peak_db == pytest.approx(stable.first_peak_db, abs=0.05)
    assert not mirror.first_stable


def two_hump():
    """Tank 1 is lossy and detuned by 3 % over the knob's range, so the taller hump changes side."""
    base = 2.128e-12 - 0.13e-12

    def knobs(vd, ib):
        share = (ib - 30e-6) / 22e-6
        scale = 1 - 0.1 * share
        return [f"alter c1 = {base * scale * (1 + 0.03 * share):.9g}", f"alter c2 = {base * scale:.9g}"]

    netlist = (CASES / "two_hump.spi").read_text()
    return AcBench("two hump", netlist, knobs, first="v(n1)/v(src)", s21="2*v(n2)", sweep=(1.5e9, 3.5e9, 2001))


def plain_bisection(bench, low, high, halvings):
    """The alternating search of the first plan: bisect the control current on the largest peak."""
    for _ in range(halvings):
        middle = (low + high) / 2
        peak = bench.evaluate([(0.7, middle)])[0].passband.peak_hz
        low, high = (middle, high) if peak < CENTRE else (low, middle)
    return bench.evaluate([(0.7, (low + high) / 2)])[0]


def test_ib_on_a_split_passband_finds_the_centre():
    """R11: the largest peak jumps from one hump to the other as the knob moves, so a plain
    bisection ends far from 2.44 GHz, while the stepped bracket on the centre does not."""
    bench = two_hump()
    swept = bench.evaluate([(0.7, ib) for ib in np.linspace(8e-6, 52e-6, 12)])
    assert all(point.passband.split for point in swept)

    plain = plain_bisection(bench, 8e-6, 52e-6, 8)
    assert abs(plain.passband.peak_hz - CENTRE) > 50e6

    rule = calibrate.Calibration(bench.evaluate, settings(ib_halvings=6))
    ib, problem = rule.tune_ib(0.7)
    assert problem == ""
    found = bench.evaluate([(0.7, ib)])[0]
    assert found.f0_hz == pytest.approx(CENTRE, abs=5e6)
    assert found.passband.split
