import importlib.util
from pathlib import Path

import pytest

from amprect.simlog import study_arguments
from amprect.sizing.rectifier import CC, FINGERS, LENGTH, N_WIDTH, P_WIDTH, size, variant

PATH = Path(__file__).resolve().parents[1] / "studies" / "sizing_sweep.py"
spec = importlib.util.spec_from_file_location("sizing_sweep", PATH)
sizing_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing_sweep)

SIZES = (2.0, 4.0, 0.15, 0.2e-12)
GOOD = {
    "vout": {"vout_v": 1.93, "pce_pct": 75.0},
    "sweep": {"pce_peak_pct": 74.5},
    "read": {"p_read_dbm": -14.3},
    "write": {"p_write_dbm": -11.4},
    "sens": {"p1v_dbm": -28.4},
}


def test_chosen_variant_is_the_design():
    assert variant(N_WIDTH, P_WIDTH, LENGTH, CC, fingers=FINGERS) == size()


def test_variant_splits_width_over_fingers():
    stage = variant(1.0, 8.0, 0.25, 0.4e-12, fingers=2).stage
    assert (stage.n_width, stage.p_width, stage.length, stage.fingers) == (500, 4000, 250, 2)
    assert stage.cap_unit > size().stage.cap_unit


def test_figures_of_a_bench():
    output = "vout tt: vout_v=1.93, pce_pct=75\nrow vout_m10dbm, met\n"
    assert sizing_sweep.figures(output, "vout") == {"vout_v": 1.93, "pce_pct": 75.0}


def test_failed_bench_gives_none():
    output = "sens tt: ngspice: exit code 1; see build/x/run.log\n"
    assert sizing_sweep.figures(output, "sens") is None


@pytest.mark.parametrize("output", ["", "sens ss: p1v_dbm=-28\n"])
def test_missing_tt_line_fails(output):
    with pytest.raises(sizing_sweep.StudyError, match="printed nothing for sens"):
        sizing_sweep.figures(output, "sens")


@pytest.mark.parametrize("value", ["abc", "nan", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(sizing_sweep.StudyError, match="is no figure"):
        sizing_sweep.figures(f"sens tt: p1v_dbm={value}\n", "sens")


def test_row_of_a_full_run():
    line = sizing_sweep.row("base", SIZES, GOOD)
    assert line["cc_ff"] == 200
    assert (line["vout_m10dbm_v"], line["pce_peak_pct"], line["p1v_1meg_dbm"]) == ("1.93", "74.5", "-28.4")


def test_row_names_its_fingers():
    assert sizing_sweep.row("base", SIZES, GOOD)["fingers"] == 2
    assert sizing_sweep.row("wide", (6.0, 24.0, 0.15, 0.2e-12, 12), GOOD)["fingers"] == 12


def test_row_leaves_a_failed_bench_empty():
    line = sizing_sweep.row("base", SIZES, {**GOOD, "sens": None})
    assert line["p1v_1meg_dbm"] == ""


def test_row_fails_on_a_missing_figure():
    with pytest.raises(sizing_sweep.StudyError, match="sweep printed no pce_peak_pct"):
        sizing_sweep.row("base", SIZES, {**GOOD, "sweep": {"points": 9}})


def test_table_keeps_rows_not_run(tmp_path, monkeypatch):
    table = tmp_path / "sweep.csv"
    monkeypatch.setattr(sizing_sweep, "TABLE", table)
    monkeypatch.setattr(sizing_sweep, "run", lambda name: sizing_sweep.row(name, sizing_sweep.VARIANTS[name], GOOD))
    assert sizing_sweep.main(["n1", "base"]) == 0
    monkeypatch.setattr(sizing_sweep, "run", lambda name: sizing_sweep.row(name, sizing_sweep.VARIANTS[name],
                                                                           {**GOOD, "sens": None}))
    assert sizing_sweep.main(["n1"]) == 1
    lines = table.read_text().splitlines()
    assert [line.split(",")[0] for line in lines[1:]] == ["base", "n1"]
    assert lines[1].endswith(",-28.4") and lines[2].endswith(",")


def test_study_arguments_take_all_by_default():
    assert study_arguments("study", {"a": 1, "b": 2}, [], 3) == (["a", "b"], 3)
    assert study_arguments("study", {"a": 1, "b": 2}, ["-j", "2", "b"], 3) == (["b"], 2)


def test_study_arguments_refuse_an_unknown_name():
    with pytest.raises(SystemExit):
        study_arguments("study", {"a": 1}, ["nokit"], 3)
