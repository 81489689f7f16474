import math
import re

import numpy as np
import pytest

from namlay.bench import ai, bpf
from namlay.errors import NamlayError
from namlay.sim import ngspice
from namlay.sim.measure import (highest_inductive_hz, inductance_h, peak_quality, quality,
                                self_resonance_hz)

# the deck's sweep, ac dec 100 10meg 20g
SWEEP = 10 ** (7 + np.arange(331) / 100)

# 100 nH with 300 Ohm of loss, 30 fF across both
R, L, C = 300.0, 100e-9, 30e-15


def rlc(freq, r=R, l=L, c=C):
    """Series R-L in parallel with C."""
    omega = 2 * np.pi * np.asarray(freq)
    return (r + 1j * omega * l) / (1 - omega ** 2 * l * c + 1j * omega * r * c)


def write_zin(path, freq, z):
    np.savetxt(path, np.column_stack([freq, z.real, freq, z.imag]))


# a hand-calculated R-L || C

def test_self_resonance_of_the_rlc_by_hand():
    # Im(Z) vanishes where omega^2 = 1 / (L C) - (R / L)^2, at 2.866 GHz
    exact = math.sqrt(1 / (L * C) - (R / L) ** 2) / (2 * math.pi)
    assert self_resonance_hz(SWEEP, rlc(SWEEP)) == pytest.approx(exact, rel=1e-3)
    assert highest_inductive_hz(SWEEP, rlc(SWEEP)) == pytest.approx(exact, rel=1e-3)


def test_inductance_of_the_rlc_by_hand():
    # far below resonance Im(Z) / omega is L - R^2 C, 97.3 nH
    assert inductance_h(SWEEP, rlc(SWEEP), 10e6) == pytest.approx(L - R ** 2 * C, rel=1e-3)

    # at 2.44 GHz the resonance lifts it to 253 nH
    omega = 2 * math.pi * 2.44e9
    detune = 1 - omega ** 2 * L * C
    exact = (L * detune - R ** 2 * C) / (detune ** 2 + (omega * R * C) ** 2)
    assert exact * 1e9 == pytest.approx(252.7, abs=0.1)
    assert inductance_h(SWEEP, rlc(SWEEP), 2.44e9) == pytest.approx(exact, rel=0.01)


def test_quality_of_the_rlc_by_hand():
    # Q = omega (L (1 - omega^2 L C) - R^2 C) / R, which peaks where omega^2 = (L - R^2 C) / (3 L^2 C)
    omega = 2 * math.pi * 2.44e9
    assert quality(SWEEP, rlc(SWEEP), 2.44e9) == pytest.approx(
        omega * (L * (1 - omega ** 2 * L * C) - R ** 2 * C) / R, rel=0.01)

    peak_omega = math.sqrt((L - R ** 2 * C) / (3 * L ** 2 * C))
    peak, at = peak_quality(SWEEP, rlc(SWEEP))
    assert peak == pytest.approx(2 / 3 * peak_omega * (L - R ** 2 * C) / R, rel=1e-3)
    assert at == pytest.approx(peak_omega / (2 * math.pi), rel=0.025)


# one step past each limit

def test_highest_inductive_just_past_the_end_of_the_sweep():
    freq = np.array([1e9, 2e9, 3e9])
    with pytest.raises(NamlayError, match="still inductive at the end"):
        highest_inductive_hz(freq, np.array([1 + 1j, 1 + 1j, 1 + 1e-6j]))
    assert 2e9 < highest_inductive_hz(freq, np.array([1 + 1j, 1 + 1j, 1 - 1e-6j])) < 3e9


def test_self_resonance_in_the_last_step_and_past_it():
    freq = np.array([1e9, 2e9, 3e9])
    assert 2e9 < self_resonance_hz(freq, np.array([1 + 1j, 1 + 1j, 1 - 1e-6j])) < 3e9
    with pytest.raises(NamlayError, match="no self-resonance"):
        self_resonance_hz(freq, np.array([1 + 1j, 1 + 1j, 1 + 1e-6j]))


def test_never_inductive():
    freq = np.array([1e9, 2e9, 3e9])
    with pytest.raises(NamlayError, match="never inductive"):
        highest_inductive_hz(freq, np.array([1 - 1j, 1 - 1j, 1 - 1j]))


