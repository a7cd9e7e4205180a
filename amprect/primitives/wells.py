"""Deep n-well with its n-well ring, for nfets in an isolated p-well."""

from .. import tech
from ..geometry import Rect

RING_CLEARANCE = 500   # guard ring to the row inside it
DNW_TAP_GAP = 300      # p-well ring to the n-well ring


def deep_nwell(cell, hole):
    """Draw the deep n-well around hole (x0, y0, x1, y1) and the n-well ring over its edge.

    The ring overlaps the deep n-well edge by the kit's inner and outer margins. Returns
    the deep n-well box and the ring's outer box.
    """
    x0, y0, x1, y1 = hole
    inside, outside = tech.NWELL_5A_IN, tech.NWELL_5A_OUT
    deep = (x0 - inside, y0 - inside, x1 + inside, y1 + inside)
    outer = (deep[0] - outside, deep[1] - outside, deep[2] + outside, deep[3] + outside)
    cell.add(Rect("dnwell", *deep))
    cell.add(Rect("nwell", outer[0], outer[1], x0, outer[3]))
    cell.add(Rect("nwell", x1, outer[1], outer[2], outer[3]))
    cell.add(Rect("nwell", x0, outer[1], x1, y0))
    cell.add(Rect("nwell", x0, y1, x1, outer[3]))
    return deep, outer
