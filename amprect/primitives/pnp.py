"""pnp_05v5 1:8 common-centroid cluster: nine emitters, each in its own pnp well and n+ base ring."""

from .. import tech
from ..geometry import Cell, Rect
from ..pattern import PatternError, parse
from .guard_ring import guard_ring

PATTERN = ("AAA", "ABA", "AAA")
BASE_CLEARANCE = tech.DIFFTAP_3    # emitter to its base ring
CONTACT_INSET = tech.LICON_5C      # emitter contacts inside the emitter
MCON_INSET = 40                    # mcon inside the emitter contacts
PAD_INSET = CONTACT_INSET + MCON_INSET - tech.MET1_5
STRAP = 600                        # metal 2 frame of EA, metal 3 exit of EB
BRIDGE = 340                       # local interconnect between base rings
# Magic's via boxes carry the metal border all round, so only the one-direction extra is left outside
VIA_MARGIN = tech.VIA_5A - tech.VIA_4A


def model(emitter):
    side = f"{emitter / 1000:.2f}".replace(".", "p")
    return f"{tech.device('pnp_05v5')['model']}_W{side}L{side}"


def inset(box, by, layer):
    x0, y0, x1, y1 = box
    return Rect(layer, x0 + by, y0 + by, x1 - by, y1 - by)


def pnp_cluster(name, emitter, pattern="AAA/ABA/AAA", dummies=0):
    """Eight A emitters (EA) round one B emitter (EB), with square emitters emitter nm on a side.

    The nine base rings are joined on local interconnect (B), and the cluster sits in a closed
    p+ collector ring (C). Dummies at both ends of every row have their emitter tied to the base.
    """
    spec = tech.device("pnp_05v5")
    layout = parse(pattern, "AB", dummies)
    if emitter not in spec["emitters"]:
        raise tech.TechError(f"pnp_05v5 is modelled with emitters of {' or '.join(map(str, spec['emitters']))} nm, "
                             f"not {emitter} nm")
    if layout.rows != PATTERN:
        raise PatternError(f"the pnp cluster is eight A round one B ({'/'.join(PATTERN)}), not {pattern!r}")

    base = guard_ring(f"{name}_base", emitter, emitter, clearance=BASE_CLEARANCE, pattern="N", metal_side="bottom")
    outer = base.info["outer"]
    ring_width = base.info["width"]
    # Magic extracts one pnp for each pnp well, so every emitter has a well of its own
    pitch = outer[2] - outer[0] + 2 * tech.DIFFTAP_10 + tech.NWELL_2A
    columns = len(PATTERN[0]) + 2 * dummies
    rows = len(PATTERN)
    middle = emitter // 2
    cell = Cell(name)

    def origin(row, column):
        return column * pitch, (rows - 1 - row) * pitch

    # emitters in their base rings
    letters = {}
    for row, text in enumerate(PATTERN):
        for column, letter in enumerate(dummies * " " + text + dummies * " "):
            letters[row, column] = letter.strip()
    for (row, column), letter in letters.items():
        x, y = origin(row, column)
        box = (x, y, x + emitter, y + emitter)
        cell.add(Rect("pdiff", *box))
        contacts = cell.add(inset(box, CONTACT_INSET, "pdiffc"))
        cell.add(Rect("locali", contacts.x0 - tech.LI_5, contacts.y0, contacts.x1 + tech.LI_5, contacts.y1))
        cell.add(inset(box, CONTACT_INSET + MCON_INSET, "viali"))
        cell.add(inset(box, PAD_INSET, "metal1"))
        cell.instance(base, x, y)
        cell.add(Rect("pnp", x + outer[0] - tech.DIFFTAP_10, y + outer[1] - tech.DIFFTAP_10,
                      x + outer[2] + tech.DIFFTAP_10, y + outer[3] + tech.DIFFTAP_10))
        if not letter:
            # dummy emitter tied to its base ring
            cell.add(Rect("locali", x + outer[0] + ring_width // 2, y + middle - BRIDGE // 2, x + middle,
                          y + middle + BRIDGE // 2))

    # base rings joined to their neighbours
    reach = ring_width // 2
    for (row, column) in letters:
        x, y = origin(row, column)
        if column + 1 < columns:
            cell.add(Rect("locali", x + outer[2] - reach, y + middle - BRIDGE // 2, x + pitch + outer[0] + reach,
                          y + middle + BRIDGE // 2))
        if row + 1 < rows:
            cell.add(Rect("locali", x + middle - BRIDGE // 2, y - pitch + outer[3] - reach, x + middle + BRIDGE // 2,
                          y + outer[1] + reach))

    # EA: a metal 2 frame over the eight, through the outer rows and columns
    first, last = dummies, dummies + len(PATTERN[0]) - 1
    low = origin(0, first)[0] + middle
    high = origin(0, last)[0] + middle
    bottom = origin(rows - 1, 0)[1] + middle
    top = origin(0, 0)[1] + middle
    half = STRAP // 2
    frame = [Rect("metal2", low - half, bottom - half, high + half, bottom + half),
             Rect("metal2", low - half, top - half, high + half, top + half),
             Rect("metal2", low - half, bottom - half, low + half, top + half),
             Rect("metal2", high - half, bottom - half, high + half, top + half)]
    cell.add(*frame)
    for (row, column), letter in letters.items():
        if letter != "A":
            continue
        x, y = origin(row, column)
        pad = inset((x, y, x + emitter, y + emitter), PAD_INSET + VIA_MARGIN, "via1")
        for strap in frame:
            strap = strap.grown(-VIA_MARGIN)
            x0, y0 = max(pad.x0, strap.x0), max(pad.y0, strap.y0)
            x1, y1 = min(pad.x1, strap.x1), min(pad.y1, strap.y1)
            if x0 < x1 and y0 < y1:
                cell.add(Rect("via1", x0, y0, x1, y1))

    # EB: up from the middle emitter to metal 3, out to the right
    x, y = origin(1, dummies + 1)
    cx, cy = x + middle, y + middle
    landing = Rect("metal2", cx - half, cy - half, cx + half, cy + half)
    cell.add(landing)
    pad = inset((x, y, x + emitter, y + emitter), PAD_INSET + VIA_MARGIN, "via1")
    cell.add(Rect("via1", max(pad.x0, landing.x0 + VIA_MARGIN), max(pad.y0, landing.y0 + VIA_MARGIN),
                  min(pad.x1, landing.x1 - VIA_MARGIN), min(pad.y1, landing.y1 - VIA_MARGIN)))
    cell.add(landing.grown(-(tech.VIA2_4A - tech.VIA2_4), layer="via2"))

    # collector ring
    x0, y0, x1, y1 = cell.bbox()
    collector = guard_ring(f"{name}_collector", x1 - x0, y1 - y0, clearance=tech.DIFFTAP_11, pattern="P",
                           metal_side="bottom")
    cell.instance(collector, x0, y0)
    exit_x = x0 + collector.info["outer"][2]
    cell.add(Rect("metal3", cx - half, cy - half, exit_x, cy + half))

    # ports
    cell.pin("EA", "metal2", low, (bottom + top) // 2)
    cell.pin("EB", "metal3", exit_x - half, cy)
    x, y = base.pins["TAP"][0]
    bx, by = origin(rows - 1, dummies + 1)
    cell.pin("B", "metal1", bx + x, by + y)
    x, y = collector.pins["TAP"][0]
    cell.pin("C", "metal1", x0 + x, y0 + y)

    cell.info = {"kind": "pnp_cluster", "model": model(emitter), "emitter": emitter, "pattern": str(layout),
                 "dummy_count": 2 * dummies * rows}
    return cell
