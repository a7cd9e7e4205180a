import importlib.util
import math
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "studies" / "step_accuracy.py"
spec = importlib.util.spec_from_file_location("step_accuracy", PATH)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

REFERENCE = {"pabs_dbm": -10.0, "vout_v": 1.9, "ripple_mv": 6.0, "h2_dbc": -66.0, "p1v_dbm": -27.8,
             "pce_peak_pct": 77.0}


def verdict(name, value):
    return study.compare([name], {**REFERENCE, name: value}, REFERENCE)[0][-1]


@pytest.mark.parametrize("name, inside, outside", [
    ("pabs_dbm", 0.019, 0.021),
    ("vout_v", 1.9 * 0.00099, 1.9 * 0.00101),
    ("ripple_mv", 0.59, 0.61),
    ("h2_dbc", 1.99, 2.01),
    ("p1v_dbm", 0.049, 0.051),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_bounds_in_both_directions(name, inside, outside, sign):
    assert verdict(name, REFERENCE[name] + sign * inside)
    assert not verdict(name, REFERENCE[name] + sign * outside)


def test_relative_difference_against_a_hand_calculation():
    row = study.compare(["vout_v"], {**REFERENCE, "vout_v": 1.919}, REFERENCE)[0]
    assert row[3] == pytest.approx(1.0)


def test_figure_without_a_bound_is_printed_and_passes():
    row = study.compare(["pce_peak_pct"], {**REFERENCE, "pce_peak_pct": 50.0}, REFERENCE)[0]
    assert row[4] is None and row[5]


@pytest.mark.parametrize("where", ["trial", "reference"])
def test_missing_figure_fails(where):
    short = {name: value for name, value in REFERENCE.items() if name != "vout_v"}
    trial, reference = (short, REFERENCE) if where == "trial" else (REFERENCE, short)
    with pytest.raises(study.StudyError, match=f"the {where} run printed no vout_v"):
        study.compare(["vout_v"], trial, reference)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_figure_that_is_no_number_fails(value):
    with pytest.raises(study.StudyError, match="printed h2_dbc"):
        study.compare(["h2_dbc"], {**REFERENCE, "h2_dbc": value}, REFERENCE)


def test_reference_of_zero_fails():
    with pytest.raises(study.StudyError, match="reference figure of 0"):
        study.compare(["vout_v"], REFERENCE, {**REFERENCE, "vout_v": 0.0})


@pytest.mark.parametrize("name, value, verdict", [("h2_dbc", -67.9, "within"), ("h2_dbc", -63.9, "OUTSIDE"),
                                                  ("pce_peak_pct", 50.0, "no bound")])
def test_printed_line(name, value, verdict):
    row = study.compare([name], {**REFERENCE, name: value}, REFERENCE)[0]
    assert verdict in study.line(row, 48)
