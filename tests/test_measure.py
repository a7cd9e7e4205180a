import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amprect.measure import (SWEEP_COLUMNS, VOUT_COLUMNS, MeasureError, absorbed_power, closure, energy_settled,
                             extrapolate, harmonic_power, last_periods, output_settled, read, second_harmonic_dbc,
                             stress, sweep_figures, vout_figures)
from amprect.measure.cli import main

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 880e6
PERIOD = 1 / FREQUENCY
STEP = PERIOD / 64
OMEGA = 2 * np.pi * FREQUENCY
LOAD = 50e3
PERIODS = 8
SPACING = 32
ROWS = 64 * (2 * SPACING + 2) + 1
SETTINGS = (FREQUENCY, LOAD, PERIODS, SPACING)
VOUT_FIGURES = ["post_vout_v", "post_pabs_dbm", "post_pfund_dbm", "post_fund_share_pct", "post_closure_pct",
                "post_ripple_mv", "post_h2_dbc", "post_pce_pct", "post_settle_energy_pct", "post_settle_vout_pct",
                "post_settle_vmid_pct"]
SWEEP_FIGURES = ["post_pce_peak_pct", "post_pabs_min_dbm", "post_pabs_max_dbm", "post_vstress_v"]


# synthetic waveforms

def times(end=4e-6, rows=ROWS):
    return end - STEP * np.arange(rows)[::-1]


def steady(amplitude=0.5, conductance=1e-3, vout=1.8, time=None):
    """A settled point: each RF terminal loaded by a resistor, VOUT and VMID flat."""
    time = times() if time is None else time
    wave = amplitude * np.sin(OMEGA * time)
    flat = np.ones_like(time)
    return {
        "time": time,
        "rfp_v": wave,
        "rfn_v": -wave,
        "rfp_a": conductance * wave,
        "rfn_a": -conductance * wave,
        "vout_v": vout * flat,
        "vmid_v": vout / 2 * flat,
        "s1_n1_v": vout / 4 + 0.8 * wave,
        "s1_n2_v": vout / 4 - 0.8 * wave,
        "s2_n1_v": 3 * vout / 4 + 0.8 * wave,
        "s2_n2_v": 3 * vout / 4 - 0.8 * wave,
    }


def at_dbm(dbm, vout=1.8):
    # a 1 kOhm load on each terminal absorbs amplitude^2 / 1 kOhm in all
    return steady(amplitude=np.sqrt(1e-3 * 10 ** (dbm / 10) * 1e3), vout=vout)


def vout_only(data):
    return {name: data[name] for name in VOUT_COLUMNS}


def write(path, data):
    np.savetxt(path, np.column_stack(list(data.values())), fmt="% .8e", header=" ".join(data), comments="")
    return path


