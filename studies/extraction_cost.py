"""CPU time of one fixed transient on each extracted candidate: python3 studies/extraction_cost.py NAME ..."""

import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = 0.2e-6                 # s simulated, after 0.1 us that is not saved

SOURCE = """Vp sp 0 sin(0 0.775 880e6)
Vn sn 0 sin(0 -0.775 880e6)
Rp sp rfp 188.15
Rn sn rfn 188.15
Xdut rfp rfn vout 0 rectifier
Rload vout 0 50e3
.ic v(vout)=1.95 v(xdut.vmid)=0.97
.option method=gear rshunt=1e12
.control
set num_threads=1
tran 1.7756e-11 3e-7 1e-7
quit
.endc
.end
"""


def deck(folder):
    """The vout bench's model lines and netlist, with a fixed source in place of its search."""
    bench = Path(folder) / "run.sp"
    lines = bench.read_text().splitlines()
    end = next(index for index, line in enumerate(lines) if line.startswith(".include cells.spice"))
    return "\n".join(lines[:end + 1]) + "\n" + SOURCE


def seconds(folder):
    with tempfile.TemporaryDirectory() as work:
        (Path(work) / "cells.spice").write_text((Path(folder) / "cells.spice").read_text())
        (Path(work) / "run.sp").write_text(deck(folder))
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=1800)
        used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if result.returncode or not re.search(r"No\. of Data Rows", result.stdout):
        raise SystemExit(f"extraction_cost: ngspice failed in {folder}\n{result.stdout[-600:]}{result.stderr[-600:]}")
    return used


def main(names):
    print("candidate,resistors,cpu_s_per_us")
    for name in names:
        folder = ROOT / "build" / "signoff" / f"layout-{name}" / "spec" / "vout" / "tt"
        if not (folder / "cells.spice").exists():
            raise SystemExit(f"extraction_cost: no extraction of {name}; run studies/layout_sizes.py {name} first")
        resistors = len(re.findall(r"^R", (folder / "cells.spice").read_text(), re.MULTILINE))
        print(f"{name},{resistors},{seconds(folder) / (RUN * 1e6):.1f}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
