import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amprect.measure.cli import main
from amprect.measure.monitor import THRESHOLD_COLUMNS, threshold_figures
from amprect.measure.waveform import MeasureError, read

ROOT = Path(__file__).resolve().parents[1]
THRESHOLD_FIGURES = ["read_rise_v", "read_fall_v", "read_hyst_mv", "write_rise_v", "write_fall_v", "write_hyst_mv",
                     "vref_v", "vref_hold_pct"]
SLOPE = 1e4  # V/s of (flag - VDD/2) through a crossing, so that interpolation is exact


# synthetic waveforms, on time grids that are not uniform

def write(path, data):
    np.savetxt(path, np.column_stack(list(data.values())), fmt="%.17g", header=" ".join(data), comments="")
    return path


def run(capsys, *words):
    code = main([str(word) for word in words])
    out, err = capsys.readouterr()
    return code, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}, err


def fails(capsys, words, *args):
    code, figures, err = run(capsys, *args)
    assert code == 1
    assert figures == {}
    assert words in err


def rising():
    """0 to 2 ms on a grid that is finer near 0 V."""
    return 2e-3 * np.linspace(0, 1, 801) ** 1.2


def flag(time, vdd, rise, fall=np.inf):
    """High from time rise to time fall, (flag - VDD/2) passing zero at SLOPE."""
    margin = SLOPE * np.minimum(time - rise, fall - time)
    return np.clip(vdd / 2 + margin, 0, vdd)


def ramp(read=(1.0e-3, 3.02e-3), write=(1.6e-3, 2.41e-3)):
    """VDD at 1 V/ms from 0 V to 2.0 V at 2 ms and back to 0 V at 4 ms; VREF 1.2 V at 1.8 V, 10 mV/V."""
    up = rising()
    time = np.concatenate([up, 4e-3 - up[::-1][1:]])
    vdd = 1000 * np.minimum(time, 4e-3 - time)
    vref = np.where(time <= 2e-3, 1.2 + 0.01 * (vdd - 1.8), 0.5)
    return {"time": time, "vdd": vdd, "read_ok": flag(time, vdd, *read), "write_ok": flag(time, vdd, *write),
            "vref": vref}


def fast_ramp(read=1.0e-3, write=1.6e-3):
    """VDD at 1 V/ms from 0 V to 2.0 V, then held for 0.5 ms."""
    time = np.concatenate([rising(), 2e-3 + np.linspace(0, 0.5e-3, 101)[1:]])
    vdd = 1000 * np.minimum(time, 2e-3)
    return {"time": time, "vdd": vdd, "read_ok": flag(time, vdd, read), "write_ok": flag(time, vdd, write)}


def alternating(steps, short, long):
    return np.concatenate([[0.0], np.cumsum(np.where(np.arange(steps) % 2, short, long))])


def quiet(idd=1.25e-6, vdd=1.8):
    """20 us held at VDD, both flags high, steps of 70 and 110 ns."""
    time = alternating(222, 0.07e-6, 0.11e-6)
    flat = np.ones_like(time)
    return {"time": time, "vdd": vdd * flat, "idd": idd * flat, "read_ok": vdd * flat, "write_ok": vdd * flat}


# thresholds

def test_thresholds_by_hand(tmp_path, capsys):
    code, figures, err = run(capsys, "thresholds", write(tmp_path / "ramp.dat", ramp()))
    assert code == 0, err
    assert list(figures) == THRESHOLD_FIGURES
    hand = {"read_rise_v": 1.0, "read_fall_v": 0.98, "read_hyst_mv": 20.0, "write_rise_v": 1.6, "write_fall_v": 1.59,
            "write_hyst_mv": 10.0, "vref_v": 1.2, "vref_hold_pct": 0.009 / 1.2 * 100}
    for name, value in hand.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-6), name


def test_hysteresis_may_be_negative():
    figures = threshold_figures(ramp(read=(1.0e-3, 2.9e-3)))
    assert figures["read_fall_v"] == pytest.approx(1.1, rel=1e-9)
    assert figures["read_hyst_mv"] == pytest.approx(-100.0, rel=1e-6)


