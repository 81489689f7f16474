import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from namlay.bench import ai, calibrate
from namlay.errors import NamlayError
from namlay.sim import measure, ngspice

DEVICE = "@n.xdut.x{name}.nsg13_lv_nmos[{value}]"
HEADROOM_V = 0.050
HEADROOM_CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")


def device(name, value):
    return DEVICE.format(name=name, value=value)


# tuning law, equation (3) with B = 0

SLOPE_CURRENTS = np.geomspace(8e-6, 52e-6, 8)
THRESHOLD_ROUNDS = 3


def slope_control(currents):
    """V_D is set to V_T3 + V_T4 as the kit gives them at 30 uA, which is where the overdrive of M4
    (V_GS4 = V_D - V_GS3) and so B of equation (4) vanish. The threshold of M3 moves with V_P through
    the body effect, so the sum is taken three times, which settles it to within a millivolt."""
    threshold_sum = f"{device('m3', 'vth')} + {device('m4', 'vth')}"
    lines = ["alter iib dc=30u"]
    for _ in range(THRESHOLD_ROUNDS):
        lines += ["op", f"let vd_set = {threshold_sum}", "alter vvd dc = $&vd_set"]
    lines += ['echo "vd_set = $&vd_set"']
    for index, current in enumerate(currents):
        lines += [f"alter iib dc={current:.6g}", "op",
                  f"let im1_{index} = {device('m1', 'ids')}", f'echo "im1_{index} = $&im1_{index}"',
                  "ac dec 100 100meg 20g", "let zre = real(v(x))", "let zim = imag(v(x))",
                  f"wrdata slope_{index}.txt zre zim", "destroy all"]
    return "\n".join(lines)


def log_slope(x, y):
    return float(np.polyfit(np.log(x), np.log(y), 1)[0])


def test_log_slope_of_a_square_root_by_hand():
    currents = np.array([8e-6, 20e-6, 52e-6])
    assert log_slope(currents, 3e9 * np.sqrt(currents)) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.xfail(strict=True, reason=(
    "on the sizing of namlay size ai (trial 172), V_D at V_T3 + V_T4 is 0.468 V at tt, where Zin at X of ai "
    "resonates at 2.09, 1.97 and 0.90 GHz at 8, 10.5 and 13.7 uA and is never inductive between 0.1 and 20 GHz "
    "at the five currents above, so no slope can be taken"))
def test_resonance_tracks_the_root_of_the_control_current_near_2_vt(tmp_path):
    result = ai.run_deck(tmp_path, ngspice.corner("tt"), slope_control(SLOPE_CURRENTS))
    omega = np.array([2 * math.pi * measure.self_resonance_hz(*ai.read_zin(tmp_path / f"slope_{index}.txt"))
                      for index in range(SLOPE_CURRENTS.size)])
    m1_current = np.array([result[f"im1_{index}"] for index in range(SLOPE_CURRENTS.size)])
    slope = log_slope(SLOPE_CURRENTS, omega)

    print(f"V_D = V_T3 + V_T4 = {result['vd_set']:.3f} V at tt")
    for current, drain, value in zip(SLOPE_CURRENTS, m1_current, omega):
        print(f"  IB {current * 1e6:5.1f} uA  I(M1) {drain * 1e6:6.1f} uA  f0 {value / (2 * math.pi * 1e9):.3f} GHz")
    print(f"slope of log omega0 over log IB {slope:.3f}, over log I(M1) {log_slope(m1_current, omega):.3f}")
    assert slope == pytest.approx(0.5, abs=0.1)


# headroom of M1 and M3 over the V_D grid of the calibration

OP = {"vx": "v(x)", "vp": "v(p)", "vdsat1": device("m1", "vdss"), "vdsat3": device("m3", "vdss"),
      "im1": device("m1", "ids"), "im3": device("m3", "ids"),
      "gm3": device("m3", "gm"), "gm4": device("m4", "gm")}


def headroom_control(points):
    lines = []
    for index, (vd, current) in enumerate(points):
        lines += [f"alter vvd dc={vd:.6g}", f"alter iib dc={current:.6g}", "op"]
        for name, expression in OP.items():
            lines += [f"let {name}_{index} = {expression}", f'echo "{name}_{index} = $&{name}_{index}"']
    return "\n".join(lines)


def headroom_rows(result, corner, points):
    rows = []
    for index, (vd, current) in enumerate(points):
        op = {name: result[f"{name}_{index}"] for name in OP}
        rows.append({"corner": corner, "vd": vd, "ib": current, "m1": op["vp"] - op["vdsat1"],
                     "m3": op["vx"] - op["vp"] - op["vdsat3"], "ratio": op["gm4"] / op["gm3"]})
    return rows


WINDOW_CURRENTS = (10e-6, 25e-6, 45e-6)


@pytest.mark.xfail(strict=True, reason=(
    "at ff and 85 C no step of the V_D grid keeps 50 mV on both M1 and M3 of ai (best least margin 18, 12 and "
    "-4 mV at 10, 25 and 45 uA); the other four corners have windows of one to ten grid steps"))
def test_m1_and_m3_have_a_v_d_window_at_five_corners():
    """At each of the zin bench's three control currents some step of the calibration's V_D grid
    keeps 50 mV of V_DS - V_DSsat on both M1 and M3 of ai, at tt, ss_hot, ff_cold and the crossings
    ss at -40 C and ff at 85 C."""
    settings = calibrate.load()
    grid = np.linspace(*settings.vd_range, settings.vd_steps)
    points = [(vd, current) for current in WINDOW_CURRENTS for vd in grid]
    jobs = {name: ai.job(ngspice.corner(name), headroom_control(points)) for name in HEADROOM_CORNERS}
    with ThreadPoolExecutor(3) as pool:
        results = dict(zip(jobs, pool.map(ngspice.run, jobs.values())))
    for name, result in results.items():
        if result.failed:
            raise NamlayError(f"the headroom run at {name} failed: {result.failed}{result._why()}")

    print(f"{'corner':8s} {'IB (uA)':>8s} {'window (V)':>14s} {'best least margin (mV)':>24s}")
    empty = []
    for name in HEADROOM_CORNERS:
        rows = headroom_rows(results[name], name, points)
        for current in WINDOW_CURRENTS:
            mine = [row for row in rows if row["ib"] == current]
            inside = [row["vd"] for row in mine if min(row["m1"], row["m3"]) >= HEADROOM_V]
            best = max(mine, key=lambda row: min(row["m1"], row["m3"]))
            window = f"{inside[0]:.3f} to {inside[-1]:.3f}" if inside else "none"
            print(f"{name:8s} {current * 1e6:8.1f} {window:>14s} {min(best['m1'], best['m3']) * 1e3:17.0f} at {best['vd']:.3f}")
            if not inside:
                empty.append(f"{name} at {current * 1e6:.0f} uA")
    assert not empty, f"no V_D window at {', '.join(empty)}"
