from collections import Counter

import pytest

from amprect import netlist, tech
from amprect.blocks.assemble import (PITCH, WIRE, AssemblyError, Part, apart, assemble, assemble_columns,
                                     block_pairs, lone_part, own_metal, part_pairs, place_risers, plane_rects,
                                     shielded, stub)
from amprect.blocks.monitor_cells import comparator, flag, supply_monitor
from amprect.geometry import Cell, Rect, box
from amprect.primitives.mirror import current_mirror
from amprect.primitives.pair import matched_pair, route_lengths
from amprect.primitives.resistor import res_array
from amprect.sizing.supply_monitor import netlist as monitor_netlist
from amprect.verify.report import GAP, GRID

def pads(name, places, shapes=()):
    """A part with a metal 1 pad and a port for each (port, x, y)."""
    cell = Cell(name)
    for port, x, y in places:
        cell.add(box("metal1", x, y, 300, 300))
        cell.pin(port, "metal1", x, y)
    for shape in shapes:
        cell.add(shape)
    return cell


def placed(cell, nets):
    return {pin.port: pin.place for pin in place_risers(Part(cell, nets))}


# nets of the parts

def test_every_port_of_a_part_needs_a_net():
    part = pads("two", [("A", 0, 0), ("B", 3000, 0)])
    with pytest.raises(AssemblyError, match="B are tied to no net"):
        assemble("blk", ["X"], [(part, {"A": "X"})])


def test_a_net_on_a_missing_port():
    part = pads("two", [("A", 0, 0), ("B", 3000, 0)])
    with pytest.raises(AssemblyError, match="has no port C"):
        assemble("blk", ["X"], [(part, {"A": "X", "B": "X", "C": "Y"})])


def test_a_block_port_must_reach_a_part():
    part = pads("two", [("A", 0, 0), ("B", 3000, 0)])
    with pytest.raises(AssemblyError, match="ports Z reach no part"):
        assemble("blk", ["X", "Z"], [(part, {"A": "X", "B": "Y"})])


def test_two_parts_of_one_name():
    with pytest.raises(AssemblyError, match="two parts of one name"):
        assemble("blk", ["X"], [(pads("one", [("A", 0, 0)]), {"A": "X"}), (pads("one", [("A", 0, 0)]), {"A": "X"})])


# pins and risers

def test_two_pins_above_each_other_leave_opposite_ways():
    assert placed(pads("column", [("A", 0, 0), ("B", 0, 2000)]), {"A": "a", "B": "b"}) == {
        "A": (0, 0, "down"), "B": (0, 2000, "up")}


def test_three_pins_of_different_nets_on_one_track():
    part = pads("column", [("A", 0, 0), ("B", 0, 2000), ("C", 0, 4000)])
    with pytest.raises(AssemblyError, match=r"column\.[BC] \([bc]\) and column\.[BC] \([bc]\) of different nets are on one track"):
        placed(part, {"A": "a", "B": "b", "C": "c"})


def test_pins_of_one_net_share_a_track():
    part = pads("column", [("A", 0, 0), ("B", 0, 2000), ("C", 0, 4000)])
    assert set(placed(part, {"A": "a", "B": "a", "C": "a"}).values()) == {(0, 0, "up"), (0, 2000, "up"),
                                                                          (0, 4000, "up")}


def test_pin_slides_along_its_rail():
    # the rail's own place is boxed in by a pad above and below, so its stack moves along it
    rail = Rect("metal1", -5000, -150, 5000, 150)
    part = pads("rail", [("D", 0, 1500), ("E", 0, -1500)], [rail])
    part.pin("S", "metal1", 0, 0)
    places = placed(part, {"D": "d", "E": "e", "S": "s"})
    x, y, _ = places["S"]
    assert y == 0 and abs(x) >= WIRE + tech.MET3_2
    assert places["D"][2] == "up" and places["E"][2] == "down"


def test_pin_with_no_way_out():
    sheet = Rect("metal2", -3000, -3000, 3000, 3000)
    with pytest.raises(AssemblyError, match=r"covered\.A \(a\) has no way out"):
        placed(pads("covered", [("A", 0, 0)], [sheet]), {"A": "a"})


def test_stack_keeps_clear_of_another_net_on_its_own_layer():
    # a metal 1 strap of another net 250 nm right of the pad edge leaves room only on the left
    strap = Rect("metal1", 400, -2000, 630, 2000)
    x, _, _ = placed(pads("strap", [("A", 0, 0)], [strap]), {"A": "a"})["A"]
    assert x + 200 + tech.MET1_2 <= strap.x0


def test_pin_on_no_metal():
    cell = Cell("bare")
    cell.label("A", box("metal1", 0, 0, 200, 200), port=True)
    with pytest.raises(AssemblyError, match="lies on no metal1"):
        placed(cell, {"A": "a"})


