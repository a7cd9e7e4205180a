import pytest

from amprect.geometry import Cell, Rect


def leaf(layer="metal1"):
    cell = Cell("leaf")
    cell.add(Rect(layer, 0, 0, 1000, 1000))
    return cell


def test_name_clash():
    top = Cell("top")
    top.instance(leaf("metal1"))
    top.instance(leaf("metal2"), 2000, 0)
    with pytest.raises(ValueError, match="both named leaf"):
        top.subcells()


def test_name_clash_in_different_parents():
    top = Cell("top")
    for index, layer in enumerate(("metal1", "metal2")):
        parent = Cell(f"parent{index}")
        parent.instance(leaf(layer))
        top.instance(parent, 3000 * index, 0)
    with pytest.raises(ValueError, match="both named leaf"):
        top.subcells()


def test_identical_cells_listed_once():
    top = Cell("top")
    top.instance(leaf())
    top.instance(leaf(), 2000, 0)

    assert [cell.name for cell in top.subcells()] == ["leaf"]


def test_pin_draws_its_patch():
    cell = Cell("pins")
    cell.pin("A", "metal2", 1000, 500)
    patch = Rect("metal2", 900, 400, 1100, 600)

    assert cell.rects == [patch]
    assert cell.labels[0].rect == patch


def test_pin_numbers_count_up():
    cell = Cell("pins")
    cell.pin("A", "metal1", 0, 0)
    cell.label("NET", Rect("metal1", 0, 0, 200, 200))
    cell.pin("B", "metal1", 1000, 0)

    assert [(label.text, label.port) for label in cell.labels] == [("A", 1), ("NET", 0), ("B", 2)]
    assert cell.ports() == ["A", "B"]
