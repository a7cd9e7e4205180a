"""Command line of amprect.measure, run by sign-off after the rectifier benches."""

import argparse
import math
import sys

from .figures import sweep_figures, vout_figures
from .monitor import (DIP_COLUMNS, IQ_COLUMNS, RAMP_COLUMNS, STARTUP_COLUMNS, STEP_COLUMNS, THRESHOLD_COLUMNS,
                      dip_figures, header_names, iq_figures, startup_figures, step_figures, stress_figures, stress_names,
                      threshold_figures)
from .waveform import SWEEP_COLUMNS, VOUT_COLUMNS, MeasureError, drop_periods, read
from .wiring import net_resistance, read_netlist, summary


def options(parser):
    parser.add_argument("--frequency", type=float, default=880e6, help="Hz")
    parser.add_argument("--load", type=float, default=50e3, help="Ohm")
    parser.add_argument("--periods", type=int, default=8, help="whole periods measured at the end")
    parser.add_argument("--spacing", type=int, default=32, help="periods between the settle averages")
    parser.add_argument("--skip", type=int, default=0, help="whole periods left out at the end of each file")


def check(args):
    for name in ("frequency", "load", "periods", "spacing"):
        value = getattr(args, name)
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"--{name} must be positive, not {value}")
    if args.skip < 0:
        raise MeasureError(f"--skip must not be negative, not {args.skip}")


def rectifier_figures(args):
    check(args)
    settings = (args.frequency, args.load, args.periods, args.spacing)
    if args.command == "vout":
        data = drop_periods(read(args.file, VOUT_COLUMNS), args.frequency, args.skip)
        return vout_figures(data, *settings), []
    points = [(path, drop_periods(read(path, SWEEP_COLUMNS), args.frequency, args.skip)) for path in args.files]
    return sweep_figures(points, *settings)


def monitor_commands(commands):
    """The subcommands of the supply monitor's benches, which write wrdata files without linearize."""
    thresholds = commands.add_parser("thresholds", help="flag thresholds and VREF on a slow ramp up and down")
    thresholds.add_argument("file")
    thresholds.add_argument("--hold-from", type=float, default=0.9, help="V, lowest VDD of the VREF hold")
    thresholds.add_argument("--hold-at", type=float, default=1.8, help="V, VDD at which vref_v is read")
    startup = commands.add_parser("startup", help="lowest VDD at which a flag is high")
    startup.add_argument("files", nargs="+", metavar="file")
    iq = commands.add_parser("iq", help="mean current from VDD at the end of the run")
    iq.add_argument("file")
    iq.add_argument("--window", type=float, default=5e-6, help="s at the end of the run")
    stress = commands.add_parser("stress", help="largest VGS, VGD or VDS with VDD at its top")
    stress.add_argument("file")
    step = commands.add_parser("step", help="VREF settling and flags after steps of VDD")
    step.add_argument("--read-level", type=float, default=1.0, help="V")
    step.add_argument("--write-level", type=float, default=1.6, help="V")
    step.add_argument("ramp")
    step.add_argument("steps", nargs="+", metavar="step")
    dip = commands.add_parser("dip", help="flag release and recovery over a dip and a brown-out of VDD")
    dip.add_argument("--write-level", type=float, default=1.6, help="V, below which a rise of WRITE_OK is false")
    dip.add_argument("--after", type=float, default=40e-6, help="s after VDD is back at its top")
    dip.add_argument("dip", help="the run with the shallow dip (1.3 V)")
    dip.add_argument("brownout", help="the run with the deep dip (0.6 V)")


MONITOR_COMMANDS = ("thresholds", "startup", "iq", "stress", "step", "dip")
MONITOR_OPTIONS = {"thresholds": ("hold_from", "hold_at"), "iq": ("window",), "step": ("read_level", "write_level"),
                   "dip": ("write_level", "after")}


def monitor_figures(args):
    for name in MONITOR_OPTIONS.get(args.command, ()):
        value = getattr(args, name)
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"--{name.replace('_', '-')} must be positive, not {value}")
    if args.command == "thresholds":
        if not args.hold_from < args.hold_at:
            raise MeasureError(f"--hold-from ({args.hold_from}) must be below --hold-at ({args.hold_at})")
        return threshold_figures(read(args.file, THRESHOLD_COLUMNS, uniform=False), args.hold_from, args.hold_at), []
    if args.command == "startup":
        runs = [startup_figures(read(path, STARTUP_COLUMNS, uniform=False)) for path in args.files]
        return {name: min(run[name] for run in runs) for name in runs[0]}, []
    if args.command == "iq":
        return iq_figures(read(args.file, IQ_COLUMNS, uniform=False), args.window), []
    if args.command == "stress":
        columns = ("time", "vdd") + stress_names(header_names(args.file))
        return stress_figures(read(args.file, columns, uniform=False))
    if args.command == "dip":
        runs = [(path, read(path, DIP_COLUMNS, uniform=False)) for path in (args.dip, args.brownout)]
        return dip_figures(*runs, args.write_level, args.after)
    ramp = read(args.ramp, RAMP_COLUMNS, uniform=False)
    steps = [(path, read(path, STEP_COLUMNS, uniform=False)) for path in args.steps]
    return step_figures(ramp, steps, args.read_level, args.write_level)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amprect.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    vout = commands.add_parser("vout", help="figures of one settled vout run")
    vout.add_argument("file")
    options(vout)
    sweep = commands.add_parser("sweep", help="figures over the points of a power sweep")
    sweep.add_argument("files", nargs="+")
    options(sweep)
    wiring = commands.add_parser("wiring", help="wire resistance to the device terminals of extracted nets")
    wiring.add_argument("netlist")
    wiring.add_argument("nets", nargs="+", metavar="NET[:PIN]", help="from the net's named node, or from its PIN terminals")
    monitor_commands(commands)
    args = parser.parse_args(argv)
    if args.command == "wiring":
        return wiring_table(args.netlist, args.nets)

    try:
        if args.command in MONITOR_COMMANDS:
            figures, notes = monitor_figures(args)
        else:
            figures, notes = rectifier_figures(args)
        unusable = [name for name, value in figures.items() if not math.isfinite(value)]
        if unusable:
            raise MeasureError(f"{', '.join(unusable)} came out as no number")
    except MeasureError as error:
        print(f"amprect.measure: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"amprect.measure: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def wiring_table(netlist, nets):
    try:
        resistors, terminals = read_netlist(netlist)
        rows = []
        for entry in nets:
            net, _, reference = entry.partition(":")
            for pin, (count, least, greatest, device) in summary(net_resistance(resistors, terminals, net, reference or None)).items():
                rows.append((net, reference or net, pin, count, least, greatest, device))
    except MeasureError as error:
        print(f"amprect.measure: {error}", file=sys.stderr)
        return 1
    print(f"{'net':<10} {'from':<16} {'to':<16} {'count':>5} {'least_ohm':>10} {'greatest_ohm':>12}  at")
    for net, source, pin, count, least, greatest, device in rows:
        print(f"{net:<10} {source:<16} {pin:<16} {count:>5} {least:>10.4g} {greatest:>12.4g}  {device}")
    return 0
