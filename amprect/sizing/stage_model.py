"""Quasi-static model of the cross-coupled stage, for the hand analysis of the switch sizes."""

import math
from dataclasses import dataclass

import numpy as np

THERMAL = 0.02585            # kT/q at 27 C
SAMPLES = 256                # points over one period
NDIFF_CONTACT = 185.0        # Ohm a licon, the kit's Magic technology
PDIFF_CONTACT = 585.0
CONTACT_PITCH = 0.34         # um, licons along a stripe
CONTACT_ROOM = 0.29          # um of a finger that holds no further licon
POLY_SHEET = 48.2            # Ohm per square
POLY_CONTACT = 152.0         # Ohm, one licon on the gate bar
GATE_BAR = 2.0               # squares of bar between the licon and the fingers
GATE_CAP_N = 1.15e-15        # F per um at the 1 MOhm point, python3 studies/switch_fit.py
GATE_CAP_P = 8.32e-16
LENGTH = 0.15                # um
FREQUENCY = 880e6


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Switch:
    threshold: float         # V, where the channel leaves weak inversion
    slope: float             # subthreshold slope factor
    specific: float          # A per um of width
    mobility: float          # 1/V of pinch-off voltage
    dibl: float              # threshold drop per volt across the channel


# fitted to the kit model at tt, L = 0.15 um, by python3 studies/switch_fit.py
NFET = Switch(threshold=0.725, slope=1.482, specific=3.26e-6, mobility=0.577, dibl=0.067)
PFET = Switch(threshold=0.716, slope=2.309, specific=1.01e-6, mobility=0.0, dibl=0.144)


@dataclass(frozen=True)
class Size:
    n_width: float           # um, each inverter
    p_width: float
    fingers: int = 2
    wire: bool = False       # add the loss in the diffusion contacts of the drawn layout


@dataclass(frozen=True)
class Point:
    amplitude: float         # V, node swing about its midpoint
    vout: float
    load: float
    absorbed: float          # W, both stages
    output: float
    conduction_loss: float   # W, forward conduction of every switch
    reverse_loss: float      # W, current against the rectifying direction
    wire_loss: float         # W, diffusion contacts
    gate_loss: float         # W, gate current through the poly
    reverse_charge: float    # reverse over forward charge, all switches

    @property
    def pce(self):
        return self.output / self.absorbed

    @property
    def absorbed_dbm(self):
        return 10 * math.log10(self.absorbed / 1e-3)


def channel(switch, width, gate, source, drain):
    """Drain-to-source current of an n-type channel with its body at 0 V (EKV interpolation)."""
    pinch = (gate - switch.threshold + switch.dibl * np.abs(drain - source)) / switch.slope

    def inversion(voltage):
        return np.log1p(np.exp(np.clip(voltage / (2 * THERMAL), -80, 80))) ** 2

    current = width * switch.specific * (inversion(pinch - source) - inversion(pinch - drain))
    return current / (1 + switch.mobility * np.maximum(pinch, 0))


def contacts(finger_width):
    """Licons in the stripe along one finger (um)."""
    return max(int((finger_width - CONTACT_ROOM) / CONTACT_PITCH + 1e-9) + 1, 1)


