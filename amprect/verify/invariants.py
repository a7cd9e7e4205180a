"""The four layout invariants, held on the traced layout and its report groups."""

from .layout import RING_KIND
from .report import GRID, groups, pair_nets


def centroid(layout):
    """Every device of a group has the centroid of every other, within one grid in x and in y."""
    misses = []
    for group in groups(layout.units):
        devices = group.devices
        for first, second in zip(devices, devices[1:]):
            (x0, y0), (x1, y1) = first.centroid, second.centroid
            if abs(x0 - x1) > GRID or abs(y0 - y1) > GRID:
                misses.append(f"centroid: {first.name} at ({x0:.1f}, {y0:.1f}) nm and {second.name} at "
                              f"({x1:.1f}, {y1:.1f}) nm are {abs(x0 - x1):.1f} nm apart in x and "
                              f"{abs(y0 - y1):.1f} nm in y")
    return misses


def dummies(layout):
    """Every row has as many dummies on its left as on its right."""
    misses = []
    for group in groups(layout.units):
        for y0, y1, left, right in group.rows:
            if left != right:
                misses.append(f"dummies: {group.kind} row at y {y0} to {y1} nm has {left} on the left and "
                              f"{right} on the right")
    return misses


def rings(layout):
    """Every gate, resistor segment and emitter in the hole of a closed ring of its own kind, every tap in a ring."""
    misses = []
    has_mos = any(unit.kind in ("nfet", "pfet") for unit in layout.units)
    if has_mos and not any(layout.rings.values()):
        misses.append("ring: the cell has MOS gates and no closed ring")
    for unit in layout.gates_outside:
        part = {"res": "segment", "pnp": "emitter"}.get(unit.kind, "gate")
        misses.append(f"ring: {unit.kind} {part} at {unit.box} nm lies in no closed {RING_KIND[unit.kind]}+ ring")
    for kind, boxes in layout.open_taps.items():
        for box in boxes:
            misses.append(f"ring: {kind}+ tap at {box} nm belongs to no closed ring")
    return misses


def routes(layout):
    """The two nets that play one part in a pair of devices have routed lengths within one grid."""
    misses = []
    seen = set()
    for group in groups(layout.units):
        if len(group.devices) != 2:
            continue
        for pair in pair_nets(*group.devices):
            if pair in seen:
                continue
            seen.add(pair)
            missing = [net for net in pair if net not in layout.routes]
            if missing:
                misses.extend(f"route: {net} has no routed shape" for net in missing)
                continue
            lengths = [layout.routes[net] for net in pair]
            if abs(lengths[0] - lengths[1]) > GRID:
                misses.append(f"route: {pair[0]} is {lengths[0]} nm and {pair[1]} is {lengths[1]} nm")
    return misses


CHECKS = {"centroid": centroid, "dummies": dummies, "ring": rings, "route": routes}


def check(layout):
    """Misses of every invariant, each a line that names its invariant; a cell with no device is one."""
    if not layout.units:
        return ["cell: no MOS or MiM unit found"]
    return [miss for run in CHECKS.values() for miss in run(layout)]
