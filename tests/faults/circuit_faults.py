"""Writes the filter's circuit-fault patches from the committed sizing, and measures their margins.

    python tests/faults/circuit_faults.py write    # the three .patch files beside this script
    python tests/faults/circuit_faults.py check    # calibrate each patched copy at the three corners

Each patch is a diff of specs/bpf_sizing.toml and cells/bpf.spice (cc_open of the netlist only),
so the signoff copy simulates the damaged schematic. The margins in the headers come from check,
and tests/test_circuit_faults.py holds them.
"""

import difflib
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from namlay.size import filter as bpf  # noqa: E402

FAULTS = Path(__file__).resolve().parent
SIZING = "specs/bpf_sizing.toml"
CELL = "cells/bpf.spice"

# M4 of the m4_upsized fault, in um, and its fingers
M4_FAULT = bpf.Mos(w=40.0, l=0.13, ng=8)

HEADERS = {
    "m4_upsized": """\
Deliberate test bug for the filter schematic. Apply it to a scratch copy only.
It widens M4 of both inductors from {m4_w} um to {fault_w} um (L {fault_l} um, {fault_ng} fingers).
With the calibration free to run, loss knob included, no V_D keeps the headroom of M1 and M3 at
any corner, and some steps of the calibration at tt find no operating point. M4 takes over from
M3 at tt and ff_cold (g_m4 / g_m3 {gm_ratio} at tt, ss_hot, ff_cold). {margins} (from
'python tests/faults/circuit_faults.py check'), so spec:f0_band must fail, at ss_hot and ff_cold.
""",
    "cc_open": """\
Deliberate test bug for the filter schematic. Apply it to a scratch copy only.
It removes the 50 fF coupling array between the taps T1 and T2, so only the cross drive of the
MQ feeds and device capacitance join the two inductors. With the calibration free to run, the
loss knob walks to the top of its range ({knob_top} uA on IB2) at every corner, and the gain at
the calibrated point is {margins} (tt, ss_hot, ff_cold, from
'python tests/faults/circuit_faults.py check'). spec:gain must fail.
""",
    "mirror_shrunk": """\
Deliberate test bug for the filter schematic. Apply it to a scratch copy only.
It shrinks the mirror outputs that feed X1 and X2 from 1:{ratio} and 1:{ratio_2} to 1:1, so the top of
the control-current range ({ib_top} uA into IB1) gives X1 1/{ratio} and X2 1/{ratio_2} of the current
that the healthy filter can reach.
With the calibration free to run, {margins} (tt, ss_hot, ff_cold, from
'python tests/faults/circuit_faults.py check'), against the band of 2.40 to 2.48 GHz.
spec:f0_band must fail.
""",
}

# measured by check on the committed sizing; written into the headers
MARGINS = {
    "m4_upsized": "The centre ends at 2.441 GHz at tt with S21\nat -52 dB, at 2.070 GHz at ss_hot, and at 0.500 GHz at ff_cold, where S21 has no passband and\nthe bench prints its largest value, against the band of 2.40 to 2.48 GHz",
    "cc_open": "8.7, 11.6 and 6.5 dB, against 14.7, 14.3 and 13.3 dB\nhealthy",
    "mirror_shrunk": "no step of IB1 brackets 2.44 GHz and the centre ends at 1.584, 1.486\nand 1.569 GHz",
}
GM_RATIO = "3.63, 0.03 and 37.2"


def sizing_text(text, sizing):
    """The committed sizing file with the fields of a changed sizing put in."""
    def section(name, mos):
        nonlocal text
        pattern = re.compile(rf"(\[{name}\]\nw = )[^\n]+(\nl = )[^\n]+")
        text, count = pattern.subn(rf"\g<1>{mos.w:g}\g<2>{mos.l:g}", text)
        if count != 1:
            raise SystemExit(f"{SIZING} has no [{name}] section of w and l")
        if mos.ng != 1:
            text = text.replace(f"[{name}]\nw = {mos.w:g}\nl = {mos.l:g}",
                                f"[{name}]\nw = {mos.w:g}\nl = {mos.l:g}\nng = {mos.ng}")

    section("m4", sizing.m4)
    text, count = re.subn(r"(?m)^ratio = \d+$", f"ratio = {sizing.ratio}", text)
    if count != 1:
        raise SystemExit(f"{SIZING} has no ratio line")
    if sizing.split:
        text, count = re.subn(r"(?m)^ratio_2 = \d+$", f"ratio_2 = {sizing.ratio_2}", text)
        if count != 1:
            raise SystemExit(f"{SIZING} has no ratio_2 line")
    return text


