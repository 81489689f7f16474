# Cell from its primitives: parts in rows, routed in channels beside them, under klayout -zz -r
import json
import math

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
CHANNEL_GAP = 1.5
SIGNAL_PITCH = 1.5
BUS_SPACE = 1.0
SIGNAL_W = 0.30
SUPPLY_PITCH = 1.5
SUPPLY_W = 0.80
BUS_OVERHANG = 0.5
STUB_L = 2.0
STEP = 0.05
SEGMENT_SPACE = 0.6    # between the segments of one resistor
RPPD_MIN_L = 0.5
EAR = 0.9
JOG_MAX = 2.0
RETRIES = 8
VIA_PITCH = 0.44       # V3.b between the vias of a wide trunk


def snap(value):
    return round(value / 0.005) * 0.005


params = json.load(open(globals()["params"]))
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(params["cell"])
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
dbu = layout.dbu
part_gap = params.get("part_gap", 2.0)
stack = params.get("stack") or [{"channel": "below"}, {"row": 0}, {"channel": "above"}]
upper = params["supplies"]
below = params["below"]
wide = params.get("wide", upper)


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def square(name, x, y, side):
    box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(name, text, x, y):
    top.shapes(layer[name]).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def region_of(box_um):
    return pya.Region(pya.DBox(*box_um).to_itype(dbu))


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
            point = pya.Point(text.text.trans.disp.x, text.text.trans.disp.y)
            hits = [polygon for polygon in drawn.each() if polygon.inside(point)]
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


