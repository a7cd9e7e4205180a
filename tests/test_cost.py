import importlib.util
import os
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "studies" / "cost.py"
spec = importlib.util.spec_from_file_location("cost", PATH)
cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cost)

START = 1_800_000_000.0


def logged(folder, name, text, start, length):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / f"{name}.log").write_text(text)
    os.utime(folder / f"{name}.log.cmd", (start, start))
    os.utime(folder / f"{name}.log", (start + length, start + length))


def run_folder(folder, length, transients=2, simulated="1.4", post=0.5):
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" * transients
    text += f"vout_v = 1.9\nsimulated_us = {simulated}\n"
    logged(folder, "run", text, START, length)
    if post is not None:
        logged(folder, "post", "post_vout_v = 1.9\n", START + length, post)


def test_run_against_its_file_times(tmp_path):
    run_folder(tmp_path / "tt", 40.0, transients=3, simulated="1.8")
    core, transients, simulated = cost.run_cost(tmp_path / "tt")
    assert core == pytest.approx(40.5)
    assert (transients, simulated) == (3, 1.8)


@pytest.mark.parametrize("lengths", [(30.0, 50.0), (50.0, 30.0)])
def test_bench_sums_and_longest_in_both_orders(tmp_path, lengths):
    for index, length in enumerate(lengths):
        run_folder(tmp_path / "spec" / "vout" / f"run{index}", length, post=None)
    row = cost.bench_costs(tmp_path / "spec")["vout"]
    assert row["runs"] == 2 and row["transients"] == 4
    assert row["core_s"] == pytest.approx(80.0)
    assert row["longest_s"] == pytest.approx(50.0)
    assert row["simulated_us"] == pytest.approx(2.8)


def test_fault_entry_counts_its_build_and_its_runs(tmp_path):
    entry = tmp_path / "faults" / "cap_open_h2"
    logged(entry, "build", "built rectifier\n", START, 10.0)
    logged(entry, "run", "SIGNOFF PARTIAL\n", START + 10, 90.0)
    run_folder(entry / "run" / "spec" / "vout" / "tt", 80.0, post=None)
    row = cost.fault_costs(tmp_path / "faults")["cap_open_h2"]
    assert row["core_s"] == pytest.approx(100.0)
    assert (row["runs"], row["transients"]) == (1, 2)


@pytest.mark.parametrize("made, message", [((), "no spec folder"), (("vout",), "no run folder"),
                                            (("vout", "tt"), "no run.log")])
def test_missing_folder_or_log_fails(tmp_path, made, message):
    if made:
        (tmp_path / "spec").joinpath(*made).mkdir(parents=True)
    with pytest.raises(cost.CostError, match=message):
        cost.bench_costs(tmp_path / "spec")


def test_log_without_its_command_file_fails(tmp_path):
    run_folder(tmp_path / "tt", 40.0, post=None)
    (tmp_path / "tt" / "run.log.cmd").unlink()
    with pytest.raises(cost.CostError, match="run.log.cmd"):
        cost.run_cost(tmp_path / "tt")


def test_log_with_no_transient_fails(tmp_path):
    run_folder(tmp_path / "tt", 40.0, transients=0)
    with pytest.raises(cost.CostError, match="cut short or garbled"):
        cost.run_cost(tmp_path / "tt")


@pytest.mark.parametrize("simulated", ["1.4x", "nan", None])
def test_garbled_or_missing_simulated_time_fails(tmp_path, simulated):
    run_folder(tmp_path / "tt", 40.0, simulated=simulated or "1.0")
    if simulated is None:
        log = tmp_path / "tt" / "run.log"
        log.write_text(log.read_text().replace("simulated_us = 1.0\n", ""))
    with pytest.raises(cost.CostError, match="simulated_us"):
        cost.run_cost(tmp_path / "tt")


def test_fault_entry_with_its_own_command(tmp_path):
    entry = tmp_path / "faults" / "guard_ring_deleted"
    logged(entry, "build", "built rectifier\n", START, 10.0)
    logged(entry, "command", "lies in no closed p+ ring\n", START + 10, 5.0)
    assert cost.fault_costs(tmp_path / "faults")["guard_ring_deleted"]["core_s"] == pytest.approx(15.0)


def test_fault_entry_without_its_run_log_fails(tmp_path):
    logged(tmp_path / "faults" / "cap_open_h2", "build", "built rectifier\n", START, 10.0)
    with pytest.raises(cost.CostError, match="0 of run.log and command.log"):
        cost.fault_costs(tmp_path / "faults")


def test_fault_entry_without_build_log_fails(tmp_path):
    (tmp_path / "faults" / "mim_spacing").mkdir(parents=True)
    with pytest.raises(cost.CostError, match="build.log"):
        cost.fault_costs(tmp_path / "faults")


def test_command_line_fails_on_a_missing_run(tmp_path, capsys):
    assert cost.main([str(tmp_path / "nothing")]) == 1
    assert "no spec folder" in capsys.readouterr().err


@pytest.mark.parametrize("spec_only, code", [(False, 1), (True, 0)])
def test_run_without_fault_entries(tmp_path, capsys, spec_only, code):
    run_folder(tmp_path / "spec" / "step" / "tt", 5.0, post=None)
    words = ["--spec-only"] if spec_only else []
    assert cost.main(words + [str(tmp_path)]) == code
    out, err = capsys.readouterr()
    assert ("no faults folder" in err) != spec_only
    assert ("Fault group" in out) is False
