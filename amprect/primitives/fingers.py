"""MOS fingers in their own closed ring: p+ round nfets, n+ round pfets in their n-well."""

from .. import tech
from ..geometry import Cell, Rect
from .guard_ring import guard_ring, ring_width
from .mos import mos_row
from .wells import DNW_TAP_GAP, RING_CLEARANCE, deep_nwell



def mos_fingers(name, device, width, length, fingers, pattern, dummies=1, body="substrate"):
    """A MOS row with its guard ring; body "dnwell" puts nfets in an isolated p-well.

    The isolated p-well is tapped by the p+ ring (BODY) and the deep n-well by an n+ ring
    on its n-well ring (WELL), so the two can be biased apart.
    """
    spec = tech.device(device)
    if body not in ("substrate", "dnwell"):
        raise tech.TechError(f"body option {body!r}; use substrate or dnwell")
    if body == "dnwell" and spec.get("polarity") != "n":
        raise tech.TechError(f"the deep n-well option is for nfets, not {device}")

    row = mos_row(f"{name}_row", device, width, length, fingers, pattern, dummies)
    x0, y0, x1, y1 = row.bbox()
    kind = "P" if spec["polarity"] == "n" else "N"
    ring = guard_ring(f"{name}_ring", x1 - x0, y1 - y0, clearance=RING_CLEARANCE, pattern=kind,
                      metal_side="bottom")
    cell = Cell(name)
    cell.instance(row, 0, 0)
    cell.instance(ring, x0, y0)
    outer = tuple(value + offset for value, offset in zip(ring.info["outer"], (x0, y0, x0, y0)))

    # well of the pfets
    if kind == "N":
        margin = tech.DIFFTAP_10
        cell.add(Rect("nwell", outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin))

    # isolated p-well, with the deep n-well tapped on its ring
    pins = {}
    if body == "dnwell":
        hole = (outer[0] - DNW_TAP_GAP, outer[1] - DNW_TAP_GAP, outer[2] + DNW_TAP_GAP, outer[3] + DNW_TAP_GAP)
        _, well = deep_nwell(cell, hole)
        band = (tech.NWELL_5A_IN + tech.NWELL_5A_OUT - ring_width(1)) // 2
        tap = guard_ring(f"{name}_well", well[2] - well[0] - 2 * (band + ring_width(1)),
                         well[3] - well[1] - 2 * (band + ring_width(1)), pattern="N", metal_side="bottom")
        cell.instance(tap, well[0] + band + ring_width(1), well[1] + band + ring_width(1))
        x, y = tap.pins["TAP"][0]
        pins["WELL"] = [(x + well[0] + band + ring_width(1), y + well[1] + band + ring_width(1))]

    x, y = ring.pins["TAP"][0]
    pins["BODY"] = [(x + x0, y + y0)]
    cell.pins = {**row.pins, **pins}

    # ports on metal 1
    for key, places in sorted(cell.pins.items()):
        x, *span = places[0]
        cell.pin(key, "metal1", x, sum(span) // len(span))
    cell.info = {"kind": "mos_fingers", "row": row, "body": body, "ring": kind}
    return cell
