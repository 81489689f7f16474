"""Sizing of the filter and the netlist it gives (cells/bpf.spice, cells/ai.spice and benches/zin_reference.spi
are written from specs/bpf_sizing.toml by `python -m namlay.size.filter`)."""

import re
import tomllib
from dataclasses import dataclass, fields, replace
from pathlib import Path

from namlay.errors import NamlayError
from namlay.units import spice_um

ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "specs" / "bpf_sizing.toml"
CELL = ROOT / "cells" / "bpf.spice"
AI_CELL = ROOT / "cells" / "ai.spice"

# rppd sheet resistance at res_typ, and the head of each end, from resistors_mod.lib and cornerRES.lib
RPPD_SHEET = 260.0
RPPD_WIDTH = 0.5
# 1.5 fF/um2 and 0.04 fF/um of edge for cmim_core at cap_typ
MIM_AREA_FF = 1.5
MIM_EDGE_FF = 0.04


@dataclass(frozen=True)
class Mos:
    w: float
    l: float
    ng: int = 1

    def line(self, name, d, g, s, b, dev, rfmode=0):
        extra = " rfmode=1" if rfmode else ""
        return f"X{name} {d} {g} {s} {b} {dev} w={spice_um(self.w)} l={spice_um(self.l)} ng={self.ng}{extra}"


@dataclass(frozen=True)
class Sizing:
    m1: Mos
    m3: Mos
    m4: Mos
    mi: Mos
    mo: Mos
    mirror: Mos                 # one unit; the reference is one unit and the output four
    bias: Mos                   # diode that sets the gate of MI, fed from mirror 1
    ratio: int = 4
    bias_units: int = 1         # mirror 1 units that feed the bias diode
    r_mirror: float = 8000.0    # degeneration of the reference unit, ohm; the output gets r_mirror / ratio
    r_filter: float = 40000.0   # gate filter of the mirror output, ohm
    c_filter_side: float = 5.0  # side of the cmim of the gate filter, um
    r_in: float = 20000.0       # bias diode to IN, ohm
    r_out: float = 8000.0       # load of MO, ohm
    c_p_side: float = 0.0       # side of the cmim from each P node to VSS, um (0 for none)
    r_gate: float = 0.0         # rppd from X to the gate of M1, ohm (0 for none)
    ib_ratio: float = 0.5       # IB2 over IB1, held by the calibration
    rfmode: int = 0             # 1 runs every device at a signal node in the kit's RF model, which has NQS charge
    # feed into P: mirror units of MQ (0 for none), its degeneration is r_mirror / q_units
    q_units: int = 0
    r_q_gate: float = 20000.0   # rppd from the mirror gate to the gate of MQ, ohm
    c_q_side: float = 0.0       # side of the cmim from the other inductor's P node to the gate of MQ, um
    # series cmim from each P node to the tap of the coupling array (0 couples P1 and P2 directly)
    c_tap_side: float = 0.0
    r_tap: float = 50000.0      # rppd from each tap to VSS, ohm
    # roles of the control currents: "paired" gives each inductor its own mirror (IB1 feeds MP_1,
    # MQ_1 and MI's bias, IB2 = ib_ratio x IB1 feeds MP_2 and MQ_2); "split" makes IB1 the frequency
    # knob (MP_1, MP_2 and MI's bias) and IB2 the loss knob (MQ_1 and MQ_2)
    control: str = "paired"
    ratio_2: int = 0            # units of MP_2 on the IB1 mirror when split (0: ratio)
    q_units_2: int = 0          # units of MQ_2 on the IB2 mirror when split (0: q_units)

    @property
    def split(self):
        return self.control == "split"

    def units_of(self, device, k):
        """Mirror units of MP or MQ of inductor k."""
        if device == "mp":
            return self.ratio_2 if self.split and k == 2 and self.ratio_2 else self.ratio
        return self.q_units_2 if self.split and k == 2 and self.q_units_2 else self.q_units

    @classmethod
    def from_dict(cls, data):
        values = dict(data)
        try:
            for field in fields(cls):
                if field.type is Mos or field.type == "Mos":
                    values[field.name] = Mos(**values[field.name])
            return cls(**values)
        except (KeyError, TypeError) as error:
            raise NamlayError(f"the filter sizing is incomplete or garbled ({error})") from None

    def but(self, **changes):
        return replace(self, **changes)


def load(path=SIZING):
    try:
        return Sizing.from_dict(tomllib.loads(Path(path).read_text()))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NamlayError(f"cannot read the filter sizing {path}: {error}") from None


def rppd_length(ohms, name="resistor"):
    """Body length in um of an rppd of the kit's width that gives `ohms` at res_typ (heads left out)."""
    if ohms <= 0:
        raise NamlayError(f"{name} must be positive, got {ohms}")
    return max(0.5, round(ohms / RPPD_SHEET * RPPD_WIDTH / 0.005) * 0.005)


