"""Sizing sweep of the rectifier on its schematic netlist at tt: python3 studies/sizing_sweep.py [-j N] [NAME ...]"""

import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from amprect import netlist  # noqa: E402
from amprect.blocks.rectifier import rectifier  # noqa: E402
from amprect.simlog import SimLogError, bench_figures, study_arguments  # noqa: E402
from amprect.sizing.rectifier import variant  # noqa: E402

# one size at a time around the design note's start, then the plane of widths that the stage model
# points to; widths per inverter (um), L (um), Cc (F) and fingers, two unless given
VARIANTS = {
    "base": (2.0, 4.0, 0.15, 0.2e-12),
    "n1": (1.0, 4.0, 0.15, 0.2e-12),
    "n4": (4.0, 4.0, 0.15, 0.2e-12),
    "p2": (2.0, 2.0, 0.15, 0.2e-12),
    "p8": (2.0, 8.0, 0.15, 0.2e-12),
    "n1p2": (1.0, 2.0, 0.15, 0.2e-12),
    "n4p8": (4.0, 8.0, 0.15, 0.2e-12),
    "p16": (2.0, 16.0, 0.15, 0.2e-12),
    "n4p16": (4.0, 16.0, 0.15, 0.2e-12),
    "n3p16": (3.0, 16.0, 0.15, 0.2e-12),
    "n4p24": (4.0, 24.0, 0.15, 0.2e-12),
    "n4p32": (4.0, 32.0, 0.15, 0.2e-12),
    "n6p16": (6.0, 16.0, 0.15, 0.2e-12),
    "n6p24": (6.0, 24.0, 0.15, 0.2e-12),
    "n8p24": (8.0, 24.0, 0.15, 0.2e-12),
    "n6p24f12": (6.0, 24.0, 0.15, 0.2e-12, 12),
    "l25": (2.0, 4.0, 0.25, 0.2e-12),
    "l50": (2.0, 4.0, 0.50, 0.2e-12),
    "cc100": (2.0, 4.0, 0.15, 0.1e-12),
    "cc400": (2.0, 4.0, 0.15, 0.4e-12),
}
BENCHES = ("vout", "sweep", "read", "write", "sens")
COLUMNS = [
    ("n_um", None), ("p_um", None), ("l_um", None), ("cc_ff", None), ("fingers", None),
    ("vout_m10dbm_v", ("vout", "vout_v")), ("pce_m10dbm_pct", ("vout", "pce_pct")),
    ("pce_peak_pct", ("sweep", "pce_peak_pct")), ("p_read_dbm", ("read", "p_read_dbm")),
    ("p_write_dbm", ("write", "p_write_dbm")), ("p1v_1meg_dbm", ("sens", "p1v_dbm")),
]
TABLE = ROOT / "studies" / "sizing_sweep.csv"


class StudyError(Exception):
    pass


def figures(output, bench):
    """The figures of one bench at tt, or None if it failed."""
    try:
        return bench_figures(output, bench)
    except SimLogError as error:
        raise StudyError(str(error)) from None


def row(name, sizes, results):
    """One line of the table; a bench that gave no figure leaves its cells empty."""
    n_um, p_um, l_um, cc, *fingers = sizes
    line = {"variant": name, "n_um": n_um, "p_um": p_um, "l_um": l_um, "cc_ff": round(cc * 1e15),
            "fingers": fingers[0] if fingers else 2}
    for column, source in COLUMNS:
        if source is None:
            continue
        bench, figure = source
        values = results.get(bench)
        if values is not None and figure not in values:
            raise StudyError(f"{name}: {bench} printed no {figure}")
        line[column] = "" if values is None else f"{values[figure]:.4g}"
    return line


def run(name):
    sizes = VARIANTS[name]
    folder = ROOT / "build" / "study_sizing" / name
    n_um, p_um, l_um, cc, *fingers = sizes
    cell = rectifier(variant(n_um, p_um, l_um, cc, fingers=fingers[0] if fingers else 2))
    for part in cell.subcells() + [cell]:
        netlist.write(part, folder)
    command = ["signoff", "sim", "studies/sizing.toml", *BENCHES, "--corner", "tt", "--schematic", "--samples", "0",
               "-j", "1", "-D", f"variant={name}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    return row(name, sizes, {bench: figures(result.stdout, bench) for bench in BENCHES})


def main(argv=None):
    names, jobs = study_arguments("python3 studies/sizing_sweep.py", VARIANTS, argv, 4)
    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            rows = list(pool.map(run, names))
    except StudyError as error:
        print(f"sizing_sweep: {error}", file=sys.stderr)
        return 1
    # rows of variants not run this time are kept from the table as it was
    kept = {}
    if TABLE.exists():
        with TABLE.open(newline="") as handle:
            kept = {line["variant"]: line for line in csv.DictReader(handle) if line["variant"] in VARIANTS}
    kept.update({line["variant"]: line for line in rows})
    with TABLE.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["variant"] + [column for column, _ in COLUMNS])
        writer.writeheader()
        writer.writerows(kept[name] for name in VARIANTS if name in kept)
    print(TABLE.read_text(), end="")
    return 0 if all(all(value != "" for value in line.values()) for line in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
