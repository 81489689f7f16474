"""Admittance at X and P of each candidate topology at 2.44 GHz, and the supply current it needs.

Each candidate is the test inductor with its own loads, in kit devices. Its operating point fills the
nodal network, which gives the load at X with P held at AC ground and the load at P with X held, and
ngspice .ac checks both at one point. The current then follows from the g_m and C model, in which the
inductor puts g_m1 (g_m3 - g_m4) / (G_P + j B_P) on X with its own Q k = B_P / G_P, so X resonates
once g_m1 = B_X (1 + k^2) / (loop k), least at k = 1 (the bound of case C1). A node Q of WANTED_Q
also needs G_X + B_X / k brought down to B_X / WANTED_Q, and we leave what k cannot do to an
inverter with a feedback device at its bound, g_ma g_mb / (2 omega C_Y) with as much capacitive
susceptance.

The lead row is candidate d built from the committed filter sizing at the point the study calibrates.
The g_m and C budget above cannot see why its long M3 works, so for that row we also read the
resonance at X of the whole network, with every small-signal term on and with each one off in turn.
With M3 long, its non-reciprocal charge (C_dg - C_gd, a quasi-static stand-in for the channel's
transit delay) puts a negative conductance on X through the loop, and without it the Q at X falls
below what the g_m and C model allows. The kit's RF model (rfmode=1) replaces that charge with PSP's
NQS charge, and for an M3 this long the two disagree widely at 2.44 GHz, so we run the Q at X once
more with that model.
"""
import math
from dataclasses import dataclass, field, replace

import numpy

from namlay.errors import NamlayError
from namlay.size import filter as bpf
from namlay.size import inductor, kit, model
from namlay.size.circuit import (Capacitor, Circuit, Mim, Resistor, Rppd, Voltage, mim_side, probe,
                                 run_op, sweep)
from namlay.size.devices import Device, small_signal, transcapacitance
from namlay.size.study import calibrate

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
class Bias:
    """V_D (V) and the current drawn out of IB1 (A) at one corner, with what the filter showed there."""
    v_d: float
    ib: float
    corner: str = "tt"
    supply: float = None
    gain_db: float = None
    f0: float = None


@dataclass(frozen=True)
class Candidate:
    key: str
    title: str
    parts: tuple
    nodes: tuple
    extra_current: float = 0.0
    stage: bool = True
    stage_node: str = ""
    core: tuple = ()
    bias: Bias = None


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
    if key == LEAD_KEY:
        return lead_candidate()
    for entry in candidates():
        if entry.key == key:
            return entry
    known = ", ".join([entry.key for entry in candidates()] + [LEAD_KEY])
    raise NamlayError(f"no candidate '{key}' (known: {known})")


def circuit(entry):
    parts = list(entry.core) or inductor.parts(inductor.TEST_SIZING, CORE_CURRENT + entry.extra_current,
                                               inductor.TEST_V_D)
    name = "candidate_" + "".join(letter if letter.isalnum() else "_" for letter in entry.key)
    return Circuit(name, parts + list(entry.parts), ["x", "p", "ref", *entry.nodes])


# lead sizing

LEAD_KEY = "dL"
# DC blocks of the study's testbench
LEAD_BLOCK = 1e-12
# the inductor's own devices, which the kit's RF model (rfmode=1, PSP with NQS charge) replaces in
# the second run of the Q at X
RF_DEVICES = ("m1", "m3", "m4")


def lead_bias(sizing, corner="tt"):
    """The operating point that the study's calibration chooses for the sizing in the quasi-static model.

    The network model is quasi-static, so its point is the one the quasi-static calibration finds,
    whatever model the sizing asks the filter to run in.
    """
    point = calibrate(sizing.but(rfmode=0), corner)
    if point.problem:
        raise NamlayError(f"the filter sizing has no calibrated point at {corner}: {point.problem}")
    band = point.passband
    return Bias(point.vd, point.ib1, corner, point.op["idd"], band.gain_db, band.f0_hz)


# the table was made for attempt 1 of the gain row; the model has no gate resistor, so the
# committed sizing of attempt 2 is checked with ngspice alone
ATTEMPT_1 = bpf.ROOT / "specs" / "bpf_sizing_attempt1.toml"


