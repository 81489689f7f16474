"""The letter's equations and our own nodal analysis of the rebuilt inductor, in sympy.

Equations (1) to (4) are those of "Wide tunable CMOS active inductor" (Reja, Filanovsky and Moez),
section "Tunable active inductor". The rebuilt inductor has M1 (gate X, drain P), M3 (gate VD,
drain X, source P) and M4 (gate P, drain X), with the control current sourced into X by the PMOS
MP. A Network holds any small-signal circuit as a nodal admittance matrix, so the same code
solves the inductor, the filter candidates and the hand checks of the tests.
"""
import numpy
import sympy

from namlay.errors import NamlayError

s = sympy.Symbol("s")
omega = sympy.Symbol("omega", positive=True)

g_m1, g_m3, g_m4, g_mb3 = sympy.symbols("g_m1 g_m3 g_m4 g_mb3", positive=True)
C_gs1, C_gs3, C_gs4 = sympy.symbols("C_gs1 C_gs3 C_gs4", positive=True)
C_gd1, C_gd3, C_gd4 = sympy.symbols("C_gd1 C_gd3 C_gd4", positive=True)
g_ds1, g_ds3, g_ds4 = sympy.symbols("g_ds1 g_ds3 g_ds4", positive=True)
g_o, C_o, C_X, C_P = sympy.symbols("g_o C_o C_X C_P", positive=True)

I, V_D, V_T = sympy.symbols("I V_D V_T", positive=True)
K_1, K_3, K_4 = sympy.symbols("K_1 K_3 K_4", positive=True)

class Network:
    """Small-signal nodal network. Every node not named at construction is AC ground."""

    def __init__(self, nodes):
        self.nodes = list(nodes)
        if len(set(self.nodes)) != len(self.nodes):
            raise NamlayError(f"a node is named twice in {self.nodes}")
        self.matrix = sympy.zeros(len(self.nodes), len(self.nodes))

    def index(self, node):
        return self.nodes.index(node) if node in self.nodes else None

    def admittance(self, a, b, value):
        i, j = self.index(a), self.index(b)
        if i is not None:
            self.matrix[i, i] += value
        if j is not None:
            self.matrix[j, j] += value
        if i is not None and j is not None:
            self.matrix[i, j] -= value
            self.matrix[j, i] -= value

    def transconductance(self, out_plus, out_minus, control_plus, control_minus, value):
        """A current value * (v(control_plus) - v(control_minus)) leaves out_plus and enters out_minus."""
        for out, out_sign in ((out_plus, 1), (out_minus, -1)):
            row = self.index(out)
            if row is None:
                continue
            for control, control_sign in ((control_plus, 1), (control_minus, -1)):
                column = self.index(control)
                if column is not None:
                    self.matrix[row, column] += out_sign * control_sign * value

    def mos(self, gate, drain, source, bulk="0", gm=0, gds=0, gmb=0, cgs=0, cgd=0, cgb=0, cdb=0, csb=0,
            charge=None):
        """A MOS device. With charge (a 4 x 4 matrix dQ_i/dV_j over g, d, s, b) the two-terminal
        capacitances are ignored and the whole, non-reciprocal matrix is stamped."""
        self.transconductance(drain, source, gate, source, gm)
        self.transconductance(drain, source, bulk, source, gmb)
        self.admittance(drain, source, gds)
        if charge is None:
            for a, b, capacitance in ((gate, source, cgs), (gate, drain, cgd), (gate, bulk, cgb),
                                      (drain, bulk, cdb), (source, bulk, csb)):
                self.admittance(a, b, s * capacitance)
            return
        terminals = (gate, drain, source, bulk)
        for row, row_node in enumerate(terminals):
            i = self.index(row_node)
            if i is None:
                continue
            for column, column_node in enumerate(terminals):
                j = self.index(column_node)
                if j is not None:
                    self.matrix[i, j] += s * charge[row][column]

    def impedance(self, node):
        """Driving-point impedance at node, the other nodes free."""
        i = self.index(node)
        if i is None:
            raise NamlayError(f"node {node} is not a node of the network {self.nodes}")
        keep = [k for k in range(len(self.nodes)) if k != i]
        minor = self.matrix.extract(keep, keep).det() if keep else sympy.Integer(1)
        return sympy.cancel(minor / self.matrix.det())

    def admittance_at(self, node):
        return sympy.cancel(1 / self.impedance(node))

    def admittance_at_frequency(self, node, frequency, held=()):
        """Admittance into node at a frequency in Hz, the nodes in held kept at AC ground."""
        for name in (node, *held):
            if self.index(name) is None:
                raise NamlayError(f"node {name} is not a node of the network {self.nodes}")
        keep = [index for index, name in enumerate(self.nodes) if name not in held]
        matrix = self.matrix.extract(keep, keep).subs(s, 2 * sympy.pi * sympy.I * frequency)
        try:
            values = numpy.array(matrix.evalf(), dtype=complex)
        except TypeError:
            missing = sorted(str(symbol) for symbol in matrix.free_symbols)
            raise NamlayError(f"no value for {', '.join(missing)}") from None
        port = keep.index(self.index(node))
        excitation = numpy.zeros(len(keep), dtype=complex)
        excitation[port] = 1.0
        try:
            voltage = numpy.linalg.solve(values, excitation)[port]
        except numpy.linalg.LinAlgError:
            raise NamlayError(f"the network is singular at {frequency:g} Hz") from None
        return 1 / voltage

    def self_admittance(self, node):
        """Admittance at node with every other node held at AC ground (the diagonal entry)."""
        i = self.index(node)
        if i is None:
            raise NamlayError(f"node {node} is not a node of the network {self.nodes}")
        return self.matrix[i, i]


