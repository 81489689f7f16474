"""Sizing of the cap_cmim unit array."""

import math

from namlay.errors import NamlayError
from namlay.units import GRID_UM

KINDS = ("cap_cmim",)

# cmim_core in capacitors_mod.lib at cap_typ, per um^2 and per um of edge
AREA_FF = 1.5
EDGE_FF = 0.04

# MIM.a asks for 1.14 um, but a 1.14 um square is 1.2996 um^2 and fails MIM.f (1.3 um^2)
MIN_SIDE = 1.145
MAX_SIDE = 20.0

# the PCell puts one Vmim column per 1.26 um of unit and draws TopMetal1 1.26 um wide a column
VMIM_PITCH = 1.26
VMIM_SPACE = 0.84
VMIM_OVER = 0.36
TM1_MIN_WIDTH = 1.64
M5_OVER_MIM = 0.60

# TopMetal1 plate to plate between neighbouring units, which sets the pitch
UNIT_SPACE = 1.64

OUTLINE_MAX = 20.0

CORES = (2, 3, 4)


def unit_ff(side):
    return AREA_FF * side * side + EDGE_FF * 4 * side


def plate_width(side):
    """TopMetal1 over one unit: the PCell's plate and the MIM together, at least TM1.a wide."""
    columns = math.floor((side - 2 * VMIM_OVER + VMIM_SPACE) / VMIM_PITCH + 1e-9)
    return max(side, columns * VMIM_PITCH, TM1_MIN_WIDTH)


def outline(core, side):
    """Side of the square Metal5 plate under a core x core array and its ring of dummies."""
    return (core + 1) * (plate_width(side) + UNIT_SPACE) + side + 2 * M5_OVER_MIM


def side_for(total_ff, units):
    """The grid side whose `units` units come nearest total_ff."""
    per_unit = total_ff / units
    exact = (-4 * EDGE_FF + math.sqrt((4 * EDGE_FF) ** 2 + 4 * AREA_FF * per_unit)) / (2 * AREA_FF)
    low = math.floor(exact / GRID_UM + 1e-9) * GRID_UM
    high = low + GRID_UM
    best = min((low, high), key=lambda side: abs(units * unit_ff(side) - total_ff))
    return round(best, 3)


def largest_side(core):
    """Largest grid side whose core x core array stays within OUTLINE_MAX."""
    steps = int(round((MAX_SIDE - MIN_SIDE) / GRID_UM))
    for step in range(steps, -1, -1):
        side = round(MIN_SIDE + step * GRID_UM, 3)
        if outline(core, side) <= OUTLINE_MAX + 1e-9:
            return side
    return None


def core_ff(core):
    """Largest value a core x core array holds within OUTLINE_MAX, or 0 if none fits."""
    side = largest_side(core)
    return core * core * unit_ff(side) if side else 0.0


def capacity_ff():
    return max(core_ff(core) for core in (1,) + CORES)


def min_ff():
    return unit_ff(MIN_SIDE)


def plan(kind, value_ff):
    """Pick the core (core x core active units) and the unit side for value_ff.

    We take the smallest core of at least 2 x 2 that holds the value within
    OUTLINE_MAX, so the active units are common-centroid. A value too small for
    four minimum units gets a single active unit instead.
    """
    if kind not in KINDS:
        raise NamlayError(f"unknown capacitor kind '{kind}' for kit ihp-sg13g2 (known: {', '.join(KINDS)})")

    # Both limits are printed rounded inward, so the figure in the message is itself accepted.
    if value_ff < min_ff() - 1e-9:
        raise NamlayError(
            f"{value_ff:g} fF is below one minimum unit ({MIN_SIDE} um square, "
            f"{math.ceil(min_ff() * 1000) / 1000:.3f} fF)")
    if value_ff > capacity_ff() + 1e-9:
        raise NamlayError(
            f"{value_ff:g} fF is more than the array holds within {OUTLINE_MAX:g} x {OUTLINE_MAX:g} um "
            f"({math.floor(capacity_ff() * 1000) / 1000:.3f} fF at most)")

    cores = (1,) if value_ff < 4 * min_ff() else CORES
    for core in cores:
        if value_ff > core_ff(core) + 1e-9:
            continue
        side = max(side_for(value_ff, core * core), MIN_SIDE)
        return {"kind": kind, "core": core, "side": side, "unit_ff": unit_ff(side),
                "total_ff": core * core * unit_ff(side), "outline_um": round(outline(core, side), 3)}
    raise NamlayError(f"no core of 2 x 2 or more holds {value_ff:g} fF within {OUTLINE_MAX:g} x {OUTLINE_MAX:g} um")


# single unit with its own pads
SINGLE_EXITS = ("bottom", "top", "left", "right")


def check_single(side, exit_side):
    """Refuse a single unit the kit cannot draw or an exit the generator does not know."""
    if exit_side not in SINGLE_EXITS:
        raise NamlayError(f"unknown exit '{exit_side}' for the single MIM (one of {', '.join(SINGLE_EXITS)})")
    if side < MIN_SIDE - 1e-9:
        raise NamlayError(f"side {side:g} um is below the kit's {MIN_SIDE} um MIM minimum")
    if side > MAX_SIDE + 1e-9:
        raise NamlayError(f"side {side:g} um is above the {MAX_SIDE:g} um that a single MIM may have here")


def single_name(side):
    return "cmim_" + f"{side:g}".replace(".", "p")
