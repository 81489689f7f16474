"""The second DC state of the inductors (P high, M4 on, M1 off), and whether the filter leaves it.

The schematic is held in that state by conductances that the testbench's own copy of the cell
carries, and the hold is released during a transient. A healthy filter ends at its normal
operating point, and one that latches stays near the held state.
"""

from pathlib import Path

from namlay.bench import bpf
from namlay.errors import NamlayError
from namlay.sim import ngspice

SECOND_STATE = {"p1": 1.1, "p2": 1.1, "x1": 0.25, "x2": 0.25}
STATE_NODES = ("x1", "p1", "x2", "p2")

# the hold: 10 mS from each node to its held voltage, released from 20 to 60 ns
HOLD_S = 0.01
RELEASE = "pwl(0 1 20n 1 60n 0)"
SETTLE_S = 1e-6
HELD_WITHIN_V = 0.05
# M3 carries the control current from X to P only in the normal state
NORMAL_M3_DROP_V = 0.1
SAME_STATE_V = 0.005


def held_cell(text, state=SECOND_STATE):
    """The filter's subcircuit text with the hold added inside it."""
    if text.count(".ends bpf") != 1:
        raise NamlayError("the cell text must hold the one subcircuit bpf to add the hold to")
    lines = [f"VHOLD HOLD VSS {RELEASE}"]
    for node, value in state.items():
        net = node.upper()
        lines.append(f"BHOLD_{net} {net} VSS I = {{V(HOLD,VSS) * {HOLD_S:g} * (V({net},VSS) - {value:g})}}")
    return text.replace(".ends bpf", "\n".join(lines) + "\n.ends bpf")


def _bench(corner, text):
    return bpf.FilterBench(corner=ngspice.corner(corner), cells=(bpf.CELLS[0],), cells_text=text, devices=False)


def _figures(result, names, what):
    missing = [name for name in names if name not in result.figures]
    if missing:
        raise NamlayError(f"the {what} printed no {', '.join(missing)}{result._why()}")
    return {name: result.figures[name] for name in names}


def normal_point(corner, vd, ib1, text, ib2=None):
    """I(VDD) and the voltages at X and P at the plain operating point (ib2: the loss knob, where IB2 is one)."""
    bench = _bench(corner, text)
    names = {"idd": "-i(vdd)", **{node: f"v(xdut.{node})" for node in STATE_NODES}}
    control = "\n".join(["op"] + [f"let {name}_op = {expression}" for name, expression in names.items()]
                        + [f'echo "{name} = $&{name}_op"' for name in names])
    return _figures(bench.ac.run("dc state op", bench.netlist(vd, ib1, ib2), control), names, "DC-state .op")


def released_point(corner, vd, ib1, text, state=SECOND_STATE, ib2=None):
    """The voltages at X and P while held (held_ names) and at the end of the transient."""
    bench = _bench(corner, held_cell(text, state))
    lines = ["op"] + [f'echo "held_{node} = $&v(xdut.{node})"' for node in STATE_NODES]
    # The trapezoidal rule stops on P at the end of the release at ss_hot and ff_cold (a time step
    # too small), so the release runs with Gear integration, which settles to the same DC state.
    lines += ["option method=gear", f"tran 0.1n {SETTLE_S:.6g}"]
    for node in STATE_NODES:
        lines += [f"let {node}_wave = v(xdut.{node})", f"let {node}_end = {node}_wave[length({node}_wave) - 1]",
                  f'echo "{node} = $&{node}_end"']
    result = bench.ac.run("dc state release", bench.netlist(vd, ib1, ib2), "\n".join(lines))
    names = [f"held_{node}" for node in STATE_NODES] + list(STATE_NODES)
    return _figures(result, names, "DC-state transient")


def second_state_problem(normal, released, state=SECOND_STATE):
    """Why the filter released from the second state did not end in its normal state, or ''."""
    for node, value in state.items():
        if abs(released[f"held_{node}"] - value) > HELD_WITHIN_V:
            return (f"the hold did not take: {node.upper()} sat at {released[f'held_{node}']:.3f} V "
                    f"against {value:g} V")
    for k in ("1", "2"):
        drop = normal[f"x{k}"] - normal[f"p{k}"]
        if drop < NORMAL_M3_DROP_V:
            return (f"the operating point is not normal: X{k} - P{k} is {drop * 1e3:.0f} mV, "
                    f"under {NORMAL_M3_DROP_V * 1e3:.0f} mV")
    for node in STATE_NODES:
        if abs(released[node] - normal[node]) > SAME_STATE_V:
            return (f"released from the second state, {node.upper()} ends at {released[node]:.3f} V "
                    f"against {normal[node]:.3f} V at the operating point")
    return ""


def check(corner, vd, ib1, cell=bpf.CELLS[1], ib2=None):
    """The filter at V_D, IB1 and, where IB2 is the loss knob, IB2 (else IB2 is the sizing's ratio of
    IB1), as it is and released from the hold."""
    text = Path(cell).read_text()
    normal = normal_point(corner, vd, ib1, text, ib2)
    released = released_point(corner, vd, ib1, text, ib2=ib2)
    return normal, released, second_state_problem(normal, released)
