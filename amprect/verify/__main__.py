"""python -m amprect.verify [--report DIR] [--listed FILE] GDS ...: geometry report and invariants of each top cell."""

import argparse
import sys
from pathlib import Path

from .invariants import check
from .layout import VerifyError, read
from .report import write


def listed(path):
    """Misses that signoff/pending already carries, one 'CELL: miss' line each."""
    if path is None:
        return set()
    lines = Path(path).read_text().splitlines()
    return {line.strip() for line in lines if line.strip() and not line.startswith("#")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amprect.verify")
    parser.add_argument("--report", type=Path, help="folder for one report a cell")
    parser.add_argument("--listed", help="file of known misses that do not fail")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        known = listed(args.listed)
    except OSError as error:
        print(f"amprect.verify: {error}", file=sys.stderr)
        return 1
    if args.report:
        args.report.mkdir(parents=True, exist_ok=True)
    failed = 0
    seen = set()
    for path in args.gds:
        try:
            layout = read(path)
        except VerifyError as error:
            print(f"amprect.verify: {error}", file=sys.stderr)
            failed += 1
            continue
        if args.report:
            write(layout, args.report)
        for miss in check(layout):
            line = f"{layout.name}: {miss}"
            seen.add(line)
            if line in known:
                print(f"listed miss  {line}")
            else:
                print(f"miss  {line}")
                failed += 1
        print(f"checked {layout.name}: {len(layout.units)} units")
    # a listed miss that no longer happens fails, so that the list only shrinks
    for line in sorted(known - seen):
        print(f"listed but not found  {line}")
        failed += 1
    print("geometry: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
