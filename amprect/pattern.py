"""Placement pattern strings: one row per '/', one letter per device unit (ABBA/BAAB)."""

import string
from dataclasses import dataclass


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Pattern:
    rows: tuple
    dummies: int

    @property
    def letters(self):
        return sorted(set("".join(self.rows)))

    def count(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def __str__(self):
        return "/".join(self.rows)


def parse(text, allowed=string.ascii_uppercase, dummies=0):
    """Split a pattern into rows and check it against the letters a primitive knows."""
    if not isinstance(text, str) or not text.strip():
        raise PatternError("empty pattern")
    if not isinstance(dummies, int) or isinstance(dummies, bool):
        raise PatternError(f"dummy count must be a whole number, not {dummies!r}")
    if dummies < 0:
        raise PatternError(f"dummy count {dummies} is negative")

    rows = tuple(text.strip().split("/"))
    if any(not row for row in rows):
        raise PatternError(f"pattern {text!r} has an empty row")
    unknown = sorted(set("".join(rows)) - set(allowed))
    if unknown:
        raise PatternError(f"pattern {text!r} uses {''.join(unknown)}; this primitive knows only {''.join(allowed)}")
    if len({len(row) for row in rows}) != 1:
        raise PatternError(f"pattern {text!r} has rows of unequal length")
    return Pattern(rows, dummies)
