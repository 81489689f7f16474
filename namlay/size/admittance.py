"""Admittance at X and P of each candidate topology at 2.44 GHz, and the supply current it needs.

Each candidate is the test inductor with its own loads, in kit devices. Its operating point fills the
nodal network, which gives the load at X with P held at AC ground and the load at P with X held, and
ngspice .ac checks both at one point. The current then follows from the g_m and C model, in which the
inductor puts g_m1 (g_m3 - g_m4) / (G_P + j B_P) on X with its own Q k = B_P / G_P, so X resonates
once g_m1 = B_X (1 + k^2) / (loop k), least at k = 1 (the bound of case C1). A node Q of WANTED_Q
also needs G_X + B_X / k brought down to B_X / WANTED_Q, and we leave what k cannot do to an
inverter with a feedback device at its bound, g_ma g_mb / (2 omega C_Y) with as much capacitive
susceptance.
"""
import math
from dataclasses import dataclass, field

from namlay.errors import NamlayError
from namlay.size import inductor, kit
from namlay.size.circuit import (Capacitor, Circuit, Mim, Resistor, Rppd, Voltage, mim_side, probe,
                                 run_op)
from namlay.size.devices import Device, small_signal

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
WANTED_Q = 12.0
SUPPLY_LIMIT = 500e-6
CORNERS = ("tt", "ss_hot")
MIRROR = 1 + 1 / inductor.MIRROR_RATIO
TERMINATION = 1000.0
COUPLING = 50e-15
TAP = 25e-15
BLOCK = 10e-12
CORE_CURRENT = 100e-6
K_GRID = [10 ** (index / 200) for index in range(0, 341)]


@dataclass(frozen=True)
class Candidate:
    key: str
    title: str
    parts: tuple
    nodes: tuple
    extra_current: float = 0.0
    stage: bool = True
    stage_node: str = ""


def candidates():
    """The four candidates of the plan, each with the current its other devices draw from X."""
    termination = (Capacitor("blocks", "x", "ts", BLOCK), Resistor("s", "ts", "0", TERMINATION))
    coupling = (Mim("cc", "x", "0", mim_side(COUPLING)),)

    # MB's gate is AC coupled and biased on its own, because with a DC path from Y the .op at tt
    # latched X at 0.24 V with MB sinking all of the control current (case C2)
    inverter = (Device("ma", "n", "y", "x", "0", 1.0, 0.2), Rppd("ry", "vdd", "y", 0.5, 40.0),
                Mim("cy", "y", "yg", mim_side(100e-15)), Voltage("bb", "bias_b", "0", 0.45),
                Rppd("rb", "bias_b", "yg", 0.5, 40.0), Device("mb", "n", "x", "yg", "0", 1.0, 0.5))
    # the node between the two taps gets 1 GOhm to ground, because left floating it moved the
    # operating point (M1 and M3 differed by 0.8 uA in the .op at tt)
    taps = (Mim("taps", "x", "ts", mim_side(TAP)), Resistor("s", "ts", "0", TERMINATION),
            Mim("tapc", "x", "tc", mim_side(TAP)), Mim("cc", "tc", "0", mim_side(COUPLING)),
            Resistor("tc", "tc", "0", 1e9))
    # MI and MO draw 15 and 54 uA in the .op at tt
    lead = (Device("mi", "n", "x", "in", "0", 2.0, 0.2), Voltage("bi", "bias_in", "0", 0.45),
            Rppd("ri", "bias_in", "in", 0.5, 40.0), Capacitor("blocks", "in", "ts", BLOCK),
            Resistor("s", "ts", "0", TERMINATION), Mim("cc", "p", "0", mim_side(COUPLING)),
            Device("mo", "n", "out", "x", "0", 1.5, 0.2), Rppd("ro", "vdd", "out", 1.0, 30.0),
            Capacitor("blockl", "out", "tl", BLOCK), Resistor("l", "tl", "0", TERMINATION))
    return [
        Candidate("a", "Fig. 4 as drawn", termination + coupling, ("ts",), stage=False),
        Candidate("b", "negative-conductance stage at X", termination + coupling + inverter, ("ts", "y", "yg"),
                  extra_current=5e-6, stage_node="y"),
        Candidate("c", "capacitive taps", taps, ("ts", "tc")),
        Candidate("d", "MI at X1, coupling at P, MO at X2", lead, ("in", "ts", "out", "tl"), extra_current=15e-6),
    ]


def candidate(key):
    for entry in candidates():
        if entry.key == key:
            return entry
    raise NamlayError(f"no candidate '{key}' (known: {', '.join(entry.key for entry in candidates())})")


def circuit(entry):
    parts = inductor.parts(inductor.TEST_SIZING, CORE_CURRENT + entry.extra_current, inductor.TEST_V_D)
    return Circuit(f"candidate_{entry.key}", parts + list(entry.parts), ["x", "p", "ref", *entry.nodes])


