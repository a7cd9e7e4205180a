"""Units, nets and rings of one GDS top cell, traced with KLayout."""

from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

# kit GDS numbers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
POLYRES = (66, 13)
URPM = (79, 20)
PNPID = (82, 44)
LABELS = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
ROUTES = (LI1, MET1, MET2, MET3, MET4)
PROBE = 20                   # nm past a gate edge where its source or drain is read
RING_KIND = {"nfet": "p", "pfet": "n", "res": "p", "pnp": "n"}   # the tap of the ring each unit lies in


class VerifyError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    kind: str                # nfet, pfet, mim, res or pnp
    box: tuple               # x0, y0, x1, y1 in nm
    terminals: tuple         # gate, then source and drain left to right or bottom to top; top, bottom;
                             # the two ends of a segment; or emitter, base
    string: tuple = ()       # end nets of the series string that a resistor segment lies in

    @property
    def center(self):
        x0, y0, x1, y1 = self.box
        return ((x0 + x1) / 2, (y0 + y1) / 2)

    @property
    def area(self):
        x0, y0, x1, y1 = self.box
        return (x1 - x0) * (y1 - y0)

    @property
    def dummy(self):
        return len(set(self.terminals)) == 1


@dataclass
class Layout:
    name: str
    units: list
    routes: dict             # net name: routed length in nm
    rings: dict = field(default_factory=dict)   # "p" and "n": bounding box of each closed ring's hole
    open_taps: dict = field(default_factory=dict)  # "p" and "n": tap polygons in no closed ring
    gates_outside: list = field(default_factory=list)  # units whose gate lies in no ring of its kind


def _names(circuit):
    """A name for every net: its labels, with the cluster id where two nets carry the same labels."""
    nets = sorted(circuit.each_net(), key=lambda net: net.cluster_id)
    count = {}
    for net in nets:
        count[net.name] = count.get(net.name, 0) + 1
    return {net.cluster_id: (net.name if net.name and count[net.name] == 1 else f"{net.name or 'net'}#{net.cluster_id}")
            for net in nets}


def _surrounds(polygon, box):
    """The polygon is a ring with the box in its hole."""
    if polygon.holes() != 1:
        return False
    return box.inside(db.Polygon(list(polygon.each_point_hole(0))).bbox())


def strings(units, labelled):
    """Each resistor segment with the end nets of its series string.

    An unlabelled net that touches exactly two segments joins them into one string. The string's
    own ends, and any labelled net, are what names the device.
    """
    segments = [index for index, unit in enumerate(units) if unit.kind == "res" and not unit.dummy]
    touching = {}
    for index in segments:
        for net in units[index].terminals:
            touching.setdefault(net, []).append(index)
    links = {net for net, members in touching.items() if net not in labelled and len(members) == 2}
    parent = {index: index for index in segments}

    def root(index):
        while parent[index] != index:
            index = parent[index]
        return index

    for net in links:
        first, second = touching[net]
        parent[root(first)] = root(second)
    ends = {}
    for index in segments:
        ends.setdefault(root(index), set()).update(net for net in units[index].terminals if net not in links)
    return [replace(unit, string=tuple(sorted(ends[root(index)]))) if index in parent else unit
            for index, unit in enumerate(units)]


