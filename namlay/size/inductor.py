"""Transistor-level testbench of the rebuilt inductor, and the resonance read from its Zin at X."""
import functools
import math
import re
from dataclasses import dataclass, field

import numpy
import sympy

from namlay.errors import NamlayError
from namlay.size import filter as bpf
from namlay.size import model
from namlay.size.circuit import Circuit, Current, Mim, Rppd, Voltage, sweep
from namlay.size.devices import Device, small_signal

MIRROR_RATIO = 4
SWEEP = "ac dec 200 100meg 50g"


@dataclass(frozen=True)
class Sizing:
    """W, L (um) and fingers of M1, M3 and M4, W and L of the mirror's unit PMOS, and the side (um)
    of a square cap_cmim at P (none at 0)."""
    m1: tuple
    m3: tuple
    m4: tuple
    mirror: tuple = (2.0, 0.5)
    cap_p: float = 0.0

    def devices(self):
        unit_w, unit_l = self.mirror
        return [Device("m1", "n", "p", "x", "0", *self.m1),
                Device("m3", "n", "x", "vd", "p", *self.m3),
                Device("m4", "n", "x", "p", "0", *self.m4),
                Device("mr", "p", "ref", "ref", "vdd", unit_w, unit_l, 1),
                Device("mp", "p", "x", "ref", "vdd", unit_w * MIRROR_RATIO, unit_l, MIRROR_RATIO)]


# 2.41 GHz at 100 uA and V_D = 0.75 V, from the .ac of Zin at X at tt that tests/test_equation.py prints
TEST_SIZING = Sizing(m1=(3.0, 0.2, 1), m3=(12.0, 0.5, 2), m4=(3.0, 1.0, 1), mirror=(2.0, 0.5), cap_p=9.0)
TEST_V_D = 0.75


@dataclass(frozen=True)
class Resonance:
    f_peak: float
    q_width: float
    f_phase: float
    q_phase: float


@dataclass
class Point:
    """One operating point of the inductor with its small-signal figures and measured Zin."""
    control: float
    v_d: float
    corner: str
    devices: dict
    v_x: float
    v_p: float
    resonance: Resonance = None
    network: model.Network = None
    extra: dict = field(default_factory=dict)

    @property
    def current(self):
        return self.devices["mp"].ids

    def density_ratio(self, sizing):
        """Current per square of M1 over that of M4."""
        m1 = self.devices["m1"].ids / (sizing.m1[0] / sizing.m1[1])
        m4 = self.devices["m4"].ids / (sizing.m4[0] / sizing.m4[1])
        if m4 <= 0:
            raise NamlayError("M4 carries no current")
        return m1 / m4

    def values(self):
        """Values of the full model's symbols at this point."""
        m1, m3, m4, mp = (self.devices[name] for name in ("m1", "m3", "m4", "mp"))
        return {model.g_m1: m1.gm, model.g_m3: m3.gm, model.g_m4: m4.gm, model.g_mb3: m3.gmb,
                model.g_ds1: m1.gds, model.g_ds3: m3.gds, model.g_ds4: m4.gds,
                model.C_gs1: m1.cgs, model.C_gs3: m3.cgs, model.C_gs4: m4.cgs,
                model.C_gd1: m1.cgd, model.C_gd3: m3.cgd, model.C_gd4: m4.cgd,
                model.g_o: mp.gds, model.C_o: mp.cgd + mp.cdb,
                model.C_X: m1.cgb + m3.cdb + m4.cdb,
                model.C_P: m1.cdb + m3.csb + m4.cgb + self.extra.get("cap_p", 0.0)}


def parts(sizing, control, v_d):
    """The inductor with its mirror, its supplies and the reference current that sets I."""
    inductor = [Voltage("dd", "vdd", "0", 1.2), Voltage("vd", "vd", "0", v_d),
                Current("ref", "ref", "0", control / MIRROR_RATIO)]
    inductor += sizing.devices()
    if sizing.cap_p:
        inductor.append(Mim("cp", "p", "0", sizing.cap_p))
    return inductor


def rppd(name, a, b, ohms):
    """An rppd of the length the filter netlist gives it for ohms."""
    line = bpf.rppd(name, a, b, ohms)
    length = re.search(r" l=([0-9.]+)u", line)
    if not length:
        raise NamlayError(f"cannot read the length of {name} from '{line}'")
    return Rppd(name, a, b, bpf.RPPD_WIDTH, float(length.group(1)))


def mos(name, kind, drain, gate, source, size):
    return Device(name, kind, drain, gate, source, size.w, size.l, size.ng)


def filter_parts(sizing, ib, v_d):
    """Inductor 1 of the filter netlist (filter.Sizing) with its own degenerated mirror, the
    reference drawing ib (A) out of IB1 as the testbench does."""
    s = sizing
    out_unit = bpf.Mos(s.mirror.w * s.ratio, s.mirror.l, s.mirror.ng * s.ratio)
    parts = [Voltage("dd", "vdd", "0", 1.2), Voltage("vd", "vd", "0", v_d), Current("ib", "ref", "0", ib),
             mos("m1", "n", "p", "x", "0", s.m1), mos("m3", "n", "x", "vd", "p", s.m3),
             mos("m4", "n", "x", "p", "0", s.m4),
             mos("mr", "p", "ref", "ref", "sr", s.mirror), rppd("rr", "vdd", "sr", s.r_mirror),
             rppd("rf", "ref", "g", s.r_filter), Mim("cf", "g", "vdd", s.c_filter_side),
             mos("mp", "p", "x", "g", "sp", out_unit), rppd("rp", "vdd", "sp", s.r_mirror / s.ratio)]
    if s.c_p_side:
        parts.append(Mim("cp", "p", "0", s.c_p_side))
    return parts


