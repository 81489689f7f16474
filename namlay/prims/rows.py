"""Finger plans for the transistor rows of the pair and mirror primitives."""

from namlay.errors import NamlayError
from namlay.units import length_um

DEVICES = {
    "sg13_lv_nmos": {"pcell": "nmos", "kind": "n", "min_l": 0.13, "min_w": 0.15},
    "sg13_lv_pmos": {"pcell": "pmos", "kind": "p", "min_l": 0.13, "min_w": 0.15},
}

# Metal2 tracks over a row take via slots of 0.19 um at a 0.41 um pitch, with 0.05 um of Metal1
# beyond the outer two, so three tracks need a finger of 1.11 um and two of 0.70 um
TRACK_PITCH = 0.41
VIA = 0.19
VIA_COVER = 0.05
MIN_FINGER_W = 1.11
MAX_FINGER_W = 10.0
DOGBONE_W = 0.3
TRACK_WORDS = {2: "two", 3: "three"}


def min_finger_width(tracks):
    return round((tracks - 1) * TRACK_PITCH + VIA + 2 * VIA_COVER, 3)


def device(name):
    if name not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise NamlayError(f"unknown device '{name}' for kit ihp-sg13g2 (known: {known})")
    return DEVICES[name]


def is_narrow(w, tracks=3):
    return w < min_finger_width(tracks) - 1e-9


def check_size(dev, w, l, tracks=3, narrow=False, hint=""):
    """narrow allows a finger below the tracks, down to the kit's least width."""
    spec = device(dev)
    least = min_finger_width(tracks)
    if narrow and w < spec["min_w"] - 1e-9:
        raise NamlayError(f"finger width {round(w, 3)} um is below the kit's {spec['min_w']} um for {dev}")
    # the kit's PCell draws no contacts in such a finger and reports nothing
    if narrow and w < DOGBONE_W - 1e-9 and abs(w * 100 - round(w * 100)) > 1e-6:
        raise NamlayError(f"finger width {round(w, 3)} um is under {DOGBONE_W} um and not on the 10 nm steps "
                          f"that the kit's {spec['pcell']} PCell needs to contact it")
    if not narrow and w < least - 1e-9:
        raise NamlayError(
            f"finger width {round(w, 3)} um is below {least:.2f} um, "
            f"which the {TRACK_WORDS[tracks]} Metal2 tracks over the row need{hint}")
    if w > MAX_FINGER_W + 1e-9:
        raise NamlayError(f"finger width {w} um is above the kit's {MAX_FINGER_W} um")
    if l < spec["min_l"] - 1e-9:
        raise NamlayError(f"length {l} um is below the kit's {spec['min_l']} um for {dev}")
    if l > 10.0 + 1e-9:
        raise NamlayError(f"length {l} um is above the kit's 10 um")


def groups_to_row(groups, source):
    """Turn a list of drain groups into columns and gate owners.

    Each group is two fingers around its own drain column, with source
    columns between groups, so neighbouring devices share only the source.
    """
    columns = [source]
    owners = []
    for name in groups:
        columns += [name, source]
        owners += [name, name]
    return columns, owners


def centroid_order(counts):
    """Place groups of two devices symmetrically about the row centre.

    counts maps a device to its number of groups. Where both counts are odd
    no mirror-symmetric order exists, and the centroids differ by one group
    pitch over the total, which is returned as the offset in groups.
    """
    names = list(counts)
    remaining = dict(counts)
    total = sum(counts.values())
    slots = [None] * total
    centre = (total - 1) / 2
    order = sorted(range(total), key=lambda i: (abs(i - centre), i))
    pending = list(order)
    if total % 2:
        middle = pending.pop(0)
        odd = [n for n in names if remaining[n] % 2] or names
        slots[middle] = odd[0]
        remaining[odd[0]] -= 1
    if total % 2 == 0 and any(remaining[n] % 2 for n in names):
        # both counts odd: split the innermost pair, the rest stays symmetric
        left, right = pending.pop(0), pending.pop(0)
        first, second = [n for n in names if remaining[n] % 2][:2]
        slots[left], slots[right] = first, second
        remaining[first] -= 1
        remaining[second] -= 1
    while pending:
        left, right = pending.pop(0), pending.pop(0)
        pair = sorted(names, key=lambda n: (-remaining[n] / counts[n], names.index(n)))
        chosen = next((n for n in pair if remaining[n] >= 2), None)
        if chosen:
            slots[left] = slots[right] = chosen
            remaining[chosen] -= 2
        else:
            first, second = [n for n in names if remaining[n] >= 1][:2]
            slots[left], slots[right] = first, second
            remaining[first] -= 1
            remaining[second] -= 1
    offsets = {}
    for name in names:
        where = [i for i, s in enumerate(slots) if s == name]
        offsets[name] = sum(where) / len(where) - centre
    return slots, max(abs(v) for v in offsets.values())


def finger_counts(value):
    """Parse the fingers of a pair: 'N' for both devices, or 'N1:N2' for D1 and D2."""
    text = str(value).strip()
    parts = text.split(":")
    if len(parts) not in (1, 2) or not all(part.strip().isdigit() for part in parts):
        raise NamlayError(f"fingers '{value}' is not N or N1:N2 (examples: 2, 3:1)")
    counts = tuple(int(part) for part in parts)
    if len(counts) == 1:
        counts = counts * 2
    if min(counts) < 1:
        raise NamlayError(f"fingers '{value}': every device needs at least one finger")
    return counts


