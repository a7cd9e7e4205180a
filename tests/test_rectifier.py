import pytest

from amprect import netlist
from amprect.blocks.rectifier import rectifier
from amprect.build import build
from amprect.geometry import Rect
from amprect.sizing.rectifier import size

SIZE = size()


@pytest.fixture(scope="module")
def cell():
    return rectifier()


@pytest.fixture(scope="module")
def spice(cell):
    return netlist.render(cell)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("rectifier")
    build([rectifier()], out)
    return out


def subcircuits(text):
    """Body lines of every .subckt in the text, split into words, by name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            body = found.setdefault(words[1], [])
        elif words[0] != ".ends":
            body.append(words)
    return found


def placed(cell, name):
    return [inst.bbox() for inst in cell.instances if inst.cell.name == name]


def strap_under(cell, text):
    """The widest metal 3 shape under a label."""
    spot = next(label.rect for label in cell.labels if label.text == text)
    under = [rect for rect in cell.rects if rect.layer == "metal3" and rect.x0 <= spot.x0 and rect.x1 >= spot.x1
             and rect.y0 <= spot.y0 and rect.y1 >= spot.y1]
    return max(under, key=lambda rect: rect.width)


# sizes into the generators

def test_stages_sized(cell):
    stage = SIZE.stage
    for drawn in cell.info["stages"]:
        pair = drawn.info["pair"].info
        cap = drawn.info["cap"].info

        assert drawn.info["size"] == stage
        assert (pair["n"].info["w"], pair["p"].info["w"]) == (stage.n_width, stage.p_width)
        assert (cap["w"], cap["l"], cap["units"], cap["pattern"]) == (
            stage.cap_unit, stage.cap_unit, stage.cap_units, stage.cap_pattern)


def test_store_sized(cell):
    store = cell.info["store"].info

    assert (store["w"], store["l"]) == (SIZE.store_unit, SIZE.store_unit)
    assert store["units"] == SIZE.store_units
    assert store["pattern"] == SIZE.store_pattern


# netlist

def test_store_units_in_netlist(spice):
    side = f"{SIZE.store_unit / 1000:g}"
    units = subcircuits(spice)["cstore"]

    assert len(units) == 20
    assert all(words[1:] == ["TOP", "BOTTOM", "sky130_fd_pr__cap_mim_m3_1", f"w={side}", f"l={side}"]
               for words in units)


def test_each_subcircuit_once(spice):
    names = [line.split()[1] for line in spice.splitlines() if line.startswith(".subckt")]

    assert len(names) == len(set(names))


def test_top_wiring(spice):
    lines = spice.splitlines()

    assert ".subckt rectifier RFP RFN VOUT VSS" in lines
    assert subcircuits(spice)["rectifier"] == [
        ["Xs1", "RFP", "RFN", "VSS", "VMID", "VSS", "rect_stage"],
        ["Xs2", "RFP", "RFN", "VMID", "VOUT", "VMID", "rect_stage_dnw"],
        ["Xci", "VMID", "VSS", "cstore"],
        ["Xcl", "VOUT", "VSS", "cstore"],
    ]


def test_no_multiplier(spice):
    assert "m=" not in spice


def test_repeated_subcircuit_dropped():
    text = "\n".join([
        "* a: first", ".subckt a P", "R1 P 0 1", ".ends a",
        "* a: again", ".subckt a P", "R1 P 0 1", ".ends a",
        ".subckt b P", "Xa P a", ".ends b",
    ])

    assert netlist._unique_subcircuits(text).splitlines() == [
        "* a: first", ".subckt a P", "R1 P 0 1", ".ends a", ".subckt b P", "Xa P a", ".ends b"]


# floorplan, in nm

def test_area(cell):
    x0, y0, x1, y1 = cell.bbox()
    assert (x1 - x0) * (y1 - y0) / 1e6 < 30000


def test_stage2_above_stage1(cell):
    [first] = placed(cell, "rect_stage")
    [second] = placed(cell, "rect_stage_dnw")
    assert second[1] > first[3]


def test_store_below_stages(cell):
    [first] = placed(cell, "rect_stage")
    stores = placed(cell, "cstore")

    assert len(stores) == 2
    assert all(store[3] < first[1] for store in stores)


def test_rf_straps_mirrored(cell):
    center = cell.info["stages"][0].info["pair"].info["center"]
    rfp, rfn = strap_under(cell, "RFP"), strap_under(cell, "RFN")

    assert rfp.width == 2000
    assert Rect("metal3", 2 * center - rfp.x1, rfp.y0, 2 * center - rfp.x0, rfp.y1) == rfn


def test_labels(cell):
    assert cell.ports() == ["RFP", "RFN", "VOUT", "VSS"]
    assert [label.text for label in cell.labels if not label.port] == ["VMID"]


# Magic

@pytest.mark.magic
def test_views_written(built):
    for folder in ("mag", "gds", "spice"):
        assert (built / folder / f"rectifier.{folder}").is_file()


@pytest.mark.magic
def test_no_kit_cell_in_tcl(built):
    scripts = sorted((built / "tcl").glob("*.tcl"))

    assert "rectifier.tcl" in [path.name for path in scripts]
    assert [path.name for path in scripts if "sky130_fd_" in path.read_text()] == []
