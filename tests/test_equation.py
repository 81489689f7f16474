import math
import sys
from pathlib import Path

import numpy
import pytest

from namlay.errors import NamlayError
from namlay.size import circuit, devices, inductor

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from model_cases import CURRENTS, GRID, MIDDLE, op_figures, parallel_rlc, passives, result_of  # noqa: E402


# resonance read from Zin

def test_resonance_of_a_parallel_rlc_by_hand():
    found = inductor.resonance(GRID, parallel_rlc(GRID, 2.44e9, 5.0))
    assert found.f_peak == pytest.approx(2.44e9, rel=2e-3)
    assert found.q_width == pytest.approx(5.0, rel=1e-2)
    assert found.f_phase == pytest.approx(2.44e9, rel=1e-3)
    assert found.q_phase == pytest.approx(5.0, rel=1e-2)


@pytest.mark.parametrize("taller, other", [(5e9, 1e9), (1e9, 5e9)])
def test_resonance_takes_the_taller_of_two_peaks(taller, other):
    impedance = parallel_rlc(GRID, taller, 5.0, 1500.0) + parallel_rlc(GRID, other, 5.0, 1000.0)
    assert inductor.resonance(GRID, impedance).f_peak == pytest.approx(taller, rel=1e-2)


def test_resonance_needs_the_upper_edge_inside_the_sweep():
    impedance = parallel_rlc(GRID, 2.44e9, 5.0)
    level = numpy.abs(impedance).max() / math.sqrt(2)
    peak = int(numpy.argmax(numpy.abs(impedance)))
    edge = peak + int(numpy.nonzero(numpy.abs(impedance[peak:]) < level)[0][0])
    inductor.resonance(GRID[:edge + 1], impedance[:edge + 1])
    with pytest.raises(NamlayError, match="-3 dB edges"):
        inductor.resonance(GRID[:edge], impedance[:edge])


def test_resonance_needs_the_lower_edge_inside_the_sweep():
    impedance = parallel_rlc(GRID, 2.44e9, 5.0)
    level = numpy.abs(impedance).max() / math.sqrt(2)
    peak = int(numpy.argmax(numpy.abs(impedance)))
    edge = int(numpy.nonzero(numpy.abs(impedance[:peak]) < level)[0][-1])
    inductor.resonance(GRID[edge:], impedance[edge:])
    with pytest.raises(NamlayError, match="-3 dB edges"):
        inductor.resonance(GRID[edge + 1:], impedance[edge + 1:])


def test_resonance_refuses_a_peak_at_the_sweep_edge():
    impedance = parallel_rlc(GRID, 2.44e9, 5.0)
    peak = int(numpy.argmax(numpy.abs(impedance)))
    with pytest.raises(NamlayError, match="edge of the sweep"):
        inductor.resonance(GRID[:peak + 1], impedance[:peak + 1])
    with pytest.raises(NamlayError, match="-3 dB edges"):
        inductor.resonance(GRID[:peak + 2], impedance[:peak + 2])


def test_resonance_needs_five_points():
    frequency = numpy.array([0.5e9, 1.5e9, 2.44e9, 4e9, 12e9])
    impedance = parallel_rlc(frequency, 2.44e9, 2.0)
    assert inductor.resonance(frequency, impedance).f_peak == pytest.approx(2.44e9, rel=0.2)
    with pytest.raises(NamlayError, match="too short"):
        inductor.resonance(frequency[1:], impedance[1:])


@pytest.mark.parametrize("garble", ["nan", "length", "falling", "negative", "phase"])
def test_resonance_refuses_garbled_sweeps(garble):
    frequency, impedance = GRID.copy(), parallel_rlc(GRID, 2.44e9, 5.0)
    if garble == "nan":
        impedance[700] = complex("nan")
    elif garble == "length":
        impedance = impedance[:-1]
    elif garble == "falling":
        frequency = frequency[::-1]
    elif garble == "negative":
        frequency = frequency - 1e9
    else:
        impedance = numpy.abs(impedance) * numpy.exp(0.3j)
    with pytest.raises(NamlayError):
        inductor.resonance(frequency, impedance)


def test_garbled_sweep_files_fail(tmp_path):
    two_columns = tmp_path / "two.txt"
    two_columns.write_text("1e9 1.0\n2e9 2.0\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e9 1.0 x\n")
    for path in (two_columns, garbled, tmp_path / "missing.txt"):
        with pytest.raises(NamlayError):
            circuit.read_sweep(path)


@pytest.mark.parametrize("first, second, inside", [(1.99, 1.0, True), (1.0, 1.99, True), (2.0, 1.0, True),
                                                   (2.01, 1.0, False), (1.0, 2.01, False)])
def test_factor_of_two(first, second, inside):
    assert inductor.within_factor(first, second) is inside


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0), (None, 1.0)])
def test_factor_of_two_refuses_garbled_figures(first, second):
    with pytest.raises(NamlayError):
        inductor.within_factor(first, second)


# small-signal figures read back from ngspice

