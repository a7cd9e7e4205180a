"""Tests that a transient has settled before its last periods are measured."""

from .power import absorbed_power
from .waveform import MeasureError, average, last_periods

ENERGY_LIMIT_PCT = 1.0
RESIDUAL_LIMIT_PCT = 0.1
FLAT = 1e-5           # both steps below this share of the level: settled to the simulator's noise


def energy_settled(data, frequency):
    """Change in absorbed energy from the period before the last to the last, in %."""
    last = absorbed_power(last_periods(data, frequency, 1))
    previous = absorbed_power(last_periods(data, frequency, 1, before=1))
    if last == 0:
        raise MeasureError("not settled: no energy is absorbed in the last period")
    change = abs(last - previous) / abs(last) * 100
    if not change < ENERGY_LIMIT_PCT:
        raise MeasureError(f"not settled: the absorbed energy of the last period differs by {change:.3g}% "
                           f"from the one before (limit {ENERGY_LIMIT_PCT}%)")
    return change


def extrapolate(first, second, third):
    """Final value of three equally spaced averages that converge geometrically, else None."""
    early, late = second - first, third - second
    if abs(early) <= FLAT * abs(third) and abs(late) <= FLAT * abs(third):
        return third + late
    if early * late <= 0 or abs(late) >= abs(early):
        return None
    ratio = late / early
    return third + late * ratio / (1 - ratio)


def output_settled(data, column, frequency, spacing):
    """Distance of the last one-period average from the extrapolated final value, in %."""
    averages = [average(last_periods(data, frequency, 1, before=spacing * back)[column]) for back in (2, 1, 0)]
    final = extrapolate(*averages)
    shown = ", ".join(f"{value:.6g}" for value in averages)
    if final is None:
        raise MeasureError(f"not settled: the {column} averages {shown} V, {spacing} periods apart, "
                           "do not converge geometrically")
    if final == 0:
        raise MeasureError(f"not settled: {column} extrapolates to 0 V")
    residual = abs(averages[-1] - final) / abs(final) * 100
    if not residual < RESIDUAL_LIMIT_PCT:
        raise MeasureError(f"not settled: {column} reads {averages[-1]:.6g} V, {residual:.3g}% from its "
                           f"extrapolated final {final:.6g} V (limit {RESIDUAL_LIMIT_PCT}%)")
    return residual
