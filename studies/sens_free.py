"""Second computation of p1v_dbm at tt: one free run from VOUT = 0 at the amplitude that the sens bench found."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from amprect.benches import render  # noqa: E402
from amprect.simlog import SimLogError, bench_figures  # noqa: E402

VOUT_TOLERANCE = 0.01          # of the 1.0 V target
POWER_TOLERANCE_DB = 0.1


class StudyError(Exception):
    pass


def figures(output, bench):
    try:
        values = bench_figures(output, bench)
    except SimLogError as error:
        raise StudyError(str(error)) from None
    if values is None:
        raise StudyError(f"{bench} at tt gave no figures")
    return values


def compare(sens, free):
    """Rows of (figure, bench, free run, difference, limit, verdict); raises on a missing figure."""
    for name, values, needed in (("sens", sens, ("p1v_dbm", "amp_v")), ("free", free, ("pabs_dbm", "vout_final_v"))):
        missing = [figure for figure in needed if figure not in values]
        if missing:
            raise StudyError(f"{name} printed no {', '.join(missing)}")
    power = free["pabs_dbm"] - sens["p1v_dbm"]
    vout = free["vout_final_v"] - 1.0
    return [
        ("absorbed power, dBm", sens["p1v_dbm"], free["pabs_dbm"], power, POWER_TOLERANCE_DB,
         abs(power) <= POWER_TOLERANCE_DB),
        ("settled VOUT, V", 1.0, free["vout_final_v"], vout, VOUT_TOLERANCE, abs(vout) <= VOUT_TOLERANCE),
    ]


def sim(config, bench):
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", "tt"], cwd=ROOT, capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise StudyError(f"signoff sim {config} {bench} failed:\n{result.stdout}{result.stderr}")
    return figures(result.stdout, bench)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/sens_free.py")
    parser.parse_args(argv)
    try:
        sens = sim("signoff/rectifier.toml", "sens")
        deck = ROOT / "build/studies/rectifier_sens_free.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(render("rectifier_sens_free", amp=round(sens["amp_v"], 6)))
        free = sim("studies/sens_free.toml", "free")
        rows = compare(sens, free)
    except StudyError as error:
        print(f"sens_free: {error}", file=sys.stderr)
        return 1
    print(f"amplitude {sens['amp_v']:.6g} V")
    for name, bench, run, difference, limit, good in rows:
        print(f"{name:<22} sens {bench:.5g}  free run {run:.5g}  difference {difference:+.3g} "
              f"(limit {limit:g})  {'agrees' if good else 'DISAGREES'}")
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
