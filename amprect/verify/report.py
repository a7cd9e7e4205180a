"""Geometry report: groups of units, their devices and centroids, dummies a row, and route lengths."""

import json
from dataclasses import dataclass

GAP = 2000                   # nm between units of one group
GRID = 5


@dataclass
class Device:
    kind: str
    gate: str                # gate net, top plate of a MiM, first end of a resistor or emitter of a pnp
    others: tuple            # source and drain nets, the bottom plate, the other end, or the base
    units: list

    @property
    def name(self):
        return f"{self.kind} {self.gate} / {' '.join(self.others)}"

    @property
    def centroid(self):
        area = sum(unit.area for unit in self.units)
        x = sum(unit.center[0] * unit.area for unit in self.units) / area
        y = sum(unit.center[1] * unit.area for unit in self.units) / area
        return (x, y)


@dataclass
class Group:
    kind: str
    units: list
    devices: list
    rows: list               # (y0, y1, dummies on the left, dummies on the right)


def _near(a, b):
    ax0, ay0, ax1, ay1 = a.box
    bx0, by0, bx1, by1 = b.box
    return bx0 - ax1 <= GAP and ax0 - bx1 <= GAP and by0 - ay1 <= GAP and ay0 - by1 <= GAP


def _linked(a, b):
    """Two segments of one resistor string, or two emitters on one base.

    Both can lie further apart than GAP: a string's rows sit behind their contact heads, and
    every emitter has a well of its own.
    """
    if a.kind == "res":
        return bool(a.string) and a.string == b.string
    return a.kind == "pnp" and a.terminals[1] == b.terminals[1]


def groups(units):
    """Units of one kind that lie within GAP of each other, or are linked, transitively."""
    found = []
    for kind in sorted({unit.kind for unit in units}):
        pending = [unit for unit in units if unit.kind == kind]
        while pending:
            cluster = [pending.pop(0)]
            grew = True
            while grew:
                grew = False
                for unit in list(pending):
                    if any(_near(unit, member) or _linked(unit, member) for member in cluster):
                        cluster.append(unit)
                        pending.remove(unit)
                        grew = True
            found.append(_group(kind, cluster))
    return found


def _group(kind, units):
    devices = {}
    for unit in units:
        if unit.dummy:
            continue
        if kind == "mim":
            key = (unit.terminals[0], (unit.terminals[1],))
        elif kind == "res":
            ends = unit.string or unit.terminals
            key = (ends[0], tuple(ends[1:]))
        else:
            key = (unit.terminals[0], tuple(sorted(unit.terminals[1:])))
        devices.setdefault(key, Device(kind, key[0], key[1], [])).units.append(unit)
    rows = []
    for band in sorted({(unit.box[1], unit.box[3]) for unit in units}):
        row = sorted((unit for unit in units if (unit.box[1], unit.box[3]) == band), key=lambda unit: unit.box[0])
        real = [index for index, unit in enumerate(row) if not unit.dummy]
        left = real[0] if real else len(row)
        right = len(row) - 1 - real[-1] if real else 0
        rows.append((band[0], band[1], left, right))
    return Group(kind, units, sorted(devices.values(), key=lambda device: device.centroid), rows)


def pair_nets(first, second):
    """Nets that play the same part in two devices: the gates, and the drains that they do not share."""
    if first.kind == "mim":
        return [(first.gate, second.gate)] if first.gate != second.gate else []
    if first.kind == "pnp":
        # the 1:8 cluster is a ratio, so its two emitter nets are no pair
        return []
    shared = set(first.others) & set(second.others)
    pairs = [(first.gate, second.gate)]
    mine = [net for net in first.others if net not in shared]
    theirs = [net for net in second.others if net not in shared]
    if len(mine) == len(theirs) == 1:
        pairs.append((mine[0], theirs[0]))
    return [tuple(sorted(pair)) for pair in pairs if pair[0] != pair[1]]


def report(layout):
    """The report of one traced layout as a dictionary."""
    out = {"cell": layout.name, "written_by": "make check-geometry (python -m amprect.verify), from the GDS",
           "groups": [], "routes": dict(sorted(layout.routes.items()))}
    for group in groups(layout.units):
        x0 = min(unit.box[0] for unit in group.units)
        y0 = min(unit.box[1] for unit in group.units)
        out["groups"].append({
            "kind": group.kind,
            "origin_nm": [x0, y0],
            "devices": [{"name": device.name, "units": len(device.units),
                         "centroid_nm": [round(value, 1) for value in device.centroid]} for device in group.devices],
            "rows": [{"y_nm": [row[0], row[1]], "dummies_left": row[2], "dummies_right": row[3]} for row in group.rows],
        })
    out["rings"] = {kind: len(holes) for kind, holes in layout.rings.items()}
    return out


def write(layout, folder):
    text = json.dumps(report(layout), indent=1)
    path = folder / f"{layout.name}.json"
    path.write_text(text + "\n")
    return path
