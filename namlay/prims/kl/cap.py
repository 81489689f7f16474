# cap_cmim unit array with a ring of dummies, under klayout -zz -r
import json

import pya

LAYERS = {
    "MIM": (36, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.text": (30, 25), "Metal5.text": (67, 25), "TopMetal1.text": (126, 25),
}

EXITS = ("none", "top", "bottom", "left", "right")

TV1 = 0.42
TV1_SPACE = 0.42
TV1_OVER = 0.42

# Landing pads are the TopVia1 with TV1.c (0.1 um) round it, so Via3 and Via4
# get 0.215 um of metal on every side, above the 0.05 um endcap of V3.c1 and V4.c1.
VIA = 0.19
PAD = 0.62

# We keep M5.e (0.24 um) from the wide plate rather than M5.b, so the island
# may run more than 1 um along it.
M5_SPACE = 0.24


def snap(value):
    return round(value / 0.005) * 0.005


params = json.load(open(globals()["params"]))

# spacing rules come from namlay.prims.mim, which also sizes the array
UNIT_SPACE = params["unit_space"]
TM1_MIN_WIDTH = params["tm1_min_width"]
M5_OVER_MIM = params["m5_over_mim"]
exit_side = params["exit"]
if exit_side not in EXITS:
    raise RuntimeError(f"unknown exit '{exit_side}' (one of {', '.join(EXITS)})")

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


def square(center, size):
    x, y = snap(center.x), snap(center.y)
    return pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_at(x, y):
    return square(pya.DPoint(x, y), TV1)


def bounds(cell, name):
    return pya.Region(cell.begin_shapes_rec(layer[name])).bbox().to_dtype(layout.dbu)


def listed(area):
    return [round(value, 3) for value in (area.left, area.bottom, area.right, area.top)]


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

# The exit frees the middle dummy of its side, or the middle two for an even
# core. The route then keeps exactly UNIT_SPACE from the dummies beside it.
middle = {core // 2 + 1} if core % 2 else {core // 2, core // 2 + 1}


def freed(column, row):
    on_side = {"none": False, "top": row == sites - 1, "bottom": row == 0,
               "left": column == 0, "right": column == sites - 1}[exit_side]
    along = column if exit_side in ("top", "bottom") else row
    return on_side and along in middle


active = []
dummy = []
gone = []
for column in range(sites):
    for row in range(sites):
        offset = pya.DVector(column * pitch, row * pitch)
        site = {"column": column, "row": row, "mim": mim.moved(offset), "plate": plate.moved(offset)}
        if freed(column, row):
            gone.append(site)
            continue
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(offset)))
        if 1 <= column <= core and 1 <= row <= core:
            active.append(site)
        else:
            dummy.append(site)

# top plate route over the core
route = pya.DBox()
for site in active:
    route += site["plate"]
box("TopMetal1", route)
if exit_side == "none":
    label("TopMetal1.text", "PLUS", route.center())

# shared bottom plate
plates = pya.DBox()
for site in dummy:
    plates += site["mim"].enlarged(M5_OVER_MIM, M5_OVER_MIM)

# The exit route runs from the core through the freed sites and ends over a
# Metal5 island beyond the plate, M5_SPACE from it.
neck = pya.DBox()
if gone:
    opening = pya.DBox()
    for site in gone:
        opening += site["plate"]
    reach = M5_SPACE + PAD / 2
    end = TV1 / 2 + TV1_OVER
    if exit_side == "top":
        island = pya.DPoint(opening.center().x, plates.top + reach)
        neck = pya.DBox(opening.left, route.top, opening.right, island.y + end)
    elif exit_side == "bottom":
        island = pya.DPoint(opening.center().x, plates.bottom - reach)
        neck = pya.DBox(opening.left, island.y - end, opening.right, route.bottom)
    elif exit_side == "left":
        island = pya.DPoint(plates.left - reach, opening.center().y)
        neck = pya.DBox(island.x - end, opening.bottom, route.left, opening.top)
    else:
        island = pya.DPoint(plates.right + reach, opening.center().y)
        neck = pya.DBox(route.right, opening.bottom, island.x + end, opening.top)
    box("TopMetal1", neck)

