"""Matched pair: devices A and B in one row on a common source, in their own guard ring."""

from .. import tech
from ..geometry import Cell, Rect
from ..pattern import PatternError, parse
from .guard_ring import guard_ring, ring_width
from .mos import TRACK, TRACK_GAP, mos_row
from .wells import DNW_TAP_GAP, RING_CLEARANCE, deep_nwell

FETS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
EXIT = 600             # lead end past the outermost shape
RISER = 130            # half width of a met1 riser
LANDING = 160          # track end past its last via

# layers that carry a net, and the planes each one sits on
PLANES = {
    "poly": ("poly",), "locali": ("li",), "metal1": ("m1",), "metal2": ("m2",), "metal3": ("m3",),
    "polycont": ("poly", "li"), "ndiffc": ("li",), "pdiffc": ("li",), "psubdiffcont": ("li",),
    "nsubdiffcont": ("li",), "viali": ("li", "m1"), "via1": ("m1", "m2"), "via2": ("m2", "m3"),
    "metal4": ("m4",), "via3": ("m3", "m4"), "xpc": ("poly", "li"), "mimcap": ("capm",), "mimcc": ("capm", "m4"),
}
ROUTED = ("li", "m1", "m2", "m3", "m4")


def matched_pair(name, device, width, length, fingers, pattern="ABBA", dummies=1, body="substrate"):
    """A and B share the source S; body "dnwell" puts nfets in an isolated p-well, tapped on WELL.

    A's nets leave on metal 2 at the left edge and B's at the right edge. The leads are
    stretched so that the two drains, and the two gates, have equal routed lengths.
    """
    spec = check_device(device, body, width)
    layout = parse(pattern, "AB", dummies)
    letters = "".join(layout.rows)
    if set(letters) != {"A", "B"}:
        raise PatternError(f"a matched pair needs both A and B in its pattern, not {pattern!r}")
    if layout.count("A") != layout.count("B"):
        raise PatternError(f"pattern {pattern!r} has {layout.count('A')} A and {layout.count('B')} B units; "
                           "a matched pair needs as many of each")

    row = draw_row(f"{name}_row", device, spec, width, length, fingers, pattern, dummies)
    cell = Cell(name)
    cell.instance(row, 0, 0)
    tracks = row_tracks(row)

    # nets of one pad get a track of their own above the row
    level = 0
    for key in ("DA", "DB", "GA", "GB"):
        if key not in tracks:
            tracks[key] = join_pads(cell, row, row.pins[key], level)
            level += 1

    pins = enclose(cell, name, spec, body)
    sides = {"DA": "left", "GA": "left", "DB": "right", "GB": "right"}
    ends = draw_leads(cell, tracks, sides)
    balance(cell, tracks, ends, sides, [("DA", "DB"), ("GA", "GB")])

    # ports
    for key in ("DA", "DB", "GA", "GB"):
        port(cell, key, tracks[key], ends[key], sides[key])
    x, y0, y1 = row.pins["S"][0]
    cell.pin("S", "metal1", x, (y0 + y1) // 2)
    for key, (x, y) in pins.items():
        cell.pin(key, "metal1", x, y)
    cell.info = {"kind": "matched_pair", "row": row, "body": body, "pattern": letters}
    return cell


def check_device(device, body, width):
    spec = tech.device(device)
    if device not in FETS:
        raise tech.TechError(f"{device} is not drawn as a matched device; use one of {', '.join(FETS)}")
    if body not in ("substrate", "dnwell"):
        raise tech.TechError(f"body option {body!r}; use substrate or dnwell")
    if body == "dnwell" and spec["polarity"] != "n":
        raise tech.TechError(f"the deep n-well option is for nfets, not {device}")
    if not isinstance(width, int) or isinstance(width, bool):
        raise tech.TechError(f"a matched row takes one finger width in nm for every device, not {width!r}")
    return spec


def draw_row(name, device, spec, width, length, fingers, pattern, dummies, track_order=None):
    """mos_row, with every gate (dummies too) marked as the low-threshold device where the device is one.

    Dummies are marked as well because the kit keeps a standard gate 0.36 um from an lvt one (lvtn.3a).
    """
    row = mos_row(name, device, width, length, fingers, pattern, dummies, track_order=track_order)
    joined = sorted(key for key, places in row.pins.items() if len(places) > 1)
    row.info["track_order"] = list(track_order) if track_order is not None else joined
    plain = "nfet" if spec["polarity"] == "n" else "pfet"
    if spec["magic"] != plain:
        diffusion = [rect for rect in row.rects if rect.layer in ("ndiff", "pdiff")]
        for poly in [rect for rect in row.rects if rect.layer == "poly"]:
            for diff in diffusion:
                x0, x1 = max(poly.x0, diff.x0), min(poly.x1, diff.x1)
                y0, y1 = max(poly.y0, diff.y0), min(poly.y1, diff.y1)
                if x0 < x1 and y0 < y1:
                    row.add(Rect(spec["magic"], x0, y0, x1, y1))
    return row


def row_tracks(row):
    """The row's metal 2 tracks by net, as [x0, x1, y0]; the row draws one for every net of two or more pads."""
    order = row.info["track_order"]
    rects = [rect for rect in row.rects if rect.layer == "metal2"]
    if len(rects) != len(order):
        raise PatternError(f"row {row.name} has {len(rects)} tracks for {len(order)} joined nets")
    tracks = {}
    for key, rect in zip(order, sorted(rects, key=lambda rect: rect.y0)):
        tracks[key] = [rect.x0, rect.x1, rect.y0]
    return tracks


def track_y(row, level):
    """Bottom of a parent track, level 0 being the first above the row."""
    return row.info["top"] + TRACK_GAP + level * (TRACK + TRACK_GAP)


def riser(cell, x, pad_y0, track_y0):
    """met1 from a pad up to a track, with its via."""
    cell.add(Rect("metal1", x - RISER, pad_y0, x + RISER, track_y0 + TRACK))
    cell.add(Rect("via1", x - RISER, track_y0 + TRACK // 2 - RISER, x + RISER, track_y0 + TRACK // 2 + RISER))


def join_pads(cell, row, places, level):
    """A new track above the row over the given pads; returns it as [x0, x1, y0]."""
    y0 = track_y(row, level)
    xs = [x for x, _, _ in places]
    for x, pad_y0, _ in places:
        riser(cell, x, pad_y0, y0)
    track = [min(xs) - LANDING, max(xs) + LANDING, y0]
    cell.add(Rect("metal2", track[0], y0, track[1], y0 + TRACK))
    return track


def enclose(cell, name, spec, body):
    """Ring round everything drawn so far, as mos_fingers draws it; returns the BODY and WELL tap points.

    The isolated p-well is tapped by the p+ ring (BODY) and the deep n-well by an n+ ring on
    its n-well ring (WELL), so that the two can be biased apart.
    """
    x0, y0, x1, y1 = cell.bbox()
    kind = "P" if spec["polarity"] == "n" else "N"
    ring = guard_ring(f"{name}_ring", x1 - x0, y1 - y0, clearance=RING_CLEARANCE, pattern=kind,
                      metal_side="bottom")
    cell.instance(ring, x0, y0)
    outer = tuple(value + offset for value, offset in zip(ring.info["outer"], (x0, y0, x0, y0)))

    # well of the pfets
    if kind == "N":
        margin = tech.DIFFTAP_10
        cell.add(Rect("nwell", outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin))

    x, y = ring.pins["TAP"][0]
    pins = {"BODY": (x + x0, y + y0)}

    # isolated p-well, with the deep n-well tapped on its ring
    if body == "dnwell":
        hole = (outer[0] - DNW_TAP_GAP, outer[1] - DNW_TAP_GAP, outer[2] + DNW_TAP_GAP, outer[3] + DNW_TAP_GAP)
        _, well = deep_nwell(cell, hole)
        band = (tech.NWELL_5A_IN + tech.NWELL_5A_OUT - ring_width(1)) // 2
        inset = band + ring_width(1)
        tap = guard_ring(f"{name}_well", well[2] - well[0] - 2 * inset, well[3] - well[1] - 2 * inset,
                         pattern="N", metal_side="bottom")
        cell.instance(tap, well[0] + inset, well[1] + inset)
        x, y = tap.pins["TAP"][0]
        pins["WELL"] = (x + well[0] + inset, y + well[1] + inset)
    return pins


def draw_leads(cell, tracks, sides):
    """Each track carried on metal 2 past the outermost shape on its side; returns the lead ends."""
    x0, _, x1, _ = cell.bbox()
    ends = {}
    for key, side in sides.items():
        start, stop, y0 = tracks[key]
        if side == "left":
            ends[key] = x0 - EXIT
            cell.add(Rect("metal2", ends[key], y0, start, y0 + TRACK))
        else:
            ends[key] = x1 + EXIT
            cell.add(Rect("metal2", stop, y0, ends[key], y0 + TRACK))
    return ends


def balance(cell, tracks, ends, sides, pairs):
    """Stretch the shorter lead of each pair of nets, so that both have the same routed length."""
    seeds = {key: ("m2", (ends[key] + tracks[key][0 if sides[key] == "left" else 1]) // 2,
                   tracks[key][2] + TRACK // 2) for key in sides}
    lengths = route_lengths(cell, seeds)
    for first, second in pairs:
        short = first if lengths[first] < lengths[second] else second
        extra = abs(lengths[first] - lengths[second])
        if not extra:
            continue
        y0 = tracks[short][2]
        if sides[short] == "left":
            cell.add(Rect("metal2", ends[short] - extra, y0, ends[short], y0 + TRACK))
            ends[short] -= extra
        else:
            cell.add(Rect("metal2", ends[short], y0, ends[short] + extra, y0 + TRACK))
            ends[short] += extra
    return ends


def port(cell, key, track, end, side):
    inward = 1 if side == "left" else -1
    cell.pin(key, "metal2", end + inward * 200, track[2] + TRACK // 2)


def route_lengths(cell, seeds):
    """Routed length of the net through each seed (plane, x, y), as the geometry report measures it.

    The report sums the longer side of every merged shape of a net on li1 and the metals, so we
    trace our own rectangles the same way: shapes that touch on one plane merge, contacts join planes.
    """
    shapes, links = [], []
    for rect in cell.flat_rects():
        first = len(shapes)
        shapes += [(plane, rect) for plane in PLANES.get(rect.layer, ())]
        links += [(first, index) for index in range(first + 1, len(shapes))]
    parent = list(range(len(shapes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # merged shapes, one plane at a time
    by_plane = {}
    for index, (plane, _) in enumerate(shapes):
        by_plane.setdefault(plane, []).append(index)
    for indices in by_plane.values():
        indices.sort(key=lambda index: shapes[index][1].x0)
        for position, first in enumerate(indices):
            a = shapes[first][1]
            for second in indices[position + 1:]:
                b = shapes[second][1]
                if b.x0 > a.x1:
                    break
                if b.y0 <= a.y1 and a.y0 <= b.y1:
                    parent[find(first)] = find(second)
    merged = [find(index) for index in range(len(shapes))]

    # contacts join the planes they sit on
    for first, second in links:
        parent[find(first)] = find(second)

    lengths = {}
    for key, (plane, x, y) in seeds.items():
        hits = [index for index, (on, rect) in enumerate(shapes)
                if on == plane and rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1]
        if not hits:
            raise PatternError(f"no {plane} shape at ({x}, {y}) for net {key}")
        net = find(hits[0])
        groups = {}
        for index, (on, rect) in enumerate(shapes):
            if on in ROUTED and find(index) == net:
                groups.setdefault(merged[index], []).append(rect)
        total = 0
        for rects in groups.values():
            width = max(rect.x1 for rect in rects) - min(rect.x0 for rect in rects)
            height = max(rect.y1 for rect in rects) - min(rect.y0 for rect in rects)
            total += max(width, height)
        lengths[key] = total
    return lengths
