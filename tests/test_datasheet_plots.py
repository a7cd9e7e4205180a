import importlib.util
from pathlib import Path

import matplotlib  # noqa: F401  a missing matplotlib must fail these tests, never skip them
import numpy as np
import pytest

PATH = Path(__file__).resolve().parents[1] / "studies" / "datasheet_plots.py"
spec = importlib.util.spec_from_file_location("datasheet_plots", PATH)
datasheet_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_plots)

FREQUENCY = 880e6
OMEGA = 2 * np.pi * FREQUENCY
STEP = 1 / FREQUENCY / 64
ROWS = 64 * (2 * 32 + 3) + 1
COLUMNS = ("time", "rfp_v", "rfn_v", "rfp_a", "rfn_a", "vout_v", "vmid_v", "s1_n1_v", "s1_n2_v", "s2_n1_v", "s2_n2_v")


def point(dbm, conductance=1e-3, capacitance=0.0, vout=1.0):
    """A settled point: each terminal loaded by G and C to VSS, with a trace of second harmonic on RFP."""
    time = 2e-6 + STEP * np.arange(ROWS)
    amplitude = np.sqrt(1e-3 * 10 ** (dbm / 10) / conductance)
    wave = amplitude * np.sin(OMEGA * time)
    current = conductance * wave + capacitance * OMEGA * amplitude * np.cos(OMEGA * time)
    second = 1e-3 * conductance * amplitude * np.sin(2 * OMEGA * time)
    flat = np.ones_like(time)
    return {
        "time": time, "rfp_v": wave, "rfn_v": -wave, "rfp_a": current + second, "rfn_a": -current,
        "vout_v": vout * flat, "vmid_v": vout / 2 * flat,
        "s1_n1_v": 0.3 + wave, "s1_n2_v": 0.3 - wave, "s2_n1_v": 0.8 + wave, "s2_n2_v": 0.8 - wave,
    }


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([data[name] for name in data]), fmt="% .10e", header=" ".join(data), comments="")


@pytest.fixture
def run(tmp_path):
    sweep, zin = tmp_path / "sweep", tmp_path / "zin"
    for number, dbm in enumerate((-20.5, -15.0, -10.0, -4.5), start=1):
        write(sweep / f"sweep_{number}.dat", point(dbm, vout=1.0 + 0.1 * number))
    for dbm in (-20, -10):
        data = point(dbm, capacitance=100e-15)
        write(zin / f"tt_pin_dbm_{dbm}" / "zin.dat", {name: data[name] for name in COLUMNS[:7]})
    return sweep, zin, tmp_path / "img"


def test_plots_are_written(run):
    sweep, zin, out = run
    assert datasheet_plots.main(["plots", "--sweep", str(sweep), "--zin", str(zin), "--run", "test run", "--out", str(out)]) == 0
    for name in datasheet_plots.PLOTS:
        assert (out / name).stat().st_size > 1000


def test_sweep_points_in_order_of_power(run):
    swept, peak = datasheet_plots.sweep_points(run[0])
    assert swept[:, 0] == pytest.approx([-20.5, -15.0, -10.0, -4.5], abs=1e-6)
    assert swept[:, 1] == pytest.approx([1.1, 1.2, 1.3, 1.4])

    # PCE by hand at -20.5 dBm: 1.1 V squared into 50 kOhm over the absorbed power
    assert swept[0, 2] == pytest.approx(1.1 ** 2 / 50e3 / (1e-3 * 10 ** -2.05) * 100, rel=1e-6)
    assert peak == pytest.approx(swept[:, 2].max())


def test_input_r_and_c_by_hand(run):
    # G and C on each terminal appear as 2/G and C/2 across the differential port
    impedance = datasheet_plots.zin_points(run[1])
    assert impedance[:, 0] == pytest.approx([-20, -10], abs=1e-6)
    assert impedance[:, 1] == pytest.approx([2000, 2000], rel=1e-6)
    assert impedance[:, 2] == pytest.approx([50, 50], rel=1e-6)


@pytest.mark.parametrize("missing", ["sweep", "zin"])
def test_missing_folder_fails(run, missing, capsys):
    sweep, zin, out = run
    folders = {"sweep": sweep, "zin": zin}
    folders[missing] = folders[missing].parent / "absent"
    assert datasheet_plots.main(["plots", "--sweep", str(folders["sweep"]), "--zin", str(folders["zin"]),
                                 "--run", "test run", "--out", str(out)]) == 1
    assert "absent: no such folder" in capsys.readouterr().err
    assert not out.exists()


def test_folder_without_files_fails(run, capsys):
    sweep, zin, out = run
    for path in zin.glob("*/zin.dat"):
        path.unlink()
    assert datasheet_plots.main(["plots", "--sweep", str(sweep), "--zin", str(zin), "--run", "test run", "--out", str(out)]) == 1
    assert "holds no */zin.dat" in capsys.readouterr().err


def test_garbled_point_fails(run, capsys):
    sweep, zin, out = run
    path = sweep / "sweep_2.dat"
    path.write_text(path.read_text()[:-100])
    assert datasheet_plots.main(["plots", "--sweep", str(sweep), "--zin", str(zin), "--run", "test run", "--out", str(out)]) == 1
    assert "sweep_2.dat" in capsys.readouterr().err


# specification tables

LIMITS = """
[[spec]]
name = "low"
min = 0.9
about = "a row with a lower limit"

[[spec]]
name = "band"
min = 0.8
max = 1.2
stretch = true
about = "a row with both limits"

[[spec]]
name = "free"
about = "a row that is only measured"
"""


def table(tmp_path, lines):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "run.toml").write_text('include = "limits.toml"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},V,layout\n" for line in lines))
    return datasheet_plots.worst_rows(values, tmp_path / "run.toml")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    lines = ["low,tt,1.2", "low,hot,0.95", "band,tt,0.85", "band,ss,1.18", "free,tt,3", "free,ss,1"]
    rows = table(tmp_path, lines[::order])
    assert rows[0 if order == 1 else 2][2:] == ("0.95", "V", "hot", "met")
    assert rows[1][2:] == ("1.18", "V", "ss", "met (stretch)")
    assert rows[2 if order == 1 else 0][2:] == ("1 to 3", "V", "ss to tt", "measured")


def test_just_past_a_limit_is_missed(tmp_path):
    rows = table(tmp_path, ["low,tt,0.8999", "band,tt,1.2001"])
    assert [row[5] for row in rows] == ["missed", "missed (stretch)"]


@pytest.mark.parametrize("lines, message", [
    (["low,tt,high"], "not a number"),
    (["other,tt,1.0"], "row other is in no [[spec]]"),
])
def test_bad_values_fail(tmp_path, lines, message):
    with pytest.raises(datasheet_plots.PlotError, match=message.replace("[", r"\[").replace("]", r"\]")):
        table(tmp_path, lines)


def test_missing_values_file_fails(tmp_path, capsys):
    (tmp_path / "run.toml").write_text("")
    assert datasheet_plots.main(["table", "--values", str(tmp_path / "values.csv"), "--config", str(tmp_path / "run.toml"),
                                 "--out", str(tmp_path / "table.csv")]) == 1
    assert "values.csv: cannot be read" in capsys.readouterr().err
