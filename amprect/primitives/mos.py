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
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise tech.TechError(f"fingers must be an even count of 2 or more so that both ends are source, not {fingers}")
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


def mos_row(name, device, width, length, fingers, pattern, dummies=1, widen=()):
    """Draw one row; returns the cell with its pins (x, y of each pad) and netlist info.

    width is one finger width for every letter or a width per letter. The source rail
    runs under the row, the gate bars and pads above it. Columns where the diffusion
    changes width are widened, and so are those in widen, which lets a partner row keep
    its columns in line. A caller that needs the row upside down places it with mirror_y.
    """
    row, plan = row_units(pattern, width, fingers, dummies)
    spec = check_size(device, {unit.width for unit in plan}, length, fingers)

    diff = "ndiff" if spec["polarity"] == "n" else "pdiff"
    diffc = "ndiffc" if spec["polarity"] == "n" else "pdiffc"
    cell = Cell(name)

    # columns and gates
    contact = tech.LICON_1
    pitch = length + contact + 2 * tech.LICON_11
    gate_count = sum(unit.gates for unit in plan)
    gate_width = [unit.width for unit in plan for _ in range(unit.gates)]
    wide = step_columns(plan) | set(widen)
    column_x = [tech.LICON_5C + contact // 2]
    for index in range(1, gate_count + 1):
        extra = STEP // 2 * ((index - 1 in wide) + (index in wide))
        column_x.append(column_x[-1] + pitch + extra)
    gate_x0 = [column_x[index] + contact // 2 + tech.LICON_11 + STEP // 2 * (index in wide)
               for index in range(gate_count)]
    diff_x1 = column_x[-1] + contact // 2 + tech.LICON_5C
    width = max(gate_width)

    # diffusion, one piece a gate, as wide as its unit
    for index in range(gate_count):
        x0 = 0 if index == 0 else column_x[index]
        x1 = diff_x1 if index == gate_count - 1 else column_x[index + 1]
        cell.add(Rect(diff, x0, 0, x1, gate_width[index]))

    # diffusion contacts, one stripe per column
    stripe_y0 = tech.LICON_5C
    stripe_top = []
    for index, x in enumerate(column_x):
        beside = gate_width[max(index - 1, 0):index + 1]
        stripe_top.append(min(beside) - tech.LICON_5C)
        cell.add(Rect(diffc, x - contact // 2, stripe_y0, x + contact // 2, stripe_top[-1]))

    # nets of each column: a unit of f gates is S D S ... S
    column_net = ["S"] * (gate_count + 1)
    for unit in plan:
        if unit.letter:
            for k in range(1, unit.gates + 1, 2):
                column_net[unit.first_gate + k] = "D" + unit.letter

    bar_y0 = width + BAR_GAP
    bar_y1 = bar_y0 + BAR_HEIGHT
    pad_y0 = bar_y1 + PAD_GAP
    pad_y1 = pad_y0 + PAD_HEIGHT

    # unit gates up to their bar, dummy gates short
    for unit in plan:
        for gate in range(unit.first_gate, unit.first_gate + unit.gates):
            x0 = gate_x0[gate]
            top = bar_y0 if unit.letter else unit.width + ENDCAP
            bottom = -ENDCAP if unit.letter else -(BAR_GAP + BAR_HEIGHT)
            cell.add(Rect("poly", x0, bottom, x0 + length, top))

    # one bar per run, its contact on a source column that no other bar needs
    pins = {}
    center = (column_x[0] + column_x[-1]) / 2
    for run in groups(plan):
        first = run[0].first_gate
        last = run[-1].first_gate + run[-1].gates - 1
        inner = [c for c in range(first + 1, last + 1) if column_net[c] == "S"]
        left_free = first == 0 or _is_dummy_gate(plan, first - 1)
        right_free = last + 1 == gate_count or _is_dummy_gate(plan, last + 1)
        if inner:
            column = min(inner, key=lambda c: (abs(column_x[c] - center), c))
        elif left_free and (column_x[first] < center or not right_free):
            column = first
        elif right_free:
            column = last + 1
        else:
            raise PatternError(
                f"pattern {pattern!r}: unit {run[0].letter} at gate {first} has no free source column for its gate "
                "contact; use more fingers or more dummies")
        x = column_x[column]
        bar_x0 = min(gate_x0[first], x - contact // 2 - tech.LICON_8A)
        bar_x1 = max(gate_x0[last] + length, x + contact // 2 + tech.LICON_8A)
        cell.add(Rect("poly", bar_x0, bar_y0, bar_x1, bar_y1))
        contact_y0 = bar_y0 + tech.LICON_8
        cell.add(Rect("polycont", x - contact // 2, contact_y0, x + contact // 2, contact_y0 + contact))
        cell.add(Rect("locali", x - contact // 2, contact_y0 - tech.LI_5, x + contact // 2, pad_y1))
        key = "G" + run[0].letter
        pins.setdefault(key, []).append((x, pad_y0, pad_y1))

    # drain straps up to the pad row
    for column, net in enumerate(column_net):
        if net != "S":
            x = column_x[column]
            cell.add(Rect("locali", x - contact // 2, stripe_y0 - tech.LI_5, x + contact // 2, pad_y1))
            pins.setdefault(net, []).append((x, pad_y0, pad_y1))

    # pads on metal 1
    for key, places in pins.items():
        for x, y0, y1 in places:
            cell.add(Rect("viali", x - contact // 2, y0 + 100, x + contact // 2, y1 - 100))
            cell.add(Rect("metal1", x - contact // 2 - tech.MET1_4, y0, x + contact // 2 + tech.MET1_4, y1))

    # source straps and rail
    rail_y1 = -(BAR_GAP + BAR_HEIGHT) - tech.LI_3
    rail_y0 = rail_y1 - RAIL_HEIGHT
    for column, net in enumerate(column_net):
        if net == "S":
            x = column_x[column]
            cell.add(Rect("locali", x - contact // 2, rail_y0, x + contact // 2, stripe_top[column] + tech.LI_5))

    # metal 1 over every contact stripe, on to its pad or the rail; the 0.17 um li1 strap alone
    # was 12.8 Ohm a square along the whole finger
    strap = contact // 2 + tech.MET1_4
    for column, net in enumerate(column_net):
        x = column_x[column]
        cell.add(Rect("viali", x - contact // 2, stripe_y0, x + contact // 2, stripe_top[column]))
        if net == "S":
            y0, y1 = rail_y0 + 55, stripe_top[column] + tech.MET1_5
        else:
            y0, y1 = stripe_y0 - tech.MET1_5, pad_y1
        cell.add(Rect("metal1", x - strap, y0, x + strap, y1))
    cell.add(Rect("locali", 0, rail_y0, diff_x1, rail_y1))
    cell.add(Rect("viali", contact, rail_y0 + 115, diff_x1 - contact, rail_y1 - 115))
    cell.add(Rect("metal1", 0, rail_y0 + 55, diff_x1, rail_y1 - 55))

    # dummy gates tied to the rail through a bar under each end
    for side in (_dummy_span(plan, left=True), _dummy_span(plan, left=False)):
        if side is None:
            continue
        gate_first, gate_last, column = side
        x = column_x[column]
        bar_x0 = min(gate_x0[gate_first], x - contact // 2 - tech.LICON_8A)
        bar_x1 = max(gate_x0[gate_last] + length, x + contact // 2 + tech.LICON_8A)
        y1 = -BAR_GAP
        cell.add(Rect("poly", bar_x0, y1 - BAR_HEIGHT, bar_x1, y1))
        contact_y0 = y1 - BAR_HEIGHT + tech.LICON_8
        cell.add(Rect("polycont", x - contact // 2, contact_y0, x + contact // 2, contact_y0 + contact))

    # nets with more than one pad joined on metal 2, one track each
    top = pad_y1
    for level, key in enumerate(sorted(key for key, places in pins.items() if len(places) > 1)):
        y0 = pad_y1 + TRACK_GAP + level * (TRACK + TRACK_GAP)
        xs = [x for x, _, _ in pins[key]]
        cell.add(Rect("metal2", min(xs) - 160, y0, max(xs) + 160, y0 + TRACK))
        for x in xs:
            cell.add(Rect("metal1", x - 130, pad_y0, x + 130, y0 + TRACK))
            cell.add(Rect("via1", x - 130, y0 + TRACK // 2 - 130, x + 130, y0 + TRACK // 2 + 130))
        top = y0 + TRACK

    cell.pins = {key: places for key, places in pins.items()}
    cell.pins["S"] = [(diff_x1 // 2, rail_y0, rail_y1)]
    cell.info = {
        "device": device, "model": spec["model"], "polarity": spec["polarity"],
        "w": width, "l": length, "fingers": fingers, "pattern": row, "dummies": dummies,
        "units": plan, "columns": column_x, "diffusion": (0, 0, diff_x1, width),
        "rail": (rail_y0, rail_y1), "top": top, "bottom": rail_y0, "column_nets": column_net,
        "kind": "mos_row",
    }
    return cell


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
        return (0, count - 1, 0)
    return (gate_count - count, gate_count - 1, gate_count)
