"""Blocks built from primitive cells in columns, each pin routed to a channel of net tracks."""

from dataclasses import dataclass, field

from .. import tech
from ..geometry import Cell, Rect, box
from ..pattern import PatternError
from ..primitives.pair import draw_row, enclose, route_lengths
from ..route import via_stack

WIRE = 400             # risers, band and channel tracks, and the pads of each via stack
PITCH = 1000           # band and channel tracks
PART_GAP = 2000        # part to its band, and band to band
CHANNEL_GAP = 2000     # column to the first channel track
STEP = 50              # search step along a pin's metal
ROW_GAP = 600          # rows of one lone device
SHIELD = "VSS"         # net of the shield tracks

METALS = ("metal1", "metal2", "metal3", "metal4")
SPACE = {"metal1": tech.MET1_2, "metal2": tech.MET2_2, "metal3": tech.MET3_2, "metal4": tech.MET4_2}

# layers of a part that put metal on each plane, contacts on both of theirs
PLANES = {
    "metal1": ("metal1", "viali", "via1"),
    "metal2": ("metal2", "via1", "via2"),
    "metal3": ("metal3", "via2", "via3", "mimcap", "mimcc"),
    "metal4": ("metal4", "via3", "mimcc"),
}


class AssemblyError(PatternError):
    pass


@dataclass
class Pin:
    part: str
    port: str
    net: str
    layer: str
    x: int                 # label centre, in the part's coordinates
    y: int
    own: list = field(default_factory=list)   # the pin's metal on its layer
    place: tuple = None    # x, y and "up" or "down" of the chosen stack and riser
    shapes: list = field(default_factory=list)   # pads of the stack and its riser to the part's edge

    def __str__(self):
        return f"{self.part}.{self.port} ({self.net})"


@dataclass
class Part:
    cell: Cell
    nets: dict             # port of the part: net of the block
    pins: list = field(default_factory=list)
    x: int = 0             # offset of the part in the block
    y: int = 0


def shielded(nets, shield):
    """Tracks in the order of nets, with a shield track (None) between every two nets other than shield and at both ends."""
    if not shield:
        return list(nets)
    tracks = []
    for net in nets:
        if net != shield and (not tracks or tracks[-1] != shield):
            tracks.append(None)
        tracks.append(net)
    if tracks and tracks[-1] != shield:
        tracks.append(None)
    return tracks


def check_nets(ports, parts):
    """Every port of every part tied to a net and every block port reached; returns the nets, ports first."""
    used = []
    for part in parts:
        own = part.cell.ports()
        missing = [port for port in own if port not in part.nets]
        if missing:
            raise AssemblyError(f"part {part.cell.name}: ports {', '.join(missing)} are tied to no net")
        unknown = sorted(set(part.nets) - set(own))
        if unknown:
            raise AssemblyError(f"part {part.cell.name} has no port {', '.join(unknown)}")
        used += [net for net in dict.fromkeys(part.nets.values()) if net not in used]
    if len(set(ports)) != len(ports):
        raise AssemblyError(f"block ports {' '.join(ports)} name one port twice")
    unreached = [port for port in ports if port not in used]
    if unreached:
        raise AssemblyError(f"block ports {', '.join(unreached)} reach no part")
    return list(ports) + [net for net in used if net not in ports]


def plane_rects(cell):
    """The part's shapes by metal plane, flattened."""
    planes = {metal: [] for metal in METALS}
    for rect in cell.flat_rects():
        for metal, layers in PLANES.items():
            if rect.layer in layers:
                planes[metal].append(rect.on(metal))
    return planes


