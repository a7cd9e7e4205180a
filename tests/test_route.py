import pytest

from amprect.geometry import Cell, Rect
from amprect.route import strap, via_stack


def test_metal1_to_metal3():
    cell = Cell("stack")
    via_stack(cell, 1000, 2000, "metal1", "metal3")
    pads = [rect for rect in cell.rects if rect.layer.startswith("metal")]

    assert sorted(rect.layer for rect in cell.rects) == ["metal1", "metal2", "metal3", "via1", "via2"]
    assert {rect.center for rect in cell.rects} == {(1000, 2000)}
    assert all((rect.width, rect.height) == (600, 600) for rect in pads)


@pytest.mark.parametrize("low, high", [("metal3", "metal1"), ("metal2", "metal2")], ids=["reversed", "equal"])
def test_stack_must_climb(low, high):
    cell = Cell("stack")
    with pytest.raises(ValueError, match="runs up"):
        via_stack(cell, 0, 0, low, high)
    assert cell.rects == []


def test_strap_corners_in_any_order():
    cell = Cell("straps")
    strap(cell, "metal3", 500, 900, -100, 200)

    assert cell.rects == [Rect("metal3", -100, 200, 500, 900)]
