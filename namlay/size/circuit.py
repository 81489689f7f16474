"""One description of a small circuit that gives both its ngspice deck and its sympy small-signal network.

Kit devices (MOS, cap_cmim, rppd) are read back from the operating point, so the network holds
the values the simulator used. Testbench parts (terminations, DC blocks, sources) are ideal.
Every node that is not listed as a signal node is AC ground in the network.
"""
import math
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy

from namlay.errors import NamlayError
from namlay.sim import ngspice
from namlay.size import model
from namlay.size.devices import Device, op_lines, small_signal, without

# a capacitor this large holds a node at AC ground without moving the operating point
AC_GROUND_FARADS = 1.0


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    ohms: float

    def lines(self):
        return [f"r{self.name} {self.a} {self.b} {self.ohms:g}"]


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    farads: float

    def lines(self):
        return [f"c{self.name} {self.a} {self.b} {self.farads:g}"]


@dataclass(frozen=True)
class Mim:
    """Kit cap_cmim, a square of side um."""
    name: str
    a: str
    b: str
    side: float

    def lines(self):
        return [f"x{self.name} {self.a} {self.b} cap_cmim w={self.side:g}u l={self.side:g}u"]

    def op(self):
        return [f"let {self.name}_c = @c.x{self.name}.c1[capacitance]",
                f'echo "{self.name}.c = $&{self.name}_c"']


# rppd parasitic capacitance to the substrate at each end, from cax, cpx and lhead of the kit's rppd subcircuit
RPPD_AREA_FARADS = 90e-18
RPPD_PERIMETER_FARADS = 25e-18
RPPD_HEAD = 0.86


@dataclass(frozen=True)
class Rppd:
    """Kit rppd resistor, with a 0 V source in series to read its current."""
    name: str
    a: str
    b: str
    w: float
    l: float

    @property
    def end_capacitance(self):
        area = 0.5 * (self.l + RPPD_HEAD) * self.w
        return RPPD_AREA_FARADS * area + RPPD_PERIMETER_FARADS * (self.l + RPPD_HEAD + self.w)

    def lines(self):
        return [f"v{self.name} {self.a} {self.name}_sense 0",
                f"x{self.name} {self.name}_sense {self.b} 0 rppd w={self.w:g}u l={self.l:g}u"]

    def op(self):
        return [f"let {self.name}_r = ({voltage(self.a)} - {voltage(self.b)}) / i(v{self.name})",
                f'echo "{self.name}.r = $&{self.name}_r"']


def voltage(node):
    return "0" if node == "0" else f"v({node})"


@dataclass(frozen=True)
class Voltage:
    name: str
    a: str
    b: str
    volts: float

    def lines(self):
        return [f"v{self.name} {self.a} {self.b} {self.volts:g}"]


@dataclass(frozen=True)
class Current:
    """Current source, amps drawn out of a and fed into b."""
    name: str
    a: str
    b: str
    amps: float

    def lines(self):
        return [f"i{self.name} {self.a} {self.b} {self.amps:g}"]


@dataclass
class Circuit:
    name: str
    parts: list
    nodes: list

    def devices(self):
        return [part for part in self.parts if isinstance(part, Device)]

    def netlist(self, extra=()):
        lines = []
        for part in self.parts:
            lines += [part.line()] if isinstance(part, Device) else part.lines()
        return "\n".join(lines + list(extra))

    def op_control(self):
        lines = ["op"] + [f'echo "node.{node} = $&v({node})"' for node in self.nodes]
        lines.append(op_lines(self.devices()))
        for part in self.parts:
            if isinstance(part, (Mim, Rppd)):
                lines += part.op()
        return "\n".join(lines)

    def network(self, result, off=()):
        """Small-signal network with every value read from the run's operating point.

        off holds (device name, term) pairs that are left out of the network (terms as in
        devices.without).
        """
        names = {device.name for device in self.devices()}
        for name, _ in off:
            if name not in names:
                raise NamlayError(f"{self.name} has no device '{name}'")
        network = model.Network(self.nodes)
        for part in self.parts:
            if isinstance(part, Device):
                device = small_signal(result, part.name)
                for name, term in off:
                    if name == part.name:
                        device = without(device, term)
                network.mos(part.gate, part.drain, part.source, part.bulk, gm=device.gm, gds=device.gds,
                            gmb=device.gmb, charge=device.charge)
            elif isinstance(part, Resistor):
                network.admittance(part.a, part.b, 1 / part.ohms)
            elif isinstance(part, Capacitor):
                network.admittance(part.a, part.b, model.s * part.farads)
            elif isinstance(part, Mim):
                network.admittance(part.a, part.b, model.s * positive(result, f"{part.name}.c"))
            elif isinstance(part, Rppd):
                network.admittance(part.a, part.b, 1 / positive(result, f"{part.name}.r"))
                network.admittance(part.a, "0", model.s * part.end_capacitance)
                network.admittance(part.b, "0", model.s * part.end_capacitance)
        return network


