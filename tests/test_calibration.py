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


BASE = "vd_range = [0.6, 1.1]\nib_range_ua = [8, 52]\n"


@pytest.mark.parametrize("text, message", [
    ("vd_range = [0.6, 1.1]\n", "lacks 'ib_range_ua'"),
    ("vd_range = [0.6, 1.1]\nib_range_ua = [8, 52]\nheadroom_v = 'x'\n", "incomplete or garbled"),
    ("vd_range = [0.6, 1.1]\nib_range_ua = [8, 52]\nheadroom_v = -0.01\n", "at least 0"),
    ("vd_range = [0.6, 1.1]\nib_range_ua = [8, 'x']\n", "garbled range"),
    ("vd_range = [1.1, 0.6]\nib_range_ua = [8, 52]\n", "rising pair"),
    ("vd_range = [0.6, 1.1]\nib_range_ua = [8, 52]\ntarget_db = 9\n", "unknown keys: target_db"),
    ("vd_range = [0.6, 1.1]\nib_range_ua = [8, 52]\nvd_steps = 1\n", "at least 2"),
    ("vd_range = [0.6, 1.1\n", "cannot read"),
    (BASE + "knob_range_ua = [30, 10]\n", "knob_range must be a rising pair"),
    (BASE + "knob_range_ua = [10, 20, 30]\n", "knob_range must be a pair"),
    (BASE + "knob_range_ua = [-5, 20]\n", "knob_range must be a rising pair"),
    (BASE + "knob_range_ua = [10, 30]\nknob_steps = 1\n", "knob_steps must be at least 2"),
    (BASE + "knob_range_ua = [10, 30]\ngain_tolerance_db = -1\n", "gain_tolerance_db is out of range"),
    (BASE + "knob_range_ua = [10, 'x']\n", "garbled range"),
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


# the loss knob, stepped up to the gain target (design review R23, R24)

@dataclass
class Band:
    gain_db: object


@dataclass
class KnobReading(Reading):
    passband: object = None
    band_problem: str = ""


def knob_table(function):
    """An evaluate() that reads each point from a function of (vd, ib, knob)."""
    return lambda points: [function(*point) for point in points]


def knob_settings(**changes):
    values = dict(knob_range=(0.0, 44e-6), knob_steps=12, gain_target_db=12.0, gain_tolerance_db=0.5)
    return settings(**{**values, **changes})


KNOB_STEP = 4e-6


def test_knob_stops_at_the_first_step_that_reaches_the_target():
    # 1 dB a step from 6 dB: 12 dB is first reached on step 6, at 24 uA
    def reading(vd, ib, knob):
        return KnobReading(f0_hz=CENTRE, passband=Band(6.0 + knob / KNOB_STEP))

    rule = calibrate.Calibration(knob_table(reading), knob_settings(), tune_knob=True)
    assert rule.tune_knob(0.7, 30e-6) == (pytest.approx(24e-6), "")


@pytest.mark.parametrize("gain, chosen", [(11.99, 28e-6), (12.01, 24e-6)])
def test_knob_step_just_below_and_above_the_target(gain, chosen):
    def reading(vd, ib, knob):
        found = gain if abs(knob - 24e-6) < 1e-9 else (6.0 + knob / KNOB_STEP)
        return KnobReading(f0_hz=CENTRE, passband=Band(found))

    rule = calibrate.Calibration(knob_table(reading), knob_settings(), tune_knob=True)
    assert rule.tune_knob(0.7, 30e-6) == (pytest.approx(chosen), "")


def test_knob_that_never_reaches_the_target_ends_at_the_top_and_says_so():
    rule = calibrate.Calibration(knob_table(lambda vd, ib, knob: KnobReading(f0_hz=CENTRE, passband=Band(9.0))),
                                 knob_settings(), tune_knob=True)
    knob, problem = rule.tune_knob(0.7, 30e-6)
    assert (knob, problem) == (pytest.approx(44e-6), "")
    assert rule.knob_note == "reaches only 9.00 dB at the top of its range"


@pytest.mark.parametrize("where", ["first resonator", "S21"])
def test_knob_walk_ends_before_a_negative_conductance(where):
    # the gain keeps rising, but from 28 uA the phase slope shows a negative conductance
    def reading(vd, ib, knob):
        bad = knob > 26e-6
        return KnobReading(f0_hz=CENTRE, passband=Band(3.0 + knob / KNOB_STEP),
                           first_stable=not (bad and where == "first resonator"), stable=not bad)

    rule = calibrate.Calibration(knob_table(reading), knob_settings(), tune_knob=True)
    knob, problem = rule.tune_knob(0.7, 30e-6)
    assert (knob, problem) == (pytest.approx(24e-6), "")
    assert "since the next step shows a negative conductance" in rule.knob_note


def test_knob_with_a_negative_conductance_at_its_bottom():
    rule = calibrate.Calibration(knob_table(lambda vd, ib, knob: KnobReading(first_stable=False)),
                                 knob_settings(), tune_knob=True)
    knob, problem = rule.tune_knob(0.7, 30e-6)
    assert knob == 0.0
    assert "negative conductance at the bottom of its range" in problem


def test_knob_steps_past_a_point_without_a_passband():
    # below 12 uA S21 has no -3 dB edges (too broad); that is no negative conductance
    def reading(vd, ib, knob):
        if knob < 12e-6:
            return KnobReading(f0_hz=None, stable=False, band_problem="no edges")
        return KnobReading(f0_hz=CENTRE, passband=Band(9.0 + knob / KNOB_STEP / 2))

    rule = calibrate.Calibration(knob_table(reading), knob_settings(), tune_knob=True)
    assert rule.tune_knob(0.7, 30e-6) == (pytest.approx(24e-6), "")


@pytest.mark.parametrize("passband", [None, Band(float("nan")), Band("x"), Band(None)])
def test_knob_refuses_a_missing_or_garbled_gain(passband):
    rule = calibrate.Calibration(knob_table(lambda vd, ib, knob: KnobReading(f0_hz=CENTRE, passband=passband)),
                                 knob_settings(), tune_knob=True)
    with pytest.raises(NamlayError, match="gain reading"):
        rule.tune_knob(0.7, 30e-6)


def test_knob_that_moves_f0_ends_every_round_in_band():
    """R23: the knob moves the centre by 25 MHz a step, so a round that ended on the knob would
    leave f0 up to 300 MHz off; each round ends on the control current's placement instead."""
    def reading(vd, ib, knob):
        return KnobReading(f0_hz=CENTRE + (ib - 30e-6) * 1e13 + (knob - 20e-6) * 25e6 / KNOB_STEP,
                           passband=Band(6.0 + knob / KNOB_STEP))

    rule = calibrate.Calibration(knob_table(reading), knob_settings(ib_halvings=6), tune_knob=True)
    outcome = rule.run()
    assert outcome.met, outcome.problem
    assert outcome.knob == pytest.approx(24e-6)
    assert outcome.point.f0_hz == pytest.approx(CENTRE, abs=10e6)
    stages = [step.stage for step in outcome.steps]
    assert stages[-1] == "final"
    assert stages[-2] in ("ib halving", "ib steps")
    assert all(step.knob is not None for step in outcome.steps)


@pytest.mark.parametrize("gain, met", [(11.51, True), (11.49, False)])
def test_final_gain_just_inside_and_outside_its_tolerance(gain, met):
    def reading(vd, ib, knob):
        return KnobReading(f0_hz=CENTRE + (ib - 30e-6) * 1e13, passband=Band(gain))

    outcome = calibrate.Calibration(knob_table(reading), knob_settings(), tune_knob=True).run()
    assert outcome.met is met
    if not met:
        assert "more than 0.5 dB under the target of 12 dB" in outcome.problem


def test_a_held_knob_is_not_stepped():
    seen = []

    def reading(vd, ib, knob):
        seen.append(knob)
        return KnobReading(f0_hz=CENTRE + (ib - 30e-6) * 1e13, passband=Band(3.0))

    outcome = calibrate.Calibration(knob_table(reading), knob_settings(), knob=20e-6).run()
    assert set(seen) == {20e-6}
    assert outcome.met and outcome.knob == 20e-6


def test_tuning_a_knob_needs_its_range():
    with pytest.raises(NamlayError, match="without a knob range"):
        calibrate.Calibration(knob_table(lambda *point: KnobReading()), settings(), tune_knob=True)


def knob_resonator(slope_s_per_a):
    """The node conductance is 0.6 mS less slope x knob, so it crosses zero as the knob rises."""
    def knobs(vd, ib, knob):
        return [f"alter @gneg[gain] = {-slope_s_per_a * knob:.9g}"]

    netlist = (CASES / "negative_conductance.spi").read_text()
    return AcBench("resonator", netlist, knobs, first="v(n)/v(in)", s21="2*v(n)", sweep=(2.0e9, 2.9e9, 901),
                   headroom=lambda op: (0.2, 0.2))


@pytest.mark.parametrize("slope", [20.0, 27.0])
def test_knob_walk_stops_below_a_conductance_that_crosses_zero(slope):
    """The resonator's peak grows without bound as its conductance falls to zero and is the same
    past it; with a target no stable step reaches, the walk stops on the last step below zero."""
    bench = knob_resonator(slope)
    rule = calibrate.Calibration(bench.evaluate, knob_settings(gain_target_db=80.0), tune_knob=True)
    knob, problem = rule.tune_knob(0.7, 30e-6)
    zero = 0.6e-3 / slope
    assert knob < zero < knob + KNOB_STEP
    assert problem == "" and "negative conductance" in rule.knob_note
    past = bench.evaluate([(0.7, 30e-6, knob + KNOB_STEP)])[0]
    assert not past.first_stable