def test_first_edges_count():
    # A one-sample glitch high at 0.5 V on the way up and low at 1.5 V on the way down, from exactly VDD/2.
    data = ramp()
    up = np.flatnonzero(data["vdd"] >= 0.5)[0]
    down = np.flatnonzero((data["time"] > 2e-3) & (data["vdd"] <= 1.5))[0]
    data["read_ok"][up - 1:up + 1] = data["vdd"][up - 1] / 2, data["vdd"][up]
    data["read_ok"][down] = data["vdd"][down] / 2
    figures = threshold_figures(data)
    assert figures["read_rise_v"] == data["vdd"][up - 1]
    assert figures["read_fall_v"] == data["vdd"][down]


@pytest.mark.parametrize("first, rise", [(0.0, 1.0), (1e-6, 1.0)], ids=["at VDD/2", "1 uV above"])
def test_no_flag_high_without_supply(first, rise):
    # VDD is 0 V at the first sample; the simulator leaves flags there at +-1e-19 V or so.
    data = ramp()
    data["read_ok"][0] = first
    assert threshold_figures(data)["read_rise_v"] == pytest.approx(rise, abs=1e-9)


@pytest.mark.parametrize("above, rise", [(0.0, 1.0), (1e-9, 1e-6)], ids=["at VDD/2", "1 nV above"])
def test_flag_high_at_the_first_sample(above, rise):
    data = ramp()
    data["vdd"][0] = 1e-6
    data["read_ok"][0] = 0.5e-6 + above
    assert threshold_figures(data)["read_rise_v"] == pytest.approx(rise, abs=1e-9)


def test_vref_hold_up_to_the_top():
    # The hold runs over every sample of the way up from 0.9 V, so a bump near the top counts.
    data = ramp()
    index = np.flatnonzero(data["vdd"] >= 1.95)[0]
    data["vref"][index] += 0.024
    hand = (0.024 + 0.01 * (data["vdd"][index] - 1.8)) / 1.2 * 100
    assert threshold_figures(data)["vref_hold_pct"] == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("below, counted", [(0, True), (1, False)], ids=["sample at hold-from", "sample below it"])
def test_vref_hold_from(below, counted):
    data = ramp()
    index = np.flatnonzero(data["vdd"] >= 0.9)[0]
    data["vref"][index - 1] -= 0.06
    hold = threshold_figures(data, hold_from=data["vdd"][index - 1 + below])["vref_hold_pct"]
    if counted:
        assert hold == pytest.approx((0.06 + 0.01 * (1.8 - data["vdd"][index - 1])) / 1.2 * 100, rel=1e-9)
    else:
        assert hold < 0.75


def flag_never_high(data):
    data["read_ok"][:] = 0


def flag_low_at_top(data):
    data["write_ok"] = flag(data["time"], data["vdd"], 1.6e-3, 1.9e-3)


def flag_high_at_end(data):
    data["vdd"][-1] = 2e-6
    data["read_ok"][-1] = 1.5e-6


THRESHOLD_ERRORS = {
    "never high": (flag_never_high, [], "READ_OK is never high on the way up"),
    "low at top": (flag_low_at_top, [], "WRITE_OK is low at the top"),
    "high at end": (flag_high_at_end, [], "READ_OK is still high at the last sample"),
    "no 1.8 V": (lambda data: None, ["--hold-at", 2.1], "VDD does not pass 2.1 V on the way up"),
    "no 0.9 V": (lambda data: None, ["--hold-from", 2.05, "--hold-at", 2.1], "VDD does not pass 2.05 V on the way up"),
}


@pytest.mark.parametrize("spoil, options, words", THRESHOLD_ERRORS.values(), ids=THRESHOLD_ERRORS)
def test_threshold_errors(tmp_path, capsys, spoil, options, words):
    data = ramp()
    spoil(data)
    fails(capsys, words, "thresholds", *options, write(tmp_path / "ramp.dat", data))


