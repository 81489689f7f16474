"""Cells drawn from the primitives: the active inductor `ai` and the filter `bpf`."""

import re
from dataclasses import dataclass
from pathlib import Path

from namlay import prims
from namlay.errors import NamlayError
from namlay.prims import mim
from namlay.prims.runner import run_script
from namlay.size import filter as bpf
from namlay.units import spice_um

ROOT = Path(__file__).resolve().parents[1]
ROUTER = ROOT / "layout" / "route.py"
PICTURE_SCRIPT = ROOT / "layout" / "picture.py"

# nets in the order their buses are packed, nearest the parts first; X and P take the channel
# under the parts, where their pins sit, to keep their wiring short
SIGNALS = ["X", "P", "S", "XG", "VD", "G"]
SUPPLIES = ["VSS", "VDD"]
BELOW = ["X", "P", "S"]
AI_PORTS = ["X", "P", "VD", "G", "VDD", "VSS"]


def _um(value):
    return spice_um(value).rstrip("u")


def ai_parts(sizing, folder):
    """Build the primitives of one inductor into folder and say how their ports map onto its nets."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    s = sizing
    if not s.r_gate or not s.c_p_side:
        raise NamlayError("the ai layout is drawn for a sizing with a gate resistor and a cmim at P")
    for name, mos in (("m1", s.m1), ("m3", s.m3)):
        if mos.ng != 1:
            raise NamlayError(f"the ai layout draws {name} with one finger, and the sizing asks for {mos.ng}")

    # M4 may take fingers (the m4_upsized fault asks for 8), each of its share of the width
    core = prims.cross_pair(w=f"{_um(s.m1.w)}:{_um(s.m4.w / s.m4.ng)}", l=f"{_um(s.m1.l)}:{_um(s.m4.l)}",
                            fingers=(1, s.m4.ng), style="apart", open_gate=True, dev="sg13_lv_nmos", dummies=1,
                            out=folder / "ai_core_pair.gds")
    pair = prims.ring(kind="ptap", around=core.gds, out=folder / "ai_pair.gds")

    core = prims.mos(w=_um(s.m3.w), l=_um(s.m3.l), fingers=1, dev="sg13_lv_nmos", dummies=1,
                     out=folder / "ai_core_m3.gds")
    m3 = prims.ring(kind="ptap", around=core.gds, out=folder / "ai_m3.gds")

    units = s.mirror.ng * s.ratio
    core = prims.mos(w=_um(s.mirror.w), l=_um(s.mirror.l), fingers=units, dev="sg13_lv_pmos", dummies=1,
                     out=folder / "ai_core_mp.gds")
    mp = prims.ring(kind="ntap", around=core.gds, out=folder / "ai_mp.gds")

    value = mim.unit_ff(s.c_p_side)
    cp = prims.cap(kind="cap_cmim", value=f"{value:.4f}f", exit_side="bottom", out=folder / "ai_cp.gds")
    if abs(cp.report["side"] - s.c_p_side) > 1e-6 or cp.report["core"] != 1:
        raise NamlayError(f"the cap primitive drew {cp.report['core']} units of {cp.report['side']} um "
                          f"for the {s.c_p_side} um cmim at P")

    return [
        {"kind": "rppd", "name": "RP", "w": bpf.RPPD_WIDTH, "l": bpf.rppd_length(s.r_mirror / s.ratio),
         "nets": ["S", "VDD"]},
        {"kind": "gds", "name": "mp", "gds": str(mp.gds), "nets": {"D": "X", "G": "G", "S": "S", "B": "VDD"}},
        {"kind": "rppd", "name": "RG", "w": bpf.RPPD_WIDTH, "l": bpf.rppd_length(s.r_gate), "nets": ["X", "XG"]},
        {"kind": "gds", "name": "pair", "gds": str(pair.gds),
         "nets": {"D1": "P", "D2": "X", "G1": "XG", "S": "VSS", "B": "VSS"}},
        {"kind": "gds", "name": "m3", "gds": str(m3.gds), "nets": {"D": "X", "G": "VD", "S": "P", "B": "VSS"}},
        {"kind": "gds", "name": "cp", "gds": str(cp.gds), "nets": {"PLUS": "P", "MINUS": "VSS"}},
    ]


def build_ai(out="build/gds/ai.gds", sizing_path=bpf.SIZING, log=print):
    """Draw the ai cell: its parts beside it in OUT's folder, then the routed top cell."""
    out = Path(out)
    if out.suffix.lower() != ".gds":
        raise NamlayError(f"output '{out}' must end in .gds")
    sizing = bpf.load(sizing_path)
    parts_folder = out.parent / "ai_parts"
    log(f"ai: building parts in {parts_folder}")
    parts = ai_parts(sizing, parts_folder)
    log("ai: placing and routing")
    report = run_script(ROUTER, {"cell": out.stem, "parts": parts, "signals": SIGNALS, "supplies": SUPPLIES,
                                    "below": BELOW, "ports": AI_PORTS},
                        {"gds": out, "report": out.with_suffix(".report.json")})
    left, bottom, right, upper = report["bbox_um"]
    log(f"ai: {out} is {right - left:.2f} x {upper - bottom:.2f} um")
    return report


