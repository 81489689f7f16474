import pytest
import sympy

from namlay.errors import NamlayError
from namlay.size import model
from namlay.size.model import (C_P, C_X, C_gd1, C_gd3, C_gd4, C_gs1, C_gs3, C_gs4, C_o, I, K_1, K_3, K_4, V_D,
                               V_T, g_ds1, g_ds3, g_ds4, g_m1, g_m3, g_m4, g_mb3, g_o, s)

C_34 = C_gs3 + C_gs4
LETTER_DENOMINATOR = C_gs1 * C_34 * s**2 + C_gs1 * g_m3 * s + g_m1 * (g_m3 - g_m4)


def same(first, second):
    return sympy.simplify(first - second) == 0


# our nodal analysis against the letter

def test_impedance_at_x_is_equation_1_plus_the_dropped_g_m3_term():
    z_x = model.inductor().impedance("x")
    assert same(z_x, (C_34 * s + g_m3) / LETTER_DENOMINATOR)
    assert same(z_x - g_m3 / LETTER_DENOMINATOR, model.letter_impedance())


def test_impedance_at_p_is_s_c_gs1_over_the_same_denominator():
    z_p = model.inductor().impedance("p")
    assert same(z_p, C_gs1 * s / LETTER_DENOMINATOR)
    assert not same(z_p, model.letter_impedance())


def test_admittance_at_x_by_hand():
    # current into X: s C_gs1 v_X + (g_m3 - g_m4) g_m1 v_X / (g_m3 + s C_34), from KCL at P
    by_hand = s * C_gs1 + g_m1 * (g_m3 - g_m4) / (g_m3 + s * C_34)
    assert same(model.inductor().admittance_at("x"), by_hand)
    assert same(model.inductor_load(C_gs1, C_34), by_hand)


def test_equation_2_from_the_denominator():
    a, b, c = (LETTER_DENOMINATOR.coeff(s, power) for power in (2, 1, 0))
    assert same(model.letter_omega0_squared(), c / a)
    assert same(model.letter_q(), sympy.sqrt(a * c) / b)


def test_full_model_falls_back_to_the_letters_circuit():
    z_full = model.inductor(full=True).impedance("x")
    dropped = {symbol: 0 for symbol in (C_gd1, C_gd3, C_gd4, g_ds1, g_ds3, g_ds4, g_mb3, g_o, C_o, C_X, C_P)}
    assert same(z_full.subs(dropped), model.inductor().impedance("x"))


def test_full_model_keeps_every_added_term():
    z_full = model.inductor(full=True).impedance("x")
    for symbol in (C_gd1, C_gd3, C_gd4, g_ds1, g_ds3, g_ds4, g_mb3, g_o, C_o, C_X, C_P):
        assert symbol in z_full.free_symbols


def test_capacitance_at_nodes():
    network = model.inductor(full=True)
    assert same(model.node_capacitance(network, "x"), C_gs1 + C_gd1 + C_gd3 + C_gd4 + C_o + C_X)
    assert same(model.node_capacitance(network, "p"), C_gs3 + C_gs4 + C_gd1 + C_gd4 + C_P)


# square law

def test_square_law_turns_equation_2_into_equation_3_for_omega0():
    omega0_squared, _ = model.letter_tuning()
    assert same(model.letter_omega0_squared().subs(model.square_law()), omega0_squared)


def test_square_law_gives_q_with_the_d_that_follows_from_equation_2():
    _, b, _ = model.letter_constants()
    d = sympy.sqrt(C_34 / C_gs1) * sympy.sqrt((K_3 + K_4) / K_3) * (K_1 / K_3) ** sympy.Rational(1, 4)
    q_squared = model.letter_q().subs(model.square_law()) ** 2
    assert same(q_squared, d**2 * (1 - b / sympy.sqrt(I)))


@pytest.mark.xfail(strict=True, reason="the letter prints D 2 (K3/K1)^(1/4) times smaller than equation (2) "
                                       "gives under the square law, so its Q of equation (3) does not follow")