# start-up

def write_to(tmp_path, data):
    return write(tmp_path / "startup.dat", data)


@pytest.mark.parametrize("read_at, write_at", [(1.0e-3, 1.3e-3), (1.3e-3, 1.0e-3)],
                         ids=["READ_OK first", "WRITE_OK first"])
def test_first_flag_by_hand(tmp_path, capsys, read_at, write_at):
    # 1 V/ms, so a flag rising at 1.0 ms is high from 1.0 V.
    code, figures, err = run(capsys, "startup", write_to(tmp_path, fast_ramp(read_at, write_at)))
    assert code == 0, err
    assert list(figures) == ["first_flag_v", "read_first_v", "write_first_v"]
    assert figures["first_flag_v"] == pytest.approx(1.0, rel=1e-6)
    assert figures["read_first_v"] == pytest.approx(read_at * 1000, rel=1e-6)
    assert figures["write_first_v"] == pytest.approx(write_at * 1000, rel=1e-6)


@pytest.mark.parametrize("above, first", [(0.0, 1.0), (1e-6, None)], ids=["at VDD/2", "1 uV above"])
def test_first_flag_at_half_vdd(capsys, tmp_path, above, first):
    data = fast_ramp()
    index = np.flatnonzero(data["vdd"] >= 0.5)[0]
    data["write_ok"][index] = data["vdd"][index] / 2 + above
    code, figures, _ = run(capsys, "startup", write_to(tmp_path, data))
    assert figures["first_flag_v"] == pytest.approx(first or data["vdd"][index], abs=1e-5)


def test_flag_following_vdd_from_0v(tmp_path, capsys):
    # A flag that follows VDD up from 0 V is high from the first step on.
    data = fast_ramp()
    data["read_ok"] = np.where(data["vdd"] < 0.25, data["vdd"], data["read_ok"])
    code, figures, _ = run(capsys, "startup", write_to(tmp_path, data))
    assert figures["read_first_v"] == 0.0
    assert figures["write_first_v"] == pytest.approx(1.6, rel=1e-6)


def test_first_flag_anywhere_in_the_file(tmp_path, capsys):
    # A single high sample on the way down, below the rise of the way up.
    data = ramp()
    index = np.flatnonzero((data["time"] > 2e-3) & (data["vdd"] <= 0.6))[0]
    data["write_ok"][index] = data["vdd"][index]
    code, figures, _ = run(capsys, "startup", write_to(tmp_path, data))
    assert figures["write_first_v"] == pytest.approx(data["vdd"][index], rel=1e-6)
    assert figures["first_flag_v"] == pytest.approx(data["vdd"][index], rel=1e-6)


@pytest.mark.parametrize("early_first", [True, False])
def test_first_flag_least_over_runs(tmp_path, capsys, early_first):
    early, late = fast_ramp(read=0.9e-3), fast_ramp(write=1.5e-3)
    runs = [early, late] if early_first else [late, early]
    paths = [write(tmp_path / f"startup_{index}.dat", data) for index, data in enumerate(runs)]
    code, figures, _ = run(capsys, "startup", *paths)
    assert code == 0
    assert figures["read_first_v"] == pytest.approx(0.9, rel=1e-6)
    assert figures["write_first_v"] == pytest.approx(1.5, rel=1e-6)
    assert figures["first_flag_v"] == pytest.approx(0.9, rel=1e-6)


def test_startup_one_run_broken(tmp_path, capsys):
    good = write(tmp_path / "startup_1.dat", fast_ramp())
    fails(capsys, "cannot be read", "startup", good, tmp_path / "startup_2.dat")


def test_startup_flag_never_high(tmp_path, capsys):
    data = fast_ramp()
    data["write_ok"] = data["vdd"] / 2
    fails(capsys, "WRITE_OK is never high", "startup", write_to(tmp_path, data))


# quiescent current

def iq(capsys, tmp_path, data, *options):
    return run(capsys, "iq", *options, write(tmp_path / "iq.dat", data))