def picture(gds, png, width=1600, height=700):
    """A PNG of a GDS in the kit's colours, for the docs."""
    gds = Path(gds)
    if not gds.is_file():
        raise NamlayError(f"{gds} does not exist; build it first")
    run_script(PICTURE_SCRIPT, {"source": str(gds.resolve()), "width": width, "height": height}, {"png": png})


# the filter, drawn from its schematic
BPF_CELL = bpf.CELL

# Rows from the bottom. The two inductors are mirror images about the coupling array, and
# every part on the right half is drawn mirrored. Row 0 and row 1 face the channel between them,
# which carries X, P and the taps; row 1 and row 2 face the bias channel above row 1.
BPF_ROWS = [
    ["MI", "RQ_1", "MQ_1", "CP_1", "CQ_2", "CT1", "CC", "CT2", "CQ_1", "CP_2", "MQ_2", "RQ_2", "MO"],
    ["RP_1", "MP_1", "RG_1", "PAIR_1", "M3_1", "RT1", "RT2", "M3_2", "PAIR_2", "RG_2", "MP_2", "RP_2"],
    ["RR_1", "MR_1", "RF_1", "CF_1", "RIN", "MB", "MPB", "RQG_1", "RQG_2", "RPB", "RO", "CF_2", "RF_2", "MR_2",
     "RR_2"],
]
BPF_STACK = [{"row": 0, "align": "top"}, {"channel": "signal"}, {"row": 1}, {"channel": "bias"}, {"row": 2}]
BPF_SIGNALS = ["X1", "X2", "P1", "P2", "XG1", "XG2", "T1", "T2", "QG1", "QG2", "SQ1", "SQ2", "IN", "OUT", "S1", "S2",
               "G1", "G2", "SR1", "SR2", "BI", "SB"]
BPF_UPPER = ["VSS", "VDD", "VD", "IB1", "IB2"]
BPF_SUPPLIES = ["VSS", "VDD"]
# nets that row 1 takes down into the signal channel; the rest of its nets go up into the bias channel
BPF_BELOW = ["X1", "X2", "P1", "P2", "XG1", "XG2", "T1", "T2"]
BPF_PORTS = ["IN", "OUT", "IB1", "IB2", "VD", "VDD", "VSS"]
BPF_LABELS = ["X1", "X2", "P1", "P2"]
BPF_PART_GAP = 1.5
# the side of each row that faces its channel, where the capacitors bring their plates down
BPF_EXITS = {0: "top", 1: "top", 2: "bottom"}
# longest resistor segment in each row, about the height of its other parts
SEGMENT_MAX = {0: 19.5, 1: 19.5, 2: 19.5}


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str
    values: dict


def _value_um(text, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)u", text)
    if not match:
        raise NamlayError(f"{where}: '{text}' is not a length in um")
    return float(match.group(1))


def read_subckt(path, name="bpf"):
    """The instances of one subcircuit of a SPICE file, by name without the leading X. The lines
    are read as the benches read them (continuations joined, comments and includes followed)."""
    from namlay.bench.bpf import filter_subcircuit

    path = Path(path)
    if not path.is_file():
        raise NamlayError(f"{path} does not exist")
    where, lines = filter_subcircuit([path], name=name)
    found = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise NamlayError(f"{where}: line '{line}' of {name} is not a subcircuit instance")
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        terms = [word for word in words[1:] if "=" not in word]
        if len(terms) < 2:
            raise NamlayError(f"{where}: instance '{line}' has no nets")
        found[words[0][1:].upper()] = Instance(words[0][1:].upper(), tuple(terms[:-1]), terms[-1], values)
    return found


def _mos(instance, folder, name):
    d, g, s, b = instance.nets
    fingers = int(instance.values.get("ng", "1"))
    width = _value_um(instance.values["w"], instance.name) / fingers
    length = _value_um(instance.values["l"], instance.name)
    core = prims.mos(w=f"{width:.3f}", l=f"{length:.3f}", fingers=fingers, dev=instance.model, dummies=1,
                     out=folder / f"{name}_core.gds")
    kind = "ntap" if "pmos" in instance.model else "ptap"
    part = prims.ring(kind=kind, around=core.gds, out=folder / f"{name}.gds")
    return {"kind": "gds", "gds": str(part.gds), "nets": {"D": d, "G": g, "S": s, "B": b}}


