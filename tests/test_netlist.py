import pytest

from amprect import netlist
from amprect.blocks.rect_stage import rect_stage


@pytest.fixture(params=["substrate", "dnwell"])
def stage(request):
    return netlist.render(rect_stage(request.param))


def subcircuits(text):
    """Ports and body lines of every .subckt in the text, by name."""
    found = {}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            lines = []
            found[words[1]] = (words[2:], lines)
        elif words[0] != ".ends":
            lines.append(words)
    return found


def connections(words, found):
    """Net on each port of the subcircuit that an X line instantiates."""
    nets = [word for word in words[1:] if "=" not in word]
    ports, _ = found[nets[-1]]
    return dict(zip(ports, nets[:-1]))


def test_caps_top_plate_first(stage):
    lines = stage.splitlines()
    assert any(line.startswith("Xcp N1 RFP ") for line in lines)
    assert any(line.startswith("Xcn N2 RFN ") for line in lines)


def test_mim_units_top_plate_first(stage):
    found = subcircuits(stage)
    units = [words for _, body in found.values() for words in body if "sky130_fd_pr__cap_mim_m3_1" in words]

    assert found["cc"][0] == ["TOP", "BOTTOM"]
    assert len(units) == 4
    assert all(words[1:3] == ["TOP", "BOTTOM"] for words in units)


def test_no_multiplier(stage):
    assert "m=" not in stage


def test_pair_cross_coupled(stage):
    found = subcircuits(stage)
    xpair = next(words for _, body in found.values() for words in body if words[0] == "Xpair")
    pair = xpair[-1]
    rows = found[pair][1]

    assert connections(xpair, found)["N1"] == "N1"
    assert connections(xpair, found)["N2"] == "N2"
    assert len(rows) == 2
    for words in rows:
        wiring = connections(words, found)
        assert (wiring["DA"], wiring["GA"]) == ("N1", "N2")
        assert (wiring["DB"], wiring["GB"]) == ("N2", "N1")
