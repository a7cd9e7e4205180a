"""res_xhigh_po segment array: each resistor a series string of segments, in a closed p+ body ring."""

from dataclasses import dataclass

from .. import tech
from ..geometry import Cell, Rect
from ..pattern import PatternError, parse
from .guard_ring import guard_ring

LETTERS = "ABCDEFGH"
HEAD = tech.LICON_1C + 2 * tech.LICON_8A      # poly contact at each end of a segment
MCON_SIDE = 90                                # mcon stripe inside the head, one mcon wide on a 0.35 um head
MCON_END = 100
PAD_END = MCON_END - tech.MET1_5              # metal 1 pad inside the head ends
LANE = tech.VIA_1A + 2 * tech.VIA_4A          # metal 1 drop from a pad to its track
LANE_OFFSET = (LANE + tech.MET1_2) // 2       # lane centre from the column centre
PAD_REACH = LANE_OFFSET + LANE // 2           # a pad covers both lanes of its column
VIA_END = tech.VIA_1A // 2 + tech.VIA_5A      # drop or track end past its via centre
TRACK = tech.VIA_1A + 2 * tech.MET2_4
TRACK_PITCH = TRACK + tech.MET2_2
TRACK_EDGE = tech.MET1_2 + VIA_END - PAD_END  # first track centre from the channel edge


@dataclass(frozen=True)
class Head:
    row: int
    column: int
    top: bool

    @property
    def channel(self):
        """Channels are counted from the top, channel r lying above row r."""
        return self.row if self.top else self.row + 1


def model(width):
    return f"{tech.device('res_xhigh_po')['model']}_{width / 1000:.2f}".replace(".", "p")


def string(rows, letter, dummies):
    """Heads of one resistor's segments in series order, as (entry, exit) pairs.

    A string runs down the array: it enters each row at a top head and leaves at a bottom
    head, so that the link to the next row lies in the channel between the two. Inside a
    row the segments alternate direction, which needs an odd count in every row but the
    first and the last.
    """
    places = [[index + dummies for index, char in enumerate(row) if char == letter] for row in rows]
    used = [index for index, columns in enumerate(places) if columns]
    first, last = used[0], used[-1]
    if used != list(range(first, last + 1)):
        raise PatternError(f"resistor {letter} skips a row, so its string cannot run down the array")
    heads = []
    for row in range(first, last + 1):
        columns = places[row] if (row - first) % 2 == 0 else places[row][::-1]
        down = True
        if row == first and row != last:
            down = len(columns) % 2 == 1
        elif row != first and row != last and len(columns) % 2 == 0:
            raise PatternError(f"resistor {letter} has {len(columns)} segments in row {row + 1}; a row between "
                               f"its first and last needs an odd count")
        for column in columns:
            heads.append((Head(row, column, down), Head(row, column, not down)))
            down = not down
    return heads


