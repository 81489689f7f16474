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
NESTED_GAP = 0.50

# ring contacts as the kit's ptap1 draws them, 0.16 um on a 0.34 um pitch
CONTACT = 0.16
CONTACT_PITCH = 0.34
CONTACT_END = 0.10
CUT_CLEAR = 0.10
ROWS = 3
TAP_ENCLOSURE = (RING_W - CONTACT - (ROWS - 1) * CONTACT_PITCH) / 2
SEGMENTS = {"bottom": 0, "top": 1, "left": 2, "right": 3}


def contact_gap_for(distance):
    """Length of a gap in a side's contacts whose middle, on the ring edge, is distance from the nearest one."""
    return 2 * (distance**2 - TAP_ENCLOSURE**2) ** 0.5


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

    def notched(self, layer, outer, notch):
        to_grid = db.CplxTrans(self.layout.dbu).inverted()
        shift = db.DVector(self.x, 0)
        region = db.Region(to_grid * db.DBox(*outer).moved(shift)) - db.Region(to_grid * db.DBox(*notch).moved(shift))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def contact(self, x, y):
        self.square("Cont", x, y, CONTACT)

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


def ring_inner(width, dummy_gap):
    """Outline of the row with its dummies, and the inner edge of the ring 0.5 um outside it."""
    dummy_w = 2 * END + GATE_L
    outline = (-dummy_gap - dummy_w, BOTTOM, width + dummy_gap + dummy_w, TOP)
    inner = (outline[0] - RING_GAP, outline[1] - RING_GAP, outline[2] + RING_GAP, outline[3] + RING_GAP)
    return outline, inner


def ends_and_ring(sketch, width, left, right, dummy_gap, ring, ring_options):
    """Dummies at the row ends, their tabs and the ring around the lot."""
    outline, inner = ring_inner(width, dummy_gap)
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
        tap_ring(sketch, ring, inner, **ring_options)
    cover = {"ntap-over": ("NWell", 0.31), "ptap-over": ("pSD", 0.03)}
    if ring in cover:
        layer, over = cover[ring]
        margin = RING_W + over
        sketch.box(layer, inner[0] - margin, inner[1] - margin, inner[2] + margin, inner[3] + margin)
    return blocks


def contact_run(start, stop, window):
    """Contact centres along a segment, packed against the window when there is one."""
    if window is None:
        count = int((stop - start - 2 * CONTACT_END - CONTACT) / CONTACT_PITCH + 1e-9) + 1
        first = (start + stop) / 2 - (count - 1) * CONTACT_PITCH / 2
        return [first + number * CONTACT_PITCH for number in range(count)]
    low, high = window
    centres = []
    centre = low - CONTACT / 2
    while centre - CONTACT / 2 >= start + CONTACT_END - 1e-9:
        centres.append(centre)
        centre -= CONTACT_PITCH
    centre = high + CONTACT / 2
    while centre + CONTACT / 2 <= stop - CONTACT_END + 1e-9:
        centres.append(centre)
        centre += CONTACT_PITCH
    return centres