def stripe_ohms(finger_width, fingers, contact):
    """Series contact resistance of one switch: its drain stripes in parallel, then its source stripes."""
    stripe = contact / contacts(finger_width)
    return stripe / (fingers // 2) + stripe / (fingers // 2 + 1)


def gate_ohms(finger_width, fingers):
    """Series gate resistance of one switch: fingers contacted at one end, one bar and its licon."""
    finger = POLY_SHEET * finger_width / LENGTH / 3
    return finger / fingers + POLY_SHEET * GATE_BAR + POLY_CONTACT


def gate_watts(amplitude, size):
    """Loss of the gate current of every switch, each gate swinging amplitude about its mean."""
    total = 0.0
    for width, capacitance in ((size.n_width, GATE_CAP_N), (size.p_width, GATE_CAP_P)):
        current = 2 * math.pi * FREQUENCY * capacitance * width * amplitude / math.sqrt(2)
        total += current ** 2 * gate_ohms(width / size.fingers, size.fingers)
    # two inverters a stage, two stages
    return 4 * total


def check(size):
    if not (size.n_width > 0 and size.p_width > 0):
        raise ModelError(f"switch widths must be positive, not {size.n_width} and {size.p_width} um")
    if size.fingers < 2 or size.fingers % 2:
        raise ModelError(f"fingers must be an even count of 2 or more, not {size.fingers}")


_PHASE = np.cos(np.linspace(0, 2 * math.pi, SAMPLES, endpoint=False))


def currents(amplitude, rail, midpoint, size):
    """Node N1 and the nfet (N1 to LO) and pfet (HI to N1) currents over one period; N2 is N1 half a period on."""
    node = midpoint + amplitude * _PHASE
    other = midpoint - amplitude * _PHASE
    nfet = channel(NFET, size.n_width, other, 0.0, node)
    pfet = channel(PFET, size.p_width, rail - other, 0.0, rail - node)
    return node, nfet, pfet


def midpoint(amplitude, rail, size):
    """Node DC level at which Cc carries no mean current."""
    low, high = -amplitude - 0.5, rail + amplitude + 0.5
    for _ in range(30):
        middle = (low + high) / 2
        _, nfet, pfet = currents(amplitude, rail, middle, size)
        if np.mean(pfet - nfet) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def solve(amplitude, load, size):
    """Steady state of the two stages at one node amplitude into a resistive load."""
    check(size)
    if not (amplitude > 0 and load > 0):
        raise ModelError(f"amplitude and load must be positive, not {amplitude} V and {load} Ohm")
    low, high = 0.0, 2 * amplitude + 0.5
    for _ in range(28):
        rail = (low + high) / 2
        _, _, pfet = currents(amplitude, rail, midpoint(amplitude, rail, size), size)
        if -2 * np.mean(pfet) > 2 * rail / load:
            low = rail
        else:
            high = rail
    rail = (low + high) / 2
    node, nfet, pfet = currents(amplitude, rail, midpoint(amplitude, rail, size), size)

    # losses of one side, split by the sense of the current
    n_power = nfet * node
    p_power = pfet * (rail - node)
    forward = np.mean(np.where(nfet < 0, n_power, 0) + np.where(pfet < 0, p_power, 0))
    reverse = np.mean(np.where(nfet > 0, n_power, 0) + np.where(pfet > 0, p_power, 0))
    wire = gate = 0.0
    if size.wire:
        gate = gate_watts(amplitude, size)
        wire = (np.mean(nfet ** 2) * stripe_ohms(size.n_width / size.fingers, size.fingers, NDIFF_CONTACT)
                + np.mean(pfet ** 2) * stripe_ohms(size.p_width / size.fingers, size.fingers, PDIFF_CONTACT))
    charge_forward = np.mean(np.where(nfet < 0, -nfet, 0) + np.where(pfet < 0, -pfet, 0))
    charge_reverse = np.mean(np.where(nfet > 0, nfet, 0) + np.where(pfet > 0, pfet, 0))

    # two sides a stage, two stages
    current = -2 * np.mean(pfet)
    output = 2 * rail * current
    return Point(amplitude=amplitude, vout=2 * rail, load=load,
                 absorbed=output + 4 * (forward + reverse + wire) + gate, output=output,
                 conduction_loss=4 * forward, reverse_loss=4 * reverse, wire_loss=4 * wire, gate_loss=gate,
                 reverse_charge=charge_reverse / charge_forward)


def _search(load, size, above):
    low, high = 0.02, 3.0
    if not above(solve(high, load, size)):
        raise ModelError("no node amplitude up to 3 V reaches the target")
    for _ in range(22):
        middle = (low + high) / 2
        if above(solve(middle, load, size)):
            high = middle
        else:
            low = middle
    return solve(high, load, size)


def at_power(dbm, load, size):
    """The point at which the block absorbs dbm."""
    watts = 1e-3 * 10 ** (dbm / 10)
    return _search(load, size, lambda point: point.absorbed >= watts)


def at_vout(volts, load, size):
    """The point at which VOUT reaches volts."""
    return _search(load, size, lambda point: point.vout >= volts)


def peak(load, size, low_dbm=-20.0, high_dbm=-5.0, steps=40):
    """The point of highest PCE over a grid of node amplitudes, among those that absorb low_dbm to high_dbm."""
    points = [solve(amplitude, load, size) for amplitude in np.linspace(0.1, 1.5, steps)]
    inside = [point for point in points if low_dbm <= point.absorbed_dbm <= high_dbm]
    if not inside:
        raise ModelError(f"no amplitude from 0.1 to 1.5 V absorbs {low_dbm} to {high_dbm} dBm")
    return max(inside, key=lambda point: point.pce)
