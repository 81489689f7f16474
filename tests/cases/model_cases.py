"""Synthetic inputs for the inductor model, its measurements and the candidate budgets."""

import math
from pathlib import Path

import numpy

from namlay.sim import ngspice
from namlay.size import devices
from namlay.size.admittance import Budget, Figures
from namlay.size.circuit import Circuit, Current, Mim, Resistor, Rppd

# control currents of the equation test, the middle one near 2.44 GHz
CURRENTS = (85e-6, 100e-6, 115e-6)
MIDDLE = 100e-6

GRID = numpy.logspace(8, math.log10(50e9), 1500)


def parallel_rlc(frequency, f0, q, resistance=1000.0):
    return resistance / (1 + 1j * q * (frequency / f0 - f0 / frequency))


def op_figures(name, **changes):
    """Operating-point figures of one device as ngspice prints them; a change of None drops the figure."""
    values = {field: 1e-15 for field in devices.OP_FIELDS}
    values.update(ids=100e-6, gm=1e-3, gds=50e-6, gmb=0.2e-3, vds=0.3, vgs=0.6, vdss=0.1, vth=0.4)
    values.update(changes)
    return {f"{name}.{field}": value for field, value in values.items() if value is not None}


def result_of(figures):
    return ngspice.Result("case", figures, "", "", Path("."), 0.0, 0)


def passives():
    """rppd, a 50 fF cap_cmim and a plain resistor on one node, biased by 10 uA."""
    return Circuit("passives", [Current("bias", "0", "a", 10e-6), Rppd("r", "a", "0", 0.5, 40.0),
                                Mim("c", "a", "0", 5.72), Resistor("load", "a", "0", 20e3)], ["a"])


def synthetic_figures():
    """Loads of 0.1 + 1j mS at X and 1 + 2j mS at P, g_m3 1 mS and g_m4 0.2 mS, so loop = 0.8."""
    return Figures("x", "synthetic", 0.1e-3 + 1e-3j, 1e-3 + 2e-3j, 0j, 1e-3, 1e-3, 0.2e-3, 0.05, True,
                   c_y=10e-15, currents={"mi": 10e-6, "mo": 50e-6})


def budget_of(supply):
    return Budget("tt", 1.0, 1e-3, 0.0, supply, 0.0, 0.0)
