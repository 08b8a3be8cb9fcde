"""Waveform measurements for the CEDRO benches."""

from cedro_meas.waveform import MeasurementError, read_wrdata
from cedro_meas.edges import crossings, periods, frequency, duty
from cedro_meas.jitter import period_jitter, accumulated_jitter, jitter_slope
from cedro_meas.limits import worst
from cedro_meas.equation import (
    charge_capacitance, ramp_time_constant, node_capacitance, equation_period, equation_error_pct,
)

__all__ = [
    "MeasurementError", "read_wrdata", "crossings", "periods", "frequency", "duty",
    "period_jitter", "accumulated_jitter", "jitter_slope", "worst",
    "charge_capacitance", "ramp_time_constant", "node_capacitance", "equation_period", "equation_error_pct",
]
