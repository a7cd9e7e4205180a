"""Command line of amprect.measure, run by sign-off after the rectifier benches."""

import argparse
import math
import sys

from .figures import sweep_figures, vout_figures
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
    args = parser.parse_args(argv)
    if args.command == "wiring":
        return wiring_table(args.netlist, args.nets)

    try:
        check(args)
        settings = (args.frequency, args.load, args.periods, args.spacing)
        if args.command == "vout":
            data = drop_periods(read(args.file, VOUT_COLUMNS), args.frequency, args.skip)
            figures, notes = vout_figures(data, *settings), []
        else:
            points = [(path, drop_periods(read(path, SWEEP_COLUMNS), args.frequency, args.skip)) for path in args.files]
            figures, notes = sweep_figures(points, *settings)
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
