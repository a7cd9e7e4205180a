import klayout.db as kdb
import pytest

from amprect.build import build, samples

SAMPLES = samples()

# hand count: units times fingers plus one gate per dummy
HAND_COUNT = {
    "sample_nrow": 10,     # ABBA, 2 fingers, 1 dummy each end
    "sample_prow": 8,      # AB, 2 fingers, 2 dummies each end
    "sample_xc": 12,       # ABBA, 2 fingers a device, 1 dummy each end, in both rows
    "sample_xc4_dnw": 24,  # BAAB, 4 fingers a device, 2 dummies each end, in both rows
    "sample_single": 6,    # ABBA, 1 finger a unit, 1 dummy each end
    "sample_mim": 4,       # AA/AA
    "sample_ring": 0,
    "sample_res": 8,       # AB/BA, 2 segments a resistor, 1 dummy each end of both rows
    "sample_pnp": 9,       # AAA/ABA/AAA
    "sample_pair": 10,     # ABBA, 2 fingers a unit, 1 dummy each end
    "sample_mirror": 22,   # ABCBA, 4 fingers a unit, 1 dummy each end
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folders = {}

    def folder(name):
        if name not in folders:
            out = tmp_path_factory.mktemp(name)
            build([SAMPLES[name]], out)
            folders[name] = out
        return folders[name]

    return folder


def spice_text(built, name):
    return (built(name) / "spice" / f"{name}.spice").read_text()


def netlist_devices(text):
    count = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and any(word.startswith("sky130_fd_pr__") for word in words):
            count += 1
    return count


def layout_devices(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def shapes(layer, datatype):
        return kdb.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    # gates are poly over diffusion, MiM units are capm, resistor bodies are poly under the resistor marker
    # and the xhigh_po implant, emitters are p+ diffusion in n-well under the pnp marker
    gates = shapes(66, 20) & shapes(65, 20)
    units = shapes(89, 44).merged()
    bodies = (shapes(66, 20) & shapes(66, 13) & shapes(79, 20)).merged()
    emitters = (shapes(65, 20) & shapes(94, 20) & shapes(64, 20) & shapes(82, 44)).merged()
    return gates.count() + units.count() + bodies.count() + emitters.count()


@pytest.mark.magic
@pytest.mark.parametrize("name", SAMPLES)
def test_views_written(built, name):
    out = built(name)
    for folder in ("mag", "gds", "spice"):
        assert (out / folder / f"{name}.{folder}").is_file()


@pytest.mark.magic
@pytest.mark.parametrize("name", SAMPLES)
def test_subckt(built, name):
    lines = spice_text(built, name).splitlines()
    assert any(line.split()[:2] == [".subckt", name] for line in lines if line.strip())
    assert f".ends {name}" in lines


@pytest.mark.magic
@pytest.mark.parametrize("name", SAMPLES)
def test_netlist_matches_layout(built, name):
    assert netlist_devices(spice_text(built, name)) == layout_devices(built(name) / "gds" / f"{name}.gds")


@pytest.mark.magic
@pytest.mark.parametrize("name, count", HAND_COUNT.items())
def test_hand_count(built, name, count):
    assert netlist_devices(spice_text(built, name)) == count
