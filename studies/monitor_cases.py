"""Supply monitor cases outside CI: python3 studies/monitor_cases.py ramp|offset|temperature|leak [-j N]"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies"))

import monitor_devices as devices  # noqa: E402
from amprect.sizing import supply_monitor as monitor  # noqa: E402

CONFIG = "signoff/supply_monitor.toml"
FOLDER = ROOT / "build" / "studies" / "monitor_cases"

# process corner and temperature of each case; ss at -40 C and ff at 85 C are the crossings
CORNERS = {"tt": ("tt", None), "ss": ("ss", None), "ff": ("ff", None), "cold": ("cold", None), "hot": ("hot", None),
           "ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}
RAMPS = (5e-3, 20e-3)
THRESHOLDS = ("read_rise_v", "read_fall_v", "read_hyst_mv", "write_rise_v", "write_fall_v", "write_hyst_mv")
STEP_FIGURES = ("vref_settle_us", "early_flags", "missing_flags")


class StudyError(Exception):
    pass


def simulate(bench, corner, temp, out, config=CONFIG, at=()):
    """Figures that one schematic run of a bench prints, without mismatch samples."""
    words = ["signoff", "sim", str(config), bench, "--corner", corner, "--schematic", "--samples", "0",
             "--out", str(out)]
    settings = [f"temp={temp}"] if temp is not None else []
    settings += list(at)
    for word in settings:
        words += ["--at", word]
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    (Path(out).parent / f"{Path(out).name}.log").write_text(result.stdout + result.stderr)
    # other rows of the bench add runs of their own (vref_hold at -40 C), so the run is picked by its settings
    wanted = {corner} | {setting(word) for word in settings}
    lines = [line for line in result.stdout.splitlines()
             if line.startswith(f"{bench} ") and ":" in line
             and {setting(word) for word in line.split(":", 1)[0].split()[1:]} == wanted]
    # a missed row exits 1 and still prints its figures
    if result.returncode not in (0, 1) or len(lines) != 1:
        raise StudyError(f"{' '.join(words)} exited {result.returncode} with {len(lines)} result lines")
    figures = dict(re.findall(r"(\w+)=([-+.\deE]+)", lines[0].split(":", 1)[1]))
    return {name: float(value) for name, value in figures.items()}


def setting(word):
    name, equals, value = word.partition("=")
    return f"{name}={float(value):g}" if equals else name


# ramp rate

def ramp_cases(jobs):
    cases = [(name, ramp) for name in CORNERS for ramp in RAMPS]

    def one(case):
        name, ramp = case
        corner, temp = CORNERS[name]
        out = FOLDER / f"ramp_{name}_{ramp * 1e3:g}ms"
        return case, simulate("thresholds", corner, temp, out, at=[f"ramp_time={ramp}"])

    with ThreadPoolExecutor(jobs) as pool:
        results = dict(pool.map(one, cases))
    print(f"{'corner':<8} {'ramp':>6}" + "".join(f" {name:>13}" for name in THRESHOLDS))
    worst = 0.0
    for name in CORNERS:
        for ramp in RAMPS:
            figures = results[(name, ramp)]
            print(f"{name:<8} {ramp * 1e3:>4g}ms" + "".join(f" {figures[key]:>13.5g}" for key in THRESHOLDS))
        moved = [abs(results[(name, RAMPS[0])][key] - results[(name, RAMPS[1])][key]) * (1 if key.endswith("mv") else 1e3)
                 for key in THRESHOLDS]
        worst = max(worst, *moved)
        print(f"{name:<8} {'moved':>6}" + "".join(f" {value:>11.2f}mV" for value in moved))
    print(f"largest move from {RAMPS[0] * 1e3:g} ms to {RAMPS[1] * 1e3:g} ms: {worst:.2f} mV")
    return 0


# amplifier offset

def offsets():
    """3 sigma of the core amplifier's input pair, and of the pair with its mirror referred to the input."""
    sizes = monitor.size()
    pair, load = sizes.amp_input, sizes.amp_load
    pair_sigma = monitor.AVT["nfet_01v8_lvt"] / math.sqrt(pair.w * pair.l * pair.fingers)
    # the mirror's offset reaches the input scaled by gm_p / gm_n, which is n_n / n_p in weak inversion
    load_sigma = monitor.AVT["pfet_01v8_lvt"] / math.sqrt(load.w * load.l * load.fingers) * monitor.SLOPE_RATIO
    both = math.hypot(pair_sigma, load_sigma)
    return {"pair": 3 * pair_sigma * 1e-3, "pair_and_mirror": 3 * both * 1e-3}


def offset_netlist(volts):
    """The monitor with a source in series with the gate of the amplifier's b input, for this study only."""
    text = monitor.netlist()
    line = next(line for line in text.splitlines() if line.startswith("Xamp_b "))
    words = line.split()
    if words[2] != "b":
        raise StudyError(f"the amplifier's b input is not on node b: {line}")
    words[2] = "b_offset"
    return text.replace(line, " ".join(words) + f"\nVoffset b_offset b {volts:.6g}")


