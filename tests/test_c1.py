import math
import sys
from pathlib import Path

import pytest
import sympy

from namlay.errors import NamlayError
from namlay.size import admittance, kit, model
from namlay.size.model import C_P, g_m1, g_m3, g_m4, omega, s

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from model_cases import budget_of, synthetic_figures  # noqa: E402

OMEGA = 2 * math.pi * 2.44e9


def same(first, second):
    return sympy.simplify(first - second) == 0


# the bound of case C1

def inductive_susceptance():
    load = model.inductor_load(0, C_P).subs(s, sympy.I * omega)
    return -sympy.im(sympy.expand_complex(load))


def test_susceptance_is_the_one_of_case_c1():
    c1_text = g_m1 * (g_m3 - g_m4) * omega * C_P / (g_m3**2 + omega**2 * C_P**2)
    assert same(inductive_susceptance(), c1_text)


def test_susceptance_peaks_at_omega_c_p_equal_to_g_m3():
    susceptance = inductive_susceptance()
    assert sympy.solve(sympy.diff(susceptance, C_P), C_P) == [g_m3 / omega]
    assert same(susceptance.subs(C_P, g_m3 / omega), model.susceptance_bound())
    assert same(g_m1 / 2 - model.susceptance_bound(), g_m1 * g_m4 / (2 * g_m3))


@pytest.mark.parametrize("scale, resonates", [(0.99, True), (1.01, False)])
def test_capacitance_at_x_just_inside_and_just_past_the_bound(scale, resonates):
    values = {g_m1: 1e-3, g_m3: 1e-3, g_m4: 0.2e-3}
    bound = float(model.susceptance_bound().subs(values))
    assert bound == pytest.approx(0.4e-3)
    c_x = scale * bound / OMEGA
    network = model.inductor()
    admittance_at_x = network.admittance_at("x").subs({model.C_gs1: c_x, model.C_gs3: C_P, model.C_gs4: 0})
    imaginary = sympy.im(sympy.expand_complex(admittance_at_x.subs(values).subs(s, sympy.I * OMEGA)))
    roots = [root for root in sympy.solve(sympy.numer(sympy.together(imaginary)), C_P)
             if root.is_real and root > 0]
    assert bool(roots) is resonates
    for root in roots:
        assert float(imaginary.subs(C_P, root)) == pytest.approx(0, abs=1e-12)
    g_m1_needed, _ = admittance.requirement(scale * bound, 0.0, 0.8, 1.0)
    assert (g_m1_needed <= 1e-3) is resonates


# the candidates

@pytest.fixture(scope="module")
def rows():
    table = admittance.study(["a", "b", "c", "d"])
    print("\n" + "\n".join(admittance.lines(table)))
    return {row["figures"].key: row for row in table}


@pytest.mark.parametrize("key", ["a", "b", "c", "d"])
def test_model_against_ngspice(rows, key):
    for name, modelled, simulated in rows[key]["checks"]:
        assert abs(modelled - simulated) <= 0.05 * abs(simulated), f"{key} {name}: {modelled} against {simulated}"


def test_fig4_as_drawn_cannot_resonate_x_within_500_ua(rows):
    worst = admittance.worst(rows["a"]["resonate"])
    assert worst.supply > admittance.SUPPLY_LIMIT
    assert not rows["a"]["resonates"]


def test_fig4_as_drawn_never_reaches_the_node_q(rows):
    assert admittance.node_q(rows["a"]["figures"]) < admittance.WANTED_Q
    assert rows["a"]["at_q"] == [None, None]


def test_cancelling_the_termination_costs_more(rows):
    assert not rows["b"]["resonates"]
    assert rows["b"]["at_q"][1].supply > admittance.SUPPLY_LIMIT


def test_lead_candidate_resonates_x_within_500_ua(rows):
    assert rows["d"]["resonates"]
    assert admittance.worst(rows["d"]["resonate"]).supply <= admittance.SUPPLY_LIMIT


# the long-M3 lead, from specs/bpf_sizing.toml at its calibrated point

@pytest.fixture(scope="module")
def lead_row():
    row = admittance.study([admittance.LEAD_KEY])[0]
    print("\n" + "\n".join(admittance.lines([row])))
    return row


def test_lead_row_model_against_ngspice(lead_row):
    for name, modelled, simulated in lead_row["checks"]:
        assert abs(modelled - simulated) <= 0.05 * abs(simulated), f"{name}: {modelled} against {simulated}"


def test_long_m3_lead_resonates_within_500_ua_but_the_budget_does_not_close_at_q_12(lead_row):
    # the g_m and C budget leaves out M3's transcapacitance, which is where the lead's Q comes from
    assert lead_row["resonates"]
    assert not lead_row["closes"]


# budget arithmetic

