"""Cells drawn from the primitives: the active inductor `ai`."""

from pathlib import Path

from namlay import prims
from namlay.errors import NamlayError
from namlay.prims import mim
from namlay.prims.runner import run_script
from namlay.size import filter as bpf
from namlay.units import spice_um

ROOT = Path(__file__).resolve().parents[1]
AI_SCRIPT = ROOT / "layout" / "ai.py"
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
    for name, mos in (("m1", s.m1), ("m3", s.m3), ("m4", s.m4)):
        if mos.ng != 1:
            raise NamlayError(f"the ai layout draws {name} with one finger, and the sizing asks for {mos.ng}")

    core = prims.cross_pair(w=f"{_um(s.m1.w)}:{_um(s.m4.w)}", l=f"{_um(s.m1.l)}:{_um(s.m4.l)}", fingers="1",
                            style="apart", open_gate=True, dev="sg13_lv_nmos", dummies=1,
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
    report = run_script(AI_SCRIPT, {"cell": out.stem, "parts": parts, "signals": SIGNALS, "supplies": SUPPLIES,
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
