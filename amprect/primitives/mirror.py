"""Current mirror: reference A diode-connected on the common gate, outputs B and C, one row in its own ring."""

from fractions import Fraction

from ..geometry import Cell, Rect
from ..pattern import PatternError, parse
from .mos import TRACK
from .pair import (LANDING, balance, check_device, draw_leads, draw_row, enclose, join_pads, port, riser,
                   row_tracks)


def current_mirror(name, device, width, length, fingers, pattern="ABBA", dummies=1, body="substrate"):
    """A is diode-connected, so DA is also the common gate G; DC exists only when C is in the pattern.

    Each output's ratio to A is its unit count over A's. The gate leaves on metal 2 at the left
    edge and the outputs at the right edge. With B alone the geometry report pairs the reference
    net with DB, so we stretch the DB lead to the reference net's routed length. With B and C
    of equal count we stretch the shorter of the two output leads instead.
    """
    spec = check_device(device, body, width)
    layout = parse(pattern, "ABC", dummies)
    letters = "".join(layout.rows)
    if "A" not in letters:
        raise PatternError(f"a current mirror needs its reference A in the pattern, not {pattern!r}")
    if "B" not in letters:
        raise PatternError(f"a current mirror needs an output B in the pattern, not {pattern!r}")
    outputs = [letter for letter in "BC" if letter in letters]
    ratios = {}
    for letter in outputs:
        ratio = Fraction(layout.count(letter), layout.count("A"))
        ratios[letter] = f"{ratio.numerator}:{ratio.denominator}"

    # the widest gate-side track is the trunk, drawn highest so that every gate pad can rise to it
    draft = draw_row(f"{name}_row", device, spec, width, length, fingers, pattern, dummies)
    gate_keys = [key for key in ("DA", "GA", "GB", "GC") if key in draft.pins]
    joined = sorted(key for key, places in draft.pins.items() if len(places) > 1)
    spans = {key: max(x for x, _, _ in draft.pins[key]) - min(x for x, _, _ in draft.pins[key])
             for key in gate_keys if key in joined}
    trunk = max(sorted(spans), key=lambda key: spans[key]) if spans else None
    order = [key for key in joined if key != trunk] + ([trunk] if trunk else [])
    row = draw_row(f"{name}_row", device, spec, width, length, fingers, pattern, dummies, order)

    cell = Cell(name)
    cell.instance(row, 0, 0)
    tracks = row_tracks(row)

    # tracks above the row for a gate with no row track, and for outputs of one pad
    level = 0
    if trunk is None:
        trunk = "DA"
        tracks[trunk] = join_pads(cell, row, row.pins[trunk], level)
        level += 1
    for letter in outputs:
        if "D" + letter not in tracks:
            tracks["D" + letter] = join_pads(cell, row, row.pins["D" + letter], level)
            level += 1

    # one pad of every other gate-side net up to the trunk
    x0, x1, y0 = tracks[trunk]
    middle = (x0 + x1) // 2
    for key in gate_keys:
        if key == trunk:
            continue
        x, pad_y0, _ = min(row.pins[key], key=lambda place: (abs(place[0] - middle), place[0]))
        if x - LANDING < tracks[trunk][0] or x + LANDING > tracks[trunk][1]:
            tracks[trunk][0] = min(tracks[trunk][0], x - LANDING)
            tracks[trunk][1] = max(tracks[trunk][1], x + LANDING)
            cell.add(Rect("metal2", tracks[trunk][0], y0, tracks[trunk][1], y0 + TRACK))
        riser(cell, x, pad_y0, y0)

    pins = enclose(cell, name, spec, body)
    sides = {trunk: "left", **{"D" + letter: "right" for letter in outputs}}
    ends = draw_leads(cell, tracks, sides)
    if "C" not in outputs:
        balance(cell, tracks, ends, sides, [(trunk, "DB")])
    elif layout.count("B") == layout.count("C"):
        balance(cell, tracks, ends, sides, [("DB", "DC")])

    # ports
    port(cell, "DA", tracks[trunk], ends[trunk], "left")
    for letter in outputs:
        key = "D" + letter
        port(cell, key, tracks[key], ends[key], "right")
    x, y0, y1 = row.pins["S"][0]
    cell.pin("S", "metal1", x, (y0 + y1) // 2)
    for key, (x, y) in pins.items():
        cell.pin(key, "metal1", x, y)
    cell.info = {"kind": "current_mirror", "row": row, "body": body, "pattern": letters, "outputs": outputs,
                 "ratios": ratios, "trunk": trunk}
    return cell
