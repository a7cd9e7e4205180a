"""Figures of a bench at its step ceiling against the same deck at T/256: python3 studies/step_accuracy.py BENCH ..."""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from amprect.benches import BENCHES, render  # noqa: E402
from amprect.simlog import SimLogError, bench_figures  # noqa: E402

REFERENCE_CEILING = 256
DECKS = ROOT / "build/studies/step"
CONFIG = "studies/step_accuracy.toml"

# figure: (kind of difference, bound)
BOUNDS = {
    "pabs_dbm": ("db", 0.02),
    "vout_v": ("percent", 0.1),
    "ripple_mv": ("percent", 10.0),
    "h2_dbc": ("db", 2.0),
    "p1v_dbm": ("db", 0.05),
    "p_read_dbm": ("db", 0.05),
    "p_write_dbm": ("db", 0.05),
    "pce_peak_pct": ("percent", None),
    "vstress_v": ("percent", None),
}

# study bench: (bench of amprect.benches, figures held, --at setting)
STUDIES = {
    "vout": ("rectifier_vout", ["pabs_dbm", "vout_v", "ripple_mv", "h2_dbc"], None),
    "sens": ("rectifier_sens", ["p1v_dbm", "vout_v"], None),
    "read": ("rectifier_read", ["p_read_dbm", "vout_v"], None),
    "write": ("rectifier_write", ["p_write_dbm", "vout_v"], None),
    "sweep": ("rectifier_sweep", ["pce_peak_pct", "vstress_v"], None),
    "zin_m20": ("rectifier_zin", ["pabs_dbm", "vout_v"], "pin_dbm=-20"),
}


class StudyError(Exception):
    pass


def difference(kind, trial, reference):
    if kind == "db":
        return trial - reference
    if reference == 0:
        raise StudyError("a reference figure of 0 has no relative difference")
    return (trial - reference) / abs(reference) * 100


def compare(names, trial, reference):
    """Rows of (figure, trial, reference, difference, bound, within) for the named figures."""
    rows = []
    for name in names:
        for label, values in (("trial", trial), ("reference", reference)):
            if name not in values:
                raise StudyError(f"the {label} run printed no {name}")
            if not math.isfinite(values[name]):
                raise StudyError(f"the {label} run printed {name} = {values[name]}")
        kind, bound = BOUNDS[name]
        change = difference(kind, trial[name], reference[name])
        rows.append((name, trial[name], reference[name], change, bound, bound is None or abs(change) <= bound))
    return rows


def line(row, ceiling):
    name, trial, reference, change, bound, within = row
    unit = "dB" if BOUNDS[name][0] == "db" else "%"
    verdict = "no bound" if bound is None else f"bound {bound:g} {unit}, {'within' if within else 'OUTSIDE'}"
    return (f"{name:<13} T/{ceiling} {trial:<11.6g} T/{REFERENCE_CEILING} {reference:<11.6g} "
            f"{change:+.4f} {unit} ({verdict})")


def write_decks(bench, ceilings):
    DECKS.mkdir(parents=True, exist_ok=True)
    for suffix, ceiling in ceilings.items():
        (DECKS / f"{bench}_{suffix}.sp").write_text(render(bench, ceiling=ceiling))


def sim(study, suffix, corner, at):
    command = ["signoff", "sim", CONFIG, f"{study}_{suffix}", "--corner", corner,
               "--out", f"build/signoff/step_accuracy/{study}_{suffix}_{corner}"]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    try:
        label = corner
        if at:
            setting, value = at.split("=")
            label = f"{corner} {setting}={float(value)}"
        values = bench_figures(result.stdout, f"{study}_{suffix}", label)
    except SimLogError as error:
        raise StudyError(str(error)) from None
    if values is None:
        raise StudyError(f"{study}_{suffix} at {corner} gave no figures")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/step_accuracy.py")
    parser.add_argument("studies", nargs="+", choices=list(STUDIES))
    parser.add_argument("--corner", nargs="+", default=["tt", "hot"])
    parser.add_argument("-j", type=int, default=2, help="simulations at once")
    args = parser.parse_args(argv)

    jobs = []
    for study in args.studies:
        bench = STUDIES[study][0]
        write_decks(bench, {"trial": BENCHES[bench]["ceiling"], "reference": REFERENCE_CEILING})
        jobs += [(study, corner) for corner in args.corner]
    try:
        with ThreadPoolExecutor(args.j) as pool:
            runs = {(study, corner, suffix): pool.submit(sim, study, suffix, corner, STUDIES[study][2])
                    for study, corner in jobs for suffix in ("trial", "reference")}
            results = {key: future.result() for key, future in runs.items()}
        failed = 0
        for study, corner in jobs:
            bench = STUDIES[study][0]
            rows = compare(STUDIES[study][1], results[study, corner, "trial"], results[study, corner, "reference"])
            for row in rows:
                print(f"{study:<8} {corner:<5} {line(row, BENCHES[bench]['ceiling'])}")
                failed += not row[-1]
    except StudyError as error:
        print(f"step_accuracy: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
