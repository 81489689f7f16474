import math

import numpy
import pytest

from namlay.errors import NamlayError
from namlay.size import admittance, devices, inductor, model
from namlay.size.admittance import Candidate
from namlay.size.circuit import probe, run_op
from namlay.size.devices import small_signal

OMEGA = 2 * math.pi * admittance.FREQUENCY
M3_SKEW = ("m3", "transcapacitance")

# the schematic study's long-M3 example, alone with its test mirror, 45 uA and V_D 0.75 V
EXAMPLE = inductor.Sizing(m1=(1.69, 0.13, 1), m3=(3.275, 1.5, 1), m4=(1.685, 0.5, 1))
EXAMPLE_CONTROL = 45e-6
EXAMPLE_V_D = 0.75


def example_entry():
    return Candidate("ex", "long-M3 example alone", (), (),
                     core=tuple(inductor.parts(EXAMPLE, EXAMPLE_CONTROL, EXAMPLE_V_D)))


def skew_conductance_by_hand(result, load_p):
    """Conductance that M3's non-reciprocal charge puts on X, first order.

    With v_X = 1, P moves by about -g_m1 / Y_P. M3's drain row sees P through s delta / 2 and its
    source row sees X through -s delta / 2, where delta = C[d][s] - C[s][d], and the second reaches
    X again through g_m3 + g_mb3 + g_ds3. Together -j omega delta (g_m1 + g_m3 + g_mb3 + g_ds3) / (2 Y_P).
    """
    m1, m3 = small_signal(result, "m1"), small_signal(result, "m3")
    d, s = devices.TERMINALS.index("d"), devices.TERMINALS.index("s")
    delta = m3.charge[d][s] - m3.charge[s][d]
    through = m1.gm + m3.gm + m3.gmb + m3.gds
    return (-1j * OMEGA * delta * through / (2 * load_p)).real


@pytest.fixture(scope="module")
def lead():
    entry = admittance.lead_candidate()
    result = run_op(admittance.circuit(entry))
    return entry, result, admittance.enhancement(entry, result)


@pytest.fixture(scope="module")
def example():
    entry = example_entry()
    result = run_op(admittance.circuit(entry))
    return entry, result, admittance.enhancement(entry, result)


def switched(rows, off):
    return next(row for row in rows if row.off == off)


def gm_c_bound(entry, result, frequency):
    """B_P / G_P at P with X held, the inductor's own Q k in the g_m and C model, at frequency.

    In that model no node Q at X reaches k (it is at most k^3 / (1 + k^2) with G_X = 0), so a Q at X
    above it, or a negative one, is the enhancement.
    """
    load_p = admittance.circuit(entry).network(result).admittance_at_frequency("p", frequency, ["x"])
    return float(load_p.imag / load_p.real)


def enhanced(q, bound):
    return q is not None and (q < 0 or q > bound)


def agrees_with_ngspice(entry, every):
    _, pairs = admittance.check(entry)
    for name, modelled, simulated in pairs:
        assert abs(modelled - simulated) <= 0.05 * abs(simulated), f"{name}: {modelled} against {simulated}"

    # G at X is a small difference of large terms, so it gets a check of its own
    simulated = admittance.simulated_y_at_x(entry)
    assert every.y_x.real == pytest.approx(simulated.real, rel=0.25, abs=0.5e-6)

    # 1 / Q passes smoothly through zero where the node starts to oscillate, Q does not
    frequency, q = admittance.simulated_q_at_x(entry)
    assert every.f_x == pytest.approx(frequency, rel=0.01)
    assert 1 / every.q_x == pytest.approx(1 / q, rel=0.1, abs=0.01)


# the lead at its calibrated point, and the example sizes

@pytest.mark.parametrize("sizing", ["lead", "example"])
def test_model_against_ngspice_at_one_point(request, sizing):
    entry, _, rows = request.getfixturevalue(sizing)
    agrees_with_ngspice(entry, rows[0])


@pytest.mark.parametrize("sizing", ["lead", "example"])
@pytest.mark.parametrize("off, above", [((), True), ((M3_SKEW,), False)])
def test_q_at_x_either_side_of_the_gm_c_bound(request, sizing, off, above):
    entry, result, rows = request.getfixturevalue(sizing)
    row = switched(rows, off)
    q = row.q_x
    bound = gm_c_bound(entry, result, row.f_x or admittance.FREQUENCY)
    assert enhanced(q, bound) is above, f"Q at X {q} against {bound:.2f} with {off or 'every term on'}"