@pytest.mark.parametrize("at, inside", [(20e6, True), (19.9e6, False), (19.95e9, True), (20.1e9, False)])
def test_figures_at_the_edges_of_the_sweep(at, inside):
    freq = np.geomspace(20e6, 19.95e9, 301)
    if inside:
        assert inductance_h(freq, rlc(freq), at) != 0
        assert quality(freq, rlc(freq), at) != 0
    else:
        with pytest.raises(NamlayError, match="outside the sweep"):
            inductance_h(freq, rlc(freq), at)


@pytest.mark.parametrize("real, bounded", [(1e-6, True), (0.0, False)])
def test_peak_quality_with_the_loss_just_above_and_at_zero(real, bounded):
    freq = np.array([1e9, 2e9, 3e9, 4e9])
    z = np.array([1 + 1j, real + 1j, 1 + 1j, 1 - 1j])
    if bounded:
        assert peak_quality(freq, z) == (1e6, 2e9)
    else:
        with pytest.raises(NamlayError, match="peak Q is unbounded"):
            peak_quality(freq, z)


# first, last and largest

def test_first_and_last_fall_of_two_resonances():
    # capacitive at the bottom, then inductive, capacitive, inductive and capacitive again
    freq = np.array([1e9, 2e9, 3e9, 4e9, 5e9, 6e9])
    z = 100 + 1j * np.array([-1, 1, -1, 1, 1, -1])
    assert 2e9 < self_resonance_hz(freq, z) < 3e9
    assert 5e9 < highest_inductive_hz(freq, z) < 6e9


@pytest.mark.parametrize("heights, where", [((3, 2), 2e9), ((2, 3), 4e9)])
def test_peak_quality_takes_the_larger_of_two_peaks(heights, where):
    freq = np.array([1e9, 2e9, 3e9, 4e9, 5e9, 6e9])
    z = 1 + 1j * np.array([1, heights[0], 1, heights[1], 1, -1])
    assert peak_quality(freq, z) == (max(heights), where)


def test_peak_quality_looks_no_further_than_the_self_resonance():
    freq = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    z = 1 + 1j * np.array([1, 2, -1, 9, -1])
    assert peak_quality(freq, z) == (2, 2e9)


# bad input

@pytest.mark.parametrize("freq, z, message", [
    ([1e9, 2e9, 3e9], [1.0, 2.0, 3.0], "must be complex"),
    ([1e9, 1e9, 3e9], [1j, 1j, -1j], "rise strictly"),
    ([0.0, 2e9, 3e9], [1j, 1j, -1j], "positive"),
    ([1e9, 2e9, 3e9], [1j, complex("nan"), -1j], "non-finite"),
    ([1e9, 2e9, 3e9], [1j, -1j], "has 2 points"),
    ([1e9, 2e9], [1j, -1j], "at least 3"),
])
def test_figures_refuse_bad_input(freq, z, message):
    with pytest.raises(NamlayError, match=message):
        self_resonance_hz(freq, np.array(z))


# post script

def test_post_reads_each_current_by_hand(tmp_path):
    inductances = {"low": 150e-9, "mid": 100e-9, "high": 60e-9}
    for run, inductance in inductances.items():
        write_zin(tmp_path / f"zin_{run}.txt", SWEEP, rlc(SWEEP, l=inductance))
    figures = ai.post_zin(tmp_path)

    for run, inductance in inductances.items():
        exact = math.sqrt(1 / (inductance * C) - (R / inductance) ** 2) / (2 * math.pi)
        assert figures[f"f0_{run}_ghz"] == pytest.approx(exact / 1e9, rel=1e-3)
        assert figures[f"f_ind_max_{run}_ghz"] == pytest.approx(exact / 1e9, rel=1e-3)
    assert set(figures) == {f"{name}_{run}{unit}" for run in inductances
                            for name, unit in (("f0", "_ghz"), ("q", ""), ("q_max", ""), ("q_max", "_ghz"),
                                               ("l", "_nh"), ("f_ind_max", "_ghz"))}


