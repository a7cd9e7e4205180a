"""Via stacks between the metal layers."""

from .geometry import Rect, box

METALS = ["metal1", "metal2", "metal3", "metal4"]
VIAS = {"metal1": ("via1", 260), "metal2": ("via2", 280), "metal3": ("via3", 320)}   # Magic's least via boxes
PAD = 600


def via_stack(cell, x, y, low, high, pad=PAD):
    """Square pads on every metal from low to high at (x, y), with a via between each pair."""
    first, last = METALS.index(low), METALS.index(high)
    if first >= last:
        raise ValueError(f"a via stack runs up from one metal to a higher one, not {low} to {high}")
    for metal in METALS[first:last + 1]:
        cell.add(box(metal, x, y, pad, pad))
    for metal in METALS[first:last]:
        via, size = VIAS[metal]
        cell.add(box(via, x, y, size, size))


def strap(cell, layer, x0, y0, x1, y1):
    """A rectangle between two corners given in any order."""
    return cell.add(Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
