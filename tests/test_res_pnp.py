import klayout.db as db
import pytest

from amprect import netlist, tech
from amprect.build import build
from amprect.pattern import PatternError
from amprect.primitives.pnp import pnp_cluster
from amprect.primitives.resistor import res_array
from amprect.verify import invariants
from amprect.verify.layout import TAP, Layout, Unit, read, strings
from amprect.verify.report import groups, report

RESISTORS = {
    "rp_abba_0p35": (350, "ABBA"),
    "rp_abba_1p41": (1410, "ABBA"),
    "rp_ab_ba_0p35": (350, "AB/BA"),
    "rp_ab_ba_1p41": (1410, "AB/BA"),
}
CLUSTERS = {"rp_pnp_0p68": 680, "rp_pnp_3p40": 3400}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("res_pnp")
    cells = [res_array(name, width, 5000, 2, pattern, 1) for name, (width, pattern) in RESISTORS.items()]
    cells.append(res_array("rp_aabb", 350, 5000, 2, "AABB", 1))
    cells += [pnp_cluster(name, emitter) for name, emitter in CLUSTERS.items()]
    build(cells, folder)
    return folder / "gds"


# resistor arrays

@pytest.mark.magic
@pytest.mark.parametrize("name", RESISTORS)
def test_resistor_array_holds_every_invariant(built, name):
    layout = read(built / f"{name}.gds")
    assert invariants.check(layout) == []
    group, = report(layout)["groups"]
    assert sorted((device["name"], device["units"]) for device in group["devices"]) == [("res A1 / A2", 2),
                                                                                       ("res B1 / B2", 2)]
    assert all((row["dummies_left"], row["dummies_right"]) == (1, 1) for row in group["rows"])
    assert layout.routes["A1"] == layout.routes["B1"] and layout.routes["A2"] == layout.routes["B2"]


@pytest.mark.magic
def test_resistor_centroid_by_hand(built):
    # drawn bodies of AB/BA with a dummy at each end, top row first: d A B d / d B A d
    drawn = res_array("rp_ab_ba_0p35", 350, 5000, 2, "AB/BA", 1)
    bodies = sorted((rect for rect in drawn.rects if rect.layer == "uhrpoly"), key=lambda rect: (-rect.y0, rect.x0))
    centres = [((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2) for rect in bodies]
    by_hand = {"res A1 / A2": (centres[1], centres[6]), "res B1 / B2": (centres[2], centres[5])}
    group, = report(read(built / "rp_ab_ba_0p35.gds"))["groups"]
    for device in group["devices"]:
        first, second = by_hand[device["name"]]
        assert device["centroid_nm"] == pytest.approx([(first[0] + second[0]) / 2, (first[1] + second[1]) / 2], abs=1)


@pytest.mark.magic
def test_permuted_resistor_pattern_fails_centroid(built):
    # ABBA to AABB moves A left and B right by two segment pitches of 0.83 um
    misses = invariants.centroid(read(built / "rp_aabb.gds"))
    assert len(misses) == 1 and "1660.0 nm apart in x" in misses[0]


@pytest.mark.magic
def test_resistor_ring_deleted_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built / "rp_abba_0p35.gds"))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    top.shapes(layout.layer(*TAP)).clear()
    layout.write(str(tmp_path / "rp_abba_0p35.gds"))
    misses = invariants.rings(read(tmp_path / "rp_abba_0p35.gds"))
    assert sum("res segment" in miss and "lies in no closed p+ ring" in miss for miss in misses) == 6


def test_resistor_subcircuit():
    text = netlist.render(res_array("rp_net", 690, 5000, 4, "ABCCBA/ACBBCA", 1))
    lines = text.splitlines()
    assert lines[1] == ".subckt rp_net A1 A2 B1 B2 C1 C2 BODY"
    segments = [line for line in lines if line.startswith("X")]
    assert len(segments) == 3 * 4 + 2 * 2
    assert all(line.endswith("sky130_fd_pr__res_xhigh_po_0p69 l=5") for line in segments)
    assert [line.split()[1:3] for line in segments[:4]] == [["A1", "A_1"], ["A_1", "A_2"], ["A_2", "A_3"],
                                                              ["A_3", "A2"]]
    assert [line.split()[1:4] for line in segments[-4:]] == [["BODY", "BODY", "BODY"]] * 4
    assert " m=" not in text


# pnp clusters

@pytest.mark.magic
@pytest.mark.parametrize("name", CLUSTERS)
def test_pnp_cluster_holds_every_invariant(built, name):
    layout = read(built / f"{name}.gds")
    assert invariants.check(layout) == []
    group, = report(layout)["groups"]
    devices = {device["name"]: device for device in group["devices"]}
    assert {name: device["units"] for name, device in devices.items()} == {"pnp EA / B": 8, "pnp EB / B": 1}
    assert devices["pnp EA / B"]["centroid_nm"] == devices["pnp EB / B"]["centroid_nm"]
    assert layout.rings["n"] and len(layout.rings["n"]) == 9