# The dummy plates merge into one TopMetal1 ring, which keeps UNIT_SPACE from
# the route. A TopVia1 in each gap of the ring takes it down to Metal5.
outer = pya.DBox()
for site in dummy:
    outer += site["plate"]
ring = pya.Region(box_dbu(outer)) - pya.Region(box_dbu(route.enlarged(UNIT_SPACE, UNIT_SPACE)))
if gone:
    ring -= pya.Region(box_dbu(neck.enlarged(UNIT_SPACE, UNIT_SPACE)))
top.shapes(layer["TopMetal1"]).insert(ring)

# one via a dummy, in the gap that follows it round the ring, and the way
# back to the gap before it
gap = (pitch - side) / 2
vias = []
behind = []
for site in dummy:
    m = site["mim"]
    if site["row"] == 0 and site["column"] < sites - 1:
        vias.append(via_at(m.right + gap, m.center().y))
    elif site["column"] == sites - 1 and site["row"] < sites - 1:
        vias.append(via_at(m.center().x, m.top + gap))
    elif site["row"] == sites - 1 and site["column"] > 0:
        vias.append(via_at(m.left - gap, m.center().y))
    elif site["column"] == 0 and site["row"] > 0:
        vias.append(via_at(m.center().x, m.bottom - gap))
    if site["row"] == 0 and site["column"] > 0:
        behind.append(pya.DVector(-1, 0))
    elif site["column"] == sites - 1 and site["row"] > 0:
        behind.append(pya.DVector(0, -1))
    elif site["row"] == sites - 1 and site["column"] < sites - 1:
        behind.append(pya.DVector(1, 0))
    else:
        behind.append(pya.DVector(0, 1))

# A dummy beside the exit would get its via in the route's clearance. It goes
# into the gap behind the dummy instead, which already holds the via of the
# dummy before it, so the two are pushed apart along the ring to TV1.b.
for index, via in enumerate(vias):
    if not gone or (pya.Region(box_dbu(via)) - ring).is_empty():
        continue
    step = behind[index]
    nominal = dummy[index]["mim"].center() + step * (pitch / 2)
    neighbour = [other for other, placed in enumerate(vias) if placed.center().distance(nominal) < 0.01]
    if len(neighbour) != 1:
        raise RuntimeError(f"no single via in the gap behind the dummy at column {dummy[index]['column']}, row {dummy[index]['row']}")
    shared = vias[neighbour[0]].center()
    shift = step * ((TV1 + TV1_SPACE) / 2)
    vias[neighbour[0]] = square(shared + shift, TV1)
    vias[index] = square(shared - shift, TV1)
for via in vias:
    box("TopVia1", via)

box("Metal5", plates)
if exit_side == "none":
    label("Metal5.text", "MINUS", pya.DPoint(plates.left + 0.3, plates.bottom + 0.3))
    pins = {"PLUS": {"layer": "TopMetal1", "box_um": listed(route)},
            "MINUS": {"layer": "Metal5", "box_um": listed(plates)}}
else:
    # PLUS lands on a Metal5 island beyond the plate, MINUS in the plate's
    # corner on the side away from the exit, both brought down to Metal3
    far = {"top": (-1, -1), "bottom": (-1, 1), "left": (1, -1), "right": (-1, -1)}[exit_side]
    minus = plates.center() + pya.DVector(far[0] * (plates.width() - PAD) / 2, far[1] * (plates.height() - PAD) / 2)
    box("TopVia1", square(island, TV1))
    box("Metal5", square(island, PAD))
    pins = {}
    for net, center in (("PLUS", island), ("MINUS", minus)):
        box("Via4", square(center, VIA))
        box("Metal4", square(center, PAD))
        box("Via3", square(center, VIA))
        box("Metal3", square(center, PAD))
        label("Metal3.text", net, center)
        pins[net] = {"layer": "Metal3", "box_um": listed(square(center, PAD))}

layout.write(params["gds"])
outline = top.dbbox()
report = {
    "bbox_um": listed(outline), "pitch_um": round(pitch, 3), "active": len(active), "dummies": len(dummy),
    "vias": len(vias), "exit": exit_side, "freed": len(gone), "pins": pins,
}
with open(params["report"], "w") as handle:
    json.dump(report, handle)
print("NAMLAY DONE")
