"""Fit of the rectifier's behavioural model at tt: python3 studies/rectifier_va_fit.py [-j N] [--fit-only]"""

import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies"))

from amprect.benches import SLOW_OUTPUT, render  # noqa: E402
from monitor_devices import StudyError, header  # noqa: E402

FOLDER = ROOT / "build" / "studies" / "rectifier_va_fit"
NETLIST = ROOT / "build" / "spice" / "rectifier.spice"
TABLE = ROOT / "studies" / "rectifier_va_fit.csv"
MODEL = ROOT / "views" / "verilog_a" / "rectifier.va"
COMPILED = ROOT / "build" / "verilog_a" / "rectifier.osdi"

POWERS = (-20.0, -17.5, -15.0, -12.5, -10.0, -7.5, -5.0)
LOADS = (50e3, 1e6)
COLUMNS = ("pabs_dbm", "load_ohm", "vout_v", "pce_pct", "amp_v", "rin_ohm", "cin_ff")
DEGREE = 4

# The zin bench's own first guesses hold for 50 kOhm. At 1 MOhm the output settles with about 2 us, so the
# run takes the level benches' 1.2 us averages and 3 us transients, and its first guesses are straight lines
# through trial runs of this deck at -20 dBm (A = 1.258 V, VOUT = 2.034 V) and -10 dBm (A = 2.104 V,
# VOUT = 2.913 V), which are not kept.
SLOW_LOAD = {
    "amp": "{pwr(10, (1.99 + 0.447*(pin_dbm + 20))/20)}",
    "vout_ic": "{2.03 + 0.088*(pin_dbm + 20)}",
    "vmid_ic": "{0.5*(2.03 + 0.088*(pin_dbm + 20))}",
    "spacing": SLOW_OUTPUT["check_spacing"], "first_run": "3e-6", "later_run": "3e-6", "time_limit": "30e-6",
    "runs": 10,
}

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def point_name(power, load):
    return f"p{-power:g}_{'1meg' if load == 1e6 else '50k'}".replace(".", "p")


