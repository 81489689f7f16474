# cap_cmim unit array with a ring of dummies, under klayout -zz -r
import json

import pya

LAYERS = {
    "MIM": (36, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal5.text": (67, 25), "TopMetal1.text": (126, 25),
}

TV1 = 0.42


def snap(value):
    return round(value / 0.005) * 0.005


params = json.load(open(globals()["params"]))

# spacing rules come from namlay.prims.mim, which also sizes the array
UNIT_SPACE = params["unit_space"]
TM1_MIN_WIDTH = params["tm1_min_width"]
M5_OVER_MIM = params["m5_over_mim"]
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(params["cell"])
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, area):
    top.shapes(layer[name]).insert(pya.DBox(snap(area.left), snap(area.bottom), snap(area.right), snap(area.top)))


def label(name, text, point):
    top.shapes(layer[name]).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(point.x), snap(point.y)))))


def box_dbu(area):
    return pya.DBox(snap(area.left), snap(area.bottom), snap(area.right), snap(area.top)).to_itype(layout.dbu)


def via_at(x, y):
    x, y = snap(x), snap(y)
    return pya.DBox(x - TV1 / 2, y - TV1 / 2, x + TV1 / 2, y + TV1 / 2)


def bounds(cell, name):
    return pya.Region(cell.begin_shapes_rec(layer[name])).bbox().to_dtype(layout.dbu)


# one unit from the kit
side = params["side"]
unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"})
if unit is None:
    raise RuntimeError("the kit has no PCell cmim")
mim = bounds(unit, "MIM")
plate = bounds(unit, "TopMetal1")
if abs(mim.width() - side) > 1e-6 or abs(mim.height() - side) > 1e-6:
    raise RuntimeError(f"cmim drew a {mim.width()} x {mim.height()} um MIM for a {side} um unit")

# Every unit gets its own TopMetal1 plate over the whole MIM, widened to TM1.a
# where a single Vmim column leaves it narrow. The MIM gap then never drops
# below UNIT_SPACE, so one constant sets the pitch for every unit size.
plate = plate + mim
grow = max(0.0, (TM1_MIN_WIDTH - plate.width()) / 2)
plate = pya.DBox(snap(plate.left - grow), snap(plate.bottom - grow), snap(plate.right + grow), snap(plate.top + grow))
pitch = snap(plate.width() + UNIT_SPACE)

# the array was sized from a model of this plate, so the two must agree
if abs(plate.width() - params["plate_width"]) > 0.003:
    raise RuntimeError(f"the unit plate is {plate.width():.3f} um wide, but the sizing assumed {params['plate_width']:.3f} um")

# sites
core = params["core"]
sites = core + 2
active = []
dummy = []
for column in range(sites):
    for row in range(sites):
        offset = pya.DVector(column * pitch, row * pitch)
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(offset)))
        site = {"column": column, "row": row, "mim": mim.moved(offset), "plate": plate.moved(offset)}
        if 1 <= column <= core and 1 <= row <= core:
            active.append(site)
        else:
            dummy.append(site)

# top plate route over the core
route = pya.DBox()
for site in active:
    route += site["plate"]
box("TopMetal1", route)
label("TopMetal1.text", "PLUS", route.center())

# The dummy plates merge into one TopMetal1 ring, which keeps UNIT_SPACE from
# the route. A TopVia1 in each gap of the ring takes it down to Metal5.
outer = pya.DBox()
for site in dummy:
    outer += site["plate"]
ring = pya.Region(box_dbu(outer)) - pya.Region(box_dbu(route.enlarged(UNIT_SPACE, UNIT_SPACE)))
top.shapes(layer["TopMetal1"]).insert(ring)

# one via a dummy, in the gap that follows it round the ring
vias = []
for site in dummy:
    m = site["mim"]
    if site["row"] == 0 and site["column"] < sites - 1:
        vias.append(via_at(m.right + (pitch - side) / 2, m.center().y))
    elif site["column"] == sites - 1 and site["row"] < sites - 1:
        vias.append(via_at(m.center().x, m.top + (pitch - side) / 2))
    elif site["row"] == sites - 1 and site["column"] > 0:
        vias.append(via_at(m.left - (pitch - side) / 2, m.center().y))
    elif site["column"] == 0 and site["row"] > 0:
        vias.append(via_at(m.center().x, m.bottom - (pitch - side) / 2))
for via in vias:
    box("TopVia1", via)

# shared bottom plate
plates = pya.DBox()
for site in dummy:
    plates += site["mim"].enlarged(M5_OVER_MIM, M5_OVER_MIM)
box("Metal5", plates)
label("Metal5.text", "MINUS", pya.DPoint(plates.left + 0.3, plates.bottom + 0.3))

layout.write(params["gds"])
outline = top.dbbox()
report = {
    "bbox_um": [round(value, 3) for value in (outline.left, outline.bottom, outline.right, outline.top)],
    "pitch_um": round(pitch, 3), "active": len(active), "dummies": len(dummy), "vias": len(vias),
}
with open(params["report"], "w") as handle:
    json.dump(report, handle)
print("NAMLAY DONE")
