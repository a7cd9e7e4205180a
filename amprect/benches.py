"""Write the rectifier's ngspice benches from their templates: python -m amprect.benches [--out benches]."""

import argparse
import sys
from pathlib import Path

from .netlist import environment
from .sizing.rectifier import estimates

BENCHES = {
    "rectifier_vout": {
        "template": "benches/search.sp.j2",
        "title": "VOUT, ripple and second harmonic at -10 dBm absorbed into 50 kOhm",
        "target": -10, "target_param": None, "load": "50e3",
        "vout_ic": 1.8, "vmid_ic": 0.9,
        "runs": 6, "time_limit": "3e-6", "first_run": "1e-6", "later_run": "0.4e-6", "spacing": 32,
        "figures": ["harmonics"], "file": "vout.dat",
    },
    # first guesses of A and VOUT against pin_dbm, fitted to the sweep at tt on the extraction
    "rectifier_zin": {
        "template": "benches/search.sp.j2",
        "title": "input resistance and capacitance, parallel form, at the absorbed power pin_dbm into 50 kOhm",
        "target": None, "target_param": "pin_dbm", "load": "50e3",
        "amp": "{pwr(10, 0.1864 + 0.03816*(pin_dbm + 10) + 0.001512*(pin_dbm + 10)*(pin_dbm + 10))}",
        "vout_ic": "{pwr(10, 0.2867 + 0.0542*(pin_dbm + 10) - 0.003028*(pin_dbm + 10)*(pin_dbm + 10))}",
        "vmid_ic": "{0.5*pwr(10, 0.2867 + 0.0542*(pin_dbm + 10) - 0.003028*(pin_dbm + 10)*(pin_dbm + 10))}",
        "runs": 8, "time_limit": "4e-6", "first_run": "1e-6", "later_run": "0.4e-6", "spacing": 32,
        "figures": ["impedance"], "file": "zin.dat",
    },
    "rectifier_vmax": {
        "template": "benches/level.sp.j2",
        "title": "absorbed power at which VOUT reaches 2.0 V into 50 kOhm",
        "target": 2.0, "figure": "p2v_dbm", "load": "50e3", "amp": 1.6, "vout_ic": 2.0, "vmid_ic": 1.0,
        "runs": 8, "time_limit": "4e-6", "first_run": "1e-6", "later_run": "0.4e-6", "spacing": 32,
    },
    "rectifier_body": {
        "template": "benches/body.sp.j2",
        "title": "stage 2 nfet gate voltages at the source amplitude amp into 50 kOhm, for the body study",
        "load": "50e3", "amp": None, "vout_ic": "{1.26*amp}", "vmid_ic": "{0.63*amp}",
        "vout_start": 1.26, "vmid_start": 0.63,
        "runs": 6, "run_time": "0.6e-6", "spacing": 32,
    },
    "rectifier_sweep": {
        "template": "benches/sweep.sp.j2",
        "title": "PCE and device voltages over -20 to -5 dBm absorbed into 50 kOhm",
        "load": "50e3", "amp": 0.87, "vout_ic": 0.3, "vmid_ic": 0.15, "spacing": 32,
    },
}


def render(name):
    settings = dict(BENCHES[name])
    settings.setdefault("amp", round(estimates()["amplitude_volts"], 2))
    text = environment().get_template(settings.pop("template")).render(name=name, **settings)
    return text


def write(out):
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(render(name))
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amprect.benches")
    parser.add_argument("--out", default="benches")
    args = parser.parse_args(argv)
    for path in write(args.out):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
