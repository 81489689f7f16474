"""Kit devices in a deck and their small-signal figures read back from an ngspice operating point."""
import math
from dataclasses import dataclass

from namlay.errors import NamlayError

TERMINALS = "gdsb"
INTRINSIC = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS)

# PSP operating-point outputs read for every device
OP_FIELDS = ("ids", "gm", "gds", "gmb", "cgsol", "cgdol", "cjd", "cjs", "vds", "vgs", "vdss", "vth") + INTRINSIC


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float
    ng: int = 1

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise NamlayError(f"device {self.name}: kind must be 'n' or 'p', got {self.kind!r}")
        if not (self.w > 0 and self.l > 0 and self.ng >= 1):
            raise NamlayError(f"device {self.name}: w, l and ng must be positive")

    @property
    def bulk(self):
        return "0" if self.kind == "n" else "vdd"

    @property
    def model(self):
        return f"sg13_lv_{self.kind}mos"

    @property
    def internal(self):
        return f"@n.x{self.name}.n{self.model}"

    def line(self):
        return (f"x{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={self.w:g}u l={self.l:g}u ng={self.ng}")


@dataclass(frozen=True)
class SmallSignal:
    """One device at its operating point.

    cgs, cgd, cgb, cdb and csb are the two-terminal capacitances of the g_m and C models (cgs and
    cgd with overlap, cdb and csb the junctions). charge is the whole capacitance matrix, rows and
    columns in the order g, d, s, b, with overlap and junctions added, for the nodal network.
    """
    ids: float
    gm: float
    gds: float
    gmb: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float
    vds: float
    vgs: float
    vdsat: float
    vth: float
    charge: tuple = ()

    @property
    def headroom(self):
        return self.vds - self.vdsat


def op_lines(devices):
    lines = []
    for device in devices:
        for field in OP_FIELDS:
            vector = f"{device.name}_{field}"
            lines.append(f"let {vector} = {device.internal}[{field}]")
            lines.append(f'echo "{device.name}.{field} = $&{vector}"')
    return "\n".join(lines)


def small_signal(result, name):
    values = {}
    for field in OP_FIELDS:
        value = result[f"{name}.{field}"]
        if not math.isfinite(value):
            raise NamlayError(f"run {result.name}: {name}.{field} is not a number")
        values[field] = value
    if values["ids"] <= 0 or values["gm"] <= 0:
        raise NamlayError(f"run {result.name}: {name} carries no current (ids {values['ids']:.3g} A)")
    return SmallSignal(ids=values["ids"], gm=values["gm"], gds=values["gds"], gmb=values["gmb"],
                       cgs=values["cgs"] + values["cgsol"], cgd=values["cgd"] + values["cgdol"],
                       cgb=values["cgb"], cdb=values["cjd"], csb=values["cjs"], vds=values["vds"],
                       vgs=values["vgs"], vdsat=values["vdss"], vth=values["vth"], charge=charge_matrix(values))


def charge_matrix(values):
    """Capacitance matrix C[i][j] = dQ_i/dV_j. PSP prints c_ij for i != j as -dQ_i/dV_j."""
    matrix = [[values[f"c{row}{column}"] * (1 if row == column else -1) for column in TERMINALS]
              for row in TERMINALS]
    two_terminal = (("g", "s", values["cgsol"]), ("g", "d", values["cgdol"]),
                    ("d", "b", values["cjd"]), ("s", "b", values["cjs"]))
    for a, b, capacitance in two_terminal:
        i, j = TERMINALS.index(a), TERMINALS.index(b)
        matrix[i][i] += capacitance
        matrix[j][j] += capacitance
        matrix[i][j] -= capacitance
        matrix[j][i] -= capacitance
    return tuple(tuple(row) for row in matrix)