def command(*words):
    return subprocess.run([sys.executable, "-m", "amprect.measure", *map(str, words)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures_printed(text):
    return [line.split(" = ")[0] for line in text.splitlines() if "=" in line]


# limits

@pytest.mark.parametrize("earlier", [ROWS, 64], ids=["every period before", "the period before only"])
@pytest.mark.parametrize("change, settled", [(0.99, True), (1.01, False)])
def test_energy_limit(change, settled, earlier):
    # The last period starts where the sine crosses zero, so the step in amplitude moves no shared sample.
    data = steady()
    index = np.arange(ROWS)
    scale = np.where((index < ROWS - 1 - 64) & (index >= ROWS - 1 - 64 - earlier), 1 - change / 100, 1.0)
    data["rfp_v"] = data["rfp_v"] * scale
    data["rfn_v"] = data["rfn_v"] * scale
    if settled:
        assert energy_settled(data, FREQUENCY) == pytest.approx(change, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="absorbed energy"):
            energy_settled(data, FREQUENCY)


@pytest.mark.parametrize("residual, settled", [(0.099, True), (0.101, False)])
def test_extrapolation_limit(residual, settled):
    data = steady()
    final, tau = 1.8, 1e-6
    last_mean = tau / PERIOD * np.expm1(PERIOD / tau)
    rise = np.exp(-(data["time"] - data["time"][-1]) / tau)
    data["vout_v"] = final - residual / 100 * final / last_mean * rise
    if settled:
        assert output_settled(data, "vout_v", FREQUENCY, SPACING) == pytest.approx(residual, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="vout_v reads"):
            output_settled(data, "vout_v", FREQUENCY, SPACING)


@pytest.mark.parametrize("gap, closes", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_closure_limit(gap, closes):
    # Power at 1.5 f is absorbed but lies between the harmonics of the 8-period window. A negative gap draws
    # power out at 1.5 f, so the harmonics add up to more than the absorbed power.
    data = steady()
    between = 0.25e-3 * gap / (100 - gap)
    data["rfp_v"] = data["rfp_v"] + 0.2 * np.cos(1.5 * OMEGA * data["time"])
    data["rfp_a"] = data["rfp_a"] + 2 * between / 0.2 * np.cos(1.5 * OMEGA * data["time"])
    window = last_periods(data, FREQUENCY, PERIODS)
    absorbed, harmonics = absorbed_power(window), harmonic_power(window, PERIODS)
    if closes:
        assert closure(absorbed, harmonics) == pytest.approx(abs(gap), rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="harmonics do not close the gap"):
            closure(absorbed, harmonics)


@pytest.mark.parametrize("low, high, covered", [(-20.01, -4.99, True), (-19.99, -4.99, False), (-20.01, -5.01, False)])
def test_sweep_coverage(low, high, covered):
    points = [(f"{dbm} dBm", at_dbm(dbm)) for dbm in (low, -12.0, high)]
    if covered:
        figures, _ = sweep_figures(points, *SETTINGS)
        assert figures["post_pabs_min_dbm"] == pytest.approx(low, abs=1e-9)
        assert figures["post_pabs_max_dbm"] == pytest.approx(high, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="short of -20 to -5 dBm"):
            sweep_figures(points, *SETTINGS)


def unsettled_vout(data):
    data["vout_v"] = data["vout_v"] * (1 - 0.05 * np.exp(-(data["time"] - data["time"][-1]) / 1e-6))


def unsettled_energy(data):
    data["rfp_a"] = data["rfp_a"] * (1 + 0.1 * (data["time"] - data["time"][0]) / PERIOD)


@pytest.mark.parametrize("spoil", [unsettled_vout, unsettled_energy], ids=["vout", "energy"])
def test_sweep_unsettled_point(spoil):
    points = [(f"{dbm} dBm", at_dbm(dbm)) for dbm in (-20.5, -12.0, -4.5)]
    spoil(points[1][1])
    with pytest.raises(MeasureError, match="^-12.0 dBm: not settled"):
        sweep_figures(points, *SETTINGS)


# extrapolation rules

def test_extrapolate_geometric():
    assert extrapolate(0.5, 0.75, 0.875) == pytest.approx(1.0, rel=1e-12)
    assert extrapolate(1.5, 1.25, 1.125) == pytest.approx(1.0, rel=1e-12)


def test_extrapolate_flat():
    assert extrapolate(0.9, 0.9, 0.9) == 0.9


@pytest.mark.parametrize("averages", [(0.90, 0.92, 0.91), (0.90, 0.91, 0.93), (0.90, 0.91, 0.92)],
                         ids=["oscillating", "growing", "linear"])
def test_extrapolate_refuses(averages):
    assert extrapolate(*averages) is None


# greatest values, in both orders

@pytest.mark.parametrize("best", ["lowest power", "highest power"])
def test_peak_efficiency_either_end(best):
    powers = {-20.5: 1e-3 * 10 ** -2.05, -12.0: 1e-3 * 10 ** -1.2, -4.5: 1e-3 * 10 ** -0.45}
    efficiencies = [70.0, 40.0, 30.0] if best == "lowest power" else [30.0, 40.0, 70.0]
    points = [(f"{dbm} dBm", at_dbm(dbm, vout=np.sqrt(pce / 100 * watts * LOAD)))
              for (dbm, watts), pce in zip(powers.items(), efficiencies)]
    figures, _ = sweep_figures(points, *SETTINGS)
    assert figures["post_pce_peak_pct"] == pytest.approx(70.0, rel=1e-9)


def spiked(spikes, vmid=0.0):
    window = {name: np.zeros(65) for name in SWEEP_COLUMNS}
    window["time"] = times(rows=65)
    window["vmid_v"][:] = vmid
    for name, index, volts in spikes:
        window[name][index] = volts
    return window


STRESS = {
    "stage 1 larger, positive": ([("s1_n1_v", 10, 1.2), ("s1_n2_v", 10, -0.8), ("s2_n1_v", 20, -0.9), ("s2_n2_v", 20, 0.6)],
                                 0.0, 2.0, ("s1_n1_v", "s1_n2_v")),
    "stage 2 larger, negative": ([("s1_n1_v", 10, 0.9), ("s1_n2_v", 10, -0.6), ("s2_n1_v", 20, -1.2), ("s2_n2_v", 20, 0.8)],
                                 0.0, 2.0, ("s2_n1_v", "s2_n2_v")),
    "stage 2 against VMID": ([("s2_n1_v", 30, -0.3)], 1.9, 2.2, ("s2_n1_v", "vmid_v")),
}


@pytest.mark.parametrize("spikes, vmid, volts, pair", STRESS.values(), ids=STRESS)
def test_stress_largest_pair(spikes, vmid, volts, pair):
    largest, found, _ = stress(spiked(spikes, vmid))
    assert largest == pytest.approx(volts, rel=1e-12)
    assert found == pair


@pytest.mark.parametrize("spiked_point", [0, 2], ids=["lowest power", "highest power"])
def test_stress_across_points(spiked_point):
    # The spike sits on a period boundary, where RFP crosses zero.
    points = [(f"{dbm} dBm", at_dbm(dbm)) for dbm in (-20.5, -12.0, -4.5)]
    points[spiked_point][1]["s2_n1_v"][-1 - 2 * 64] = 4.0
    for order in (points, points[::-1]):
        figures, notes = sweep_figures(order, *SETTINGS)
        assert figures["post_vstress_v"] == pytest.approx(4.0, abs=1e-9)
        assert "across s2_n1_v and rfp_v" in notes[0]
        assert notes[0].endswith(points[spiked_point][0])


def test_sweep_files_either_order(tmp_path):
    paths = [write(tmp_path / f"point{index}.txt", at_dbm(dbm, vout)) for index, (dbm, vout) in
             enumerate([(-20.5, 0.4), (-12.0, 1.5), (-4.5, 2.4)])]
    forward, backward = command("sweep", *paths), command("sweep", *paths[::-1])
    assert forward.returncode == 0, forward.stderr
    assert figures_printed(forward.stdout) == SWEEP_FIGURES
    assert forward.stdout == backward.stdout
    assert "largest device voltage" in forward.stderr


def test_stress_spike_on_vout_alone():
    # Every other node keeps its steady level, so the spike is largest across the storage capacitor.
    window = last_periods(steady(), FREQUENCY, 1)
    window["vout_v"][20] = 2.5
    assert stress(window) == (2.5, ("vout_v", None), window["time"][20])


# time step

@pytest.mark.parametrize("error, whole", [(0.0009, True), (0.0011, False), (-0.0011, False)],
                         ids=["0.09% long", "0.11% long", "0.11% short"])
def test_step_against_the_period(error, whole):
    data = steady(time=4e-6 - STEP * (1 + error) * np.arange(ROWS)[::-1])
    if whole:
        assert len(last_periods(data, FREQUENCY, 1)["time"]) == 65
    else:
        with pytest.raises(MeasureError, match="must be a whole fraction"):
            last_periods(data, FREQUENCY, 1)


@pytest.mark.parametrize("error, uniform", [(0.04, True), (0.06, False), (-0.06, False)])
def test_one_row_off_the_grid(tmp_path, error, uniform):
    lines = good_lines(tmp_path)
    row = lines[2000].split()
    row[0] = f"{float(row[0]) + error * STEP:.8e}"
    path = tmp_path / "vout.txt"
    put(path, lines[:2000] + [" ".join(row)] + lines[2001:])
    if uniform:
        assert len(read(path, VOUT_COLUMNS)["time"]) == ROWS
    else:
        with pytest.raises(MeasureError, match="line 2001 lies 0.06 steps off the grid"):
            read(path, VOUT_COLUMNS)


# broken files

def good_lines(tmp_path):
    return write(tmp_path / "good.txt", vout_only(steady())).read_text().splitlines()


def put(path, lines):
    path.write_text("\n".join(lines) + "\n")


def without_column(path, lines):
    table = [line.split() for line in lines]
    put(path, [" ".join(row[:-1]) for row in table])


def gap_in_time(path, lines):
    put(path, lines[:2000] + lines[2001:])


def nan_in_vout(path, lines):
    row = lines[3000].split()
    row[5] = "nan"
    put(path, lines[:3000] + [" ".join(row)] + lines[3001:])


def garbled(path, lines):
    put(path, lines[:3000] + [lines[3000].replace("e", "x", 2)] + lines[3001:])


BROKEN = {
    "missing": (lambda path, lines: None, "cannot be read"),
    "empty": (lambda path, lines: path.write_text(""), "empty"),
    "header only": (lambda path, lines: put(path, lines[:1]), "rows of data"),
    "truncated": (lambda path, lines: put(path, lines[:64 * 40]), "cut short"),
    "short last row": (lambda path, lines: put(path, lines[:-1] + [" ".join(lines[-1].split()[:-2])]), "the last line"),
    "garbled number": (garbled, "not a number"),
    "missing column": (without_column, "no column vmid_v"),
    "non-uniform step": (gap_in_time, "not uniform"),
    "nan": (nan_in_vout, "not finite"),
}


@pytest.mark.parametrize("spoil, words", BROKEN.values(), ids=BROKEN)
def test_broken_file(tmp_path, spoil, words):
    lines = good_lines(tmp_path)
    path = tmp_path / "vout.txt"
    spoil(path, lines)
    with pytest.raises(MeasureError, match=words):
        vout_figures(read(path, VOUT_COLUMNS), *SETTINGS)
    result = command("vout", path)
    assert result.returncode != 0
    assert figures_printed(result.stdout + result.stderr) == []
    assert words in result.stderr


def vout_overflows(data):
    data["vout_v"] = np.full_like(data["vout_v"], 1e200)


def rfp_overflows(data):
    data["rfp_v"] = np.full_like(data["rfp_v"], 1e306)
    data["rfp_a"] = np.zeros_like(data["rfp_a"])


# Values this large are finite, so the file is read, but PCE overflows to infinity and the closure gap to NaN.
@pytest.mark.parametrize("spoil, figure", [(vout_overflows, "post_pce_pct"), (rfp_overflows, "post_closure_pct")],
                         ids=["infinite", "nan"])
def test_figure_not_finite_fails(tmp_path, capsys, spoil, figure):
    data = vout_only(steady())
    spoil(data)
    with np.errstate(over="ignore", invalid="ignore"):
        assert main(["vout", str(write(tmp_path / "vout.txt", data))]) == 1
    out, err = capsys.readouterr()
    assert f"{figure} came out as no number" in err
    assert figures_printed(out) == []


def test_command_line_vout(tmp_path):
    result = command("vout", write(tmp_path / "vout.txt", vout_only(steady())))
    assert result.returncode == 0, result.stderr
    assert figures_printed(result.stdout) == VOUT_FIGURES
    assert result.stderr == ""


# settling cases of the design review, at 1 MOhm

def review_rise():
    # A fast charge from 0 V with a 4 us tail, so that VOUT reads 0.889 V at 4.0 us on its way to 0.937 V.
    data = vout_only(steady())
    time, final, tail, fast = data["time"], 0.937, 4e-6, 0.4e-6
    slow = (final - 0.889) * np.exp(4.0e-6 / tail)
    data["vout_v"] = final - (final - slow) * np.exp(-time / fast) - slow * np.exp(-time / tail)
    data["vmid_v"] = data["vout_v"] / 2
    return data


def review_overshoot():
    data = vout_only(steady())
    data["vout_v"] = 0.937 + (0.990 - 0.937) * np.exp(-data["time"] / 4e-6)
    data["vmid_v"] = data["vout_v"] / 2
    return data


@pytest.mark.parametrize("make", [review_rise, review_overshoot], ids=["from 0 V", "from 0.990 V"])
def test_review_waveforms_not_settled(make):
    data = make()
    vout = data["vout_v"]
    assert data["time"][-1] == pytest.approx(4.0e-6)
    # the old test (less than 0.1% over 20 periods) passes them
    assert abs(vout[-1] - vout[-1 - 20 * 64]) / vout[-1] < 1e-3
    with pytest.raises(MeasureError, match="not settled: vout_v"):
        vout_figures(data, *SETTINGS)


def test_review_rise_reads_0889():
    assert review_rise()["vout_v"][-1] == pytest.approx(0.889, abs=1e-4)


def test_settled_waveform():
    data = vout_only(steady(vout=0.937))
    sawtooth = (np.arange(ROWS) % 32) / 32
    data["vout_v"] = data["vout_v"] - 0.5e-3 * sawtooth
    data["vmid_v"] = data["vout_v"] / 2
    figures = vout_figures(data, *SETTINGS)
    assert figures["post_settle_vout_pct"] < 1e-6
    assert figures["post_settle_vmid_pct"] < 1e-6


# second computations

def test_absorbed_power_by_hand():
    # Balanced source of A/2 each side through 188.15 Ohm, each terminal loaded by R to VSS.
    amplitude, source_ohms, load_ohms = 1.2, 188.15, 300.0
    data = steady()
    source = amplitude / 2 * np.sin(OMEGA * data["time"])
    for terminal, sign in (("rfp", 1), ("rfn", -1)):
        data[f"{terminal}_v"] = sign * source * load_ohms / (load_ohms + source_ohms)
        data[f"{terminal}_a"] = data[f"{terminal}_v"] / load_ohms
    window = last_periods(data, FREQUENCY, PERIODS)
    measured = absorbed_power(window)

    hand = 2 * (amplitude / 2 * load_ohms / (load_ohms + source_ohms)) ** 2 / (2 * load_ohms)
    assert measured == pytest.approx(hand, rel=1e-9)

    plus, minus = source[-1 - PERIODS * 64:-1], -source[-1 - PERIODS * 64:-1]
    current_plus, current_minus = window["rfp_a"][:-1], window["rfn_a"][:-1]
    delivered = np.mean(plus * current_plus + minus * current_minus)
    lost = np.mean(source_ohms * (current_plus ** 2 + current_minus ** 2))
    assert delivered - lost == pytest.approx(measured, rel=1e-9)


def test_ripple_against_load_current():
    # Full-wave sawtooth with the recharge in one sample, so the samples show 31 of its 32 steps of fall.
    current, store = 36e-6, 4e-12
    data = vout_only(steady())
    data["vout_v"] = 1.8 - current / store * (np.arange(ROWS) % 32) * STEP
    data["vmid_v"] = data["vout_v"] / 2
    hand_mv = current / (2 * FREQUENCY * store) * 1e3
    assert vout_figures(data, *SETTINGS)["post_ripple_mv"] == pytest.approx(hand_mv * 31 / 32, rel=1e-9)


def test_efficiency_by_hand():
    amplitude, conductance, vout = 0.55, 1e-3, 1.83
    figures = vout_figures(vout_only(steady(amplitude, conductance, vout)), *SETTINGS)
    absorbed = amplitude ** 2 * conductance
    assert figures["post_pabs_dbm"] == pytest.approx(10 * np.log10(absorbed / 1e-3), abs=1e-9)
    assert figures["post_vout_v"] == pytest.approx(vout, rel=1e-12)
    assert figures["post_pce_pct"] == pytest.approx(vout ** 2 / LOAD / absorbed * 100, rel=1e-9)


@pytest.mark.parametrize("convention", ["as drawn", "terminals swapped", "currents out of the block"])
def test_second_harmonic(convention):
    # The common-mode 2f current is larger than the differential one and must cancel.
    data = steady()
    phase = OMEGA * data["time"]
    differential = 1e-3 * (np.sin(phase) + 10 ** (-30 / 20) * np.sin(2 * phase + 0.7))
    common = 0.5e-3 * np.cos(2 * phase)
    plus, minus = differential + common, -differential + common
    if convention == "terminals swapped":
        plus, minus = minus, plus
    if convention == "currents out of the block":
        plus, minus = -plus, -minus
    data["rfp_a"], data["rfn_a"] = plus, minus
    assert second_harmonic_dbc(last_periods(data, FREQUENCY, PERIODS), PERIODS) == pytest.approx(-30.0, abs=0.1)


def test_nyquist_harmonic_counted_once():
    # A component that changes sign at every sample lies at the Nyquist harmonic. It carries 0.51% of the
    # absorbed power, so counting it twice would leave the sum just past the closure limit.
    data = steady()
    alternating = (-1.0) ** np.arange(ROWS)
    volts = 0.1
    amps = 0.25e-3 * 0.51 / 99.49 / volts
    data["rfp_v"] = data["rfp_v"] + volts * alternating
    data["rfp_a"] = data["rfp_a"] + amps * alternating
    window = last_periods(data, FREQUENCY, PERIODS)
    harmonics = harmonic_power(window, PERIODS)
    assert harmonics[-1] == pytest.approx(volts * amps, rel=1e-9)
    assert closure(absorbed_power(window), harmonics) < 1e-6


def test_fundamental_power_with_phase():
    volts, amps, shift = 0.6, 1e-3, 0.9
    data = steady()
    phase = OMEGA * data["time"]
    for terminal, sign in (("rfp", 1), ("rfn", -1)):
        data[f"{terminal}_v"] = sign * volts * np.cos(phase)
        data[f"{terminal}_a"] = sign * amps * np.cos(phase - shift)
    harmonics = harmonic_power(last_periods(data, FREQUENCY, PERIODS), PERIODS)
    assert harmonics[1] == pytest.approx(2 * volts * amps * np.cos(shift) / 2, rel=1e-3)


def test_closure_with_harmonics():
    # A cubic load on a voltage with an offset and a third harmonic absorbs power at DC, 2f and 3f as well.
    data = vout_only(steady())
    phase = OMEGA * data["time"]
    voltage = 0.1 + 0.6 * np.sin(phase) + 0.15 * np.sin(3 * phase + 0.4)
    current = 1e-3 * voltage + 4e-3 * voltage ** 3
    data["rfp_v"], data["rfn_v"], data["rfp_a"], data["rfn_a"] = voltage, -voltage, current, -current
    figures = vout_figures(data, *SETTINGS)
    assert figures["post_closure_pct"] < 0.5
    assert not 99 < figures["post_fund_share_pct"] < 101


def test_flat_within_noise_floor_settles():
    level = 1.9
    step = 0.9e-5 * level
    assert extrapolate(level, level - step, level) is not None


def test_wobble_past_noise_floor_does_not_settle():
    level = 1.9
    step = 1.1e-5 * level
    assert extrapolate(level, level - step, level) is None


# the final period that the benches leave out

def spoiled_last_period(data):
    spoiled = {name: values.copy() for name, values in data.items()}
    spoiled["rfp_a"][-64:] *= 1.05
    return spoiled


def test_skip_leaves_out_a_spoiled_period(tmp_path):
    clean = vout_only(steady(time=times(rows=ROWS + 64)))
    path = write(tmp_path / "vout.dat", spoiled_last_period(clean))
    result = command("vout", "--skip", "1", path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["post_settle_energy_pct"]) < 1e-6


def test_spoiled_period_read_without_skip_fails(tmp_path):
    clean = vout_only(steady(time=times(rows=ROWS + 64)))
    path = write(tmp_path / "vout.dat", spoiled_last_period(clean))
    result = command("vout", path)
    assert result.returncode != 0
    assert figures_printed(result.stdout) == []


def test_skip_past_the_data_fails(tmp_path):
    path = write(tmp_path / "vout.dat", vout_only(steady()))
    result = command("vout", "--skip", "200", path)
    assert result.returncode != 0
    assert figures_printed(result.stdout) == []


def test_negative_skip_fails(tmp_path):
    path = write(tmp_path / "vout.dat", vout_only(steady()))
    result = command("vout", "--skip", "-1", path)
    assert result.returncode != 0
