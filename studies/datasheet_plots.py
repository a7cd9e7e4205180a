"""Datasheet plots and specification tables from a sign-off run: python3 studies/datasheet_plots.py {plots,table} ..."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from amprect.measure import (SWEEP_COLUMNS, VOUT_COLUMNS, MeasureError, absorbed_power, average,  # noqa: E402
                             last_periods, read, sweep_figures, vout_figures)
from amprect.measure.figures import dbm, efficiency  # noqa: E402
from amprect.measure.power import spectrum  # noqa: E402
from amprect.measure.waveform import drop_periods  # noqa: E402

# The settings of the sweep and zin posts in signoff/rectifier.toml.
FREQUENCY = 880e6
LOAD = 50e3
PERIODS = 8
SPACING = 32
SKIP = 1

PLOTS = ("rectifier_vout.png", "rectifier_pce.png", "rectifier_zin.png")


class PlotError(Exception):
    pass


def files(folder, pattern, what):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder (the {what} run folder)")
    found = sorted(folder.glob(pattern))
    if not found:
        raise PlotError(f"{folder}: holds no {pattern}")
    return found


def sweep_points(folder):
    """Absorbed power in dBm, VOUT in V and PCE in % of every sweep point, in order of power, and the peak PCE."""
    paths = files(folder, "sweep_*.dat", "sweep")
    points = [(path.name, drop_periods(read(path, SWEEP_COLUMNS), FREQUENCY, SKIP)) for path in paths]

    # the post's own figures first, so an unsettled point or a short sweep fails here as it does in sign-off
    figures, _ = sweep_figures(points, FREQUENCY, LOAD, PERIODS, SPACING)

    rows = []
    for _, data in points:
        window = last_periods(data, FREQUENCY, PERIODS)
        absorbed = absorbed_power(window)
        vout = average(window["vout_v"])
        rows.append((dbm(absorbed, "the absorbed power"), vout, efficiency(vout, LOAD, absorbed)))
    return np.array(sorted(rows)), figures["post_pce_peak_pct"]


def admittance(window, periods, frequency):
    """Input R in Ohm and C in fF, parallel form, of the differential port at the fundamental."""
    voltage = spectrum(window["rfp_v"] - window["rfn_v"])[periods]
    current = spectrum((window["rfp_a"] - window["rfn_a"]) / 2)[periods]
    ratio = current / voltage
    if not ratio.real > 0:
        raise MeasureError(f"the input conductance is {ratio.real:.4g} S, so the port returns power at the fundamental")
    return 1 / ratio.real, ratio.imag / (2 * math.pi * frequency) * 1e15


def zin_points(folder):
    """Absorbed power in dBm, R in Ohm and C in fF of every zin run below the folder, in order of power."""
    rows = []
    for path in files(folder, "*/zin.dat", "zin"):
        try:
            data = drop_periods(read(path, VOUT_COLUMNS), FREQUENCY, SKIP)
            figures = vout_figures(data, FREQUENCY, LOAD, PERIODS, SPACING)
            rows.append((figures["post_pabs_dbm"], *admittance(last_periods(data, FREQUENCY, PERIODS), PERIODS, FREQUENCY)))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return np.array(sorted(rows))


def plots(sweep, zin, run, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    swept, peak = sweep_points(sweep)
    impedance = zin_points(zin)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    def figure(title):
        chart, axis = pyplot.subplots(figsize=(6, 4))
        axis.set_title(f"{title}\n{run}", fontsize=10)
        axis.set_xlabel("absorbed power (dBm)")
        axis.grid(True, alpha=0.4)
        return chart, axis

    def save(chart, name):
        chart.tight_layout()
        chart.savefig(out / name, dpi=120)
        pyplot.close(chart)

    # VOUT
    chart, axis = figure("VOUT into 50 kOhm, tt")
    axis.plot(swept[:, 0], swept[:, 1], "o-")
    axis.axhline(2.0, color="tab:red", linestyle="--", label="absolute maximum, 2.0 V")
    axis.set_ylabel("VOUT (V)")
    axis.legend(loc="upper left")
    save(chart, PLOTS[0])

    # PCE
    chart, axis = figure(f"PCE into 50 kOhm, tt (peak {peak:.1f}%)")
    axis.plot(swept[:, 0], swept[:, 2], "o-")
    axis.set_ylabel("PCE (%)")
    save(chart, PLOTS[1])

    # input R and C
    chart, axis = figure("input R and C, parallel form, 50 kOhm, tt")
    axis.plot(impedance[:, 0], impedance[:, 1] / 1e3, "o-", color="tab:blue")
    axis.set_ylabel("R (kOhm)", color="tab:blue")
    capacitance = axis.twinx()
    capacitance.plot(impedance[:, 0], impedance[:, 2], "s--", color="tab:orange")
    capacitance.set_ylabel("C (fF)", color="tab:orange")
    save(chart, PLOTS[2])

    return swept, impedance


# specification tables

def limits(config):
    """The [[spec]] rows of a sign-off configuration and of the file it includes, by name."""
    config = Path(config)
    try:
        text = config.read_text()
    except OSError as error:
        raise PlotError(f"{config}: cannot be read ({error.strerror})") from None
    settings = tomllib.loads(text)
    rows = {row["name"]: row for row in settings.get("spec", [])}
    if "include" in settings:
        candidates = [Path(settings["include"]), config.parent / settings["include"], ROOT / settings["include"]]
        included = next((path for path in candidates if path.is_file()), None)
        if included is None:
            raise PlotError(f"{config}: its include {settings['include']} is not found")
        rows.update({row["name"]: row for row in tomllib.loads(included.read_text()).get("spec", [])})
    return rows


def margin(row, value):
    """Distance to the nearer limit, negative when outside. None for a row that is only measured."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances) if distances else None


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "none"


