"""Figures of the supply monitor's benches: thresholds, start-up, quiescent current, stress, supply steps and dips.

The benches write wrdata files without linearize, so the time grid is not uniform. A flag is high at a sample
where its voltage is above half of VDD at that sample, and its crossings are interpolated linearly in
(flag - VDD / 2) between neighbouring samples, VDD and time at the same fraction.
"""

import numpy as np

from .waveform import MeasureError

THRESHOLD_COLUMNS = ("time", "vdd", "read_ok", "write_ok", "vref")
STARTUP_COLUMNS = ("time", "vdd", "read_ok", "write_ok")
IQ_COLUMNS = ("time", "vdd", "idd", "read_ok", "write_ok")
RAMP_COLUMNS = ("time", "vdd", "vref")
STEP_COLUMNS = ("time", "vdd", "vref", "read_ok", "write_ok")
DIP_COLUMNS = ("time", "vdd", "vref", "read_ok", "write_ok")
STRESS_ENDINGS = ("_gs", "_gd", "_ds")
FLAGS = {"read": "read_ok", "write": "write_ok"}

IQ_VDD_MOVE = 0.01
STRESS_TOP = 0.99
SETTLE_BAND = 0.01
DIP_BAND = 1e-3

# ngspice prints 9 significant digits, so a run stopped exactly `after` past the return can read a little short.
# We allow 1e-8 of that time.
DIP_SLACK = 1e-8


# crossings

def high(data, flag):
    """A flag is high above half of VDD; with no supply (VDD at or below 0 V) it is never high."""
    return (data[flag] > data["vdd"] / 2) & (data["vdd"] > 0)


def above_half(data, flag):
    return data[flag] - data["vdd"] / 2


def at(values, index, fraction):
    """A value interpolated between sample index and the next."""
    if fraction == 0:
        return float(values[index])
    return float(values[index] + fraction * (values[index + 1] - values[index]))


def flag_edges(data, flag, rising, start=0, stop=None):
    """(index, fraction) of every low-to-high (or high-to-low) crossing between samples start and stop, both in."""
    stop = len(data["time"]) - 1 if stop is None else stop
    level = high(data, flag)[start:stop + 1]
    found = np.flatnonzero(~level[:-1] & level[1:] if rising else level[:-1] & ~level[1:]) + start
    margin = above_half(data, flag)
    return [(int(index), float(margin[index] / (margin[index] - margin[index + 1]))) for index in found]


def passing(values, level):
    """(index, fraction) where values first reach level from below, or None when they never do."""
    reached = np.flatnonzero(values >= level)
    if not reached.size or reached[0] == 0:
        return None
    index = int(reached[0]) - 1
    return index, float((level - values[index]) / (values[index + 1] - values[index]))


# thresholds

def rise_and_fall(data, flag, top):
    """VDD at which the flag first goes high on the way up and first goes low on the way down."""
    last = len(data["time"]) - 1
    level = high(data, flag)
    if level[0]:
        rise = float(data["vdd"][0])
    else:
        rises = flag_edges(data, flag, True, 0, top)
        if not rises:
            raise MeasureError(f"{flag.upper()} is never high on the way up")
        rise = at(data["vdd"], *rises[0])
    if not level[top]:
        raise MeasureError(f"{flag.upper()} is low at the top of the ramp, VDD = {data['vdd'][top]:.4g} V")
    if level[last]:
        raise MeasureError(f"{flag.upper()} is still high at the last sample, VDD = {data['vdd'][last]:.4g} V")
    fall = at(data["vdd"], *flag_edges(data, flag, False, top)[0])
    return rise, fall


def vref_hold(data, top, hold_from, hold_at):
    """VREF at hold_at on the way up, and its largest departure from that over the way up from hold_from, in %."""
    up = {name: data[name][:top + 1] for name in ("vdd", "vref")}
    points = []
    for level in (hold_from, hold_at):
        crossing = passing(up["vdd"], level)
        if crossing is None:
            raise MeasureError(f"VDD does not pass {level:.4g} V on the way up (it starts at {up['vdd'][0]:.4g} V "
                               f"and tops at {up['vdd'][-1]:.4g} V)")
        points.append(at(up["vref"], *crossing))
    vref = points[1]
    if not vref > 0:
        raise MeasureError(f"VREF at VDD = {hold_at:.4g} V is {vref:.4g} V, so its hold has no percentage")
    held = np.concatenate([up["vref"][up["vdd"] >= hold_from], points])
    return vref, float(np.max(np.abs(held - vref)) / vref * 100)


