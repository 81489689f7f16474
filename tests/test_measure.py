import math
import sys
from pathlib import Path

import numpy as np
import pytest

from namlay.errors import NamlayError
from namlay.sim import ngspice
from namlay.sim.measure import FLOOR_DB, group_delay_s, noise_figure_db, passband, ring_ratio

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import measure_cases as cases  # noqa: E402

EDGE_SHARE = math.sqrt(10 ** 0.3 - 1)
SWEEP = np.arange(1.0e9, 4.5e9 + 1, 1e6)
FINE_SWEEP = np.arange(1.0e9, 4.5e9 + 1, 0.1e6)


def tank_edges(r, l, c, source_ohm=cases.SOURCE_OHM):
    """Exact -3 dB edges of one tank: omega C - 1/(omega L) = +-G sqrt(10^0.3 - 1)."""
    g = 1 / source_ohm + 1 / r
    root = math.sqrt((g * EDGE_SHARE) ** 2 + 4 * c / l)
    low = (-g * EDGE_SHARE + root) / (2 * c) / (2 * math.pi)
    high = (g * EDGE_SHARE + root) / (2 * c) / (2 * math.pi)
    return low, high


def coupled_db(case):
    return lambda f: cases.db(cases.coupled_s21(f, **case))


# passband of one tank

def test_tank_edges_match_the_quadratic():
    low, high = tank_edges(**cases.TANK)
    result = passband(SWEEP, cases.tank_s21(SWEEP, **cases.TANK))

    assert result.low_edge_hz == pytest.approx(low, abs=5e3)
    assert result.high_edge_hz == pytest.approx(high, abs=5e3)
    assert result.bw_hz == pytest.approx(high - low, abs=5e3)
    assert result.f0_hz == pytest.approx((low + high) / 2, abs=5e3)
    assert not result.split and result.ripple_db == 0 and result.spur_db is None


def test_tank_f0_is_the_edge_midpoint_not_the_resonance():
    resonance = 1 / (2 * math.pi * math.sqrt(cases.TANK["l"] * cases.TANK["c"]))
    low, high = tank_edges(**cases.TANK)
    result = passband(SWEEP, cases.tank_s21(SWEEP, **cases.TANK))

    assert (low + high) / 2 - resonance > 2e6
    assert result.f0_hz - resonance == pytest.approx((low + high) / 2 - resonance, abs=5e3)
    assert result.peak_hz == pytest.approx(resonance, abs=0.5e6)


def test_tank_gain_peak_and_magnitude_input():
    peak = cases.db(cases.tank_s21(1 / (2 * math.pi * math.sqrt(cases.TANK["l"] * cases.TANK["c"])),
                                   **cases.TANK))
    response = cases.tank_s21(SWEEP, **cases.TANK)
    complex_result = passband(SWEEP, response)
    magnitude_result = passband(SWEEP, np.abs(response))
    hand_gain = cases.db(cases.tank_s21(complex_result.f0_hz, **cases.TANK))

    assert peak == pytest.approx(20 * math.log10(2 * 1e-3 / 1.5e-3))
    assert complex_result.peak_db == pytest.approx(peak, abs=1e-4)
    assert complex_result.gain_db == pytest.approx(hand_gain, abs=1e-4)
    assert magnitude_result == complex_result


def test_bandwidth_uses_3_db_not_half_power():
    low, high = tank_edges(**cases.TANK)
    half_power_bw = (1 / cases.SOURCE_OHM + 1 / cases.TANK["r"]) / (2 * math.pi * cases.TANK["c"])
    result = passband(SWEEP, cases.tank_s21(SWEEP, **cases.TANK))

    assert result.bw_hz == pytest.approx(half_power_bw * EDGE_SHARE, abs=5e3)
    assert abs(result.bw_hz - half_power_bw) > 100e3


# split passband of two coupled tanks

