import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_monitor_measure import fails, run

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ["read_low_us", "write_false_rises", "write_release_us", "brownout_release_us", "missing_flags",
           "vref_dip_v", "read_release_brownout_us", "write_release_brownout_us"]
FALL = 2e-6
EDGE = 40e-9
SLOPE = 1e6  # V/s of (flag - VDD/2) through a crossing, so that interpolation is exact


# synthetic runs, on time grids that are not uniform

def write(path, data, fmt="%.17g"):
    np.savetxt(path, np.column_stack(list(data.values())), fmt=fmt, header=" ".join(data), comments="")
    return path


def flag(time, vdd, lows):
    """High but for the (start, stop) stretches given in us after the fall, (flag - VDD/2) passing zero at SLOPE."""
    margin = np.full_like(time, np.inf)
    for start, stop in lows:
        margin = np.minimum(margin, np.maximum(FALL + start * 1e-6 - time, time - FALL - stop * 1e-6))
    return np.clip(vdd / 2 + SLOPE * margin, 0, vdd)


def dip_run(level=1.3, hold=20e-6, after=45e-6, back_to=1.8, read=(), write=()):
    """VDD settled at 1.8 V, falling at FALL in 40 ns to level, held, and back in 40 ns; VREF 0.1 V/V of VDD."""
    corners = FALL + np.array([0, EDGE, EDGE + hold, 2 * EDGE + hold])
    end = corners[-1] + after
    steps = np.where(np.arange(int(end / 10e-9) + 2) % 2, 7e-9, 13e-9)
    grid = np.concatenate([[0.0], np.cumsum(steps)])
    grid = grid[(grid < end) & (np.min(np.abs(grid[:, None] - corners), axis=1) > 1e-9)]
    time = np.unique(np.concatenate([grid, corners, [end]]))
    vdd = np.interp(time, corners, [1.8, level, level, back_to])
    return {"time": time, "vdd": vdd, "vref": 1.2 - 0.1 * (1.8 - vdd), "read_ok": flag(time, vdd, read),
            "write_ok": flag(time, vdd, write)}


def brownout_run(read=((3, 12),), write=((1, 12),), **changes):
    return dip_run(level=0.6, hold=10e-6, read=read, write=write, **changes)


def clean_dip(write=((1, 22),), **changes):
    return dip_run(write=write, **changes)


def on_return(vdd, level=1.3, hold=20):
    """Time in us after the fall at which VDD passes vdd on its way back to 1.8 V."""
    return EDGE * 1e6 + hold + EDGE * 1e6 * (vdd - level) / (1.8 - level)


def dips(capsys, tmp_path, dip, brownout, *options):
    files = [write(tmp_path / "dip_1v3.dat", dip), write(tmp_path / "dip_0v6.dat", brownout)]
    return run(capsys, "dip", *options, *files)


# figures

def test_clean_dips(tmp_path, capsys):
    code, figures, err = dips(capsys, tmp_path, clean_dip(), brownout_run())
    assert code == 0, err
    assert err == ""
    assert list(figures) == FIGURES
    hand = {"read_low_us": 0, "write_false_rises": 0, "write_release_us": 1.0, "brownout_release_us": 3.0,
            "missing_flags": 0, "vref_dip_v": 1.15, "read_release_brownout_us": 3.0, "write_release_brownout_us": 1.0}
    for name, value in hand.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


WHOLE_BROWNOUT = 10.08 + 45

LIMITS = {
    "read low 0.05 us": ({"read": ((5, 5.05),)}, {}, "read_low_us", 0.05),
    "write rise at 1.59 V": ({"write": ((1, on_return(1.59)),)}, {}, "write_false_rises", 1),
    "write rise at 1.61 V": ({"write": ((1, on_return(1.61)),)}, {}, "write_false_rises", 0),
    "write release 10.1 us": ({"write": ((10.1, 22),)}, {}, "write_release_us", 10.1),
    "write release 9.9 us": ({"write": ((9.9, 22),)}, {}, "write_release_us", 9.9),
    "brown-out release 9.9 us": ({}, {"write": ((9.9, 12),)}, "brownout_release_us", 9.9),
    "brown-out release 10.02 us": ({}, {"write": ((10.02, 12),)}, "brownout_release_us", 10.02),
    "brown-out release 10.1 us": ({}, {"write": ((10.1, 12),)}, "brownout_release_us", WHOLE_BROWNOUT),
    "back 39.9 us after": ({}, {"write": ((1, 10.08 + 39.9),)}, "missing_flags", 0),
    "back 40.1 us after": ({}, {"write": ((1, 10.08 + 40.1),)}, "missing_flags", 1),
}


@pytest.mark.parametrize("dip, brownout, name, value", LIMITS.values(), ids=LIMITS)
def test_just_past_the_limits(tmp_path, capsys, dip, brownout, name, value):
    code, figures, err = dips(capsys, tmp_path, clean_dip(**dip), brownout_run(**brownout))
    assert code == 0, err
    assert figures[name] == pytest.approx(value, rel=1e-6)
    assert ("never released" in err) == (value == WHOLE_BROWNOUT)


