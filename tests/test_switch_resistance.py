import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from amprect.sizing.rectifier import N_WIDTH, P_WIDTH, estimates

DECK = Path(__file__).parent / "cases" / "switch_resistance.sp"


def simulate(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    deck = tmp_path / "switch.sp"
    deck.write_text(DECK.read_text().replace("{pdk_root}", root).replace("{n_width}", f"{N_WIDTH:g}")
                    .replace("{p_width}", f"{P_WIDTH:g}"))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+_ohms) = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE))
    if result.returncode or len(figures) != 2:
        pytest.fail(f"ngspice gave no switch resistance:\n{result.stdout[-800:]}{result.stderr[-800:]}")
    return {name: float(value) for name, value in figures.items()}


def test_square_law_against_ngspice(tmp_path):
    # The square law leaves out velocity saturation, so at L = 0.15 um it reads low.
    # We hold it to within a factor of 1.7 below the kit model, which a doubled or
    # halved width, or nfet and pfet swapped, would break.
    simulated = simulate(tmp_path)
    hand = estimates()
    for name in ("n_switch_ohms", "p_switch_ohms"):
        ratio = hand[name] / simulated[name]
        assert 1 / 1.7 < ratio < 1.0, f"{name}: hand {hand[name]:.0f} Ohm, ngspice {simulated[name]:.0f} Ohm"
    assert simulated["p_switch_ohms"] > simulated["n_switch_ohms"]