@pytest.mark.parametrize("order", ["low", "high"])
def test_split_gain_is_the_dip(order):
    case = cases.coupled_case(order, 1.00)
    level = coupled_db(case)
    (low_peak, low_db), (high_peak, high_db) = cases.humps(level, np.arange(1.0e9, 4.5e9, 5e6))
    top = max(low_db, high_db)
    _, dip_db = cases.golden(level, low_peak, high_peak, maximum=False)
    low_edge = cases.crossing(level, top - 3, SWEEP[0], low_peak)
    high_edge = cases.crossing(level, top - 3, high_peak, SWEEP[-1])

    result = passband(SWEEP, cases.coupled_s21(SWEEP, **case))

    assert (low_db > high_db) == (order == "low")
    assert abs(low_db - high_db) == pytest.approx(1.0, abs=0.01)
    assert result.split
    assert result.gain_db == pytest.approx(dip_db, abs=1e-3)
    assert result.peak_db == pytest.approx(top, abs=1e-3)
    assert result.peak_hz == pytest.approx(low_peak if order == "low" else high_peak, abs=1e6)
    assert result.ripple_db == pytest.approx(top - dip_db, abs=1e-3)
    assert result.low_edge_hz == pytest.approx(low_edge, abs=20e3)
    assert result.high_edge_hz == pytest.approx(high_edge, abs=20e3)
    assert result.f0_hz == pytest.approx((low_edge + high_edge) / 2, abs=20e3)
    assert result.spur_db is None


@pytest.mark.parametrize("order", ["low", "high"])
@pytest.mark.parametrize("below_db, split", [(2.95, True), (3.05, False)])
def test_second_hump_just_inside_and_outside_3_db(order, below_db, split):
    case = cases.coupled_case(order, below_db)
    level = coupled_db(case)
    (low_peak, low_db), (high_peak, high_db) = cases.humps(level, np.arange(1.0e9, 4.5e9, 5e6))
    main_peak, top = (low_peak, low_db) if order == "low" else (high_peak, high_db)
    dip_hz, dip_db = cases.golden(level, low_peak, high_peak, maximum=False)
    if split:
        low_edge = cases.crossing(level, top - 3, SWEEP[0], low_peak)
        high_edge = cases.crossing(level, top - 3, high_peak, SWEEP[-1])
    else:
        inner = dip_hz if order == "low" else SWEEP[-1]
        outer = SWEEP[0] if order == "low" else dip_hz
        low_edge = cases.crossing(level, top - 3, outer, main_peak)
        high_edge = cases.crossing(level, top - 3, main_peak, inner)

    result = passband(FINE_SWEEP, cases.coupled_s21(FINE_SWEEP, **case))

    assert abs(low_db - high_db) == pytest.approx(below_db, abs=0.005)
    assert result.split is split
    assert result.low_edge_hz == pytest.approx(low_edge, abs=20e3)
    assert result.high_edge_hz == pytest.approx(high_edge, abs=20e3)
    if split:
        assert result.gain_db == pytest.approx(dip_db, abs=1e-3)
        assert result.spur_db is None
    else:
        assert result.gain_db == pytest.approx(level((low_edge + high_edge) / 2), abs=1e-3)
        assert result.ripple_db == 0
        assert result.spur_db == pytest.approx(-below_db, abs=0.005)


def test_outermost_of_three_peaks_set_the_edges():
    freq = np.arange(1.8e9, 3.2e9 + 1, 0.5e6)

    def magnitude(f):
        return sum(cases.bandpass_magnitude(f, centre, 60, height)
                   for centre, height in ((2.30e9, 0.8), (2.44e9, 1.0), (2.58e9, 0.9)))

    def level(f):
        return cases.db(magnitude(f))

    peaks = cases.humps(level, np.arange(1.8e9, 3.2e9, 5e6))
    top = max(peak_db for _, peak_db in peaks)
    dips = [cases.golden(level, a[0], b[0], maximum=False)[1] for a, b in zip(peaks, peaks[1:])]
    low_edge = cases.crossing(level, top - 3, freq[0], peaks[0][0])
    high_edge = cases.crossing(level, top - 3, peaks[-1][0], freq[-1])

    result = passband(freq, magnitude(freq))

    assert len(peaks) == 3 and min(peak_db for _, peak_db in peaks) > top - 3
    assert result.split
    assert result.gain_db == pytest.approx(min(dips), abs=1e-3)
    assert result.low_edge_hz == pytest.approx(low_edge, abs=20e3)
    assert result.high_edge_hz == pytest.approx(high_edge, abs=20e3)


@pytest.mark.parametrize("heights", [(0.1, 0.05), (0.05, 0.1)])
def test_spur_is_the_tallest_outside_peak(heights):
    freq = np.arange(1.0e9, 4.5e9 + 1, 1e6)

    def magnitude(f):
        return (cases.bandpass_magnitude(f, 2.44e9, 10, 1.0) + cases.bandpass_magnitude(f, 1.5e9, 50, heights[0])
                + cases.bandpass_magnitude(f, 3.8e9, 50, heights[1]))

    def level(f):
        return cases.db(magnitude(f))

    peaks = cases.humps(level, np.arange(1.0e9, 4.5e9, 5e6))
    main_db = max(peak_db for _, peak_db in peaks)
    side_db = sorted(peak_db for _, peak_db in peaks)[-2]

    result = passband(freq, magnitude(freq))

    assert len(peaks) == 3 and not result.split
    assert side_db - sorted(peak_db for _, peak_db in peaks)[0] > 1.5
    assert result.spur_db == pytest.approx(side_db - main_db, abs=0.01)


