# Transistor row with dummies, gate straps and Metal2 tracks, under klayout -zz -r
import json
import math

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "NWell": (31, 0), "Metal1.text": (8, 25), "Metal2.text": (10, 25),
}

CONT = 0.16
CONT_ON_POLY = 0.07
GATE_CONT_Y = 0.23      # contact on poly, from the Activ edge
STRAP_Y = 0.18          # Metal1 strap, from the end of the columns
STRAP_H = 0.26
STRAP_MIN_L = 0.35      # M1.d area of 0.09 um2, and the Via1 end cover, over a lone gate
VIA = 0.19
TRACK_PITCH = 0.41
TRACK_W = 0.20
TRACK_MIN_L = 0.75     # Metal2 area of 0.144 um2 at 0.2 um wide
LAND_W = 0.21
LAND_H = 0.29
JOG_W = 0.29
DUMMY_GAP = 0.30
BLOCK_GAP = 0.30
NWELL_OVER = 0.31


def snap(value):
    return round(value / 0.005) * 0.005


def grid_floor(value):
    return round(math.floor(value / 0.005 + 1e-6) * 0.005, 3)


params = json.load(open(globals()["params"]))
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(params["cell"])
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def label(name, text, x, y):
    top.shapes(layer[name]).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def place(fingers, wf, l, x):
    """Place a kit transistor of `fingers` fingers with its Activ starting at x."""
    cell = layout.create_cell(params["pcell"], "SG13_dev", {
        "w": f"{wf * fingers:.3f}u", "l": f"{l:.3f}u", "ng": str(fingers)})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {params['pcell']}")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, 0))))

    def boxes(name):
        found = {}
        for shape in pya.Region(cell.begin_shapes_rec(layer[name])).each():
            b = shape.bbox().to_dtype(layout.dbu)
            found[(b.left, b.right)] = b.moved(pya.DVector(x, 0))
        return [found[k] for k in sorted(found)]

    activ = pya.Region(cell.begin_shapes_rec(layer["Activ"])).bbox().to_dtype(layout.dbu).moved(pya.DVector(x, 0))
    columns = [b for b in boxes("Metal1")]
    gates = boxes("GatPoly")
    if len(columns) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"unexpected PCell shape: {len(columns)} columns, {len(gates)} gates")
    contacted = pya.Region(cell.begin_shapes_rec(layer["Metal1"])).interacting(
        pya.Region(cell.begin_shapes_rec(layer["Cont"])))
    if contacted.count() != fingers + 1:
        raise RuntimeError(f"the kit's {params['pcell']} PCell drew {contacted.count()} of {fingers + 1} columns "
                           f"with contacts at w = {wf:.3f} um")
    return activ, columns, gates


def gate_contact(gate, side, height):
    # A gate of an odd multiple of 5 nm has its centre on 2.5 nm, and snapping
    # each edge of a centred contact there would widen it to 0.165 um.
    xc = grid_floor(gate.center().x)
    if side == "top":
        c0 = height + GATE_CONT_Y
    else:
        c0 = -GATE_CONT_Y - CONT
    box("Cont", xc - CONT / 2, c0, xc + CONT / 2, c0 + CONT)
    box("GatPoly", xc - CONT / 2 - CONT_ON_POLY, c0 - CONT_ON_POLY, xc + CONT / 2 + CONT_ON_POLY, c0 + CONT + CONT_ON_POLY)

    # The dogbone of a narrow finger ends its poly 0.055 um short of the pad, so the
    # gate is carried on down to it.
    if side == "bottom" and gate.bottom > c0 - CONT_ON_POLY:
        box("GatPoly", gate.left, c0 + CONT, gate.right, gate.bottom)
    return xc


def via1(x, y):
    box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def landing(x, y):
    box("Metal1", x - LAND_W / 2, y - LAND_H / 2, x + LAND_W / 2, y + LAND_H / 2)
    via1(x, y)


plan = params["plan"]
columns_net = plan["columns"]
gates_plan = plan["gates"]
dummies = params["dummies"]

# one kit device a block, left to right, Activ bottom-aligned at y = 0
blocks = params["blocks"]
activs, columns, gates, heights = [], [], [], []
narrow_column, narrow_gate = [], []
x = 0.0
for block in blocks:
    activ, block_columns, block_gates = place(block["fingers"], block["wf"], block["l"], x)
    activs.append(activ)
    columns += block_columns
    gates += block_gates
    heights += [block["wf"]] * block["fingers"]
    narrow_column += [block["narrow"]] * len(block_columns)
    narrow_gate += [block["narrow"]] * block["fingers"]
    x = snap(activ.right + BLOCK_GAP)
if len(columns) != len(columns_net) or len(gates) != len(gates_plan):
    raise RuntimeError(f"the plan has {len(columns_net)} columns and {len(gates_plan)} gates, "
                       f"the blocks {len(columns)} and {len(gates)}")

# track slots, top to bottom, centred in the narrowest finger
tracks = plan["tracks"]
middle = (len(tracks) - 1) / 2
narrowest = min(block["wf"] for block in blocks)

# A row with narrow fingers puts its tracks as low over the wide fingers as they would
# sit in the least finger that holds them, so the Metal1 that climbs to them stays short.
narrow = [block for block in blocks if block["narrow"]]
if narrow:
    if len(narrow) == len(blocks):
        raise RuntimeError("a row of narrow fingers only has no finger to carry its Metal2 tracks")
    narrowest = params["least_tracked"]
# the pitch is added to one snapped centre, so rounding cannot close the space between tracks
track_y = {net: round(grid_floor(narrowest / 2) + (middle - i) * TRACK_PITCH, 3) for i, net in enumerate(tracks)}

