"""Transconductance per uA and capacitance per um of the kit's lv NMOS, as the gain study uses them.

FIGURES holds what measure() printed for each corner. measure() runs the deck of bench() (a
diode-connected reference and a copy of it with its drain held at V_DS), and tests/test_c1.py
runs it again to check the committed numbers.
"""
from namlay.size.circuit import Circuit, Current, Voltage, run_op
from namlay.size.devices import Device, small_signal

# M1 of the test inductor (W, L in um, fingers) at its current and V_DS of the middle test point
GEOMETRY = (3.0, 0.2, 1)
CURRENT = 95e-6
V_DS = 0.3

FIGURES = {
    "tt": {"gm_per_ua": 8.444e-6, "cgs_per_um": 1.527e-15, "cgd_per_um": 0.663e-15, "cdb_per_um": 0.358e-15},
    "ss_hot": {"gm_per_ua": 7.454e-6, "cgs_per_um": 1.479e-15, "cgd_per_um": 0.653e-15, "cdb_per_um": 0.398e-15},
    "ff_cold": {"gm_per_ua": 9.531e-6, "cgs_per_um": 1.610e-15, "cgd_per_um": 0.680e-15, "cdb_per_um": 0.321e-15},
}


def bench(geometry=GEOMETRY, current=CURRENT, v_ds=V_DS):
    width, length, fingers = geometry
    parts = [Voltage("dd", "vdd", "0", 1.2), Voltage("ds", "drain", "0", v_ds), Current("bias", "vdd", "gate", current),
             Device("mref", "n", "gate", "gate", "0", width, length, fingers),
             Device("mdut", "n", "drain", "gate", "0", width, length, fingers)]
    return Circuit("kit_gm", parts, ["gate", "drain"])


def measure(corner, geometry=GEOMETRY, current=CURRENT, v_ds=V_DS):
    device = small_signal(run_op(bench(geometry, current, v_ds), corner), "mdut")
    width = geometry[0]
    return {"gm_per_ua": device.gm / (device.ids * 1e6), "cgs_per_um": device.cgs / width,
            "cgd_per_um": device.cgd / width, "cdb_per_um": device.cdb / width}


def gm_per_ua(corner):
    return FIGURES[corner]["gm_per_ua"]