def rppd(name, a, b, ohms, bulk="VSS"):
    length = rppd_length(ohms, f"resistor {name}")
    return f"X{name} {a} {b} {bulk} rppd w={spice_um(RPPD_WIDTH)} l={spice_um(length)}"


def _core(s, suffix, x, p, gate):
    """M1, M3 and M4 of one inductor, with the gate resistor of M1 where the sizing has one."""
    gate = gate if s.r_gate else x
    lines = [
        s.m1.line(f"M1{suffix}", p, gate, "VSS", "VSS", "sg13_lv_nmos", s.rfmode),
        s.m3.line(f"M3{suffix}", x, "VD", p, "VSS", "sg13_lv_nmos", s.rfmode),
        s.m4.line(f"M4{suffix}", x, p, "VSS", "VSS", "sg13_lv_nmos", s.rfmode),
    ]
    # The gate resistor lags the drive of M1 by R C_gs1, which cancels part of the loss at X.
    # It carries no DC, so the bias of X is unchanged.
    if s.r_gate:
        lines.append(rppd(f"RG{suffix}", x, gate, s.r_gate))
    return lines


def _units(s, count):
    return Mos(s.mirror.w * count, s.mirror.l, s.mirror.ng * count)


def _source(s, suffix, x, g, src, units=None):
    """The mirror output that sources the control current into X, and its degeneration."""
    units = units or s.ratio
    return [_units(s, units).line(f"MP{suffix}", x, g, src, "VDD", "sg13_lv_pmos", s.rfmode),
            rppd(f"RP{suffix}", "VDD", src, s.r_mirror / units)]


def _feed_p(s, k, other, line):
    """The mirror output MQ into P, biased from the mirror gate line and driven from the other P node."""
    if not s.q_units:
        return []
    p, gate, src = f"P{k}", f"QG{k}", f"SQ{k}"
    units = s.units_of("mq", int(k))
    # The drive from the other P node is the odd mode's negative conductance at this one.
    return [
        _units(s, units).line(f"MQ_{k}", p, gate, src, "VDD", "sg13_lv_pmos", s.rfmode),
        rppd(f"RQ_{k}", "VDD", src, s.r_mirror / units),
        rppd(f"RQG_{k}", line, gate, s.r_q_gate),
        f"XCQ_{k} {other} {gate} cap_cmim w={spice_um(s.c_q_side)} l={spice_um(s.c_q_side)}",
    ]


def _coupling(s):
    if not s.c_tap_side:
        return ["* coupling between the P nodes", "XCC P1 P2 ccap50f"]
    side = spice_um(s.c_tap_side)
    return ["* coupling between the P nodes, ccap50f on a series cmim tap from each",
            f"XCT1 P1 T1 cap_cmim w={side} l={side}", f"XCT2 P2 T2 cap_cmim w={side} l={side}",
            "XCC T1 T2 ccap50f", rppd("RT1", "T1", "VSS", s.r_tap), rppd("RT2", "T2", "VSS", s.r_tap)]


def _load_p(s, suffix, p):
    if not s.c_p_side:
        return []
    return [f"XCP{suffix} {p} VSS cap_cmim w={spice_um(s.c_p_side)} l={spice_um(s.c_p_side)}"]


def ai_netlist(sizing, name="ai"):
    """One active inductor as in the filter: the core, the cmim at P and the mirror output that
    feeds X, whose gate G comes from the mirror reference outside."""
    s = sizing
    lines = [f".subckt {name} X P VD G VDD VSS"] + _core(s, "", "X", "P", "XG")
    lines += _source(s, "", "X", "G", "S") + _load_p(s, "", "P") + [f".ends {name}"]
    return "\n".join(lines) + "\n"


def reference_lines(s, ref, g, srcr, suffix=""):
    """The mirror reference at ref with its degeneration and the filter of the output gate g."""
    return [
        s.mirror.line(f"MR{suffix}", ref, ref, srcr, "VDD", "sg13_lv_pmos"),
        rppd(f"RR{suffix}", "VDD", srcr, s.r_mirror),
        rppd(f"RF{suffix}", ref, g, s.r_filter),
        f"XCF{suffix} {g} VDD cap_cmim w={spice_um(s.c_filter_side)} l={spice_um(s.c_filter_side)}",
    ]


REFERENCE = ROOT / "benches" / "zin_reference.spi"


def reference_text(sizing):
    """The mirror reference that feeds the gate G of ai in the zin bench, as in the filter."""
    header = ("* mirror reference of the zin bench, as in the filter, from IB to the gate G of ai\n"
              "* generated by namlay/size/filter.py from specs/bpf_sizing.toml; do not edit by hand\n")
    return header + "\n".join(reference_lines(sizing, "IB", "G", "SR")).replace("VSS", "0") + "\n"


def ai_text(sizing):
    header = ("* active inductor of the filter, port X, with the mirror output that feeds it\n"
              "* generated by namlay/size/filter.py from specs/bpf_sizing.toml; do not edit by hand\n")
    return header + ai_netlist(sizing)


