"""Write the rectifier's ngspice benches from their templates: python -m amprect.benches [--out benches]."""

import argparse
import sys
from pathlib import Path

from .netlist import environment

LEVEL_LIMITS = {
    "vmid_share": 0.5, "inner_share": 0.58, "runs": 8, "time_limit": "20e-6", "first_run": "1e-6", "later_run": "0.6e-6",
    "check_run": "1.2e-6", "spacing": 176, "check_spacing": 352, "end_skip": 440,
}

# At 1 MOhm the free output settles with about 2 us, and averages 0.4 us apart step by too little for
# the geometric test to tell the decay from the simulator's noise, so they are 1.2 us apart there.
SLOW_OUTPUT = {"check_run": "2.8e-6", "check_spacing": 1056}

# The ceiling is the largest time step, as a fraction of the period, and the output grid stays at T/64.
# studies/step_accuracy.py holds each bench at its ceiling against the same deck at T/256. At T/32 gear's
# damping reads too much absorbed power where the input is mostly reactive, so zin (-20 dBm) and sens
# (1 MOhm) keep T/64, and the second harmonic of the vout bench moves by 2 dB, so it takes T/48.
BENCHES = {
    "rectifier_vout": {
        "template": "benches/search.sp.j2",
        "title": "VOUT, ripple and second harmonic at -10 dBm absorbed into 50 kOhm",
        # first guess from the search at tt on the RC extraction, so that most runs need one transient
        "target": -10, "target_param": None, "load": "50e3", "amp": 1.6093,
        "vout_ic": 1.9575, "vmid_ic": 0.9797, "ceiling": 48,
        "runs": 6, "time_limit": "3e-6", "first_run": "0.5e-6", "later_run": "0.4e-6", "spacing": 32,
        "figures": ["harmonics"], "file": "vout.dat",
    },
    # first guesses of A and VOUT against pin_dbm, cubics through the zin points at -20, -15, -10 and -5 dBm,
    # at tt on the RC extraction
    "rectifier_zin": {
        "template": "benches/search.sp.j2",
        "title": "input resistance and capacitance, parallel form, at the absorbed power pin_dbm into 50 kOhm",
        "target": None, "target_param": "pin_dbm", "load": "50e3",
        "amp": "{pwr(10, 0.20685 + (pin_dbm + 10)*(0.036865 + (pin_dbm + 10)*(0.0010521 - 3.160e-05*(pin_dbm + 10))))}",
        "vout_ic": "{pwr(10, 0.29222 + (pin_dbm + 10)*(0.054399 - (pin_dbm + 10)*(0.0032941 + 8.894e-05*(pin_dbm + 10))))}",
        "vmid_ic": "{0.5*pwr(10, 0.29222 + (pin_dbm + 10)*(0.054399 - (pin_dbm + 10)*(0.0032941 + 8.894e-05*(pin_dbm + 10))))}",
        "runs": 8, "time_limit": "6e-6", "first_run": "1e-6", "later_run": "0.4e-6", "spacing": 32, "ceiling": 64,
        "figures": ["impedance"], "file": "zin.dat",
    },
    # VOUT held at the target while A is searched, then one free run from the held state
    "rectifier_sens": {
        "template": "benches/level.sp.j2",
        "title": "absorbed power at which VOUT settles at 1.0 V into 1 MOhm",
        "target": 1.0, "load": "1e6", "figure": "p1v_dbm", "amp": 0.86, "first_slope": 12, "ceiling": 64,
        **LEVEL_LIMITS, **SLOW_OUTPUT, "file": "sens.dat",
    },
    "rectifier_read": {
        "template": "benches/level.sp.j2",
        "title": "absorbed power at which VOUT settles at the 1.0 V read level into 50 kOhm",
        "target": 1.0, "load": "50e3", "figure": "p_read_dbm", "amp": 1.16, "first_slope": 4, "ceiling": 32, **LEVEL_LIMITS,
        "file": "read.dat",
    },
    "rectifier_write": {
        "template": "benches/level.sp.j2",
        "title": "absorbed power at which VOUT settles at the 1.6 V write level into 50 kOhm",
        "target": 1.6, "load": "50e3", "figure": "p_write_dbm", "amp": 1.386, "first_slope": 4, "ceiling": 32, **LEVEL_LIMITS,
        "file": "write.dat",
    },
    "rectifier_vmax": {
        "template": "benches/level.sp.j2",
        "title": "absorbed power at which VOUT settles at 2.0 V into 50 kOhm",
        "target": 2.0, "load": "50e3", "figure": "p2v_dbm", "amp": 1.6, "first_slope": 4, "ceiling": 64, **LEVEL_LIMITS,
        "file": "vmax.dat",
    },
    # a study outside CI; near its open-circuit voltage the current moves steeply with A, so it may take more runs
    "rectifier_vmax_1meg": {
        "template": "benches/level.sp.j2",
        "title": "absorbed power at which VOUT settles at 2.0 V into 1 MOhm",
        "target": 2.0, "load": "1e6", "figure": "p2v_dbm", "amp": 1.25, "first_slope": 40, "ceiling": 64,
        **LEVEL_LIMITS, **SLOW_OUTPUT, "runs": 12, "time_limit": "30e-6", "file": "vmax.dat",
    },
    # second computation of the sens figure: one free run from VOUT = 0 at the amplitude the bench found
    "rectifier_sens_free": {
        "template": "benches/free.sp.j2",
        "title": "one free transient from VOUT = 0 into 1 MOhm at the source amplitude amp",
        "load": "1e6", "amp": 0.81, "run_time": "60e-6", "spacing": 1760, "ceiling": 64,
    },
    "rectifier_body": {
        "template": "benches/body.sp.j2",
        "title": "stage 2 nfet gate voltages at the source amplitude amp into 50 kOhm, for the body study",
        "load": "50e3", "amp": None, "vout_ic": "{1.26*amp}", "vmid_ic": "{0.63*amp}",
        "vout_start": 1.26, "vmid_start": 0.63,
        "runs": 6, "run_time": "0.6e-6", "spacing": 32, "ceiling": 64,
    },
    "rectifier_sweep": {
        "template": "benches/sweep.sp.j2",
        "title": "PCE and device voltages over -20 to -5 dBm absorbed into 50 kOhm",
        # first point near -20.3 dBm and the slope of power against A there, at tt on the RC extraction
        "load": "50e3", "amp": 0.94, "vout_ic": 0.3, "vmid_ic": 0.15, "inner_share": 0.58, "first_slope": 3,
        "spacing": 32, "ceiling": 32,
    },
}


def render(name, **changes):
    settings = {**BENCHES[name], **changes}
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