def test_pin_above_metal_3_is_refused():
    cell = Cell("high")
    cell.pin("A", "metal4", 0, 0)
    with pytest.raises(AssemblyError, match="must be on metal 1, 2 or 3"):
        placed(cell, {"A": "a"})


def test_stacks_of_one_net_join_or_keep_clear():
    part = pads("near", [("A", 0, 0), ("B", 560, 0)])
    pins = place_risers(Part(part, {"A": "a", "B": "a"}))
    assert apart(pins[0].shapes, pins[1].shapes) != "near"


# assembled blocks

def test_block_ports_and_netlist():
    first = pads("first", [("A", 0, 0), ("B", 3000, 0)])
    second = pads("second", [("A", 0, 0), ("B", 3000, 0)])
    block = assemble("blk", ["IN", "OUT"], [(first, {"A": "IN", "B": "mid"}), (second, {"A": "mid", "B": "OUT"})])
    assert block.ports() == ["IN", "OUT"]
    assert [label.text for label in block.labels if not label.port] == ["mid"]
    assert sorted(block.info["channel"]) == ["IN", "OUT", "mid"]


def track(name, net, height=6000):
    """A part whose one port sits on a vertical metal 3 track, as a block's channel track does."""
    cell = Cell(name)
    cell.add(Rect("metal3", -200, 0, 200, height))
    cell.pin(net, "metal3", 0, height // 2)
    return cell


def test_pin_on_metal_3_rises_on_its_own_track():
    pin, = place_risers(Part(track("high", "A"), {"A": "a"}))
    assert pin.place == (0, 3000, "up")
    assert [shape.layer for shape in pin.shapes] == ["metal3"]


def test_pin_on_metal_3_keeps_clear_of_other_metal_3():
    # a track of another net beside the pin's own leaves no room on the side it faces
    part = track("beside", "A")
    part.add(Rect("metal3", 350, 0, 750, 6000))
    part.pin("B", "metal3", 550, 3000)
    with pytest.raises(AssemblyError, match="of different nets are on one track|has no way out"):
        place_risers(Part(part, {"A": "a", "B": "b"}))


def test_block_as_a_part():
    first = pads("first", [("A", 0, 0), ("B", 3000, 0)])
    second = pads("second", [("A", 0, 0), ("B", 3000, 0)])
    inner = assemble("inner", ["IN", "OUT"], [(first, {"A": "IN", "B": "mid"}), (second, {"A": "mid", "B": "OUT"})])
    outer = assemble("outer", ["X", "Y"], [(inner, {"IN": "X", "OUT": "Y"})])
    part = Part(inner, {"IN": "X", "OUT": "Y"})
    assert {pin.layer for pin in place_risers(part)} == {"metal3"}
    assert outer.ports() == ["X", "Y"]


def test_one_cell_twice_on_its_own_nets():
    one = res_array("blk_seg", 350, 5000, 1, "A")
    block = assemble("blk", ["IN", "OUT"], [(one, {"A1": "IN", "A2": "mid", "BODY": "OUT"}),
                                            (one, {"A1": "mid", "A2": "OUT", "BODY": "OUT"})])
    text = netlist.render(block)
    assert "Xseg IN mid OUT blk_seg" in text and "Xseg_1 mid OUT OUT blk_seg" in text
    assert text.count(".subckt blk_seg ") == 1


def test_columns_join_shared_nets_on_the_bus():
    left = pads("left", [("A", 0, 0), ("B", 3000, 0)])
    right = pads("right", [("A", 0, 0), ("B", 3000, 0)])
    block = assemble_columns("blk", ["IN", "OUT"], [[(left, {"A": "IN", "B": "mid"})],
                                                    [(right, {"A": "mid", "B": "OUT"})]])
    assert block.ports() == ["IN", "OUT"]
    assert list(block.info["bus"]) == ["mid"]
    first, second = block.info["channel"]
    assert sorted(first) == ["IN", "mid"] and sorted(second) == ["OUT", "mid"]
    assert min(second.values()) > max(first.values()) + PITCH

    # each column's mid track runs up to the bus, where a metal 4 track joins the two
    y = block.info["bus"]["mid"]
    for x in (first["mid"], second["mid"]):
        assert any(rect.layer == "metal3" and rect.x0 < x < rect.x1 and rect.y0 < y < rect.y1 for rect in block.rects)
    assert any(rect.layer == "metal4" and rect.x0 < first["mid"] and rect.x1 > second["mid"] and rect.y0 < y < rect.y1
               for rect in block.rects)
    assert [label.text for label in block.labels if not label.port] == ["mid"]


# shields

def test_shield_tracks_go_between_signals_and_at_the_ends():
    assert shielded(["a", "b"], "VSS") == [None, "a", None, "b", None]
    assert shielded(["VSS", "a", "b"], "VSS") == ["VSS", "a", None, "b", None]
    assert shielded(["a", "VSS"], "VSS") == [None, "a", "VSS"]
    assert shielded(["VSS"], "VSS") == ["VSS"]
    assert shielded(["a", "b"], None) == ["a", "b"]


def test_block_without_vss_has_no_shields():
    first = pads("first", [("A", 0, 0), ("B", 3000, 0)])
    block = assemble("blk", ["IN", "OUT"], [(first, {"A": "IN", "B": "OUT"})])
    assert block.info["shield"] is None and block.info["guards"] == [] and block.info["ties"] == []


def columns_of(info, key):
    return info[key] if isinstance(info["channel"], list) else [info[key]]


@pytest.mark.parametrize("build_cell", [comparator, flag, supply_monitor])
def test_no_two_signal_channel_tracks_are_neighbours(build_cell):
    cell = build_cell()
    info = cell.info
    assert info["shield"] == "VSS"
    for channel, guards, ties in zip(*(columns_of(info, key) for key in ("channel", "guards", "ties"))):
        slots = sorted([(x, net) for net, x in channel.items()] + [(x, None) for x in guards])
        order = [net for _, net in slots]
        assert [b - a for (a, _), (b, _) in zip(slots, slots[1:])] == [PITCH] * (len(slots) - 1)
        assert order[0] in (None, "VSS") and order[-1] in (None, "VSS")
        for first, second in zip(order, order[1:]):
            assert first in (None, "VSS") or second in (None, "VSS"), (first, second)

        # every shield runs the whole height of its channel
        tracks = [rect for rect in cell.rects if rect.layer == "metal3" and rect.x0 + WIRE // 2 in channel.values()
                  and rect.y0 >= min(ties) - WIRE // 2]
        low, high = min(rect.y0 for rect in tracks), max(rect.y1 for rect in tracks)
        for x in guards + [channel["VSS"]]:
            assert any(rect.layer == "metal3" and rect.x0 == x - WIRE // 2 and rect.y0 <= low and rect.y1 >= high
                       for rect in cell.rects)


@pytest.mark.parametrize("build_cell", [comparator, flag, supply_monitor])
def test_every_signal_band_track_lies_between_two_shields(build_cell):
    cell = build_cell()
    info = cell.info
    ties = {y for column in columns_of(info, "ties") for y in column} | set(info["bus_ties"])
    bottom = min(ties)
    tracks = [rect for rect in cell.rects if rect.layer == "metal4" and rect.height == WIRE and rect.width > WIRE
              and rect.y0 >= bottom - WIRE // 2]
    assert tracks
    for rect in tracks:
        y = (rect.y0 + rect.y1) // 2
        if y not in ties:
            assert {y - PITCH, y + PITCH} <= ties, rect

    # shields span every signal track beside them
    for rect in tracks:
        y = (rect.y0 + rect.y1) // 2
        if y in ties:
            continue
        for side in (y - PITCH, y + PITCH):
            assert any(other.y0 == side - WIRE // 2 and other.x0 <= rect.x0 and other.x1 >= rect.x1
                       for other in tracks), (rect, side)


def test_stub_rows_of_each_net_end_on_a_shield_row():
    cell = supply_monitor()
    shields = cell.info["stub_shields"]
    x0, y0, x1, _ = cell.bbox()
    rows = {}
    for rect in cell.rects:
        y = (rect.y0 + rect.y1) // 2
        if rect.layer == "metal4" and rect.height == WIRE and rect.y1 < min(cell.info["ties"][0]):
            if y not in rows or rect.width > rows[y].width:
                rows[y] = rect
    assert len(shields) >= 2 and set(shields) <= set(rows)

    # stub rows leave a free row under each net, and that row is a full width shield
    assert all(rows[y].x0 == x0 and rows[y].x1 == x1 for y in shields)
    assert min(shields) - WIRE // 2 == y0
    for upper, lower in zip(shields, shields[1:]):
        assert any(lower < y < upper for y in rows)


# lone devices

def gates(cell, diffusion):
    """Gate boxes of a flattened cell, left to right, as poly over the given diffusion."""
    rects = cell.flat_rects()
    found = set()
    for poly in (rect for rect in rects if rect.layer == "poly"):
        for diff in (rect for rect in rects if rect.layer == diffusion):
            x0, x1 = max(poly.x0, diff.x0), min(poly.x1, diff.x1)
            y0, y1 = max(poly.y0, diff.y0), min(poly.y1, diff.y1)
            if x0 < x1 and y0 < y1:
                found.add((x0, y0, x1, y1))
    return sorted(found)


@pytest.mark.parametrize("device, diffusion", [("nfet_01v8_lvt", "ndiff"), ("pfet_01v8", "pdiff")])
def test_lone_device_between_equal_dummies(device, diffusion):
    cell = lone_part("lone", device, 420, 500)
    boxes = gates(cell, diffusion)
    assert len({(box[1], box[3]) for box in boxes}) == 1

    # the real gate lies between its gate pad and its drain pad, with as many gates on each side
    (ga, _, _), = cell.pins["GA"]
    (da, _, _), = cell.pins["DA"]
    real = [index for index, box in enumerate(boxes) if ga < box[0] and box[2] < da]
    assert len(real) == 1
    assert real[0] == len(boxes) - 1 - real[0] == 3

    # close enough that the report takes all seven for one row
    assert all(second[0] - first[2] <= GAP for first, second in zip(boxes, boxes[1:]))


def test_lone_device_spare_unit_is_on_the_source():
    cell = lone_part("lone", "nfet_01v8_lvt", 420, 500)
    rects = plane_rects(cell)["metal1"]
    (x, y0, y1), = cell.pins["S"]
    source = own_metal(rects, x, (y0 + y1) // 2)
    for key in ("DB", "GB"):
        (x, y0, y1), = cell.pins[key]
        assert own_metal(rects, x, (y0 + y1) // 2) == source
    for key in ("DA", "GA"):
        (x, y0, y1), = cell.pins[key]
        assert not own_metal(rects, x, (y0 + y1) // 2) & source


# paired nets

def test_pairs_of_each_part():
    pair = matched_pair("pp_pair", "nfet_01v8", 500, 500, 2, "ABBA")
    mirror = current_mirror("pp_mirror", "pfet_01v8", 500, 500, 2, "ABBA")
    strings = res_array("pp_res", 350, 5000, 2, "ABBA")
    parts = [Part(pair, {"DA": "load", "GA": "INP", "DB": "first", "GB": "INN", "S": "tail", "BODY": "VSS"}),
             Part(mirror, {"DA": "load", "DB": "first", "S": "VDD", "BODY": "VDD"}),
             Part(strings, {"A1": "VDD", "A2": "sense", "B1": "VDD", "B2": "delay", "BODY": "VSS"})]
    assert part_pairs(lone_part("pp_lone", "nfet_01v8", 420, 500)) == []
    assert block_pairs(parts) == [("INN", "INP"), ("first", "load"), ("delay", "sense")]


def test_block_passes_on_only_the_pairs_of_its_ports():
    cell = comparator()
    assert cell.info["pairs"] == [("INN", "INP"), ("first", "load")]
    assert part_pairs(cell) == [("INN", "INP")]


@pytest.mark.parametrize("build_cell", [comparator, supply_monitor])
def test_paired_nets_are_balanced(build_cell):
    cell = build_cell()
    places = {label.text: label.rect.center for label in cell.labels}
    nets = {net for pair in cell.info["pairs"] for net in pair}
    lengths = route_lengths(cell, {net: ("m3", *places[net]) for net in nets})
    assert cell.info["stubs"]
    for first, second in cell.info["pairs"]:
        assert abs(lengths[first] - lengths[second]) <= GRID


@pytest.mark.parametrize("extra", [1000, 5000, 15300, 40000])
def test_stub_adds_exactly_its_length(extra):
    # 15300 leaves less than a pad for the second row, so the first row gives up the rest
    cell = Cell("stub")
    cell.add(Rect("metal3", -200, 0, 200, 5000))
    below = stub(cell, 0, 0, extra, -2200, (-1000, 11000))
    assert route_lengths(cell, {"net": ("m3", 0, 2500)})["net"] == 5000 + extra
    assert cell.bbox()[1] > below
    assert -cell.bbox()[1] <= min(extra, 2200 + WIRE // 2 + 3 * PITCH)


def test_monitor_cell_netlists():
    text = netlist.render(comparator())
    assert ".subckt supply_monitor_comparator INP INN OUT BIASN VDD VSS" in text
    assert "Xpair load first INP INN tail VSS supply_monitor_comparator_pair" in text
    text = netlist.render(flag())
    assert ".subckt supply_monitor_flag IN READY SENSE FLAG FLAG_B VDD VSS" in text


def test_supply_monitor_parts_and_netlist():
    cell = supply_monitor()
    assert cell.ports() == ["VDD", "VSS", "READ_OK", "WRITE_OK"]
    names = Counter(part.name for part, _ in cell.info["parts"])
    assert names["supply_monitor_comparator"] == 2 and names["supply_monitor_flag"] == 2
    assert netlist.render(cell) == monitor_netlist()
