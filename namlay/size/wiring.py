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
NETS = {"X1", "X2", "P1", "P2", "T1", "T2", "S1", "S2", "QG1", "QG2", "VSS"}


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
