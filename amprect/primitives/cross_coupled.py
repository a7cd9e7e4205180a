"""Cross-coupled inverter pair: an nfet row and a pfet row facing each other, each in its own ring."""

from .. import tech
from ..geometry import Cell, Rect
from ..pattern import PatternError, parse
from .guard_ring import guard_ring
from .mos import TRACK, mos_row, row_units, step_columns
from .wells import DNW_TAP_GAP, RING_CLEARANCE, deep_nwell

TRACK_GAP = 400        # between the two tracks
CHANNEL = 2200         # between the nfet ring and the pfet ring
EXIT = 600             # track ends past the outermost shape


def cross_coupled(name, n_width, p_width, length, fingers, pattern="AB", dummies=1, body="substrate"):
    """Inverter A drives N1 from gate N2 and inverter B drives N2 from gate N1.

    N1 leaves on metal 2 at the left edge and N2 at the right edge, on tracks of equal
    length. body is "substrate" or "dnwell" (nfets in an isolated p-well).
    """
    layout = parse(pattern, "AB", dummies)
    if layout.rows not in (("AB",), ("BA",)):
        raise PatternError(f"the cross-coupled pair is drawn as AB or BA, not {pattern!r}")
    if body not in ("substrate", "dnwell"):
        raise tech.TechError(f"body option {body!r}; use substrate or dnwell")
    if dummies < 1:
        raise PatternError("the cross-coupled pair needs at least one dummy at each end for its gate contacts")

    suffix = "_dnw" if body == "dnwell" else ""
    # both rows keep their columns in line, so each widens where either changes width
    wide = set()
    for width in (n_width, p_width):
        wide |= step_columns(row_units(pattern, width, fingers, dummies)[1])
    nrow = mos_row(f"{name}_n{suffix}", "nfet_01v8", n_width, length, fingers, pattern, dummies, wide)
    prow = mos_row(f"{name}_p", "pfet_01v8", p_width, length, fingers, pattern, dummies, wide)
    cell = Cell(name + suffix)

    # rows and rings
    nx0, ny0, nx1, ny1 = nrow.bbox()
    px0, py0, px1, py1 = prow.bbox()
    left = min(nx0, px0)
    hole_width = max(nx1, px1) - left
    nring = guard_ring(f"{name}_nring{suffix}", hole_width, ny1 - ny0, clearance=RING_CLEARANCE, pattern="P",
                       metal_side="bottom")
    pring = guard_ring(f"{name}_pring", hole_width, py1 - py0, clearance=RING_CLEARANCE, pattern="N",
                       metal_side="top")
    ring = nring.info["width"] + RING_CLEARANCE

    cell.instance(nrow, 0, 0)
    cell.instance(nring, left, ny0)
    n_top = ny1 + ring

    # deep n-well under the nfet ring, with its n-well ring merged into the pfet well
    if body == "dnwell":
        hole = (left - ring - DNW_TAP_GAP, ny0 - ring - DNW_TAP_GAP, left + hole_width + ring + DNW_TAP_GAP,
                n_top + DNW_TAP_GAP)
        _, outer = deep_nwell(cell, hole)
        channel_y0 = hole[3]
    else:
        channel_y0 = n_top

    # pfet row upside down above the channel
    p_bottom = channel_y0 + CHANNEL + ring
    p_origin = p_bottom + py1
    cell.instance(prow, 0, p_origin, mirror_y=True)
    cell.instance(pring, left, p_origin - py1, mirror_y=False)
    p_top = p_origin - py0 + ring
    well = tech.DIFFTAP_10
    well_y0 = p_bottom - ring - well if body == "substrate" else channel_y0
    well_x0 = left - ring - well
    well_x1 = left + hole_width + ring + well
    if body == "dnwell":
        well_x0, well_x1 = min(well_x0, outer[0]), max(well_x1, outer[2])
    cell.add(Rect("nwell", well_x0, well_y0, well_x1, p_top + well))

    # pfet rail tied to its ring, so the well sits at HI
    rail_y0, rail_y1 = (p_origin - y for y in reversed(prow.info["rail"]))
    ring_metal = p_top - pring.info["width"] // 2
    hi_plate = cell.add(Rect("metal1", 0, (rail_y0 + rail_y1) // 2, prow.info["diffusion"][2], ring_metal))

    # N1 and N2 verticals from the nfet pads to the pfet pads
    n_pins, p_pins = nrow.pins, prow.pins
    first = layout.rows[0][0]
    n1 = [n_pins["DA"][0][0], n_pins["GB"][0][0]]
    n2 = [n_pins["DB"][0][0], n_pins["GA"][0][0]]
    pad_y0 = n_pins["DA"][0][1]
    p_pad_y = p_origin - p_pins["DA"][0][1]
    for x in n1 + n2:
        cell.add(Rect("metal1", x - 130, pad_y0, x + 130, p_pad_y))

    # tracks on metal 2, mirror images about the centre
    center = sum(n1 + n2) // 4
    half = max(center - (well_x0), well_x1 - center) + EXIT
    y_n1 = channel_y0 + CHANNEL // 2 - TRACK_GAP // 2 - TRACK
    y_n2 = channel_y0 + CHANNEL // 2 + TRACK_GAP // 2
    n1_far, n2_far = max(n1), min(n2)
    cell.add(Rect("metal2", center - half, y_n1, n1_far + 160, y_n1 + TRACK))
    cell.add(Rect("metal2", n2_far - 160, y_n2, center + half, y_n2 + TRACK))
    for x, y in [(x, y_n1) for x in n1] + [(x, y_n2) for x in n2]:
        cell.add(Rect("via1", x - 130, y + TRACK // 2 - 130, x + 130, y + TRACK // 2 + 130))
        cell.add(Rect("metal2", x - 130, y, x + 130, y + TRACK))

    cell.pins = {
        "N1": [(center - half, y_n1 + TRACK // 2)],
        "N2": [(center + half, y_n2 + TRACK // 2)],
        "LO": [(n_pins["S"][0][0], sum(nrow.info["rail"]) // 2)],
        "HI": [(p_pins["S"][0][0], p_origin - sum(prow.info["rail"]) // 2)],
        "BODY": [(nring.pins["TAP"][0][0] + left, ny0 + nring.pins["TAP"][0][1])],
        "HI_RING": [(pring.pins["TAP"][0][0] + left, p_origin - py1 + pring.pins["TAP"][0][1])],
    }

    # ports
    cell.pin("N1", "metal2", center - half + 200, y_n1 + TRACK // 2)
    cell.pin("N2", "metal2", center + half - 200, y_n2 + TRACK // 2)
    for key in ("LO", "HI", "BODY"):
        cell.pin(key, "metal1", *cell.pins[key][0])
    cell.info = {"kind": "cross_coupled", "n": nrow, "p": prow, "first": first, "body": body, "center": center, "half": half,
                 "tracks": (y_n1, y_n2), "bottom": ny0 - ring, "top": p_top + well, "hi_plate": hi_plate}
    return cell
