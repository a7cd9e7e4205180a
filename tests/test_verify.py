import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from amprect.build import build
from amprect.primitives.cross_coupled import cross_coupled
from amprect.primitives.fingers import mos_fingers
from amprect.verify import invariants
from amprect.verify.__main__ import main
from amprect.verify.layout import (DIFF, LABELS, LI1, LICON, MET1, MET2, MET3, MET4, NSDM, POLY, PSDM, TAP, VIA,
                                   VIA3, Layout, Unit, VerifyError, read)
from amprect.verify.report import groups, report

ROOT = Path(__file__).resolve().parents[1]


# layouts written by Magic from the project's generators

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verify")
    cells = [mos_fingers("vf_abba", "nfet_01v8", 1000, 150, 2, "ABBA", 1),
             mos_fingers("vf_aabb", "nfet_01v8", 1000, 150, 2, "AABB", 1),
             mos_fingers("vf_pab", "pfet_01v8", 2000, 150, 2, "ABBA", 1),
             mos_fingers("vf_long", "pfet_01v8", 500, 2000, 2, "ABBA", 1),
             cross_coupled("vf_xc2", 1000, 4000, 150, 2, "ABBA", 1),
             cross_coupled("vf_xc2", 1000, 4000, 150, 2, "ABBA", 1, "dnwell"),
             cross_coupled("vf_xc4", 700, 1500, 180, 4, "BAAB", 2),
             cross_coupled("vf_xc4", 700, 1500, 180, 4, "BAAB", 2, "dnwell")]
    build(cells, folder)
    return folder / "gds", {cell.name: cell for cell in cells}