def finger_count(value):
    """Parse the fingers of a single device: a whole number of at least 1."""
    text = str(value).strip()
    if not text.isdigit() or int(text) < 1:
        raise NamlayError(f"fingers '{value}' is not a whole number of at least 1")
    return int(text)


EXAMPLES = {"W": "2.0, 5.29:1.11", "L": "0.13, 0.13:0.295"}


def size_pair(value, option, letter):
    """Parse a width or length for both devices of a pair: 'X', or 'X1:X2' for M1 and M2."""
    if isinstance(value, (tuple, list)):
        parts = list(value)
    else:
        parts = str(value).split(":")
        if len(parts) not in (1, 2) or not all(part.strip() for part in parts):
            raise NamlayError(f"{option} '{value}' is not {letter} or {letter}1:{letter}2 "
                              f"(examples: {EXAMPLES[letter]})")
    if len(parts) not in (1, 2):
        raise NamlayError(f"{option} takes one or two values, got {len(parts)}")
    sizes = tuple(length_um(part, option) for part in parts)
    return sizes * 2 if len(sizes) == 1 else sizes


def interleave(counts):
    """Spread groups of several names as evenly as their counts allow."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for i in range(total):
        want = {name: (i + 1) * count / total - placed[name] for name, count in counts.items()}
        name = max(counts, key=lambda n: (want[n], -list(counts).index(n)))
        order.append(name)
        placed[name] += 1
    return order


def interdig_pair_columns(first, second):
    """Columns and gate owners of an interleaved pair of any finger counts.

    Fingers come in groups of two around their own drain column, so a device
    with an odd count takes one lone finger at a row end, where its drain
    column ends the row.
    """
    counts = {"D1": first, "D2": second}
    lone = [name for name in counts if counts[name] % 2]
    columns, owners = [], []
    if len(lone) == 2:
        columns, owners = [lone[0]], [lone[0]]
    columns.append("S")
    for name in interleave({name: count // 2 for name, count in counts.items() if count // 2}):
        columns += [name, "S"]
        owners += [name, name]
    if lone:
        columns.append(lone[-1])
        owners.append(lone[-1])
    return columns, owners


def single_columns(fingers, drain, source="S"):
    """Columns of one device on its own diffusion, alternating source and drain from the left."""
    return [source] + [drain if i % 2 == 0 else source for i in range(fingers)]


def pair_plan(fingers, style, open_gate=False):
    """Cross-coupled pair: M1 (drain D1, gate D2) and M2 (drain D2, gate D1).

    fingers is a count for both devices or a (D1, D2) tuple. With open_gate
    the gate of M1 is the port G1 instead of D2. The apart style draws each
    device on its own diffusion, which devices of unequal W or L need.
    """
    first, second = (fingers, fingers) if isinstance(fingers, int) else fingers
    if min(first, second) < 1:
        raise NamlayError("a device needs at least one finger")
    blocks = [first + second]
    if style == "cross":
        if first != second or first % 2:
            raise NamlayError(
                "the cross (common-centroid) style needs the same even number of fingers on both devices; "
                "the interdig style takes any counts")
        drains = ["D1" if i % 2 == 0 else "D2" for i in range(first + 1)]
        columns = []
        owners = []
        for i, name in enumerate(drains):
            columns.append(name)
            if i < len(drains) - 1:
                columns.append("S")
                owners += [name, drains[i + 1]]
    elif style == "interdig":
        columns, owners = interdig_pair_columns(first, second)
    elif style == "apart":
        columns = single_columns(first, "D1") + single_columns(second, "D2")
        owners = ["D1"] * first + ["D2"] * second
        blocks = [first, second]
    else:
        raise NamlayError(f"unknown pair style '{style}' (cross, interdig or apart)")
    gate_of = {"D1": "G1" if open_gate else "D2", "D2": "D1"}
    side_of = {"D1": "top", "D2": "bottom"}
    return {
        "columns": columns,
        "gates": [{"device": o, "net": gate_of[o], "side": side_of[o]} for o in owners],
        "tracks": ["D2", "S", "D1"],
        "straps": {"top": gate_of["D1"], "bottom": "D1"},
        "blocks": blocks,
        "bulk": "B",
        "source_is_bulk": False,
    }


def mos_plan(fingers):
    """One transistor: drain D, gate G, source S, with every gate contacted on top."""
    if fingers < 1:
        raise NamlayError("a device needs at least one finger")
    return {
        "columns": single_columns(fingers, "D"),
        "gates": [{"device": "D", "net": "G", "side": "top"} for _ in range(fingers)],
        "tracks": ["D", "S"],
        "straps": {"top": "G"},
        "blocks": [fingers],
        "bulk": "B",
        "source_is_bulk": False,
    }


def mirror_plan(ref_units, out_units, style):
    """PMOS or NMOS mirror: REF diode-connected, OUT mirrored, source on the bulk net."""
    if style == "centroid":
        groups, offset = centroid_order({"REF": ref_units, "OUT": out_units})
    elif style == "interdig":
        groups = interleave({"OUT": out_units, "REF": ref_units})
        offset = None
    else:
        raise NamlayError(f"unknown mirror style '{style}' (centroid or interdig)")
    columns, owners = groups_to_row(groups, "S")
    return {
        "columns": columns,
        "gates": [{"device": o, "net": "REF", "side": "top"} for o in owners],
        "tracks": ["REF", "OUT", "S"],
        "straps": {"top": "REF"},
        "blocks": [len(owners)],
        "bulk": "S",
        "source_is_bulk": True,
        "groups": groups,
        "centroid_offset": offset,
    }
