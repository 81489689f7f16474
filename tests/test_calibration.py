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
    values = dict(vd_range=(0.55, 1.1), ib_range=(8e-6, 52e-6))
    values.update(changes)
    return calibrate.Settings(**values)


@dataclass
class Reading:
    first_peak_db: float = 0.0
    f0_hz: float | None = None
    first_stable: bool = True
    stable: bool = True
    headroom: tuple | None = (0.2, 0.2)


def table(function):
    """An evaluate() that reads each point from a function of (vd, ib)."""
    return lambda points: [function(vd, ib) for vd, ib in points]


def margins(m1, m3):
    """Readings whose margins are functions of V_D."""
    return table(lambda vd, ib: Reading(headroom=(m1(vd), m3(vd))))


# V_D from the headroom of M1 and M3, with made-up readings (grid of 25 mV from 0.55 V)

def test_vd_is_the_middle_of_the_window():
    # M1 gains what M3 loses as V_D rises; both keep 50 mV from 0.70 to 0.80 V
    rule = calibrate.Calibration(margins(lambda vd: vd - 0.649, lambda vd: 0.851 - vd), settings())
    vd, problem = rule.tune_vd(30e-6)
    assert (vd, problem) == (pytest.approx(0.75), "")
    assert rule.window == (pytest.approx(0.70), pytest.approx(0.80))


def test_vd_leaves_the_old_floor_where_m1_is_in_triode():
    # at 0.60 V M1 has -30 mV, as at ss_hot; the window starts at 0.70 V
    rule = calibrate.Calibration(margins(lambda vd: vd - 0.63, lambda vd: 0.951 - vd), settings())
    vd, problem = rule.tune_vd(30e-6)
    assert problem == ""
    assert vd == pytest.approx(0.80)
    assert rule.window == (pytest.approx(0.70), pytest.approx(0.90))


@pytest.mark.parametrize("device", ["m1", "m3"])
@pytest.mark.parametrize("edge_mv, low_edge", [(49.0, 0.725), (51.0, 0.70)])
def test_vd_edge_step_just_below_and_above_50_mv(device, edge_mv, low_edge):
    # the step at 0.70 V holds edge_mv on one device and 200 mV on the other
    def reading(vd, ib):
        edge = edge_mv / 1e3 if vd < 0.7125 else 0.2
        value = 0.0 if vd < 0.6875 else edge
        found = (value, 0.2) if device == "m1" else (0.2, value)
        return Reading(headroom=found if vd < 0.8875 else (0.0, 0.0))

    rule = calibrate.Calibration(table(reading), settings())
    rule.tune_vd(30e-6)
    assert rule.window == (pytest.approx(low_edge), pytest.approx(0.875))


@pytest.mark.parametrize("order", ["m1 below, m3 above", "m3 below, m1 above"])
def test_vd_window_bounded_by_each_device_in_either_order(order):
    rising, falling = (lambda vd: vd - 0.599), (lambda vd: 0.901 - vd)
    m1, m3 = (rising, falling) if order.startswith("m1") else (falling, rising)
    rule = calibrate.Calibration(margins(m1, m3), settings())
    vd, problem = rule.tune_vd(30e-6)
    assert (vd, problem) == (pytest.approx(0.75), "")
    assert rule.window == (pytest.approx(0.65), pytest.approx(0.85))


@pytest.mark.parametrize("order", ["m1 first", "m3 first"])
def test_vd_empty_window_takes_the_nearest_step_and_says_so(order):
    # the two margins never reach 50 mV at the same step; the best least margin is 30 mV at 0.80 V
    rising, falling = (lambda vd: vd - 0.77), (lambda vd: 0.83 - vd)
    m1, m3 = (rising, falling) if order == "m1 first" else (falling, rising)
    rule = calibrate.Calibration(margins(m1, m3), settings())
    vd, problem = rule.tune_vd(30e-6)
    assert vd == pytest.approx(0.80)
    assert "has no window with 50 mV on M1 and M3" in problem
    assert rule.window is None


def test_vd_walk_ends_at_a_negative_node_conductance():
    # headroom all the way up, but the first resonator turns unstable at 0.80 V
    rule = calibrate.Calibration(table(lambda vd, ib: Reading(first_stable=vd < 0.7875)), settings())
    vd, problem = rule.tune_vd(30e-6)
    assert problem == ""
    assert rule.window == (pytest.approx(0.55), pytest.approx(0.775))


def test_vd_unstable_at_its_lower_bound_stays_there():
    rule = calibrate.Calibration(table(lambda vd, ib: Reading(first_stable=False)), settings())
    assert rule.tune_vd(30e-6) == (0.55, "is unstable at its lower bound")


@pytest.mark.parametrize("headroom", [None, (0.1,), (float("nan"), 0.1), ("x", 0.1)])
def test_vd_refuses_a_missing_or_garbled_headroom(headroom):
    rule = calibrate.Calibration(table(lambda vd, ib: Reading(headroom=headroom)), settings())
    with pytest.raises(NamlayError, match="headroom"):
        rule.tune_vd(30e-6)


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