def res_array(name, width, length, fingers, pattern, dummies=0):
    """Segments width x length nm placed by the pattern, fingers of them in series for each letter.

    length is the kit's l, counted between the contact slots, so the drawn body is 2 LICON_8A
    shorter. Each string's ends are its ports (A1 and A2 for A). Dummies at both ends of every
    row are tied to the body ring (BODY).
    """
    spec = tech.device("res_xhigh_po")
    layout = parse(pattern, LETTERS, dummies)
    if width not in spec["widths"]:
        raise tech.TechError(f"res_xhigh_po is modelled at widths of {', '.join(map(str, spec['widths']))} nm, "
                             f"not {width} nm")
    if length < spec["lmin"] or length % tech.GRID:
        raise tech.TechError(f"segment length {length} nm must be on the grid and at least {spec['lmin']} nm")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise tech.TechError(f"segments a resistor must be a whole number of at least 1, not {fingers!r}")
    for letter in layout.letters:
        if layout.count(letter) != fingers:
            raise PatternError(f"pattern {pattern!r} places {layout.count(letter)} segments of {letter}, "
                               f"not {fingers}")
    strings = {letter: string(layout.rows, letter, dummies) for letter in layout.letters}

    # links and their tracks, one track a link
    links = []
    tracks = {}
    for heads in strings.values():
        for (_, leaving), (entering, _) in zip(heads, heads[1:]):
            channel = leaving.channel
            links.append((leaving, entering, channel, tracks.get(channel, 0)))
            tracks[channel] = tracks.get(channel, 0) + 1

    # plan
    rows = len(layout.rows)
    columns = len(layout.rows[0]) + 2 * dummies
    body = length - 2 * tech.LICON_8A
    row_height = body + 2 * HEAD
    pitch = max(width + tech.POLY_9, 2 * LANE_OFFSET + LANE + tech.MET1_2)
    gaps = []
    for channel in range(rows + 1):
        count = tracks.get(channel, 0)
        inner = 0 < channel < rows
        gaps.append(max(2 * TRACK_EDGE + (count - 1) * TRACK_PITCH if count else 0, tech.POLY_9 if inner else 0))
    row_y0 = [0] * rows
    channel_y0 = [0] * (rows + 1)
    y = gaps[rows]
    for row in reversed(range(rows)):
        row_y0[row] = y
        channel_y0[row] = y + row_height
        y += row_height + gaps[row]

    def centre(column):
        return column * pitch + width // 2

    def head_box(head):
        x0 = head.column * pitch
        y0 = row_y0[head.row] + (row_height - HEAD if head.top else 0)
        return x0, y0, x0 + width, y0 + HEAD

    cell = Cell(name)
    letters = {}
    for row_index, row in enumerate(layout.rows):
        for column, letter in enumerate(dummies * " " + row + dummies * " "):
            letters[row_index, column] = letter.strip()

    # segments
    for (row, column), letter in letters.items():
        x0 = column * pitch
        y0 = row_y0[row]
        cell.add(Rect("uhrpoly", x0, y0 + HEAD, x0 + width, y0 + HEAD + body))
        for top in (False, True):
            hx0, hy0, hx1, hy1 = head_box(Head(row, column, top))
            cell.add(Rect("xpc", hx0, hy0, hx1, hy1))
            if not letter:
                continue
            cell.add(Rect("viali", hx0 + MCON_SIDE, hy0 + MCON_END, hx1 - MCON_SIDE, hy1 - MCON_END))
            x = centre(column)
            cell.add(Rect("metal1", min(hx0, x - PAD_REACH), hy0 + PAD_END, max(hx1, x + PAD_REACH), hy1 - PAD_END))

    # links: a metal 1 drop from each pad to a metal 2 track in the channel between them
    for leaving, entering, channel, index in links:
        track_y = channel_y0[channel] + TRACK_EDGE + index * TRACK_PITCH
        lanes = []
        for head in (leaving, entering):
            # heads below the channel drop on the right lane, heads above it on the left
            x = centre(head.column) + (LANE_OFFSET if head.top else -LANE_OFFSET)
            lanes.append(x)
            _, hy0, _, hy1 = head_box(head)
            if head.top:
                cell.add(Rect("metal1", x - LANE // 2, hy1 - PAD_END, x + LANE // 2, track_y + VIA_END))
            else:
                cell.add(Rect("metal1", x - LANE // 2, track_y - VIA_END, x + LANE // 2, hy0 + PAD_END))
            cell.add(Rect("via1", x - LANE // 2, track_y - LANE // 2, x + LANE // 2, track_y + LANE // 2))
        cell.add(Rect("metal2", min(lanes) - VIA_END, track_y - TRACK // 2, max(lanes) + VIA_END,
                      track_y + TRACK // 2))

    # body ring
    x0, y0, x1, y1 = cell.bbox()
    ring = guard_ring(f"{name}_ring", x1 - x0, y1 - y0, clearance=tech.POLY_9, pattern="P", metal_side="bottom")
    cell.instance(ring, x0, y0)
    hole_x0, _, hole_x1, _ = (value + offset for value, offset in zip(ring.info["hole"], (x0, y0, x0, y0)))
    tap_middle = ring.info["width"] // 2

    # dummies tied to the ring on local interconnect, both heads
    if dummies:
        for row in range(rows):
            for top in (False, True):
                _, hy0, _, hy1 = head_box(Head(row, 0, top))
                cell.add(Rect("locali", hole_x0 - tap_middle, hy0, centre(dummies - 1), hy1))
                cell.add(Rect("locali", centre(columns - dummies), hy0, hole_x1 + tap_middle, hy1))

    # ports
    ports = []
    for letter, heads in strings.items():
        for port, head in ((f"{letter}1", heads[0][0]), (f"{letter}2", heads[-1][1])):
            _, hy0, _, hy1 = head_box(head)
            cell.pin(port, "metal1", centre(head.column), (hy0 + hy1) // 2)
            ports.append(port)
    x, y = ring.pins["TAP"][0]
    cell.pin("BODY", "metal1", x + x0, y + y0)
    ports.append("BODY")

    cell.info = {"kind": "res_array", "model": model(width), "w": width, "l": length, "fingers": fingers,
                 "pattern": str(layout), "letters": layout.letters, "ports": ports,
                 "dummy_count": 2 * dummies * rows}
    return cell
