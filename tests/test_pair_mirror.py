import klayout.db as db
import pytest

from amprect import netlist
from amprect.build import build
from amprect.geometry import Cell, Rect
from amprect.pattern import PatternError
from amprect.primitives.mirror import current_mirror
from amprect.primitives.pair import matched_pair, route_lengths
from amprect.tech import TechError
from amprect.verify import invariants
from amprect.verify.layout import read

LVTN = (125, 44)
DNWELL = (64, 18)

PAIRS = {
    "tp_abba": ("nfet_01v8", 2000, 500, 2, "ABBA", 1, "substrate"),
    "tp_baab_lvt_dnw": ("nfet_01v8_lvt", 1000, 150, 4, "BAAB", 2, "dnwell"),
    "tp_p_lvt": ("pfet_01v8_lvt", 1500, 350, 1, "ABBAABBA", 1, "substrate"),
}
MIRRORS = {
    "tm_abba": ("nfet_01v8", 1000, 500, 2, "ABBA", 1, "substrate"),
    "tm_abcba_lvt": ("pfet_01v8_lvt", 2000, 1000, 4, "ABCBA", 1, "substrate"),
    "tm_bc_dnw": ("nfet_01v8", 1000, 300, 4, "ABCCBA", 1, "dnwell"),
}


def pair(name):
    return matched_pair(name, *PAIRS[name])


def mirror(name):
    return current_mirror(name, *MIRRORS[name])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_mirror")
    cells = [pair(name) for name in PAIRS] + [mirror(name) for name in MIRRORS]
    build(cells, folder)
    return folder


