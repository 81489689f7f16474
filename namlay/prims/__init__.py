"""Layout primitives: each call writes one GDS cell and its SPICE subcircuit."""

from dataclasses import dataclass
from pathlib import Path

from namlay.errors import NamlayError
from namlay.prims import rows, spice
from namlay.prims.runner import run_script, write_text_atomic
from namlay.units import length_um, ratio


@dataclass
class Primitive:
    cell: str
    gds: Path
    spice: Path
    report: dict


def _outputs(out, default_name, cell):
    gds = Path(out) if out else Path("build") / f"{default_name}.gds"
    if gds.suffix.lower() != ".gds":
        raise NamlayError(f"output '{gds}' must end in .gds")
    name = cell or gds.stem
    if not name.replace("_", "").isalnum() or not name[0].isalpha():
        raise NamlayError(f"cell name '{name}' must be a letter followed by letters, digits or underscores")
    return name, gds, gds.with_suffix(".spice")


def _row(name, gds, spice_path, dev, sizes, plan, dummies, bulk_name, text):
    """sizes holds the (finger width, length) of each block of the plan, left to right."""
    spec = rows.device(dev)
    if dummies < 1:
        raise NamlayError("at least one dummy is needed at each row end (it also ties the bulk to the ring)")
    tracks = len(plan["tracks"])
    blocks = [{"fingers": fingers, "wf": wf, "l": l, "narrow": rows.is_narrow(wf, tracks)}
              for fingers, (wf, l) in zip(plan["blocks"], sizes)]
    params = {"cell": name, "pcell": spec["pcell"], "kind": spec["kind"], "blocks": blocks,
              "plan": plan, "dummies": dummies, "bulk_name": bulk_name,
              "least_tracked": rows.min_finger_width(tracks)}
    report = run_script("row.py", params, {"gds": gds, "report": gds.with_suffix(".report.json")})
    write_text_atomic(spice_path, text)
    return Primitive(name, gds, spice_path, report)


def cross_pair(w="2.0u", l="0.13u", dummies=1, fingers=2, style="cross", dev="sg13_lv_nmos", out=None, cell=None,
               open_gate=False):
    """Cross-coupled pair: M1 from D1 (gate D2), M2 from D2 (gate D1), common source S.

    w is the width of one finger. w, l and fingers each take one value for
    both devices, or "X1:X2" (or a tuple) for M1 and M2. Unequal widths or
    lengths need the apart style, where each device has its own diffusion.
    With open_gate the gate of M1 is the port G1. In the apart style M2
    may be narrower than the tracks need, and its drain and source then
    leave the diffusion on Metal1 and climb to the tracks over M1.
    """
    rows.device(dev)
    widths = rows.size_pair(w, "--w", "W")
    lengths = rows.size_pair(l, "--l", "L")
    sizes = tuple(zip(widths, lengths))
    apart = style == "apart"
    for index, (wf, length) in enumerate(sizes):
        hint = "; in the apart style only M2 can be narrower" if apart and index == 0 else ""
        rows.check_size(dev, wf, length, narrow=apart and index == 1, hint=hint)
    if sizes[0] != sizes[1] and style != "apart":
        raise NamlayError(f"M1 and M2 differ in W or L ({sizes[0][0]}/{sizes[0][1]} against "
                          f"{sizes[1][0]}/{sizes[1][1]} um), which the {style} style cannot draw "
                          f"because it shares one diffusion; use --style apart")
    counts = tuple(fingers) if isinstance(fingers, (tuple, list)) else rows.finger_counts(fingers)
    plan = rows.pair_plan(counts, style, open_gate=open_gate)
    name, gds, spice_path = _outputs(out, "xpair", cell)
    text = spice.pair(name, dev, sizes, counts, open_gate=open_gate)
    return _row(name, gds, spice_path, dev, sizes[:len(plan["blocks"])], plan, int(dummies), "B", text)


def mos(w="2.0u", l="0.13u", fingers=1, dummies=1, dev="sg13_lv_nmos", out=None, cell=None):
    """One transistor (drain D, gate G, source S, bulk B) with dummies at both row ends."""
    rows.device(dev)
    wf, l = length_um(w, "width"), length_um(l, "length")
    plan = rows.mos_plan(rows.finger_count(fingers))
    rows.check_size(dev, wf, l, tracks=len(plan["tracks"]))
    name, gds, spice_path = _outputs(out, "mos", cell)
    text = spice.transistor(name, dev, wf, l, plan["blocks"][0])
    return _row(name, gds, spice_path, dev, [(wf, l)], plan, int(dummies), "B", text)