def _pair(m1, m4, folder, name):
    """M1 with its open gate and M4 cross-coupled in one row, as in ai."""
    p, xg, s, b = m1.nets
    x, gate, s4, b4 = m4.nets
    if gate != p or s4 != s or b4 != b:
        raise NamlayError(f"{m1.name} and {m4.name} are not the cross-coupled pair of one inductor")
    widths, lengths, counts = [], [], []
    for mos in (m1, m4):
        fingers = int(mos.values.get("ng", "1"))
        counts.append(fingers)
        widths.append(f"{_value_um(mos.values['w'], mos.name) / fingers:.3f}")
        lengths.append(f"{_value_um(mos.values['l'], mos.name):.3f}")
    core = prims.cross_pair(w=":".join(widths), l=":".join(lengths), fingers=tuple(counts), style="apart",
                            open_gate=True, dev=m1.model, dummies=1, out=folder / f"{name}_core.gds")
    part = prims.ring(kind="ptap", around=core.gds, out=folder / f"{name}.gds")
    return {"kind": "gds", "gds": str(part.gds), "nets": {"D1": p, "D2": x, "G1": xg, "S": s, "B": b}}


def _cap(instance, folder, name, exit_side):
    plus, minus = instance.nets
    side = _value_um(instance.values["w"], instance.name)
    if abs(side - _value_um(instance.values["l"], instance.name)) > 1e-9:
        raise NamlayError(f"{instance.name} is not square, and the single MIM part is")
    part = prims.mim_single(f"{side:.3f}", exit_side=exit_side, out=folder / f"{name}.gds")
    return {"kind": "gds", "gds": str(part.gds), "nets": {"PLUS": plus, "MINUS": minus}}


def _array(instance, folder, name, exit_side):
    plus, minus = instance.nets
    part = prims.cap(kind="cap_cmim", value="50f", exit_side=exit_side, out=folder / f"{name}.gds")
    return {"kind": "gds", "gds": str(part.gds), "nets": {"PLUS": plus, "MINUS": minus}}


def bpf_parts(instances, folder, log=print):
    """Each instance of the schematic as a part, in the rows of the floorplan."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    planned = {name for row in BPF_ROWS for name in row}
    pairs = {f"PAIR_{k}": (f"M1_{k}", f"M4_{k}") for k in (1, 2)}
    drawn = {name for name in planned if not name.startswith("PAIR_")} | {m for pair in pairs.values() for m in pair}
    strays = sorted(set(instances) - drawn)
    if strays:
        raise NamlayError(f"the floorplan has no place for {', '.join(strays)}")

    parts = []
    for row, names in enumerate(BPF_ROWS):
        middle = (len(names) - 1) / 2
        for index, name in enumerate(names):
            if name in pairs:
                m1, m4 = (instances.get(member) for member in pairs[name])
                if m1 is None or m4 is None:
                    raise NamlayError(f"the schematic has no {' and '.join(pairs[name])} for {name}")
                part = _pair(m1, m4, folder, name.lower())
            elif name not in instances:
                log(f"bpf: {name} is not in the schematic, so it is not drawn")
                continue
            else:
                instance = instances[name]
                if instance.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                    part = _mos(instance, folder, name.lower())
                elif instance.model == "rppd":
                    length = _value_um(instance.values["l"], name)
                    part = {"kind": "rppd", "w": _value_um(instance.values["w"], name), "l": length,
                            "segment_max": SEGMENT_MAX[row], "nets": list(instance.nets[:2])}
                elif instance.model == "cap_cmim":
                    part = _cap(instance, folder, name.lower(), BPF_EXITS[row])
                elif instance.model == "ccap50f":
                    part = _array(instance, folder, name.lower(), BPF_EXITS[row])
                else:
                    raise NamlayError(f"the bpf layout has no part for {name} ({instance.model})")
            part.update(name=name.lower(), row=row, mirror=index > middle)
            parts.append(part)
    return parts


def build_bpf(out="build/gds/bpf.gds", cell_path=BPF_CELL, log=print):
    """Draw the bpf cell from the schematic's instances: its parts in OUT's folder, then the routed top cell."""
    out = Path(out)
    if out.suffix.lower() != ".gds":
        raise NamlayError(f"output '{out}' must end in .gds")
    instances = read_subckt(cell_path, "bpf")
    folder = out.parent / "bpf_parts"
    log(f"bpf: building {len(instances)} instances as parts in {folder}")
    parts = bpf_parts(instances, folder, log)
    log(f"bpf: placing {len(parts)} parts in {len(BPF_ROWS)} rows and routing")
    report = run_script(ROUTER, {"cell": out.stem, "parts": parts, "signals": BPF_SIGNALS, "supplies": BPF_UPPER,
                                 "wide": BPF_SUPPLIES, "below": BPF_BELOW, "ports": BPF_PORTS, "labels": BPF_LABELS,
                                 "stack": BPF_STACK, "part_gap": BPF_PART_GAP, "align": "axis"},
                        {"gds": out, "report": out.with_suffix(".report.json")})
    left, bottom, right, upper = report["bbox_um"]
    log(f"bpf: {out} is {right - left:.2f} x {upper - bottom:.2f} um ({(right - left) * (upper - bottom):.0f} um2)")
    return report