def deck(power, load):
    name = point_name(power, load)
    changes = {"load": f"{load:g}", "file": f"{name}.dat"}
    if load == 1e6:
        changes.update(SLOW_LOAD)
    title, rest = render("rectifier_zin", **changes).split("\n", 1)
    return name, "\n".join([title, header("tt"), ".temp 27", f".include {NETLIST}", f".param pin_dbm={power}", rest])


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def run(point):
    power, load = point
    name, text = deck(power, load)
    (FOLDER / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=FOLDER, capture_output=True, text=True, timeout=1800)
    (FOLDER / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise StudyError(f"{name}: the bench found no settled point ({result.returncode}), see {name}.log")
    bench = figures(result.stdout)

    # absorbed power, VOUT and PCE as sign-off's post script reads them
    spacing = SLOW_OUTPUT["check_spacing"] if load == 1e6 else 32
    command = [sys.executable, "-m", "amprect.measure", "vout", "--skip", "1", "--load", f"{load:g}",
               "--spacing", str(spacing), str(FOLDER / f"{name}.dat")]
    measured = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if measured.returncode:
        raise StudyError(f"{name}: amprect.measure failed\n{measured.stderr}")
    post = figures(measured.stdout)
    return {"pabs_dbm": post["post_pabs_dbm"], "load_ohm": load, "vout_v": post["post_vout_v"],
            "pce_pct": post["post_pce_pct"], "amp_v": bench["amp_v"], "rin_ohm": bench["rin_ohm"],
            "cin_ff": bench["cin_ff"]}


def write_table(rows):
    with TABLE.open("w", newline="") as handle:
        handle.write("# Written by studies/rectifier_va_fit.py from the zin bench on build/spice/rectifier.spice, "
                     "tt, 27 C\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({column: f"{row[column]:.6g}" for column in COLUMNS})


def read_table(path=TABLE):
    with Path(path).open(newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return [{name: float(value) for name, value in row.items()} for row in csv.DictReader(lines)]


# fit

def curve(rows, load, column, log=True):
    """Polynomial in dBm of one column at one load, of its logarithm unless told otherwise."""
    chosen = sorted((row for row in rows if row["load_ohm"] == load), key=lambda row: row["pabs_dbm"])
    x = np.array([row["pabs_dbm"] for row in chosen])
    y = np.array([row[column] for row in chosen])
    return np.polyfit(x, np.log(y) if log else y, DEGREE)


def fit(rows):
    """Coefficients of the model, each a polynomial in the absorbed power in dBm, highest power first."""
    grid = np.linspace(min(POWERS), max(POWERS), 31)
    high, low = LOADS
    v_high = np.exp(np.polyval(curve(rows, high, "vout_v"), grid))
    v_low = np.exp(np.polyval(curve(rows, low, "vout_v"), grid))

    # Thevenin source through both loads at each power
    source = (v_low - v_high) / (v_high / high - v_low / low)
    open_circuit = v_high * (1 + source / high)
    return {
        "voc": np.polyfit(grid, np.log(open_circuit), DEGREE),
        "rs": np.polyfit(grid, np.log(source), DEGREE),
        "i_heavy": curve(rows, high, "vout_v") - np.eye(DEGREE + 1)[-1]*math.log(high),
        "i_light": curve(rows, low, "vout_v") - np.eye(DEGREE + 1)[-1]*math.log(low),
        "g_heavy": -curve(rows, high, "rin_ohm"),
        "g_light": -curve(rows, low, "rin_ohm"),
        "c_heavy": curve(rows, high, "cin_ff", log=False) * 1e-15,
        "c_light": curve(rows, low, "cin_ff", log=False) * 1e-15,
    }


def horner(coefficients):
    text = f"{coefficients[0]:.8e}"
    for value in coefficients[1:]:
        text = f"({text})*x + {value:.8e}"
    return text


MODEL_TEXT = """\
// Written by studies/rectifier_va_fit.py from studies/rectifier_va_fit.csv (tt, 27 C); run it again to change.
// Behavioural model of the rectifier. The RF port is a conductance and a capacitance in parallel, and VOUT
// is a Thevenin source, all set by the absorbed power, which is followed through a 20 ns low-pass. The input
// moves between its 50 kOhm and 1 MOhm fits with the output current. VMID, ripple and harmonics are not
// modelled.

`include "disciplines.vams"

module rectifier(RFP, RFN, VOUT, VSS);
    inout RFP, RFN, VOUT, VSS;
    electrical RFP, RFN, VOUT, VSS;
    electrical pwr;

    parameter real cl = 4e-12 from (0:inf);
    parameter real tau = 20e-9 from (0:inf);

    real x, fade, vdiff, voc, rs, iout, i_heavy, i_light, share, g, cin;

    analog begin
        // absorbed power in dBm, from the power node in uW
        x = 10*log(max(V(pwr), 1e-6)*1e-3);
        x = min(max(x, {low:g}), {high:g});

        // Below the fitted range the open-circuit voltage falls in proportion to the power, as a rectifier
        // does in its square-law region, so that VOUT goes to zero without RF. Above it the edge values hold.
        fade = min(max(V(pwr), 0)/{floor:.6g}, 1);

        // output, which never sinks current
        voc = fade*exp({voc});
        rs = exp({rs});
        iout = max((voc - V(VOUT, VSS))/rs, 0);
        I(VSS, VOUT) <+ iout;
        I(VOUT, VSS) <+ ddt(cl*V(VOUT, VSS));

        // input, from the output current between the fits at the two loads
        i_heavy = exp({i_heavy});
        i_light = exp({i_light});
        share = min(max((iout - i_light)/(i_heavy - i_light), 0), 1.5);
        g = exp({g_light});
        g = g + share*(exp({g_heavy}) - g);
        cin = {c_light};
        cin = cin + share*({c_heavy} - cin);
        vdiff = V(RFP, RFN);
        I(RFP, RFN) <+ g*vdiff + ddt(cin*vdiff);

        // power node, mean of g vdiff^2 in uW
        I(pwr) <+ V(pwr) - 1e6*g*vdiff*vdiff;
        I(pwr) <+ ddt(tau*V(pwr));
    end
endmodule
"""


def write_model(coefficients, path=MODEL):
    terms = {name: horner(values) for name, values in coefficients.items()}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(MODEL_TEXT.format(low=min(POWERS), high=max(POWERS), floor=1e3 * 10 ** (min(POWERS) / 10), **terms))


def compile_model(source=MODEL, target=COMPILED):
    target.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if result.returncode:
        raise StudyError(f"openvaf failed on {source}\n{result.stdout}{result.stderr}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/rectifier_va_fit.py")
    parser.add_argument("-j", type=int, default=2, help="bench runs at once")
    parser.add_argument("--fit-only", action="store_true", help="fit the model to the table as it is")
    args = parser.parse_args(argv)
    try:
        if not args.fit_only:
            if not NETLIST.is_file():
                raise StudyError(f"{NETLIST.relative_to(ROOT)} is missing, run make layout")
            FOLDER.mkdir(parents=True, exist_ok=True)
            points = [(power, load) for load in LOADS for power in POWERS]
            with ThreadPoolExecutor(max_workers=args.j) as pool:
                write_table(list(pool.map(run, points)))
        rows = read_table()
        write_model(fit(rows))
        compile_model()
    except StudyError as error:
        print(f"rectifier_va_fit: {error}", file=sys.stderr)
        return 1
    print(TABLE.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
