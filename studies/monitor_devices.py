"""Kit figures of the monitor's pnps, MOS pairs and resistor: python3 studies/monitor_devices.py [-j N] [--pnp]"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from amprect.sizing import supply_monitor as monitor  # noqa: E402

FOLDER = ROOT / "build" / "studies" / "monitor_devices"
TABLE = ROOT / "studies" / "monitor_devices.csv"


class Emitter(NamedTuple):
    size: str
    label: str
    prefix: str
    part: str

    @property
    def model(self):
        return f"sky130_fd_pr__pnp_05v5_{self.size}"


# the 0.68 um emitter keeps its earlier run names and part, so its rows in the table do not change
EMITTERS = (Emitter("W0p68L0p68", "0.68 um", "pnp", "pnp_05v5"),
            Emitter("W3p40L3p40", "3.40 um", "pnp_W3p40L3p40", "pnp_05v5_W3p40L3p40"))
PNP_RUNS = (("tt", -40), ("tt", 27), ("tt", 85), ("ss", 27), ("ff", 27))
PNP_CURRENTS = (5e-9, 10e-9, 20e-9, 25e-9, 50e-9, 100e-9, 200e-9, 500e-9, 1e-6)
FIT_RANGE = (20e-9, 200e-9)
SLOPE_CURRENTS = (25e-9, 50e-9, 100e-9)
COLD, ROOM, HOT = -40, 27, 85

# pairs at equal drain current, 50 nA a square, drain 0.6 V from the source
MOS_TYPES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8")
MOS_SIZES = ((1.0, 1.0), (1.0, 4.0), (2.0, 4.0), (4.0, 4.0))
SQUARE_CURRENT = 50e-9
DRAIN = 0.6
SEEDS = range(1, 201)

RES = "sky130_fd_pr__res_xhigh_po_0p35"
RES_LENGTHS = (10.0, 50.0, 200.0)
RES_VOLTS = 0.1

# at the default reltol the first point of a temperature sweep settles 10 uV off
TOLERANCE = ".options reltol=1e-6 vntol=1e-10 abstol=1e-16"

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Undefined parameter|Unable to open|could not find a valid modelname|is not a valid|"
                   r"Too (few|many) parameters", re.M)


class StudyError(Exception):
    pass


def thermal(celsius):
    return monitor.BOLTZMANN_Q * (celsius + 273.15)


# model header

def section(path, name):
    """The cards of one section of the kit's library, with whole paths."""
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise StudyError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, seed=None):
    """The same cards as sign-off loads, from sky130A/libs.tech/combined; a seed selects the mismatch section."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    cards = list(section(library, corner + ("_mm" if seed else "")))
    return "\n".join(cards + [f".option seed={seed or 1}"])


def simulate(name, body, corner="tt", seed=None):
    """Writes NAME.sp, runs it in FOLDER and returns the log."""
    deck = FOLDER / f"{name}.sp"
    deck.write_text(f"* {name}\n{header(corner, seed)}\n{TOLERANCE}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(FOLDER)})
    log = result.stdout + result.stderr
    (FOLDER / f"{name}.log").write_text(log)
    errors = [match.group(0) for match in ERROR.finditer(log)]
    if result.returncode or errors:
        raise StudyError(f"{name}: ngspice failed ({result.returncode}) {errors[:3]}")
    return log


def control(*lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc"])


def table(name):
    """A wrdata file as (names, columns)."""
    path = FOLDER / f"{name}.dat"
    if not path.is_file():
        raise StudyError(f"{name}: no {path.name}")
    with path.open() as handle:
        names = handle.readline().split()
    return names, np.loadtxt(path, skiprows=1, ndmin=2).T


# pnp

def pnp_sweep(emitter, run):
    """VEB of one unit at I and of eight in parallel at I, I from 5 nA to 1 uA."""
    corner, celsius = run
    name = f"{emitter.prefix}_{corner}_{celsius}".replace("-", "m")
    eight = "\n".join(f"Xeight{index} 0 0 eight {emitter.model}" for index in range(8))
    simulate(name, f""".temp {celsius}