def test_iq_constant(tmp_path, capsys):
    code, figures, err = iq(capsys, tmp_path, quiet())
    assert code == 0, err
    assert figures == {"iq_ua": pytest.approx(1.25, rel=1e-9)}


def test_iq_over_the_window_only(tmp_path, capsys):
    # A current rising at 0.1 uA/us averages to its value at the middle of the window, which starts between samples.
    data = quiet()
    data["idd"] = 0.1 * data["time"]
    end = data["time"][-1]
    assert not np.any(data["time"] == end - 5e-6)
    _, figures, _ = iq(capsys, tmp_path, data)
    assert figures["iq_ua"] == pytest.approx(0.1 * (end - 2.5e-6) * 1e6, rel=1e-9)


@pytest.mark.parametrize("window, ok", [("whole", True), ("longer", False)])
def test_iq_window_against_the_run(tmp_path, capsys, window, ok):
    data = quiet()
    span = data["time"][-1] - data["time"][0]
    length = float(span if window == "whole" else span * 1.001)
    code, figures, err = iq(capsys, tmp_path, data, "--window", repr(length))
    if ok:
        assert figures["iq_ua"] == pytest.approx(1.25, rel=1e-9)
    else:
        assert code == 1 and figures == {} and "shorter than the" in err


def last_before_window(data):
    return np.flatnonzero(data["time"] < data["time"][-1] - 5e-6)[-1]


FLAG_WINDOWS = {
    "low just before the window": (lambda data: last_before_window(data), True),
    "low at its first sample": (lambda data: last_before_window(data) + 1, False),
    "high at the last sample only": (lambda data: slice(None, -1), False),
    "low at the last sample": (lambda data: -1, False),
}


@pytest.mark.parametrize("where, ok", FLAG_WINDOWS.values(), ids=FLAG_WINDOWS)
@pytest.mark.parametrize("name", ["read_ok", "write_ok"])
def test_iq_flags_in_the_window(tmp_path, capsys, name, where, ok):
    data = quiet()
    data[name][where(data)] = 0.9  # exactly VDD/2, so low
    code, figures, err = iq(capsys, tmp_path, data)
    if ok:
        assert figures["iq_ua"] == pytest.approx(1.25, rel=1e-9)
    else:
        assert code == 1 and figures == {}
        assert f"{name.upper()} is low at" in err


@pytest.mark.parametrize("move, ok", [(0.0099, True), (0.0101, False)])
def test_iq_vdd_moving(tmp_path, capsys, move, ok):
    data = quiet()
    middle = data["time"][-1] - 2.5e-6
    data["vdd"] = 1.8 * (1 + move * (data["time"] - middle) / 5e-6)
    data["read_ok"] = data["write_ok"] = data["vdd"]
    code, figures, err = iq(capsys, tmp_path, data)
    assert (code == 0) == ok, err
    if not ok:
        assert figures == {} and "VDD moves by" in err


@pytest.mark.parametrize("idd", [0.0, -1e-6])
def test_iq_not_positive(tmp_path, capsys, idd):
    code, figures, err = iq(capsys, tmp_path, quiet(idd=idd))
    assert code == 1 and figures == {} and "not positive" in err


# device stress

def overvoltage(columns):
    """VDD rising to 3.2 V in 10 us and held for 10 us, with the named columns at 0 V."""
    time = alternating(200, 0.07e-6, 0.13e-6)
    data = {"time": time, "vdd": np.minimum(time / 10e-6, 1) * 3.2}
    data.update({name: np.zeros_like(time) for name in columns})
    return data


@pytest.mark.parametrize("order", [("xcmp_read_tail_gs", "xamp_in_ds"), ("xamp_in_ds", "xcmp_read_tail_gs")])
@pytest.mark.parametrize("largest", ["xcmp_read_tail_gs", "xamp_in_ds"])
def test_stress_largest_column(tmp_path, capsys, order, largest):
    data = overvoltage(order + ("xamp_in_g",))
    for name in order:
        data[name][-40:] = -2.05 if name == largest else 1.9
    data["xamp_in_g"][-1] = 5.0  # not a device difference
    code, figures, err = run(capsys, "stress", write(tmp_path / "stress.dat", data))
    assert code == 0, err
    assert figures == {"vstress_v": pytest.approx(2.05, rel=1e-12)}
    assert f"on {largest} at" in err


