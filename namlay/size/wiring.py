"""Wiring capacitance of the filter's signal nets, as the sizing netlist carries it.

The committed cell has none of these capacitors; they stand in for the layout while the filter is
sized, and the file is rewritten from each new extraction.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from namlay.errors import NamlayError

ROOT = Path(__file__).resolve().parents[2]
WIRING = ROOT / "specs" / "bpf_wiring.toml"
# every net of cells/bpf.spice
NETS = {"IN", "OUT", "IB1", "IB2", "VD", "VDD", "VSS", "X1", "X2", "P1", "P2", "T1", "T2", "S1", "S2", "QG1", "QG2",
        "XG1", "XG2", "SQ1", "SQ2", "G1", "G2", "SR1", "SR2", "SB", "BI"}


@dataclass(frozen=True)
class Cap:
    a: str
    b: str
    ff: float


def load(path=WIRING):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NamlayError(f"cannot read the wiring file {path}: {error}") from None
    entries = data.get("cap")
    if not isinstance(entries, list) or not entries:
        raise NamlayError(f"{path} holds no [[cap]] entries")
    caps = []
    for entry in entries:
        try:
            cap = Cap(str(entry["a"]), str(entry["b"]), float(entry["ff"]))
        except (KeyError, TypeError, ValueError) as error:
            raise NamlayError(f"wiring entry {entry!r} of {path} is incomplete or garbled ({error})") from None
        for net in (cap.a, cap.b):
            if net not in NETS:
                raise NamlayError(f"wiring entry {entry!r} of {path} names net '{net}', which the filter has not "
                                  f"(known: {', '.join(sorted(NETS))})")
        if cap.a == cap.b or not (math.isfinite(cap.ff) and cap.ff > 0):
            raise NamlayError(f"wiring entry {entry!r} of {path} must join two nets with a positive capacitance")
        caps.append(cap)
    return caps


def lines(caps, scale=1.0):
    """Capacitor lines for the inside of the filter's subcircuit."""
    if not (math.isfinite(scale) and scale >= 0):
        raise NamlayError(f"the wiring scale must be a number of at least 0, got {scale}")
    if not caps or scale == 0:
        return []
    found = [f"* wiring, {scale:g} times specs/bpf_wiring.toml"]
    found += [f"CW{index} {cap.a} {cap.b} {cap.ff * scale:.4g}f" for index, cap in enumerate(caps, 1)]
    return found


def totals(caps):
    """Each net's whole wiring capacitance in fF, coupling included."""
    found = {}
    for cap in caps:
        for net in (cap.a, cap.b):
            if net != "VSS":
                found[net] = found.get(net, 0.0) + cap.ff
    return found


def from_extraction(path, least_ff=0.01):
    """The capacitors between named nets of a netlist that signoff extracted, summed net pair by
    net pair, and the sum of those that touch a net the schematic does not name. The netlist is
    read by the wiring report's reader, so both see the same capacitors."""
    from namlay.bench import wiring_report

    names = {net.lower(): net for net in NETS}
    pairs = {}
    unnamed = 0.0
    for capacitor in wiring_report.read(path).capacitors:
        a, b = names.get(capacitor.a), names.get(capacitor.b)
        if a is None or b is None:
            unnamed += capacitor.farad * 1e15
            continue
        if a != b:
            key = tuple(sorted((a, b), key=lambda net: (net == "VSS", net)))
            pairs[key] = pairs.get(key, 0.0) + capacitor.farad * 1e15
    caps = [Cap(a, b, round(ff, 3)) for (a, b), ff in sorted(pairs.items()) if ff >= least_ff]
    return caps, unnamed


def text(caps, source, unnamed_ff=0.0):
    header = [
        "# Wiring capacitance of the filter's nets in fF, added to the schematic by",
        "# `namlay sim bpf --wiring specs/bpf_wiring.toml` while the filter is sized. cells/bpf.spice",
        "# carries none of it. Written by `namlay size wiring` from the extraction of the bpf layout",
        f"# ({source}); do not edit by hand. Pairs under 0.01 fF are left out, and {unnamed_ff:.2f} fF",
        "# on pieces of net that the schematic does not name.",
    ]
    body = []
    for cap in caps:
        body += ["", "[[cap]]", f'a = "{cap.a}"', f'b = "{cap.b}"', f"ff = {cap.ff:g}"]
    return "\n".join(header + body) + "\n"
