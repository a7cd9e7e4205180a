import math
import subprocess
import sys
from pathlib import Path

import pytest
from pytest import approx

from amprect.sizing.rectifier import estimates, pattern, unit_side

ROOT = Path(__file__).resolve().parents[1]

# by hand, next to the rounded figure of the design note
HAND = {
    "cc_reactance": ("cc_ohms", 1 / (2 * math.pi * 880e6 * 0.2e-12), 904),
    "load_current": ("load_amps", 1.8 / 50e3, 36e-6),
    "ripple_minimum": ("store_min_farads", 36e-6 / (2 * 880e6 * 0.020), 1.02e-12),
    "amplitude": ("amplitude_volts", math.sqrt(8 * 376.3 * 1e-4 / 0.14), 1.47),
}


def mim_farads(side, units):
    # 2 fF/um2 over the area and 0.19 fF/um round the edge
    side_um = side / 1000
    return units * (2.0 * side_um**2 + 0.19 * 4 * side_um) * 1e-15


@pytest.mark.parametrize("key, by_hand, rounded", HAND.values(), ids=HAND)
def test_hand_figure(key, by_hand, rounded):
    assert by_hand == approx(rounded, rel=0.01)
    assert estimates()[key] == approx(by_hand, rel=0.01)


@pytest.mark.parametrize("farads, units", [(4e-12, 20), (0.2e-12, 4)], ids=["store", "coupling"])
def test_unit_side_gives_capacitance(farads, units):
    side = unit_side(farads, units)

    assert side % 5 == 0
    assert mim_farads(side, units) == approx(farads, rel=0.005)


PAST_GRID = {
    "on_grid": (4810, 4810),
    "one_nm_past": (4811, 4815),
    "fraction_past": (4810.2, 4815),
}


@pytest.mark.parametrize("exact, side", PAST_GRID.values(), ids=PAST_GRID)
def test_unit_side_rounds_up(exact, side):
    assert unit_side(mim_farads(exact, 4), 4) == side


def test_store_pattern():
    assert pattern(20, 4) == "AAAA/AAAA/AAAA/AAAA/AAAA"


def test_pattern_with_short_row():
    with pytest.raises(ValueError, match="do not fill rows of 3"):
        pattern(20, 3)


def test_table_from_command_line():
    result = subprocess.run([sys.executable, "-m", "amprect.sizing.rectifier"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0

    guess = next(line for line in result.stdout.splitlines() if line.startswith("open-circuit amplitude"))
    assert guess.split()[-2:] == ["1.47", "V"]