@pytest.mark.parametrize("emitter, model", [(680, "W0p68L0p68"), (3400, "W3p40L3p40")])
def test_pnp_subcircuit(emitter, model):
    lines = netlist.render(pnp_cluster("rp_net", emitter)).splitlines()
    units = [line.split() for line in lines if line.startswith("X")]
    assert lines[1] == ".subckt rp_net EA EB B C"
    assert [unit[1:4] for unit in units].count(["C", "B", "EA"]) == 8
    assert [unit[1:4] for unit in units].count(["C", "B", "EB"]) == 1
    assert {unit[4] for unit in units} == {f"sky130_fd_pr__pnp_05v5_{model}"}


# strings and clusters of units made up here

def segment(x, ends, y=0):
    return Unit("res", (x, y, x + 350, y + 5000), ends)


def test_strings_join_through_unlabelled_nets_only():
    # A1 - n1 - A2 and, sharing the labelled MID, MID - n2 - B2
    units = [segment(0, ("A1", "n1")), segment(830, ("n1", "MID")), segment(1660, ("MID", "n2")),
             segment(2490, ("n2", "B2")), segment(3320, ("BODY", "BODY"))]
    joined = strings(units, {"A1", "MID", "B2", "BODY"})
    assert [unit.string for unit in joined] == [("A1", "MID")] * 2 + [("B2", "MID")] * 2 + [()]


def test_strings_keep_rows_apart_in_one_group():
    # two rows 12 um apart, each segment strung to one in the other row
    units = strings([segment(0, ("A1", "n1")), segment(830, ("B1", "n2")),
                     segment(830, ("n1", "A2"), y=12000), segment(0, ("n2", "B2"), y=12000)], {"A1", "A2", "B1", "B2"})
    group, = groups(units)
    assert invariants.centroid(Layout("made", units, {})) == []
    assert len(group.devices) == 2


@pytest.mark.parametrize("b1, fails", [(1005, False), (1010, True)], ids=["one_grid_longer", "two_grids_longer"])
def test_resistor_ends_are_a_pair_of_routes(b1, fails):
    units = strings([segment(0, ("A1", "n1")), segment(830, ("B1", "n2")), segment(1660, ("n2", "B2")),
                     segment(2490, ("n1", "A2"))], {"A1", "A2", "B1", "B2"})
    routes = {"A1": 1000, "B1": b1, "A2": 2000, "B2": 2000, "n1": 3000, "n2": 800}
    misses = invariants.routes(Layout("made", units, routes))
    assert misses == ([f"route: A1 is 1000 nm and B1 is {b1} nm"] if fails else [])


def test_emitters_of_a_cluster_are_no_pair_of_routes():
    units = [Unit("pnp", (x, 0, x + 680, 680), ("EB" if x == 2310 else "EA", "B")) for x in range(0, 6930, 2310)]
    assert invariants.routes(Layout("made", units, {"EA": 9000, "EB": 1000, "B": 5000})) == []


# inputs that must fail

BAD = {
    "unmodelled_width": (lambda: res_array("bad", 500, 5000, 2, "ABBA"), tech.TechError, "widths of 350"),
    "short_segment": (lambda: res_array("bad", 350, 400, 2, "ABBA"), tech.TechError, "at least 500"),
    "unknown_letter": (lambda: res_array("bad", 350, 5000, 2, "ABZA"), PatternError, "knows only"),
    "uneven_count": (lambda: res_array("bad", 350, 5000, 2, "ABBAA"), PatternError, "places 3 segments"),
    "skipped_row": (lambda: res_array("bad", 350, 5000, 2, "AB/CC/BA"), PatternError, "skips a row"),
    "even_middle_row": (lambda: res_array("bad", 350, 5000, 6, "ABBA/AABB/ABBA"), PatternError, "odd count"),
    "unmodelled_emitter": (lambda: pnp_cluster("bad", 1000), tech.TechError, "680 or 3400"),
    "b_off_centre": (lambda: pnp_cluster("bad", 680, "ABA/AAA/AAA"), PatternError, "eight A round one B"),
    "two_b": (lambda: pnp_cluster("bad", 680, "AAA/BBA/AAA"), PatternError, "eight A round one B"),
    "wide_cluster": (lambda: pnp_cluster("bad", 680, "AAAA/ABAA/AAAA"), PatternError, "eight A round one B"),
    "unknown_pnp_letter": (lambda: pnp_cluster("bad", 680, "AAA/ACA/AAA"), PatternError, "knows only"),
    "unknown_resistor": (lambda: tech.device("res_nokit"), tech.TechError, "unknown device"),
    "unknown_pnp": (lambda: tech.device("pnp_nokit"), tech.TechError, "unknown device"),
}


@pytest.mark.parametrize("make, error, words", BAD.values(), ids=BAD)
def test_bad_input(make, error, words):
    with pytest.raises(error, match=words):
        make()