@pytest.mark.parametrize("below, counted", [(0.0, True), (1e-6, False)])
def test_stress_near_the_top(tmp_path, capsys, below, counted):
    data = overvoltage(["xn1_gd"])
    data["xn1_gd"][-1] = 1.5
    index = np.flatnonzero(data["vdd"] > 3.0)[0]
    data["vdd"][index] = 0.99 * 3.2 - below
    data["xn1_gd"][index] = 2.5
    _, figures, _ = run(capsys, "stress", write(tmp_path / "stress.dat", data))
    assert figures["vstress_v"] == (2.5 if counted else 1.5)


def test_stress_without_columns(tmp_path, capsys):
    fails(capsys, "no column ends in _gs, _gd, _ds", "stress", write(tmp_path / "stress.dat", overvoltage(["xn1_g"])))


# supply steps

def step_ramp():
    time = rising()
    vdd = 1000 * time
    return {"time": time, "vdd": vdd, "vref": 1.0 + 0.1 * vdd}


def step(level, tau=2e-6, error=0.05, read=None, write=None, off=None):
    """VDD from 0 V at 1 us to level at 2 us (t0 = 1.5 us), VREF settling from error below its target with tau."""
    time = alternating(4000, 7e-9, 13e-9)
    vdd = np.interp(time, [0, 1e-6, 2e-6, 1], [0, 0, level, level])
    target = 1.0 + 0.1 * level
    if off is None:
        settling = target * (1 - error * np.exp(-(time - 1.5e-6) / tau))
    else:
        settling = target * (1 + off)
    vref = np.where(time >= 1.5e-6, settling, 0.0)
    return {"time": time, "vdd": vdd, "vref": vref, "read_ok": flag_wave(read, level >= 1.0, vdd),
            "write_ok": flag_wave(write, level >= 1.6, vdd)}


def flag_wave(given, default, vdd):
    """A flag that is given (as samples or as a function of VDD), or that follows VDD when high and is 0 V when low."""
    given = default if given is None else given
    if callable(given):
        return given(vdd)
    return np.asarray(given, float) if isinstance(given, np.ndarray) else vdd * given


def steps(capsys, tmp_path, *datas, options=()):
    paths = [write(tmp_path / f"step{index}.dat", data) for index, data in enumerate(datas)]
    return run(capsys, "step", *options, write(tmp_path / "ramp.dat", step_ramp()), *paths)


def test_settle_by_hand(tmp_path, capsys):
    code, figures, err = steps(capsys, tmp_path, step(1.7, tau=2e-6, error=0.05), step(0.9))
    assert code == 0, err
    assert list(figures) == ["settle_us_0v9", "read_ever_0v9", "write_ever_0v9", "read_end_0v9", "write_end_0v9",
                             "settle_us_1v7", "read_ever_1v7", "write_ever_1v7", "read_end_1v7", "write_end_1v7",
                             "vref_settle_us", "early_flags", "missing_flags"]
    assert figures["settle_us_1v7"] == pytest.approx(2 * np.log(5), rel=1e-5)
    assert figures["vref_settle_us"] == figures["settle_us_1v7"]
    assert [figures[f"{name}_1v7"] for name in ("read_ever", "write_ever", "read_end", "write_end")] == [1, 1, 1, 1]
    assert [figures[f"{name}_0v9"] for name in ("read_ever", "write_ever", "read_end", "write_end")] == [0, 0, 0, 0]
    assert figures["early_flags"] == figures["missing_flags"] == 0
    assert err == ""