def rppd_body(width, length):
    body = layout.create_cell("rppd", "SG13_dev", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": "0"})
    if body is None:
        raise RuntimeError("the kit has no PCell rppd")
    return body


def segment_lengths(part, even):
    """Equal segments of at most segment_max on the grid, the last taking the rest; an even count
    where both ends face one channel, an odd one where they face two."""
    length = part["l"]
    count = max(1, math.ceil(length / part.get("segment_max", length) - 1e-9))
    if (count % 2 == 0) != even and length / (count + 1) >= RPPD_MIN_L:
        count += 1
    step = math.floor(length / count / 0.005) * 0.005
    lengths = [round(step, 3)] * (count - 1)
    return lengths + [round(length - sum(lengths), 3)]


def resistor(part, facing):
    """An rppd standing in segments joined head to head on Metal1, its two ends the pins. Where both
    ends face one channel, a single segment takes its far head out to the side on a Metal1 ear, so
    that its riser passes the body."""
    lengths = segment_lengths(part, facing is not None)
    cell = layout.create_cell(part["name"])
    heads = []
    x = 0.0
    for length in lengths:
        body = rppd_body(part["w"], length)
        extent = body.dbbox()
        shift = pya.DVector(snap(x - extent.left), snap(-extent.bottom))
        cell.insert(pya.DCellInstArray(body.cell_index(), pya.DTrans(shift)))
        ishift = pya.Vector(round(shift.x / dbu), round(shift.y / dbu))
        found = [polygon.moved(ishift) for polygon in pya.Region(body.begin_shapes_rec(layer["Metal1"])).merged().each()]
        found.sort(key=lambda polygon: polygon.bbox().bottom)
        if len(found) != 2:
            raise RuntimeError(f"rppd drew {len(found)} Metal1 heads, expected two")
        heads.append(found)
        x += extent.width() + SEGMENT_SPACE

    # joins alternate from the end away from the channel
    first_join = 0 if facing == "up" else 1
    for index in range(len(heads) - 1):
        end = first_join if index % 2 == 0 else 1 - first_join
        joined = (pya.Region(heads[index][end]) + pya.Region(heads[index + 1][end])).bbox()
        cell.shapes(layer["Metal1"]).insert(joined)
    start = 0 if facing in (None, "down") else 1
    finish = start if len(heads) % 2 == 0 else 1 - start
    ends = [heads[0][start], heads[-1][finish]]
    points = [end.bbox().center() for end in ends]
    if facing is not None and len(heads) % 2 == 1:
        far = ends[1]
        outline = cell.bbox()
        ear = pya.Box(far.bbox().left, far.bbox().bottom, outline.right + round(EAR / dbu), far.bbox().top)
        cell.shapes(layer["Metal1"]).insert(ear)
        ends[1] = list((pya.Region(far) + pya.Region(ear)).merged().each())[0]
        points[1] = pya.Point(outline.right + round(EAR / 2 / dbu), ear.center().y)
    return cell, [{"net": net, "layer": "Metal1", "polygon": polygon, "at": point, "port": part["name"]}
                  for polygon, point, net in zip(ends, points, part["nets"])]


row_at = {entry["row"]: index for index, entry in enumerate(stack) if "row" in entry}
channel_names = [entry["channel"] for entry in stack if "channel" in entry]


def beside(row):
    index = row_at[row]
    return [(stack[side]["channel"], "down" if side < index else "up") for side in (index - 1, index + 1)
            if 0 <= side < len(stack) and "channel" in stack[side]]


def home(net, channels):
    """The channel a pin takes: the one beside its row, or where a row has two, below for the nets in `below`."""
    return channels[0] if len(channels) == 1 or net in below else channels[1]


prepared = []
for part in params["parts"]:
    if part.get("row", 0) not in row_at:
        raise RuntimeError(f"part {part['name']} stands in row {part.get('row', 0)}, which the stack does not hold")
    if part["kind"] == "rppd":
        channels = beside(part.get("row", 0))
        if not channels:
            raise RuntimeError(f"row {part.get('row', 0)} has no channel beside it")
        sides = [home(net, channels)[1] for net in part["nets"]]
        if sides[0] != sides[1]:
            facing = None
            if sides[0] == "up":
                part = dict(part, nets=part["nets"][::-1])
        else:
            facing = sides[0]
        cell, pins = resistor(part, facing)
    else:
        source, source_top = read_part(part["gds"])
        pins = part_pins(source, source_top, part["nets"])
        cell = layout.create_cell(part["name"])
        cell.copy_tree(source_top)
        clear_texts(cell.cell_index())
    turn = pya.Trans(pya.Trans.M90) if part.get("mirror") else pya.Trans()
    prepared.append({"part": part, "cell": cell, "pins": pins, "turn": turn, "row": part.get("row", 0),
                     "extent": cell.bbox().transformed(turn)})

rows = {}
for item in prepared:
    rows.setdefault(item["row"], []).append(item)
order = [entry["row"] for entry in stack if "row" in entry]
if sorted(order) != sorted(rows):
    raise RuntimeError(f"the stack holds rows {order}, the parts rows {sorted(rows)}")

# x along each row, in database units
gap = round(part_gap / dbu)
widths = {}
for row, items in rows.items():
    x = 0
    for item in items:
        item["dx"] = x - item["extent"].left
        x += item["extent"].width() + gap
    widths[row] = x - gap
if params.get("align") == "axis":
    # each row's axis is its middle part, or the middle of the gap between its two middle parts,
    # and the rows are shifted so that their axes line up
    axes = {}
    for row, items in rows.items():
        ends = [(item["dx"] + item["extent"].left, item["dx"] + item["extent"].right) for item in items]
        half = len(ends) // 2
        axes[row] = (ends[half][0] + ends[half][1]) / 2 if len(ends) % 2 else (ends[half - 1][1] + ends[half][0]) / 2
    common = max(axes.values())
    for row, items in rows.items():
        for item in items:
            item["dx"] += round((common - axes[row]) / 5) * 5
elif params.get("align") == "center":
    widest = max(widths.values())
    for row, items in rows.items():
        for item in items:
            item["dx"] += round((widest - widths[row]) / 2 / 5) * 5

for item in prepared:
    channels = beside(item["row"])
    if not channels:
        raise RuntimeError(f"row {item['row']} has no channel beside it")
    for pin in item["pins"]:
        net = pin["net"]
        if net not in params["signals"] + upper:
            raise RuntimeError(f"net {net} of {pin['port']} has no bus")
        if net in below and net in upper and len(channels) == 2:
            raise RuntimeError(f"supply {net} can only run above the parts")
        pin["channel"] = home(net, channels)[0]
        pin["row"] = item["row"]
        pin["span"] = pin["polygon"].transformed(item["turn"]).bbox().moved(pya.Vector(item["dx"], 0)).to_dtype(dbu)

pins = [pin for item in prepared for pin in item["pins"]]
routed = [net for net in params["signals"] + upper if any(pin["net"] == net for pin in pins)]
homes = {net: [name for name in channel_names if any(pin["net"] == net and pin["channel"] == name for pin in pins)]
         for net in routed}

# A net in two channels is joined by a trunk, which crosses the rows between them where no part
# stands: nearest the middle of where the two buses overlap, or of the gap between them. Both
# buses are stretched to the trunk.
TRUNK_CLEAR = 0.4


def free_columns(first, second):
    """The x intervals, in um, that no part of the rows between two channels takes."""
    index = [entry.get("channel") for entry in stack].index
    low, high = sorted((index(first), index(second)))
    crossed = [stack[at]["row"] for at in range(low + 1, high) if "row" in stack[at]]
    taken = sorted((item["dx"] + item["extent"].left, item["dx"] + item["extent"].right)
                   for item in prepared if item["row"] in crossed)
    left = min(item["dx"] + item["extent"].left for item in prepared) * dbu - 5.0
    right = max(item["dx"] + item["extent"].right for item in prepared) * dbu + 5.0
    free = []
    cursor = left
    for start, end in taken:
        if start * dbu - TRUNK_CLEAR > cursor:
            free.append((cursor, start * dbu - TRUNK_CLEAR))
        cursor = max(cursor, end * dbu + TRUNK_CLEAR)
    free.append((cursor, right))
    return free


spans = {}
meets = {}
chosen = []
for net in routed:
    for channel in homes[net]:
        boxes = [pin["span"] for pin in pins if pin["net"] == net and pin["channel"] == channel]
        spans[(net, channel)] = [min(b.left for b in boxes), max(b.right for b in boxes)]
for net in routed:
    for first, second in zip(homes[net], homes[net][1:]):
        (a0, a1), (b0, b1) = spans[(net, first)], spans[(net, second)]
        middle = (max(a0, b0) + min(a1, b1)) / 2
        half = (SUPPLY_W if net in wide else RISER_W) / 2
        room = SUPPLY_W + 0.6 if net in wide else RISER_W + 0.5
        places = []
        for start, end in free_columns(first, second):
            if end - start < 2 * half:
                continue
            steps = int((end - start - 2 * half) / STEP)
            places += [snap(start + half + step * STEP) for step in range(steps + 1)]
        places = [x for x in places if all(abs(x - other) >= room for other in chosen)]
        if not places:
            raise RuntimeError(f"no free column for a trunk of {net} between channels {first} and {second}")
        xc = min(places, key=lambda x: abs(x - middle))
        chosen.append(xc)
        meets[(net, first, second)] = xc
        for channel in (first, second):
            spans[(net, channel)] = [min(spans[(net, channel)][0], xc - half), max(spans[(net, channel)][1], xc + half)]


def span(net, channel):
    """The x range a net's bus may take in a channel."""
    x0 = spans[(net, channel)][0] - BUS_OVERHANG
    return x0, max(spans[(net, channel)][1] + BUS_OVERHANG, x0 + STUB_L)


def pack(nets, channel):
    """Left-edge packing: each net on the first level where it keeps BUS_SPACE from the others."""
    levels = []
    for net in nets:
        x0, x1 = span(net, channel)
        for level in levels:
            if all(x1 + BUS_SPACE <= other0 or other1 + BUS_SPACE <= x0 for other0, other1 in level.values()):
                level[net] = (x0, x1)
                break
        else:
            levels.append({net: (x0, x1)})
    return levels


# A channel between two rows keeps the nets of the row it grows from nearest that row, the nets of
# both rows in the middle and those of the far row nearest the far row, so that a riser up from
# one row never has to pass a riser down from the other.
anchor = min(row_at.values())
rows_of = {}
for pin in pins:
    rows_of.setdefault((pin["net"], pin["channel"]), set()).add(pin["row"])
packed = {}
for index, entry in enumerate(stack):
    if "channel" not in entry:
        continue
    channel = entry["channel"]
    near_at = index - 1 if index > anchor else index + 1
    near = stack[near_at]["row"] if 0 <= near_at < len(stack) and "row" in stack[near_at] else None
    nets = [net for net in routed if channel in homes[net]]
    groups = {"near": [], "both": [], "far": []}
    for net in nets:
        seen = rows_of[(net, channel)]
        groups["near" if seen == {near} else "far" if near not in seen else "both"].append(net)
    levels = []
    for group, metals in (("near", (False, True)), ("both", (False, True)), ("far", (True, False))):
        for on_upper in metals:
            chosen = [net for net in groups[group] if (net in upper) == on_upper]
            levels += [(on_upper, level) for level in pack(chosen, channel)]
    packed[channel] = levels

# rows and channels up from the first row, then down from it
bus_y = {}
bus_x = {}
row_y = {}


top_aligned = {entry["row"] for entry in stack if entry.get("align") == "top"}


def height(row):
    """The parts of a row stand on its bottom edge, or hang from its top edge where the row is top-aligned."""
    return max(item["extent"].height() for item in rows[row]) * dbu, 0.0


def lay_channel(channel, start, sense):
    """The levels of a channel outward from `start`, returning its far edge."""
    cursor = start
    for on_upper, level in packed[channel]:
        width, pitch = (SUPPLY_W, SUPPLY_PITCH) if on_upper else (SIGNAL_W, SIGNAL_PITCH)
        for net, extent in level.items():
            bus_y[(net, channel)] = snap(cursor + sense * width / 2)
            bus_x[(net, channel)] = extent
        cursor += sense * pitch
    return cursor


first_top, first_bottom = height(stack[anchor]["row"])
row_y[stack[anchor]["row"]] = 0.0
cursor = first_top
for index in range(anchor + 1, len(stack)):
    entry = stack[index]
    if "channel" in entry:
        cursor = lay_channel(entry["channel"], cursor + CHANNEL_GAP, 1) + CHANNEL_GAP
    else:
        row_top, row_bottom = height(entry["row"])
        space = part_gap if "row" in stack[index - 1] else 0.0
        row_y[entry["row"]] = snap(cursor + space - row_bottom)
        cursor = row_y[entry["row"]] + row_top
cursor = first_bottom
for index in range(anchor - 1, -1, -1):
    entry = stack[index]
    if "channel" in entry:
        cursor = lay_channel(entry["channel"], cursor - CHANNEL_GAP, -1) - CHANNEL_GAP
    else:
        row_top, row_bottom = height(entry["row"])
        space = part_gap if "row" in stack[index + 1] else 0.0
        row_y[entry["row"]] = snap(cursor - space - row_top)
        cursor = row_y[entry["row"]] + row_bottom

# parts in place
placed = {}
drawn = {"Via1": pya.Region(), "Metal2": pya.Region(), "Metal3": pya.Region()}
for item in prepared:
    dy = round(row_y[item["row"]] / dbu) - item["extent"].bottom
    if item["row"] in top_aligned:
        dy += round(height(item["row"])[0] / dbu) - item["extent"].height()
    place = pya.Trans(pya.Vector(item["dx"], dy)) * item["turn"]
    top.insert(pya.CellInstArray(item["cell"].cell_index(), place))
    for pin in item["pins"]:
        pin["polygon"] = pin["polygon"].transformed(place)
        pin["at"] = place * pin["at"]
    for name in drawn:
        drawn[name] += pya.Region(item["cell"].begin_shapes_rec(layer[name])).transformed(place)
    placed[item["part"]["name"]] = item["cell"].bbox().transformed(place).to_dtype(dbu)

SPACE = round(0.21 / dbu)     # M2.b
RUN_SPACE = round(0.24 / dbu)     # M3.e, since every riser is wider than 0.195 um
WIDE_SPACE = round(0.30 / dbu)


def riser_box(pin, xc):
    low, high = sorted((pin["y"], bus_y[(pin["net"], pin["channel"])]))
    return (xc - RISER_W / 2, low - PAD / 2, xc + RISER_W / 2, high + PAD / 2)


def pad_box(pin, xc, via_x=None):
    """The Metal2 under a riser's foot, stretched back to the via on the pin where the riser jogs."""
    left, right = sorted((xc, xc if via_x is None else via_x))
    return (left - PAD / 2, pin["y"] - PAD / 2, right + PAD / 2, pin["y"] + PAD / 2)


def too_close(candidate, others, space=SPACE):
    return not (candidate.sized(space - 1) & others).is_empty()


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
    """The riser x nearest the label whose Metal3, and Metal2 pad where it needs one, keep their space.
    Where none is free on the pin, the riser may stand up to JOG_MAX aside on a jog from it, on
    Metal2 from a Metal1 or Metal2 pin and on Metal3 from a Metal3 pin."""
    metal3 = drawn["Metal3"] - drawn["Metal3"].interacting(pya.Region(pin["polygon"])) if pin["layer"] == "Metal3" \
        else drawn["Metal3"]
    metal2 = drawn["Metal2"] - drawn["Metal2"].interacting(pya.Region(pin["polygon"])) if pin["layer"] == "Metal2" \
        else drawn["Metal2"]
    tries = [(xc, None) for xc in pin["candidates"]]
    if pin["candidates"]:
        via_x = pin["candidates"][0]
        reach = int(JOG_MAX / STEP)
        tries += [(snap(via_x + offset * STEP), via_x)
                  for offset in sorted(range(-reach, reach + 1), key=abs) if offset]
    for xc, via_x in tries:
        riser = region_of(riser_box(pin, xc))
        if pin["layer"] == "Metal3" and via_x is not None:
            riser += region_of(pad_box(pin, xc, via_x))
        if too_close(riser, metal3 + risers, RUN_SPACE):
            continue
        needs_pad = pin["layer"] == "Metal1" or (via_x is not None and pin["layer"] == "Metal2")
        if needs_pad and too_close(region_of(pad_box(pin, xc, via_x)), metal2 + pads):
            continue
        return xc, via_x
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
# trunks first, in the free columns they were planned in, so that the risers make way for them
def trunk_box(net, first, second, xc):
    width = SUPPLY_W if net in wide else RISER_W
    low, high = sorted((bus_y[(net, first)], bus_y[(net, second)]))
    return (xc - width / 2, low - PAD / 2, xc + width / 2, high + PAD / 2)


trunks = []
for (net, first, second), planned in meets.items():
    space = WIDE_SPACE if net in wide else RUN_SPACE
    x0 = max(bus_x[(net, first)][0], bus_x[(net, second)][0]) + PAD
    x1 = min(bus_x[(net, first)][1], bus_x[(net, second)][1]) - PAD
    steps = int(max(x1 - x0, 0) / STEP) + 1
    tries = sorted({snap(min(max(planned + offset * STEP, x0), x1)) for offset in range(-steps, steps + 1)},
                   key=lambda x: abs(x - planned))
    for xc in tries:
        if not too_close(region_of(trunk_box(net, first, second, xc)), drawn["Metal3"] + risers, space):
            break
    else:
        raise RuntimeError(f"no free trunk slot for {net} between channels {first} and {second}")
    risers.insert(region_of(trunk_box(net, first, second, xc)))
    trunks.append((net, first, second, xc))


for pin in pins:
    pin["y"] = snap(pin["at"].y * dbu)
    pin["candidates"] = candidates(pin)
# The pins go the fewest candidates first. Where one finds no slot, every riser is taken up again
# and that pin goes ahead of the others, at most RETRIES times.
order = sorted(range(len(pins)), key=lambda index: (len(pins[index]["candidates"]), pins[index]["at"].x))
trunk_metal3 = risers.dup()
for attempt in range(RETRIES + 1):
    risers = trunk_metal3.dup()
    pads = pya.Region()
    try:
        for index in order:
            pin = pins[index]
            pin["x"], pin["via_x"] = slot(pin)
            risers.insert(region_of(riser_box(pin, pin["x"])))
            if pin["layer"] == "Metal3" and pin["via_x"] is not None:
                risers.insert(region_of(pad_box(pin, pin["x"], pin["via_x"])))
            elif pin["layer"] == "Metal1" or pin["via_x"] is not None:
                pads.insert(region_of(pad_box(pin, pin["x"], pin["via_x"])))
        break
    except RuntimeError:
        if attempt == RETRIES:
            raise
        order.remove(index)
        order.insert(0, index)


def bus_via(net, channel, xc, width=0.0):
    name = "Via3" if net in upper else "Via2"
    count = max(1, int((width - PAD) / VIA_PITCH) + 1) if width > PAD else 1
    for index in range(count):
        square(name, xc + (index - (count - 1) / 2) * VIA_PITCH, bus_y[(net, channel)], VIA)


# risers from each pin to its bus
for pin in pins:
    xc, y, net = pin["x"], pin["y"], pin["net"]
    if pin["layer"] == "Metal1":
        square("Via1", xc if pin["via_x"] is None else pin["via_x"], y, VIA)
    if pin["layer"] == "Metal3" and pin["via_x"] is not None:
        box("Metal3", *pad_box(pin, xc, pin["via_x"]))
    elif pin["layer"] == "Metal1" or pin["via_x"] is not None:
        box("Metal2", *pad_box(pin, xc, pin["via_x"]))
    if pin["layer"] in ("Metal1", "Metal2"):
        square("Via2", xc, y, VIA)
    box("Metal3", *riser_box(pin, xc))
    bus_via(net, pin["channel"], xc)

for net, first, second, xc in trunks:
    shape = trunk_box(net, first, second, xc)
    box("Metal3", *shape)
    for channel in (first, second):
        bus_via(net, channel, xc, shape[2] - shape[0])

# buses, each over the span it was packed with, which holds every riser and trunk of its net
labelled = set()
for (net, channel), y in bus_y.items():
    x0, x1 = bus_x[(net, channel)]
    metal, width = ("Metal4", SUPPLY_W) if net in upper else ("Metal2", SIGNAL_W)
    box(metal, x0, y - width / 2, x1, y + width / 2)
    if net in params["ports"] + params.get("labels", []) and net not in labelled:
        label(metal + ".text", net, (x0 + x1) / 2, y)
        labelled.add(net)

missing = [net for net in params["ports"] if net not in routed]
if missing:
    raise RuntimeError(f"ports without a pin in any part: {', '.join(missing)}")

layout.write(params["gds"])
outline = top.dbbox()
report = {
    "bbox_um": [round(value, 3) for value in (outline.left, outline.bottom, outline.right, outline.top)],
    "parts": {name: [round(v, 3) for v in (e.left, e.bottom, e.right, e.top)] for name, e in placed.items()},
    "risers": len(pins),
    "trunks": len(trunks),
    "jogs": sum(pin["via_x"] is not None for pin in pins),
    "buses": {f"{net}@{channel}": round(bus_x[(net, channel)][1] - bus_x[(net, channel)][0], 3)
              for (net, channel) in bus_y},
}
with open(params["report"], "w") as handle:
    json.dump(report, handle)
print("NAMLAY DONE")
