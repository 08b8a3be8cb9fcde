import math

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, names=None, stop=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no waveform")

    header = lines[0]
    data = number_rows(path, lines[1:], len(header))

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time goes backwards")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: ends at {time[-1]:.4g} s, before {stop:.4g} s")

    signals = {name.lower(): data[:, index] for index, name in enumerate(header)}
    signals["time"] = time
    if names is not None:
        missing = [name for name in names if name.lower() not in signals]
        if missing:
            raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return signals


def number_rows(path, lines, columns):
    """Rows of split text lines as a finite array, numbered from the file's second line."""
    rows = []
    for number, fields in enumerate(lines, start=2):
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    return data


def finite(value, what):
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{what} is not a number")
    return value