@pytest.mark.parametrize("off, settle", [(-0.0099, 0.0), (0.0099, 0.0), (-0.0101, None), (0.0101, None)])
def test_settle_band(tmp_path, capsys, off, settle):
    data = step(1.3, off=off)
    _, figures, err = steps(capsys, tmp_path, data)
    if settle is None:
        assert figures["settle_us_1v3"] == pytest.approx((data["time"][-1] - 1.5e-6) * 1e6, rel=1e-9)
        assert "still 1.01% off its target at the last sample" in err
    else:
        assert figures["settle_us_1v3"] == 0.0
        assert err == ""


@pytest.mark.parametrize("slow", [0.9, 1.7])
@pytest.mark.parametrize("backward", [False, True])
def test_longest_settle(tmp_path, capsys, slow, backward):
    datas = [step(level, tau=3e-6 if level == slow else 1e-6) for level in (0.9, 1.7)]
    _, figures, _ = steps(capsys, tmp_path, *(datas[::-1] if backward else datas))
    assert figures["vref_settle_us"] == pytest.approx(3 * np.log(5), rel=1e-5)


def one_sample_high(level):
    flags = np.zeros(4001)
    flags[2000] = level / 2 + 1e-6
    return flags


def drops_at_end(level):
    flags = np.full(4001, level)
    flags[-1] = level / 2
    return flags


FLAG_STEPS = {
    "as designed": ({}, 0, 0),
    "read 1 uV above VDD/2 once at 0.9 V": ({0.9: {"read": one_sample_high(0.9)}}, 1, 0),
    "read at VDD/2 at 0.9 V": ({0.9: {"read": lambda vdd: vdd / 2}}, 0, 0),
    "write high at 1.3 V": ({1.3: {"write": True}}, 1, 0),
    "write low at the end at 1.7 V": ({1.7: {"write": drops_at_end(1.7)}}, 0, 1),
    "read never high at 1.3 V": ({1.3: {"read": False}}, 0, 1),
    "low at their own levels": ({1.0: {"read": False}, 1.6: {"write": False}}, 0, 0),
    "high at their own levels": ({1.0: {}, 1.6: {}}, 0, 0),
}


@pytest.mark.parametrize("flags, early, missing", FLAG_STEPS.values(), ids=FLAG_STEPS)
def test_early_and_missing_flags(tmp_path, capsys, flags, early, missing):
    levels = sorted({0.9, 1.3, 1.7} | set(flags))
    code, figures, err = steps(capsys, tmp_path, *[step(level, **flags.get(level, {})) for level in levels])
    assert code == 0, err
    assert (figures["early_flags"], figures["missing_flags"]) == (early, missing)


def test_flag_dropping_at_the_end(tmp_path, capsys):
    _, figures, _ = steps(capsys, tmp_path, step(1.7, write=drops_at_end(1.7)))
    assert (figures["write_ever_1v7"], figures["write_end_1v7"]) == (1, 0)


def step_already_up(tmp_path):
    data = step(1.3)
    data["vdd"][:] = 1.3
    return [write(tmp_path / "step.dat", data)]


STEP_ERRORS = {
    "same tag": (lambda tmp_path: [write(tmp_path / f"{level}.dat", step(level)) for level in (0.9, 0.92)],
                 "both step to 0v9"),
    "no step": (step_already_up, "VDD never passes half its level"),
    "above the ramp": (lambda tmp_path: [write(tmp_path / "step.dat", step(2.1))], "the ramp does not reach"),
}


@pytest.mark.parametrize("make, words", STEP_ERRORS.values(), ids=STEP_ERRORS)
def test_step_errors(tmp_path, capsys, make, words):
    fails(capsys, words, "step", write(tmp_path / "ramp.dat", step_ramp()), *make(tmp_path))


# options

@pytest.mark.parametrize("words", [("iq", "--window", "0"), ("iq", "--window", "nan"),
                                   ("thresholds", "--hold-from", "1.8"), ("step", "--read-level", "-1")])
def test_bad_options(tmp_path, capsys, words):
    path = write(tmp_path / "any.dat", {**ramp(), "idd": np.ones(1601)})
    fails(capsys, "must be", *words, path, *([path] if words[0] == "step" else []))


