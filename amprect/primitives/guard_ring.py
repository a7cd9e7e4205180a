"""Closed tap ring around a rectangular hole."""

from .. import tech
from ..geometry import Cell, Rect
from ..pattern import PatternError, parse

TAP = {"P": ("psubdiff", "psubdiffcont"), "N": ("nsubdiff", "nsubdiffcont")}


def ring_width(rows):
    return rows * tech.LICON_1 + (rows - 1) * tech.LICON_2 + 2 * tech.LICON_7


def guard_ring(name, hole_width, hole_height, width=None, clearance=0, rows=1, pattern="P", dummies=0,
               metal_side="bottom"):
    """A ring whose hole spans (0, 0) to (hole_width, hole_height) grown by the clearance.

    The tap carries contacts and local interconnect all round. Metal 1 goes on one side
    only, so that routes on metal 1 can cross the other three.
    """
    layout = parse(pattern, "PN", dummies)
    if layout.rows != ("P",) and layout.rows != ("N",):
        raise PatternError(f"a guard ring pattern is P or N, not {pattern!r}")
    if dummies:
        raise PatternError("a guard ring takes no dummies")
    if not isinstance(rows, int) or rows < 1:
        raise tech.TechError(f"a guard ring needs at least one contact row, not {rows}")
    least = ring_width(rows)
    width = least if width is None else width
    if width < least:
        raise tech.TechError(f"ring width {width} nm is under the {least} nm that {rows} contact rows need")
    if clearance < 0 or width % tech.GRID or clearance % tech.GRID:
        raise tech.TechError("ring width and clearance must be positive and on the grid")
    if hole_width <= 0 or hole_height <= 0:
        raise tech.TechError("a guard ring needs a hole")

    tap, contact = TAP[layout.rows[0]]
    cell = Cell(name)
    x0, y0 = -clearance, -clearance
    x1, y1 = hole_width + clearance, hole_height + clearance
    sides = {
        "bottom": (x0 - width, y0 - width, x1 + width, y0),
        "top": (x0 - width, y1, x1 + width, y1 + width),
        "left": (x0 - width, y0, x0, y1),
        "right": (x1, y0, x1 + width, y1),
    }

    # tap, contacts and local interconnect
    inset = (width - (rows * tech.LICON_1 + (rows - 1) * tech.LICON_2)) // 2
    for side, (a, b, c, d) in sides.items():
        cell.add(Rect(tap, a, b, c, d))
        if side in ("bottom", "top"):
            cell.add(Rect("locali", a + inset - tech.LI_5, b + inset, c - inset + tech.LI_5, d - inset))
        else:
            cell.add(Rect("locali", a + inset, b - width + inset, c - inset, d + width - inset))
        for index in range(rows):
            offset = inset + index * (tech.LICON_1 + tech.LICON_2)
            if side in ("bottom", "top"):
                cell.add(Rect(contact, a + inset, b + offset, c - inset, b + offset + tech.LICON_1))
            else:
                cell.add(Rect(contact, a + offset, b + inset, a + offset + tech.LICON_1, d - inset))

    # metal 1 on one side
    if metal_side:
        a, b, c, d = sides[metal_side]
        cell.add(Rect("viali", a + inset + tech.LICON_1, b + inset, c - inset - tech.LICON_1, d - inset))
        cell.add(Rect("metal1", a + inset, b + inset - tech.MET1_4, c - inset, d - inset + tech.MET1_4))
        cell.pins["TAP"] = [((a + c) // 2, (b + d) // 2)]

    cell.info = {"kind": "guard_ring", "tap": layout.rows[0], "width": width, "clearance": clearance, "rows": rows,
                 "hole": (x0, y0, x1, y1), "outer": (x0 - width, y0 - width, x1 + width, y1 + width)}
    return cell