def netlist(sizing, name="bpf", wiring=()):
    """The filter's subcircuit; wiring holds capacitor lines (namlay.size.wiring) for a sizing run."""
    s = sizing
    if s.q_units and s.c_q_side <= 0:
        raise NamlayError(f"the feed into P has {s.q_units} units of MQ but no cmim to drive its gate (c_q_side)")
    if s.c_tap_side < 0 or s.q_units < 0 or s.ratio_2 < 0 or s.q_units_2 < 0:
        raise NamlayError("c_tap_side, q_units, ratio_2 and q_units_2 must not be negative")
    if s.control not in ("paired", "split"):
        raise NamlayError(f"control must be 'paired' or 'split', got {s.control!r}")
    if s.split and not s.q_units:
        raise NamlayError("a split control needs the feed into P (q_units), which IB2 drives")
    if not s.split and (s.ratio_2 or s.q_units_2):
        raise NamlayError("ratio_2 and q_units_2 size the outputs of a split control; this sizing's control is "
                          f"{s.control!r}")
    bias_unit = _units(s, s.bias_units)
    lines = [
        f".subckt {name} IN OUT IB1 IB2 VD VDD VSS",
    ]
    if s.split:
        # IB1 places the centre through both X feeds, IB2 sets the loss through both P feeds
        for k in ("1", "2"):
            lines += [f"* inductor {k}"] + _core(s, f"_{k}", f"X{k}", f"P{k}", f"XG{k}") + _load_p(s, f"_{k}", f"P{k}")
        lines += [f"* frequency mirror on IB1, 1:{s.units_of('mp', 1)} into X1 and 1:{s.units_of('mp', 2)} into X2"]
        lines += reference_lines(s, "IB1", "G1", "SR1", "_1")
        lines += _source(s, "_1", "X1", "G1", "S1", s.units_of("mp", 1))
        lines += _source(s, "_2", "X2", "G1", "S2", s.units_of("mp", 2))
        lines += [f"* loss mirror on IB2, 1:{s.units_of('mq', 1)} into P1 and 1:{s.units_of('mq', 2)} into P2"]
        lines += reference_lines(s, "IB2", "G2", "SR2", "_2")
        lines += _feed_p(s, "1", "P2", "G2") + _feed_p(s, "2", "P1", "G2")
    else:
        for k in ("1", "2"):
            x, p, g, ref, src, srcr = f"X{k}", f"P{k}", f"G{k}", f"IB{k}", f"S{k}", f"SR{k}"
            lines += [f"* inductor {k}"] + _core(s, f"_{k}", x, p, f"XG{k}")
            lines += [f"* control current mirror {k}, 1:{s.ratio}, degenerated, output gate filtered"]
            lines += (reference_lines(s, ref, g, srcr, f"_{k}") + _source(s, f"_{k}", x, g, src)
                      + _feed_p(s, k, f"P{3 - int(k)}", g) + _load_p(s, f"_{k}", p))
    lines += _coupling(s) + [
        "* input transconductor and its bias",
        s.mi.line("MI", "X1", "IN", "VSS", "VSS", "sg13_lv_nmos", s.rfmode),
        s.bias.line("MB", "BI", "BI", "VSS", "VSS", "sg13_lv_nmos"),
        bias_unit.line("MPB", "BI", "G1", "SB", "VDD", "sg13_lv_pmos"),
        rppd("RPB", "VDD", "SB", s.r_mirror / s.bias_units),
        rppd("RIN", "BI", "IN", s.r_in),
        "* output stage",
        s.mo.line("MO", "OUT", "X2", "VSS", "VSS", "sg13_lv_nmos", s.rfmode),
        rppd("RO", "VDD", "OUT", s.r_out),
        *wiring,
        f".ends {name}",
    ]
    if wiring:
        # The wiring comes from an extraction, which already holds the contacts and overlaps that the
        # kit estimates under pre_layout=1, so the devices drop that estimate as the extracted ones do.
        lines = [line + " pre_layout=0" if re.match(r"X\S+( \S+){4} sg13_lv_[np]mos ", line) else line
                 for line in lines]
    return "\n".join(lines) + "\n"


def cell_text(sizing):
    header = ("* band-pass filter of two active inductors, coupled at their P nodes\n"
              "* generated by namlay/size/filter.py from specs/bpf_sizing.toml; do not edit by hand\n")
    return header + netlist(sizing)


def write(sizing=None):
    """Write the three generated files from the committed sizing; returns those that changed."""
    sizing = sizing or load()
    changed = []
    for path, text in ((CELL, cell_text(sizing)), (AI_CELL, ai_text(sizing)), (REFERENCE, reference_text(sizing))):
        if not path.is_file() or path.read_text() != text:
            path.write_text(text)
            changed.append(path)
    return changed


if __name__ == "__main__":
    for path in write():
        print(f"wrote {path.relative_to(ROOT)}")