def worst_rows(values, config):
    """One row per specification row: its limit, its worst value and where, and whether it is met."""
    rows = limits(config)
    path = Path(values)
    try:
        with path.open(newline="") as handle:
            entries = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None
    if not entries or any(name not in entries[0] for name in ("row", "where", "value", "unit")):
        raise PlotError(f"{path}: no row, where, value and unit columns")

    grouped = {}
    for entry in entries:
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}: {entry['row']} at {entry['where']} holds {entry['value']!r}, which is not a number") from None
        grouped.setdefault(entry["row"], []).append((value, entry["where"], entry["unit"]))

    table = []
    for name, measured in grouped.items():
        if name not in rows:
            raise PlotError(f"{path}: row {name} is in no [[spec]] of {config}")
        row = rows[name]
        unit = measured[0][2]
        stretch = " (stretch)" if row.get("stretch") else ""
        if margin(row, measured[0][0]) is None:
            least, greatest = min(measured), max(measured)
            if least == greatest:
                table.append((row["about"], "none", f"{least[0]:.5g}", unit, least[1], f"measured{stretch}"))
            else:
                table.append((row["about"], "none", f"{least[0]:.5g} to {greatest[0]:.5g}", unit,
                              f"{least[1]} to {greatest[1]}", f"measured{stretch}"))
            continue
        value, where, _ = min(measured, key=lambda entry: margin(row, entry[0]))
        status = "met" if margin(row, value) >= 0 else "missed"
        table.append((row["about"], limit_text(row), f"{value:.5g}", unit, where, status + stretch))
    return table


def table(values, config, out):
    rows = worst_rows(values, config)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("Row", "Limit", "Worst", "Unit", "Where", "Status"))
        writer.writerows(rows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/datasheet_plots.py")
    commands = parser.add_subparsers(dest="command", required=True)
    drawn = commands.add_parser("plots", help="VOUT, PCE and input R and C against absorbed power")
    drawn.add_argument("--sweep", required=True, help="run folder of the sweep bench at tt")
    drawn.add_argument("--zin", required=True, help="folder holding the zin runs, one folder per power")
    drawn.add_argument("--run", required=True, help="the run named in every title")
    drawn.add_argument("--out", default=str(ROOT / "doc" / "img"))
    worst = commands.add_parser("table", help="worst value of every specification row of a sign-off run")
    worst.add_argument("--values", required=True, help="spec/values.csv of the run")
    worst.add_argument("--config", required=True, help="the sign-off configuration it ran")
    worst.add_argument("--out", required=True, help="csv file to write")
    args = parser.parse_args(argv)

    try:
        if args.command == "plots":
            swept, impedance = plots(args.sweep, args.zin, args.run, args.out)
            for power, vout, pce in swept:
                print(f"sweep {power:8.3f} dBm  vout {vout:.4f} V  pce {pce:.2f} %")
            for power, resistance, capacitance in impedance:
                print(f"zin   {power:8.3f} dBm  rin {resistance:.1f} Ohm  cin {capacitance:.3f} fF")
        else:
            for row in table(args.values, args.config, args.out):
                print(" | ".join(row))
    except (PlotError, MeasureError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