# gate contacts and straps
strap_x = {"top": [], "bottom": []}
if any(want["side"] != "bottom" for want, thin in zip(gates_plan, narrow_gate) if thin):
    raise RuntimeError("a narrow finger needs its gate contacted below the row, where its dogbone leaves room")
for gate, want, height in zip(gates, gates_plan, heights):
    strap_x[want["side"]].append(gate_contact(gate, want["side"], height))
top_heights = {height for want, height in zip(gates_plan, heights) if want["side"] == "top"}
if len(top_heights) > 1:
    raise RuntimeError(f"gates of fingers {sorted(top_heights)} um wide cannot share the top strap")
strap_top = top_heights.pop() if top_heights else 0.0
track_span = {net: [] for net in tracks}
strap_y = {"top": (strap_top + STRAP_Y, strap_top + STRAP_Y + STRAP_H), "bottom": (-STRAP_Y - STRAP_H, -STRAP_Y)}
for side, xs in strap_x.items():
    if not xs:
        continue
    net = plan["straps"][side]
    y0, y1 = strap_y[side]
    x0, x1 = min(xs) - CONT / 2 - 0.05, max(xs) + CONT / 2 + 0.05
    if x1 - x0 < STRAP_MIN_L:
        grow = grid_floor((STRAP_MIN_L - (x1 - x0)) / 2 + 0.0049)
        x0, x1 = x0 - grow, x1 + grow
    box("Metal1", x0, y0, x1, y1)
    label("Metal1.text", net, (x0 + x1) / 2, (y0 + y1) / 2)

    # a strap net without a track is a port of its own and is only labelled
    if net not in track_y:
        continue

    # Metal2 jog from the outermost track on this side up or down to the strap
    jog_x = snap((x0 + x1) / 2)
    track = tracks[0] if side == "top" else tracks[-1]
    if track != net:
        raise RuntimeError(f"strap {net} on the {side} side must meet the outermost track, not {track}")
    ty = track_y[track]
    vy = (y0 + y1) / 2
    via1(jog_x, vy)
    track_span[track].append(jog_x)
    box("Metal2", jog_x - JOG_W / 2, ty, jog_x + JOG_W / 2, vy + (VIA / 2 + 0.05) * (1 if side == "top" else -1))

# vias from columns to tracks, up from the dogbone of a narrow finger on its own column width
for column, net, thin in zip(columns, columns_net, narrow_column):
    xc = grid_floor(column.center().x)
    if thin:
        box("Metal1", column.left, column.bottom, column.right, track_y[net])
    landing(xc, track_y[net])
    track_span[net].append(xc)

# dummies at both ends, every terminal on the bulk
bulk = plan["bulk"]
dummy_blocks = []
if dummies:
    first, last = blocks[0], blocks[-1]
    probe = layout.create_cell(params["pcell"], "SG13_dev", {
        "w": f"{first['wf'] * dummies:.3f}u", "l": f"{first['l']:.3f}u", "ng": str(dummies)})
    dummy_w = pya.Region(probe.begin_shapes_rec(layer["Activ"])).bbox().to_dtype(layout.dbu).width()
    ends = ((activs[0].left - DUMMY_GAP - dummy_w, first), (activs[-1].right + DUMMY_GAP, last))
    for x, neighbour in ends:
        d_activ, d_columns, d_gates = place(dummies, neighbour["wf"], neighbour["l"], snap(x))
        for gate in d_gates:
            gate_contact(gate, "bottom", neighbour["wf"])
        y0 = strap_y["bottom"][0]
        block = pya.DBox(d_columns[0].left, y0, d_columns[-1].right, min(column.bottom for column in d_columns))
        box("Metal1", block.left, block.bottom, block.right, block.top)
        dummy_blocks.append(block)
        if plan["source_is_bulk"]:
            for column in d_columns:
                xc = grid_floor(column.center().x)
                landing(xc, track_y[bulk])
                track_span[bulk].append(xc)

# Metal2 tracks
for net, xs in track_span.items():
    y = track_y[net]
    x0, x1 = min(xs) - VIA / 2 - 0.05, max(xs) + VIA / 2 + 0.05
    if x1 - x0 < TRACK_MIN_L:
        grow = (TRACK_MIN_L - (x1 - x0)) / 2
        x0, x1 = x0 - grow, x1 + grow
    box("Metal2", x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
    if net not in plan["straps"].values() and net != bulk:
        label("Metal2.text", net, (x0 + x1) / 2, y)

# one well over the whole row
if params["kind"] == "p":
    wells = pya.Region(top.begin_shapes_rec(layer["Activ"])).bbox().to_dtype(layout.dbu).enlarged(NWELL_OVER, NWELL_OVER)
    box("NWell", wells.left, wells.bottom, wells.right, wells.top)

# bulk tabs run out to the cell edge, where the ring generator meets them
outline = top.dbbox()
for block in dummy_blocks:
    y0, y1 = block.bottom, block.bottom + STRAP_H
    if block.left < activs[0].left:
        x0, x1 = outline.left, block.right
        label("Metal1.text", params["bulk_name"], (x0 + x1) / 2, (y0 + y1) / 2)
    else:
        x0, x1 = block.left, outline.right
    box("Metal1", x0, y0, x1, y1)

layout.write(params["gds"])
report = {"bbox_um": [outline.left, outline.bottom, outline.right, outline.top], "track_y": track_y}
with open(params["report"], "w") as handle:
    json.dump(report, handle)
print("NAMLAY DONE")