def test_small_signal_adds_overlap_and_junctions_by_hand():
    device = devices.small_signal(result_of(op_figures("m1", cgs=3e-15, cgsol=1e-15, cgd=0.5e-15, cgdol=1e-15,
                                                       cjd=2e-15, cjs=4e-15)), "m1")
    assert device.cgs == pytest.approx(4e-15)
    assert device.cgd == pytest.approx(1.5e-15)
    assert device.headroom == pytest.approx(0.2)
    gate, drain, source, bulk = device.charge
    assert gate[2] == pytest.approx(-4e-15)
    assert drain[1] == pytest.approx(1e-15 + 1e-15 + 2e-15)
    assert source[3] == pytest.approx(-1e-15 - 4e-15)


@pytest.mark.parametrize("changes", [{"gm": None}, {"cdb": None}, {"ids": 0.0}, {"gm": -1e-3}])
def test_small_signal_refuses_missing_or_dead_devices(changes):
    with pytest.raises(NamlayError):
        devices.small_signal(result_of(op_figures("m1", **changes)), "m1")


def test_density_ratio_by_hand():
    # M1 3/0.2 at 90 uA is 6 uA a square, M4 3/1.0 at 3 uA is 1 uA a square
    figures = {**op_figures("m1", ids=90e-6), **op_figures("m4", ids=3e-6)}
    parts = {name: devices.small_signal(result_of(figures), name) for name in ("m1", "m4")}
    point = inductor.Point(100e-6, 0.75, "tt", parts, 0.6, 0.3)
    assert point.density_ratio(inductor.TEST_SIZING) == pytest.approx(6.0)


def test_readback_refuses_a_dead_passive():
    with pytest.raises(NamlayError):
        passives().network(result_of({"c.c": 0.0, "r.r": 20e3}))
    with pytest.raises(NamlayError):
        passives().network(result_of({"c.c": 50e-15}))


def test_mim_side_by_hand():
    # 1.5 fF/um2 x 5.72^2 + 40 aF/um x 4 x 5.72 = 49.99 fF
    assert circuit.mim_side(50e-15) == pytest.approx(5.72)
    with pytest.raises(NamlayError):
        circuit.mim_side(0.0)


def test_passive_readback_against_ngspice():
    bench = passives()
    result = circuit.run_op(bench)
    assert result["c.c"] == pytest.approx(50e-15, rel=0.01)
    modelled = bench.network(result).admittance_at_frequency("a", 2.44e9)
    simulated = circuit.probe(bench, "a", 2.44e9)
    assert modelled.real == pytest.approx(simulated.real, rel=0.02)
    assert modelled.imag == pytest.approx(simulated.imag, rel=0.02)


# equation (2) and the nodal model against Zin of the transistor-level inductor

@pytest.fixture(scope="module")
def points():
    return {current: inductor.simulate(inductor.TEST_SIZING, current, inductor.TEST_V_D) for current in CURRENTS}


def describe(point):
    m1, m3, m4 = (point.devices[name] for name in ("m1", "m3", "m4"))
    found = point.resonance
    hand = inductor.hand_figures(point)
    lines = [f"I {point.current * 1e6:5.1f} uA  V_X {point.v_x:.3f} V  V_P {point.v_p:.3f} V  "
             f"V_DS - V_DSsat M1 {m1.headroom * 1e3:.0f} mV, M3 {m3.headroom * 1e3:.0f} mV  "
             f"density M1/M4 {point.density_ratio(inductor.TEST_SIZING):.1f}",
             f"   g_m {m1.gm * 1e3:.3f} {m3.gm * 1e3:.3f} {m4.gm * 1e3:.3f} mS  "
             f"g_ds {m1.gds * 1e6:.0f} {m3.gds * 1e6:.0f} {m4.gds * 1e6:.1f} uS  "
             f"C_gs {m1.cgs * 1e15:.1f} {m3.cgs * 1e15:.1f} {m4.cgs * 1e15:.1f} fF  "
             f"C_gd {m1.cgd * 1e15:.1f} {m3.cgd * 1e15:.1f} {m4.cgd * 1e15:.1f} fF",
             f"   simulated   f0 {found.f_peak / 1e9:.3f} GHz  Q {found.q_width:.2f}  "
             f"(phase zero {found.f_phase / 1e9:.3f} GHz, slope Q {found.q_phase:.2f})"]
    for name, (frequency, q) in hand.items():
        lines.append(f"   {name:11s} f0 {frequency / 1e9:.3f} GHz  Q {q:.2f}")
    return "\n".join(lines), hand


@pytest.mark.parametrize("current", CURRENTS)
def test_hand_omega0_and_q_against_zin(points, current):
    point = points[current]
    text, hand = describe(point)
    print("\n" + text)
    for name in ("equation 2", "full model"):
        frequency, q = hand[name]
        assert inductor.within_factor(frequency, point.resonance.f_peak), f"{name} f0 is off by more than 2"
        assert inductor.within_factor(q, point.resonance.q_width), f"{name} Q is off by more than 2"


def test_middle_point_sizing(points):
    point = points[MIDDLE]
    assert 5 <= point.density_ratio(inductor.TEST_SIZING) <= 20
    assert point.devices["m1"].headroom >= 0.05
    assert point.devices["m3"].headroom >= 0.05
    assert point.resonance.f_peak == pytest.approx(2.44e9, rel=0.05)


def test_zin_rises_with_the_control_current(points):
    peaks = [points[current].resonance.f_peak for current in CURRENTS]
    assert peaks == sorted(peaks)