@dataclass
class Figures:
    """Loads at X and P of one candidate at the reference point (tt), from the nodal network."""
    key: str
    title: str
    load_x: complex
    load_p: complex
    driving_x: complex
    g_m1: float
    g_m3: float
    g_m4: float
    m4_share: float
    stage: bool
    stage_drawn: complex = None
    stage_bound: float = None
    c_y: float = None
    currents: dict = field(default_factory=dict)

    @property
    def loop(self):
        """(g_m3 - g_m4) / G_P, the share of g_m1 that reaches X through P."""
        return (self.g_m3 - self.g_m4) / self.load_p.real


def held(entry, node):
    others = {"x": ["p"], "p": ["x"]}[node]
    return others + ([entry.stage_node] if entry.stage_node else [])


def figures(entry, result=None):
    bench = circuit(entry)
    result = result or run_op(bench)
    network = bench.network(result)
    devices = {device.name: small_signal(result, device.name) for device in bench.devices()}

    def at(node, held_nodes):
        return network.admittance_at_frequency(node, FREQUENCY, held_nodes)

    m1, m3, m4 = devices["m1"], devices["m3"], devices["m4"]
    entry_figures = Figures(entry.key, entry.title, at("x", held(entry, "x")), at("p", held(entry, "p")),
                            at("x", []), m1.gm, m3.gm, m4.gm, m4.ids / m1.ids, entry.stage)
    if entry.stage_node:
        entry_figures.stage_drawn = at("x", ["p"]) - entry_figures.load_x
        entry_figures.c_y = at(entry.stage_node, ["x", "p"]).imag / OMEGA
        entry_figures.stage_bound = devices["ma"].gm * devices["mb"].gm / (2 * OMEGA * entry_figures.c_y)
    for name in ("mi", "mo"):
        if name in devices:
            entry_figures.currents[name] = devices[name].ids
    return entry_figures


def check(entry):
    """Model against ngspice .ac at FREQUENCY: the loads at X and at P, and the driving point at X."""
    bench = circuit(entry)
    result = run_op(bench)
    entry_figures = figures(entry, result)
    pairs = [("load at X", entry_figures.load_x, probe(bench, "x", FREQUENCY, held(entry, "x"))),
             ("load at P", entry_figures.load_p, probe(bench, "p", FREQUENCY, held(entry, "p"))),
             ("Y at X", entry_figures.driving_x, probe(bench, "x", FREQUENCY))]
    if entry.stage_node:
        pairs.append(("stage at X", entry_figures.stage_drawn,
                      probe(bench, "x", FREQUENCY, ["p"]) - probe(bench, "x", FREQUENCY, held(entry, "x"))))
    return entry_figures, pairs


# current budget

@dataclass(frozen=True)
class Budget:
    corner: str
    k: float
    g_m1: float
    g_negative: float
    core: float
    stage: float
    others: float
    m1: float = 0.0

    @property
    def supply(self):
        return self.core + self.stage + self.others


def requirement(b_x, g_x, loop, k, wanted_q=None, stage=True):
    """g_m1 and the negative conductance that resonate X with the inductor at Q k.

    Without wanted_q only the susceptance is balanced. Returns None where no stage is allowed and
    G_X + B_X / k stays above B_X / wanted_q.
    """
    if not (b_x > 0 and loop > 0 and k > 0 and g_x >= 0):
        raise NamlayError(f"no requirement for B_X {b_x}, G_X {g_x}, loop {loop}, k {k}")
    susceptance, negative = b_x, 0.0
    if wanted_q is not None and g_x + b_x / k > b_x / wanted_q:
        if not stage:
            return None
        susceptance = (b_x + g_x) / (1 - 1 / k + 1 / wanted_q)
        negative = susceptance - b_x
    return susceptance * (1 + k * k) / (loop * k), negative


def budget(entry_figures, corner, wanted_q=WANTED_Q, ks=None):
    """Least supply current over the inductor's Q, or None where the node Q cannot be reached."""
    per_amp = kit.gm_per_ua(corner) * 1e6
    hold = kit.gm_per_ua("tt") / kit.gm_per_ua(corner)
    others = (MIRROR * entry_figures.currents.get("mi", 0.0) + entry_figures.currents.get("mo", 0.0)) * hold
    best = None
    for k in (ks or ([1.0] if wanted_q is None else K_GRID)):
        need = requirement(entry_figures.load_x.imag, max(entry_figures.load_x.real, 0.0), entry_figures.loop, k,
                           wanted_q, entry_figures.stage)
        if need is None:
            continue
        g_m1, negative = need
        core = 2 * MIRROR * (g_m1 / per_amp) * (1 + entry_figures.m4_share)
        stage = 0.0
        if negative > 0:
            if not entry_figures.c_y:
                raise NamlayError(f"candidate {entry_figures.key} needs a stage but has no C_Y for it")
            g_stage = math.sqrt(2 * OMEGA * entry_figures.c_y * negative)
            stage = 2 * (g_stage / per_amp) * (1 + MIRROR)
        entry_budget = Budget(corner, k, g_m1, negative, core, stage, others, g_m1 / per_amp)
        if best is None or entry_budget.supply < best.supply:
            best = entry_budget
    return best