def test_requirement_by_hand():
    # B' = 1.1 / (1 - 1/2 + 1/12) = 1.8857 mS, g_m1 = 1.8857 (1 + 4) / (0.8 x 2) = 5.893 mS
    g_m1_needed, negative = admittance.requirement(1e-3, 0.1e-3, 0.8, 2.0, wanted_q=12)
    assert g_m1_needed == pytest.approx(5.893e-3, rel=1e-3)
    assert negative == pytest.approx(0.8857e-3, rel=1e-3)
    assert admittance.requirement(1e-3, 0.1e-3, 0.8, 1.0)[0] == pytest.approx(2.5e-3)
    assert admittance.requirement(1e-3, 0.1e-3, 0.8, 2.0, wanted_q=12, stage=False) is None


@pytest.mark.parametrize("k, needs_stage", [(12.01, False), (11.99, True)])
def test_requirement_just_either_side_of_the_q_the_inductor_gives(k, needs_stage):
    _, negative = admittance.requirement(1e-3, 0.0, 0.8, k, wanted_q=12)
    assert (negative > 0) is needs_stage
    alone = admittance.requirement(1e-3, 0.0, 0.8, k, wanted_q=12, stage=False)
    assert (alone is None) is needs_stage


@pytest.mark.parametrize("b_x, g_x, loop, k", [(0.0, 0.0, 0.8, 1.0), (1e-3, -1e-4, 0.8, 1.0),
                                               (1e-3, 0.0, 0.0, 1.0), (1e-3, 0.0, 0.8, 0.0),
                                               (float("nan"), 0.0, 0.8, 1.0)])
def test_requirement_refuses_garbled_figures(b_x, g_x, loop, k):
    with pytest.raises(NamlayError):
        admittance.requirement(b_x, g_x, loop, k)


def test_budget_by_hand():
    figures = synthetic_figures()
    assert figures.loop == pytest.approx(0.8)
    # k = 1: g_m1 = 2.5 mS, 296 uA at 8.444 uS/uA, 2 x 1.25 x 296 x 1.05 = 777 uA, plus 1.25 x 10 + 50 uA
    assert admittance.budget(figures, "tt", wanted_q=None).supply == pytest.approx(839.7e-6, rel=1e-3)
    # at ss_hot 335 uA of M1 for 2.5 mS, and MI and MO scaled by 8.444 / 7.454 to hold their g_m
    assert admittance.budget(figures, "ss_hot", wanted_q=None).supply == pytest.approx(951.2e-6, rel=1e-3)
    # k = 2, Q 12: core 1832 uA, stage g_m = sqrt(2 omega 10 fF 0.886 mS) = 0.521 mS, 2 x 61.7 x 2.25 = 278 uA
    at_q = admittance.budget(figures, "tt", ks=[2.0])
    assert at_q.core == pytest.approx(1832e-6, rel=1e-3)
    assert at_q.stage == pytest.approx(277.7e-6, rel=1e-3)
    assert at_q.supply == pytest.approx(2172e-6, rel=1e-3)


@pytest.mark.parametrize("ks", [[1.5, 2.0, 3.0, 6.0], [6.0, 3.0, 2.0, 1.5]])
def test_budget_takes_the_least_supply_in_either_order(ks):
    figures = synthetic_figures()
    supplies = {k: admittance.budget(figures, "tt", ks=[k]).supply for k in ks}
    best = admittance.budget(figures, "tt", ks=ks)
    assert best.supply == min(supplies.values())
    assert best.k == min(supplies, key=supplies.get)


@pytest.mark.parametrize("supplies", [(300e-6, 400e-6), (400e-6, 300e-6)])
def test_worst_corner_in_either_order(supplies):
    assert admittance.worst([budget_of(value) for value in supplies]).supply == 400e-6


@pytest.mark.parametrize("supplies, inside", [((499.9e-6, 300e-6), True), ((300e-6, 499.9e-6), True),
                                              ((500.1e-6, 300e-6), False), ((300e-6, 500.1e-6), False)])
def test_supply_just_either_side_of_the_limit(supplies, inside):
    assert admittance.within_limit([budget_of(value) for value in supplies]) is inside


def test_worst_corner_of_an_unreachable_or_empty_set():
    assert admittance.worst([budget_of(300e-6), None]) is None
    assert not admittance.within_limit([budget_of(300e-6), None])
    with pytest.raises(NamlayError):
        admittance.worst([])


def test_unknown_candidate_fails():
    with pytest.raises(NamlayError):
        admittance.candidate("e")


# kit figures behind the currents

@pytest.mark.parametrize("corner", sorted(kit.FIGURES))
def test_committed_kit_figures_match_their_run(corner):
    measured = kit.measure(corner)
    for name, value in kit.FIGURES[corner].items():
        assert measured[name] == pytest.approx(value, rel=0.01), name
