"""Synthetic GDS cells for the layout check, drawn from plain shapes without the kit."""

import random

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "NWell": (31, 0),
}

GATE_L = 0.13
FINGER_W = 2.0
END = 0.34
COLUMN = 0.38
DUMMY_GAP = 0.30
RING_GAP = 0.50
RING_W = 1.0
BOTTOM = -0.6
TOP = 2.6


class Sketch:
    def __init__(self, name="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.x = 0.0

    def box(self, layer, x0, y0, x1, y1):
        shapes = self.top.shapes(self.layout.layer(*LAYERS[layer]))
        shapes.insert(db.DBox(self.x + x0, y0, self.x + x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y):
        self.square("Cont", x, y, 0.16)

    def via(self, x, y):
        self.square("Via1", x, y, 0.19)

    def gate_contact(self, x, y):
        self.contact(x, y)
        self.square("GatPoly", x, y, 0.30)

    def write(self, path):
        self.layout.write(str(path))
        return path


def row_geometry():
    gates = [END + i * (GATE_L + COLUMN) for i in range(4)]
    width = 2 * END + 4 * GATE_L + 3 * COLUMN
    columns = [END / 2] + [g + GATE_L + COLUMN / 2 for g in gates[:3]] + [width - END / 2]
    return gates, width, columns


def dummy(sketch, left, style):
    """One-finger dummy with its Activ starting at left, returning its Metal1 block."""
    width = 2 * END + GATE_L
    gate = left + END
    columns = [left + END / 2, left + width - END / 2]
    sketch.box("Activ", left, 0, left + width, FINGER_W)
    for x in columns:
        sketch.contact(x, 1.0)

    # a gate-off dummy has its gate contacted on top, on a pad of its own
    if style == "gate-off":
        sketch.box("GatPoly", gate, -0.18, gate + GATE_L, TOP)
        sketch.gate_contact(gate + GATE_L / 2, 2.38)
        sketch.square("Metal1", gate + GATE_L / 2, 2.38, 0.30)
    else:
        sketch.box("GatPoly", gate, BOTTOM, gate + GATE_L, 2.18)
        sketch.gate_contact(gate + GATE_L / 2, -0.38)

    block = (columns[0] - 0.1, BOTTOM, columns[1] + 0.1, 1.8)
    sketch.box("Metal1", *block)
    return block


def ends_and_ring(sketch, width, left, right, dummy_gap, ring, activ_cut, metal_cut):
    """Dummies at the row ends, their tabs and the ring around the lot."""
    dummy_w = 2 * END + GATE_L
    outline = (-dummy_gap - dummy_w, BOTTOM, width + dummy_gap + dummy_w, TOP)
    inner = (outline[0] - RING_GAP, outline[1] - RING_GAP, outline[2] + RING_GAP, outline[3] + RING_GAP)
    blocks = {}
    if left:
        blocks["left"] = dummy(sketch, outline[0], left)
        if left != "untied":
            sketch.box("Metal1", inner[0], BOTTOM, blocks["left"][0], BOTTOM + 0.26)
    if right:
        blocks["right"] = dummy(sketch, width + dummy_gap, right)
        if right != "untied":
            sketch.box("Metal1", blocks["right"][2], BOTTOM, inner[2], BOTTOM + 0.26)
    if ring:
        tap_ring(sketch, ring, inner, activ_cut, metal_cut)
    cover = {"ntap-over": ("NWell", 0.31), "ptap-over": ("pSD", 0.03)}
    if ring in cover:
        layer, over = cover[ring]
        margin = RING_W + over
        sketch.box(layer, inner[0] - margin, inner[1] - margin, inner[2] + margin, inner[3] + margin)
    return blocks


def tap_ring(sketch, kind, inner, activ_cut=0.0, metal_cut=0.0):
    """Four abutting tap segments with Metal1 on top, like the ring generator draws them.

    A cut opens the right-hand segment at mid-height, in the Activ or in the Metal1.
    """
    il, ib, ir, it = inner
    left, bottom, right, top = il - RING_W, ib - RING_W, ir + RING_W, it + RING_W
    segments = [(left, bottom, right, ib), (left, it, right, top), (left, ib, il, it), (ir, ib, right, it)]
    middle = round((ib + it) / 2, 3)
    for number, (x0, y0, x1, y1) in enumerate(segments):
        for layer, cut in (("Activ", activ_cut), ("Metal1", metal_cut)):
            if number == 3 and cut:
                sketch.box(layer, x0, y0, x1, middle)
                sketch.box(layer, x0, middle + cut, x1, y1)
            else:
                sketch.box(layer, x0, y0, x1, y1)
        if kind == "ptap":
            sketch.box("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        elif kind == "ntap":
            sketch.box("NWell", x0 - 0.31, y0 - 0.31, x1 + 0.31, y1 + 0.31)

        # contacts at a quarter and three quarters along the segment, clear of the cut
        for share in (0.25, 0.75):
            if x1 - x0 > y1 - y0:
                sketch.contact(x0 + share * (x1 - x0), (y0 + y1) / 2)
            else:
                sketch.contact((x0 + x1) / 2, y0 + share * (y1 - y0))


def pair(sketch, x=0.0, ring="ptap", activ_cut=0.0, metal_cut=0.0, left="tied", right="tied", dummy_gap=DUMMY_GAP):
    """NMOS cross-coupled pair, two fingers a device, in the order D1 S D2 S D1.

    ring is "ptap", "ntap" or None. An "ntap-over" ring has one NWell over the whole cell,
    as the ring generator draws it, and a "ptap-over" ring likewise one pSD.

    left and right pick the end devices: "tied" (gate, source and drain on the ring), None
    (no dummy), "gate-off" (gate on a pad of its own) or "untied" (no tab to the ring).
    """
    sketch.x = x
    gates, width, columns = row_geometry()
    sketch.box("Activ", 0, 0, width, FINGER_W)

    # M1 (fingers 0 and 3) on gate D2 from above, M2 (fingers 1 and 2) on gate D1 from below
    for number, gate in enumerate(gates):
        if number in (0, 3):
            sketch.box("GatPoly", gate, -0.18, gate + GATE_L, TOP)
            sketch.gate_contact(gate + GATE_L / 2, 2.38)
        else:
            sketch.box("GatPoly", gate, BOTTOM, gate + GATE_L, 2.18)
            sketch.gate_contact(gate + GATE_L / 2, -0.38)

    # columns D1 S D2 S D1, drains run out to the strap of the other device's gates
    for number, column in enumerate(columns):
        low = BOTTOM if number in (0, 4) else 0.2
        high = TOP if number == 2 else 1.8
        sketch.box("Metal1", column - 0.1, low, column + 0.1, high)
        sketch.contact(column, 1.0)
    sketch.box("Metal1", gates[0] - 0.1, 2.2, gates[3] + GATE_L + 0.1, TOP)
    sketch.box("Metal1", columns[0] - 0.1, BOTTOM, columns[4] + 0.1, -0.2)

    # sources on Metal2
    for column in (columns[1], columns[3]):
        sketch.via(column, 1.0)
    sketch.box("Metal2", columns[1] - 0.15, 0.9, columns[3] + 0.15, 1.1)

    ends_and_ring(sketch, width, left, right, dummy_gap, ring, activ_cut, metal_cut)
    sketch.x = 0.0
    return sketch


def mirror(sketch, x=0.0, ring="ptap"):
    """NMOS 1:1 mirror in the order S REF S OUT S, sources on the bulk through the dummies."""
    sketch.x = x
    gates, width, columns = row_geometry()
    sketch.box("Activ", 0, 0, width, FINGER_W)
    for gate in gates:
        sketch.box("GatPoly", gate, -0.18, gate + GATE_L, TOP)
        sketch.gate_contact(gate + GATE_L / 2, 2.38)
    sketch.box("Metal1", gates[0] - 0.1, 2.2, gates[3] + GATE_L + 0.1, TOP)

    for number, column in enumerate(columns):
        low = BOTTOM if number in (0, 2, 4) else 0.2
        high = TOP if number == 1 else 1.8
        sketch.box("Metal1", column - 0.1, low, column + 0.1, high)
        sketch.contact(column, 1.0)

    blocks = ends_and_ring(sketch, width, "tied", "tied", DUMMY_GAP, ring, 0.0, 0.0)
    sketch.box("Metal1", blocks["left"][0], BOTTOM, blocks["right"][2], -0.2)
    sketch.x = 0.0
    return sketch


def lone(sketch):
    """One transistor with its own nets inside a ptap ring."""
    sketch.box("Activ", 0, 0, 0.81, FINGER_W)
    sketch.box("GatPoly", END, BOTTOM, END + GATE_L, 2.18)
    sketch.gate_contact(END + GATE_L / 2, -0.38)
    sketch.square("Metal1", END + GATE_L / 2, -0.38, 0.30)
    for x in (END / 2, 0.81 - END / 2):
        sketch.contact(x, 1.0)
        sketch.box("Metal1", x - 0.1, 0.2, x + 0.1, 1.8)
    tap_ring(sketch, "ptap", (-0.5, BOTTOM - 0.5, 1.31, TOP + 0.5))
    return sketch


def write_pair(path, **options):
    return pair(Sketch(), **options).write(path)


def write_mirror(path, **options):
    return mirror(Sketch(), **options).write(path)


def write_lone(path):
    return lone(Sketch()).write(path)


def write_ring_only(path):
    sketch = Sketch()
    tap_ring(sketch, "ptap", (0, 0, 3, 3))
    return sketch.write(path)


def write_two_pairs(path, first, second):
    """Two pairs side by side, each given as the options of pair()."""
    sketch = Sketch()
    pair(sketch, x=0.0, **first)
    pair(sketch, x=10.0, **second)
    return sketch.write(path)


def write_no_top(path):
    layout = db.Layout()
    layout.write(str(path))
    return path


def write_two_tops(path):
    sketch = pair(Sketch("FIRST"))
    sketch.layout.create_cell("SECOND").shapes(sketch.layout.layer(1, 0)).insert(db.DBox(20, 0, 21, 1))
    return sketch.write(path)


def write_garbled(path, size=4096):
    path.write_bytes(random.Random(7).randbytes(size))
    return path


def write_truncated(path):
    """A pair cell cut off after its first kilobyte, so the header still reads as GDS."""
    write_pair(path)
    path.write_bytes(path.read_bytes()[:1024])
    return path
