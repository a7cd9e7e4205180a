import pytest

from amprect import magic
from amprect.build import cells, samples
from amprect.geometry import Cell, Rect


def every_cell():
    for top in list(samples().values()) + list(cells().values()):
        yield from top.subcells() + [top]


def test_no_kit_cell_named():
    named = [cell.name for cell in every_cell() if "sky130_fd_" in magic.script(cell)]
    assert named == []


def test_kit_cell_name_refused():
    with pytest.raises(magic.MagicError, match="kit cell"):
        magic.script(Cell("sky130_fd_pr__nokit_cell"))


def test_kit_cell_child_refused():
    parent = Cell("parent")
    parent.instance(Cell("sky130_fd_pr__nokit_cell"))
    with pytest.raises(magic.MagicError, match="kit cell"):
        magic.script(parent)


def test_unknown_layer_refused():
    cell = Cell("odd_layer")
    cell.add(Rect("nokit_layer", 0, 0, 1000, 1000))
    with pytest.raises(magic.MagicError, match="unknown layers: nokit_layer"):
        magic.script(cell)