def touches(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def near(a, b, margin):
    """Closer than margin, so that a spacing rule would be broken or the two joined."""
    return a.x0 - margin < b.x1 and b.x0 - margin < a.x1 and a.y0 - margin < b.y1 and b.y0 - margin < a.y1


def own_metal(rects, x, y):
    """Indices of the shapes joined to the one under (x, y), by touching on one plane."""
    seeds = [index for index, rect in enumerate(rects) if rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1]
    group, todo = set(seeds), list(seeds)
    while todo:
        first = rects[todo.pop()]
        for index, rect in enumerate(rects):
            if index not in group and touches(first, rect):
                group.add(index)
                todo.append(index)
    return group


def find_pins(part, planes):
    """A pin for every port label of the part, with the metal it lies on."""
    pins = []
    for label in part.cell.labels:
        if not label.port:
            continue
        x, y = label.rect.center
        pin = Pin(part.cell.name, label.text, part.nets[label.text], label.rect.layer, x, y)
        if pin.layer not in ("metal1", "metal2", "metal3"):
            raise AssemblyError(f"pin {pin} is on {pin.layer}; a part's pins must be on metal 1, 2 or 3")
        pin.own = sorted(own_metal(planes[pin.layer], x, y))
        if not pin.own:
            raise AssemblyError(f"pin {pin} lies on no {pin.layer}")
        pins.append(pin)
    return pins


def _snap(value):
    return value - value % tech.GRID


def candidates(pin, rects):
    """Points along the centre line of each shape of the pin's metal, the label's first, then the nearest."""
    points = {(pin.x, pin.y)}
    for rect in (rects[index] for index in pin.own):
        if rect.width >= rect.height:
            y = _snap((rect.y0 + rect.y1) // 2)
            points.update((_snap(x), y) for x in range(rect.x0, rect.x1 + 1, STEP))
        else:
            x = _snap((rect.x0 + rect.x1) // 2)
            points.update((x, _snap(y)) for y in range(rect.y0, rect.y1 + 1, STEP))
    return sorted(points, key=lambda point: (abs(point[0] - pin.x) + abs(point[1] - pin.y), point))


def stack_shapes(pin, x, y, way, bounds):
    """The pads of a stack at (x, y) below metal 3, and its riser on metal 3 to the part's edge."""
    pads = [box(metal, x, y, WIRE, WIRE) for metal in METALS[METALS.index(pin.layer):2]]
    half = WIRE // 2
    if way == "up":
        riser = Rect("metal3", x - half, y - half, x + half, max(bounds[3], y + half))
    else:
        riser = Rect("metal3", x - half, min(bounds[1], y - half), x + half, y + half)
    return pads, riser


def blocked(pin, pads, riser, planes):
    """The stack or its riser would come too near metal of the part that is not the pin's own.

    The pin's own metal counts as well where the pad does not reach it, because a pad that
    stops just short of it leaves a notch that the spacing rule catches too.
    """
    own = set(pin.own)
    for shape in pads + [riser]:
        for index, rect in enumerate(planes[shape.layer]):
            if shape.layer == pin.layer and index in own and touches(shape, rect):
                continue
            if near(shape, rect, SPACE[shape.layer]):
                return True
    return False


def apart(first, second):
    """"clear" where two sets of shapes keep their spacing, "joined" where they touch, else "near"."""
    result = "clear"
    for a in first:
        for b in second:
            if a.layer == b.layer and near(a, b, SPACE[a.layer]):
                if not touches(a, b):
                    return "near"
                result = "joined"
    return result


def place_risers(part):
    """A stack and riser for every pin of the part; the pins on the least metal go first.

    Each pin takes the first point along its own metal, up or down, where the stack and riser
    keep clear of the part's other metal and of the stacks of other nets, and either join or
    clear those of its own net. Points whose riser would pass over another net's pin are tried
    last. A pin with no such point fails: on one track with the pin whose stack took its last
    free point, or with no way out.
    """
    planes = plane_rects(part.cell)
    bounds = part.cell.bbox()
    pins = find_pins(part, planes)

    def reach(pin):
        rects = planes[pin.layer]
        return sum(max(rects[index].width, rects[index].height) for index in pin.own)

    def over(riser, pin):
        return any(other.net != pin.net and near(riser, box("metal3", other.x, other.y, WIRE, WIRE), tech.MET3_2)
                   for other in pins)

    def choose(pin, placed):
        clash = None
        for polite in (True, False):
            for x, y in candidates(pin, planes[pin.layer]):
                for way in ("up", "down"):
                    pads, riser = stack_shapes(pin, x, y, way, bounds)
                    if polite and over(riser, pin) or blocked(pin, pads, riser, planes):
                        continue
                    shapes = pads + [riser]
                    others = [other for other in placed if other.net != pin.net and apart(other.shapes, shapes) != "clear"]
                    if others:
                        clash = clash or others[0]
                        continue
                    if any(apart(other.shapes, shapes) == "near" for other in placed if other.net == pin.net):
                        continue
                    return (x, y, way), shapes
        if clash:
            raise AssemblyError(f"pins {clash} and {pin} of different nets are on one track")
        raise AssemblyError(f"pin {pin} has no way out: every place on its metal meets other metal")

    placed = []
    for pin in sorted(pins, key=lambda pin: (reach(pin), pin.port)):
        pin.place, pin.shapes = choose(pin, placed)
        placed.append(pin)
    part.pins = placed
    return placed


def assemble(name, ports, parts):
    """A block of parts, each given as (cell, {port of the part: net}), stacked from the bottom up.

    Every port label of a part is a pin. A via stack takes it up to metal 3, and a metal 3 riser
    carries it straight up or down to a band beside its part, where each net has a metal 4 track.
    The band track runs right to the net's own metal 3 track in the channel beside the column.
    A pin on metal 3 needs no stack. Risers and band tracks never pass over another part, so a
    part may carry metal 3 and 4 of its own (a block's channel tracks, or a pnp's emitter exit).
    ports are the block's ports in the order of its subcircuit, labelled on their channel tracks.
    """
    return assemble_columns(name, ports, [parts])


def assemble_columns(name, ports, columns):
    """Columns of parts side by side, left to right, each stacked and routed to its own channel as assemble does.

    A net that lies in more than one column has a metal 4 track in a bus band above every column,
    and its channel track in each of those columns runs up to it. One cell may be a part more
    than once, each time on its own nets.

    In a block with a VSS net, every channel, band and bus band has a VSS shield track between
    every two tracks of other nets and at its ends. Channel shields and the VSS channel track run
    the full height of their column, and band and bus shields the full width, joined by a via
    wherever they cross, because the signal tracks otherwise couple tens of fF into each other.
    """
    columns = [[Part(cell, dict(nets)) for cell, nets in column] for column in columns]
    parts = [part for column in columns for part in column]
    cells = {}
    for part in parts:
        if cells.setdefault(part.cell.name, part.cell) is not part.cell:
            raise AssemblyError(f"block {name} holds two parts of one name")
    nets = check_nets(ports, parts)
    shield = SHIELD if SHIELD in nets else None
    for part in parts:
        place_risers(part)

    cell = Cell(name)
    left = 0
    channels, reaches, guards, ties = [], [], [], []
    for column in columns:
        used = [net for net in nets if any(net in part.nets.values() for part in column)]
        if shield and shield not in used:
            used.append(shield)
        channel, reach, column_guards, column_ties = lay_column(cell, column, used, left, shield)
        channels.append(channel)
        reaches.append(reach)
        guards.append(column_guards)
        ties.append(column_ties)
        left = max([*channel.values(), *column_guards]) + WIRE // 2 + CHANNEL_GAP

    # bus band over every column, for the nets that lie in more than one
    half = WIRE // 2
    shared = [net for net in nets if sum(net in channel for channel in channels) > 1]
    bus, bus_ties = {}, []
    if shared:
        top = cell.bbox()[3] + PART_GAP + half
        for index, net in enumerate(shielded(shared, shield)):
            if net is None or net == shield:
                bus_ties.append(top + index * PITCH)
            if net is not None:
                bus[net] = top + index * PITCH
    everywhere = [x for channel, column_guards in zip(channels, guards) for x in [*channel.values(), *column_guards]]
    for y in bus_ties:
        cell.add(Rect("metal4", min(everywhere) - half, y - half, max(everywhere) + half, y + half))
    for net, y in bus.items():
        xs = [channel[net] for channel in channels if net in channel]
        if net != shield:
            cell.add(Rect("metal4", min(xs) - half, y - half, max(xs) + half, y + half))
        for channel, reach in zip(channels, reaches):
            if net in channel:
                if net != shield:
                    via_stack(cell, channel[net], y, "metal3", "metal4", pad=WIRE)
                reach[net].append(y)

    # shields and the VSS track over the whole column, with a via at every shield that crosses them
    floor = None
    for channel, reach, column_guards, column_ties in zip(channels, reaches, guards, ties):
        if not shield:
            break
        column_ties = column_ties + bus_ties
        heights = column_ties + [y for ys in reach.values() for y in ys]
        low, high = min(heights), max(heights)
        for x in column_guards + [channel[shield]]:
            cell.add(Rect("metal3", x - half, low - half, x + half, high + half))
            for y in column_ties:
                via_stack(cell, x, y, "metal3", "metal4", pad=WIRE)
        if floor is None:
            floor = (channel[shield], low - half)

    # channel tracks, each net labelled once
    places = {}
    bottoms = {}
    for channel, reach in zip(channels, reaches):
        for net, x in channel.items():
            low, high = min(reach[net]), max(reach[net])
            middle = (low + high) // 2
            cell.add(Rect("metal3", x - half, min(low, middle - PITCH // 2) - half,
                          x + half, max(high, middle + PITCH // 2) + half))
            places.setdefault(net, (x, middle))
            bottoms.setdefault(net, min(low, middle - PITCH // 2) - half)
    for net in nets:
        if net not in ports:
            cell.label(net, box("metal3", *places[net], WIRE, WIRE))
    for net in ports:
        cell.pin(net, "metal3", *places[net])

    pairs = block_pairs(parts)
    cell.info = {}
    stubs = balance(cell, pairs, places, bottoms, floor)
    cell.info = {**cell.info, "kind": "assembly", "parts": [(part.cell, part.nets) for part in parts], "ports": list(ports),
                 "nets": nets, "channel": channels[0] if len(channels) == 1 else channels, "bus": bus,
                 "pairs": pairs, "stubs": stubs, "shield": shield,
                 "guards": guards[0] if len(columns) == 1 else guards, "ties": ties[0] if len(columns) == 1 else ties,
                 "bus_ties": bus_ties}
    return cell


def part_pairs(cell):
    """Ports of a part whose nets play one part in a pair of devices, as the geometry report pairs them."""
    info = cell.info
    kind = info.get("kind")
    if kind == "matched_pair":
        return [("GA", "GB"), ("DA", "DB")]
    if kind == "current_mirror":
        if info["outputs"] == ["B"]:
            return [("DA", "DB")]
        if info["ratios"]["B"] == info["ratios"]["C"]:
            return [("DB", "DC")]
        return []
    if kind == "res_array":
        letters = info["letters"]
        layout = info["pattern"].replace("/", "")
        if letters == ["A", "B"] and layout.count("A") == layout.count("B"):
            return [("A1", "B1"), ("A2", "B2")]
        return []
    if kind == "assembly":
        return [pair for pair in info["pairs"] if set(pair) <= set(info["ports"])]
    return []


def block_pairs(parts):
    """Pairs of block nets that must have equal routed lengths, each sorted, in the order first met."""
    pairs = []
    for part in parts:
        for first, second in part_pairs(part.cell):
            pair = tuple(sorted((part.nets[first], part.nets[second])))
            if pair[0] != pair[1] and pair not in pairs:
                pairs.append(pair)
    return pairs


def balance(cell, pairs, places, bottoms, floor=None):
    """Lengthen nets under the block until every net of a chain of pairs is as long as the longest.

    Returns the length added to each net. The lengths are measured on the whole flattened block,
    as the geometry report measures them, so a net that runs into a part counts its metal there too.
    floor is the x and bottom of the VSS channel track, which drops to a shield row under the rows
    of every net when given.
    """
    chains = {}
    for first, second in pairs:
        chain = chains.get(first, {first}) | chains.get(second, {second})
        for net in chain:
            chains[net] = chain
    if not chains:
        return {}
    seeds = {net: ("m3", *places[net]) for net in chains}
    lengths = route_lengths(cell, seeds)
    added = {net: max(lengths[other] for other in chains[net]) - lengths[net] for net in sorted(chains)}
    added = {net: extra for net, extra in added.items() if extra}

    # stubs, each in rows of its own under the block
    x0, y0, x1, _ = cell.bbox()
    half = WIRE // 2
    ends = (x0 - PITCH, x1 + PITCH)
    y = y0 - PART_GAP - half
    rows = []
    for net, extra in added.items():
        below = stub(cell, places[net][0], bottoms[net], extra, y, ends)
        if floor and below != y:
            rows.append(below + PITCH)
        y = below

    # shield rows between the rows of two nets
    if rows:
        x, top = floor
        cell.add(Rect("metal3", x - half, rows[-1] - half, x + half, top))
        for row in rows:
            cell.add(Rect("metal4", ends[0] - half, row - half, ends[1] + half, row + half))
            via_stack(cell, x, row, "metal3", "metal4", pad=WIRE)
    cell.info["stub_shields"] = rows

    after = route_lengths(cell, seeds)
    for first, second in pairs:
        if abs(after[first] - after[second]) > tech.GRID:
            raise AssemblyError(f"nets {first} and {second} are {after[first]} and {after[second]} nm long after "
                                "balancing")
    return added


def stub(cell, x, top, extra, y, ends):
    """extra nm of dead-end metal on a net whose channel track at x ends at top; returns the next free row.

    Metal 3 drops from the track to the row at y, and metal 4 runs along the row and back on the
    rows below it, joined at the ends by metal 3 outside every channel. The report counts the
    longer side of every merged shape, so the rows and the joins count in full.
    """
    half = WIRE // 2
    drop = top - (y - half)
    if extra < drop + WIRE:
        cell.add(Rect("metal3", x - half, top - extra, x + half, top))
        return y

    # row lengths, the last cut to what is left
    runs, left, position, way = [], extra - drop, x, 1
    while True:
        span = ends[1] - position if way > 0 else position - ends[0]
        if left <= span + WIRE:
            runs.append(left - WIRE)
            break
        runs.append(span)
        left -= span + WIRE + PITCH + WIRE
        position, way = ends[way > 0], -way
    if runs[-1] < 0:
        runs[-2] += runs[-1]
        runs[-1] = 0

    cell.add(Rect("metal3", x - half, y - half, x + half, top))
    position, way = x, 1
    for index, run in enumerate(runs):
        via_stack(cell, position, y, "metal3", "metal4", pad=WIRE)
        end = position + way * run
        cell.add(Rect("metal4", min(position, end) - half, y - half, max(position, end) + half, y + half))
        if index + 1 < len(runs):
            via_stack(cell, end, y, "metal3", "metal4", pad=WIRE)
            cell.add(Rect("metal3", end - half, y - PITCH - half, end + half, y + half))
        position, way, y = end, -way, y - PITCH
    return y - PITCH


def lay_column(cell, parts, nets, left, shield=None):
    """Parts stacked from y = 0 with their left edges at left, their risers, bands and band tracks.

    Returns the x of each net's channel track, the y of every band track that reaches it, the x of
    every channel shield and the y of every band shield and band track of the shield net. Band
    shields are drawn here, and the channel shields are left to the caller.
    """
    half = WIRE // 2
    ties = []

    def lay_band(band, part, way, y):
        used = sorted({pin.net for pin in part.pins if pin.place[2] == way}, key=nets.index)
        tracks = shielded(used, shield)
        for index, net in enumerate(tracks):
            if net is None or net == shield:
                ties.append(y + half + index * PITCH)
            if net is not None:
                band[(net, way)] = y + half + index * PITCH
        return y + (len(tracks) - 1) * PITCH + WIRE + PART_GAP if tracks else y

    # column, with a band below and above each part
    bands = []
    y = 0
    for part in parts:
        x0, y0, _, y1 = part.cell.bbox()
        band = {}
        y = lay_band(band, part, "down", y)
        part.x, part.y = left - x0, y - y0
        cell.instance(part.cell, part.x, part.y)
        y = lay_band(band, part, "up", y + y1 - y0 + PART_GAP)
        bands.append(band)
    right = max(part.x + part.cell.bbox()[2] for part in parts)
    slots = {}
    guards = []
    for index, net in enumerate(shielded(nets, shield)):
        x = right + CHANNEL_GAP + half + index * PITCH
        if net is None:
            guards.append(x)
        else:
            slots[net] = x
    channel = {net: slots[net] for net in nets}

    # band shields across the column and its channel
    edge = max([*slots.values(), *guards]) + half
    for y in ties:
        cell.add(Rect("metal4", left - half, y - half, edge, y + half))

    # stacks and risers
    for part, band in zip(parts, bands):
        for pin in part.pins:
            x, y, way = pin.place
            x, y = x + part.x, y + part.y
            track = band[(pin.net, way)]
            if pin.layer != "metal3":
                via_stack(cell, x, y, pin.layer, "metal3", pad=WIRE)
            cell.add(Rect("metal3", x - half, min(y, track) - half, x + half, max(y, track) + half))
            via_stack(cell, x, track, "metal3", "metal4", pad=WIRE)

    # band tracks over to the channel
    reach = {net: [] for net in nets}
    for part, band in zip(parts, bands):
        for (net, way), track in band.items():
            reach[net].append(track)
            if net == shield:
                continue
            start = min(pin.place[0] + part.x for pin in part.pins if pin.net == net and pin.place[2] == way)
            cell.add(Rect("metal4", start - half, track - half, channel[net] + half, track + half))
            via_stack(cell, channel[net], track, "metal3", "metal4", pad=WIRE)
    return channel, reach, guards, ties


def mos_part(name, device, width, length, fingers, pattern, dummies=1):
    """MOS fingers in their own closed ring, as mos_fingers draws them, with lvt gates marked.

    mos_fingers paints plain gates, which Magic extracts as the standard device, so we draw the
    row the way the matched primitives do. Ports are labelled on metal 1 at their first pad.
    """
    spec = tech.device(device)
    if "polarity" not in spec:
        raise tech.TechError(f"{device} is not a MOS device")
    row = draw_row(f"{name}_row", device, spec, width, length, fingers, pattern, dummies)
    cell = Cell(name)
    cell.instance(row, 0, 0)
    taps = enclose(cell, name, spec, "substrate")
    cell.pins = {**row.pins, "BODY": [taps["BODY"]]}
    for key, places in sorted(cell.pins.items()):
        x, *span = places[0]
        cell.pin(key, "metal1", x, sum(span) // len(span))
    cell.info = {"kind": "mos_fingers", "row": row, "body": "substrate", "ring": "P" if spec["polarity"] == "n" else "N"}
    return cell


def lone_part(name, device, width, length):
    """One finger of a device at its own width, between equal dummies, in its own closed ring.

    A unit of one gate needs another unit beside its drain, so the device is drawn as AB with B
    on the source net. Rows whose every unit is on the source net stand three units to the left
    and two to the right of it, so that the report finds three dummies on each side. The parts
    keep the ports of an AB row, and DB and GB must be tied to the net of S.
    """
    spec = tech.device(device)
    if "polarity" not in spec:
        raise tech.TechError(f"{device} is not a MOS device")
    left = tie(draw_row(f"{name}_left", device, spec, width, length, 1, "ABB", 0))
    row = tie(draw_row(f"{name}_row", device, spec, width, length, 1, "AB", 0), ("DB", "GB"))
    right = tie(draw_row(f"{name}_right", device, spec, width, length, 1, "AB", 0))

    cell = Cell(name)
    offsets, x = [], 0
    for part in (left, row, right):
        x0, _, x1, _ = part.bbox()
        cell.instance(part, x - x0, 0)
        offsets.append(x - x0)
        x += x1 - x0 + ROW_GAP
    shift = offsets[1]

    # one source rail under the three rows
    rail_y0, rail_y1 = row.info["rail"]
    cell.add(Rect("metal1", offsets[0], rail_y0 + 55, offsets[2] + right.info["diffusion"][2], rail_y1 - 55))

    taps = enclose(cell, name, spec, "substrate")
    cell.pins = {key: [(x + shift, y0, y1) for x, y0, y1 in places] for key, places in row.pins.items()}
    cell.pins["BODY"] = [taps["BODY"]]
    for key, places in sorted(cell.pins.items()):
        x, *span = places[0]
        cell.pin(key, "metal1", x, sum(span) // len(span))
    cell.info = {"kind": "mos_fingers", "row": row, "body": "substrate",
                 "ring": "P" if spec["polarity"] == "n" else "N"}
    return cell


def tie(row, keys=None):
    """Metal 1 from the source rail up to every pad of the given nets of a row, all but S by default."""
    rail_y0, _ = row.info["rail"]
    half = tech.LICON_1 // 2 + tech.MET1_4
    for key in keys or [key for key in row.pins if key != "S"]:
        for x, _, pad_y1 in row.pins[key]:
            row.add(Rect("metal1", x - half, rail_y0 + 55, x + half, pad_y1))
    return row