def read(path):
    """Trace one GDS file: its top cell, flattened."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise VerifyError(f"{path}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise VerifyError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    layout.flatten(top.cell_index(), -1, True)
    return trace(layout, top)


def trace(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    dbu = layout.dbu
    if abs(dbu - 0.001) > 1e-12:
        raise VerifyError(f"{top.name}: database unit {dbu} um is not 1 nm")
    layers = {}

    def polygon_layer(pair):
        layers[pair] = l2n.make_polygon_layer(layout.layer(*pair), f"{pair[0]}_{pair[1]}")
        return layers[pair]

    for pair in (NWELL, DIFF, TAP, POLY, LICON, LI1, MCON, MET1, VIA, MET2, VIA2, MET3, VIA3, MET4, CAPM, NSDM, PSDM,
                 POLYRES, URPM, PNPID):
        polygon_layer(pair)
    texts = {metal: l2n.make_text_layer(layout.layer(*label), f"{label[0]}_{label[1]}_text")
             for metal, label in LABELS.items()}

    # derived layers
    gate = layers[POLY] & layers[DIFF]
    source_drain = layers[DIFF] - layers[POLY]
    via3_plate = layers[VIA3] & layers[CAPM]
    via3_metal = layers[VIA3] - layers[CAPM]
    # a resistor body is cut out of the poly, so that its two contact heads stay apart
    res_body = layers[POLY] & layers[POLYRES] & layers[URPM]
    poly = layers[POLY] - res_body
    for name, region in (("gate", gate), ("sd", source_drain), ("via3_plate", via3_plate), ("via3_metal", via3_metal),
                         ("res_body", res_body), ("poly_wire", poly)):
        l2n.register(region, name)

    # connectivity, bottom to top; the MiM top plate reaches metal4 only through its own via3
    steps = [(source_drain, layers[LICON]), (layers[TAP], layers[LICON]), (poly, layers[LICON]),
             (layers[LICON], layers[LI1]), (layers[LI1], layers[MCON]), (layers[MCON], layers[MET1]),
             (layers[MET1], layers[VIA]), (layers[VIA], layers[MET2]), (layers[MET2], layers[VIA2]),
             (layers[VIA2], layers[MET3]), (layers[MET3], via3_metal), (via3_metal, layers[MET4]),
             (layers[CAPM], via3_plate), (via3_plate, layers[MET4])]
    for lower, upper in steps:
        l2n.connect(lower)
        l2n.connect(upper)
        l2n.connect(lower, upper)
    for metal, text in texts.items():
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    names = _names(circuit)

    def probe(region, x, y):
        net = l2n.probe_net(region, db.DPoint(x * dbu, y * dbu))
        return None if net is None else names[net.cluster_id]

    # MOS units, one a gate polygon
    well = layers[NWELL]
    units = []
    for polygon in gate.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise VerifyError(f"{top.name}: gate at {box} is not a rectangle")
        kind = "pfet" if not (db.Region(polygon) & well).is_empty() else "nfet"
        x, y = box.center().x, box.center().y

        # source and drain
        # The long side of a gate is its width only when W >= L, so we probe both axes. Exactly one must
        # find diffusion past both edges, and the other lands in the poly's end caps.
        found = []
        for sides in (((box.left - PROBE, y), (box.right + PROBE, y)), ((x, box.bottom - PROBE), (x, box.top + PROBE))):
            nets = tuple(probe(source_drain, *side) for side in sides)
            if None not in nets:
                found.append(nets)
        if len(found) > 1:
            raise VerifyError(f"{top.name}: {kind} gate at {box} has diffusion on all four sides")
        gate_net = probe(poly, x, y)
        if gate_net is None or not found:
            raise VerifyError(f"{top.name}: {kind} gate at {box} has a terminal on no net")
        units.append(Unit(kind, (box.left, box.bottom, box.right, box.top), (gate_net,) + found[0]))

    # MiM units, one a capm polygon
    for polygon in layers[CAPM].merged().each():
        box = polygon.bbox()
        x, y = box.center().x, box.center().y
        terminals = (probe(layers[CAPM], x, y), probe(layers[MET3], x, y))
        if None in terminals:
            raise VerifyError(f"{top.name}: MiM unit at {box} has a plate on no net")
        units.append(Unit("mim", (box.left, box.bottom, box.right, box.top), terminals))

    # resistor segments, one a body, read on the poly just past its two ends
    for polygon in res_body.merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise VerifyError(f"{top.name}: resistor body at {box} is not a rectangle")
        x, y = box.center().x, box.center().y
        # a short wide segment is wider than it is long, so the ends are found by trying both axes
        for ends in (((x, box.bottom - PROBE), (x, box.top + PROBE)), ((box.left - PROBE, y), (box.right + PROBE, y))):
            terminals = tuple(probe(poly, *end) for end in ends)
            if None not in terminals:
                break
        if None in terminals:
            raise VerifyError(f"{top.name}: resistor segment at {box} has an end on no net")
        units.append(Unit("res", (box.left, box.bottom, box.right, box.top), terminals))

    # pnp emitters, one a p+ diffusion in a pnp well, with the base read on an n+ tap of that well
    pnp_well = (well & layers[PNPID]).merged()
    base_taps = layers[TAP] & layers[NSDM] & pnp_well
    for polygon in (layers[DIFF] & layers[PSDM] & pnp_well).merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise VerifyError(f"{top.name}: emitter at {box} is not a rectangle")
        taps = list((base_taps & pnp_well.interacting(db.Region(polygon))).merged().each())
        if not taps:
            raise VerifyError(f"{top.name}: emitter at {box} has no n+ tap in its well")
        taps.sort(key=lambda tap: not _surrounds(tap, box))
        # the lowest, leftmost corner of a rectilinear tap has the tap above it and to its right
        corner = min(taps[0].each_point_hull(), key=lambda point: (point.y, point.x))
        terminals = (probe(source_drain, box.center().x, box.center().y),
                     probe(layers[TAP], corner.x + 1, corner.y + 1))
        if None in terminals:
            raise VerifyError(f"{top.name}: emitter at {box} has a terminal on no net")
        units.append(Unit("pnp", (box.left, box.bottom, box.right, box.top), terminals))
    labelled = {names[net.cluster_id] for net in circuit.each_net() if net.name}
    units = strings(units, labelled)

    # routed length of every net: the longer side of each merged route polygon
    routes = {}
    for net in circuit.each_net():
        length = 0
        for pair in ROUTES:
            shapes = l2n.shapes_of_net(net, layers[pair], True)
            for polygon in shapes.merged().each():
                box = polygon.bbox()
                length += max(box.width(), box.height())
        if length:
            routes[names[net.cluster_id]] = length

    result = Layout(top.name, units, routes)
    rings(result, layers, gate)
    return result


def rings(result, layers, gate):
    """Closed tap rings of each kind, the taps in none, and the gates that lie in no ring of their kind."""
    well = layers[NWELL]
    taps = {"p": (layers[TAP] & layers[PSDM]) - well, "n": (layers[TAP] & layers[NSDM]) & well}
    holes = {}
    for kind, region in taps.items():
        closed, open_taps = [], []
        for polygon in region.merged().each():
            if polygon.holes() == 1:
                hole = db.Polygon(list(polygon.each_point_hole(0)))
                closed.append(hole)
            else:
                box = polygon.bbox()
                open_taps.append((box.left, box.bottom, box.right, box.top))
        holes[kind] = closed
        result.rings[kind] = [(h.bbox().left, h.bbox().bottom, h.bbox().right, h.bbox().top) for h in closed]
        result.open_taps[kind] = open_taps
    for unit in result.units:
        if unit.kind not in RING_KIND:
            continue
        kind = RING_KIND[unit.kind]
        box = db.Box(*unit.box)
        if not any(not db.Region(hole).covering(db.Region(box)).is_empty() for hole in holes[kind]):
            result.gates_outside.append(unit)