def lead_candidate(sizing=None, bias=None, path=ATTEMPT_1):
    """Candidate d built from a filter sizing (filter.Sizing, by default the one in path).

    Inductor 1, its mirror and MI with its bias are as the filter netlist has them. As in candidate
    d, MO hangs on the same X and the coupling capacitor runs from P to ground.
    """
    sizing = sizing or bpf.load(path)
    if sizing.r_gate:
        raise NamlayError("the admittance model has no gate resistor on M1, so it cannot hold a sizing "
                          f"with r_gate = {sizing.r_gate:g} ohm")
    bias = bias or lead_bias(sizing)
    s = sizing
    bias_unit = bpf.Mos(s.mirror.w * s.bias_units, s.mirror.l, s.mirror.ng * s.bias_units)
    loads = (inductor.mos("mi", "n", "x", "in", "0", s.mi), inductor.mos("mb", "n", "bi", "bi", "0", s.bias),
             inductor.mos("mpb", "p", "bi", "g", "sb", bias_unit),
             inductor.rppd("rpb", "vdd", "sb", s.r_mirror / s.bias_units),
             inductor.rppd("rin", "bi", "in", s.r_in),
             Capacitor("blocks", "in", "ts", LEAD_BLOCK), Resistor("s", "ts", "0", TERMINATION),
             Mim("cc", "p", "0", mim_side(COUPLING)),
             inductor.mos("mo", "n", "out", "x", "0", s.mo), inductor.rppd("ro", "vdd", "out", s.r_out),
             Capacitor("blockl", "out", "tl", LEAD_BLOCK), Resistor("l", "tl", "0", TERMINATION))
    title = f"d with the filter sizing, M3 {s.m3.w:g}/{s.m3.l:g} um"
    return Candidate(LEAD_KEY, title, loads, ("g", "sr", "sp", "bi", "sb", "in", "ts", "out", "tl"),
                     core=tuple(inductor.filter_parts(sizing, bias.ib, bias.v_d)), bias=bias)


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


# Q-enhancement

# terms that are switched off one at a time, and the sweep the model's Q at X is read from
ENHANCEMENT_TERMS = (("m3", "transcapacitance"), ("m1", "transcapacitance"), ("m3", "gds"), ("m3", "gmb"),
                     ("m1", "cgd"), ("mp", "transcapacitance"))
Q_SWEEP = (0.5e9, 10e9, 600)


def sweep_admittance(network, node, frequencies):
    """Admittance into node at each frequency (Hz), the other nodes free."""
    matrix = network.matrix
    if any(entry != 0 for entry in matrix.diff(model.s, 2)):
        raise NamlayError("the network is not of the form G + s C")
    try:
        conductance = numpy.array(matrix.subs(model.s, 0).evalf(), dtype=complex)
        capacitance = numpy.array(matrix.diff(model.s).evalf(), dtype=complex)
    except TypeError:
        raise NamlayError(f"no value for {', '.join(sorted(map(str, matrix.free_symbols - {model.s})))}") from None
    port = network.index(node)
    if port is None:
        raise NamlayError(f"node {node} is not a node of the network {network.nodes}")
    excitation = numpy.zeros(len(network.nodes), dtype=complex)
    excitation[port] = 1.0
    out = []
    for frequency in frequencies:
        try:
            voltage = numpy.linalg.solve(conductance + 2j * math.pi * frequency * capacitance, excitation)[port]
        except numpy.linalg.LinAlgError:
            raise NamlayError(f"the network is singular at {frequency:g} Hz") from None
        out.append(1 / voltage)
    return numpy.array(out)


