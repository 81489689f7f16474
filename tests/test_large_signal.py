import math

import numpy as np
import pytest

from namlay.errors import NamlayError
from namlay.sim.measure import compression_point, fundamental, settle_time

F0 = 2.44e9


def cubic_gains(a1, a3, amplitudes):
    """Fundamental gain of y = a1 x - a3 x^3 for a sine of each amplitude, taken from sampled
    waveforms rather than from the formula."""
    time = np.arange(0, 30 / F0, 1 / (F0 * 97))
    gains = []
    for amplitude in amplitudes:
        x = amplitude * np.sin(2 * np.pi * F0 * time)
        y = a1 * x - a3 * x ** 3
        gains.append(20 * math.log10(fundamental(time, y, F0, 4 / F0, 20) / fundamental(time, x, F0, 4 / F0, 20)))
    return gains


# fundamental

def test_fundamental_of_a_sine_with_offset_and_harmonic():
    time = np.sort(np.random.default_rng(3).uniform(0, 12 / F0, 4000))
    wave = 0.3 + 0.05 * np.sin(2 * np.pi * F0 * time + 0.7) + 0.02 * np.sin(2 * np.pi * 3 * F0 * time)
    assert fundamental(time, wave, F0, 1 / F0, 10) == pytest.approx(0.05, rel=1e-3)


def test_fundamental_of_the_cubic_by_hand():
    # a sine of amplitude A through a1 x - a3 x^3 has a fundamental of a1 A - 0.75 a3 A^3
    time = np.arange(0, 12 / F0, 1 / (F0 * 200))
    amplitude, a1, a3 = 0.1, 2.0, 30.0
    wave = a1 * amplitude * np.sin(2 * np.pi * F0 * time) - a3 * (amplitude * np.sin(2 * np.pi * F0 * time)) ** 3
    assert fundamental(time, wave, F0, 2 / F0, 8) == pytest.approx(a1 * amplitude - 0.75 * a3 * amplitude ** 3, rel=1e-4)


@pytest.mark.parametrize("time, wave, freq, start, cycles, message", [
    ([0, 1e-9, 2e-9], [0, 1, 0], F0, 0, 10, "outside the waveform"),
    ([0, 1e-9, 2e-9], [0, 1, 0], F0, 0, 1.5, "whole number"),
    ([0, 1e-9, 2e-9], [0, 1, 0], -F0, 0, 1, "positive"),
    ([0, 1e-9, 1e-9], [0, 1, 0], F0, 0, 1, "rise strictly"),
    ([0, 1e-9, 2e-9], [0, "x", 0], F0, 0, 1, "not numbers"),
    ([0, 1e-9], [0, 1], F0, 0, 1, "at least 3"),
])
def test_fundamental_refuses_bad_input(time, wave, freq, start, cycles, message):
    with pytest.raises(NamlayError, match=message):
        fundamental(time, wave, freq, start, cycles)


# 1 dB compression

def test_compression_of_a_cubic_matches_the_hand_formula():
    # gain falls by 1 dB where 0.75 a3 A^2 = (1 - 10^(-1/20)) a1, so A = sqrt(0.1449 a1 / a3)
    a1, a3 = 3.0, 40.0
    amplitudes = np.geomspace(0.002, 0.3, 60)
    expected = math.sqrt((1 - 10 ** (-1 / 20)) * a1 / (0.75 * a3))
    assert compression_point(amplitudes, cubic_gains(a1, a3, amplitudes)) == pytest.approx(expected, rel=0.005)


def test_a_doubled_cubic_term_moves_the_point_by_root_two():
    amplitudes = np.geomspace(0.002, 0.3, 60)
    one = compression_point(amplitudes, cubic_gains(3.0, 40.0, amplitudes))
    two = compression_point(amplitudes, cubic_gains(3.0, 80.0, amplitudes))
    assert one / two == pytest.approx(math.sqrt(2), rel=0.01)


@pytest.mark.parametrize("last_gain, found", [(-1.01, True), (-0.99, False)])
def test_compression_just_past_and_short_of_1_db(last_gain, found):
    amplitudes = [0.01, 0.02, 0.04]
    gains = [0.0, -0.5, last_gain]
    if found:
        assert 0.02 < compression_point(amplitudes, gains) <= 0.04
    else:
        with pytest.raises(NamlayError, match="falls by only"):
            compression_point(amplitudes, gains)


def test_compression_takes_the_first_fall_not_a_later_one():
    # the gain recovers after the first fall past 1 dB; the first crossing counts
    amplitudes = [0.01, 0.02, 0.04, 0.08]
    first = compression_point(amplitudes, [0.0, -2.0, -0.2, -3.0])
    assert 0.01 < first < 0.02


@pytest.mark.parametrize("amplitudes, gains, message", [
    ([0.02, 0.01, 0.04], [0, -0.5, -2], "rise strictly"),
    ([0.0, 0.01, 0.04], [0, -0.5, -2], "positive"),
    ([0.01, 0.02, 0.04], [0, -0.5], "has 2 points"),
    ([0.01, 0.02, 0.04], [0, float("nan"), -2], "non-finite"),
])
def test_compression_refuses_bad_input(amplitudes, gains, message):
    with pytest.raises(NamlayError, match=message):
        compression_point(amplitudes, gains)


# settling

def test_settle_time_of_an_rc_step_by_hand():
    # 1 - exp(-t / tau) stays within 1 % of 1 after tau ln(100)
    tau = 3e-9
    time = np.linspace(0, 60e-9, 60001)
    wave = np.where(time < 10e-9, 0.0, 1 - np.exp(-(time - 10e-9) / tau))
    assert settle_time(time, wave, 10e-9, 1.0) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_counts_the_last_excursion_of_a_ringing_step():
    time = np.linspace(0, 200e-9, 200001)
    tau, freq = 10e-9, 0.5e9
    wave = 1 - np.exp(-time / tau) * np.cos(2 * np.pi * freq * time)
    settled = settle_time(time, wave, 0.0, 1.0)
    assert tau * math.log(100) - 1 / freq < settled <= tau * math.log(100)


@pytest.mark.parametrize("last, settled", [(1.0105, False), (1.0095, True)])
def test_settle_time_just_outside_and_inside_the_band_at_the_end(last, settled):
    time = [0, 1e-9, 2e-9, 3e-9]
    wave = [0, 0.5, 1.0, last]
    if settled:
        assert settle_time(time, wave, 0, 1.0) == pytest.approx(1e-9 + 0.49 / 0.5 * 1e-9, rel=1e-6)
    else:
        with pytest.raises(NamlayError, match="has not settled"):
            settle_time(time, wave, 0, 1.0)


def test_settle_time_of_a_falling_and_a_rising_step_agree():
    time = np.linspace(0, 50e-9, 5001)
    rising = 1 - np.exp(-time / 4e-9)
    falling = 1 + np.exp(-time / 4e-9)
    assert settle_time(time, rising, 0, 1.0) == pytest.approx(settle_time(time, falling, 0, 1.0))


@pytest.mark.parametrize("start, final, tolerance, message", [
    (-1e-9, 1.0, 0.01, "outside the waveform"),
    (0, 0.0, 0.01, "empty"),
    (0, 1.0, 1.5, "between 0 and 1"),
    (0, "one", 0.01, "must be a number"),
])
def test_settle_time_refuses_bad_input(start, final, tolerance, message):
    with pytest.raises(NamlayError, match=message):
        settle_time([0, 1e-9, 2e-9], [0, 1, 1], start, final, tolerance)
