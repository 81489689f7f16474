# one cap_cmim with both plates on Metal3 pads, under klayout -zz -r
import json
import math

import pya

LAYERS = {
    "MIM": (36, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal3.text": (30, 25),
}

EXITS = ("bottom", "top", "left", "right")

# same via and pad sizes as the unit array in cap.py
TV1 = 0.42
TV1_OVER = 0.42
VIA = 0.19
PAD = 0.62
M5_SPACE = 0.24


def snap(value):
    return round(value / 0.005) * 0.005


def outward(value, direction):
    steps = value / 0.005
    return (math.ceil(steps - 1e-6) if direction > 0 else math.floor(steps + 1e-6)) * 0.005


params = json.load(open(globals()["params"]))
TM1_MIN_WIDTH = params["tm1_min_width"]
exit_side = params["exit"]
if exit_side not in EXITS:
    raise RuntimeError(f"unknown exit '{exit_side}' (one of {', '.join(EXITS)})")

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(params["cell"])
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snapped(area):
    return pya.DBox(snap(area.left), snap(area.bottom), snap(area.right), snap(area.top))


def box(name, area):
    top.shapes(layer[name]).insert(snapped(area))


def square(center, size):
    x, y = snap(center.x), snap(center.y)
    return pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def bounds(cell, name):
    return pya.Region(cell.begin_shapes_rec(layer[name])).bbox().to_dtype(layout.dbu)


def listed(area):
    return [round(value, 3) for value in (area.left, area.bottom, area.right, area.top)]


# the unit from the kit
side = params["side"]
unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"})
if unit is None:
    raise RuntimeError("the kit has no PCell cmim")
top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans()))
mim = bounds(unit, "MIM")
plates = bounds(unit, "Metal5")
if abs(mim.width() - side) > 1e-6 or abs(mim.height() - side) > 1e-6:
    raise RuntimeError(f"cmim drew a {mim.width()} x {mim.height()} um MIM for a {side} um unit")

# TopMetal1 over the whole MIM, at least TM1.a wide. The grown edges are
# rounded outward, because rounding each to the nearest grid point can leave
# a plate 5 nm short of TM1.a on a side such as 1.405 um.
plate = bounds(unit, "TopMetal1") + mim
grow = max(0.0, (TM1_MIN_WIDTH - plate.width()) / 2)
if grow:
    plate = plate.enlarged(grow, grow)
    plate = pya.DBox(outward(plate.left, -1), outward(plate.bottom, -1), outward(plate.right, 1), outward(plate.top, 1))
box("TopMetal1", plate)

# The top plate leaves through a TM1.a wide neck to a Metal5 island just
# beyond the bottom plate, where a TopVia1 takes it down.
reach = M5_SPACE + PAD / 2
end = TV1 / 2 + TV1_OVER
middle = mim.center()
half = TM1_MIN_WIDTH / 2
if exit_side == "bottom":
    island = pya.DPoint(middle.x, plates.bottom - reach)
    neck = pya.DBox(snap(middle.x) - half, island.y - end, snap(middle.x) + half, plate.bottom)
elif exit_side == "top":
    island = pya.DPoint(middle.x, plates.top + reach)
    neck = pya.DBox(snap(middle.x) - half, plate.top, snap(middle.x) + half, island.y + end)
elif exit_side == "left":
    island = pya.DPoint(plates.left - reach, middle.y)
    neck = pya.DBox(island.x - end, snap(middle.y) - half, plate.left, snap(middle.y) + half)
else:
    island = pya.DPoint(plates.right + reach, middle.y)
    neck = pya.DBox(plate.right, snap(middle.y) - half, island.x + end, snap(middle.y) + half)
box("TopMetal1", neck)
box("TopVia1", square(island, TV1))
box("Metal5", square(island, PAD))

# MINUS sits in the corner of the bottom plate on the exit side, its vias
# clear of the MIM, so a Metal3 route from that side reaches both pads.
inset = PAD / 2
corner = {
    "bottom": (plates.left + inset, plates.bottom + inset),
    "top": (plates.left + inset, plates.top - inset),
    "left": (plates.left + inset, plates.bottom + inset),
    "right": (plates.right - inset, plates.bottom + inset),
}[exit_side]
minus = pya.DPoint(*corner)

# pads down to Metal3
pins = {}
for net, center in (("PLUS", island), ("MINUS", minus)):
    box("Via4", square(center, VIA))
    box("Metal4", square(center, PAD))
    box("Via3", square(center, VIA))
    box("Metal3", square(center, PAD))
    top.shapes(layer["Metal3.text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(snap(center.x), snap(center.y)))))
    pins[net] = {"layer": "Metal3", "box_um": listed(square(center, PAD))}

layout.write(params["gds"])
report = {"bbox_um": listed(top.dbbox()), "side": side, "exit": exit_side, "pins": pins}
with open(params["report"], "w") as handle:
    json.dump(report, handle)
print("NAMLAY DONE")