def test_run_count_where_the_current_halves():
    count = settings()
    rule = calibrate.Calibration(table(lambda vd, ib: Reading(f0_hz=CENTRE + (ib - 30e-6) * 1e13)), count)
    outcome = rule.run()
    assert outcome.runs == count.rounds * (2 + count.ib_halvings) + 1
    assert outcome.problem == ""


@pytest.mark.parametrize("offset_hz, met", [(9.9e6, True), (10.1e6, False), (-10.1e6, False)])
def test_final_centre_just_inside_and_outside_its_tolerance(offset_hz, met):
    # a centre that no current moves: tune_ib finds a bracket only when the centre is exact
    rule = calibrate.Calibration(table(lambda vd, ib: Reading(f0_hz=CENTRE + offset_hz)),
                                 settings(centre_tolerance_hz=10e6))
    outcome = rule.run()
    assert outcome.met is met or "no step brackets" in outcome.problem
    if not met:
        assert not outcome.met


@pytest.mark.parametrize("device", [0, 1])
def test_final_point_without_headroom_is_unmet(device):
    # the window is found at 30 uA, but at the placed current one device has 40 mV
    def reading(vd, ib):
        margin = [0.2, 0.2]
        if ib < 25e-6:
            margin[device] = 0.04
        return Reading(f0_hz=CENTRE + (ib - 20e-6) * 1e13, headroom=tuple(margin))

    outcome = calibrate.Calibration(table(reading), settings(rounds=1)).run()
    assert "headroom at the final point" in outcome.problem
    assert not outcome.met


def test_a_short_evaluate_fails():
    rule = calibrate.Calibration(lambda points: [Reading()], settings())
    with pytest.raises(NamlayError, match="23 points were run but 1 came back"):
        rule.tune_vd(30e-6)


# settings

def test_committed_settings_load():
    loaded = calibrate.load()
    assert loaded.vd_range == (0.55, 1.1)
    assert loaded.headroom_v == 0.05
    assert loaded.ib_range == pytest.approx((8e-6, 52e-6))


@pytest.mark.parametrize("text, message", [
    ("vd_range = [0.6, 1.1]\n", "lacks 'ib_range_ua'"),
    ("vd_range = [0.6, 1.1]\nib_range_ua = [8, 52]\nheadroom_v = 'x'\n", "incomplete or garbled"),
    ("vd_range = [0.6, 1.1]\nib_range_ua = [8, 52]\nheadroom_v = -0.01\n", "at least 0"),
    ("vd_range = [0.6, 1.1]\nib_range_ua = [8, 'x']\n", "garbled range"),
    ("vd_range = [1.1, 0.6]\nib_range_ua = [8, 52]\n", "rising pair"),
    ("vd_range = [0.6, 1.1]\nib_range_ua = [8, 52]\ntarget_db = 9\n", "unknown keys: target_db"),
    ("vd_range = [0.6, 1.1]\nib_range_ua = [8, 52]\nvd_steps = 1\n", "at least 2"),
    ("vd_range = [0.6, 1.1\n", "cannot read"),
])
def test_settings_refuse_bad_files(tmp_path, text, message):
    path = tmp_path / "calibration.toml"
    path.write_text(text)
    with pytest.raises(NamlayError, match=message):
        calibrate.load(path)


# ngspice cases

def resonator(slope_s_per_v):
    """The node conductance is 0.6 mS (R1 and RIN) less slope x (V_D - 0.6). The circuit has no M1 or
    M3, so every step is given 200 mV of headroom and only the phase slope limits the walk."""
    def knobs(vd, ib):
        return [f"alter @gneg[gain] = {-slope_s_per_v * (vd - 0.6):.9g}"]

    netlist = (CASES / "negative_conductance.spi").read_text()
    return AcBench("resonator", netlist, knobs, first="v(n)/v(in)", s21="2*v(n)", sweep=(2.0e9, 2.9e9, 901),
                   headroom=lambda op: (0.2, 0.2))


@pytest.mark.parametrize("slope", [1.9e-3, 2.5e-3])
def test_vd_walk_stops_below_the_unstable_root(slope):
    """R4: the same peak is seen with the node conductance at +G and -G. The walk ends at the first
    step whose phase slope shows -G, so the window and the chosen V_D stay on the stable side."""
    bench = resonator(slope)
    rule = calibrate.Calibration(bench.evaluate, settings())
    vd, problem = rule.tune_vd(30e-6)
    assert problem == ""
    zero = 0.6 + 0.6e-3 / slope
    assert rule.window[1] < zero < rule.window[1] + 0.025
    assert 0.6e-3 - slope * (vd - 0.6) > 0

    stable, mirror = bench.evaluate([(rule.window[1], 30e-6), (2 * zero - rule.window[1], 30e-6)])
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