def test_post_leaves_out_an_unbounded_peak_q(tmp_path):
    # a negative loss of -100 Ohm in series with the inductor
    for run in ai.RUNS:
        write_zin(tmp_path / f"zin_{run}.txt", SWEEP, rlc(SWEEP, r=-100.0 if run == "mid" else R))
    figures = ai.post_zin(tmp_path)
    assert "q_max_mid" not in figures and "q_max_low" in figures
    assert figures["f0_mid_ghz"] == pytest.approx(math.sqrt(1 / (L * C) - (100 / L) ** 2) / (2 * math.pi * 1e9),
                                                  rel=1e-3)


@pytest.mark.parametrize("damage, message", [
    ("missing", "wrote no"),
    ("garbled", "garbled"),
    ("columns", "expected at least 3 rows of 4 columns"),
    ("frequencies", "two different frequency columns"),
    ("no resonance", "zin_mid.txt: Zin has no self-resonance"),
])
def test_post_refuses_missing_or_garbled_files(tmp_path, damage, message):
    for run in ai.RUNS:
        write_zin(tmp_path / f"zin_{run}.txt", SWEEP, rlc(SWEEP))
    path = tmp_path / "zin_mid.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text("1e7 1 1e7 x\n2e7 1 2e7 1\n")
    elif damage == "columns":
        np.savetxt(path, np.column_stack([SWEEP, SWEEP]))
    elif damage == "frequencies":
        write_zin(path, SWEEP, rlc(SWEEP))
        data = np.loadtxt(path)
        data[5, 2] *= 1.01
        np.savetxt(path, data)
    else:
        write_zin(path, SWEEP, rlc(SWEEP, l=1e-12))
    with pytest.raises(NamlayError, match=message):
        ai.post_zin(tmp_path)


