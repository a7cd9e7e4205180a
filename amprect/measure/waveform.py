"""Reading the benches' wrdata files and cutting whole periods out of them."""

from pathlib import Path

import numpy as np

VOUT_COLUMNS = ("time", "rfp_v", "rfn_v", "rfp_a", "rfn_a", "vout_v", "vmid_v")
SWEEP_COLUMNS = VOUT_COLUMNS + ("s1_n1_v", "s1_n2_v", "s2_n1_v", "s2_n2_v")

# ngspice prints 9 significant digits, so a time near 10 us is rounded by up to
# 0.3% of a T/64 step. We accept 5% off the uniform grid and no more.
STEP_TOLERANCE = 0.05
PERIOD_TOLERANCE = 1e-3
FEWEST_SAMPLES = 8


class MeasureError(Exception):
    pass


def read(path, columns, uniform=True):
    """The named columns of a wrdata file (wr_singlescale, wr_vecnames) as numpy arrays.

    With uniform=False any time grid that strictly increases is accepted, for the benches run without linearize.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None
    lines = text.rstrip().split("\n")
    if not lines[0].strip():
        raise MeasureError(f"{path}: the file is empty")

    # header
    header = lines[0].split()
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: column {', '.join(repeated)} appears more than once (is wr_singlescale set?)")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines) - 1} rows of data, too few to hold a time step")

    # rows
    rows = [line.split() for line in lines[1:]]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            where = "the last line" if number == len(lines) else f"line {number}"
            raise MeasureError(f"{path}: {where} holds {len(row)} fields against {len(header)} columns, so the file is cut short or garbled")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        number, word = unreadable(rows)
        raise MeasureError(f"{path}: line {number} holds {word!r}, which is not a number") from None
    bad = np.flatnonzero(~np.isfinite(table).all(axis=1))
    if bad.size:
        raise MeasureError(f"{path}: line {bad[0] + 2} holds a value that is not finite")

    data = {name: table[:, header.index(name)] for name in columns}
    if uniform:
        check_step(path, data["time"])
    else:
        check_increasing(path, data["time"])
    return data


def unreadable(rows):
    for number, row in enumerate(rows, start=2):
        for word in row:
            try:
                float(word)
            except ValueError:
                return number, word
    return 0, ""


def check_step(path, time):
    span = time[-1] - time[0]
    if not span > 0:
        raise MeasureError(f"{path}: time does not increase")
    step = span / (len(time) - 1)
    error = np.abs(time - (time[0] + step * np.arange(len(time))))
    worst = int(np.argmax(error))
    if error[worst] > STEP_TOLERANCE * step:
        raise MeasureError(f"{path}: the time step is not uniform (line {worst + 2} lies {error[worst] / step:.2f} steps off the grid), "
                           "so linearize was not applied")


def check_increasing(path, time):
    stalled = np.flatnonzero(np.diff(time) <= 0)
    if stalled.size:
        raise MeasureError(f"{path}: time does not increase at line {stalled[0] + 3}")


def step(data):
    time = data["time"]
    return (time[-1] - time[0]) / (len(time) - 1)


def samples_per_period(data, frequency):
    exact = 1 / (frequency * step(data))
    count = round(exact)
    if count < FEWEST_SAMPLES or abs(exact / count - 1) > PERIOD_TOLERANCE:
        raise MeasureError(f"the time step is 1/{exact:.4g} of a period at {frequency:.4g} Hz, "
                           f"and it must be a whole fraction, 1/{FEWEST_SAMPLES} or finer")
    return count


def drop_periods(data, frequency, periods):
    """The data without its last whole periods, which the benches leave out of every figure."""
    if periods == 0:
        return data
    end = len(data["time"]) - periods * samples_per_period(data, frequency)
    if end < 2:
        raise MeasureError(f"{len(data['time'])} rows hold no more than the {periods} periods to leave out")
    return {name: values[:end] for name, values in data.items()}


def last_periods(data, frequency, periods, before=0):
    """Whole periods ending `before` periods ahead of the last sample, both ends included."""
    count = samples_per_period(data, frequency)
    end = len(data["time"]) - before * count
    start = end - periods * count - 1
    if start < 0:
        raise MeasureError(f"{len(data['time'])} rows cover fewer than {periods + before} periods and one sample, "
                           "so the file is cut short")
    return {name: values[start:end] for name, values in data.items()}


def average(values):
    """Trapezoidal mean over a window whose ends are included."""
    return (values[:-1] + values[1:]).mean() / 2