def threshold_figures(data, hold_from=0.9, hold_at=1.8):
    top = int(np.argmax(data["vdd"]))
    figures = {}
    for name, flag in FLAGS.items():
        rise, fall = rise_and_fall(data, flag, top)
        figures[f"{name}_rise_v"] = rise
        figures[f"{name}_fall_v"] = fall
        figures[f"{name}_hyst_mv"] = (rise - fall) * 1e3
    figures["vref_v"], figures["vref_hold_pct"] = vref_hold(data, top, hold_from, hold_at)
    return figures


# start-up

def first_high(data, flag):
    """Lowest VDD at a high sample or at a low-to-high crossing of the flag."""
    candidates = list(data["vdd"][high(data, flag)]) + [at(data["vdd"], *edge) for edge in flag_edges(data, flag, True)]
    if not candidates:
        raise MeasureError(f"{flag.upper()} is never high")
    return float(min(candidates))


def startup_figures(data):
    first = {f"{name}_first_v": first_high(data, flag) for name, flag in FLAGS.items()}
    return {"first_flag_v": min(first.values()), **first}


# quiescent current

def window_mean(time, values):
    """Trapezoidal time average over the points, both ends included."""
    return float(np.sum(np.diff(time) * (values[:-1] + values[1:]) / 2) / (time[-1] - time[0]))


def iq_figures(data, window):
    time = data["time"]
    if time[-1] - time[0] < window:
        raise MeasureError(f"the run covers {time[-1] - time[0]:.4g} s, shorter than the {window:.4g} s window")
    start = max(time[-1] - window, time[0])
    first = int(np.searchsorted(time, start, side="left"))
    for flag in FLAGS.values():
        low = np.flatnonzero(~high(data, flag)[first:])
        if low.size:
            raise MeasureError(f"{flag.upper()} is low at {time[first + low[0]]:.6g} s, "
                               f"inside the last {window:.4g} s")
    points = {name: data[name][first:] for name in ("time", "vdd", "idd")}
    if time[first] > start:
        fraction = (start - time[first - 1]) / (time[first] - time[first - 1])
        points = {name: np.concatenate([[at(data[name], first - 1, fraction)], values])
                  for name, values in points.items()}
    vdd = window_mean(points["time"], points["vdd"])
    move = np.ptp(points["vdd"])
    if move > IQ_VDD_MOVE * abs(vdd):
        raise MeasureError(f"VDD moves by {move * 1e3:.4g} mV in the window, more than {IQ_VDD_MOVE:.0%} "
                           f"of its mean {vdd:.4g} V")
    current = window_mean(points["time"], points["idd"])
    if not current > 0:
        raise MeasureError(f"the mean current from VDD is {current:.4g} A, which is not positive")
    return {"iq_ua": current * 1e6}


# device stress

def stress_names(names):
    return tuple(name for name in names if name.endswith(STRESS_ENDINGS) and name not in STRESS_ENDINGS)


def header_names(path):
    """The column names on a file's first line, or none when it cannot be read (read() then says why)."""
    try:
        with open(path) as file:
            return file.readline().split()
    except (OSError, UnicodeDecodeError):
        return []


def stress_figures(data):
    """Largest |VGS|, |VGD| or |VDS| where VDD is at least 99% of its top, with a note on where it is."""
    columns = stress_names(data)
    if not columns:
        raise MeasureError(f"no column ends in {', '.join(STRESS_ENDINGS)}")
    vdd = data["vdd"]
    if not vdd.max() > 0:
        raise MeasureError(f"VDD never rises above 0 V (it tops at {vdd.max():.4g} V)")
    top = vdd >= STRESS_TOP * vdd.max()
    largest = (-1.0, None, None)
    for name in columns:
        across = np.abs(data[name][top])
        index = int(np.argmax(across))
        if across[index] > largest[0]:
            largest = (float(across[index]), name, float(data["time"][top][index]))
    volts, name, time = largest
    return {"vstress_v": volts}, [f"largest device voltage {volts:.4g} V on {name} at {time:.6g} s"]


# supply steps

def tag(level):
    return f"{level:.1f}".replace(".", "v")