def test_post_command_prints_the_figures(tmp_path, run_namlay):
    for run in ai.RUNS:
        write_zin(tmp_path / f"zin_{run}.txt", SWEEP, rlc(SWEEP))
    done = run_namlay("bench", "post", "zin", "--folder", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert ngspice.parse_figures(done.stdout)["f_ind_max_mid_ghz"] == pytest.approx(2.866, rel=1e-3)


# the deck and its V_D

def test_deck_is_split_with_v_d_left_as_a_parameter():
    deck = ai.read_deck()
    assert "VVD VD 0 dc {vd_set}" in deck.netlist and "$ROOT" not in deck.netlist
    assert "XDUT X P VD G VDD 0 ai" in deck.netlist
    assert "num_threads" not in deck.control and deck.control.count("wrdata") == 3


@pytest.mark.parametrize("text, message", [
    ("title\nR1 a 0 1k\n.end\n", "no .control"),
    ("title\n.include $ROOT/specs/none.spi\n.control\nop\n.endc\n.end\n", "cannot be read"),
])
def test_deck_refuses_a_bad_deck(tmp_path, text, message):
    path = tmp_path / "bad.sp"
    path.write_text(text)
    with pytest.raises(NamlayError, match=message):
        ai.read_deck(path)


def write_points(path, **vd):
    lines = []
    for corner, value in vd.items():
        lines += [f"[{corner}]", f"vd = {value}", "ib1 = 2e-05", "ib2 = 1.16e-05", ""]
    path.write_text("\n".join(lines))
    return path


def deck_vd(zin):
    text = ngspice.deck(zin.job(), "models")
    found = re.findall(r"^\.param vd_set=(\S+)$", text, re.M)
    assert len(found) == 1, text
    return float(found[0]), text


@pytest.mark.parametrize("tt_vd, ss_hot_vd", [(0.7, 0.8), (0.8, 0.7)])
def test_each_corner_gets_its_own_v_d_in_the_deck(tmp_path, tt_vd, ss_hot_vd):
    points = write_points(tmp_path / "corners.toml", tt=tt_vd, ss_hot=ss_hot_vd)
    tt, tt_text = deck_vd(ai.ZinBench("tt", points=points))
    ss_hot, ss_hot_text = deck_vd(ai.ZinBench("ss_hot", points=points))
    assert (tt, ss_hot) == (tt_vd, ss_hot_vd)
    assert tt_text != ss_hot_text


@pytest.mark.parametrize("tt_vd, ss_hot_vd", [(0.7, 0.8), (0.8, 0.7)])
def test_each_corner_runs_at_its_own_v_d(tmp_path, tt_vd, ss_hot_vd):
    points = write_points(tmp_path / "corners.toml", tt=tt_vd, ss_hot=ss_hot_vd)
    seen = {corner: ai.ZinBench(corner, tmp_path / corner, points=points).figures()["vd_v"]
            for corner in ("tt", "ss_hot")}
    assert seen == {"tt": pytest.approx(tt_vd, abs=1e-9), "ss_hot": pytest.approx(ss_hot_vd, abs=1e-9)}


def test_committed_corners_reach_the_deck():
    for corner in ("tt", "ss_hot", "ff_cold"):
        assert deck_vd(ai.ZinBench(corner))[0] == bpf.read_corner_point(corner)[0]


def test_corner_missing_from_the_file_fails(tmp_path):
    points = write_points(tmp_path / "corners.toml", tt=0.7)
    with pytest.raises(NamlayError, match="has no point for corner 'ss_hot'"):
        ai.ZinBench("ss_hot", points=points).job()


@pytest.mark.parametrize("text, message", [
    ("[tt]\nvd = 0.7x\nib1 = 2e-05\nib2 = 1e-05\n", "cannot read the corner points"),
    ("[tt]\nvd = \"high\"\nib1 = 2e-05\nib2 = 1e-05\n", "incomplete or garbled"),
    ("[tt]\nib1 = 2e-05\nib2 = 1e-05\n", "incomplete or garbled"),
    ("[tt]\nvd = -0.7\nib1 = 2e-05\nib2 = 1e-05\n", "out of range"),
])
def test_garbled_corner_file_fails(tmp_path, text, message):
    points = tmp_path / "corners.toml"
    points.write_text(text)
    with pytest.raises(NamlayError, match=message):
        ai.ZinBench("tt", points=points).job()


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(NamlayError, match="cannot read the corner points"):
        ai.ZinBench("tt", points=tmp_path / "none.toml").job()


# the command

def test_zin_command_at_tt_prints_the_figures_at_the_committed_v_d(run_namlay):
    done = run_namlay("bench", "zin", "--corner", "tt")
    assert done.returncode == 0, done.stderr
    figures = ngspice.parse_figures(done.stdout)
    print("  ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
    assert figures["vd_v"] == pytest.approx(bpf.read_corner_point("tt")[0], abs=1e-9)
    for run in ai.RUNS:
        assert f"f_ind_max_{run}_ghz" in figures and f"l_{run}_nh" in figures
    assert figures["f_ind_max_mid_ghz"] > 2.44


@pytest.mark.parametrize("corner, message", [
    ("warm", "unknown corner 'warm'"),
    ("ss_cold", "has no point for corner 'ss_cold'"),
])
def test_zin_command_refuses_a_corner_without_a_point(run_namlay, corner, message):
    done = run_namlay("bench", "zin", "--corner", corner)
    assert done.returncode == 1
    assert message in done.stderr
    assert "f_ind_max" not in done.stdout


def signoff_run(tmp_path, monkeypatch, corner):
    """What signoff gives a command bench: a header of models at the corner, the cell's netlist and
    a run folder."""
    models = ngspice.kit_root() / "models"
    header = tmp_path / "header.spice"
    header.write_text("\n".join([*ngspice.corner(corner).library_lines(models), ".param vdd=1.2", ""]))
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ai.CELLS[0]))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def test_zin_command_under_signoff_takes_the_corner_from_its_variable(tmp_path, monkeypatch, run_namlay):
    folder = signoff_run(tmp_path, monkeypatch, "ss_hot")
    done = run_namlay("bench", "zin")
    assert done.returncode == 0, done.stderr
    assert ngspice.parse_figures(done.stdout)["vd_v"] == pytest.approx(bpf.read_corner_point("ss_hot")[0], abs=1e-9)
    assert (folder / "zin_mid.txt").is_file() and (folder / "deck.cir").is_file()


def test_zin_command_under_signoff_refuses_a_corner_missing_from_the_file(tmp_path, monkeypatch, run_namlay):
    folder = signoff_run(tmp_path, monkeypatch, "ss_cold")
    done = run_namlay("bench", "zin")
    assert done.returncode == 1
    assert "has no point for corner 'ss_cold'" in done.stderr
    assert not (folder / "deck.cir").exists()


def test_zin_command_outside_signoff_says_so(monkeypatch, run_namlay):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    done = run_namlay("bench", "zin")
    assert done.returncode == 1
    assert "not run by signoff" in done.stderr
