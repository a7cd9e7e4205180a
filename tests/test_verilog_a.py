"""The rectifier's Verilog-A model against the transistor bench, at the points of studies/rectifier_va_fit.csv."""

import csv
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "views" / "verilog_a" / "rectifier.va"
TABLE = ROOT / "studies" / "rectifier_va_fit.csv"

POWERS = (-20.0, -15.0, -10.0)
LOADS = (50e3, 1e6)
VOUT_TOLERANCE = 0.10          # of the bench's VOUT
PCE_TOLERANCE = 5.0            # points
POWER_WINDOW_DB = 0.02
RUNS = 8
FREQUENCY = 880e6

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

DECK = """\
* rectifier model at source amplitude {amp} V into {load:g} Ohm
.param amp={amp}
Vp sp 0 sin(0 {{amp/2}} {frequency})
Vn sn 0 sin(0 {{-amp/2}} {frequency})
Rp sp rfp 188.15
Rn sn rfn 188.15
Ndut rfp rfn vout 0 behavioural
.model behavioural rectifier
Rload vout 0 {load:g}
.ic v(vout)={vout}
.option method=gear

.control
pre_osdi {osdi}
set num_threads=1
let step = 1/{frequency}/64
tran $&step {stop} {start} $&step
linearize

* mean over the last 8 periods, the last period left out as in the benches
let pin = -v(rfp)*i(vp) - v(rfn)*i(vn)
let last = length(pin) - 1 - 64
let first = last - 511
let power = mean(pin[first, last])
let pabs = 10*log10(power/1e-3)
let out = mean(v(vout)[first, last])
let before = mean(v(vout)[first - {gap}, last - {gap}])
let drift = 100*abs(out - before)/out
let pce = 100*out^2/{load:g}/power
let final = v(vout)[length(pin) - 1]
echo "pabs_dbm = $&pabs"
echo "vout_v = $&out"
echo "pce_pct = $&pce"
echo "drift_pct = $&drift"
echo "final_v = $&final"
.endc
.end
"""


def bench_points():
    """The transistor bench's rows nearest each power at each load."""
    if not TABLE.is_file():
        pytest.fail(f"{TABLE.name} is missing, run python3 studies/rectifier_va_fit.py", pytrace=False)
    with TABLE.open(newline="") as handle:
        rows = [{name: float(value) for name, value in row.items()}
                for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    points = []
    for load in LOADS:
        for power in POWERS:
            row = min((row for row in rows if row["load_ohm"] == load), key=lambda row: abs(row["pabs_dbm"] - power))
            assert abs(row["pabs_dbm"] - power) < 0.1, f"no bench row near {power} dBm at {load:g} Ohm"
            points.append(row)
    return points


def compile_model(source, target):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH", pytrace=False)
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


def simulate(folder, osdi, amp, load, vout, stop):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH", pytrace=False)
    periods = round(stop * FREQUENCY)
    deck = DECK.format(amp=f"{amp:.6g}", load=load, vout=f"{vout:.6g}", osdi=osdi, frequency=f"{FREQUENCY:g}",
                       stop=f"{periods / FREQUENCY:.6g}", start=f"{(periods - 200) / FREQUENCY:.6g}", gap=64 * 100)
    path = folder / f"amp_{amp:.6f}_{load:g}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^Error|error:", log, re.M), log[-2000:]
    values = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert {"pabs_dbm", "vout_v", "pce_pct", "drift_pct", "final_v"} <= values.keys(), log[-2000:]
    return values


def model_point(folder, osdi, row):
    """Searches the source amplitude for the bench row's absorbed power, a secant on the dB scale."""
    load, target = row["load_ohm"], row["pabs_dbm"]
    # At 1 MOhm the output settles with about 1 us, so the run starts from the bench's VOUT and lasts 4 us.
    stop = 4e-6 if load == 1e6 else 1.5e-6
    amp, vout, slope, last = row["amp_v"], row["vout_v"], 2.0, None
    for _ in range(RUNS):
        values = simulate(folder, osdi, amp, load, vout, stop)
        if abs(values["pabs_dbm"] - target) <= POWER_WINDOW_DB:
            return values
        x = 20 * math.log10(amp)
        if last is not None and abs(x - last[0]) > 1e-6:
            slope = min(max((values["pabs_dbm"] - last[1]) / (x - last[0]), 0.5), 6.0)
        last = (x, values["pabs_dbm"])
        amp = 10 ** ((x + (target - values["pabs_dbm"]) / slope) / 20)
        vout = values["final_v"]
    pytest.fail(f"no amplitude gave {target:.2f} dBm at {load:g} Ohm within {RUNS} runs")


def compare(folder, osdi):
    """Rows of (bench row, model figures, VOUT error as a share, PCE error in points)."""
    points = bench_points()
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda row: model_point(folder, osdi, row), points))
    rows = []
    for row, values in zip(points, results):
        rows.append((row, values, values["vout_v"] / row["vout_v"] - 1, values["pce_pct"] - row["pce_pct"]))
    return rows


def show(rows):
    for row, values, vout, pce in rows:
        print(f"{row['load_ohm']:>9g} Ohm {values['pabs_dbm']:7.2f} dBm  VOUT {values['vout_v']:.4f} V "
              f"(bench {row['vout_v']:.4f} V, {100 * vout:+.2f}%)  PCE {values['pce_pct']:.1f}% "
              f"(bench {row['pce_pct']:.1f}%, {pce:+.2f} points)  drift {values['drift_pct']:.3g}%")


def within(rows):
    return all(abs(vout) <= VOUT_TOLERANCE and abs(pce) <= PCE_TOLERANCE for _, _, vout, pce in rows)


def test_model_follows_bench(tmp_path):
    rows = compare(tmp_path, compile_model(MODEL, tmp_path / "rectifier.osdi"))
    show(rows)
    for row, values, _, _ in rows:
        assert values["drift_pct"] < 0.05, f"VOUT still moving at {row['pabs_dbm']} dBm into {row['load_ohm']:g} Ohm"
    assert within(rows)


def test_halved_efficiency_is_caught(tmp_path):
    # Scaling the open-circuit voltage by 1/sqrt(2) halves the power into every load.
    text = MODEL.read_text()
    assert text.count("voc = fade*exp(") == 1
    halved = tmp_path / "halved.va"
    halved.write_text(text.replace("voc = fade*exp(", "voc = 0.70710678*fade*exp("))
    rows = compare(tmp_path, compile_model(halved, tmp_path / "halved.osdi"))
    show(rows)
    assert all(abs(vout) > VOUT_TOLERANCE for _, _, vout, _ in rows)
    assert not within(rows)
