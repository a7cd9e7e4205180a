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
    "supply_monitor_thresholds": {
        "template": "benches/monitor_ramp.sp.j2",
        "title": "flag thresholds and VREF on a ramp of VDD from 0 to 2.0 V in 5 ms and back",
        # 0.4 V/ms reads the thresholds within 2.1 mV and the hysteresis within 3 mV of 0.1 V/ms
        # (python3 studies/monitor_cases.py ramp)
        "ramp_time": 5e-3, "top": 2.0, "ceiling": 10e-6, "file": "thresholds.dat",
    },
    "supply_monitor_startup": {
        "template": "benches/monitor_startup.sp.j2",
        "title": "lowest VDD with a flag high, VDD rising from 0 to 2.0 V in 0.1, 3 and 100 us",
        "rises": [0.1e-6, 3e-6, 100e-6], "top": 2.0, "hold": 30e-6, "ceiling": 0.2e-6,
    },
    "supply_monitor_iq": {
        "template": "benches/monitor_hold.sp.j2",
        "title": "current from VDD held at 1.8 V with both flags settled high",
        "level": 1.8, "rise": 10e-6, "stop": 60e-6, "window_start": 50e-6, "ceiling": 0.5e-6, "stress": False,
        "file": "iq.dat",
    },
    "supply_monitor_overvoltage": {
        "template": "benches/monitor_hold.sp.j2",
        "title": "largest VGS, VGD or VDS of any MOS with VDD held at 3.2 V",
        "level": 3.2, "rise": 10e-6, "stop": 60e-6, "window_start": 50e-6, "ceiling": 0.5e-6, "stress": True,
        "file": "overvoltage.dat",
    },
    "supply_monitor_step": {
        "template": "benches/monitor_step.sp.j2",
        "title": "VREF settling and flags after 40 ns steps of VDD from 0 V, against a slow ramp",
        "levels": [0.9, 1.2, 1.7, 2.0], "rise": 40e-9, "hold": 40e-6, "ceiling": 0.2e-6,
        "ramp_top": 2.05, "ramp_time": 5.125e-3, "ramp_ceiling": 10e-6,
    },
    # A 50 ns ceiling reads the dip figures within 10 ns of the same deck at 5 ns, at -40 C on the extraction of
    # this design and of the one before, whose READ_OK dropout it reads as 0.628 us against 0.635 us.
    "supply_monitor_dip": {
        "template": "benches/monitor_dip.sp.j2",
        "title": "flags through 40 ns falls of VDD from 1.8 V to 1.3 V (held 20 us) and to 0.6 V (held 10 us) and back",
        "top": 1.8, "settle": 1e-6, "edge": 40e-9, "after": 40e-6, "ceiling": 50e-9,
        "dips": [{"level": 1.3, "hold": 20e-6}, {"level": 0.6, "hold": 10e-6}],
    },
    "primitives_mirror_ratio": {
        "template": "benches/mirror_ratio.sp.j2",
        "title": "output currents of the pfet_01v8_lvt mirror sample against their drawn ratios, outputs at the reference's drain voltage",
        "cell": "sample_mirror", "current": 40e-6, "ratios": {"B": 1.0, "C": 0.5},
    },
    "rectifier_sweep": {
        "template": "benches/sweep.sp.j2",
        "title": "PCE and device voltages over -20 to -5 dBm absorbed into 50 kOhm",
        # first point near -20.3 dBm and the slope of power against A there, at tt on the RC extraction
        "load": "50e3", "amp": 0.94, "vout_ic": 0.3, "vmid_ic": 0.15, "inner_share": 0.58, "first_slope": 3,
        "spacing": 32, "ceiling": 32,
    },
}


def node(path, net, ports):
    """An ngspice expression for a net of the monitor, seen from the bench."""
    if not path and net in ports:
        return ports[net]
    return f"v(xdut.{''.join(part + '.' for part in path)}{net})".lower()


def mos_devices(text, top, ports):
    """Every MOS of a rendered netlist, flattened from its top subcircuit, with its terminal expressions."""
    bodies, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
            bodies[current] = (words[2:], [])
        elif words[:1] == [".ends"]:
            current = None
        elif current and words and words[0][0] in "Xx":
            bodies[current][1].append([word for word in words if "=" not in word])

    devices = []

    def walk(cell, path, nets):
        pins, lines = bodies[cell]
        mapping = dict(zip(pins, nets)) if path else {}
        for words in lines:
            instance, terminals, model = words[0], words[1:-1], words[-1]
            seen = [mapping.get(net, (path, net)) for net in terminals]
            if model in bodies:
                walk(model, path + [instance], seen)
            elif model.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")):
                drain, gate, source = (node(*where, ports) for where in seen[:3])
                name = "_".join(part[1:] for part in path + [instance]).lower()
                devices.append({"name": name, "d": drain, "g": gate, "s": source})

    walk(top, [], [])
    return devices


def monitor_devices():
    from .sizing.supply_monitor import netlist
    ports = {"VDD": "v(vdd)", "VSS": "0", "READ_OK": "v(read_ok)", "WRITE_OK": "v(write_ok)"}
    return mos_devices(netlist(), "supply_monitor", ports)


def render(name, **changes):
    settings = {**BENCHES[name], **changes}
    if settings.get("stress"):
        settings["devices"] = monitor_devices()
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
