"""Guard rings and end dummies of every transistor device in a GDS.

Fingers that share kind, gate net and terminal nets make one device. Cross-coupled pairs and mirrors
are judged as such, and each device in neither is judged alone as a "device" by the same rules, so a
cell without a pair or mirror fails only on its rings and dummies. A ring counts when its tap, the
Metal1 over the tap and the contacts between them all go round the structure.

Where a device shares a row with a pair or mirror, each of them is judged on the row ends, so a
missing end dummy there is reported once under each structure in the row.
"""

from dataclasses import dataclass, field
from itertools import combinations, count
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
}
CUTS = {"Cont": ("diffusion", "GatPoly", "Metal1"), "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}
TAP_OF = {"NMOS": "ptap", "PMOS": "ntap"}
GDS_HEADER = b"\x00\x06\x00\x02"

# A gap along the row wider than this starts a new row. The kit PCells leave 0.38 um between
# fingers and 0.98 um between a dummy gate and the row it ends.
ROW_GAP_UM = 2.0

# Every point of a ring's tap must lie this close to a contact between the tap and the ring's
# Metal1. Rings of the kit's ptap1 and ntap1 PCells need up to 0.33 um, at the corners where the
# side PCells stop short.
CONTACT_REACH_UM = 1.0

# The reach is grown as a polygon inscribed in a circle, 0.3 nm short of it at 1.0 um.
CIRCLE_POINTS = 128


class Unreadable(Exception):
    pass


@dataclass(eq=False)
class Finger:
    kind: str
    polygon: db.Polygon
    gate: int
    terminals: frozenset

    @property
    def box(self):
        return self.polygon.bbox()

    @property
    def dummy(self):
        return self.terminals == {self.gate}


@dataclass(eq=False)
class Structure:
    name: str
    kind: str
    devices: list
    dbu: float
    problems: list = field(default_factory=list)

    @property
    def fingers(self):
        return [finger for device in self.devices for finger in device]

    @property
    def centre(self):
        box = db.Box()
        for finger in self.fingers:
            box += finger.box
        centre = box.center()
        return centre.y * self.dbu, centre.x * self.dbu

    @property
    def label(self):
        y, x = self.centre
        return f"{self.name} at ({x:.2f}, {y:.2f})"

    def summary(self):
        devices, fingers = len(self.devices), len(self.fingers)
        text = (f"{self.label}: {devices} {self.kind} {'device' if devices == 1 else 'devices'}, "
                f"{fingers} {'finger' if fingers == 1 else 'fingers'}")
        if not self.problems:
            text += f", closed {TAP_OF[self.kind]} ring and dummies at both row ends"
        return text


@dataclass(eq=False)
class Ring:
    """One hole of a closed tap polygon and the net of that polygon."""
    tap: str
    polygon: db.Polygon
    hole: db.Region
    net: int

    def holds(self, region):
        return (region - self.hole).is_empty()

    def faults(self, enclosed, label, flat, circle, dbu):
        tap = db.Region(self.polygon)
        metal = (tap & flat["Metal1"]).merged()
        faults = []

        # Metal1 over the tap, closed round the structure
        closed = db.Region()
        for piece in metal.each():
            for hole in range(piece.holes()):
                if (enclosed - db.Region(db.Polygon(list(piece.each_point_hole(hole))))).is_empty():
                    closed.insert(piece)
        if closed.is_empty():
            faults.append(f"the Metal1 of the {self.tap} ring around {label} is not closed")

        # contacts between the tap and that Metal1, all the way round
        contacts = flat["Cont"] & (metal if closed.is_empty() else closed)
        uncovered = tap - contacts.minkowski_sum(circle)
        if not uncovered.is_empty():
            spot = min((piece.bbox() for piece in uncovered.each()), key=lambda box: (box.left, box.bottom)).center()
            faults.append(f"the {self.tap} ring around {label} has no contact within {CONTACT_REACH_UM} um "
                          f"of ({spot.x * dbu:.2f}, {spot.y * dbu:.2f})")
        return faults


@dataclass
class Report:
    path: str
    error: str = ""
    problems: list = field(default_factory=list)
    structures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.error and not self.problems and all(not s.problems for s in self.structures)

    def text(self):
        if self.error:
            return f"{self.path}: ERROR {self.error}"
        lines = [f"{self.path}: {'pass' if self.passed else 'FAIL'}"]
        lines += [f"  {problem}" for problem in self.problems]
        for structure in self.structures:
            lines.append(f"  {structure.summary()}")
            lines += [f"    {problem}" for problem in structure.problems]
        return "\n".join(lines)


def check_file(path):
    report = Report(str(path))
    try:
        layout, top = read(path)
    except Unreadable as error:
        report.error = str(error)
        return report
    try:
        inspect(layout, top, report)
    except RuntimeError as error:
        report.error = f"cannot check: {error}"
    return report


def read(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise Unreadable("cannot read: no such file") from None
    except OSError as error:
        raise Unreadable(f"cannot read: {error.strerror or error}") from None
    if header != GDS_HEADER:
        raise Unreadable("cannot read: not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"cannot read: {error}") from None

    tops = layout.top_cells()
    if not tops:
        raise Unreadable("cannot read: the file has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Unreadable(f"cannot read: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def inspect(layout, top, report):
    top.flatten(-1, True)
    dbu = layout.dbu
    index = {name: layout.layer(*number) for name, number in LAYERS.items()}
    flat = {name: db.Region(top.begin_shapes_rec(layer)).merged() for name, layer in index.items()}

    # nets
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    conductors = {name: l2n.make_layer(index[name], name)
                  for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    conductors["diffusion"] = l2n.make_layer(index["Activ"], "Activ") - conductors["GatPoly"]
    l2n.register(conductors["diffusion"], "diffusion")
    for region in conductors.values():
        l2n.connect(region)
    for cut, sides in CUTS.items():
        for side in sides:
            l2n.connect(conductors[cut], conductors[side])
    l2n.extract_netlist()

    floating = count(-1, -1)

    def net_at(layer, polygon):
        net = l2n.probe_net(conductors[layer], inner_point(polygon))
        return net.cluster_id if net is not None else next(floating)

    # fingers
    pieces = [(piece, piece.bbox()) for piece in (flat["Activ"] - flat["GatPoly"]).merged().each()]
    fingers = []
    misplaced = {}
    for polygon in (flat["Activ"] & flat["GatPoly"]).merged().each():
        box = polygon.bbox()
        terminals = frozenset(net_at("diffusion", piece) for piece, piece_box in pieces
                              if piece_box.touches(box) and piece.touches(polygon))
        well = (db.Region(polygon) & flat["NWell"]).area()
        kind = "PMOS" if well else "NMOS"
        fingers.append(Finger(kind, polygon, net_at("GatPoly", polygon), terminals))

        # an nmos PCell under an ntap ring's NWell would otherwise pass as a PMOS
        implant = (db.Region(polygon) & flat["pSD"]).area()
        if well and well < polygon.area():
            misplaced.setdefault(("", "partly in NWell", "neither NMOS nor PMOS"), []).append(box)
        elif kind == "PMOS" and implant < polygon.area():
            misplaced.setdefault((" inside NWell", "not under pSD", "not PMOS"), []).append(box)
        elif kind == "NMOS" and implant:
            misplaced.setdefault((" outside NWell", "under pSD", "not NMOS"), []).append(box)
    for (well_text, state_text, outcome), boxes in misplaced.items():
        first = min(boxes, key=lambda box: (box.left, box.bottom)).center()
        where = f"({first.x * dbu:.2f}, {first.y * dbu:.2f})"
        gates = "1 gate" if len(boxes) == 1 else f"{len(boxes)} gates"
        verb = "is" if len(boxes) == 1 else "are"
        report.problems.append(f"{gates}{well_text} {verb} {state_text}, so {outcome} (the first at {where})")
    if not fingers:
        report.problems.append("no transistors found, which fails because the check is meant for transistor cells")
        return

    structures = find_structures(fingers, dbu)
    if not structures:
        fingers_text = "1 transistor finger" if len(fingers) == 1 else f"{len(fingers)} transistor fingers"
        report.problems.append(f"no device found among {fingers_text} (every one is a dummy), "
                               "which fails because there is nothing to judge")
        return

    # closed rings, each hole with its ring polygon
    taps = {
        "ptap": (flat["Activ"] & flat["pSD"]) - flat["NWell"],
        "ntap": (flat["Activ"] & flat["NWell"]) - flat["pSD"],
    }
    reach = round(CONTACT_REACH_UM / dbu)
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), CIRCLE_POINTS)
    rings = {name: [] for name in taps}
    for name, region in taps.items():
        for polygon in region.merged().each():
            bare = (db.Region(polygon) - flat["GatPoly"]).merged()
            if not polygon.holes() or bare.is_empty():
                continue
            net = net_at("diffusion", next(iter(bare.each())))
            for hole in range(polygon.holes()):
                outline = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                rings[name].append(Ring(name, polygon, outline, net))

    rows = rows_of(fingers, round(ROW_GAP_UM / dbu))
    for structure in structures:
        check_structure(structure, rows, rings, flat, circle)
    report.structures = sorted(structures, key=lambda s: (s.centre, s.name))


def inner_point(polygon):
    """A point strictly inside polygon, for probing its net."""
    piece = max(polygon.decompose_trapezoids(), key=lambda trapezoid: trapezoid.area())
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


def find_structures(fingers, dbu):
    devices = {}
    for finger in fingers:
        if not finger.dummy:
            devices.setdefault((finger.kind, finger.gate, finger.terminals), []).append(finger)

    # pairs, each drain on the other's gate
    found = []
    taken = set()
    for first, second in combinations(devices, 2):
        kind, gate, terminals = first
        other_kind, other_gate, other_terminals = second
        if kind != other_kind or gate == other_gate:
            continue
        if gate in other_terminals and other_gate in terminals and gate not in terminals and other_gate not in other_terminals:
            found.append(Structure("pair", kind, [devices[first], devices[second]], dbu))
            taken.update((first, second))

    # mirrors, one gate net with a diode-connected device on it
    by_gate = {}
    for key in devices:
        by_gate.setdefault(key[:2], []).append(key)
    for (kind, gate), keys in by_gate.items():
        if len(keys) > 1 and any(gate in key[2] for key in keys):
            found.append(Structure("mirror", kind, [devices[key] for key in keys], dbu))
            taken.update(keys)

    # every other device on its own
    for key, members in devices.items():
        if key not in taken:
            found.append(Structure("device", key[0], [members], dbu))
    return found


def rows_of(fingers, gap):
    """Group fingers of one kind whose gates overlap in y and follow each other in x."""
    rows = []
    for kind in TAP_OF:
        bands = []
        reach = None
        for finger in sorted((f for f in fingers if f.kind == kind), key=lambda f: f.box.bottom):
            if bands and finger.box.bottom < reach:
                bands[-1].append(finger)
                reach = max(reach, finger.box.top)
            else:
                bands.append([finger])
                reach = finger.box.top
        for band in bands:
            reach = None
            for finger in sorted(band, key=lambda f: f.box.left):
                if reach is None or finger.box.left - reach > gap:
                    rows.append([])
                    reach = finger.box.right
                rows[-1].append(finger)
                reach = max(reach, finger.box.right)
    return rows


def check_structure(structure, rows, rings, flat, circle):
    label = structure.label
    tap = TAP_OF[structure.kind]
    own = {id(finger) for finger in structure.fingers}
    dbu = structure.dbu

    ends = []
    for row in rows:
        if any(id(finger) in own for finger in row):
            ends += [("left", row[0], row), ("right", row[-1], row)]

    # rings, every closed one that holds the structure and its row ends
    enclosed = db.Region()
    for finger in structure.fingers + [end for _, end, _ in ends]:
        enclosed.insert(finger.polygon)
    around = sorted((ring for ring in rings[tap] if ring.holds(enclosed)), key=lambda ring: ring.hole.area())
    if not around:
        structure.problems.append(f"no closed {tap} guard ring around {label}")

    # dummies at the row ends
    tied = set()
    for side, end, row in ends:
        row_y = row[0].box.center().y * dbu
        if id(end) in own:
            structure.problems.append(
                f"no dummy at the {side} end of {label} (the row at y = {row_y:.2f} ends in a finger of the {structure.name})")
        elif not end.dummy:
            nets = len(end.terminals | {end.gate})
            structure.problems.append(
                f"no dummy at the {side} end of {label} (the end device at x = {end.box.center().x * dbu:.2f} "
                f"has its gate, source and drain on {nets} nets)")
        elif any(end.gate == ring.net for ring in around):
            tied.add(end.gate)
        elif around:
            structure.problems.append(f"dummy at the {side} end of {label} is not tied to the {tap} ring")

    # An untied ring inside or outside the tied one is left alone. With no ring tied,
    # every ring around is judged, so the result never rests on which one is taken.
    for ring in [ring for ring in around if ring.net in tied] or around:
        structure.problems += ring.faults(enclosed, label, flat, circle, dbu)
