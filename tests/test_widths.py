import pytest

from amprect import netlist
from amprect.primitives.cross_coupled import cross_coupled
from amprect.primitives.mos import STEP, mos_row, row_units, step_columns
from amprect.tech import TechError


def test_equal_widths_have_no_steps():
    _, plan = row_units("AB", 2000, 2, 1)
    assert step_columns(plan) == set()


def test_step_where_widths_change():
    _, plan = row_units("AB", {"A": 1000, "B": 2000}, 2, 1)
    assert step_columns(plan) == {3}


def test_dummies_take_their_neighbour_width():
    _, plan = row_units("AB", {"A": 1000, "B": 2000}, 2, 2)
    assert [unit.width for unit in plan] == [1000, 1000, 1000, 2000, 2000, 2000]


def test_missing_letter_width():
    with pytest.raises(TechError, match="no finger width for B"):
        mos_row("row", "pfet_01v8", {"A": 1000}, 150, 2, "AB", 1)


def test_narrow_letter_under_kit_minimum():
    with pytest.raises(TechError, match="under the kit minimum"):
        mos_row("row", "pfet_01v8", {"A": 400, "B": 2000}, 150, 2, "AB", 1)


def test_step_column_widened():
    plain = mos_row("row", "pfet_01v8", 2000, 150, 2, "AB", 1).info["columns"]
    stepped = mos_row("row", "pfet_01v8", {"A": 1000, "B": 2000}, 150, 2, "AB", 1).info["columns"]
    gaps = [after - before for before, after in zip(stepped, stepped[1:])]
    plain_gaps = [after - before for before, after in zip(plain, plain[1:])]
    assert gaps[2] - plain_gaps[2] == STEP // 2
    assert gaps[3] - plain_gaps[3] == STEP // 2
    assert gaps[0] == plain_gaps[0] and gaps[-1] == plain_gaps[-1]


def test_netlist_carries_each_width():
    row = mos_row("row", "pfet_01v8", {"A": 1000, "B": 2000}, 150, 2, "AB", 1)
    text = netlist.render(row)
    assert text.count("w=1 ") == 3
    assert text.count("w=2 ") == 3


def test_pair_rows_stay_in_line():
    pair = cross_coupled("pair", 1000, {"A": 1000, "B": 2000}, 150, 2, "ABBA", 1)
    n_columns = pair.info["n"].info["columns"]
    p_columns = pair.info["p"].info["columns"]
    assert n_columns == p_columns