# sweep limits

@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("margin_hz, measured", [(2e6, True), (-2e6, False)])
def test_edge_just_inside_and_just_outside_the_sweep(side, margin_hz, measured):
    low, high = tank_edges(**cases.TANK)
    start = low - margin_hz if side == "low" else 1.0e9
    stop = high + margin_hz if side == "high" else 4.5e9
    freq = np.linspace(start, stop, int((stop - start) / 0.5e6) + 1)
    response = cases.tank_s21(freq, **cases.TANK)

    if measured:
        result = passband(freq, response)
        assert result.low_edge_hz == pytest.approx(low, abs=5e3)
        assert result.high_edge_hz == pytest.approx(high, abs=5e3)
    else:
        with pytest.raises(NamlayError, match="outside the sweep"):
            passband(freq, response)


def test_dead_output_gives_a_failing_gain():
    result = passband(SWEEP, np.zeros(SWEEP.size))

    assert result.dead
    assert result.gain_db == FLOOR_DB == pytest.approx(-240)
    assert result.f0_hz is None and result.bw_hz is None


def test_zero_samples_do_not_void_a_live_response():
    response = cases.tank_s21(SWEEP, **cases.TANK)
    response[:10] = 0
    low, high = tank_edges(**cases.TANK)

    result = passband(SWEEP, response)

    assert result.f0_hz == pytest.approx((low + high) / 2, abs=5e3)


GOOD_FREQ = np.linspace(2e9, 3e9, 11)
GOOD_S21 = cases.tank_s21(GOOD_FREQ, **cases.TANK)


@pytest.mark.parametrize("freq, s21, message", [
    ([], [], "at least 3"),
    (GOOD_FREQ[:2], GOOD_S21[:2], "at least 3"),
    (GOOD_FREQ, GOOD_S21[:-1], "10 points but frequency has 11"),
    (GOOD_FREQ[::-1], GOOD_S21, "rise strictly"),
    (np.where(np.arange(11) == 5, GOOD_FREQ[4], GOOD_FREQ), GOOD_S21, "rise strictly"),
    (GOOD_FREQ, np.where(np.arange(11) == 5, np.nan, GOOD_S21), "non-finite"),
    (np.where(np.arange(11) == 5, np.inf, GOOD_FREQ), GOOD_S21, "non-finite"),
    (GOOD_FREQ, 20 * np.log10(np.abs(GOOD_S21)) - 10, "not dB"),
    (GOOD_FREQ, ["a"] * 11, "not numbers"),
    (None, GOOD_S21, "not numbers"),
    (GOOD_FREQ - 2.5e9, GOOD_S21, "positive"),
])
def test_passband_refuses_bad_input(freq, s21, message):
    with pytest.raises(NamlayError, match=message):
        passband(freq, s21)


# group delay

def test_group_delay_sign_follows_the_net_conductance():
    resonance = 1 / (2 * math.pi * math.sqrt(cases.TANK["l"] * cases.TANK["c"]))
    net = 1 / cases.SOURCE_OHM + 1 / cases.TANK["r"]
    gaining = {**cases.TANK, "r": 1 / (-net - 1 / cases.SOURCE_OHM)}
    lossy_s21 = cases.tank_s21(SWEEP, **cases.TANK)
    gaining_s21 = cases.tank_s21(SWEEP, **gaining)
    hand = 2 * cases.TANK["c"] / net

    assert np.allclose(np.abs(lossy_s21), np.abs(gaining_s21))
    assert group_delay_s(SWEEP, lossy_s21, resonance) == pytest.approx(hand, rel=1e-3)
    assert group_delay_s(SWEEP, gaining_s21, resonance) == pytest.approx(-hand, rel=1e-3)


