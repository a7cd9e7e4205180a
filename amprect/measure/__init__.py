"""Figures of the rectifier benches, measured again from the waveforms they write."""

from .figures import efficiency, ripple, stress, sweep_figures, vout_figures
from .power import absorbed_power, closure, harmonic_power, second_harmonic_dbc
from .settle import energy_settled, extrapolate, output_settled
from .waveform import SWEEP_COLUMNS, VOUT_COLUMNS, MeasureError, average, last_periods, read
