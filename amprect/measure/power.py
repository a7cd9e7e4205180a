"""Absorbed power at the RF terminals, in time and by harmonic."""

import numpy as np

from .waveform import MeasureError, average

TERMINALS = ("rfp", "rfn")
CLOSURE_LIMIT_PCT = 0.5


def absorbed_power(window):
    """Mean power into the block over a window, from v * i at both terminals."""
    power = sum(window[f"{terminal}_v"] * window[f"{terminal}_a"] for terminal in TERMINALS)
    return average(power)


def spectrum(values):
    """Complex Fourier coefficients of a window with its last sample dropped."""
    samples = values[:-1]
    return np.fft.rfft(samples) / len(samples)


def harmonic_power(window, periods):
    """Power into the block at harmonics 0, 1, 2 ... of a window of whole periods."""
    count = (len(window["time"]) - 1) // periods
    weight = np.full(count // 2 + 1, 2.0)

    # DC, and the Nyquist harmonic of an even count, are real and carry no factor of 2
    weight[0] = 1
    if count % 2 == 0:
        weight[-1] = 1

    power = np.zeros(len(weight))
    for terminal in TERMINALS:
        voltage = spectrum(window[f"{terminal}_v"])[::periods][:len(weight)]
        current = spectrum(window[f"{terminal}_a"])[::periods][:len(weight)]
        power += weight * (voltage * current.conj()).real
    return power


def closure(absorbed, harmonics):
    """Gap between the time integral and the sum over harmonics, in % of the absorbed power."""
    gap = abs(absorbed - harmonics.sum()) / absorbed * 100
    if gap > CLOSURE_LIMIT_PCT:
        raise MeasureError(f"harmonics do not close the gap: they miss the absorbed power by {gap:.3g}% "
                           f"(limit {CLOSURE_LIMIT_PCT}%)")
    return gap


def second_harmonic_dbc(window, periods):
    """Second harmonic of the differential input current against its fundamental."""
    differential = (window["rfp_a"] - window["rfn_a"]) / 2
    levels = np.abs(spectrum(differential))
    fundamental, second = levels[periods], levels[2 * periods]
    if fundamental == 0 or second == 0:
        raise MeasureError("the differential current has no fundamental or no second harmonic to compare")
    return 20 * np.log10(second / fundamental)
