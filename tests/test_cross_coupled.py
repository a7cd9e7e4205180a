import pytest

from amprect import netlist
from amprect.pattern import PatternError
from amprect.primitives.cross_coupled import cross_coupled
from amprect.primitives.mos import mos_row
from amprect.tech import TechError


def test_single_gate_units_sit_on_islands():
    row = mos_row("row", "nfet_01v8", 1000, 150, 1, "ABBA", 1)
    assert row.info["column_nets"] == ["S", "S", "DA", "DB", "S", "DB", "DA", "S", "S"]
    assert row.info["breaks"] == {2, 4}
    columns = row.info["columns"]
    gaps = [after - before for before, after in zip(columns, columns[1:])]
    assert gaps[0] == gaps[1] == 430 and gaps[2] == 560


def test_two_gate_units_share_their_diffusion():
    row = mos_row("row", "nfet_01v8", 1000, 150, 2, "ABBA", 1)
    assert row.info["breaks"] == set()
    assert row.info["column_nets"] == ["S", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "S", "S"]


@pytest.mark.parametrize("pattern", ["A", "ABA", "ABBBA"])
def test_single_gate_unit_without_a_source_side(pattern):
    with pytest.raises(PatternError, match="one gate"):
        mos_row("row", "nfet_01v8", 1000, 150, 1, pattern, 1)


def test_odd_fingers_over_one():
    with pytest.raises(TechError, match="1 or an even count"):
        mos_row("row", "nfet_01v8", 1000, 150, 3, "AB", 1)


def test_track_order_must_name_the_joined_nets():
    with pytest.raises(PatternError, match="track order"):
        mos_row("row", "nfet_01v8", 1000, 150, 1, "ABBA", 1, track_order=["DA", "DB"])


@pytest.mark.parametrize("pattern", ["AB", "AABB", "ABAB"])
def test_pair_takes_only_centroid_patterns(pattern):
    with pytest.raises(PatternError, match="ABBA or BAAB"):
        cross_coupled("pair", 1000, 2000, 150, 2, pattern, 1)


def test_pair_splits_an_even_finger_count():
    with pytest.raises(TechError, match="not even"):
        cross_coupled("pair", 1000, 2000, 150, 3, "ABBA", 1)


def test_pfet_row_takes_the_swapped_pattern():
    pair = cross_coupled("pair", 1000, 2000, 150, 2, "ABBA", 1)
    assert pair.info["n"].info["pattern"] == "ABBA"
    assert pair.info["p"].info["pattern"] == "BAAB"
    assert pair.info["n"].info["columns"] == pair.info["p"].info["columns"]


def test_netlist_has_two_gates_a_device():
    pair = cross_coupled("pair", 1000, 2000, 150, 2, "ABBA", 1)
    lines = [line.split() for line in netlist.render(pair).splitlines() if line.startswith("X")]
    row = [words[1:4] for words in lines if words[-3] == "sky130_fd_pr__nfet_01v8"]
    assert sorted(map(tuple, row)) == sorted([("DA", "GA", "S"), ("DA", "GA", "S"), ("DB", "GB", "S"),
                                              ("DB", "GB", "S"), ("S", "S", "S"), ("S", "S", "S")])
