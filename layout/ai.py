# Active inductor cell from its primitives, placed in a row and routed in channels above and below it, under klayout -zz -r
import json

import pya

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25), "Metal4.text": (50, 25),
}
PIN_LAYERS = ("Metal1", "Metal2", "Metal3")
TEXT_LAYERS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)]

VIA = 0.19
PAD = 0.39             # M2.d and M3.d ask for 0.144 um2
RISER_W = 0.20
PART_GAP = 2.0
CHANNEL_GAP = 1.5
SIGNAL_PITCH = 1.5
BUS_SPACE = 1.0
SIGNAL_W = 0.30
SUPPLY_PITCH = 1.5
SUPPLY_W = 0.80
BUS_OVERHANG = 0.5
STUB_L = 2.0
STEP = 0.05


def snap(value):
    return round(value / 0.005) * 0.005


params = json.load(open(globals()["params"]))
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(params["cell"])
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def square(name, x, y, side):
    box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(name, text, x, y):
    top.shapes(layer[name]).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


# parts
def read_part(path):
    source = pya.Layout()
    source.read(path)
    if abs(source.dbu - layout.dbu) > 1e-12:
        raise RuntimeError(f"{path} has a database unit of {source.dbu} um, the cell {layout.dbu} um")
    tops = source.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path} has {len(tops)} top cells, expected one")
    return source, tops[0]


def part_pins(source, cell, nets):
    """Each labelled port of a part: its net, layer and the shape under the label."""
    found = []
    for name in PIN_LAYERS:
        drawn = pya.Region(cell.begin_shapes_rec(source.layer(*LAYERS[name]))).merged()
        text_layer = source.layer(LAYERS[name][0], 25)
        for text in cell.shapes(text_layer).each():
            port = text.text.string
            if port not in nets:
                raise RuntimeError(f"part {cell.name} has a port label {port} that the cell does not map")
            point = text.text.trans.disp
            hits = [polygon for polygon in drawn.each() if polygon.inside(pya.Point(point.x, point.y))]
            if len(hits) != 1:
                raise RuntimeError(f"label {port} of part {cell.name} sits on no {name} shape")
            if any(pin["port"] == port and pin["polygon"] == hits[0] for pin in found):
                continue
            found.append({"net": nets[port], "layer": name, "polygon": hits[0], "at": point, "port": port})
    missing = set(nets) - {pin["port"] for pin in found}
    if missing:
        raise RuntimeError(f"part {cell.name} has no label for {', '.join(sorted(missing))}")
    return found


def clear_texts(cell_index):
    for index in [cell_index] + list(layout.cell(cell_index).called_cells()):
        for number in TEXT_LAYERS:
            layout.cell(index).shapes(layout.layer(*number)).clear()


pins = []
x = 0.0
placed = {}
drawn = {"Via1": pya.Region(), "Metal2": pya.Region(), "Metal3": pya.Region()}
for part in params["parts"]:
    if part["kind"] == "rppd":
        # standing, so that one head is met from below and the other from above
        cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{part['w']:.3f}u", "l": f"{part['l']:.3f}u", "b": "0"})
        if cell is None:
            raise RuntimeError("the kit has no PCell rppd")
        extent = cell.dbbox()
        shift = pya.DVector(snap(x - extent.left), snap(-extent.bottom))
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(shift)))
        ishift = pya.Vector(round(shift.x / layout.dbu), round(shift.y / layout.dbu))
        heads = [polygon.moved(ishift)
                 for polygon in pya.Region(cell.begin_shapes_rec(layer["Metal1"])).merged().each()]
        heads.sort(key=lambda polygon: polygon.bbox().bottom)
        if len(heads) != 2:
            raise RuntimeError(f"rppd drew {len(heads)} Metal1 heads, expected two")
        for polygon, net in zip(heads, part["nets"]):
            pins.append({"net": net, "layer": "Metal1", "polygon": polygon, "at": polygon.bbox().center(),
                         "port": part["name"]})
        x += extent.width() + PART_GAP
        placed[part["name"]] = extent.moved(shift)
        continue

    source, source_top = read_part(part["gds"])
    extent = source_top.dbbox()
    shift = pya.DVector(snap(x - extent.left), snap(-extent.bottom))
    ishift = pya.Vector(round(shift.x / layout.dbu), round(shift.y / layout.dbu))
    for pin in part_pins(source, source_top, part["nets"]):
        pin["polygon"] = pin["polygon"].moved(ishift)
        pin["at"] = pin["at"] + ishift
        pins.append(pin)
    copy = layout.create_cell(part["name"])
    copy.copy_tree(source_top)
    clear_texts(copy.cell_index())
    top.insert(pya.DCellInstArray(copy.cell_index(), pya.DTrans(shift)))
    for name in drawn:
        drawn[name] += pya.Region(copy.begin_shapes_rec(layer[name])).moved(ishift)
    x += extent.width() + PART_GAP
    placed[part["name"]] = extent.moved(shift)

