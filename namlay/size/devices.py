"""Kit devices in a deck and their small-signal figures read back from an ngspice operating point."""
import math
from dataclasses import dataclass, replace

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
    rfmode: int = 0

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
        line = (f"x{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={self.w:g}u l={self.l:g}u ng={self.ng}")
        return line + " rfmode=1" if self.rfmode else line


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


# small-signal terms that can be switched off one at a time
TERMS = ("gm", "gds", "gmb", "transcapacitance", "cgd", "cgs")


def without(device, term):
    """The device with one small-signal term taken out.

    transcapacitance keeps the reciprocal part (C + C^T) / 2 of the charge matrix, which holds
    every row and column sum at zero, so no charge is made or lost. cgd and cgs take out the
    reciprocal part of the gate-drain or gate-source coupling and leave its non-reciprocal part.
    """
    if term in ("gm", "gds", "gmb"):
        return replace(device, **{term: 0.0})
    if term not in TERMS:
        raise NamlayError(f"no small-signal term '{term}' (known: {', '.join(TERMS)})")
    if len(device.charge) != len(TERMINALS):
        raise NamlayError(f"the device has no {len(TERMINALS)} x {len(TERMINALS)} charge matrix")
    matrix = [list(row) for row in device.charge]
    if term == "transcapacitance":
        matrix = [[(matrix[i][j] + matrix[j][i]) / 2 for j in range(len(TERMINALS))] for i in range(len(TERMINALS))]
        return replace(device, charge=tuple(tuple(row) for row in matrix))

    i, j = TERMINALS.index("g"), TERMINALS.index("d" if term == "cgd" else "s")
    coupling = -(matrix[i][j] + matrix[j][i]) / 2
    matrix[i][i] -= coupling
    matrix[j][j] -= coupling
    matrix[i][j] += coupling
    matrix[j][i] += coupling
    return replace(device, charge=tuple(tuple(row) for row in matrix), **{term: 0.0})


def transcapacitance(device, row, column):
    """C_rc - C_cr with the sign PSP prints them in (C_rc = -dQ_r/dV_c), for example ('d', 'g')
    for C_dg - C_gd."""
    if row == column or row not in TERMINALS or column not in TERMINALS:
        raise NamlayError(f"no transcapacitance between '{row}' and '{column}'")
    i, j = TERMINALS.index(row), TERMINALS.index(column)
    return device.charge[j][i] - device.charge[i][j]
