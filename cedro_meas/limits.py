import math

from cedro_meas.waveform import MeasurementError


def worst(values, minimum=None, maximum=None):
    """The value with the least margin to its limits; ties keep the first."""
    values = list(values)
    if not values:
        raise MeasurementError("no values")
    if minimum is None and maximum is None:
        raise ValueError("a limit is needed")
    if any(not math.isfinite(value) for value in values):
        raise MeasurementError("a value that is not a number")

    def margin(value):
        margins = []
        if minimum is not None:
            margins.append(value - minimum)
        if maximum is not None:
            margins.append(maximum - value)
        return min(margins)

    return min(values, key=margin)