dbu = layout.dbu
SPACE = round(0.21 / dbu)     # M2.b and M3.b


def region_of(box_um):
    return pya.Region(pya.DBox(*box_um).to_itype(dbu))


# channels above and below the parts, signals on Metal2 and supplies on Metal4
ceiling = max(extent.top for extent in placed.values()) + CHANNEL_GAP
floor = min(extent.bottom for extent in placed.values()) - CHANNEL_GAP
supplies = params["supplies"]
below = params["below"]
for pin in pins:
    if pin["net"] not in params["signals"] + supplies:
        raise RuntimeError(f"net {pin['net']} of {pin['port']} has no bus")
    if pin["net"] in below and pin["net"] in supplies:
        raise RuntimeError(f"supply {pin['net']} can only run above the parts")


def span(net):
    """The x range a net's bus may take, from the pins it joins."""
    boxes = [pin["polygon"].bbox().to_dtype(dbu) for pin in pins if pin["net"] == net]
    x0 = min(b.left for b in boxes) - BUS_OVERHANG
    return x0, max(max(b.right for b in boxes) + BUS_OVERHANG, x0 + STUB_L)


def pack(nets):
    """Left-edge packing: each net on the first level where it keeps BUS_SPACE from the others."""
    levels = []
    for net in nets:
        x0, x1 = span(net)
        for level in levels:
            if all(x1 + BUS_SPACE <= other0 or other1 + BUS_SPACE <= x0 for other0, other1 in level.values()):
                level[net] = (x0, x1)
                break
        else:
            levels.append({net: (x0, x1)})
    return levels


routed = [net for net in params["signals"] + supplies if any(pin["net"] == net for pin in pins)]
bus_y = {}
bus_x = {}
under = pack([net for net in routed if net in below])
for index, level in enumerate(under):
    for net, extent in level.items():
        bus_y[net], bus_x[net] = snap(floor - SIGNAL_W / 2 - index * SIGNAL_PITCH), extent
over = pack([net for net in routed if net not in below and net not in supplies])
for index, level in enumerate(over):
    for net, extent in level.items():
        bus_y[net], bus_x[net] = snap(ceiling + SIGNAL_W / 2 + index * SIGNAL_PITCH), extent
top_signal = ceiling + len(over) * SIGNAL_PITCH
for index, level in enumerate(pack([net for net in routed if net in supplies])):
    for net, extent in level.items():
        bus_y[net], bus_x[net] = snap(top_signal + SUPPLY_W / 2 + index * SUPPLY_PITCH), extent


def riser_box(pin, xc):
    low, high = sorted((pin["y"], bus_y[pin["net"]]))
    return (xc - RISER_W / 2, low - PAD / 2, xc + RISER_W / 2, high + PAD / 2)


def pad_box(pin, xc):
    return (xc - PAD / 2, pin["y"] - PAD / 2, xc + PAD / 2, pin["y"] + PAD / 2)


def too_close(candidate, others):
    return not (candidate.sized(SPACE - 1) & others).is_empty()


