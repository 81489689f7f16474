# Closed tap ring around the top cell of a GDS, under klayout -zz -r
import json

import pya

GAP = 0.50
NWELL_OVER = 0.31
CORNER_GAP = 0.30
PSD_OVER = 0.03


def snap(value):
    return round(value / 0.005) * 0.005


params = json.load(open(globals()["params"]))
layout = pya.Layout()
try:
    layout.read(params["around"])
except Exception as error:
    raise RuntimeError(f"cannot read {params['around']} as a layout ({error})")
layout.technology_name = "sg13g2"
tops = layout.top_cells()
if len(tops) != 1:
    raise RuntimeError(f"{params['around']} has {len(tops)} top cells, expected one")
inner = tops[0]
if layout.cell(params["cell"]) is not None:
    raise RuntimeError(f"cell name {params['cell']} is already used inside {params['around']}")

# a ring of the wrong kind would put NMOS into the well or leave PMOS untied
gates = pya.Region(inner.begin_shapes_rec(layout.layer(5, 0))) & pya.Region(inner.begin_shapes_rec(layout.layer(1, 0)))
wells = pya.Region(inner.begin_shapes_rec(layout.layer(31, 0)))
in_well = gates.inside(wells)
if params["kind"] == "ntap" and in_well.count() != gates.count():
    raise RuntimeError("an ntap ring needs every transistor of the cell in NWell, and this cell has NMOS")
if params["kind"] == "ptap" and in_well.count():
    raise RuntimeError("a ptap ring encloses NMOS only, and this cell has transistors in NWell")

metal1 = layout.layer(8, 0)
metal1_text = layout.layer(8, 25)
nwell = layout.layer(31, 0)
top = layout.create_cell(params["cell"])
placed = top.insert(pya.DCellInstArray(inner.cell_index(), pya.DTrans()))


def box(index, x0, y0, x1, y1):
    top.shapes(index).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


outline = inner.dbbox()
width = params["width"]
left, bottom = outline.left - GAP - width, outline.bottom - GAP - width
right, upper = outline.right + GAP + width, outline.top + GAP + width
segments = [
    (left, bottom, right, outline.bottom - GAP),
    (left, outline.top + GAP, right, upper),
    (left, outline.bottom - GAP, outline.left - GAP, outline.top + GAP),
    (outline.right + GAP, outline.bottom - GAP, right, outline.top + GAP),
]
pcell = "ptap1" if params["kind"] == "ptap" else "ntap1"
activ = layout.layer(1, 0)
implant = layout.layer(14, 0)
for index, (x0, y0, x1, y1) in enumerate(segments):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)

    # the PCell's own Metal1 stops short of its ends, so the ring gets a closed one
    box(metal1, x0, y0, x1, y1)

    # the side PCells stop short of the corners, because their contact rows
    # would otherwise come closer than Cnt.b to those of the top and bottom
    if index >= 2:
        box(activ, x0, y0, x1, y1)
        if params["kind"] == "ptap":
            box(implant, x0 - PSD_OVER, y0, x1 + PSD_OVER, y1)
        y0, y1 = y0 + CORNER_GAP, y1 - CORNER_GAP
    tap = layout.create_cell(pcell, "SG13_dev", {"w": f"{x1 - x0:.3f}u", "l": f"{y1 - y0:.3f}u"})
    if tap is None:
        raise RuntimeError(f"the kit has no PCell {pcell}")
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(x0, y0))))

# bulk tabs: Metal1 of the inner cell that reaches its outline
tabs = []
for shape in inner.shapes(metal1).each():
    tab = shape.dbbox()
    if tab.left <= outline.left + 1e-6:
        box(metal1, outline.left - GAP, tab.bottom, tab.left, tab.top)
    elif tab.right >= outline.right - 1e-6:
        box(metal1, tab.right, tab.bottom, outline.right + GAP, tab.top)
    elif tab.bottom <= outline.bottom + 1e-6:
        box(metal1, tab.left, outline.bottom - GAP, tab.right, tab.bottom)
    elif tab.top >= outline.top - 1e-6:
        box(metal1, tab.left, tab.top, tab.right, outline.top + GAP)
    else:
        continue
    tabs.append(tab)
if not tabs:
    raise RuntimeError("the inner cell has no Metal1 tab at its outline, so the ring would tie nothing")

names = set()
for text in inner.shapes(metal1_text).each():
    point = text.dtext.position()
    if any(tab.contains(point) for tab in tabs):
        names.add(text.dtext.string)
if len(names) != 1:
    raise RuntimeError(f"the bulk tabs carry labels {sorted(names)}, expected exactly one net name")
bulk = names.pop()
top.shapes(metal1_text).insert(pya.DText(bulk, pya.DTrans(pya.DVector(snap(left + width / 2), snap((bottom + upper) / 2)))))

if params["kind"] == "ntap":
    box(nwell, left - NWELL_OVER, bottom - NWELL_OVER, right + NWELL_OVER, upper + NWELL_OVER)

# port labels must sit on drawn shapes of the top cell, so the enclosed cell is flattened one level
placed.flatten(1)
inner_name = inner.name
layout.delete_cell(inner.cell_index())

layout.write(params["gds"])
with open(params["report"], "w") as handle:
    json.dump({"bulk": bulk, "bbox_um": [left, bottom, right, upper], "inner": inner_name}, handle)
print("NAMLAY DONE")
