"""Figures of a vout run and of a power sweep, as sign-off reads them."""

import math

import numpy as np

from .power import absorbed_power, closure, harmonic_power, second_harmonic_dbc
from .settle import energy_settled, output_settled
from .waveform import MeasureError, average, last_periods

SWEEP_LOW_DBM = -20.0
SWEEP_HIGH_DBM = -5.0


def dbm(watts, what):
    if not watts > 0:
        raise MeasureError(f"{what} is {watts:.4g} W, which has no level in dBm")
    return 10 * math.log10(watts / 1e-3)


def ripple(window):
    """VOUT peak to peak over the window, in V."""
    return np.ptp(window["vout_v"])


def efficiency(vout, load, absorbed):
    return vout ** 2 / load / absorbed * 100


def settle(data, frequency, spacing):
    return {
        "post_settle_energy_pct": energy_settled(data, frequency),
        "post_settle_vout_pct": output_settled(data, "vout_v", frequency, spacing),
        "post_settle_vmid_pct": output_settled(data, "vmid_v", frequency, spacing),
    }


def vout_figures(data, frequency, load, periods, spacing):
    settled = settle(data, frequency, spacing)
    window = last_periods(data, frequency, periods)
    absorbed = absorbed_power(window)
    pabs_dbm = dbm(absorbed, "the absorbed power")
    harmonics = harmonic_power(window, periods)
    vout = average(window["vout_v"])
    return {
        "post_vout_v": vout,
        "post_pabs_dbm": pabs_dbm,
        "post_pfund_dbm": dbm(harmonics[1], "the power at the fundamental"),
        "post_fund_share_pct": harmonics[1] / absorbed * 100,
        "post_closure_pct": closure(absorbed, harmonics),
        "post_ripple_mv": ripple(window) * 1e3,
        "post_h2_dbc": second_harmonic_dbc(window, periods),
        "post_pce_pct": efficiency(vout, load, absorbed),
        **settled,
    }


def stress_pairs():
    """The node pairs across every MOS and MiM, None standing for VSS."""
    pairs = []
    for stage, low, high in ((1, None, "vmid_v"), (2, "vmid_v", "vout_v")):
        first, second = f"s{stage}_n1_v", f"s{stage}_n2_v"
        pairs += [(first, second), (first, low), (second, low), (first, high), (second, high)]
        pairs += [(first, "rfp_v"), (second, "rfn_v")]
    return pairs + [("vmid_v", None), ("vout_v", None)]


def stress(window):
    """Largest absolute voltage across any pair of the window, with the pair and its time."""
    largest = (-1.0, None, None)
    for pair in stress_pairs():
        low = window[pair[1]] if pair[1] else 0.0
        across = np.abs(window[pair[0]] - low)
        index = int(np.argmax(across))
        if across[index] > largest[0]:
            largest = (float(across[index]), pair, float(window["time"][index]))
    return largest


def sweep_figures(points, frequency, load, periods, spacing):
    """Figures of the sweep from (name, data) points, with a note on where the stress peaks."""
    measured = []
    for name, data in points:
        try:
            settle(data, frequency, spacing)
            window = last_periods(data, frequency, periods)
            absorbed = absorbed_power(window)
            measured.append((dbm(absorbed, "the absorbed power"), name, window, absorbed))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    measured.sort(key=lambda point: point[0])

    low, high = measured[0][0], measured[-1][0]
    if low > SWEEP_LOW_DBM or high < SWEEP_HIGH_DBM:
        raise MeasureError(f"the points cover {low:.2f} to {high:.2f} dBm absorbed, "
                           f"short of {SWEEP_LOW_DBM:g} to {SWEEP_HIGH_DBM:g} dBm")

    efficiencies = [efficiency(average(window["vout_v"]), load, absorbed) for _, _, window, absorbed in measured]
    stresses = [(stress(window), name) for _, name, window, _ in measured]
    (volts, pair, time), name = max(stresses, key=lambda entry: entry[0][0])
    across = f"{pair[0]} and {pair[1] or 'VSS'}"
    figures = {
        "post_pce_peak_pct": max(efficiencies),
        "post_pabs_min_dbm": low,
        "post_pabs_max_dbm": high,
        "post_vstress_v": volts,
    }
    return figures, [f"largest device voltage {volts:.4g} V across {across} at {time:.6g} s in {name}"]