# letter, equations (1) to (4)

def letter_impedance():
    return (C_gs3 + C_gs4) * s / (C_gs1 * (C_gs3 + C_gs4) * s**2 + C_gs1 * g_m3 * s + g_m1 * (g_m3 - g_m4))


def letter_omega0_squared():
    return g_m1 * (g_m3 - g_m4) / (C_gs1 * (C_gs3 + C_gs4))


def letter_q():
    return sympy.sqrt(letter_omega0_squared()) * (C_gs3 + C_gs4) / g_m3


def letter_constants():
    a = 4 * (K_3 + K_4) * sympy.sqrt(K_1) / (sympy.sqrt(K_3) * C_gs1 * (C_gs3 + C_gs4))
    b = K_4 * sympy.sqrt(K_3) * (V_D - 2 * V_T) / (K_3 + K_4)
    d = (sympy.Rational(1, 2) * sympy.sqrt((C_gs3 + C_gs4) / C_gs1) * sympy.sqrt((K_3 + K_4) / K_3)
         * sympy.sqrt(K_1 / K_3))
    return a, b, d


def letter_tuning():
    """Equation (3): omega0 squared and Q in terms of the control current."""
    a, b, d = letter_constants()
    return a * sympy.sqrt(I) * (sympy.sqrt(I) - b), d * sympy.sqrt(1 - b / sympy.sqrt(I))


def square_law():
    """g_m = 2 sqrt(K I) for M1 and M3, which carry I, and M4 biased at V_GS4 = V_D - V_GS3."""
    v_gs3 = V_T + sympy.sqrt(I / K_3)
    v_gs4 = V_D - v_gs3
    return {g_m1: 2 * sympy.sqrt(K_1 * I), g_m3: 2 * sympy.sqrt(K_3 * I), g_m4: 2 * K_4 * (v_gs4 - V_T)}


# rebuilt inductor

def inductor(full=False):
    """The rebuilt inductor as a Network on X and P.

    With full=False each device is g_m and C_gs only, as in the letter. With full=True every
    device also has C_gd and g_ds, M3 its body transconductance (its source is P), MP puts g_o and
    C_o on X, and C_X and C_P stand for every other capacitance on the two nodes.
    """
    network = Network(["x", "p"])
    if not full:
        network.mos("x", "p", "0", gm=g_m1, cgs=C_gs1)
        network.mos("vd", "x", "p", gm=g_m3, cgs=C_gs3)
        network.mos("p", "x", "0", gm=g_m4, cgs=C_gs4)
        return network
    network.mos("x", "p", "0", gm=g_m1, gds=g_ds1, cgs=C_gs1, cgd=C_gd1)
    network.mos("vd", "x", "p", gm=g_m3, gmb=g_mb3, gds=g_ds3, cgs=C_gs3, cgd=C_gd3)
    network.mos("p", "x", "0", gm=g_m4, gds=g_ds4, cgs=C_gs4, cgd=C_gd4)
    network.admittance("x", "0", g_o + s * C_o)
    network.admittance("x", "0", s * C_X)
    network.admittance("p", "0", s * C_P)
    return network


def inductor_load(c_x, c_p, g_m1=g_m1, g_m3=g_m3, g_m4=g_m4):
    """Admittance of the g_m and C model at X, with c_x the whole capacitance at X and c_p at P."""
    return s * c_x + g_m1 * (g_m3 - g_m4) / (g_m3 + s * c_p)


def susceptance_bound():
    """Largest inductive susceptance the g_m and C model can put on X (at omega C_P = g_m3)."""
    return g_m1 * (g_m3 - g_m4) / (2 * g_m3)


def at_frequency(expression, values, frequency):
    """Evaluate an expression in s at a frequency in Hz, symbols replaced from values."""
    point = sympy.sympify(expression).subs(values).subs(s, 2 * sympy.pi * sympy.I * frequency)
    missing = sorted(str(symbol) for symbol in point.free_symbols)
    if missing:
        raise NamlayError(f"no value for {', '.join(missing)}")
    number = complex(sympy.N(point))
    if number != number or abs(number) == float("inf"):
        raise NamlayError("the model gives no finite number at this point")
    return number


def node_capacitance(network, node):
    """Whole capacitance at node with the other nodes held at AC ground."""
    return sympy.expand(network.self_admittance(node)).coeff(s, 1)


def letter_at_nodes(network):
    """Equation (2) with C_gs1 read as the whole capacitance at X and C_gs3 + C_gs4 as that at P."""
    c_x, c_p = node_capacitance(network, "x"), node_capacitance(network, "p")
    replace = {C_gs1: sympy.Symbol("c_x_node"), C_gs3: sympy.Symbol("c_p_node"), C_gs4: 0}
    omega0 = sympy.sqrt(letter_omega0_squared().subs(replace, simultaneous=True))
    q = letter_q().subs(replace, simultaneous=True)
    nodes = {sympy.Symbol("c_x_node"): c_x, sympy.Symbol("c_p_node"): c_p}
    return omega0.subs(nodes), q.subs(nodes)