Iunit 0 sense 1n
Vsense sense unit 0
Xunit 0 0 unit {emitter.model}
Feight 0 eight Vsense 1
{eight}
.dc Iunit 5n 1u 1n
{control("run", f"wrdata {name}.dat v(unit) v(eight)")}""", corner)
    _, (current, unit, octet) = table(name)
    return name, current, unit, octet


def pnp_temperature(emitter):
    name = f"{emitter.prefix}_tt_temp"
    sources = "\n".join(f"I{index} 0 e{index} {current:g}\nX{index} 0 0 e{index} {emitter.model}"
                        for index, current in enumerate(SLOPE_CURRENTS))
    vectors = " ".join(f"v(e{index})" for index in range(len(SLOPE_CURRENTS)))
    simulate(name, f"{sources}\n.dc temp {COLD} {HOT} 1\n{control('run', f'wrdata {name}.dat {vectors}')}")
    _, (celsius, *veb) = table(name)
    return name, celsius, veb


def multiplier(emitter, rows):
    """Eight units at 100 nA written three ways, against one unit at 100 nA."""
    name = f"{emitter.prefix}_mult"
    ways = {"one": "", "m8": " m=8", "mult8": " mult=8"}
    lines = [f"I{way} 0 {way} 100n\nX{way} 0 0 {way} {emitter.model}{text}" for way, text in ways.items()]
    lines += ["Ieight 0 eight 100n"] + [f"Xeight{index} 0 0 eight {emitter.model}" for index in range(8)]
    lines += [".temp 27", control("op", f"wrdata {name}.dat v(one) v(eight) v(m8) v(mult8)")]
    simulate(name, "\n".join(lines))
    _, columns = table(name)
    one, *others = columns[-4:, 0]
    print(f"\nVEB of one {emitter.label} unit less eight units at 100 nA, tt 27 C ({name})")
    for label, value in zip(("eight instances", "m=8", "mult=8"), others):
        print(f"{label:<16}{(one - value) * 1e3:8.3f} mV")
        rows.append(row(name, emitter.part, "tt", 27, f"i_e=100n {label}", "veb_1_minus_8", one - value, "V"))


def at(current, values, target):
    return float(np.interp(math.log(target), np.log(current), values))


def fit_diode(current, veb, celsius):
    used = (current >= FIT_RANGE[0] * 0.999) & (current <= FIT_RANGE[1] * 1.001)
    slope, offset = np.polyfit(np.log(current[used]), veb[used], 1)
    residual = veb[used] - (offset + slope * np.log(current[used]))
    return {"n": slope / thermal(celsius), "is": math.exp(-offset / slope), "residual": float(np.max(np.abs(residual)))}


def pnp_study(emitter, rows):
    sweeps = {run: pnp_sweep(emitter, run) for run in PNP_RUNS}

    print(f"\nVEB of one pnp_05v5 {emitter.label} unit, collector and base at 0, V")
    print(f"{'I_E, nA':>8}" + "".join(f"{f'{c} {t} C':>10}" for c, t in PNP_RUNS))
    for target in PNP_CURRENTS:
        cells = []
        for run, (name, current, unit, _) in sweeps.items():
            value = at(current, unit, target)
            cells.append(f"{value:10.4f}")
            rows.append(row(name, emitter.part, run[0], run[1], f"i_e={target * 1e9:g}n", "veb", value, "V"))
        print(f"{target * 1e9:8g}" + "".join(cells))

    print(f"\nFit VEB = n kT/q ln(I_E / IS) over {FIT_RANGE[0] * 1e9:g} to {FIT_RANGE[1] * 1e9:g} nA")
    print(f"{'run':<22}{'IS, A':>12}{'n':>8}{'worst, uV':>11}")
    fits = {}
    for run, (name, current, unit, _) in sweeps.items():
        fit = fits[run] = fit_diode(current, unit, run[1])
        print(f"{name:<22}{fit['is']:12.4e}{fit['n']:8.4f}{fit['residual'] * 1e6:11.1f}")
        rows.append(row(name, emitter.part, run[0], run[1], "fit 20n-200n", "is", fit["is"], "A"))
        rows.append(row(name, emitter.part, run[0], run[1], "fit 20n-200n", "n", fit["n"], ""))

    print("\nVEB of one unit at I less eight in parallel at I, mV")
    print(f"{'I_E, nA':>8}" + "".join(f"{f'tt {t} C':>10}{'n kT/q ln8':>12}" for _, t in PNP_RUNS[:3]))
    for target in (20e-9, 50e-9, 100e-9, 200e-9):
        cells = []
        for run in PNP_RUNS[:3]:
            name, current, unit, octet = sweeps[run]
            difference = at(current, unit - octet, target)
            ideal = fits[run]["n"] * thermal(run[1]) * math.log(8)
            cells.append(f"{difference * 1e3:10.3f}{ideal * 1e3:12.3f}")
            rows.append(row(name, emitter.part, run[0], run[1], f"i_e={target * 1e9:g}n", "veb_1_minus_8",
                            difference, "V"))
        print(f"{target * 1e9:8g}" + "".join(cells))

    multiplier(emitter, rows)

    name, celsius, veb = pnp_temperature(emitter)
    print(f"\nVEB against temperature at tt ({name}), chord {COLD} to {HOT} C")
    print(f"{'I_E, nA':>8}{'slope, mV/K':>13}{'at 27 C':>10}{'bow, mV':>9}{'worst bow':>11}{'sweep check, uV':>17}")
    for index, target in enumerate(SLOPE_CURRENTS):
        values = veb[index]
        cold, room, hot = (float(np.interp(point, celsius, values)) for point in (COLD, ROOM, HOT))
        chord = (hot - cold) / (HOT - COLD)
        line = cold + chord * (celsius - COLD)
        bow = room - (cold + chord * (ROOM - COLD))
        tangent = float(np.interp(ROOM, celsius, np.gradient(values, celsius)))
        # the emitter sweeps at -40 and 85 C must give the same VEB as this temperature sweep
        check = max(abs(at(sweeps["tt", point][1], sweeps["tt", point][2], target) - value)
                    for point, value in ((COLD, cold), (HOT, hot)))
        worst = values - line
        worst = worst[np.argmax(np.abs(worst))]
        print(f"{target * 1e9:8g}{chord * 1e3:13.4f}{tangent * 1e3:10.4f}{bow * 1e3:9.2f}{worst * 1e3:11.2f}"
              f"{check * 1e6:17.2f}")
        condition = f"i_e={target * 1e9:g}n"
        rows.append(row(name, emitter.part, "tt", f"{COLD}..{HOT}", condition, "dveb_dt_chord", chord, "V/K"))
        rows.append(row(name, emitter.part, "tt", ROOM, condition, "dveb_dt_tangent", tangent, "V/K"))
        rows.append(row(name, emitter.part, "tt", ROOM, condition, "veb_minus_chord", bow, "V"))
    return fits


# MOS pairs

def devices():
    for kind in MOS_TYPES:
        for width, length in MOS_SIZES:
            for side in "ab":
                yield kind, width, length, side


def tag(kind, width, length, side):
    return f"{kind}_{width:g}x{length:g}{side}".replace(".", "p")


def mos_deck(name, seed):
    lines = [".temp 27", "Vgate gn 0 0", "Egate gp 0 gn 0 -1", f"Vdn dn 0 {DRAIN}", f"Vdp dp 0 {-DRAIN}"]
    vectors = []
    for kind, width, length, side in devices():
        label = tag(kind, width, length, side)
        polarity = kind[0]
        lines.append(f"Vd_{label} d_{label} d{polarity} 0")
        lines.append(f"X{label} d_{label} g{polarity} 0 0 sky130_fd_pr__{kind} w={width:g} l={length:g}")
        vectors.append(f"i(vd_{label})")
    lines.append(".dc Vgate 0 1.8 1m")
    lines.append(control("run", f"wrdata {name}.dat {' '.join(vectors)}"))
    simulate(name, "\n".join(lines), "tt", seed)
    _, columns = table(name)
    gate = columns[0]
    result = {}
    for (kind, width, length, side), current in zip(devices(), columns[1:]):
        target = SQUARE_CURRENT * width / length
        current = np.abs(current)
        index = int(np.argmax(current > target))
        if index == 0:
            raise StudyError(f"{name}: {tag(kind, width, length, side)} never reaches {target:g} A")
        low, high = np.log(current[index - 1]), np.log(current[index])
        volts = gate[index - 1] + (math.log(target) - low) / (high - low) * (gate[index] - gate[index - 1])
        slope = (high - low) / (gate[index] - gate[index - 1])
        result[kind, width, length, side] = (volts, slope)
    return result


def reset_redraws():
    """Whether a reset in one deck draws the mismatch again: the same pair before and after."""
    name = "mos_reset"
    simulate(name, f""".temp 27
