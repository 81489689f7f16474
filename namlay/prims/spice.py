from namlay.errors import NamlayError
from namlay.units import spice_um


def subckt(name, ports, lines, header):
    body = [f"* {header}", f".subckt {name} {' '.join(ports)}"]
    body += lines
    body += [f".ends {name}", ""]
    return "\n".join(body)


def mos(instance, drain, gate, source, bulk, dev, w_um, l_um, fingers):
    return (f"X{instance} {drain} {gate} {source} {bulk} {dev} "
            f"w={spice_um(w_um)} l={spice_um(l_um)} ng={fingers}")


def pair(name, dev, sizes, fingers, open_gate=False):
    """sizes holds (finger width, length) of M1 and of M2."""
    (wf1, l1), (wf2, l2) = sizes
    first, second = fingers
    gate = "G1" if open_gate else "D2"
    lines = [
        mos("M1", "D1", gate, "S", "B", dev, wf1 * first, l1, first),
        mos("M2", "D2", "D1", "S", "B", dev, wf2 * second, l2, second),
    ]
    if open_gate:
        return subckt(name, ["D1", "D2", "G1", "S", "B"], lines,
                      "pair with M1's gate on G1 and M2's gate on D1, written by namlay prim pair")
    return subckt(name, ["D1", "D2", "S", "B"], lines, "cross-coupled pair, written by namlay prim pair")


def transistor(name, dev, wf, l, fingers):
    lines = [mos("M1", "D", "G", "S", "B", dev, wf * fingers, l, fingers)]
    return subckt(name, ["D", "G", "S", "B"], lines, f"single {dev}, written by namlay prim mos")


def mirror(name, dev, wf, l, ref_units, out_units, bulk):
    lines = [
        mos("MREF", "REF", "REF", bulk, bulk, dev, wf * 2 * ref_units, l, 2 * ref_units),
        mos("MOUT", "OUT", "REF", bulk, bulk, dev, wf * 2 * out_units, l, 2 * out_units),
    ]
    return subckt(name, ["REF", "OUT", bulk], lines, f"current mirror {ref_units}:{out_units}, written by namlay prim mirror")


def wrap(inner_text, name, header):
    """Copy the one subcircuit of inner_text under a new name (taps are wires in LVS)."""
    lines = [line for line in inner_text.splitlines() if line.strip() and not line.startswith("*")]
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(starts) != 1 or not lines[-1].lower().startswith(".ends"):
        raise NamlayError("the enclosed cell's SPICE file must hold exactly one subcircuit")
    ports = lines[0].split()[2:]
    return subckt(name, ports, lines[1:-1], header)


def cap(name, kind, side, units):
    lines = [f"XC{index} PLUS MINUS {kind} w={spice_um(side)} l={spice_um(side)}" for index in range(1, units + 1)]
    return subckt(name, ["PLUS", "MINUS"], lines, f"{units} x {kind} array, written by namlay prim cap")
