"""cap_mim_m3_1 unit array: one bottom plate on metal 3, top plates joined on metal 4."""

from .. import tech
from ..geometry import Cell, Rect
from ..pattern import PatternError, parse

STRAP = 1000           # metal 4 between top plates
CUT_INSET = 400        # mimcc inside the capm edge


def unit_capacitance(width, length):
    """Farads of one unit at the typical corner, from the kit's area and perimeter terms."""
    w, l = width / 1000, length / 1000
    return tech.CAPM_AREA_F_PER_UM2 * w * l + tech.CAPM_PERIMETER_F_PER_UM * 2 * (w + l)


def mim_array(name, width, length, fingers, pattern, dummies=0, reach=0, spacing=tech.CAPM_2A):
    """Units of width x length nm placed by the pattern; fingers is the unit count of each capacitor.

    A metal 4 strap leaves the top plate at the middle of the right edge and runs
    reach nm past the bottom plate, where the level above lands its via.
    """
    spec = tech.device("cap_mim_m3_1")
    layout = parse(pattern, "ABCD", dummies)
    if width < spec["wmin"] or length < spec["lmin"]:
        raise tech.TechError(f"MiM unit {width} x {length} nm is under the kit minimum of {spec['wmin']} nm")
    if width % tech.GRID or length % tech.GRID:
        raise tech.TechError("MiM unit sides must lie on the grid")
    if len(layout.letters) != 1:
        raise PatternError(f"pattern {pattern!r}: an array holds one capacitor; draw one array per capacitor")
    if dummies:
        raise PatternError("the MiM array draws no dummy units")
    letter = layout.letters[0]
    if layout.count(letter) != fingers:
        raise PatternError(f"pattern {pattern!r} places {layout.count(letter)} units of {letter}, not {fingers}")

    cell = Cell(name)
    pitch_x = width + spacing
    pitch_y = length + spacing
    columns = len(layout.rows[0])
    rows = len(layout.rows)
    array_x1 = columns * pitch_x - spacing
    array_y1 = rows * pitch_y - spacing

    # bottom plate
    plate = Rect("metal3", -tech.CAPM_3, -tech.CAPM_3, array_x1 + tech.CAPM_3, array_y1 + tech.CAPM_3)
    cell.add(plate)

    # units, top row first as written
    for row_index, row in enumerate(layout.rows):
        y0 = (rows - 1 - row_index) * pitch_y
        for column in range(columns):
            x0 = column * pitch_x
            cell.add(Rect("mimcap", x0, y0, x0 + width, y0 + length))
            cell.add(Rect("mimcc", x0 + CUT_INSET, y0 + CUT_INSET, x0 + width - CUT_INSET, y0 + length - CUT_INSET))

    # top plates joined by one metal 4 sheet, which leaves no notches between units
    middle_y = array_y1 // 2
    cell.add(Rect("metal4", 0, 0, array_x1, array_y1))
    cell.add(Rect("metal4", width // 2, middle_y - STRAP // 2, array_x1 + tech.CAPM_3 + reach, middle_y + STRAP // 2))

    cell.pins = {"TOP": [(array_x1 + tech.CAPM_3 + reach, middle_y)], "BOTTOM": [plate]}

    # ports
    cell.pin("TOP", "metal4", array_x1 + tech.CAPM_3 + reach - 200, middle_y)
    cell.pin("BOTTOM", "metal3", plate.x0 + 200, plate.y0 + 200)
    cell.info = {"kind": "mim_array", "w": width, "l": length, "units": fingers, "model": spec["model"], "pattern": str(layout),
                 "plate": plate, "capm_right": array_x1, "farads": fingers * unit_capacitance(width, length)}
    return cell
