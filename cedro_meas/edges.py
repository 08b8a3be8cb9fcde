import numpy as np

from cedro_meas.waveform import MeasurementError


def crossings(time, signal, level, direction="rise", start=None, stop=None):
    """Times at which signal crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    if direction == "rise":
        index = np.nonzero(below & above)[0]
    elif direction == "fall":
        index = np.nonzero(~below & ~above)[0]
    else:
        raise ValueError(f"direction must be rise or fall, not {direction}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    edges = t0 - v0 * (t1 - t0) / (v1 - v0)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    return edges


def periods(edges, count=None):
    edges = np.asarray(edges, dtype=float)
    if count is not None:
        if len(edges) < count + 1:
            raise MeasurementError(f"{len(edges)} edges, need {count + 1} for {count} periods")
        edges = edges[-(count + 1):]
    if len(edges) < 2:
        raise MeasurementError("fewer than two edges")
    return np.diff(edges)


def frequency(edges, count=None):
    return 1.0 / np.mean(periods(edges, count))


def duty(rising, falling):
    """High time over period, from rising edges and the falling edges between them."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if len(rising) < 2:
        raise MeasurementError("fewer than two rising edges")
    highs = []
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling edges in one period at {first:.4g} s")
        highs.append((inside[0] - first) / (second - first))
    return float(np.mean(highs))
