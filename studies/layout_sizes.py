"""Candidate sizes drawn, extracted with wire resistance and run at tt: python3 studies/layout_sizes.py [-j N] [NAME ...]"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from amprect.blocks.rectifier import rectifier  # noqa: E402
from amprect.build import build  # noqa: E402
from amprect.simlog import SimLogError, bench_figures, study_arguments  # noqa: E402
from amprect.sizing.rectifier import variant  # noqa: E402

# widths per inverter (um) and fingers, at L = 0.15 um and Cc = 0.2 pF
CANDIDATES = {
    "n2p4f2": (2.0, 4.0, 2),
    "n2p8f2": (2.0, 8.0, 2),
    "n2p6f2": (2.0, 6.0, 2),
    "n2p8f4": (2.0, 8.0, 4),
    "n2p10f2": (2.0, 10.0, 2),
    "n3p8f2": (3.0, 8.0, 2),
    "n3p10f2": (3.0, 10.0, 2),
    "n3p12f2": (3.0, 12.0, 2),
    "n4p16f2": (4.0, 16.0, 2),
    "n4p16f4": (4.0, 16.0, 4),
    "n4p16f8": (4.0, 16.0, 8),
    "n6p24f2": (6.0, 24.0, 2),
    "n6p24f12": (6.0, 24.0, 12),
}
REPORT = ROOT / "studies" / "layout_sizes.csv"
BENCHES = ("vout", "sens", "read")


def elements(path):
    """Resistors and device instances of the extracted netlist."""
    text = Path(path).read_text()
    return len(re.findall(r"^R", text, re.MULTILINE)), len(re.findall(r"^X", text, re.MULTILINE))


def run(name):
    n_um, p_um, fingers = CANDIDATES[name]
    folder = ROOT / "build" / "study_layout" / name
    build([rectifier(variant(n_um, p_um, 0.15, 0.2e-12, fingers=fingers))], folder)
    out = ROOT / "build" / "signoff" / f"layout-{name}"
    command = ["signoff", "sim", "studies/layout_sizes.toml", *BENCHES, "--corner", "tt", "--samples", "0", "-j", "1",
               "-D", f"variant={name}", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    try:
        vout, sens, read = (bench_figures(result.stdout, bench) for bench in BENCHES)
    except SimLogError as error:
        raise SystemExit(f"layout_sizes: {name}: {error}")
    resistors, devices = elements(out / "spec" / "vout" / "tt" / "cells.spice")
    cells = [("" if vout is None else f"{vout['vout_v']:.4g}"), ("" if vout is None else f"{vout['pce_pct']:.4g}"),
             ("" if read is None else f"{read['p_read_dbm']:.4g}"), ("" if sens is None else f"{sens['p1v_dbm']:.4g}")]
    return f"{name},{n_um:g},{p_um:g},{fingers},{resistors},{devices}," + ",".join(cells)


def main(argv=None):
    names, jobs = study_arguments("python3 studies/layout_sizes.py", CANDIDATES, argv, 3, "candidate")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        lines = list(pool.map(run, names))
    header = ("candidate,n_um,p_um,fingers,resistors,devices,vout_m10dbm_v,pce_m10dbm_pct,"
              "p_read_dbm,p1v_1meg_dbm")
    # rows of candidates not run this time are kept
    rows = {}
    if REPORT.exists():
        rows = {line.split(",", 1)[0]: line for line in REPORT.read_text().splitlines()[1:] if line}
    rows.update({line.split(",", 1)[0]: line for line in lines})
    ordered = [rows[name] for name in CANDIDATES if name in rows]
    REPORT.write_text("\n".join([header] + ordered) + "\n")
    print(REPORT.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