def mirror(ratio_text="1:4", w="2.0u", l="0.5u", dummies=1, style="centroid", dev="sg13_lv_pmos", out=None, cell=None):
    """Current mirror of unit groups (two fingers each), REF diode-connected."""
    spec = rows.device(dev)
    ref_units, out_units = ratio(ratio_text)
    wf, l = length_um(w, "width"), length_um(l, "length")
    rows.check_size(dev, wf, l)
    plan = rows.mirror_plan(ref_units, out_units, style)
    name, gds, spice_path = _outputs(out, f"mirror_{ref_units}to{out_units}", cell)
    bulk = "VDD" if spec["kind"] == "p" else "VSS"
    text = spice.mirror(name, dev, wf, l, ref_units, out_units, bulk)
    return _row(name, gds, spice_path, dev, [(wf, l)], plan, int(dummies), bulk, text)


def ring(kind="ptap", around=None, out=None, cell=None, width="1.0"):
    """Closed ptap ring (or ntap ring in NWell) around the top cell of `around`."""
    if kind not in ("ptap", "ntap"):
        raise NamlayError(f"unknown ring kind '{kind}' (ptap or ntap)")
    if not around:
        raise NamlayError("--around names the GDS to enclose")
    around = Path(around)
    if not around.is_file():
        raise NamlayError(f"--around file {around} does not exist")
    inner_spice = around.with_suffix(".spice")
    if not inner_spice.is_file():
        raise NamlayError(f"{inner_spice} is missing; the ring copies the enclosed cell's subcircuit from it")
    ring_width = length_um(width, "ring width")
    if ring_width < 0.78:
        raise NamlayError(f"ring width {ring_width} um is below the kit's 0.78 um tap minimum")
    default = around.with_name(around.stem + "_ring.gds") if out is None else out
    name, gds, spice_path = _outputs(default, around.stem + "_ring", cell)
    report = run_script("ring.py", {"around": str(around.resolve()), "kind": kind, "width": ring_width, "cell": name},
                        {"gds": gds, "report": gds.with_suffix(".report.json")})
    text = spice.wrap(inner_spice.read_text(), name, f"{kind} ring around {report['inner']}, written by namlay prim ring")
    write_text_atomic(spice_path, text)
    return Primitive(name, gds, spice_path, report)


CAP_EXITS = ("none", "top", "bottom", "left", "right")


def cap(kind="cap_cmim", value="50f", out=None, cell=None, exit_side="none"):
    """Array of equal MIM units with a ring of dummies, PLUS on TopMetal1, MINUS on Metal5.

    exit_side opens the ring on one side and brings both plates down to
    Metal3 pads, PLUS beyond the Metal5 plate and MINUS in its far corner.
    """
    from namlay.prims import mim
    from namlay.units import cap_ff

    if exit_side not in CAP_EXITS:
        raise NamlayError(f"unknown exit '{exit_side}' for the cap (one of {', '.join(CAP_EXITS)})")
    value_ff = cap_ff(value)
    sizing = mim.plan(kind, value_ff)
    default_name = "cap_" + f"{value_ff:g}f".replace(".", "p")
    name, gds, spice_path = _outputs(out, default_name, cell)
    units = sizing["core"] ** 2
    params = {"cell": name, "side": sizing["side"], "core": sizing["core"], "unit_space": mim.UNIT_SPACE,
              "tm1_min_width": mim.TM1_MIN_WIDTH, "m5_over_mim": mim.M5_OVER_MIM,
              "plate_width": mim.plate_width(sizing["side"]), "exit": exit_side}
    report = run_script("cap.py", params, {"gds": gds, "report": gds.with_suffix(".report.json")})
    report.update(sizing)
    write_text_atomic(spice_path, spice.cap(name, kind, sizing["side"], units))
    return Primitive(name, gds, spice_path, report)


def mim_single(side, exit_side="bottom", out=None, cell=None):
    """One square cap_cmim without dummies, both plates brought down to Metal3 pads.

    The TopMetal1 plate leaves through a neck to a Metal5 island just beyond
    the bottom plate on exit_side (bottom, top, left or right), which holds
    the PLUS pad. The MINUS pad sits in the corner of the bottom plate on the
    same side (the left corner for bottom and top, the lower one for left and
    right), so a Metal3 route from exit_side reaches both. The cell is
    side + 1.2 um across and side + 2.38 um along the exit.
    """
    from namlay.prims import mim
    from namlay.units import spice_um

    side = round(length_um(side, "side"), 3)
    mim.check_single(side, exit_side)
    name, gds, spice_path = _outputs(out, mim.single_name(side), cell)
    params = {"cell": name, "side": side, "tm1_min_width": mim.TM1_MIN_WIDTH, "exit": exit_side}
    report = run_script("mim_single.py", params, {"gds": gds, "report": gds.with_suffix(".report.json")})
    line = f"XC1 PLUS MINUS cap_cmim w={spice_um(side)} l={spice_um(side)}"
    write_text_atomic(spice_path, spice.subckt(name, ["PLUS", "MINUS"], [line], "single cap_cmim, written by namlay prim mim"))
    return Primitive(name, gds, spice_path, report)