Vgate g 0 0.35
Vda da 0 {DRAIN}
Vdb db 0 {DRAIN}
Xa da g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Xb db g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
{control("op", f"wrdata {name}_first.dat i(vda) i(vdb)", "reset", "op", f"wrdata {name}_second.dat i(vda) i(vdb)")}""",
             "tt", 1)
    first, second = (table(f"{name}_{part}")[1][1:, 0] for part in ("first", "second"))
    return not np.allclose(first, second, rtol=1e-9, atol=0), first, second


def kit_sigma(kind):
    """The kit's sigma of one device's VT times sqrt(W L), from models_global.spice, in V um."""
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_global.spice").read_text()
    found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}\s*=\s*(\S+)", text)
    return float(found[1]) if found else math.nan


def mos_study(rows, jobs):
    redraws, first, second = reset_redraws()
    print(f"\nA reset in one deck draws the mismatch again: {'yes' if redraws else 'no'} "
          f"(mos_reset, {first[0]:.6e} and {first[1]:.6e} A, then {second[0]:.6e} and {second[1]:.6e} A)")
    nominal = mos_deck("mos_nominal", None)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        draws = list(pool.map(lambda seed: mos_deck(f"mos_seed{seed:03d}", seed), SEEDS))
    repeat = mos_deck("mos_repeat001", SEEDS[0])
    drift = max(abs(repeat[key][0] - draws[0][key][0]) for key in repeat)
    print(f"Seed {SEEDS[0]} run twice (mos_seed{SEEDS[0]:03d}, mos_repeat{SEEDS[0]:03d}): "
          f"gate voltages {drift * 1e6:.3f} uV apart at most")

    keys = list(nominal)
    offsets = np.array([[draw[key][0] - nominal[key][0] for key in keys] for draw in draws])
    with (FOLDER / "mos_offsets.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed"] + [tag(*key) for key in keys])
        for seed, line in zip(SEEDS, offsets):
            writer.writerow([seed] + [f"{value:.6e}" for value in line])

    count = len(SEEDS)
    correlation = np.corrcoef(offsets.T)
    others = correlation[~np.eye(len(keys), dtype=bool)]
    print(f"{count} seeds, {SEEDS[0]} to {SEEDS[-1]}, one run each; gate voltage at 50 nA a square, "
          f"drain {DRAIN} V, 27 C, tt_mm")
    print(f"Correlation of the offsets from nominal of all {len(keys)} devices of a run: "
          f"mean |r| {np.mean(np.abs(others)):.3f}, largest {np.max(np.abs(others)):.3f}, "
          f"{np.mean(np.abs(others) > 2 / math.sqrt(count)) * 100:.0f}% beyond 2/sqrt(N) = {2 / math.sqrt(count):.3f}")
    lag = [np.corrcoef(offsets[:-1, index], offsets[1:, index])[0, 1] for index in range(len(keys))]
    print(f"Correlation of each device's offset with the next seed's: mean {np.mean(lag):.3f}, "
          f"largest |r| {np.max(np.abs(lag)):.3f}")
    print(f"\n{'device':<15}{'W x L':>9}{'I_D, nA':>9}{'VGS, V':>8}{'n':>6}{'sigma dVGS, mV':>16}{'95%':>14}"
          f"{'x sqrt(WL)':>11}{'single x 1.41':>15}{'r(a,b)':>8}{'mean, mV':>10}")
    fits = {}
    for kind in MOS_TYPES:
        inverse, sigmas = [], []
        for width, length in MOS_SIZES:
            a, b = (keys.index((kind, width, length, side)) for side in "ab")
            difference = offsets[:, a] - offsets[:, b]
            sigma = float(np.std(difference, ddof=1))
            single = float(np.std(np.concatenate([offsets[:, a], offsets[:, b]]), ddof=1))
            low = sigma * math.sqrt((count - 1) / chi2_quantile(0.975, count - 1))
            high = sigma * math.sqrt((count - 1) / chi2_quantile(0.025, count - 1))
            area = math.sqrt(width * length)
            volts, slope = nominal[kind, width, length, "a"]
            factor = 1 / (slope * thermal(27))
            print(f"{kind:<15}{f'{width:g} x {length:g}':>9}{SQUARE_CURRENT * width / length * 1e9:9.1f}{volts:8.3f}"
                  f"{factor:6.2f}{sigma * 1e3:16.2f}{f'{low * 1e3:.2f}-{high * 1e3:.2f}':>14}{sigma * area * 1e3:11.2f}"
                  f"{single * math.sqrt(2) * area * 1e3:15.2f}{correlation[a, b]:8.2f}"
                  f"{np.mean(difference) * 1e3:10.2f}")
            condition = f"w={width:g} l={length:g} i_d={SQUARE_CURRENT * width / length * 1e9:g}n"
            run = f"mos_seed{SEEDS[0]:03d}..{SEEDS[-1]:03d}"
            rows.append(row(run, kind, "tt_mm", 27, condition, "sigma_dvgs_pair", sigma, "V"))
            rows.append(row(run, kind, "tt_mm", 27, condition, "r_offset_a_b", float(correlation[a, b]), ""))
            rows.append(row("mos_nominal", kind, "tt", 27, condition, "vgs", volts, "V"))
            rows.append(row("mos_nominal", kind, "tt", 27, condition, "slope_factor", factor, ""))
            inverse.append(1 / area)
            sigmas.append(sigma)
        inverse, sigmas = np.array(inverse), np.array(sigmas)
        fits[kind] = float(np.sum(inverse * sigmas) / np.sum(inverse ** 2))
    print(f"\n{'device':<15}{'A_VT of a pair, mV um':>23}{'kit sqrt(2) sw_mm_vth0':>24}")
    for kind, value in fits.items():
        print(f"{kind:<15}{value * 1e3:23.2f}{math.sqrt(2) * kit_sigma(kind) * 1e3:24.2f}")
        rows.append(row(f"mos_seed{SEEDS[0]:03d}..{SEEDS[-1]:03d}", kind, "tt_mm", 27, "sigma = A_VT / sqrt(W L)",
                        "a_vt_pair", value, "V um"))
    return fits


def chi2_quantile(probability, freedom):
    """Wilson-Hilferty approximation, good to a fraction of a percent at these freedoms."""
    z = math.sqrt(2) * inverse_erf(2 * probability - 1)
    return freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3


def inverse_erf(value):
    low, high = -6.0, 6.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if math.erf(middle) < value else (low, middle)
    return (low + high) / 2


# resistor

def card_models():
    """The body and head models of res_xhigh_po, copied from the kit under new names so that the top level sees them."""
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_resistors.spice").read_text()
    found = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends", text, re.S | re.M)
    models = dict(re.findall(r"^\.model (resbody|reshead) r (.*)$", found[0] if found else "", re.M))
    if set(models) != {"resbody", "reshead"}:
        raise StudyError("models_resistors.spice: no resbody and reshead in sky130_fd_pr__res_xhigh_po")
    return models


def resistor_study(rows):
    """R of one segment against temperature, and the same with the card's tc1 and tc2 put back on the body.

    ngspice turns a resistor whose r depends on node voltages into a B source, which drops the tc1 and tc2 of
    its model, so the kit's body resistance stays flat with temperature and only the two heads move.
    """
    name = "res_tt_temp"
    lines, vectors = [], []
    for index, length in enumerate(RES_LENGTHS):
        lines.append(f"V{index} r{index} 0 {RES_VOLTS}")
        lines.append(f"X{index} r{index} 0 0 {RES} l={length:g}")
        vectors += [f"i(v{index})", f"v(x{index}.x0.t1)", f"v(x{index}.x0.t2)"]
    lines += [f".dc temp {COLD} {HOT} 1", control("run", f"wrdata {name}.dat {' '.join(vectors)}")]
    simulate(name, "\n".join(lines))
    _, (celsius, *columns) = table(name)

    card = "res_card_temp"
    models = card_models()
    lines = [f".model card_{part} r {text}" for part, text in models.items()]
    lines += [f"V{part} {part} 0 1\nR{part} {part} 0 card_{part} r=1" for part in models]
    lines += [f".dc temp {COLD} {HOT} 1", control("run", f"wrdata {card}.dat i(vresbody) i(vreshead)")]
    simulate(card, "\n".join(lines))
    _, (check, *card_currents) = table(card)
    if not np.allclose(check, celsius):
        raise StudyError(f"{card}: temperatures differ from {name}")
    body_factor = 1 / np.abs(card_currents[0])

    ohms, card_ohms = {}, {}
    for index, length in enumerate(RES_LENGTHS):
        current, first, second = (np.abs(column) for column in columns[3 * index:3 * index + 3])
        ohms[length] = RES_VOLTS / current
        body = (first - second) / current
        card_ohms[length] = body * body_factor + (ohms[length] - body)

    def value(values, length, point):
        return float(np.interp(point, celsius, values[length]))

    slope, offset = np.polyfit(RES_LENGTHS, [value(ohms, length, ROOM) for length in RES_LENGTHS], 1)
    sheet, end = slope * monitor.RES_WIDTH, offset / 2
    print(f"\nOne {RES} segment at {RES_VOLTS} V, tt ({name}; card columns with {card})")
    print(f"{'l, um':>7}{'R at 27 C, kOhm':>17}{'fit':>9}{'project':>9}{'-40/27':>8}{'85/27':>8}"
          f"{'card 27 C':>11}{'card -40/27':>13}{'card 85/27':>12}")
    for length in RES_LENGTHS:
        room, card_room = value(ohms, length, ROOM), value(card_ohms, length, ROOM)
        print(f"{length:7g}{room / 1e3:17.3f}{(sheet * length / monitor.RES_WIDTH + 2 * end) / 1e3:9.3f}"
              f"{monitor.String(1, length).ohms / 1e3:9.3f}{value(ohms, length, COLD) / room:8.4f}"
              f"{value(ohms, length, HOT) / room:8.4f}{card_room / 1e3:11.3f}"
              f"{value(card_ohms, length, COLD) / card_room:13.4f}{value(card_ohms, length, HOT) / card_room:12.4f}")
        condition = f"l={length:g}"
        rows.append(row(name, "res_xhigh_po_0p35", "tt", ROOM, condition, "ohms", room, "Ohm"))
        rows.append(row(f"{name}+{card}", "res_xhigh_po_0p35", "tt", ROOM, condition, "card_ohms", card_room, "Ohm"))
        for point in (COLD, HOT):
            rows.append(row(name, "res_xhigh_po_0p35", "tt", point, condition, "ratio_to_27c",
                            value(ohms, length, point) / room, ""))
            rows.append(row(f"{name}+{card}", "res_xhigh_po_0p35", "tt", point, condition, "card_ratio_to_27c",
                            value(card_ohms, length, point) / card_room, ""))
    print(f"R = SHEET l / {monitor.RES_WIDTH} + 2 RES_END at 27 C: SHEET {sheet:.1f} Ohm, RES_END {end:.1f} Ohm")
    rows.append(row(name, "res_xhigh_po_0p35", "tt", ROOM, "fit l=10,50,200", "sheet", sheet, "Ohm"))
    rows.append(row(name, "res_xhigh_po_0p35", "tt", ROOM, "fit l=10,50,200", "res_end", end, "Ohm"))
    return sheet, end


def row(run, part, corner, celsius, condition, figure, value, unit):
    return {"run": run, "part": part, "corner": corner, "temp_c": celsius, "condition": condition,
            "figure": figure, "value": f"{value:.6g}", "unit": unit}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/monitor_devices.py")
    parser.add_argument("-j", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")
    parser.add_argument("--pnp", action="store_true",
                        help=f"the pnp part only, its rows to {FOLDER.relative_to(ROOT)}/pnp.csv")
    args = parser.parse_args(argv)
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    rows = []
    try:
        pnp = {emitter.size: pnp_study(emitter, rows) for emitter in EMITTERS}
        if args.pnp:
            return write(rows, FOLDER / "pnp.csv")
        mos = mos_study(rows, args.j)
        sheet, end = resistor_study(rows)
    except StudyError as error:
        print(f"monitor_devices: {error}", file=sys.stderr)
        return 1

    emitter = next(emitter for emitter in EMITTERS if emitter.size == monitor.MonitorSize.pnp_emitter)
    fit = pnp[emitter.size]["tt", 27]
    slopes = {row["condition"]: float(row["value"]) for row in rows
              if row["part"] == emitter.part and row["figure"] == "dveb_dt_chord"}
    print(f"\nConstants of amprect.sizing.supply_monitor against the kit, {emitter.label} emitter")
    print(f"PNP_IS     {monitor.PNP_IS:.4e}   kit {fit['is']:.4e} A at 27 C")
    print(f"PNP_N      {monitor.PNP_N:.4f}       kit {fit['n']:.4f}")
    print(f"VEB_SLOPE  {monitor.VEB_SLOPE:.3e}   kit {slopes['i_e=25n']:.3e} at 25 nA, {slopes['i_e=50n']:.3e} "
          f"at 50 nA, V/K, chord -40 to 85 C")
    print(f"SHEET      {monitor.SHEET:.1f}      kit {sheet:.1f} Ohm")
    print(f"RES_END    {monitor.RES_END:.1f}       kit {end:.1f} Ohm")
    print(f"A_VT       " + ", ".join(f"{kind} {value * 1e3:.2f}" for kind, value in mos.items()) + " mV um")
    return write(rows, TABLE)


def write(rows, path):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"\n{len(rows)} rows in {path.relative_to(ROOT)}; decks and logs in {FOLDER.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