def resonance_q(frequency, admittance, near=FREQUENCY):
    """Frequency and Q of the parallel resonance whose susceptance rises through zero nearest near.

    Q is omega dB/domega / (2 G) there, which is omega C / G for a plain RLC. It is negative where G
    is, and the node then oscillates.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    admittance = numpy.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or len(frequency) < 3:
        raise NamlayError("frequency and admittance must be one-dimensional, of equal length and 3 points or more")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(admittance))):
        raise NamlayError("the sweep holds a value that is not a number")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise NamlayError("the frequencies must be positive and rising")

    susceptance = admittance.imag
    rises = numpy.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if not len(rises):
        raise NamlayError("the susceptance never rises through zero in the sweep")
    index = min(rises, key=lambda rise: abs(math.log(frequency[rise] / near)))
    f_low, f_high = frequency[index], frequency[index + 1]
    b_low, b_high = susceptance[index], susceptance[index + 1]
    share = -b_low / (b_high - b_low)
    f_zero = f_low + share * (f_high - f_low)
    conductance = admittance.real[index] + share * (admittance.real[index + 1] - admittance.real[index])
    if conductance == 0:
        return float(f_zero), math.inf
    slope = (b_high - b_low) / (2 * math.pi * (f_high - f_low))
    return float(f_zero), float(2 * math.pi * f_zero * slope / (2 * conductance))


def q_at_x(network):
    low, high, count = Q_SWEEP
    frequencies = numpy.geomspace(low, high, count)
    return resonance_q(frequencies, sweep_admittance(network, "x", frequencies))


@dataclass(frozen=True)
class Switched:
    """Y at X at FREQUENCY and the resonance at X with some terms of the model off."""
    off: tuple
    y_x: complex
    f_x: float
    q_x: float


def enhancement(entry, result=None, terms=ENHANCEMENT_TERMS):
    """The admittance and resonance at X with every term on, then with each term off alone."""
    bench = circuit(entry)
    result = result or run_op(bench)
    rows = []
    low, high, count = Q_SWEEP
    frequencies = numpy.geomspace(low, high, count)
    for off in [()] + [(term,) for term in terms]:
        network = bench.network(result, off)
        swept = sweep_admittance(network, "x", frequencies)

        # a term whose loss is too large can leave X with no resonance at all
        try:
            found = resonance_q(frequencies, swept)
        except NamlayError:
            found = (None, None)
        rows.append(Switched(off, network.admittance_at_frequency("x", FREQUENCY), *found))
    return rows


def transcapacitances(entry, result=None, names=("m1", "m3")):
    """C_dg - C_gd and C_sg - C_gs (F) of the named devices at the operating point."""
    result = result or run_op(circuit(entry))
    found = {}
    for name in names:
        device = small_signal(result, name)
        found[name] = {"C_dg - C_gd": transcapacitance(device, "d", "g"),
                       "C_sg - C_gs": transcapacitance(device, "s", "g")}
    return found


def rf_bench(entry, rf_devices=(), nqs=True):
    """The candidate's bench with the devices in rf_devices in the kit's RF model, and the control
    lines that switch their NQS charge off where nqs is False."""
    bench = circuit(entry)
    known = {device.name for device in bench.devices()}
    if set(rf_devices) - known:
        raise NamlayError(f"{bench.name} has no device {', '.join(sorted(set(rf_devices) - known))}")
    bench.parts = [replace(part, rfmode=1) if isinstance(part, Device) and part.name in rf_devices else part
                   for part in bench.parts]

    # ngspice names a model inside a kit subcircuit after the instance, so each device is altered alone
    lines = [] if nqs else [f"altermod x{part.name}:sg13g2_lv_{part.kind}mos_psp_rf swnqs=0"
                            for part in bench.devices() if part.name in rf_devices]
    return bench, lines


def simulated_q_at_x(entry, rf_devices=(), nqs=True):
    """Resonance at X from the ngspice .ac of Zin (bench as in rf_bench)."""
    bench, lines = rf_bench(entry, rf_devices, nqs)
    low, high, _ = Q_SWEEP
    _, frequency, impedance = sweep(bench, "x", "\n".join(lines + [f"ac dec 200 {low:g} {high:g}"]))
    return resonance_q(frequency, 1 / impedance)


def simulated_y_at_x(entry, rf_devices=(), nqs=True):
    """Y at X at FREQUENCY from ngspice .ac (bench as in rf_bench)."""
    bench, lines = rf_bench(entry, rf_devices, nqs)
    return probe(bench, "x", FREQUENCY, before=lines)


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

def study(keys=None, checked=True, lead=None):
    """Figures, ngspice checks and budgets of the candidates, as a list of dicts (one a candidate).

    Every stage is costed with the C_Y of the inverter drawn in candidate b. The lead row is built
    from the committed filter sizing at its calibrated point unless lead gives another candidate.
    """
    c_y = figures(candidate("b")).c_y
    entries = [entry for entry in candidates() if not keys or entry.key in keys]
    if not keys or LEAD_KEY in keys:
        entries.append(lead or lead_candidate())
    rows = []
    for entry in entries:
        entry_figures, pairs = check(entry) if checked else (figures(entry), [])
        entry_figures.c_y = entry_figures.c_y or c_y
        resonate = [budget(entry_figures, corner, wanted_q=None) for corner in CORNERS]
        at_q = [budget(entry_figures, corner) for corner in CORNERS]
        row = {"figures": entry_figures, "checks": pairs, "resonate": resonate, "at_q": at_q,
               "resonates": within_limit(resonate), "closes": within_limit(at_q), "bias": entry.bias}
        if entry.core:
            result = run_op(circuit(entry))
            row["enhancement"] = enhancement(entry, result)
            row["transcapacitance"] = transcapacitances(entry, result)
            every = row["enhancement"][0]
            row["q_checks"] = [("model", every.y_x, every.f_x, every.q_x)]
            if checked:
                for name, options in (("ngspice", ((), True)), ("ngspice, RF model", (RF_DEVICES, True)),
                                      ("RF model, no NQS", (RF_DEVICES, False))):
                    row["q_checks"].append((name, simulated_y_at_x(entry, *options),
                                            *simulated_q_at_x(entry, *options)))
        rows.append(row)
    return rows


def _ms(value):
    return f"{value * 1e3:7.3f}"


def _ua(entry):
    return "   none" if entry is None else f"{entry.supply * 1e6:7.0f}"


def lines(rows):
    """The table as text rows: node figures, the currents that follow, and the ngspice check."""
    out = [f"Admittance at {FREQUENCY / 1e9:g} GHz in mS: the load at X with P held at AC ground, the load at P "
           f"with X held, loop = (g_m3 - g_m4) / G_P and the best node Q B_X / G_X without a stage.",
           f"Test inductor at {CORE_CURRENT * 1e6:g} uA and V_D {inductor.TEST_V_D:g} V, tt."]
    for row in rows:
        bias = row.get("bias")
        if bias is not None:
            out.append(f"{row['figures'].key} at V_D {bias.v_d:.3f} V and IB1 {bias.ib * 1e6:.1f} uA, {bias.corner}"
                       + ("" if bias.supply is None else
                          f", where the filter gives {bias.gain_db:.1f} dB at {bias.f0 / 1e9:.3f} GHz on "
                          f"{bias.supply * 1e6:.0f} uA") + ".")
    out += ["",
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
    for row in rows:
        if "enhancement" in row:
            out += enhancement_lines(row)
    return out


def _term(off):
    return "every term on" if not off else ", ".join(f"{name} {term} off" for name, term in off)


def enhancement_lines(row):
    key = row["figures"].key
    out = ["", f"{key}: Y at X in uS at {FREQUENCY / 1e9:g} GHz and the resonance at X (P free), each term off alone",
           "", "  G_X      B_X      f_X (GHz)  Q_X    model"]
    for switched in row["enhancement"]:
        resonance = ("    none" if switched.q_x is None else f"{switched.f_x / 1e9:8.3f}  {switched.q_x:7.2f}")
        out.append(f"{switched.y_x.real * 1e6:7.2f}  {switched.y_x.imag * 1e6:7.2f}  {resonance}  {_term(switched.off)}")
    for name, pairs in row.get("transcapacitance", {}).items():
        out.append(f"  {name}: " + ", ".join(f"{pair} {value * 1e15:.2f} fF" for pair, value in pairs.items()))
    out += ["", f"{key}: the same with every term on, model against ngspice .ac (a negative Q oscillates)", "",
            "  G_X      B_X      f_X (GHz)  Q_X"]
    for name, y_x, frequency, q in row.get("q_checks", []):
        out.append(f"{y_x.real * 1e6:7.2f}  {y_x.imag * 1e6:7.2f}  {frequency / 1e9:8.3f}  {q:7.2f}  {name}")
    return out


def print_table(keys=None):
    for line in lines(study(keys)):
        print(line)