@pytest.mark.parametrize("freq, s21, at_hz, message", [
    (SWEEP, np.abs(cases.tank_s21(SWEEP, **cases.TANK)), 2.44e9, "complex"),
    (SWEEP, cases.tank_s21(SWEEP, **cases.TANK), 5e9, "outside the sweep"),
    (SWEEP, cases.tank_s21(SWEEP, **cases.TANK), math.nan, "finite"),
    (SWEEP, cases.tank_s21(SWEEP, **cases.TANK), None, "number"),
    (SWEEP[:-1], cases.tank_s21(SWEEP, **cases.TANK), 2.44e9, "points"),
    (SWEEP, np.where(abs(SWEEP - 2.44e9) < 2e6, 0, cases.tank_s21(SWEEP, **cases.TANK)), 2.44e9, "zero"),
    (np.linspace(1e9, 4.5e9, 8), np.exp(-2j * np.pi * np.linspace(1e9, 4.5e9, 8) * 1e-9), 2.44e9, "more finely"),
    ([], [], 2.44e9, "at least 3"),
])
def test_group_delay_refuses_bad_input(freq, s21, at_hz, message):
    with pytest.raises(NamlayError, match=message):
        group_delay_s(freq, s21, at_hz)


# noise figure against ngspice

def shunt_inoise(temp_c, noisy=1):
    job = ngspice.Job(f"measure_nf_{temp_c:g}c", cases.NOISE_SHUNT.format(noisy=noisy), cases.NOISE_CONTROL,
                      ngspice.Corner(f"tt_{temp_c:g}c", "tt", temp_c))
    result = ngspice.run(job)
    assert not result.failed, result.stdout + result.stderr
    return result["inoise_spectrum"]


@pytest.mark.parametrize("temp_c", [16.85, 27.0, 85.0])
def test_matched_shunt_noise_figure(temp_c):
    """With the shunt at T, NF = 10 log10(1 + T / 290 K): 3.010 dB only when T is 290 K."""
    hand = 10 * math.log10(1 + (temp_c + 273.15) / 290)

    assert noise_figure_db(shunt_inoise(temp_c)) == pytest.approx(hand, abs=0.02)


@pytest.mark.xfail(strict=True, reason="the shunt is noisy at 300.15 K in the 27 C run, so NF is 3.086 dB")
def test_matched_shunt_noise_figure_is_3_01_db_at_27_c():
    assert noise_figure_db(shunt_inoise(27.0)) == pytest.approx(3.01, abs=0.02)


def test_noiseless_shunt_has_0_db():
    assert noise_figure_db(shunt_inoise(27.0, noisy=0)) == pytest.approx(0.0, abs=1e-6)


def test_noise_figure_by_hand():
    source_v2 = 4 * 1.380649e-23 * 290 * 1e3

    assert noise_figure_db(math.sqrt(source_v2)) == pytest.approx(10 * math.log10(2))
    assert noise_figure_db(math.sqrt(9 * source_v2)) == pytest.approx(10.0)
    assert noise_figure_db(math.sqrt(source_v2 / 2), source_ohm=500) == pytest.approx(10 * math.log10(2))
    assert np.allclose(noise_figure_db(np.array([0.0, math.sqrt(source_v2)])), [0, 10 * math.log10(2)])


@pytest.mark.parametrize("inoise, source_ohm, message", [
    (None, 1e3, "not real numbers"),
    ([], 1e3, "empty"),
    (math.nan, 1e3, "non-finite"),
    ([4e-9, math.inf], 1e3, "non-finite"),
    (-4e-9, 1e3, "negative"),
    ("4e-9", 1e3, "not real numbers"),
    (1j * 4e-9, 1e3, "not real numbers"),
    (4e-9, 0, "positive"),
    (4e-9, None, "number"),
])
def test_noise_figure_refuses_bad_input(inoise, source_ohm, message):
    with pytest.raises(NamlayError, match=message):
        noise_figure_db(inoise, source_ohm)


# ring-down

RING_TIME = np.arange(0, 106e-9, 1e-12)
RING_FREQ = 2.4e9
KICK = 2e-9


def hand_ratio(tau):
    first = cases.window_peak(KICK, tau, RING_FREQ, 1e-3, 0, 10e-9)
    last = cases.window_peak(KICK, tau, RING_FREQ, 1e-3, 90e-9, 100e-9)
    return last / first


@pytest.mark.parametrize("tau", [40e-9, -40e-9])
def test_ring_ratio_of_decaying_and_growing_sines(tau):
    wave = cases.ring(RING_TIME, KICK, tau, RING_FREQ, 1e-3, 0.6)

    ratio = ring_ratio(RING_TIME, wave, KICK, 0.6)

    assert ratio == pytest.approx(hand_ratio(tau), rel=2e-4)
    assert ratio == pytest.approx(math.exp(-90e-9 / tau), rel=0.01)
    assert (ratio > 1) == (tau < 0)