def test_square_law_gives_q_of_equation_3_with_the_letters_d():
    _, q = model.letter_tuning()
    assert same(model.letter_q().subs(model.square_law()) ** 2, q**2)


def test_letters_d_differs_by_the_stated_factor():
    _, q = model.letter_tuning()
    ratio = sympy.simplify(model.letter_q().subs(model.square_law()) ** 2 / q**2)
    assert same(ratio, 4 * sympy.sqrt(K_3) / sympy.sqrt(K_1))


def test_b_vanishes_at_two_threshold_voltages():
    omega0_squared, q = model.letter_tuning()
    at_two_vt = {V_D: 2 * V_T}
    _, b, d = model.letter_constants()
    assert b.subs(at_two_vt) == 0
    assert same(omega0_squared.subs(at_two_vt), model.letter_constants()[0].subs(at_two_vt) * I)
    assert same(q.subs(at_two_vt), d)


def test_square_law_numbers_by_hand():
    # K = 1 mA/V^2 for all, I = 100 uA, V_T = 0.4 V, V_D = 1.3 V: V_GS3 = 0.7162 V, V_GS4 = 0.5838 V
    values = {K_1: 1e-3, K_3: 1e-3, K_4: 1e-3, I: 100e-6, V_T: 0.4, V_D: 1.3}
    law = {key: float(value.subs(values)) for key, value in model.square_law().items()}
    assert law[g_m1] == pytest.approx(0.6325e-3, rel=1e-3)
    assert law[g_m3] == pytest.approx(0.6325e-3, rel=1e-3)
    assert law[g_m4] == pytest.approx(0.3675e-3, rel=1e-3)


# network stamps

def test_gyrator_gives_a_positive_inductance():
    gyration, capacitance = 1e-3, 100e-15
    network = model.Network(["a", "b"])
    network.transconductance("a", "0", "b", "0", gyration)
    network.transconductance("0", "b", "a", "0", gyration)
    network.admittance("b", "0", s * capacitance)
    assert same(network.impedance("a"), s * capacitance / gyration**2)


def test_divider_by_hand():
    network = model.Network(["a", "b"])
    network.admittance("a", "b", 1 / sympy.Integer(1000))
    network.admittance("b", "0", 1 / sympy.Integer(3000))
    assert same(network.impedance("a"), 4000)
    assert same(network.impedance("b"), 3000)


def test_admittance_at_frequency_matches_the_symbolic_answer():
    network = model.Network(["a", "b"])
    network.admittance("a", "b", 1e-3)
    network.admittance("b", "0", s * 50e-15)
    frequency = 2.44e9
    symbolic = model.at_frequency(network.admittance_at("a"), {}, frequency)
    assert network.admittance_at_frequency("a", frequency) == pytest.approx(symbolic)
    assert network.admittance_at_frequency("a", frequency, held=["b"]) == pytest.approx(1e-3)


def test_charge_matrix_stamp_by_hand():
    charge = ((3, -1, -2, 0), (-1, 1, 0, 0), (-2, 0, 2, 0), (0, 0, 0, 0))
    network = model.Network(["g", "d"])
    network.mos("g", "d", "0", gm=0, charge=charge)
    assert network.matrix == sympy.Matrix([[3 * s, -s], [-s, s]])


def test_network_refuses_unknown_and_repeated_nodes():
    with pytest.raises(NamlayError):
        model.Network(["x", "x"])
    network = model.inductor()
    with pytest.raises(NamlayError):
        network.impedance("y")
    with pytest.raises(NamlayError):
        network.admittance_at_frequency("x", 1e9, held=["q"])


def test_missing_values_fail():
    with pytest.raises(NamlayError, match="g_m3"):
        model.at_frequency(model.inductor_load(10e-15, 100e-15), {g_m1: 1e-3, g_m4: 0}, 2.44e9)
    network = model.inductor()
    with pytest.raises(NamlayError):
        network.admittance_at_frequency("x", 2.44e9)


def test_singular_network_fails():
    network = model.Network(["a", "b"])
    network.admittance("a", "0", 1e-3)
    with pytest.raises(NamlayError):
        network.admittance_at_frequency("a", 1e9)
