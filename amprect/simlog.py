"""Figures of one bench at one corner, read from what signoff sim prints, for the studies."""

import argparse
import math
import re


class SimLogError(Exception):
    pass


def bench_figures(output, bench, corner="tt"):
    """The name=value pairs of the line "BENCH CORNER: ...", or None where that run gave no figure."""
    match = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", output, re.M)
    if not match:
        raise SimLogError(f"signoff sim printed nothing for {bench} at {corner}")
    values = {}
    for pair in match.group(1).split(", "):
        name, equals, value = pair.partition("=")
        if not equals:
            return None
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise SimLogError(f"{bench} at {corner}: {pair!r} is no figure")
        values[name] = number
    return values


def study_arguments(prog, table, argv, jobs, kind="variant"):
    """Names to run, of the study's table (all when none is given), and how many run at once."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("-j", type=int, default=jobs, help=f"{kind}s run at once")
    parser.add_argument("names", nargs="*", help=f"{kind}s, of {', '.join(table)}")
    args = parser.parse_args(argv)
    names = args.names or list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        parser.error(f"unknown {kind} {', '.join(unknown)}")
    return names, args.j