def settle_time(data, target, t0):
    """Last time after t0 at which VREF is more than 1% off target, minus t0, and whether it never came inside."""
    time, vref = data["time"], data["vref"]
    band = SETTLE_BAND * target
    outside = np.flatnonzero((np.abs(vref - target) > band) & (time >= t0))
    if not outside.size:
        return 0.0, False
    last = int(outside[-1])
    if last == len(time) - 1:
        return float(time[-1] - t0), True
    edge = target + np.copysign(band, vref[last] - target)
    fraction = (vref[last] - edge) / (vref[last] - vref[last + 1])
    return at(time, last, fraction) - t0, False


def one_step(ramp, data):
    level = float(data["vdd"][-1])
    if not level > 0:
        raise MeasureError(f"VDD ends at {level:.4g} V, so the step has no level")
    half = passing(data["vdd"], level / 2)
    if half is None:
        raise MeasureError(f"VDD never passes half its level of {level:.4g} V (it starts at {data['vdd'][0]:.4g} V)")
    t0 = at(data["time"], *half)
    on_ramp = passing(ramp["vdd"], level)
    if on_ramp is None:
        raise MeasureError(f"the ramp does not reach the step's {level:.4g} V on its way up "
                           f"(it runs from {ramp['vdd'][0]:.4g} to {ramp['vdd'].max():.4g} V)")
    target = at(ramp["vref"], *on_ramp)
    if not target > 0:
        raise MeasureError(f"VREF of the ramp at {level:.4g} V is {target:.4g} V, so it has no 1% band")
    settle, outside = settle_time(data, target, t0)
    states = {name: high(data, flag) for name, flag in FLAGS.items()}
    return {
        "level": level,
        "settle": settle,
        "outside": outside,
        "off_pct": abs(data["vref"][-1] / target - 1) * 100,
        "ever": {name: bool(state.any()) for name, state in states.items()},
        "end": {name: bool(state[-1]) for name, state in states.items()},
    }


def step_figures(ramp, steps, read_level=1.0, write_level=1.6):
    """Figures of each (name, data) step against the ramp's VREF, then the summaries over the steps."""
    measured = []
    for name, data in steps:
        try:
            measured.append((name, one_step(ramp, data)))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    seen = {}
    for name, result in measured:
        label = tag(result["level"])
        if label in seen:
            raise MeasureError(f"{seen[label]} and {name} both step to {label}, so their figures would share a name")
        seen[label] = name
    measured.sort(key=lambda entry: entry[1]["level"])

    levels = {"read": read_level, "write": write_level}
    figures, notes, early, missing = {}, [], 0, 0
    for name, result in measured:
        label = tag(result["level"])
        figures[f"settle_us_{label}"] = result["settle"] * 1e6
        for kind in ("ever", "end"):
            for flag in FLAGS:
                figures[f"{flag}_{kind}_{label}"] = float(result[kind][flag])
        for flag, flag_level in levels.items():
            early += result["level"] < flag_level and result["ever"][flag]
            missing += result["level"] > flag_level and not result["end"][flag]
        if result["outside"]:
            notes.append(f"{name}: VREF is still {result['off_pct']:.3g}% off its target at the last sample, "
                         f"so settle_us_{label} is the whole run after t0")
    figures["vref_settle_us"] = max(result["settle"] for _, result in measured) * 1e6
    figures["early_flags"] = float(early)
    figures["missing_flags"] = float(missing)
    return figures, notes


# supply dips