def node_q(entry_figures):
    """Best node Q without a stage, as k grows without bound."""
    g_x = entry_figures.load_x.real
    return math.inf if g_x <= 0 else entry_figures.load_x.imag / g_x


def worst(budgets):
    """The largest supply among corners, None if any corner cannot reach the node Q."""
    if any(entry is None for entry in budgets):
        return None
    if not budgets:
        raise NamlayError("no corner to judge")
    return max(budgets, key=lambda entry: entry.supply)


def within_limit(budgets, limit=SUPPLY_LIMIT):
    """True where every corner reaches the node and the largest supply is at most limit."""
    largest = worst(budgets)
    return largest is not None and largest.supply <= limit


# table

def study(keys=None, checked=True):
    """Figures, ngspice checks and budgets of the candidates, as a list of dicts (one a candidate).

    Every stage is costed with the C_Y of the inverter drawn in candidate b.
    """
    c_y = figures(candidate("b")).c_y
    rows = []
    for entry in candidates():
        if keys and entry.key not in keys:
            continue
        entry_figures, pairs = check(entry) if checked else (figures(entry), [])
        entry_figures.c_y = entry_figures.c_y or c_y
        resonate = [budget(entry_figures, corner, wanted_q=None) for corner in CORNERS]
        at_q = [budget(entry_figures, corner) for corner in CORNERS]
        rows.append({"figures": entry_figures, "checks": pairs, "resonate": resonate, "at_q": at_q,
                     "resonates": within_limit(resonate), "closes": within_limit(at_q)})
    return rows


def _ms(value):
    return f"{value * 1e3:7.3f}"


def _ua(entry):
    return "   none" if entry is None else f"{entry.supply * 1e6:7.0f}"


def lines(rows):
    """The table as text rows: node figures, the currents that follow, and the ngspice check."""
    out = [f"Admittance at {FREQUENCY / 1e9:g} GHz in mS: the load at X with P held at AC ground, the load at P "
           f"with X held, loop = (g_m3 - g_m4) / G_P and the best node Q B_X / G_X without a stage.",
           f"Inductor at {CORE_CURRENT * 1e6:g} uA and V_D {inductor.TEST_V_D:g} V, tt.",
           "",
           "cand  G_X     B_X     G_P     B_P     loop   Q_X   title"]
    for row in rows:
        entry = row["figures"]
        out.append(f"{entry.key:4s} {_ms(entry.load_x.real)} {_ms(entry.load_x.imag)} {_ms(entry.load_p.real)} "
                   f"{_ms(entry.load_p.imag)} {entry.loop:5.3f} {min(node_q(entry), 99):5.2f}  {entry.title}")
    out += ["",
            f"Supply in uA for X to resonate at k = 1 (bound of case C1), and for a node Q of {WANTED_Q:g} with "
            f"the best k and an inverter stage at its bound; k, g_m1, the M1 current (uA) and G_neg at ss_hot. Limit "
            f"{SUPPLY_LIMIT * 1e6:g} uA.",
            "",
            "cand  resonate tt  ss_hot   at Q: tt  ss_hot    k     g_m1   I_M1   G_neg   within limit"]
    for row in rows:
        best = row["at_q"][-1]
        detail = ("    -       -       -       -   " if best is None else
                  f"{best.k:6.2f} {_ms(best.g_m1)} {best.m1 * 1e6:6.0f} {_ms(best.g_negative)} ")
        verdict = f"resonates {'yes' if row['resonates'] else 'no'}, Q {'yes' if row['closes'] else 'no'}"
        out.append(f"{row['figures'].key:4s} {_ua(row['resonate'][0])}     {_ua(row['resonate'][1])}  "
                   f"{_ua(row['at_q'][0])} {_ua(row['at_q'][1])}  {detail}  {verdict}")
    if any(row["checks"] for row in rows):
        out += ["", "Model against ngspice .ac at one point (mS, model / simulated)", ""]
    for row in rows:
        for name, modelled, simulated in row["checks"]:
            out.append(f"{row['figures'].key:4s} {name:11s} {_ms(modelled.real)}{_ms(modelled.imag)}j / "
                       f"{_ms(simulated.real)}{_ms(simulated.imag)}j")
        entry = row["figures"]
        if entry.stage_bound is not None:
            out.append(f"{entry.key:4s} the stage as drawn gives {entry.stage_drawn.real * 1e3:.3f} mS, its bound "
                       f"is {-entry.stage_bound * 1e3:.3f} mS (C_Y {entry.c_y * 1e15:.1f} fF)")
    return out


def print_table(keys=None):
    for line in lines(study(keys)):
        print(line)
