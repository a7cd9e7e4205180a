"""Fit the stage model's switch and gate constants to the kit at tt: python3 studies/switch_fit.py"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from amprect.sizing.stage_model import Switch, channel  # noqa: E402

DECK = ROOT / "studies" / "switch_fit.sp"
GATE_DECK = ROOT / "studies" / "gate_charge.sp"
DRAIN = {"linear": 0.05, "saturated": 0.9}


def simulate(template, folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("switch_fit: PDK_ROOT is not set")
    deck = Path(folder) / template.name
    deck.write_text(template.read_text().replace("{pdk_root}", root))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode:
        raise SystemExit(f"switch_fit: ngspice failed on {template.name}\n{result.stdout[-800:]}{result.stderr[-800:]}")
    return result.stdout


def gate_capacitance(folder):
    """Gate capacitance per um of width, from the gate current at the 1 MOhm operating point."""
    output = simulate(GATE_DECK, folder)
    values = dict(re.findall(r"^([np])_farads_per_um = ([-+0-9.eE]+)$", output, re.MULTILINE))
    if set(values) != {"n", "p"}:
        raise SystemExit(f"switch_fit: gate_charge.sp printed no capacitance\n{output[-800:]}")
    return {kind: float(value) for kind, value in values.items()}


def sweeps(folder):
    simulate(DECK, folder)
    data = {}
    for kind in "np":
        for region in DRAIN:
            table = np.loadtxt(Path(folder) / f"{kind}_{region}.dat")
            data[kind, region] = (np.abs(table[:, 0]), np.abs(table[:, 1]))
    return data


def error(values, data, kind):
    if values[1] < 1 or min(values[2:]) < 0 or values[2] == 0:
        return 1e9
    switch = Switch(*values)
    total = 0.0
    for region, drain in DRAIN.items():
        gate, current = data[kind, region]
        used = gate > 0.1
        misfit = np.log(channel(switch, 1.0, gate[used], 0.0, drain) / current[used]) ** 2
        # the switch works mostly at small drain voltage, so that region weighs four times
        total += (4 if region == "linear" else 1) * np.sum(misfit)
    return total


def nelder_mead(function, start, steps=8000):
    simplex = [np.array(start)] + [np.array(start) * (1 + 0.2 * np.eye(len(start))[index])
                                   for index in range(len(start))]
    for _ in range(steps):
        simplex.sort(key=function)
        best, worst = simplex[0], simplex[-1]
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - worst)
        if function(reflected) < function(best):
            expanded = centre + 2 * (centre - worst)
            simplex[-1] = expanded if function(expanded) < function(reflected) else reflected
        elif function(reflected) < function(simplex[-2]):
            simplex[-1] = reflected
        else:
            contracted = centre + 0.5 * (worst - centre)
            if function(contracted) < function(worst):
                simplex[-1] = contracted
            else:
                simplex = [best] + [best + 0.5 * (point - best) for point in simplex[1:]]
    return min(simplex, key=function)


def main():
    with tempfile.TemporaryDirectory() as folder:
        data = sweeps(folder)
        gate = gate_capacitance(folder)
    for kind, name in (("n", "NFET"), ("p", "PFET")):
        values = nelder_mead(lambda values: error(values, data, kind), [0.45, 1.4, 1e-6, 0.5, 0.05])
        threshold, slope, specific, mobility, dibl = values
        print(f"{name} = Switch(threshold={threshold:.3f}, slope={slope:.3f}, specific={specific:.3g}, "
              f"mobility={mobility:.3f}, dibl={dibl:.3f})   # misfit {error(values, data, kind):.3g}")
    print(f"GATE_CAP_N = {gate['n']:.3g}\nGATE_CAP_P = {gate['p']:.3g}")


if __name__ == "__main__":
    main()