def shapes(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def subckt_ports(text, name):
    line = next(line for line in text.splitlines() if line.split()[:2] == [".subckt", name])
    return line.split()[2:]


# drawn and traced by Magic and KLayout

@pytest.mark.magic
@pytest.mark.parametrize("name", list(PAIRS) + list(MIRRORS))
def test_every_invariant_holds(built, name):
    layout = read(built / "gds" / f"{name}.gds")
    assert invariants.check(layout) == []


@pytest.mark.magic
@pytest.mark.parametrize("name", PAIRS)
def test_pair_nets_have_equal_routes(built, name):
    routes = read(built / "gds" / f"{name}.gds").routes
    assert routes["DA"] == routes["DB"]
    assert routes["GA"] == routes["GB"]


@pytest.mark.magic
@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_gates_all_reach_the_reference_drain(built, name):
    layout = read(built / "gds" / f"{name}.gds")
    devices = [unit for unit in layout.units if not unit.dummy]
    assert {unit.terminals[0] for unit in devices} == {"DA"}
    assert any("DA" in unit.terminals[1:] for unit in devices)


@pytest.mark.magic
def test_mirror_output_routes(built):
    # with B alone the report pairs the reference net with DB; B and C of equal count are balanced too
    routes = read(built / "gds" / "tm_abba.gds").routes
    assert routes["DA"] == routes["DB"]
    routes = read(built / "gds" / "tm_bc_dnw.gds").routes
    assert routes["DB"] == routes["DC"]


@pytest.mark.magic
@pytest.mark.parametrize("name", ["tp_baab_lvt_dnw", "tp_p_lvt", "tm_abcba_lvt"])
def test_lvt_implant_covers_every_gate(built, name):
    path = built / "gds" / f"{name}.gds"
    gates = read(path).units
    implant = shapes(path, LVTN)
    assert gates and all(not implant.covering(db.Region(db.Box(*unit.box))).is_empty() for unit in gates)


@pytest.mark.magic
def test_standard_device_has_no_lvt_implant(built):
    assert shapes(built / "gds" / "tp_abba.gds", LVTN).is_empty()


@pytest.mark.magic
@pytest.mark.parametrize("name", ["tp_baab_lvt_dnw", "tm_bc_dnw"])
def test_deep_nwell_option(built, name):
    assert not shapes(built / "gds" / f"{name}.gds", DNWELL).is_empty()
    assert subckt_ports((built / "spice" / f"{name}.spice").read_text(), name)[-1] == "WELL"


@pytest.mark.magic
@pytest.mark.parametrize("name", list(PAIRS) + list(MIRRORS))
def test_layout_ports_match_the_subcircuit(built, name):
    cell = pair(name) if name in PAIRS else mirror(name)
    text = (built / "spice" / f"{name}.spice").read_text()
    assert cell.ports() == subckt_ports(text, name)


# netlists

def test_pair_netlist():
    text = netlist.render(pair("tp_abba"))
    assert subckt_ports(text, "tp_abba") == ["DA", "DB", "GA", "GB", "S", "BODY"]
    assert "X1 DA GA DB GB S BODY tp_abba_row" in text.splitlines()
    assert subckt_ports(netlist.render(pair("tp_baab_lvt_dnw")), "tp_baab_lvt_dnw")[-1] == "WELL"


def test_mirror_netlist_ties_every_gate_to_the_reference():
    text = netlist.render(mirror("tm_abcba_lvt"))
    assert subckt_ports(text, "tm_abcba_lvt") == ["DA", "DB", "DC", "S", "BODY"]
    assert "X1 DA DA DB DA DC DA S BODY tm_abcba_lvt_row" in text.splitlines()
    assert "B:A = 1:1, C:A = 1:2" in text
    assert "m=" not in text
    assert all("sky130_fd_pr__pfet_01v8_lvt" in line for line in text.splitlines()
               if line.startswith("X") and "_row" not in line)


def test_mirror_ratio_by_letter_count():
    cell = current_mirror("ratio", "nfet_01v8", 1000, 150, 4, "ABBCBBA", 1)
    assert cell.info["ratios"] == {"B": "2:1", "C": "1:2"}
    assert cell.info["outputs"] == ["B", "C"]


def test_route_lengths_by_hand():
    # one net: a 2 um met1 strap and a 1 um met2 strap joined by a via; a 2.5 um met1 strap on its own
    cell = Cell("hand")
    cell.add(Rect("metal1", 0, 0, 2000, 300), Rect("via1", 1700, 20, 1960, 280),
             Rect("metal2", 1700, 0, 1960, 1000), Rect("metal1", 0, 1000, 2500, 1300))
    assert route_lengths(cell, {"one": ("m2", 1800, 500), "two": ("m1", 100, 1100)}) == {"one": 3000, "two": 2500}


# bad input

BAD = {
    "c_in_pair": (lambda: matched_pair("bad", "nfet_01v8", 1000, 150, 2, "ABCBA", 1), PatternError, "knows only AB"),
    "pair_without_b": (lambda: matched_pair("bad", "nfet_01v8", 1000, 150, 2, "AA", 1), PatternError, "both A and B"),
    "pair_unequal": (lambda: matched_pair("bad", "nfet_01v8", 1000, 150, 2, "ABBBA", 1), PatternError, "as many"),
    "mirror_without_a": (lambda: current_mirror("bad", "nfet_01v8", 1000, 150, 2, "BCCB", 1), PatternError,
                         "reference A"),
    "mirror_without_b": (lambda: current_mirror("bad", "nfet_01v8", 1000, 150, 2, "AA", 1), PatternError,
                         "output B"),
    "letter_d": (lambda: current_mirror("bad", "nfet_01v8", 1000, 150, 4, "ABDBA", 1), PatternError,
                 "knows only ABC"),
    "narrow": (lambda: matched_pair("bad", "nfet_01v8", 300, 150, 2, "ABBA", 1), TechError, "under the kit minimum"),
    "narrow_lvt": (lambda: current_mirror("bad", "nfet_01v8_lvt", 400, 150, 2, "ABBA", 1), TechError,
                   "width 400 nm is under"),
    "short": (lambda: current_mirror("bad", "nfet_01v8", 1000, 100, 2, "ABBA", 1), TechError, "length .* under"),
    "short_lvt_pfet": (lambda: matched_pair("bad", "pfet_01v8_lvt", 1000, 300, 2, "ABBA", 1), TechError,
                       "length 300 nm is under the kit minimum of 350"),
    "unknown_device": (lambda: matched_pair("bad", "nfet_nokit", 1000, 150, 2, "ABBA", 1), TechError,
                       "unknown device"),
    "not_a_fet": (lambda: current_mirror("bad", "cap_mim_m3_1", 1000, 1000, 2, "ABBA", 1), TechError,
                  "not drawn as a matched device"),
    "dnwell_pfet": (lambda: matched_pair("bad", "pfet_01v8", 1000, 150, 2, "ABBA", 1, "dnwell"), TechError,
                    "for nfets"),
    "dnwell_pfet_mirror": (lambda: current_mirror("bad", "pfet_01v8_lvt", 1000, 350, 2, "ABBA", 1, "dnwell"),
                           TechError, "for nfets"),
    "width_per_letter": (lambda: matched_pair("bad", "nfet_01v8", {"A": 1000, "B": 2000}, 150, 2, "ABBA", 1),
                         TechError, "one finger width"),
}


@pytest.mark.parametrize("make, error, words", BAD.values(), ids=BAD)
def test_bad_input(make, error, words):
    with pytest.raises(error, match=words):
        make()
