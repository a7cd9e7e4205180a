import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "studies" / "sens_free.py"
spec = importlib.util.spec_from_file_location("sens_free", PATH)
sens_free = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sens_free)

SENS = {"p1v_dbm": -28.0, "amp_v": 0.81}


def verdicts(power, vout):
    return [row[-1] for row in sens_free.compare(SENS, {"pabs_dbm": power, "vout_final_v": vout})]


def test_agreeing_run():
    assert verdicts(-28.0, 1.0) == [True, True]


@pytest.mark.parametrize("power", [-28.0 + 0.11, -28.0 - 0.11])
def test_power_just_past_the_limit(power):
    assert verdicts(power, 1.0) == [False, True]


@pytest.mark.parametrize("power", [-28.0 + 0.09, -28.0 - 0.09])
def test_power_just_inside_the_limit(power):
    assert verdicts(power, 1.0) == [True, True]


@pytest.mark.parametrize("vout", [1.011, 0.989])
def test_vout_just_past_the_limit(vout):
    assert verdicts(-28.0, vout) == [True, False]


def test_missing_figure_fails():
    with pytest.raises(sens_free.StudyError, match="free printed no vout_final_v"):
        sens_free.compare(SENS, {"pabs_dbm": -28.0})


def test_figures_read_from_the_tt_line():
    output = "sens tt: p1v_dbm=-28.136, amp_v=0.81163\nrow p1v_1meg, met\n"
    assert sens_free.figures(output, "sens") == {"p1v_dbm": -28.136, "amp_v": 0.81163}


def test_no_tt_line_fails():
    with pytest.raises(sens_free.StudyError, match="printed nothing for sens at tt"):
        sens_free.figures("sens ss: p1v_dbm=-27.9\n", "sens")


@pytest.mark.parametrize("value", ["nan-ish", "nan", "inf", ""])
def test_garbled_figure_fails(value):
    with pytest.raises(sens_free.StudyError, match="is no figure"):
        sens_free.figures(f"sens tt: p1v_dbm={value}, amp_v=0.8\n", "sens")


def test_failed_bench_fails():
    with pytest.raises(sens_free.StudyError, match="sens at tt gave no figures"):
        sens_free.figures("sens tt: ngspice: exit code 1; see run.log\n", "sens")