def edited(source, target, change):
    """Copy of a GDS, flattened, with change(layout, top) applied."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    change(layout, top)
    layout.write(str(target))
    return target


def taps(layout, top):
    return db.Region(top.begin_shapes_rec(layout.layer(*TAP)))


def replace_taps(layout, top, region):
    shapes = top.shapes(layout.layer(*TAP))
    shapes.clear()
    shapes.insert(region)


@pytest.mark.magic
@pytest.mark.parametrize("cell", ["vf_abba", "vf_pab", "vf_long"])
def test_common_centroid_row_holds(built, cell):
    folder, _ = built
    layout = read(folder / f"{cell}.gds")
    assert invariants.centroid(layout) + invariants.dummies(layout) + invariants.rings(layout) == []


@pytest.mark.magic
@pytest.mark.parametrize("turn", [0, 1], ids=["as_drawn", "turned"])
def test_long_gate_units_on_their_nets(built, tmp_path, turn):
    # 0.5/2 um pfet fingers are wider than tall. Turned a quarter, the poly runs along x and the row along y.
    folder, _ = built
    path = folder / "vf_long.gds"
    if turn:
        path = edited(path, tmp_path / "vf_long.gds", lambda layout, top: top.transform(db.Trans(db.Trans.R90)))
    layout = read(path)
    row = sorted(layout.units, key=lambda unit: unit.center[turn])
    drains = {"S": "S", "GA": "DA", "GB": "DB"}
    assert [unit.terminals[0] for unit in row] == ["S", "GA", "GA", "GB", "GB", "GB", "GB", "GA", "GA", "S"]
    assert all(set(unit.terminals[1:]) == {"S", drains[unit.terminals[0]]} for unit in row)
    assert invariants.centroid(layout) + invariants.rings(layout) == []


@pytest.mark.magic
@pytest.mark.parametrize("cell", ["vf_xc2", "vf_xc2_dnw", "vf_xc4", "vf_xc4_dnw"])
def test_cross_coupled_pair_holds_every_invariant(built, cell):
    folder, _ = built
    layout = read(folder / f"{cell}.gds")
    assert invariants.check(layout) == []
    assert layout.routes["N1"] == layout.routes["N2"]


@pytest.mark.magic
def test_abba_row_routes_its_pair_unequally(built):
    # mos_row joins the two A units at the ends of ABBA with a metal 2 track and the two B units next to each
    # other, so the gate and drain nets of the pair differ in length; the route invariant must see it
    folder, _ = built
    misses = invariants.routes(read(folder / "vf_abba.gds"))
    assert [miss.split(" is ")[0] for miss in misses] == ["route: GA", "route: DA"]


@pytest.mark.magic
def test_permuted_pattern_fails_centroid(built):
    # ABBA to AABB moves A left and B right by two fingers
    folder, _ = built
    misses = invariants.centroid(read(folder / "vf_aabb.gds"))
    assert len(misses) == 1 and "1720.0 nm apart in x" in misses[0]


@pytest.mark.magic
def test_centroid_by_hand(built):
    # gate centres of the drawn cell, dummy A A B B B B A A dummy, against the report read from the GDS
    folder, cells = built
    rects = cells["vf_abba"].flat_rects()
    diffusion = [rect for rect in rects if rect.layer == "ndiff"]
    gates = sorted(((rect.x0 + rect.x1) / 2, rect) for rect in rects if rect.layer == "poly"
                   and any(rect.x0 >= d.x0 and rect.x1 <= d.x1 and rect.y0 < d.y0 and rect.y1 > d.y1
                           for d in diffusion))
    assert len(gates) == 10
    x_a = sum(gates[index][0] for index in (1, 2, 7, 8)) / 4
    x_b = sum(gates[index][0] for index in (3, 4, 5, 6)) / 4
    y = (diffusion[0].y0 + diffusion[0].y1) / 2
    devices = report(read(folder / "vf_abba.gds"))["groups"][0]["devices"]
    assert sorted(device["centroid_nm"][0] for device in devices) == pytest.approx([x_a, x_b], abs=1)
    assert [device["centroid_nm"][1] for device in devices] == pytest.approx([y, y], abs=1)


@pytest.mark.magic
def test_dummies_counted_from_the_gds(built):
    folder, _ = built
    rows = report(read(folder / "vf_abba.gds"))["groups"][0]["rows"]
    assert [(row["dummies_left"], row["dummies_right"]) for row in rows] == [(1, 1)]


@pytest.mark.magic
def test_ring_deleted_whole_fails(built, tmp_path):
    folder, _ = built
    path = edited(folder / "vf_abba.gds", tmp_path / "vf_abba.gds",
                  lambda layout, top: replace_taps(layout, top, db.Region()))
    misses = invariants.rings(read(path))
    assert "ring: the cell has MOS gates and no closed ring" in misses
    assert any("lies in no closed p+ ring" in miss for miss in misses)


@pytest.mark.magic
def test_ring_with_a_one_grid_gap_fails(built, tmp_path):
    folder, _ = built

    def cut(layout, top):
        region = taps(layout, top)
        box = region.bbox()
        middle = box.center().x
        replace_taps(layout, top, region - db.Region(db.Box(middle, box.bottom - 10, middle + 5, box.bottom + 1000)))

    misses = invariants.rings(read(edited(folder / "vf_abba.gds", tmp_path / "vf_abba.gds", cut)))
    assert any("belongs to no closed ring" in miss for miss in misses)
    assert any("lies in no closed p+ ring" in miss for miss in misses)


@pytest.mark.magic
def test_ring_round_one_device_of_the_pair_fails(built, tmp_path):
    # a closed p+ ring round the left half of the row only
    folder, _ = built

    def half(layout, top):
        box = taps(layout, top).bbox()
        outer = db.Box(box.left, box.bottom, box.center().x, box.top)
        replace_taps(layout, top, db.Region(outer) - db.Region(outer.enlarged(-300, -300)))
        top.shapes(layout.layer(*PSDM)).insert(outer)

    layout = read(edited(folder / "vf_abba.gds", tmp_path / "vf_abba.gds", half))
    assert layout.rings["p"]
    assert any("lies in no closed p+ ring" in miss for miss in invariants.rings(layout))


@pytest.mark.magic
@pytest.mark.parametrize("edge, inside", [(0, True), (5, False)], ids=["at_the_gate_edge", "one_grid_into_the_gate"])
def test_ring_hole_edge_through_the_gates(built, tmp_path, edge, inside):
    # the bottom edge of the hole raised to the gates' bottom edge, then one grid into all ten gates
    folder, _ = built
    drawn = read(folder / "vf_abba.gds")
    x0, _, x1, y1 = drawn.rings["p"][0]
    bottom = min(unit.box[1] for unit in drawn.units) + edge

    def raise_bottom(layout, top):
        outer = taps(layout, top).bbox()
        replace_taps(layout, top, db.Region(outer) - db.Region(db.Box(x0, bottom, x1, y1)))
        top.shapes(layout.layer(*PSDM)).insert(outer)

    layout = read(edited(folder / "vf_abba.gds", tmp_path / "vf_abba.gds", raise_bottom))
    outside = [miss for miss in invariants.rings(layout) if "lies in no closed p+ ring" in miss]
    assert layout.rings["p"] and len(outside) == (0 if inside else 10)


@pytest.mark.magic
def test_tap_with_two_holes_fails(built, tmp_path):
    # a bar across the hole, above the gates and their contacts, leaves one tap shape with two holes
    # We count a closed ring as a tap with exactly one hole, so a tap with two holes is a miss.
    folder, _ = built
    x0, _, x1, _ = read(folder / "vf_abba.gds").rings["p"][0]

    def bar(layout, top):
        across = db.Box(x0, 3000, x1, 3300)
        replace_taps(layout, top, taps(layout, top) + db.Region(across))
        top.shapes(layout.layer(*PSDM)).insert(across)

    layout = read(edited(folder / "vf_abba.gds", tmp_path / "vf_abba.gds", bar))
    misses = invariants.rings(layout)
    assert layout.rings["p"] == []
    assert any("belongs to no closed ring" in miss for miss in misses)
    assert sum("lies in no closed p+ ring" in miss for miss in misses) == 10


@pytest.mark.magic
def test_n_plus_ring_on_the_substrate_fails(built, tmp_path):
    # the same tap ring under n+ select in place of p+, outside any n-well
    folder, _ = built

    def n_select(layout, top):
        top.shapes(layout.layer(*PSDM)).clear()
        top.shapes(layout.layer(*NSDM)).insert(taps(layout, top).bbox())

    misses = invariants.rings(read(edited(folder / "vf_abba.gds", tmp_path / "vf_abba.gds", n_select)))
    assert "ring: the cell has MOS gates and no closed ring" in misses
    assert sum("lies in no closed p+ ring" in miss for miss in misses) == 10


# the invariants on units and routes made up here

def mos(x, gate, source, drain, y=0, kind="nfet"):
    return Unit(kind, (x, y, x + 150, y + 1000), (gate, source, drain))


def pair():
    # dummy A A B B dummy
    units = [mos(0, "G", "G", "G"), mos(430, "N2", "S", "N1"), mos(860, "N2", "N1", "S"),
             mos(1290, "N1", "S", "N2"), mos(1720, "N1", "N2", "S"), mos(2150, "G", "G", "G")]
    return Layout("made", units, {})


def mim_pair():
    # MiM units A B B A on one bottom plate
    units = [Unit("mim", (x, 0, x + 5000, 5000), (top, "S"))
             for x, top in zip(range(0, 24000, 6000), ("N1", "N2", "N2", "N1"))]
    return Layout("made", units, {})


def test_centroid_one_grid_off_passes():
    # A at 430 and 1290 (centre 935 + 75), both B units at 865 (centre 865 + 75): 5 nm apart
    units = [mos(0, "G", "G", "G"), mos(430, "N2", "S", "N1"), mos(1290, "N2", "N1", "S"),
             mos(865, "N1", "S", "N2"), mos(865, "N1", "N2", "S"), mos(1720, "G", "G", "G")]
    assert invariants.centroid(Layout("made", units, {})) == []


@pytest.mark.parametrize("shift", [10, -10], ids=["right", "left"])
def test_centroid_two_grids_off_fails(shift):
    units = [mos(0, "G", "G", "G"), mos(430, "N2", "S", "N1"), mos(1290, "N2", "N1", "S"),
             mos(860 + shift, "N1", "S", "N2"), mos(860 + shift, "N1", "N2", "S"), mos(1720, "G", "G", "G")]
    misses = invariants.centroid(Layout("made", units, {}))
    assert len(misses) == 1 and "10.0 nm apart in x" in misses[0]


@pytest.mark.parametrize("first", [True, False], ids=["off_device_first", "off_device_last"])
def test_centroid_finds_the_odd_device_in_either_place(first):
    # three devices of one group, two on one centroid and one 20 nm off in y
    base = [mos(430, "A", "S", "X"), mos(430, "B", "S", "Y")]
    odd = Unit("nfet", (430, 20, 580, 1020), ("C", "S", "Z"))
    units = [odd] + base if first else base + [odd]
    misses = invariants.centroid(Layout("made", units, {}))
    assert misses and all("20.0 nm in y" in miss for miss in misses)


@pytest.mark.parametrize("shift, fails", [(5, False), (10, True)], ids=["one_grid_off", "two_grids_off"])
def test_centroid_weighs_units_by_area(shift, fails):
    # A has a 100 nm and a 200 nm wide unit centred at 50 and 1100, so its centroid is 750 and not the mean 575
    units = [Unit("nfet", (0, 0, 100, 1000), ("A", "S", "X")), Unit("nfet", (1000, 0, 1200, 1000), ("A", "S", "X")),
             Unit("nfet", (675 + shift, 0, 825 + shift, 1000), ("B", "S", "Y"))]
    misses = invariants.centroid(Layout("made", units, {}))
    assert bool(misses) == fails
    if fails:
        assert f"{shift:.1f} nm apart in x" in misses[0]


@pytest.mark.parametrize("apart, count", [(2000, 1), (2005, 2)], ids=["gap_apart", "one_grid_past"])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_grouping_distance(axis, apart, count):
    second = mos(150 + apart, "B", "S", "Y") if axis == "x" else mos(0, "B", "S", "Y", y=1000 + apart)
    assert len(groups([mos(0, "A", "S", "X"), second])) == count


@pytest.mark.parametrize("left, right", [(1, 2), (2, 1)])
def test_unequal_dummies_fail(left, right):
    units = ([mos(430 * index, "G", "G", "G") for index in range(left)]
             + [mos(430 * (left + index), "A", "S", "X") for index in range(2)]
             + [mos(430 * (left + 2 + index), "G", "G", "G") for index in range(right)])
    misses = invariants.dummies(Layout("made", units, {}))
    assert misses == [f"dummies: nfet row at y 0 to 1000 nm has {left} on the left and {right} on the right"]


def test_equal_dummies_pass():
    assert invariants.dummies(pair()) == []


@pytest.mark.parametrize("count", [1, 2])
def test_row_of_dummies_only_fails(count):
    # a row of dummies 1 um below the pair, so in its group
    units = pair().units + [mos(430 * index, "G", "G", "G", y=-2000) for index in range(count)]
    misses = invariants.dummies(Layout("made", units, {}))
    assert misses == [f"dummies: nfet row at y -2000 to -1000 nm has {count} on the left and 0 on the right"]


@pytest.mark.parametrize("lengths, fails", [((1000, 1005), False), ((1005, 1000), False),
                                            ((1000, 1010), True), ((1010, 1000), True)],
                         ids=["one_grid_longer", "one_grid_shorter", "two_grids_longer", "two_grids_shorter"])
@pytest.mark.parametrize("make", [pair, mim_pair], ids=["mos", "mim"])
def test_route_lengths_of_a_pair(make, lengths, fails):
    layout = make()
    layout.routes = {"N1": lengths[0], "N2": lengths[1], "S": 500}
    misses = invariants.routes(layout)
    assert bool(misses) == fails
    if fails:
        assert misses == [f"route: N1 is {lengths[0]} nm and N2 is {lengths[1]} nm"]


def test_route_missing_from_one_net_fails():
    layout = pair()
    layout.routes = {"N1": 1000}
    assert invariants.routes(layout) == ["route: N2 has no routed shape"]


def test_cell_without_devices_fails():
    assert invariants.check(Layout("empty", [], {})) == ["cell: no MOS or MiM unit found"]


def test_cell_with_mos_and_no_ring_fails():
    assert "ring: the cell has MOS gates and no closed ring" in invariants.rings(pair())


# routed length by hand

@pytest.mark.parametrize("lower, via, upper", [(MET1, VIA, MET2), (MET3, VIA3, MET4)],
                         ids=["metal1_to_2", "metal3_to_4"])
def test_route_length_by_hand(tmp_path, lower, via, upper):
    # net A: a 10 um wire and a 4 um wire one level up joined by a via; net B: one upright 3 um wire
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("routes")
    wires = top.shapes(layout.layer(*lower))
    wires.insert(db.Box(0, 0, 10000, 300))
    top.shapes(layout.layer(*via)).insert(db.Box(9800, 50, 9950, 200))
    top.shapes(layout.layer(*upper)).insert(db.Box(9700, 0, 13700, 300))
    wires.insert(db.Box(20000, 0, 20300, 3000))
    top.shapes(layout.layer(*LABELS[lower])).insert(db.Text("A", 100, 150))
    top.shapes(layout.layer(*LABELS[lower])).insert(db.Text("B", 20150, 100))
    path = tmp_path / "routes.gds"
    layout.write(str(path))
    assert read(path).routes == {"A": 14000, "B": 3000}


# a lone nfet drawn by hand

def transistor(path, width, length, upright):
    """Source left or below, drain opposite, gate pad past the poly's far end, the poly along y when upright."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lone")

    def draw(pair, x0, y0, x1, y1, text=None):
        box = db.Box(x0, y0, x1, y1) if upright else db.Box(y0, x0, y1, x1)
        top.shapes(layout.layer(*pair)).insert(box)
        if text:
            top.shapes(layout.layer(*LABELS[pair])).insert(db.Text(text, box.center().x, box.center().y))

    middle = width // 2
    draw(DIFF, -500, 0, length + 500, width)
    draw(POLY, 0, -130, length, width + 800)
    contacts = ((-400, middle - 85, "S"), (length + 230, middle - 85, "D"), (length // 2 - 85, width + 500, "G"))
    for x0, y0, text in contacts:
        draw(LICON, x0, y0, x0 + 170, y0 + 170)
        draw(LI1, x0 - 50, y0 - 50, x0 + 220, y0 + 220, text)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("upright", [True, False], ids=["poly_along_y", "poly_along_x"])
@pytest.mark.parametrize("width, length", [(500, 2000), (420, 500), (1000, 1000), (2000, 500)],
                         ids=["0.5_by_2", "0.42_by_0.5", "square", "2_by_0.5"])
def test_gate_read_whatever_its_shape(tmp_path, width, length, upright):
    layout = read(transistor(tmp_path / "lone.gds", width, length, upright))
    box = (0, 0, length, width) if upright else (0, 0, width, length)
    assert [(unit.kind, unit.box, unit.terminals) for unit in layout.units] == [("nfet", box, ("G", "S", "D"))]


def test_gate_with_diffusion_all_round_fails(tmp_path):
    # a poly island inside a diffusion leaves no axis free of diffusion, so no source and drain can be told apart
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("island")
    top.shapes(layout.layer(*DIFF)).insert(db.Box(0, 0, 2000, 2000))
    top.shapes(layout.layer(*POLY)).insert(db.Box(500, 500, 1500, 1500))
    path = tmp_path / "island.gds"
    layout.write(str(path))
    with pytest.raises(VerifyError, match="diffusion on all four sides"):
        read(path)


# inputs that must fail

def test_missing_gds_fails(tmp_path):
    with pytest.raises(VerifyError, match="no such GDS"):
        read(tmp_path / "nokit.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file at all")
    with pytest.raises(VerifyError, match="unreadable GDS"):
        read(path)


def test_command_fails_on_a_missing_gds(tmp_path, capsys):
    assert main([str(tmp_path / "nokit.gds")]) == 1
    assert "no such GDS" in capsys.readouterr().err


@pytest.mark.magic
def test_command_passes_a_listed_miss_only(built, tmp_path, capsys):
    folder, _ = built
    assert main([str(folder / "vf_aabb.gds")]) == 1
    misses = [line.split("  ", 1)[1] for line in capsys.readouterr().out.splitlines() if line.startswith("miss  ")]
    listed = tmp_path / "listed"
    listed.write_text("\n".join(misses) + "\n")
    assert main(["--listed", str(listed), "--report", str(tmp_path / "report"), str(folder / "vf_aabb.gds")]) == 0
    assert (tmp_path / "report" / "vf_aabb.json").is_file()
    listed.write_text("\n".join(misses[:1]) + "\n")
    assert main(["--listed", str(listed), str(folder / "vf_aabb.gds")]) == (0 if len(misses) == 1 else 1)
    listed.write_text("\n".join(misses + ["vf_aabb: route: XX has no routed shape"]) + "\n")
    assert main(["--listed", str(listed), str(folder / "vf_aabb.gds")]) == 1


def test_module_runs_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "amprect.verify", str(tmp_path / "nokit.gds")], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1 and "geometry: FAIL" in result.stdout