@pytest.mark.parametrize("sizing", ["lead", "example"])
def test_skew_conductance_by_hand(request, sizing):
    entry, result, rows = request.getfixturevalue(sizing)
    load_p = admittance.figures(entry, result).load_p
    modelled = rows[0].y_x.real - switched(rows, (M3_SKEW,)).y_x.real
    assert modelled == pytest.approx(skew_conductance_by_hand(result, load_p), rel=0.2)


# the example sizes alone

@pytest.mark.parametrize("nqs, above", [(False, True), (True, False)])
def test_example_nqs_charge_takes_most_of_the_q(example, nqs, above):
    # the stated value is half the Q at X of the quasi-static run
    entry = example[0]
    _, quasi_static = admittance.simulated_q_at_x(entry)
    _, q = admittance.simulated_q_at_x(entry, admittance.RF_DEVICES, nqs=nqs)
    assert enhanced(q, quasi_static / 2) is above, f"Q at X {q} against {quasi_static:.2f} quasi-static"


# the sizing file

def test_missing_sizing_fails(tmp_path):
    with pytest.raises(NamlayError, match="cannot read the filter sizing"):
        admittance.lead_candidate(path=tmp_path / "none.toml")


@pytest.mark.parametrize("text", ["ratio = = 4\n", "ratio = 4\n[m1]\nw = 2.0\n", "[m1]\nw = 2.0\nl = 0.13\nlength = 1\n"])
def test_garbled_sizing_fails(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(NamlayError):
        admittance.lead_candidate(path=path)


# resonance at X

def rlc(frequency, f0, q, conductance=1e-4):
    capacitance = q * abs(conductance) / (2 * math.pi * f0)
    inductance = 1 / ((2 * math.pi * f0) ** 2 * capacitance)
    omega = 2 * math.pi * numpy.asarray(frequency)
    return conductance + 1j * (omega * capacitance - 1 / (omega * inductance))


@pytest.mark.parametrize("q", [12.0, 3.0])
def test_resonance_q_of_a_parallel_rlc(q):
    # G 0.1 mS, C = Q G / omega0, L from omega0: Q = omega0 C / G
    frequency = numpy.geomspace(1e9, 5e9, 2001)
    f0, found = admittance.resonance_q(frequency, rlc(frequency, 2.44e9, q))
    assert f0 == pytest.approx(2.44e9, rel=1e-4)
    assert found == pytest.approx(q, rel=1e-3)


def test_resonance_q_is_negative_where_the_conductance_is():
    frequency = numpy.geomspace(1e9, 5e9, 2001)
    _, found = admittance.resonance_q(frequency, rlc(frequency, 2.44e9, 12.0, conductance=-1e-4))
    assert found == pytest.approx(-12.0, rel=1e-3)


@pytest.mark.parametrize("first, second, near, expected", [
    (2.0e9, 3.0e9, 2.2e9, 2.0e9), (2.0e9, 3.0e9, 2.8e9, 3.0e9),
    (3.0e9, 2.0e9, 2.2e9, 2.0e9), (3.0e9, 2.0e9, 2.8e9, 3.0e9)])
def test_resonance_nearest_the_wanted_frequency_in_either_order(first, second, near, expected):
    # two tanks of unequal Q (4 and 9), the susceptance falling back through zero between them
    frequency = numpy.geomspace(1e9, 5e9, 4001)
    low, high = sorted((first, second))
    q_of = {first: 4.0, second: 9.0}
    admittance_low = rlc(frequency, low, q_of[low])
    admittance_high = rlc(frequency, high, q_of[high])
    joined = numpy.where(frequency < math.sqrt(low * high), admittance_low, admittance_high)
    f0, q = admittance.resonance_q(frequency, joined, near=near)
    assert f0 == pytest.approx(expected, rel=1e-3)
    assert q == pytest.approx(q_of[expected], rel=1e-2)


@pytest.mark.parametrize("count, works", [(2, False), (3, True)])
def test_resonance_q_needs_three_points(count, works):
    frequency = numpy.geomspace(2.3e9, 2.6e9, count)
    values = rlc(frequency, 2.44e9, 5.0)
    if works:
        assert admittance.resonance_q(frequency, values)[0] == pytest.approx(2.44e9, rel=0.01)
    else:
        with pytest.raises(NamlayError):
            admittance.resonance_q(frequency, values)


@pytest.mark.parametrize("frequency, values", [
    ([1e9, 2e9, 3e9], [1e-4 - 1e-4j, float("nan"), 1e-4 + 1e-4j]),
    ([1e9, 3e9, 2e9], [1e-4 - 1e-4j, 1e-4, 1e-4 + 1e-4j]),
    ([1e9, 2e9], [1e-4 - 1e-4j, 1e-4 + 1e-4j, 1e-4]),
    ([1e9, 2e9, 3e9], [1e-4 + 1e-4j, 1e-4 + 2e-4j, 1e-4 + 3e-4j]),
])
def test_resonance_q_refuses_garbled_sweeps(frequency, values):
    with pytest.raises(NamlayError):
        admittance.resonance_q(frequency, values)


# switching terms off

def charge_device():
    # a saturated device, rows and columns g, d, s, b each summing to zero, C_dg - C_gd = 14 fF
    charge = ((42.0, -2.0, -38.0, -2.0), (-16.0, 3.0, 16.0, -3.0), (-23.0, 0.0, 26.0, -3.0), (-3.0, -1.0, -4.0, 8.0))
    charge = tuple(tuple(value * 1e-15 for value in row) for row in charge)
    return devices.SmallSignal(ids=40e-6, gm=2.4e-4, gds=1e-5, gmb=3e-5, cgs=38e-15, cgd=2e-15, cgb=2e-15,
                               cdb=3e-15, csb=3e-15, vds=0.45, vgs=0.6, vdsat=0.3, vth=0.45, charge=charge)


def sums(matrix):
    return [sum(row) for row in matrix] + [sum(column) for column in zip(*matrix)]


def test_transcapacitance_by_hand():
    device = charge_device()
    # PSP sign: C_dg = -dQ_d/dV_g = 16 fF, C_gd = 2 fF
    assert devices.transcapacitance(device, "d", "g") == pytest.approx(14e-15)
    assert devices.transcapacitance(device, "s", "g") == pytest.approx(23e-15 - 38e-15)
    assert devices.transcapacitance(device, "g", "d") == pytest.approx(-14e-15)


@pytest.mark.parametrize("term", ["transcapacitance", "cgd", "cgs"])
def test_switched_charge_still_conserves(term):
    assert max(abs(value) for value in sums(charge_device().charge)) < 1e-27
    reduced = devices.without(charge_device(), term)
    assert max(abs(value) for value in sums(reduced.charge)) < 1e-27


def test_reciprocal_part_drops_every_transcapacitance():
    reduced = devices.without(charge_device(), "transcapacitance")
    for row, column in (("d", "g"), ("s", "g"), ("d", "s"), ("b", "g")):
        assert devices.transcapacitance(reduced, row, column) == pytest.approx(0, abs=1e-30)
    assert reduced.charge[0][0] == charge_device().charge[0][0]


def test_cgd_off_leaves_the_skew_part():
    reduced = devices.without(charge_device(), "cgd")
    # reciprocal part (2 + 16) / 2 = 9 fF taken out, +-7 fF left
    assert reduced.charge[0][1] == pytest.approx(7e-15)
    assert reduced.charge[1][0] == pytest.approx(-7e-15)
    assert reduced.charge[0][0] == pytest.approx(33e-15)
    assert devices.transcapacitance(reduced, "d", "g") == pytest.approx(14e-15)


@pytest.mark.parametrize("term", ["gm", "gds", "gmb"])
def test_conductance_terms_off(term):
    assert getattr(devices.without(charge_device(), term), term) == 0.0


def test_unknown_term_or_garbled_device_fails():
    with pytest.raises(NamlayError):
        devices.without(charge_device(), "cdg")
    with pytest.raises(NamlayError):
        devices.without(devices.SmallSignal(1e-5, 1e-4, 1e-6, 1e-5, 1e-15, 1e-15, 1e-15, 1e-15, 1e-15, 0.3, 0.5,
                                            0.1, 0.4), "transcapacitance")
    with pytest.raises(NamlayError):
        devices.transcapacitance(charge_device(), "d", "d")


def test_switching_a_device_the_circuit_lacks_fails(example):
    entry, result, _ = example
    with pytest.raises(NamlayError):
        admittance.circuit(entry).network(result, [("mx", "gm")])
    with pytest.raises(NamlayError):
        admittance.simulated_q_at_x(entry, ["mx"])


def test_control_line_that_names_nothing_fails(example):
    bench = admittance.circuit(example[0])
    with pytest.raises(NamlayError, match="names no device or model"):
        probe(bench, "x", admittance.FREQUENCY, before=["altermod xnone:sg13g2_lv_nmos_psp_rf swnqs=0"])


def test_sweep_matches_the_single_point_solver(example):
    entry, result, _ = example
    network = admittance.circuit(entry).network(result)
    swept = admittance.sweep_admittance(network, "x", [admittance.FREQUENCY])[0]
    assert swept == pytest.approx(network.admittance_at_frequency("x", admittance.FREQUENCY), rel=1e-9)
    with pytest.raises(NamlayError):
        admittance.sweep_admittance(model.inductor(), "x", [admittance.FREQUENCY])
