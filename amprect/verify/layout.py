"""Units, nets and rings of one GDS top cell, traced with KLayout."""

from dataclasses import dataclass, field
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
LABELS = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
ROUTES = (LI1, MET1, MET2, MET3, MET4)
PROBE = 20                   # nm past a gate edge where its source or drain is read


class VerifyError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    kind: str                # nfet, pfet or mim
    box: tuple               # x0, y0, x1, y1 in nm
    terminals: tuple         # gate, left, right; or top, bottom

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

    for pair in (NWELL, DIFF, TAP, POLY, LICON, LI1, MCON, MET1, VIA, MET2, VIA2, MET3, VIA3, MET4, CAPM, NSDM, PSDM):
        polygon_layer(pair)
    texts = {metal: l2n.make_text_layer(layout.layer(*label), f"{label[0]}_{label[1]}_text")
             for metal, label in LABELS.items()}

    # derived layers
    gate = layers[POLY] & layers[DIFF]
    source_drain = layers[DIFF] - layers[POLY]
    via3_plate = layers[VIA3] & layers[CAPM]
    via3_metal = layers[VIA3] - layers[CAPM]
    for name, region in (("gate", gate), ("sd", source_drain), ("via3_plate", via3_plate), ("via3_metal", via3_metal)):
        l2n.register(region, name)

    # connectivity, bottom to top; the MiM top plate reaches metal4 only through its own via3
    steps = [(source_drain, layers[LICON]), (layers[TAP], layers[LICON]), (layers[POLY], layers[LICON]),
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
        if box.width() <= box.height():
            sides = ((box.left - PROBE, y), (box.right + PROBE, y))
        else:
            sides = ((x, box.bottom - PROBE), (x, box.top + PROBE))
        terminals = (probe(layers[POLY], x, y),) + tuple(probe(source_drain, *side) for side in sides)
        if None in terminals:
            raise VerifyError(f"{top.name}: {kind} gate at {box} has a terminal on no net")
        units.append(Unit(kind, (box.left, box.bottom, box.right, box.top), terminals))

    # MiM units, one a capm polygon
    for polygon in layers[CAPM].merged().each():
        box = polygon.bbox()
        x, y = box.center().x, box.center().y
        terminals = (probe(layers[CAPM], x, y), probe(layers[MET3], x, y))
        if None in terminals:
            raise VerifyError(f"{top.name}: MiM unit at {box} has a plate on no net")
        units.append(Unit("mim", (box.left, box.bottom, box.right, box.top), terminals))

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
        if unit.kind == "mim":
            continue
        kind = "p" if unit.kind == "nfet" else "n"
        box = db.Box(*unit.box)
        if not any(not db.Region(hole).covering(db.Region(box)).is_empty() for hole in holes[kind]):
            result.gates_outside.append(unit)
