import math

import numpy as np

from cedro_meas.waveform import MeasurementError


def ramp_fit(time, voltage, supply, low, high):
    """R Ct and start of one charging ramp, from a fit of log(supply - v) between two levels."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    window = (voltage > low) & (voltage < high)
    if np.count_nonzero(window) < 5:
        raise MeasurementError("too few ramp points between the fit levels")
    slope, offset = np.polyfit(time[window], np.log(supply - voltage[window]), 1)
    if slope >= 0:
        raise MeasurementError("the ramp does not rise toward the supply")
    tau = -1.0 / slope
    return tau, (offset - math.log(supply)) * tau


def ramp_time_constant(time, voltage, supply, low, high):
    """R Ct of one charging ramp, from a fit of log(supply - v) between two levels."""
    return ramp_fit(time, voltage, supply, low, high)[0]


def charge_capacitance(time, voltage, supply, resistance):
    """Ct of one ramp: the charge that R delivered, over the voltage it moved the node."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if len(time) < 5:
        raise MeasurementError("too few ramp points")
    swing = voltage[-1] - voltage[0]
    if swing <= 0:
        raise MeasurementError("the ramp does not rise")
    charge = np.trapezoid((supply - voltage) / resistance, time)
    return charge / swing


def node_capacitance(levels, farads, supply, ratio=0.4):
    """Ct that gives the ramp time from 0 to ratio * supply through R, from small-signal C(v).

    The charging current is (supply - v)/R, so the time is R times the integral of C(v)/(supply - v),
    which equals R Ct ln(1/(1 - ratio)) for the Ct returned here.
    """
    levels = np.asarray(levels, dtype=float)
    farads = np.asarray(farads, dtype=float)
    if len(levels) < 2 or len(levels) != len(farads):
        raise MeasurementError("need the node capacitance at two levels or more")
    if np.any(np.diff(levels) <= 0) or levels[0] > 1e-9 or abs(levels[-1] - ratio * supply) > 1e-3 * supply:
        raise MeasurementError("the levels must rise from 0 to ratio * supply")
    if np.any(~np.isfinite(farads)) or np.any(farads <= 0):
        raise MeasurementError("the node capacitance must be positive")
    integral = np.trapezoid(farads / (supply - levels), levels)
    return float(integral / math.log(1.0 / (1.0 - ratio)))


def equation_period(resistance_capacitance, ratio=0.4, delay=0.0):
    """2 R Ct ln(1/(1 - a)), plus one comparator delay for each half period."""
    return 2.0 * resistance_capacitance * math.log(1.0 / (1.0 - ratio)) + 2.0 * delay


def equation_error_pct(measured, expected):
    return 100.0 * (measured - expected) / expected
