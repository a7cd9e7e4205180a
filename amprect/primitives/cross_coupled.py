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


def cross_coupled(name, n_width, p_width, length, fingers, pattern="ABBA", dummies=1, body="substrate"):
    """Inverter A drives N1 from gate N2 and inverter B drives N2 from gate N1.

    fingers are per device, half of them in each of its two places in the row. The pfet
    row takes the pattern with A and B swapped, so that N1 and N2 meet the same wiring.
    N1 leaves on metal 2 at the left edge and N2 at the right edge, on tracks of equal
    length. body is "substrate" or "dnwell" (nfets in an isolated p-well).
    """
    layout = parse(pattern, "AB", dummies)
    if layout.rows not in (("ABBA",), ("BAAB",)):
        raise PatternError(f"the cross-coupled pair is drawn as ABBA or BAAB, not {pattern!r}")
    if body not in ("substrate", "dnwell"):
        raise tech.TechError(f"body option {body!r}; use substrate or dnwell")
    if dummies < 1:
        raise PatternError("the cross-coupled pair needs at least one dummy at each end for its gate contacts")
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise tech.TechError(f"the cross-coupled pair splits its fingers over two places; {fingers} is not even")
    share = fingers // 2
    outer_letter, inner_letter = pattern[0], pattern[1]
    n_pattern = pattern
    p_pattern = pattern.translate(str.maketrans("AB", "BA"))

    suffix = "_dnw" if body == "dnwell" else ""
    # both rows keep their columns in line, so each widens where either changes width
    wide = set()
    for row_pattern, width in ((n_pattern, n_width), (p_pattern, p_width)):
        wide |= step_columns(row_units(row_pattern, width, share, dummies)[1])
    # tracks from the middle drains out to the outer gates, the same order in both rows
    nrow = mos_row(f"{name}_n{suffix}", "nfet_01v8", n_width, length, share, n_pattern, dummies, wide,
                   track_order=["D" + inner_letter, "D" + outer_letter, "G" + outer_letter])
    prow = mos_row(f"{name}_p", "pfet_01v8", p_width, length, share, p_pattern, dummies, wide,
                   track_order=["D" + outer_letter, "D" + inner_letter, "G" + inner_letter])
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

    # channel tracks on metal 2, mirror images about the centre
    n_pins, p_pins = nrow.pins, prow.pins
    first = layout.rows[0][0]
    columns = nrow.info["columns"]
    center = (columns[0] + columns[-1]) // 2
    half = max(center - (well_x0), well_x1 - center) + EXIT
    # the net of the nfet row's centre pad takes the lower track, so the two centre risers end apart
    low = channel_y0 + CHANNEL // 2 - TRACK_GAP // 2 - TRACK
    high = channel_y0 + CHANNEL // 2 + TRACK_GAP // 2
    y_n1, y_n2 = (low, high) if outer_letter == "A" else (high, low)

    # one riser a net and row, from its outermost pad on the side where the net leaves
    nets = {"N1": ("DA", "GB"), "N2": ("DB", "GA")}
    risers = {"N1": [], "N2": []}
    pad_y0 = n_pins["DA"][0][1]
    p_pad_y = p_origin - p_pins["DA"][0][1]
    for net, keys in nets.items():
        track = y_n1 if net == "N1" else y_n2
        pick = min if net == "N1" else max
        for key in keys:
            x = pick(place[0] for place in n_pins[key])
            cell.add(Rect("metal1", x - 130, pad_y0, x + 130, track + TRACK))
            risers[net].append(x)
            x = pick(place[0] for place in p_pins[key])
            cell.add(Rect("metal1", x - 130, track, x + 130, p_pad_y))
            risers[net].append(x)
    cell.add(Rect("metal2", center - half, y_n1, max(risers["N1"]) + 160, y_n1 + TRACK))
    cell.add(Rect("metal2", min(risers["N2"]) - 160, y_n2, center + half, y_n2 + TRACK))
    for x, y in [(x, y_n1) for x in risers["N1"]] + [(x, y_n2) for x in risers["N2"]]:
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