def dip_points(data, after):
    """Samples where VDD starts to fall, starts back up and is back at its top, and the end of the window."""
    time, vdd = data["time"], data["vdd"]
    top = float(vdd[0])
    below = np.flatnonzero(vdd < top - DIP_BAND)
    if not below.size:
        raise MeasureError(f"VDD never falls more than {DIP_BAND * 1e3:.0f} mV below its first value of {top:.4g} V")
    fall = int(below[0]) - 1
    for flag in FLAGS.values():
        if not high(data, flag)[fall]:
            raise MeasureError(f"{flag.upper()} is low at {time[fall]:.6g} s where VDD starts to fall, "
                               "so the dip has no start state")

    level = float(vdd.min())
    bottom = int(np.flatnonzero(vdd <= level + DIP_BAND)[0])
    leaving = np.flatnonzero(vdd[bottom:] > level + DIP_BAND)
    if not leaving.size:
        raise MeasureError(f"VDD stays at its {level:.4g} V to the end of the run and never returns to {top:.4g} V")
    turn = bottom + int(leaving[0]) - 1
    arrived = np.flatnonzero(np.abs(vdd[turn + 1:] - top) <= DIP_BAND)
    if not arrived.size:
        raise MeasureError(f"VDD never returns to within {DIP_BAND * 1e3:.0f} mV of {top:.4g} V "
                           f"(it ends at {vdd[-1]:.4g} V)")
    back = turn + 1 + int(arrived[0])

    end = float(time[back] + after)
    if time[-1] < end * (1 - DIP_SLACK):
        raise MeasureError(f"the run reaches {time[-1] - time[back]:.4g} s after VDD is back at {top:.4g} V, "
                           f"short of the {after:.4g} s asked for")
    end = min(end, float(time[-1]))
    return {"fall": fall, "turn": turn, "back": back, "end": end, "final": int(np.searchsorted(time, end)),
            "level": level}


def low_time(data, flag, first, end):
    """Time the flag is low from sample first to time end, between its interpolated crossings."""
    time = data["time"]
    stop = int(np.searchsorted(time, end))
    edges = flag_edges(data, flag, False, first, stop) + flag_edges(data, flag, True, first, stop)
    low, since, total = not high(data, flag)[first], float(time[first]), 0.0
    for when in sorted(min(at(time, *edge), end) for edge in edges):
        if low:
            total += when - since
        low, since = not low, when
    if low:
        total += end - since
    return total


def release(data, flag, points):
    """Time from the fall to the flag's last fall before VDD starts back up, and whether it is still high there.

    A flag still high at that point has not released, and the whole run after the fall is given.
    """
    time, fall = data["time"], points["fall"]
    if high(data, flag)[points["turn"]]:
        return float(time[-1] - time[fall]), True
    last = flag_edges(data, flag, False, fall, points["turn"])[-1]
    return at(time, *last) - float(time[fall]), False


def dip_figures(dip, brownout, write_level=1.6, after=40e-6):
    """Figures of the (name, data) dip and brown-out runs, and notes on flags that never released."""
    runs = []
    for name, data in (dip, brownout):
        try:
            runs.append((name, data, dip_points(data, after)))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    (dip_name, dip_data, points), (brownout_name, _, brownout_points) = runs
    if points["level"] < brownout_points["level"]:
        raise MeasureError(f"the dip of {dip_name} goes down to {points['level']:.4g} V, below the "
                           f"{brownout_points['level']:.4g} V of the brown-out {brownout_name}, so the files look swapped")
    if not points["level"] < write_level:
        raise MeasureError(f"the dip of {dip_name} goes down to {points['level']:.4g} V only, "
                           f"not below the write level of {write_level:.4g} V")

    releases, notes = {}, []
    for run, (name, data, run_points), flags in (("dip", runs[0], ("write",)), ("brownout", runs[1], ("read", "write"))):
        for flag in flags:
            releases[run, flag], stuck = release(data, FLAGS[flag], run_points)
            if stuck:
                notes.append(f"{name}: {FLAGS[flag].upper()} never released before VDD started back up, "
                             "so its release is the whole run after the fall")

    # dip
    time, fall, end = dip_data["time"], points["fall"], points["end"]
    rises = flag_edges(dip_data, "write_ok", True, fall, points["back"])
    stop = int(np.searchsorted(time, end))
    vref = min(float(dip_data["vref"][fall:stop].min()), float(np.interp(end, time, dip_data["vref"])))

    # recovery of both runs
    missing = sum(not high(data, flag)[run_points["final"]]
                  for _, data, run_points in runs for flag in FLAGS.values())

    read_brownout, write_brownout = releases["brownout", "read"], releases["brownout", "write"]
    figures = {
        "read_low_us": low_time(dip_data, "read_ok", fall, end) * 1e6,
        "write_false_rises": float(sum(at(dip_data["vdd"], *edge) < write_level for edge in rises)),
        "write_release_us": releases["dip", "write"] * 1e6,
        "brownout_release_us": max(read_brownout, write_brownout) * 1e6,
        "missing_flags": float(missing),
        "vref_dip_v": vref,
        "read_release_brownout_us": read_brownout * 1e6,
        "write_release_brownout_us": write_brownout * 1e6,
    }
    return figures, notes
