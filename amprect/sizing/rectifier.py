"""Sizes of the two-stage rectifier and their hand analysis; python -m amprect.sizing.rectifier [--model | --plane]"""

import argparse
import math
from dataclasses import dataclass

from .. import tech
from ..primitives.mim_array import unit_capacitance
from . import stage_model

# operating point of the design note
FREQUENCY = 880e6
SOURCE_OHMS = 376.3          # balanced source, 188.15 Ohm each side
LOAD_OHMS = 50e3
VOUT_TARGET = 1.8
PABS_DBM = -10.0
ABSORBED_FRACTION = 0.14     # absorbed over available power, from the schematic probe
RIPPLE_LIMIT = 0.020         # V peak to peak, the specification's
STORE = 4e-12                # CL and Ci, about four times the ripple minimum

# switch estimates at tt, strong inversion with VGS - VT near 1 V
KN = 270e-6                  # nfet_01v8 un Cox, A/V2
KP = 65e-6                   # pfet_01v8 up Cox, A/V2
OVERDRIVE = 1.0

# design note's starting sizes
START = stage_model.Size(n_width=2.0, p_width=4.0, fingers=2)

# chosen by the sizing study
N_WIDTH = 2.0                # um, each inverter
P_WIDTH = 8.0
LENGTH = 0.15
FINGERS = 2
CC = 0.2e-12
CC_UNITS = 4
STORE_UNITS = 20             # units in each of Ci and CL
STORE_COLUMNS = 4


@dataclass(frozen=True)
class StageSize:
    n_width: int                 # nm, one finger
    p_width: int
    length: int
    fingers: int
    cap_unit: int                # MiM unit side, nm
    cap_units: int
    cap_pattern: str
    dummies: int = 1


@dataclass(frozen=True)
class RectifierSize:
    stage: StageSize
    store_unit: int              # Ci and CL unit side, nm
    store_units: int
    store_pattern: str


def unit_side(capacitance, units):
    """Side in nm of a square MiM unit so that units of it give the capacitance."""
    area = tech.CAPM_AREA_F_PER_UM2
    perimeter = 4 * tech.CAPM_PERIMETER_F_PER_UM
    per_unit = capacitance / units
    side_um = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * per_unit)) / (2 * area)
    return tech.snap(side_um * 1000)