@pytest.mark.parametrize("read_at, write_at", [(3, 9), (9, 3)], ids=["WRITE_OK last", "READ_OK last"])
def test_brownout_release_of_the_later_flag(tmp_path, capsys, read_at, write_at):
    brownout = brownout_run(read=((read_at, 12),), write=((write_at, 12),))
    _, figures, _ = dips(capsys, tmp_path, clean_dip(), brownout)
    assert figures["brownout_release_us"] == pytest.approx(9, rel=1e-6)
    assert figures["read_release_brownout_us"] == pytest.approx(read_at, rel=1e-6)
    assert figures["write_release_brownout_us"] == pytest.approx(write_at, rel=1e-6)


@pytest.mark.parametrize("lows, release", [((), 20.08 + 45), (((1, 2), (5, 22)), 5), (((1, 19),), 20.08 + 45)],
                         ids=["never low", "last fall counts", "high again before the return"])
def test_write_release(tmp_path, capsys, lows, release):
    code, figures, err = dips(capsys, tmp_path, clean_dip(write=lows), brownout_run())
    assert code == 0, err
    assert figures["write_release_us"] == pytest.approx(release, rel=1e-6)
    assert ("dip_1v3.dat: WRITE_OK never released" in err) == (release > 20)


def test_read_low_cut_at_the_window(tmp_path, capsys):
    # READ_OK drops 1 us before the window ends and stays low.
    _, figures, _ = dips(capsys, tmp_path, clean_dip(read=((20.08 + 39, np.inf),)), brownout_run())
    assert figures["read_low_us"] == pytest.approx(1, rel=1e-6)
    assert figures["missing_flags"] == 1


def test_run_stopped_exactly_after_the_return(tmp_path, capsys):
    # Printed to 9 significant digits, as ngspice does. With VDD back at 22.002 us the printed stop time is
    # a hair below the return plus 40 us.
    files = [write(tmp_path / "dip_1v3.dat", clean_dip(hold=19.922e-6, after=40e-6), "%.8e"),
             write(tmp_path / "dip_0v6.dat", brownout_run(after=40e-6), "%.8e")]
    code, figures, err = run(capsys, "dip", *files)
    assert code == 0, err
    assert figures["missing_flags"] == 0


# errors

def put(path, lines):
    path.write_text("\n".join(lines) + "\n")


def without_vref(tmp_path):
    data = brownout_run()
    del data["vref"]
    return [write(tmp_path / "dip.dat", clean_dip()), write(tmp_path / "brownout.dat", data)]


def with_word(tmp_path):
    dip = write(tmp_path / "dip.dat", clean_dip())
    lines = dip.read_text().splitlines()
    fields = lines[300].split()
    lines[300] = " ".join(fields[:1] + ["1.8V"] + fields[2:])
    put(dip, lines)
    return [dip, write(tmp_path / "brownout.dat", brownout_run())]


def pair(dip, brownout):
    return lambda tmp_path: [write(tmp_path / "dip.dat", dip), write(tmp_path / "brownout.dat", brownout)]


ERRORS = {
    "missing file": (lambda tmp_path: [tmp_path / "dip.dat", write(tmp_path / "brownout.dat", brownout_run())], [],
                     "cannot be read"),
    "missing column": (without_vref, [], "brownout.dat: no column vref"),
    "not a number": (with_word, [], "line 301 holds '1.8V', which is not a number"),
    "swapped": (pair(brownout_run(), clean_dip()), [], "so the files look swapped"),
    "short run": (pair(clean_dip(after=39.9e-6), brownout_run()), [],
                  "dip.dat: the run reaches 3.99e-05 s after VDD is back at 1.8 V, short of the 4e-05 s"),
    "stays down": (pair(clean_dip(), brownout_run(back_to=0.6)), [], "brownout.dat: VDD stays at its 0.6 V"),
    "back to 1.7 V": (pair(clean_dip(back_to=1.7), brownout_run()), [],
                      "dip.dat: VDD never returns to within 1 mV of 1.8 V"),
    "no dip": (pair(clean_dip(level=1.7995), brownout_run()), [], "VDD never falls more than 1 mV"),
    "flag low before the fall": (pair(clean_dip(read=((-1.5, 0.5),)), brownout_run()), [],
                                 "dip.dat: READ_OK is low at 2e-06 s where VDD starts to fall"),
    "dip above write level": (pair(clean_dip(), brownout_run()), ["--write-level", "1.2"],
                              "not below the write level of 1.2 V"),
    "after zero": (pair(clean_dip(), brownout_run()), ["--after", "0"], "--after must be positive"),
    "after negative": (pair(clean_dip(), brownout_run()), ["--after=-4e-5"], "--after must be positive"),
    "write level nan": (pair(clean_dip(), brownout_run()), ["--write-level", "nan"], "--write-level must be positive"),
}


@pytest.mark.parametrize("make, options, words", ERRORS.values(), ids=ERRORS)
def test_dip_errors(tmp_path, capsys, make, options, words):
    fails(capsys, words, "dip", *options, *make(tmp_path))


# the sign-off command

def test_signoff_command(tmp_path):
    files = [write(tmp_path / "dip_1v3.dat", clean_dip()), write(tmp_path / "dip_0v6.dat", brownout_run())]
    done = subprocess.run([sys.executable, "-m", "amprect.measure", "dip", "--write-level", "1.6", "--after", "40e-6",
                           *map(str, files)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == FIGURES