def tap_ring(sketch, kind, inner, activ_cut=0.0, metal_cut=0.0, contact_gaps=None, without=()):
    """Four abutting tap segments with Metal1 and contacts on top, like the ring generator draws them.

    A cut opens the right-hand segment at mid-height, in the Activ or in the Metal1, and a
    negative cut overlaps the two halves instead. contact_gaps leaves a gap of the given length
    in the middle of the named segments' contacts. without names layers left out ("Metal1", "Cont").
    """
    il, ib, ir, it = inner
    left, bottom, right, top = il - RING_W, ib - RING_W, ir + RING_W, it + RING_W
    segments = [(left, bottom, right, ib), (left, it, right, top), (left, ib, il, it), (ir, ib, right, it)]
    middle = round((ib + it) / 2, 3)
    gaps = {SEGMENTS[name]: length for name, length in (contact_gaps or {}).items()}
    for number, (x0, y0, x1, y1) in enumerate(segments):
        for layer, cut in (("Activ", activ_cut), ("Metal1", metal_cut)):
            if layer in without:
                continue
            if number == 3 and cut:
                sketch.box(layer, x0, y0, x1, middle)
                sketch.box(layer, x0, middle + cut, x1, y1)
            else:
                sketch.box(layer, x0, y0, x1, y1)
        if kind == "ptap":
            sketch.box("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        elif kind == "ntap":
            sketch.box("NWell", x0 - 0.31, y0 - 0.31, x1 + 0.31, y1 + 0.31)
        if "Cont" in without:
            continue

        # contacts in rows along the segment, clear of a cut and of a gap
        along = x1 - x0 > y1 - y0
        start, stop = (x0, x1) if along else (y0, y1)
        centre = (y0 + y1) / 2 if along else (x0 + x1) / 2
        window = None
        if number == 3 and (activ_cut or metal_cut):
            cuts = (0.0, activ_cut, metal_cut)
            window = (middle + min(cuts) - CUT_CLEAR, middle + max(cuts) + CUT_CLEAR)
        if number in gaps:
            half = (start + stop) / 2
            low, high = half - gaps[number] / 2, half + gaps[number] / 2
            window = (min(low, window[0]), max(high, window[1])) if window else (low, high)
        for position in contact_run(start, stop, window):
            for row in range(ROWS):
                across = centre + (row - (ROWS - 1) / 2) * CONTACT_PITCH
                sketch.contact(*((position, across) if along else (across, position)))


def pair(sketch, x=0.0, ring="ptap", left="tied", right="tied", dummy_gap=DUMMY_GAP, kind="NMOS",
         nwell_edge=None, psd_edge=None, **ring_options):
    """Cross-coupled pair, two fingers a device, in the order D1 S D2 S D1.

    ring is "ptap", "ntap" or None. An "ntap-over" ring has one NWell over the whole cell,
    as the ring generator draws it, and a "ptap-over" ring likewise one pSD.

    left and right pick the end devices: "tied" (gate, source and drain on the ring), None
    (no dummy), "gate-off" (gate on a pad of its own) or "untied" (no tab to the ring).

    A PMOS pair gets one NWell over the whole cell and a pSD over the row, and should be given
    an ntap ring. nwell_edge and psd_edge put the edge of that layer above the first gate at
    this distance past the gate's top: a patch that starts there on an NMOS pair, a notch that
    starts there on a PMOS pair. A negative edge overlaps the gate on NMOS and uncovers it on PMOS.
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

    ends_and_ring(sketch, width, left, right, dummy_gap, ring, ring_options)

    # well and implant, with the edge above the first gate
    outline, inner = ring_inner(width, dummy_gap)
    well = RING_W + 0.31
    covers = {
        "NWell": ((inner[0] - well, inner[1] - well, inner[2] + well, inner[3] + well), nwell_edge),
        "pSD": ((outline[0] - 0.14, -0.14, outline[2] + 0.14, FINGER_W + 0.14), psd_edge),
    }
    for layer, (cover, edge) in covers.items():
        notch = None if edge is None else (gates[0] - 0.1, FINGER_W + edge, gates[0] + GATE_L + 0.1, TOP + 0.2)
        if kind == "PMOS" and notch:
            sketch.notched(layer, cover, notch)
        elif kind == "PMOS":
            sketch.box(layer, *cover)
        elif notch:
            sketch.box(layer, *notch)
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

    blocks = ends_and_ring(sketch, width, "tied", "tied", DUMMY_GAP, ring, {})
    sketch.box("Metal1", blocks["left"][0], BOTTOM, blocks["right"][2], -0.2)
    sketch.x = 0.0
    return sketch


def device_row(sketch, x=0.0):
    """One NMOS device of two fingers in the order S D S, returning the width of its Activ.

    The gates are strapped below the row and the sources above it, so gate, source and drain
    are three nets of their own.
    """
    sketch.x = x
    width = 2 * END + 2 * GATE_L + COLUMN
    gates = [END, END + GATE_L + COLUMN]
    columns = [END / 2, width / 2, width - END / 2]
    sketch.box("Activ", 0, 0, width, FINGER_W)
    for gate in gates:
        sketch.box("GatPoly", gate, BOTTOM, gate + GATE_L, 2.18)
        sketch.gate_contact(gate + GATE_L / 2, -0.38)
    sketch.box("Metal1", gates[0] + GATE_L / 2 - 0.15, -0.53, gates[1] + GATE_L / 2 + 0.15, -0.23)
    for number, column in enumerate(columns):
        sketch.box("Metal1", column - 0.1, 0.2, column + 0.1, 1.8 if number == 1 else TOP)
        sketch.contact(column, 1.0)
    sketch.box("Metal1", columns[0] - 0.1, 2.2, columns[2] + 0.1, TOP)
    sketch.x = 0.0
    return width


def device(sketch, x=0.0, ring="ptap", left="tied", right="tied"):
    """A device that is in no pair or mirror, with dummies at its row ends and a ring around them."""
    width = device_row(sketch, x)
    sketch.x = x
    ends_and_ring(sketch, width, left, right, DUMMY_GAP, ring, {})
    sketch.x = 0.0
    return sketch


def shared_row(sketch, device_first, ring="ptap", left="tied", right="tied"):
    """A pair and a device side by side in one row, between the same dummies and in one ring."""
    _, pair_width, _ = row_geometry()
    device_width = 2 * END + 2 * GATE_L + COLUMN
    if device_first:
        device_row(sketch, 0.0)
        pair(sketch, x=device_width + DUMMY_GAP, ring=None, left=None, right=None)
    else:
        pair(sketch, x=0.0, ring=None, left=None, right=None)
        device_row(sketch, pair_width + DUMMY_GAP)
    ends_and_ring(sketch, pair_width + DUMMY_GAP + device_width, left, right, DUMMY_GAP, ring, {})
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


def write_pmos_pair(path, **options):
    return pair(Sketch(), kind="PMOS", ring="ntap", **options).write(path)


def write_nested(path, tied, inner_first):
    """A pair inside two ptap rings 0.5 um apart, its dummies tied to the "inner", the "outer" or neither."""
    sketch = pair(Sketch(), ring=None, left="untied", right="untied")
    _, width, _ = row_geometry()
    outline, inner = ring_inner(width, DUMMY_GAP)
    step = RING_W + NESTED_GAP
    outer = (inner[0] - step, inner[1] - step, inner[2] + step, inner[3] + step)
    blocks = (outline[0] + END / 2 - 0.1, outline[2] - END / 2 + 0.1)

    # tabs, straight onto the inner ring or over it on Metal2 to the outer one
    for block, ring_edge, outer_middle, side in ((blocks[0], inner[0], outer[0] - RING_W / 2, -1),
                                                 (blocks[1], inner[2], outer[2] + RING_W / 2, 1)):
        if tied == "inner":
            sketch.box("Metal1", min(ring_edge, block), BOTTOM, max(ring_edge, block), BOTTOM + 0.26)
        elif tied == "outer":
            via = ring_edge - side * 0.25
            sketch.box("Metal1", min(via - 0.15, block), BOTTOM, max(via + 0.15, block), BOTTOM + 0.26)
            sketch.via(via, BOTTOM + 0.13)
            sketch.via(outer_middle, BOTTOM + 0.13)
            sketch.box("Metal2", min(via, outer_middle) - 0.15, BOTTOM, max(via, outer_middle) + 0.15, BOTTOM + 0.26)

    for box in (inner, outer) if inner_first else (outer, inner):
        tap_ring(sketch, "ptap", box)
    return sketch.write(path)


def write_mirror(path, **options):
    return mirror(Sketch(), **options).write(path)


def write_lone(path):
    return lone(Sketch()).write(path)


def write_device(path, **options):
    return device(Sketch(), **options).write(path)


def write_shared_row(path, device_first, **options):
    return shared_row(Sketch(), device_first, **options).write(path)


def write_pair_and_device(path, device_first, **device_options):
    """A good pair and a device, each in its own ring, 10 um apart in the given order."""
    sketch = Sketch()
    pair_x, device_x = (10.0, 0.0) if device_first else (0.0, 10.0)
    pair(sketch, x=pair_x)
    device(sketch, x=device_x, **device_options)
    return sketch.write(path)


def write_dummies_only(path):
    """Two tied dummies in a ptap ring and no device between them."""
    sketch = Sketch()
    ends_and_ring(sketch, 2 * END + GATE_L, "tied", "tied", DUMMY_GAP, "ptap", {})
    return sketch.write(path)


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