def candidates(pin):
    """Riser x positions whose via lies wholly on the pin, nearest the label first."""
    bbox = pin["polygon"].bbox().to_dtype(dbu)
    start = snap(pin["at"].x * dbu)
    steps = int(bbox.width() / STEP) + 2
    found = []
    for offset in sorted(range(-steps, steps + 1), key=abs):
        xc = snap(start + offset * STEP)
        via = pya.DBox(xc - VIA / 2 - 0.05, pin["y"] - VIA / 2, xc + VIA / 2 + 0.05, pin["y"] + VIA / 2).to_itype(dbu)
        if (pya.Region(via) - pya.Region(pin["polygon"])).is_empty():
            found.append(xc)
    return found


def slot(pin):
    """The riser x nearest the label whose Metal3, and Metal2 pad where it needs one, keep their space."""
    for xc in pin["candidates"]:
        riser = region_of(riser_box(pin, xc))
        metal3 = drawn["Metal3"] - drawn["Metal3"].interacting(pya.Region(pin["polygon"])) if pin["layer"] == "Metal3" \
            else drawn["Metal3"]
        if too_close(riser, metal3 + risers):
            continue
        if pin["layer"] == "Metal1" and too_close(region_of(pad_box(pin, xc)), drawn["Metal2"] + pads):
            continue
        return xc
    raise RuntimeError(f"no free riser slot on {pin['port']} ({pin['net']}) near x = {pin['at'].x * dbu:.2f}")


# a strap that a part already takes up to Metal2 (its jog) is met on that Metal2
metal2 = drawn["Metal2"].merged()
for pin in pins:
    if pin["layer"] != "Metal1":
        continue
    cuts = drawn["Via1"] & pya.Region(pin["polygon"])
    for polygon in metal2.interacting(cuts).each():
        if polygon.inside(pin["at"]):
            pin["layer"], pin["polygon"] = "Metal2", polygon

risers = pya.Region()
pads = pya.Region()
for pin in pins:
    pin["y"] = snap(pin["at"].y * dbu)
    pin["candidates"] = candidates(pin)
for pin in sorted(pins, key=lambda pin: (len(pin["candidates"]), pin["at"].x)):
    pin["x"] = slot(pin)
    risers.insert(region_of(riser_box(pin, pin["x"])))
    if pin["layer"] == "Metal1":
        pads.insert(region_of(pad_box(pin, pin["x"])))

# risers from each pin to its bus
for pin in pins:
    xc, y, net = pin["x"], pin["y"], pin["net"]
    if pin["layer"] == "Metal1":
        square("Via1", xc, y, VIA)
        box("Metal2", *pad_box(pin, xc))
    if pin["layer"] in ("Metal1", "Metal2"):
        square("Via2", xc, y, VIA)
    box("Metal3", *riser_box(pin, xc))
    if net in supplies:
        square("Via3", xc, bus_y[net], VIA)
    else:
        square("Via2", xc, bus_y[net], VIA)

# buses, each over the span it was packed with, which holds every riser of its net
for net, y in bus_y.items():
    x0, x1 = bus_x[net]
    metal, width = ("Metal4", SUPPLY_W) if net in supplies else ("Metal2", SIGNAL_W)
    box(metal, x0, y - width / 2, x1, y + width / 2)
    if net in params["ports"]:
        label(metal + ".text", net, (x0 + x1) / 2, y)

missing = [net for net in params["ports"] if net not in bus_y or not any(pin["net"] == net for pin in pins)]
if missing:
    raise RuntimeError(f"ports without a pin in any part: {', '.join(missing)}")

layout.write(params["gds"])
outline = top.dbbox()
report = {
    "bbox_um": [round(value, 3) for value in (outline.left, outline.bottom, outline.right, outline.top)],
    "parts": {name: [round(v, 3) for v in (e.left, e.bottom, e.right, e.top)] for name, e in placed.items()},
    "risers": len(pins),
}
with open(params["report"], "w") as handle:
    json.dump(report, handle)
print("NAMLAY DONE")