def pattern(units, columns):
    if units % columns:
        raise ValueError(f"{units} units do not fill rows of {columns}")
    return "/".join(["A" * columns] * (units // columns))


def estimates():
    """The hand figures, in the order of the design flow."""
    cc_ohms = 1 / (2 * math.pi * FREQUENCY * CC)
    load_amps = VOUT_TARGET / LOAD_OHMS
    store_min = load_amps / (2 * FREQUENCY * RIPPLE_LIMIT)
    store = STORE
    ripple = load_amps / (2 * FREQUENCY * store)
    pabs = 1e-3 * 10 ** (PABS_DBM / 10)
    available = pabs / ABSORBED_FRACTION
    amplitude = math.sqrt(8 * SOURCE_OHMS * available)
    n_ohms = 1 / (KN * N_WIDTH / LENGTH * OVERDRIVE)
    p_ohms = 1 / (KP * P_WIDTH / LENGTH * OVERDRIVE)
    return {
        "cc_ohms": cc_ohms,
        "n_switch_ohms": n_ohms,
        "p_switch_ohms": p_ohms,
        "load_amps": load_amps,
        "store_min_farads": store_min,
        "store_farads": store,
        "ripple_volts": ripple,
        "available_watts": available,
        "amplitude_volts": amplitude,
    }


def size():
    """Sizes for the generators, from the starting point and the estimates."""
    figures = estimates()
    cc_unit = unit_side(CC, CC_UNITS)
    store_unit = unit_side(figures["store_farads"], STORE_UNITS)
    stage = StageSize(n_width=tech.snap(N_WIDTH * 1000 / FINGERS), p_width=tech.snap(P_WIDTH * 1000 / FINGERS),
                      length=tech.snap(LENGTH * 1000), fingers=FINGERS, cap_unit=cc_unit, cap_units=CC_UNITS,
                      cap_pattern=pattern(CC_UNITS, 2))
    return RectifierSize(stage=stage, store_unit=store_unit, store_units=STORE_UNITS,
                         store_pattern=pattern(STORE_UNITS, STORE_COLUMNS))


def variant(n_width, p_width, length, cc, fingers=FINGERS):
    """Sizes with other switch widths (um, each inverter), length (um) or Cc (F), for studies."""
    base = size()
    stage = StageSize(n_width=tech.snap(n_width * 1000 / fingers), p_width=tech.snap(p_width * 1000 / fingers),
                      length=tech.snap(length * 1000), fingers=fingers, cap_unit=unit_side(cc, CC_UNITS),
                      cap_units=CC_UNITS, cap_pattern=base.stage.cap_pattern)
    return RectifierSize(stage=stage, store_unit=base.store_unit, store_units=base.store_units,
                         store_pattern=base.store_pattern)


def table():
    figures = estimates()
    sizes = size()
    rows = [
        ("Cc reactance at 880 MHz", f"{figures['cc_ohms']:.0f} Ohm"),
        (f"nfet switch, {N_WIDTH:g}/{LENGTH:g} um", f"{figures['n_switch_ohms']:.0f} Ohm"),
        (f"pfet switch, {P_WIDTH:g}/{LENGTH:g} um", f"{figures['p_switch_ohms']:.0f} Ohm"),
        ("load current at 1.8 V", f"{figures['load_amps'] * 1e6:.1f} uA"),
        ("CL for 20 mV ripple", f"{figures['store_min_farads'] * 1e12:.2f} pF"),
        ("CL and Ci chosen", f"{figures['store_farads'] * 1e12:.2f} pF, "
                             f"{figures['store_farads'] / figures['store_min_farads']:.1f} times the minimum"),
        ("ripple with them", f"{figures['ripple_volts'] * 1e3:.1f} mV"),
        ("available power for -10 dBm absorbed", f"{figures['available_watts'] * 1e6:.0f} uW"),
        ("open-circuit amplitude, first guess", f"{figures['amplitude_volts']:.2f} V"),
        ("Cc unit", f"{CC_UNITS} x {sizes.stage.cap_unit / 1000:.3f} um, "
                    f"{CC_UNITS * unit_capacitance(sizes.stage.cap_unit, sizes.stage.cap_unit) * 1e15:.1f} fF"),
        ("Ci and CL unit", f"{sizes.store_units} x {sizes.store_unit / 1000:.3f} um, "
                           f"{sizes.store_units * unit_capacitance(sizes.store_unit, sizes.store_unit) * 1e12:.3f} pF"),
    ]
    return aligned(rows)


def aligned(rows):
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {value}" for name, value in rows)


# the project's operating points for the sizing study
POINTS = {
    "vout": ("VOUT at -10 dBm, 50 kOhm", lambda size: stage_model.at_power(PABS_DBM, LOAD_OHMS, size)),
    "read": ("1.0 V into 50 kOhm", lambda size: stage_model.at_vout(1.0, LOAD_OHMS, size)),
    "write": ("1.6 V into 50 kOhm", lambda size: stage_model.at_vout(1.6, LOAD_OHMS, size)),
    "sens": ("1.0 V into 1 MOhm", lambda size: stage_model.at_vout(1.0, 1e6, size)),
    "peak": ("peak PCE, 50 kOhm", lambda size: stage_model.peak(LOAD_OHMS, size)),
}


def chosen():
    return stage_model.Size(n_width=N_WIDTH, p_width=P_WIDTH, fingers=FINGERS)


def predictions(size):
    """Stage-model figures at the project's four points."""
    return {key: find(size) for key, (_, find) in POINTS.items()}


def prediction_table():
    rows = []
    for label, size in (("start", START), ("chosen", chosen())):
        for wire in (False, True):
            sized = stage_model.Size(size.n_width, size.p_width, size.fingers, wire)
            figures = predictions(sized)
            point = figures["vout"]
            name = (f"{label} {size.n_width:g}/{size.p_width:g} um, {size.fingers} fingers"
                    f"{', with contacts and gates' if wire else ''}")
            rows += [
                (name, f"{point.vout:.3f} V and {100 * point.pce:.1f}% at -10 dBm"),
                ("  peak PCE", f"{100 * figures['peak'].pce:.1f}% at {figures['peak'].absorbed_dbm:.1f} dBm"),
                ("  losses at -10 dBm", f"conduction {point.conduction_loss * 1e6:.1f} uW, "
                                        f"reverse {point.reverse_loss * 1e6:.1f} uW, contacts {point.wire_loss * 1e6:.1f} uW, "
                                        f"gates {point.gate_loss * 1e6:.1f} uW"),
                ("  1.0 V and 1.6 V, 50 kOhm", f"{figures['read'].absorbed_dbm:.2f} and "
                                               f"{figures['write'].absorbed_dbm:.2f} dBm"),
                ("  1.0 V, 1 MOhm", f"{figures['sens'].absorbed_dbm:.2f} dBm, reverse charge "
                                    f"{100 * figures['sens'].reverse_charge:.1f}% of forward, "
                                    f"gates {figures['sens'].gate_loss * 1e9:.0f} nW"),
            ]
    return aligned(rows)


PLANE_N = (2.0, 3.0, 4.0, 6.0, 8.0)
PLANE_P = (4.0, 8.0, 12.0, 16.0, 24.0, 32.0)


def plane(drawn=False):
    """Figures over the plane of widths in two fingers, as CSV lines; drawn adds the contacts and gates."""
    lines = ["n_um,p_um,vout_m10dbm_v,pce_m10dbm_pct,pce_peak_pct,p_read_dbm,p_write_dbm,p1v_1meg_dbm"]
    for n_width in PLANE_N:
        for p_width in PLANE_P:
            figures = predictions(stage_model.Size(n_width, p_width, 2, drawn))
            point = figures["vout"]
            lines.append(f"{n_width:g},{p_width:g},{point.vout:.3f},{100 * point.pce:.1f},{100 * figures['peak'].pce:.1f},"
                         f"{figures['read'].absorbed_dbm:.2f},{figures['write'].absorbed_dbm:.2f},"
                         f"{figures['sens'].absorbed_dbm:.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amprect.sizing.rectifier")
    parser.add_argument("--model", action="store_true", help="stage-model figures of the start and the chosen sizes")
    parser.add_argument("--plane", action="store_true", help="stage-model figures over the plane of widths, as CSV")
    parser.add_argument("--drawn", action="store_true", help="with --plane, add the loss of contacts and gates")
    args = parser.parse_args(argv)
    if args.plane:
        print(plane(args.drawn))
    elif args.model:
        print(prediction_table())
    else:
        print(table())


if __name__ == "__main__":
    main()
