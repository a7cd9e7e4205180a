"""Figures of one bench at one corner, read from what signoff sim prints, for the studies."""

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
