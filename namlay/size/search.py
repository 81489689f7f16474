"""Random search of the filter sizing with the kit's RF model (NQS), run as python -m namlay.size.search."""

import argparse
import math
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, fields
from pathlib import Path

from namlay.size import filter as bpf
from namlay.size import study
from namlay.size.filter import Mos

SEED = 20261224
SCREEN_TRIALS = 40
DRAW_SPREAD = 0.3
START_GATE_OHM = 10e3
FINALISTS = 6
LOCAL_ROUNDS = 5
LOCAL_TRIALS = 12
WORKERS = 4

CORNERS = ("tt", "ss_hot", "ff_cold")
# ss_hot is the slowest corner and the one that fails first, so the screen runs there
SCREEN_CORNER = "ss_hot"
SCREEN_GRID = (11, 12)
CORNER_GRID = (21, 12)

# a corner scores its best usable gain, capped where the calibration would stop anyway
GAIN_CAP_DB = 16.0
# points out of band lose this many dB per GHz of distance from 2.44 GHz
DETUNE_DB_PER_GHZ = 40.0
FAILED = -40.0
GRID_UM = 0.005


def draw(rng, base):
    """A wide neighbour of the start, with the cmim at P switched on in some draws."""
    sizing = nudge(rng, base, DRAW_SPREAD)
    if rng.random() < 0.3:
        sizing = sizing.but(c_p_side=round(rng.uniform(2.0, 6.0), 1))
    return sizing


def nudge(rng, sizing, spread=0.15):
    """A neighbour of the sizing, each size and value moved by up to the spread."""
    def move(value, low, high, digits=2):
        return round(min(high, max(low, value * math.exp(rng.uniform(-spread, spread)))), digits)

    def device(mos, w_range, l_range):
        length = mos.l if l_range[0] == l_range[1] else round(move(mos.l, *l_range, 4) / GRID_UM) * GRID_UM
        return Mos(move(mos.w, *w_range), round(length, 3), mos.ng)

    s = sizing
    return s.but(
        m1=device(s.m1, (0.5, 12.0), (0.13, 0.3)),
        m3=device(s.m3, (0.5, 16.0), (0.13, 1.5)),
        m4=device(s.m4, (0.2, 4.0), (0.13, 0.8)),
        mi=device(s.mi, (0.5, 4.0), (0.13, 0.5)),
        mo=device(s.mo, (0.5, 4.0), (0.13, 0.13)),
        mirror=device(s.mirror, (0.3, 1.5), (0.3, 0.3)),
        r_out=move(s.r_out, 3e3, 15e3, -2),
        r_gate=move(s.r_gate, 1e3, 60e3, -2) if s.r_gate else 0.0,
        c_p_side=move(s.c_p_side, 1.5, 10.0, 1) if s.c_p_side else 0.0,
        ib_ratio=move(s.ib_ratio, 0.3, 1.0),
    )


def grid(sizing, corner, shape):
    vd_count, ib_count = shape
    points = [(vd, ib, ib * sizing.ib_ratio)
              for vd in study._steps(*study.VD_RANGE, vd_count)
              for ib in study._steps(*study.IB_RANGE, ib_count)]
    return study.sweep(sizing, corner, points, f"search-{corner}")


def corner_score(points):
    """Best usable gain in band, or a detuned score from the stable points with headroom."""
    usable = [point for point in points if point.usable(study.SUPPLY_CAP_A)]
    if usable:
        return min(GAIN_CAP_DB, max(point.passband.gain_db for point in usable)), True

    near = [point for point in points
            if not point.problem and point.passband and not point.passband.dead and point.delay_s > 0
            and min(point.headroom) >= study.HEADROOM_V and point.op["idd"] <= study.SUPPLY_CAP_A]
    if not near:
        return FAILED, False
    return max(min(GAIN_CAP_DB, point.passband.gain_db)
               - DETUNE_DB_PER_GHZ * abs(point.passband.f0_hz - study.CENTRE_HZ) / 1e9
               for point in near), False


