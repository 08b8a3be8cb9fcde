import numpy as np

from cedro_meas.waveform import MeasurementError


def period_jitter(edges):
    """Standard deviation of the periods."""
    spans = np.diff(np.asarray(edges, dtype=float))
    if len(spans) < 3:
        raise MeasurementError("too few periods for jitter")
    return float(np.std(spans, ddof=1))


def accumulated_jitter(edges, spans):
    """Standard deviation of the time taken by N periods, for each N in spans."""
    edges = np.asarray(edges, dtype=float)
    result = []
    for span in spans:
        if span < 1 or len(edges) < span + 3:
            raise MeasurementError(f"too few edges for {span} periods")
        result.append(float(np.std(edges[span:] - edges[:-span], ddof=1)))
    return np.array(result)


def jitter_slope(spans, sigmas):
    """Exponent of accumulated jitter against N, by a fit on log axes."""
    spans = np.asarray(spans, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if len(spans) < 2 or np.any(sigmas <= 0):
        raise MeasurementError("need two or more positive jitter values")
    slope, _ = np.polyfit(np.log(spans), np.log(sigmas), 1)
    return float(slope)
