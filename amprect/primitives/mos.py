"""One row of MOS fingers with a shared source rail, dummies at both ends and a pad per unit terminal."""

from dataclasses import dataclass

from .. import tech
from ..geometry import Cell, Rect
from ..pattern import PatternError, parse

LETTERS = "ABCD"

# vertical plan, measured from the bottom of the diffusion
ENDCAP = tech.POLY_8
BAR_GAP = 340            # unit gate bar above the diffusion, clear of the short dummy gates
BAR_HEIGHT = 270         # poly around a 170 poly contact
PAD_GAP = 200            # bar top to the pad row
PAD_HEIGHT = 370         # met1 pad, above the minimum area
RAIL_HEIGHT = 400
TRACK = 320            # metal 2 track joining the pads of one net
TRACK_GAP = 300
STEP = 2 * (tech.POLY_7 - tech.LICON_1 // 2 - tech.LICON_11)   # extra room where the diffusion changes width


@dataclass(frozen=True)
class Unit:
    letter: str          # device letter, or "" for a dummy
    first_gate: int      # index of its first gate
    gates: int
    width: int           # finger width, nm


@dataclass(frozen=True)
class Columns:
    x: list              # centre of each contact column
    net: list            # "S" or the drain net of each column
    left: list           # column left of each gate
    right: list          # column right of each gate
    gate_x0: list        # left edge of each gate
    breaks: set          # gates with the diffusion cut on their left
    diff_x1: int         # right end of the diffusion


@dataclass(frozen=True)
class Levels:
    stripe_y0: int       # bottom of the contact stripes
    bar_y0: int
    bar_y1: int
    pad_y0: int
    pad_y1: int
    rail_y0: int
    rail_y1: int


def check_size(device, widths, length, fingers):
    spec = tech.device(device)
    if "polarity" not in spec:
        raise tech.TechError(f"{device} is not a MOS device")
    for width in widths:
        if width < spec["wmin"]:
            raise tech.TechError(f"{device} finger width {width} nm is under the kit minimum of {spec['wmin']} nm")
        if width % tech.GRID:
            raise tech.TechError(f"{device} W must lie on the {tech.GRID} nm grid")
    if length < spec["lmin"]:
        raise tech.TechError(f"{device} gate length {length} nm is under the kit minimum of {spec['lmin']} nm")
    if length % tech.GRID:
        raise tech.TechError(f"{device} L must lie on the {tech.GRID} nm grid")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1 or (fingers > 1 and fingers % 2):
        raise tech.TechError(f"fingers a unit must be 1 or an even count, so that every unit has a source end, "
                             f"not {fingers}")
    return spec


def finger_widths(row, width):
    """Finger width of each letter, from one width for all or a width per letter."""
    if isinstance(width, dict):
        missing = sorted(set(row) - set(width))
        if missing:
            raise tech.TechError(f"no finger width for {''.join(missing)}")
        return {letter: width[letter] for letter in sorted(set(row))}
    return {letter: width for letter in sorted(set(row))}


def units(row, fingers, dummies, widths):
    """Units from left to right, with dummies of one gate each at both ends, as wide as their neighbour."""
    out = [Unit("", index, 1, widths[row[0]]) for index in range(dummies)]
    gate = dummies
    for letter in row:
        out.append(Unit(letter, gate, fingers, widths[letter]))
        gate += fingers
    out += [Unit("", gate + index, 1, widths[row[-1]]) for index in range(dummies)]
    return out


def step_columns(row_units):
    """Columns where the diffusion changes width between two units."""
    return {unit.first_gate for before, unit in zip(row_units, row_units[1:]) if before.width != unit.width}


def groups(row_units):
    """Runs of adjacent units of the same letter, which share one gate bar."""
    runs = []
    for unit in row_units:
        if unit.letter and runs and runs[-1][0].letter == unit.letter:
            runs[-1].append(unit)
        elif unit.letter:
            runs.append([unit])
    return runs


def row_units(pattern, width, fingers, dummies):
    layout = parse(pattern, LETTERS, dummies)
    if len(layout.rows) != 1:
        raise PatternError(f"pattern {pattern!r} has {len(layout.rows)} rows; a MOS row takes one")
    row = layout.rows[0]
    return row, units(row, fingers, dummies, finger_widths(row, width))


def unit_sides(row_units):
    """Source or drain net on the left and right of every gate.

    A unit of an even gate count is S D S ... S. A unit of one gate has its source toward
    the row end or toward a single gate of its own letter, and its drain toward the other side.
    """
    sides = []
    for index, unit in enumerate(row_units):
        if not unit.letter:
            sides.append(("S", "S"))
            continue
        drain = "D" + unit.letter
        if unit.gates > 1:
            sides += [("S", drain) if k % 2 == 0 else (drain, "S") for k in range(unit.gates)]
            continue
        neighbours = [row_units[index - 1] if index > 0 else None,
                      row_units[index + 1] if index + 1 < len(row_units) else None]
        ends = [other is None or not other.letter for other in neighbours]
        same = [other is not None and other.letter == unit.letter and other.gates == 1 for other in neighbours]
        if all(ends):
            raise PatternError(f"unit {unit.letter} of one gate needs a neighbouring unit for its drain side")
        if any(ends):
            source_left = ends[0]
        elif same[0] != same[1]:
            source_left = same[0]
        else:
            raise PatternError(f"unit {unit.letter} of one gate at gate {unit.first_gate} has no side for its "
                               "source; use two fingers a unit")
        sides.append(("S", drain) if source_left else (drain, "S"))
    return sides


def diffusion_breaks(row_units, sides):
    """Boundaries between gates (index of the gate on the right) where the diffusion is cut."""
    breaks = {gate for gate in range(1, len(sides)) if sides[gate - 1][1] != sides[gate][0]}
    for gate in breaks:
        if _is_dummy_gate(row_units, gate - 1) or _is_dummy_gate(row_units, gate):
            raise PatternError(f"a dummy gate at boundary {gate} would face a drain")
    return breaks


def mos_row(name, device, width, length, fingers, pattern, dummies=1, widen=(), track_order=None):
    """Draw one row; returns the cell with its pins (x, y of each pad) and netlist info.

    width is one finger width for every letter or a width per letter. The source rail
    runs under the row, the gate bars and pads above it. Columns where the diffusion
    changes width are widened, and so are those in widen, which lets a partner row keep
    its columns in line. Units of one gate sit on islands cut where two drains meet.
    track_order lists the nets joined on metal 2 from the lowest track up (default: by name).
    A caller that needs the row upside down places it with mirror_y.
    """
    row, plan = row_units(pattern, width, fingers, dummies)
    spec = check_size(device, {unit.width for unit in plan}, length, fingers)

    diff = "ndiff" if spec["polarity"] == "n" else "pdiff"
    diffc = "ndiffc" if spec["polarity"] == "n" else "pdiffc"
    cell = Cell(name)

    columns = _columns(plan, length, widen)
    width = max(unit.width for unit in plan)
    levels = _levels(width)

    stripe_top = _draw_diffusion(cell, plan, columns, levels, length, diff, diffc)
    pins = _draw_gate_bars(cell, plan, columns, levels, length, pattern)
    _draw_straps(cell, columns, levels, stripe_top, pins)
    _draw_dummy_bars(cell, plan, columns, length)
    top = _draw_tracks(cell, pins, levels, track_order)

    cell.pins = {key: places for key, places in pins.items()}
    cell.pins["S"] = [(columns.diff_x1 // 2, levels.rail_y0, levels.rail_y1)]
    cell.info = {
        "device": device, "model": spec["model"], "polarity": spec["polarity"],
        "w": width, "l": length, "fingers": fingers, "pattern": row, "dummies": dummies,
        "units": plan, "columns": columns.x, "diffusion": (0, 0, columns.diff_x1, width),
        "rail": (levels.rail_y0, levels.rail_y1), "top": top, "bottom": levels.rail_y0,
        "column_nets": columns.net, "gate_columns": list(zip(columns.left, columns.right)), "breaks": columns.breaks,
        "kind": "mos_row",
    }
    return cell


def _columns(plan, length, widen):
    """Contact columns and gate edges. Gates share one column, or two where the diffusion is cut."""
    contact = tech.LICON_1
    pitch = length + contact + 2 * tech.LICON_11
    cut = contact + 2 * tech.LICON_5C + tech.DIFFTAP_3
    sides = unit_sides(plan)
    breaks = diffusion_breaks(plan, sides)
    wide = (step_columns(plan) | set(widen)) - breaks

    column_x, column_net = [tech.LICON_5C + contact // 2], ["S"]
    left_column, right_column, gate_x0 = [], [], []
    for gate in range(len(sides)):
        if gate in breaks:
            column_x.append(column_x[-1] + cut)
            column_net.append(sides[gate][0])
        left_column.append(len(column_x) - 1)
        gate_x0.append(column_x[-1] + contact // 2 + tech.LICON_11 + STEP // 2 * (gate in wide))
        column_x.append(column_x[-1] + pitch + STEP // 2 * ((gate in wide) + (gate + 1 in wide)))
        column_net.append(sides[gate][1])
        right_column.append(len(column_x) - 1)

    diff_x1 = column_x[-1] + contact // 2 + tech.LICON_5C
    return Columns(column_x, column_net, left_column, right_column, gate_x0, breaks, diff_x1)


def _levels(width):
    bar_y0 = width + BAR_GAP
    bar_y1 = bar_y0 + BAR_HEIGHT
    pad_y0 = bar_y1 + PAD_GAP
    rail_y1 = -(BAR_GAP + BAR_HEIGHT) - tech.LI_3
    return Levels(stripe_y0=tech.LICON_5C, bar_y0=bar_y0, bar_y1=bar_y1, pad_y0=pad_y0, pad_y1=pad_y0 + PAD_HEIGHT,
                  rail_y0=rail_y1 - RAIL_HEIGHT, rail_y1=rail_y1)


def _draw_diffusion(cell, plan, columns, levels, length, diff, diffc):
    """Diffusion, contact stripes and gates; returns the top of each stripe."""
    contact = tech.LICON_1
    column_x, left_column, right_column = columns.x, columns.left, columns.right
    gate_width = [unit.width for unit in plan for _ in range(unit.gates)]
    gate_count = len(gate_width)
    end = contact // 2 + tech.LICON_5C

    # diffusion, one piece a gate, as wide as its unit
    for gate in range(gate_count):
        x0 = column_x[left_column[gate]] - (end if gate == 0 or gate in columns.breaks else 0)
        x1 = column_x[right_column[gate]] + (end if gate == gate_count - 1 or gate + 1 in columns.breaks else 0)
        cell.add(Rect(diff, x0, 0, x1, gate_width[gate]))

    # diffusion contacts, one stripe per column
    stripe_top = []
    for column, x in enumerate(column_x):
        beside = [gate_width[gate] for gate in range(gate_count) if column in (left_column[gate], right_column[gate])]
        stripe_top.append(min(beside) - tech.LICON_5C)
        cell.add(Rect(diffc, x - contact // 2, levels.stripe_y0, x + contact // 2, stripe_top[-1]))

    # unit gates up to their bar, dummy gates short
    for unit in plan:
        for gate in range(unit.first_gate, unit.first_gate + unit.gates):
            x0 = columns.gate_x0[gate]
            top = levels.bar_y0 if unit.letter else unit.width + ENDCAP
            bottom = -ENDCAP if unit.letter else -(BAR_GAP + BAR_HEIGHT)
            cell.add(Rect("poly", x0, bottom, x0 + length, top))
    return stripe_top


def _draw_gate_bars(cell, plan, columns, levels, length, pattern):
    """One bar per run, its contact on a source column that no other bar needs; returns the gate pads."""
    contact = tech.LICON_1
    column_x, column_net = columns.x, columns.net
    left_column, right_column, gate_x0 = columns.left, columns.right, columns.gate_x0
    gate_count = len(gate_x0)
    center = (column_x[0] + column_x[-1]) / 2
    pins = {}
    for run in groups(plan):
        first = run[0].first_gate
        last = run[-1].first_gate + run[-1].gates - 1

        # contact column
        inner = [right_column[gate] for gate in range(first, last)
                 if right_column[gate] == left_column[gate + 1] and column_net[right_column[gate]] == "S"]
        left_free = (first == 0 or _is_dummy_gate(plan, first - 1)) and column_net[left_column[first]] == "S"
        right_free = ((last + 1 == gate_count or _is_dummy_gate(plan, last + 1))
                      and column_net[right_column[last]] == "S")
        if inner:
            column = min(inner, key=lambda c: (abs(column_x[c] - center), c))
        elif left_free and (column_x[left_column[first]] < center or not right_free):
            column = left_column[first]
        elif right_free:
            column = right_column[last]
        else:
            raise PatternError(
                f"pattern {pattern!r}: unit {run[0].letter} at gate {first} has no free source column for its gate "
                "contact; use more fingers or more dummies")

        # bar, contact and strap to the pad row
        x = column_x[column]
        bar_x0 = min(gate_x0[first], x - contact // 2 - tech.LICON_8A)
        bar_x1 = max(gate_x0[last] + length, x + contact // 2 + tech.LICON_8A)
        cell.add(Rect("poly", bar_x0, levels.bar_y0, bar_x1, levels.bar_y1))
        contact_y0 = levels.bar_y0 + tech.LICON_8
        cell.add(Rect("polycont", x - contact // 2, contact_y0, x + contact // 2, contact_y0 + contact))
        cell.add(Rect("locali", x - contact // 2, contact_y0 - tech.LI_5, x + contact // 2, levels.pad_y1))
        key = "G" + run[0].letter
        pins.setdefault(key, []).append((x, levels.pad_y0, levels.pad_y1))
    return pins


def _draw_straps(cell, columns, levels, stripe_top, pins):
    """Drain straps to their pads, source straps to the rail, and the rail; adds the drain pads to pins."""
    contact = tech.LICON_1
    stripe_y0, pad_y0, pad_y1 = levels.stripe_y0, levels.pad_y0, levels.pad_y1
    rail_y0, rail_y1 = levels.rail_y0, levels.rail_y1

    # drain straps up to the pad row
    for column, net in enumerate(columns.net):
        if net != "S":
            x = columns.x[column]
            cell.add(Rect("locali", x - contact // 2, stripe_y0 - tech.LI_5, x + contact // 2, pad_y1))
            pins.setdefault(net, []).append((x, pad_y0, pad_y1))

    # pads on metal 1
    for key, places in pins.items():
        for x, y0, y1 in places:
            cell.add(Rect("viali", x - contact // 2, y0 + 100, x + contact // 2, y1 - 100))
            cell.add(Rect("metal1", x - contact // 2 - tech.MET1_4, y0, x + contact // 2 + tech.MET1_4, y1))

    # source straps
    for column, net in enumerate(columns.net):
        if net == "S":
            x = columns.x[column]
            cell.add(Rect("locali", x - contact // 2, rail_y0, x + contact // 2, stripe_top[column] + tech.LI_5))

    # metal 1 over every contact stripe, on to its pad or the rail; the 0.17 um li1 strap alone
    # was 12.8 Ohm a square along the whole finger
    strap = contact // 2 + tech.MET1_4
    for column, net in enumerate(columns.net):
        x = columns.x[column]
        cell.add(Rect("viali", x - contact // 2, stripe_y0, x + contact // 2, stripe_top[column]))
        if net == "S":
            y0, y1 = rail_y0 + 55, stripe_top[column] + tech.MET1_5
        else:
            y0, y1 = stripe_y0 - tech.MET1_5, pad_y1
        cell.add(Rect("metal1", x - strap, y0, x + strap, y1))

    # rail
    cell.add(Rect("locali", 0, rail_y0, columns.diff_x1, rail_y1))
    cell.add(Rect("viali", contact, rail_y0 + 115, columns.diff_x1 - contact, rail_y1 - 115))
    cell.add(Rect("metal1", 0, rail_y0 + 55, columns.diff_x1, rail_y1 - 55))


def _draw_dummy_bars(cell, plan, columns, length):
    """Dummy gates tied to the rail through a bar under each end."""
    contact = tech.LICON_1
    for side in (_dummy_span(plan, left=True), _dummy_span(plan, left=False)):
        if side is None:
            continue
        gate_first, gate_last = side
        column = columns.left[0] if gate_first == 0 else columns.right[-1]
        x = columns.x[column]
        bar_x0 = min(columns.gate_x0[gate_first], x - contact // 2 - tech.LICON_8A)
        bar_x1 = max(columns.gate_x0[gate_last] + length, x + contact // 2 + tech.LICON_8A)
        y1 = -BAR_GAP
        cell.add(Rect("poly", bar_x0, y1 - BAR_HEIGHT, bar_x1, y1))
        contact_y0 = y1 - BAR_HEIGHT + tech.LICON_8
        cell.add(Rect("polycont", x - contact // 2, contact_y0, x + contact // 2, contact_y0 + contact))


def _draw_tracks(cell, pins, levels, track_order):
    """Nets with more than one pad joined on metal 2, one track each; returns the top of the row."""
    joined = sorted(key for key, places in pins.items() if len(places) > 1)
    if track_order is not None:
        if sorted(track_order) != joined:
            raise PatternError(f"track order {track_order} does not list the joined nets {joined}")
        joined = list(track_order)

    top = levels.pad_y1
    for level, key in enumerate(joined):
        y0 = levels.pad_y1 + TRACK_GAP + level * (TRACK + TRACK_GAP)
        xs = [x for x, _, _ in pins[key]]
        cell.add(Rect("metal2", min(xs) - 160, y0, max(xs) + 160, y0 + TRACK))
        for x in xs:
            cell.add(Rect("metal1", x - 130, levels.pad_y0, x + 130, y0 + TRACK))
            cell.add(Rect("via1", x - 130, y0 + TRACK // 2 - 130, x + 130, y0 + TRACK // 2 + 130))
        top = y0 + TRACK
    return top


def _is_dummy_gate(row_units, gate):
    for unit in row_units:
        if unit.first_gate <= gate < unit.first_gate + unit.gates:
            return not unit.letter
    return False


def _dummy_span(row_units, left):
    dummies = [unit for unit in row_units if not unit.letter]
    if not dummies:
        return None
    gate_count = sum(unit.gates for unit in row_units)
    count = len(dummies) // 2
    if left:
        return (0, count - 1)
    return (gate_count - count, gate_count - 1)
