"""Sizing of the filter and the netlist it gives (cells/bpf.spice is written from specs/bpf_sizing.toml)."""

import tomllib
from dataclasses import dataclass, fields, replace
from pathlib import Path

from namlay.errors import NamlayError
from namlay.units import spice_um

ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "specs" / "bpf_sizing.toml"
CELL = ROOT / "cells" / "bpf.spice"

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
    rfmode: int = 0             # 1 runs the signal-path NMOS in the kit's RF model, which has NQS charge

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


def rppd(name, a, b, ohms, bulk="VSS"):
    """An rppd of the kit's width whose body gives `ohms` at res_typ (heads left out)."""
    if ohms <= 0:
        raise NamlayError(f"resistor {name} must be positive, got {ohms}")
    length = max(0.5, round(ohms / RPPD_SHEET * RPPD_WIDTH / 0.005) * 0.005)
    return f"X{name} {a} {b} {bulk} rppd w={spice_um(RPPD_WIDTH)} l={spice_um(length)}"


def netlist(sizing, name="bpf"):
    s = sizing
    out_unit = Mos(s.mirror.w * s.ratio, s.mirror.l, s.mirror.ng * s.ratio)
    bias_unit = Mos(s.mirror.w * s.bias_units, s.mirror.l, s.mirror.ng * s.bias_units)
    side = spice_um(s.c_filter_side)
    lines = [
        f".subckt {name} IN OUT IB1 IB2 VD VDD VSS",
    ]
    for k in ("1", "2"):
        x, p, g, ref, src, srcr = f"X{k}", f"P{k}", f"G{k}", f"IB{k}", f"S{k}", f"SR{k}"
        gate = f"XG{k}" if s.r_gate else x
        lines += [
            f"* inductor {k}",
            s.m1.line(f"M1_{k}", p, gate, "VSS", "VSS", "sg13_lv_nmos", s.rfmode),
            s.m3.line(f"M3_{k}", x, "VD", p, "VSS", "sg13_lv_nmos", s.rfmode),
            s.m4.line(f"M4_{k}", x, p, "VSS", "VSS", "sg13_lv_nmos", s.rfmode),
        ]
        # The gate resistor lags the drive of M1 by R C_gs1, which cancels part of the loss at X.
        # It carries no DC, so the bias of X is unchanged.
        if s.r_gate:
            lines.append(rppd(f"RG_{k}", x, gate, s.r_gate))
        lines += [
            f"* control current mirror {k}, 1:{s.ratio}, degenerated, output gate filtered",
            s.mirror.line(f"MR_{k}", ref, ref, srcr, "VDD", "sg13_lv_pmos"),
            rppd(f"RR_{k}", "VDD", srcr, s.r_mirror),
            rppd(f"RF_{k}", ref, g, s.r_filter),
            f"XCF_{k} {g} VDD cap_cmim w={side} l={side}",
            out_unit.line(f"MP_{k}", x, g, src, "VDD", "sg13_lv_pmos"),
            rppd(f"RP_{k}", "VDD", src, s.r_mirror / s.ratio),
        ]
        if s.c_p_side:
            lines.append(f"XCP_{k} {p} VSS cap_cmim w={spice_um(s.c_p_side)} l={spice_um(s.c_p_side)}")
    lines += [
        "* coupling between the P nodes",
        "XCC P1 P2 ccap50f",
        "* input transconductor and its bias",
        s.mi.line("MI", "X1", "IN", "VSS", "VSS", "sg13_lv_nmos", s.rfmode),
        s.bias.line("MB", "BI", "BI", "VSS", "VSS", "sg13_lv_nmos"),
        bias_unit.line("MPB", "BI", "G1", "SB", "VDD", "sg13_lv_pmos"),
        rppd("RPB", "VDD", "SB", s.r_mirror / s.bias_units),
        rppd("RIN", "BI", "IN", s.r_in),
        "* output stage",
        s.mo.line("MO", "OUT", "X2", "VSS", "VSS", "sg13_lv_nmos", s.rfmode),
        rppd("RO", "VDD", "OUT", s.r_out),
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def cell_text(sizing):
    header = ("* band-pass filter of two active inductors, coupled at their P nodes\n"
              "* generated by namlay/size/filter.py from specs/bpf_sizing.toml; do not edit by hand\n")
    return header + netlist(sizing)