@pytest.mark.parametrize("target", [0.098, 0.102])
def test_ring_ratio_near_the_limit(target):
    tau = 90e-9 / math.log(1 / target)
    wave = cases.ring(RING_TIME, KICK, tau, RING_FREQ, 1e-3, 0.6)

    ratio = ring_ratio(RING_TIME, wave, KICK, 0.6)

    assert ratio == pytest.approx(hand_ratio(tau), rel=2e-4)
    assert (ratio > 0.1) == (target > 0.1)


def test_ring_ratio_of_a_kicked_tank_in_ngspice(tmp_path):
    baseline = ngspice.run(ngspice.Job("measure_ring_op", cases.RING_TANK, cases.RING_OP), tmp_path / "op")
    tran = ngspice.run(ngspice.Job("measure_ring_tran", cases.RING_TANK, cases.RING_TRAN), tmp_path / "tran")
    assert not baseline.failed and not tran.failed, tran.stdout + tran.stderr
    time, wave = np.loadtxt(tmp_path / "tran" / "ring.txt", unpack=True)

    ratio = ring_ratio(time, wave, cases.RING_KICK, baseline["baseline"])

    assert baseline["baseline"] == pytest.approx(0.6)
    assert ratio == pytest.approx(math.exp(-90e-9 / cases.RING_TAU), rel=0.02)


GOOD_WAVE = cases.ring(RING_TIME, KICK, 40e-9, RING_FREQ, 1e-3, 0.6)
SHORT = RING_TIME < 100e-9


@pytest.mark.parametrize("time, wave, kick, baseline, message", [
    (RING_TIME[SHORT], GOOD_WAVE[SHORT], KICK, 0.6, "before the last window"),
    ([], [], KICK, 0.6, "at least 3"),
    (RING_TIME, GOOD_WAVE[:-1], KICK, 0.6, "points"),
    (RING_TIME[::-1], GOOD_WAVE, KICK, 0.6, "rise strictly"),
    (RING_TIME, np.where(RING_TIME > 50e-9, np.nan, GOOD_WAVE), KICK, 0.6, "non-finite"),
    (RING_TIME, GOOD_WAVE, KICK, math.nan, "finite"),
    (RING_TIME, GOOD_WAVE, KICK, None, "number"),
    (RING_TIME, GOOD_WAVE, -1e-9, 0.6, "before the waveform"),
    (RING_TIME, np.full(RING_TIME.size, 0.6), KICK, 0.6, "does not move"),
    (np.linspace(0, 106e-9, 12), np.linspace(0, 1, 12), KICK, 0.6, "fewer than 3"),
])
def test_ring_ratio_refuses_bad_input(time, wave, kick, baseline, message):
    with pytest.raises(NamlayError, match=message):
        ring_ratio(time, wave, kick, baseline)


# the runner

def test_a_transient_that_stops_early_fails_the_run():
    """The filter started with uic from P at 1.1 V and X at 0.25 V, every other node at 0 V, stops
    with a time step too small at about 5 ps, and ngspice still prints what follows the analysis."""
    root = Path(__file__).resolve().parents[1]
    netlist = (".param vd_set=0.725 ib1_set=21u ib2_set=12u vdd=1.2\n"
               f".include {root / 'benches' / 'bpf_testbench.spi'}\n"
               ".ic v(xdut.p1)=1.1 v(xdut.p2)=1.1 v(xdut.x1)=0.25 v(xdut.x2)=0.25")
    control = "tran 0.5n 300n uic\nlet wave = v(xdut.x1)\nlet last = wave[length(wave) - 1]\necho \"last = $&last\""
    cells = (root / "cells" / "ccap50f.spice", root / "cells" / "bpf.spice")
    result = ngspice.run(ngspice.Job("abort", netlist, control, ngspice.corner("tt"), includes=cells))
    assert "last" in result.figures
    assert "Timestep too small" in result.failed


def test_a_transient_that_ends_passes_the_run():
    netlist = "V1 A 0 pulse(0 1 0 100p 100p 1n 2n)\nR1 A B 1k\nC1 B 0 1p"
    control = "tran 10p 10n\nlet last = v(b)[length(v(b)) - 1]\necho \"last = $&last\""
    result = ngspice.run(ngspice.Job("fine", netlist, control, ngspice.corner("tt")))
    assert not result.failed
    assert 0 < result["last"] < 1