def calibration_settings():
    from namlay.bench import calibrate
    return calibrate.load()


def diff(path, before, after):
    lines = difflib.unified_diff(before.splitlines(keepends=True), after.splitlines(keepends=True),
                                 f"a/{path}", f"b/{path}")
    return "".join(lines)


def patches():
    sizing = bpf.load()
    sizing_before = (ROOT / SIZING).read_text()
    cell_before = (ROOT / CELL).read_text()
    if cell_before != bpf.cell_text(sizing):
        raise SystemExit(f"{CELL} is not what {SIZING} gives; regenerate it first")

    upsized = replace(sizing, m4=M4_FAULT)
    if not sizing.split:
        raise SystemExit(f"{SIZING} is not the split control that these faults are written for")
    shrunk = replace(sizing, ratio=1, ratio_2=1)
    opened = "".join(line for line in cell_before.splitlines(keepends=True) if not line.startswith("XCC "))
    if opened == cell_before:
        raise SystemExit(f"{CELL} has no XCC line")

    values = dict(m4_w=sizing.m4.w, fault_w=M4_FAULT.w, fault_l=M4_FAULT.l, fault_ng=M4_FAULT.ng,
                  ratio=sizing.ratio, ratio_2=sizing.ratio_2, ib_top=52, gm_ratio=GM_RATIO,
                  knob_top=f"{calibration_settings().knob_range[1] * 1e6:g}")
    bodies = {
        "m4_upsized": diff(SIZING, sizing_before, sizing_text(sizing_before, upsized))
        + diff(CELL, cell_before, bpf.cell_text(upsized)),
        "cc_open": diff(CELL, cell_before, opened),
        "mirror_shrunk": diff(SIZING, sizing_before, sizing_text(sizing_before, shrunk))
        + diff(CELL, cell_before, bpf.cell_text(shrunk)),
    }
    return {name: HEADERS[name].format(margins=MARGINS[name], **values) + "\n" + body
            for name, body in bodies.items()}


def patched_copy(name, folder):
    """cells/ and specs/ of the project with one fault applied, in folder."""
    for part in ("cells", "specs"):
        shutil.copytree(ROOT / part, Path(folder) / part)
    done = subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i", str(FAULTS / f"{name}.patch")],
                          capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"{name}.patch does not apply: {done.stdout}{done.stderr}")
    return Path(folder)


GM_OP = {
    "gm3_1": "@n.xdut.xm3_1.nsg13_lv_nmos[gm]", "gm4_1": "@n.xdut.xm4_1.nsg13_lv_nmos[gm]",
    "gm3_2": "@n.xdut.xm3_2.nsg13_lv_nmos[gm]", "gm4_2": "@n.xdut.xm4_2.nsg13_lv_nmos[gm]",
}


def calibrated(folder, corner):
    from namlay.bench import bpf as benches
    from namlay.sim import ngspice

    bench = benches.FilterBench(corner=ngspice.corner(corner), sizing=bpf.load(folder / SIZING),
                                cells=(folder / "cells" / "ccap50f.spice", folder / CELL),
                                op={**benches.OP, **GM_OP})
    return bench.calibrate()


def gm_ratio(op):
    return min(op["gm4_1"] / op["gm3_1"], op["gm4_2"] / op["gm3_2"])


def check(corners=("tt", "ss_hot", "ff_cold")):
    for name in HEADERS:
        with tempfile.TemporaryDirectory() as folder:
            copy = patched_copy(name, folder)
            for corner in corners:
                from namlay.bench import bpf as benches
                from namlay.errors import NamlayError
                try:
                    found = calibrated(copy, corner)
                except NamlayError as error:
                    print(f"{name} {corner}: {str(error).splitlines()[0]}", flush=True)
                    continue
                figures = benches.s21_figures(found)
                text = (f"{name} {corner}: V_D {found.outcome.vd:.4f} V, IB1 {found.outcome.ib * 1e6:.2f} uA, "
                        f"IB2 {found.ib2 * 1e6:.2f} uA, "
                        f"f0_ghz {figures.get('f0_ghz', float('nan')):.3f}, gain_db {figures.get('gain_db', float('nan')):.1f}, "
                        f"band_measured {figures['band_measured']:.0f}, g_m4/g_m3 {gm_ratio(found.point.op):.2f}")
                print(text + (f" ({found.outcome.problem})" if found.outcome.problem else ""), flush=True)


def main(argv):
    if argv[1:] == ["write"]:
        for name, text in patches().items():
            (FAULTS / f"{name}.patch").write_text(text)
            print(f"wrote tests/faults/{name}.patch")
    elif argv[1:] == ["check"]:
        check()
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
