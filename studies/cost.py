"""Cost of a sign-off run, per bench and per fault entry: python3 studies/cost.py [--spec-only] [build/signoff/rectifier]"""

import math
import re
import sys
from pathlib import Path

TRANSIENT = re.compile(r"^Doing analysis at TEMP", re.M)
SIMULATED = re.compile(r"^simulated_us = (\S+)$", re.M)


class CostError(Exception):
    pass


def seconds(folder, name):
    """Wall time of one logged command, from its command file to the last write of its log."""
    log, command = folder / f"{name}.log", folder / f"{name}.log.cmd"
    if not log.is_file() or not command.is_file():
        raise CostError(f"{folder}: no {name}.log with its {name}.log.cmd")
    return log.stat().st_mtime - command.stat().st_mtime


def run_cost(folder):
    """Core-seconds, transients and simulated microseconds of one run folder of a bench."""
    text = (folder / "run.log").read_text() if (folder / "run.log").is_file() else None
    if text is None:
        raise CostError(f"{folder}: no run.log")
    transients = len(TRANSIENT.findall(text))
    if transients == 0:
        raise CostError(f"{folder}/run.log: no transient was started, so the log is cut short or garbled")
    printed = SIMULATED.findall(text)
    if len(printed) != 1:
        raise CostError(f"{folder}/run.log: {len(printed)} lines of simulated_us, where one is expected")
    try:
        simulated = float(printed[0])
    except ValueError:
        simulated = math.nan
    if not (math.isfinite(simulated) and simulated > 0):
        raise CostError(f"{folder}/run.log: simulated_us reads {printed[0]!r}")
    core = seconds(folder, "run")
    if (folder / "post.log.cmd").is_file():
        core += seconds(folder, "post")
    return core, transients, simulated


def bench_costs(spec):
    """One row per bench folder under spec/: runs, transients, simulated us, core-seconds, longest run."""
    if not spec.is_dir():
        raise CostError(f"{spec}: no spec folder")
    rows = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_cost(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise CostError(f"{bench}: no run folder")
        rows[bench.name] = {
            "runs": len(runs),
            "transients": sum(run[1] for run in runs),
            "simulated_us": sum(run[2] for run in runs),
            "core_s": sum(run[0] for run in runs),
            "longest_s": max(run[0] for run in runs),
        }
    if not rows:
        raise CostError(f"{spec}: no bench folder")
    return rows


def fault_costs(faults):
    """One row per fault entry: its build, its own sign-off run and the bench runs inside it."""
    if not faults.is_dir():
        raise CostError(f"{faults}: no faults folder")
    rows = {}
    for entry in sorted(path for path in faults.iterdir() if path.is_dir()):
        row = {"build_s": seconds(entry, "build"), "runs": 0, "transients": 0, "simulated_us": 0.0}

        # an entry either signs off its copy (run) or runs its own check (command)
        kinds = [kind for kind in ("run", "command") if (entry / f"{kind}.log.cmd").is_file()]
        if len(kinds) != 1:
            raise CostError(f"{entry}: {len(kinds)} of run.log and command.log, where one is expected")
        row["run_s"] = seconds(entry, kinds[0])
        spec = entry / "run" / "spec"
        if spec.is_dir():
            for bench in bench_costs(spec).values():
                for name in ("runs", "transients", "simulated_us"):
                    row[name] += bench[name]
        row["core_s"] = row["build_s"] + row["run_s"]
        rows[entry.name] = row
    return rows


def table(title, header, lines):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out)


def report(folder, spec_only=False):
    folder = Path(folder)
    benches = bench_costs(folder / "spec")
    bench_lines = [[name, row["runs"], row["transients"], f"{row['simulated_us']:.1f}", f"{row['core_s']:.0f}",
                    f"{row['longest_s']:.0f}"] for name, row in benches.items()]
    bench_lines.append(["total", sum(row["runs"] for row in benches.values()),
                        sum(row["transients"] for row in benches.values()),
                        f"{sum(row['simulated_us'] for row in benches.values()):.1f}",
                        f"{sum(row['core_s'] for row in benches.values()):.0f}", ""])
    spec_table = table("Spec group", ["Bench", "Runs", "Transients", "Simulated us", "Core-seconds", "Longest run, s"],
                       bench_lines)
    if spec_only:
        return spec_table
    faults = fault_costs(folder / "faults")
    fault_lines = [[name, row["runs"], row["transients"], f"{row['simulated_us']:.1f}", f"{row['build_s']:.0f}",
                    f"{row['core_s']:.0f}"] for name, row in faults.items()]
    fault_lines.append(["total", sum(row["runs"] for row in faults.values()),
                        sum(row["transients"] for row in faults.values()),
                        f"{sum(row['simulated_us'] for row in faults.values()):.1f}",
                        f"{sum(row['build_s'] for row in faults.values()):.0f}",
                        f"{sum(row['core_s'] for row in faults.values()):.0f}"])
    return "\n\n".join([
        spec_table,
        table("Fault group", ["Entry", "Runs", "Transients", "Simulated us", "Build, s", "Core-seconds"],
              fault_lines),
    ])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    # a configuration with no fault entries leaves no faults folder, and only this option lets it go
    spec_only = "--spec-only" in argv
    argv = [word for word in argv if word != "--spec-only"]
    if len(argv) > 1:
        print("usage: python3 studies/cost.py [--spec-only] [build/signoff/NAME]", file=sys.stderr)
        return 2
    try:
        print(report(argv[0] if argv else "build/signoff/rectifier", spec_only))
    except (CostError, OSError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