def offset_config(path, netlist):
    text = (ROOT / CONFIG).read_text()
    text = text.replace('schematic = "build/spice/supply_monitor.spice"', f'schematic = "{netlist.relative_to(ROOT)}"')
    if str(netlist.relative_to(ROOT)) not in text:
        raise StudyError(f"{CONFIG} no longer names build/spice/supply_monitor.spice")
    text = re.sub(r'\n\[\[rebuilt\]\].*', "\n", text, flags=re.S)
    path.write_text(text)
    return path


def offset_cases(jobs):
    FOLDER.mkdir(parents=True, exist_ok=True)
    cases = []
    for label, volts in offsets().items():
        for sign in (1, -1):
            tag = f"{label}_{'plus' if sign > 0 else 'minus'}"
            netlist = FOLDER / f"offset_{tag}.spice"
            netlist.write_text(offset_netlist(sign * volts))
            config = offset_config(FOLDER / f"offset_{tag}.toml", netlist)
            for name in CORNERS:
                cases.append((tag, sign * volts, name, config))

    def one(case):
        tag, volts, name, config = case
        corner, temp = CORNERS[name]
        figures = {}
        for bench in ("thresholds", "step"):
            figures.update(simulate(bench, corner, temp, FOLDER / f"offset_{tag}_{name}_{bench}", config))
        return case[:3], figures

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, cases))
    columns = ("read_rise_v", "write_rise_v", "vref_v") + STEP_FIGURES
    print(f"{'case':<22} {'offset':>8} {'corner':<6}" + "".join(f" {name:>14}" for name in columns))
    for (tag, volts, name), figures in results:
        print(f"{tag:<22} {volts * 1e3:>6.2f}mV {name:<6}" + "".join(f" {figures[key]:>14.5g}" for key in columns))
    return 0


# temperature sweep of the core, for R2_TRIM and R3_TRIM

TEMPERATURE_RUNS = (("tt", -40), ("tt", 27), ("tt", 85), ("ss", 27), ("ff", 27))


def core_at(run):
    corner, celsius = run
    name = f"core_{corner}_{celsius}".replace("-", "m")
    (devices.FOLDER / "supply_monitor.spice").write_text(monitor.netlist())
    log = devices.simulate(name, f""".include supply_monitor.spice
.temp {celsius}
Vdd vdd 0 pwl(0 0 20u 1.8)
Xdut vdd 0 read_ok write_ok supply_monitor
.option method=gear
{devices.control("tran 1e-6 60e-6", "meas tran vref find v(xdut.vref) at=59e-6",
                 "let offset_v = v(xdut.b) - v(xdut.a)", "meas tran offset find offset_v at=59e-6")}""", corner)
    return run, {key: float(value) for key, value in re.findall(r"^(vref|offset)\s*=\s*(\S+)", log, re.M)}


def temperature_cases(jobs):
    devices.FOLDER.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(core_at, TEMPERATURE_RUNS))
    print(f"R2_TRIM {monitor.R2_TRIM}, R3_TRIM {monitor.R3_TRIM}, VDD = 1.8 V")
    print(f"{'corner':<6} {'temp':>5} {'VREF, V':>9} {'b - a, mV':>10}")
    for (corner, celsius), figures in results:
        if set(figures) != {"vref", "offset"}:
            raise StudyError(f"{corner} at {celsius} C printed {sorted(figures)}")
        print(f"{corner:<6} {celsius:>5} {figures['vref']:>9.4f} {figures['offset'] * 1e3:>10.2f}")
    return 0


# off-state leakage of the logic pfets

def leak_cases(jobs):
    devices.FOLDER.mkdir(parents=True, exist_ok=True)
    rows = []
    for celsius in (-40, 27, 85):
        name = f"logic_leak_{celsius}".replace("-", "m")
        log = devices.simulate(name, f""".temp {celsius}
Vdd vdd 0 0.1
Xlvt 0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
Xstd 0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
Xn vdd 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
{devices.control("op", "print @m.xlvt.msky130_fd_pr__pfet_01v8_lvt[id] @m.xstd.msky130_fd_pr__pfet_01v8[id] "
                 "@m.xn.msky130_fd_pr__nfet_01v8_lvt[id]")}""")
        currents = [abs(float(value)) for value in re.findall(r"\[id\] = (\S+)", log)]
        if len(currents) != 3:
            raise StudyError(f"{name}: {len(currents)} currents printed")
        rows.append((celsius, *currents))
    print("0.42/0.5 um devices off (gate at source), 0.1 V from drain to source, in A")
    print(f"{'temp':>5} {'pfet_01v8_lvt':>14} {'pfet_01v8':>14} {'nfet_01v8_lvt':>14}")
    for celsius, lvt, standard, nfet in rows:
        print(f"{celsius:>5} {lvt:>14.3g} {standard:>14.3g} {nfet:>14.3g}")
    return 0


CASES = {"ramp": ramp_cases, "offset": offset_cases, "temperature": temperature_cases, "leak": leak_cases}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/monitor_cases.py")
    parser.add_argument("case", choices=CASES)
    parser.add_argument("-j", type=int, default=2, help="runs at once")
    args = parser.parse_args(argv)
    try:
        return CASES[args.case](args.j)
    except (StudyError, devices.StudyError) as error:
        print(f"monitor_cases: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