def score(sizing, corners, shape):
    found = {}
    for corner in corners:
        try:
            found[corner] = corner_score(grid(sizing, corner, shape))
        except Exception as error:  # a sizing that ngspice cannot solve is a bad sizing, not a stop
            print(f"    {corner} failed: {str(error).splitlines()[0][:120]}", flush=True)
            found[corner] = (FAILED, False)
    return min(value for value, _ in found.values()), found


def describe(sizing):
    s = sizing
    return (f"M1 {s.m1.w}/{s.m1.l} M3 {s.m3.w}/{s.m3.l} M4 {s.m4.w}/{s.m4.l} MI {s.mi.w} MO {s.mo.w} "
            f"mirror {s.mirror.w} RO {s.r_out:.0f} RG {s.r_gate:.0f} CP {s.c_p_side} ratio {s.ib_ratio}")


def toml_text(sizing):
    values = asdict(sizing)
    lines = []
    for field in fields(sizing):
        if not isinstance(values[field.name], dict):
            lines.append(f"{field.name} = {values[field.name]!r}")
    for field in fields(sizing):
        if isinstance(values[field.name], dict):
            lines += ["", f"[{field.name}]"] + [f"{key} = {value!r}" for key, value in values[field.name].items()]
    return "\n".join(lines) + "\n"


def evaluate(sizings, corners, shape, label):
    def one(item):
        index, sizing = item
        total, found = score(sizing, corners, shape)
        parts = "  ".join(f"{corner} {value:6.1f}{'' if ok else '*'}" for corner, (value, ok) in found.items())
        print(f"  {label} {index:3d}: {total:6.1f}   {parts}   {describe(sizing)}", flush=True)
        return total, sizing

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, enumerate(sizings)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start", default=None, help="sizing the draws start from (default: the committed one)")
    parser.add_argument("--out", default="search", help="folder for the best sizings")
    options = parser.parse_args(argv)

    rng = random.Random(SEED)
    base = bpf.load(options.start) if options.start else bpf.load()
    base = base.but(rfmode=1, r_gate=base.r_gate or START_GATE_OHM)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    # screen at one corner
    print(f"screen: {SCREEN_TRIALS} sizings at {SCREEN_CORNER}, seed {SEED}", flush=True)
    drawn = [base] + [draw(rng, base) for _ in range(SCREEN_TRIALS - 1)]
    screened = sorted(evaluate(drawn, (SCREEN_CORNER,), SCREEN_GRID, "screen"), key=lambda item: -item[0])

    # three corners
    print(f"corners: the best {FINALISTS} at {', '.join(CORNERS)}", flush=True)
    finalists = [sizing for _, sizing in screened[:FINALISTS]]
    ranked = sorted(evaluate(finalists, CORNERS, CORNER_GRID, "corners"), key=lambda item: -item[0])

    # local search around the leader
    for round_index in range(LOCAL_ROUNDS):
        leader_score, leader = ranked[0]
        print(f"local round {round_index + 1}: {LOCAL_TRIALS} neighbours of a sizing at {leader_score:.1f}", flush=True)
        neighbours = [nudge(rng, leader) for _ in range(LOCAL_TRIALS)]
        ranked = sorted(ranked + evaluate(neighbours, CORNERS, CORNER_GRID, f"local{round_index + 1}"),
                        key=lambda item: -item[0])

    for place, (total, sizing) in enumerate(ranked[:5]):
        (out / f"rank{place + 1}.toml").write_text(f"# search score {total:.2f} dB\n" + toml_text(sizing))
    print(f"best {ranked[0][0]:.1f} dB: {describe(ranked[0][1])}", flush=True)
    tried = SCREEN_TRIALS + FINALISTS + LOCAL_ROUNDS * LOCAL_TRIALS
    print(f"{tried} evaluations, sizings written to {out}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
