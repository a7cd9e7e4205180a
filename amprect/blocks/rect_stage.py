"""One stage of the differential-drive rectifier: the cross-coupled pair between two coupling capacitors."""

from .. import tech
from ..geometry import Cell, Rect
from ..route import PAD, via_stack
from ..primitives.cross_coupled import TRACK, cross_coupled
from ..primitives.mim_array import mim_array
from ..sizing.rectifier import size as rectifier_size

GAP = 2000             # bottom plate to the pair's outermost shape


def rect_stage(body="substrate", size=None, name="rect_stage"):
    """Coupling capacitor of RFP on the left and of RFN on the right, mirror images about the pair's centre."""
    size = size or rectifier_size().stage
    pair = cross_coupled("xc", size.n_width, size.p_width, size.length, size.fingers, "ABBA", size.dummies, body)
    reach = tech.CAPM_11 + PAD
    cap = mim_array("cc", size.cap_unit, size.cap_unit, size.cap_units, size.cap_pattern, reach=reach)
    cell = Cell(name + ("_dnw" if body == "dnwell" else ""))

    # pair at the origin, capacitors either side
    center = pair.info["center"]
    half = pair.info["half"]
    y_n1, y_n2 = pair.info["tracks"]
    track = (y_n1 + y_n2 + TRACK) // 2
    plate = cap.info["plate"]
    top_x, top_y = cap.pins["TOP"][0]
    cap_y = track - top_y
    cap_x = center - half - GAP - top_x + reach
    cell.instance(pair, 0, 0)
    left = cell.instance(cap, cap_x, cap_y)
    right = cell.instance(cap, 2 * center - cap_x, cap_y, mirror_x=True)

    # via stacks from the top plates down to the tracks
    pad = PAD // 2
    for sign, instance, y_track, exit_x in ((1, left, y_n1, center - half), (-1, right, y_n2, center + half)):
        x_end, _ = instance.transform(top_x, top_y)
        x_stack = x_end - sign * pad
        y_mid = y_track + TRACK // 2
        cell.add(Rect("metal4", x_stack - pad, min(track, y_mid) - pad, x_stack + pad, max(track, y_mid) + pad))
        via_stack(cell, x_stack, y_mid, "metal2", "metal4")
        cell.add(Rect("metal2", min(x_stack, exit_x), y_track, max(x_stack, exit_x), y_track + TRACK))

    # ports on metal
    for text, instance in (("RFP", left), ("RFN", right)):
        spot = instance.place(Rect("metal3", plate.x0, plate.y0, plate.x0 + 1000, plate.y0 + 1000))
        cell.add(spot)
        cell.label(text, spot, port=True)
    for text, key in (("LO", "LO"), ("HI", "HI"), ("BODY", "BODY")):
        x, y = pair.pins[key][0]
        spot = Rect("metal1", x - 200, y - 100, x + 200, y + 100)
        cell.add(spot)
        cell.label(text, spot, port=True)

    cell.info = {"kind": "rect_stage", "size": size, "body": body, "pair": pair, "cap": cap,
                 "plates": {"RFP": left.place(plate), "RFN": right.place(plate)}}
    return cell
