"""Analytic responses, hand-calculation helpers and small decks for the measurement tests."""

import math

import numpy as np

SOURCE_OHM = 1e3
GOLDEN = (math.sqrt(5) - 1) / 2

# one tank at 2.44 GHz: 1 pF, 4.2548 nH, 2 kOhm beside the 1 kOhm source, Q = 10.2
TANK = {"r": 2e3, "l": 4.2548e-9, "c": 1e-12}

# Two tanks coupled by 0.3 pF. Detuning the second tank sets which hump is taller and the loss
# of the second tank sets by how much, so r2 below was tuned for the hump difference in the key.
COUPLED_BASE = {"r1": 5e3, "l": 4e-9, "c1": 1e-12, "cc": 0.3e-12}
COUPLED = {
    ("low", 1.00): {"c2": 0.6e-12, "r2": 2053.61},
    ("low", 2.95): {"c2": 0.6e-12, "r2": 762.316},
    ("low", 3.05): {"c2": 0.6e-12, "r2": 730.849},
    ("high", 1.00): {"c2": 1.6e-12, "r2": 2381.4},
    ("high", 2.95): {"c2": 1.6e-12, "r2": 1002.667},
    ("high", 3.05): {"c2": 1.6e-12, "r2": 966.927},
}


# responses

def tank_s21(freq, r, l, c, source_ohm=SOURCE_OHM):
    """2 V(node)/V(source) of a source resistor into one parallel RLC node."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    admittance = 1 / source_ohm + 1 / r + 1j * omega * c + 1 / (1j * omega * l)
    return 2 / (source_ohm * admittance)


def coupled_s21(freq, r1, r2, l, c1, c2, cc, source_ohm=SOURCE_OHM, load_ohm=SOURCE_OHM):
    """2 V(2)/V(source) of two parallel RLC nodes joined by cc, from the 2 x 2 nodal matrix."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    y11 = 1 / source_ohm + 1 / r1 + 1j * omega * (c1 + cc) + 1 / (1j * omega * l)
    y22 = 1 / load_ohm + 1 / r2 + 1j * omega * (c2 + cc) + 1 / (1j * omega * l)
    y12 = -1j * omega * cc
    v2 = -y12 / source_ohm / (y11 * y22 - y12 * y12)
    return 2 * v2


def coupled_case(order, below_db):
    return {**COUPLED_BASE, **COUPLED[(order, below_db)]}


def bandpass_magnitude(freq, f0, q, height):
    """|H| of a normalized second-order band-pass, scaled to height at f0."""
    x = np.asarray(freq, dtype=float) / f0
    return height / np.sqrt(1 + q * q * (x - 1 / x) ** 2)


def ring(time, kick, tau, freq, amplitude, baseline):
    """A sine that starts at the kick and decays (tau > 0) or grows (tau < 0) as exp(-t/tau)."""
    since = np.asarray(time, dtype=float) - kick
    wave = amplitude * np.exp(-since / tau) * np.sin(2 * np.pi * freq * since)
    return baseline + np.where(since >= 0, wave, 0.0)


# hand calculation

def db(value):
    return 20 * math.log10(abs(value))


def golden(function, low, high, maximum=True, tolerance=1.0):
    """Extremum of a function unimodal on [low, high], to within tolerance in x."""
    sign = -1 if maximum else 1
    a, b = low, high
    while b - a > tolerance:
        left = b - GOLDEN * (b - a)
        right = a + GOLDEN * (b - a)
        if sign * function(left) < sign * function(right):
            b = right
        else:
            a = left
    x = (a + b) / 2
    return x, function(x)


def crossing(function, level, low, high, tolerance=1.0):
    """Where function passes level between low and high, by bisection."""
    below_at_low = function(low) < level
    assert below_at_low != (function(high) < level), "no crossing in the interval"
    while high - low > tolerance:
        middle = (low + high) / 2
        if (function(middle) < level) == below_at_low:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def humps(function, freq):
    """Frequencies and levels of every local maximum of function, refined from a coarse grid."""
    levels = np.array([function(f) for f in freq])
    inner = np.flatnonzero((levels[1:-1] > levels[:-2]) & (levels[1:-1] > levels[2:])) + 1
    step = freq[1] - freq[0]
    return [golden(function, freq[i] - step, freq[i] + step) for i in inner]


def window_peak(kick, tau, freq, amplitude, start, stop):
    """Largest |ring| over [start, stop] after the kick: at either end or at a crest inside."""
    omega = 2 * math.pi * freq

    def size(t):
        return abs(amplitude * math.exp(-t / tau) * math.sin(omega * t))

    candidates = [start, stop]
    first_crest = math.atan(omega * tau) / omega
    k = math.ceil((start - first_crest) * omega / math.pi)
    while first_crest + k * math.pi / omega <= stop:
        candidates.append(first_crest + k * math.pi / omega)
        k += 1
    return max(size(t) for t in candidates if start <= t <= stop)


# ngspice decks

# The source resistor is noiseless so that its noise can be added at 290 K afterwards.
NOISE_SHUNT = """
VS src 0 dc 0 ac 1
RS src in 1k noisy=0
RSH in 0 1k noisy={noisy}
"""

NOISE_CONTROL = """
noise v(in) vs lin 1 2.44e9 2.44e9
setplot noise1
print inoise_spectrum
"""

# 1 pF, 4.3982 nH and 20 kOhm ring at 2.4 GHz and decay with tau = 2RC = 40 ns. The tank hangs
# from a 0.6 V rail so that the baseline is not zero.
RING_TANK = """
VB rail 0 dc 0.6
RT out rail 20k
CT out rail 1p
LT out rail 4.3982n
IK rail out dc 0 pulse(0 1m 1n 10p 10p 100p 1)
"""
RING_TAU = 2 * 20e3 * 1e-12
RING_KICK = 1e-9

RING_OP = """
op
let baseline = v(out)
print baseline
"""

# A 2 ps ceiling on the step keeps the sampled crests within 0.1 % of the true ones.
RING_TRAN = """
tran 2p 102n 0 2p
wrdata ring.txt v(out)
"""