def positive(result, key):
    value = result[key]
    if not (math.isfinite(value) and value > 0):
        raise NamlayError(f"run {result.name}: {key} is {value}, expected a positive value")
    return value


def run_op(circuit, corner="tt"):
    job = ngspice.Job(circuit.name, circuit.netlist(), circuit.op_control(), ngspice.corner(corner))
    result = ngspice.run(job)
    if result.failed:
        raise NamlayError(f"run {circuit.name} at {corner} failed ({result.failed})")
    return result


def probe(circuit, node, frequency, held=(), corner="tt", before=()):
    """Admittance into node at one frequency from .ac, with the nodes in held kept at AC ground and
    the control lines in before run ahead of the .ac."""
    if node not in circuit.nodes:
        raise NamlayError(f"{node} is not a node of {circuit.name}")
    extra = ["iprobe 0 " + node + " dc 0 ac 1"]
    extra += [f"cground_{index} {other} 0 {AC_GROUND_FARADS:g}" for index, other in enumerate(held)]
    control = "\n".join([*before, f"ac lin 1 {frequency:g} {frequency:g}", f"let y_re = real(1 / v({node}))",
                         f"let y_im = imag(1 / v({node}))", 'echo "y.re = $&y_re"', 'echo "y.im = $&y_im"'])
    job = ngspice.Job(f"{circuit.name}_{node}", circuit.netlist(extra), control, ngspice.corner(corner))
    result = ngspice.run(job)
    if result.failed:
        raise NamlayError(f"run {job.name} failed ({result.failed})")
    unaltered(result)
    return complex(result["y.re"], result["y.im"])


def unaltered(result):
    """Refuse a run in which an alter or altermod line named nothing, since ngspice goes on without it."""
    if "no such device or model name" in result.stdout + result.stderr:
        raise NamlayError(f"run {result.name}: a control line names no device or model{result._why()}")


def sweep(circuit, node, command, corner="tt"):
    """Op figures and the impedance at node over an .ac sweep (a 1 A AC current into node)."""
    folder = Path(tempfile.mkdtemp(prefix=f"namlay-{circuit.name}-"))
    try:
        control = "\n".join([circuit.op_control(), command, f"wrdata sweep.txt v({node})"])
        job = ngspice.Job(circuit.name, circuit.netlist([f"iprobe 0 {node} dc 0 ac 1"]), control,
                          ngspice.corner(corner))
        result = ngspice.run(job, folder=folder)
        if result.failed:
            raise NamlayError(f"run {circuit.name} at {corner} failed ({result.failed})")
        unaltered(result)
        frequency, impedance = read_sweep(folder / "sweep.txt")
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return result, frequency, impedance


def read_sweep(path):
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NamlayError(f"cannot read the .ac data in {path}: {error}") from None
    if table.shape[1] < 3 or table.shape[0] < 1:
        raise NamlayError(f"the .ac data in {path} has shape {table.shape}, expected 3 columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def mim_side(farads, area=1.5e-15, perimeter=40e-18):
    """Side in um of a square cap_cmim of a typical value (kit area and perimeter terms per um)."""
    if not farads > 0:
        raise NamlayError(f"a MIM capacitor needs a positive value, got {farads}")
    side = (-4 * perimeter + math.sqrt(16 * perimeter**2 + 4 * area * farads)) / (2 * area)
    return round(side * 200) / 200