def circuit(sizing, control, v_d):
    return Circuit("ai", parts(sizing, control, v_d), ["x", "p", "ref"])


def simulate(sizing, control, v_d, corner="tt"):
    """Operating point and Zin at X of the inductor fed with a control current (A) at a V_D (V)."""
    bench = circuit(sizing, control, v_d)
    result, frequency, impedance = sweep(bench, "x", SWEEP, corner)
    devices = {device.name: small_signal(result, device.name) for device in bench.devices()}
    point = Point(control, v_d, corner, devices, result["node.x"], result["node.p"])
    if sizing.cap_p:
        point.extra["cap_p"] = result["cp.c"]
    point.network = bench.network(result)
    point.resonance = resonance(frequency, impedance)
    return point


def hand_figures(point):
    """Resonance of equation (2) read at the node capacitances, of the full nodal model and of
    the network of every device (with the mirror gate and the whole charge matrices)."""
    values = point.values()
    omega0, q = model.letter_at_nodes(model.inductor(full=True))
    omega0 = float(omega0.subs(values))
    frequency = numpy.logspace(8, math.log10(50e9), 1500)
    symbols, full = _full_impedance()
    impedance = full(2j * math.pi * frequency, *[values[symbol] for symbol in symbols])
    network = sympy.lambdify(model.s, point.network.impedance("x"), "numpy")
    return {"equation 2": (omega0 / (2 * math.pi), float(q.subs(values))),
            "full model": _pair(resonance(frequency, impedance)),
            "network": _pair(resonance(frequency, network(2j * math.pi * frequency)))}


def _pair(found):
    return found.f_peak, found.q_width


@functools.cache
def _full_impedance():
    impedance = model.inductor(full=True).impedance("x")
    symbols = sorted(impedance.free_symbols - {model.s}, key=str)
    return symbols, sympy.lambdify([model.s] + symbols, impedance, "numpy")


def within_factor(first, second, factor=2.0):
    """True where two positive figures differ by at most factor, either way round."""
    for value in (first, second):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise NamlayError(f"cannot compare {first!r} with {second!r}: both must be positive numbers")
    return max(first / second, second / first) <= factor


def resonance(frequency, impedance):
    """Peak, -3 dB width, phase zero and phase slope of a parallel resonance in Zin."""
    frequency = numpy.asarray(frequency, dtype=float)
    impedance = numpy.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape:
        raise NamlayError("frequency and impedance must be one-dimensional and of equal length")
    if len(frequency) < 5:
        raise NamlayError(f"a sweep of {len(frequency)} points is too short to find a resonance")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(impedance))):
        raise NamlayError("the sweep holds a value that is not a number")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise NamlayError("the frequencies must be positive and rising")

    magnitude = numpy.abs(impedance)
    peak = int(numpy.argmax(magnitude))
    if peak in (0, len(frequency) - 1):
        raise NamlayError(f"|Zin| peaks at the edge of the sweep ({frequency[peak]:.4g} Hz)")
    f_peak, z_peak = _vertex(frequency[peak - 1:peak + 2], magnitude[peak - 1:peak + 2])

    level = z_peak / math.sqrt(2)
    below = numpy.nonzero(magnitude[:peak] < level)[0]
    above = numpy.nonzero(magnitude[peak:] < level)[0]
    if not len(below) or not len(above):
        raise NamlayError("the -3 dB edges of |Zin| are not both inside the sweep")
    low, high = below[-1], peak + above[0]
    f_low = _cross(frequency[low:low + 2], magnitude[low:low + 2], level)
    f_high = _cross(frequency[high - 1:high + 1], magnitude[high - 1:high + 1], level)

    phase = numpy.unwrap(numpy.angle(impedance))
    falls = numpy.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if not len(falls):
        raise NamlayError("the phase of Zin never falls through zero")
    fall = falls[numpy.argmin(numpy.abs(falls - peak))]
    f_phase = _cross(frequency[fall:fall + 2], phase[fall:fall + 2], 0.0)
    slope = (phase[fall + 1] - phase[fall]) / (frequency[fall + 1] - frequency[fall])
    return Resonance(float(f_peak), float(f_peak / (f_high - f_low)), float(f_phase), float(-f_phase * slope / 2))


def _vertex(x, y):
    denominator = (x[0] - x[1]) * (x[0] - x[2]) * (x[1] - x[2])
    a = (x[2] * (y[1] - y[0]) + x[1] * (y[0] - y[2]) + x[0] * (y[2] - y[1])) / denominator
    b = (x[2]**2 * (y[0] - y[1]) + x[1]**2 * (y[2] - y[0]) + x[0]**2 * (y[1] - y[2])) / denominator
    c = y[1] - a * x[1]**2 - b * x[1]
    if a >= 0:
        return x[1], y[1]
    vertex = -b / (2 * a)
    return vertex, a * vertex**2 + b * vertex + c


def _cross(x, y, level):
    return x[0] + (level - y[0]) * (x[1] - x[0]) / (y[1] - y[0])
