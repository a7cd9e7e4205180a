import cmath
import math
import re
import shutil
import subprocess

import pytest

from amprect.benches import render
from pathlib import Path

CASES = Path(__file__).parent / "cases"
FREQUENCY = 880e6
SOURCE = 188.15


def run(tmp_path, gain=1.375, offset=0.0, bench="rectifier_sens", store="4p"):
    """A bench on the toy rectifier; returns ngspice's exit code and its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH", pytrace=False)
    title, body = render(bench).split("\n", 1)
    toy = (CASES / "toy_rectifier.spice").read_text().replace("gain=1.375 offset=0", f"gain={gain} offset={offset}")
    toy = toy.replace("Cl vout vss 4p", f"Cl vout vss {store}")
    if "release=1" not in body:
        # the toy's offset waits for the hold switch, which the vout deck does not have
        toy += ".param release=1\n"
    deck = tmp_path / "run.sp"
    deck.write_text(title + "\n" + toy + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, figures, result.stdout


def toy_power(amp):
    """Hand calculation: each terminal sees 10 kOhm and two 1 kOhm + 10 fF branches behind 188.15 Ohm."""
    branch = 1e3 + 1 / (2j * math.pi * FREQUENCY * 10e-15)
    load = 1 / (1 / 10e3 + 2 / branch)
    volts = amp / 2 * load / (load + SOURCE)
    return 2 * 0.5 * abs(volts) ** 2 * (1 / load).real


def test_held_point_against_hand_calculation(tmp_path):
    code, figures, _ = run(tmp_path)
    assert code == 0
    # the toy reaches 1.0 V into 1 MOhm where gain * A = 1.1 V behind 100 kOhm
    assert figures["amp_v"] == pytest.approx(1.1 / 1.375, rel=1e-3)
    expected = 10 * math.log10(toy_power(figures["amp_v"]) / 1e-3)
    assert figures["p1v_dbm"] == pytest.approx(expected, abs=0.02)
    assert abs(figures["vout_final_v"] - 1.0) < 1e-3


def test_free_run_just_inside_the_window(tmp_path):
    code, figures, _ = run(tmp_path, offset=0.004)
    assert code == 0
    assert figures["vout_error_pct"] == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("offset", [0.006, -0.006])
def test_free_run_just_past_the_window(tmp_path, offset):
    code, figures, output = run(tmp_path, offset=offset)
    assert code != 0
    assert "p1v_dbm" not in figures
    assert "settles" in output and "from the target" in output


def test_search_that_cannot_reach_fails(tmp_path):
    code, figures, output = run(tmp_path, gain=0.5)
    assert code != 0
    assert "p1v_dbm" not in figures
    assert "did not settle within 0.1% of the load current after 7 transients" in output


def test_far_first_guess_is_reached(tmp_path):
    # the toy needs A = 1.1 V here, and the search climbs from 0.86 V in steps of 10% while the toy sinks current
    code, figures, _ = run(tmp_path, gain=1.0)
    assert code == 0
    assert figures["amp_v"] == pytest.approx(1.1, rel=1e-3)


# the vout search on the same toy

def test_vout_search_against_hand_calculation(tmp_path):
    code, figures, _ = run(tmp_path, bench="rectifier_vout")
    assert code == 0
    expected = 10 * math.log10(toy_power(figures["amp_v"]) / 1e-3)
    assert figures["pabs_dbm"] == pytest.approx(expected, abs=0.02)
    assert abs(figures["pabs_dbm"] + 10) <= 0.05
    # 100 kOhm from gain * A into the 50 kOhm load
    assert figures["vout_v"] == pytest.approx(1.375 * figures["amp_v"] / 3, rel=1e-3)


def test_vout_search_that_cannot_settle_uses_its_whole_time_limit(tmp_path):
    # 40 pF behind 100 kOhm and the load settles with 1.3 us, far slower than the 3 us of runs allow
    code, figures, output = run(tmp_path, bench="rectifier_vout", store="40p")
    assert code != 0
    assert "vout_v" not in figures
    assert "no settled point within the window" in output
    assert figures["simulated_us"] == pytest.approx(3.0)