# broken files

def put(path, lines):
    path.write_text("\n".join(lines) + "\n")


def replaced(row, column, word):
    def spoil(path, lines):
        fields = lines[row].split()
        fields[column] = word
        put(path, lines[:row] + [" ".join(fields)] + lines[row + 1:])
    return spoil


BROKEN = {
    "missing": (lambda path, lines: None, "cannot be read"),
    "empty": (lambda path, lines: path.write_text(""), "empty"),
    "header only": (lambda path, lines: put(path, lines[:1]), "0 rows of data"),
    "one row": (lambda path, lines: put(path, lines[:2]), "1 rows of data"),
    "no vref": (lambda path, lines: put(path, [line.rsplit(maxsplit=1)[0] for line in lines]), "no column vref"),
    "repeated column": (lambda path, lines: put(path, [lines[0].replace("write_ok", "read_ok")] + lines[1:]),
                        "column read_ok appears more than once"),
    "short row": (lambda path, lines: put(path, lines[:500] + [lines[500].rsplit(maxsplit=1)[0]] + lines[501:]),
                  "line 501 holds 4 fields against 5"),
    "cut short": (lambda path, lines: put(path, lines[:-1] + [lines[-1].rsplit(maxsplit=2)[0]]), "the last line"),
    "word": (replaced(700, 1, "1.2.3"), "line 701 holds '1.2.3', which is not a number"),
    "nan": (replaced(700, 4, "nan"), "line 701 holds a value that is not finite"),
    "infinity": (replaced(700, 2, "-inf"), "line 701 holds a value that is not finite"),
    "time repeats": (lambda path, lines: replaced(900, 0, lines[899].split()[0])(path, lines),
                     "time does not increase at line 901"),
    "time goes back": (replaced(900, 0, "0"), "time does not increase at line 901"),
}


@pytest.mark.parametrize("spoil, words", BROKEN.values(), ids=BROKEN)
def test_broken_file(tmp_path, capsys, spoil, words):
    path = tmp_path / "ramp.dat"
    lines = write(tmp_path / "good.dat", ramp()).read_text().splitlines()
    spoil(path, lines)
    with pytest.raises(MeasureError, match=words):
        read(path, THRESHOLD_COLUMNS, uniform=False)
    fails(capsys, words, "thresholds", path)


MISSING = {
    "startup": (["startup", "broken"], "write_ok"),
    "iq": (["iq", "broken"], "idd"),
    "stress": (["stress", "broken"], "vdd"),
    "step ramp": (["step", "broken", "good"], "vref"),
    "step file": (["step", "good", "broken"], "read_ok"),
}


@pytest.mark.parametrize("words, column", MISSING.values(), ids=MISSING)
def test_missing_column(tmp_path, capsys, words, column):
    data = {**quiet(), "vref": np.ones(223), "xn1_gs": np.zeros(223)}
    files = {"good": write(tmp_path / "good.dat", data)}
    del data[column]
    files["broken"] = write(tmp_path / "broken.dat", data)
    fails(capsys, f"no column {column}", *[files.get(word, word) for word in words])


def test_uniform_read_refuses_the_grid(tmp_path):
    with pytest.raises(MeasureError, match="not uniform"):
        read(write(tmp_path / "ramp.dat", ramp()), THRESHOLD_COLUMNS)


# the command itself

def command(*words):
    return subprocess.run([sys.executable, "-m", "amprect.measure", *map(str, words)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    good = command("thresholds", write(tmp_path / "ramp.dat", ramp()))
    assert good.returncode == 0, good.stderr
    assert [line.split(" = ")[0] for line in good.stdout.splitlines()] == THRESHOLD_FIGURES
    assert "read_rise_v = 1\n" in good.stdout
    bad = command("startup", tmp_path / "missing.dat")
    assert bad.returncode == 1
    assert bad.stdout == ""
    assert "cannot be read" in bad.stderr
