import math

import numpy as np

from cedro_meas.waveform import MeasurementError

# A corner this far below the fitted band leaves under 1% flicker in it.
NEGLIGIBLE = 0.01
FIT_RESIDUAL = 0.05
EXPONENTS = np.linspace(0.5, 1.5, 1001)
ROLL_OFF = 0.01


def power_gain(inoise, onoise):
    """|G(f)|^2 of cmp1, from its output and input-referred densities."""
    inoise = np.asarray(inoise, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise MeasurementError("cmp1's noise densities must be positive")
    return (onoise / inoise) ** 2


def floor_band(frequency, inoise, onoise):
    """Indices of the sweep up to the lowest input density at which cmp1 still has gain.

    Above that point the later stages' noise, referred through a falling gain, hides the floor.
    """
    gain = power_gain(inoise, onoise)
    if gain[0] < 1.0:
        raise MeasurementError("cmp1 has no gain at the start of the noise sweep")
    below_unity = np.nonzero(gain < 1.0)[0]
    stop = below_unity[0] if len(below_unity) else len(gain)
    end = stop - 1 - int(np.argmin(np.asarray(inoise)[:stop][::-1]))
    if end < 8:
        raise MeasurementError("too few points of the noise sweep above cmp1's floor")
    return np.arange(end + 1)


def fit_spectrum(frequency, density):
    """Residual, W, F and exponent of density = W + F (f0 / f)^exponent, f0 the first frequency,
    fitted in relative terms so that the floor counts as much as the flicker."""
    scale = 1.0 / density
    best = None
    for exponent in EXPONENTS:
        terms = np.column_stack([scale, scale * (frequency[0] / frequency) ** exponent])
        solution, *_ = np.linalg.lstsq(terms, np.ones(len(density)), rcond=None)
        residual = float(np.sqrt(np.mean((terms @ solution - 1.0) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, float(solution[0]), float(solution[1]), float(exponent))
    return best


def floor_and_corner(frequency, inoise, onoise):
    """White floor W (V^2/Hz), flicker corner f_c and flicker exponent of cmp1's input-referred
    density, from a fit of inoise^2 = W + W (f_c / f)^exponent over the band down to the floor.
    A spectrum with no flicker gives a corner of 0."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(inoise, dtype=float) ** 2
    band = floor_band(frequency, inoise, onoise)
    residual, white, flicker, exponent = fit_spectrum(frequency[band], density[band])
    if white <= 0:
        raise MeasurementError("cmp1's input noise has no white floor in the noise sweep")
    if residual > FIT_RESIDUAL:
        raise MeasurementError(f"cmp1's input noise departs from a floor plus flicker by {100 * residual:.0f}% rms")

    lowest, highest = frequency[band[0]], frequency[band[-1]]
    if abs(flicker) < NEGLIGIBLE * white:
        return white, 0.0, 1.0
    if flicker < 0:
        raise MeasurementError("cmp1's input noise rises with frequency below its floor")
    corner = lowest * (flicker / white) ** (1.0 / exponent)
    if corner > highest:
        raise MeasurementError(f"cmp1's flicker corner {corner:.4g} Hz lies above the fitted band, "
                               f"{lowest:.4g} to {highest:.4g} Hz")
    if corner < lowest:
        raise MeasurementError(f"cmp1's flicker corner {corner:.4g} Hz lies below the noise sweep")
    if exponent in (EXPONENTS[0], EXPONENTS[-1]):
        raise MeasurementError(f"cmp1's flicker falls as f^-{exponent:.2f}, at the end of the fitted range")
    return white, float(corner), exponent


def noise_bandwidth(frequency, inoise, onoise):
    """Integral of |G(f)|^2 / |G(0)|^2 over frequency.

    Below the sweep the gain is taken as flat, and above it as falling at 20 dB a decade.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = power_gain(inoise, onoise)
    relative = gain / gain[0]
    if relative[-1] > ROLL_OFF:
        raise MeasurementError("cmp1's gain does not roll off inside the noise sweep")
    inside = np.sum(0.5 * (relative[1:] + relative[:-1]) * np.diff(frequency))
    return float(frequency[0] + inside + relative[-1] * frequency[-1])


def white_rms(frequency, inoise, onoise):
    """White threshold noise per crossing (V rms).

    cmp1 decides on its output, so a crossing sees the input noise filtered by cmp1's own gain,
    as the phase noise estimate takes it (onoise_total over the low-frequency gain). The white
    part of that is the floor times the noise bandwidth.
    """
    white, _, _ = floor_and_corner(frequency, inoise, onoise)
    return math.sqrt(white * noise_bandwidth(frequency, inoise, onoise))


def model_corner(white, corner, sigma, half_period):
    """The model's noise_corner that makes its pole sum carry cmp1's flicker K/f, K = W f_c, and
    none of the white floor.

    The model draws one threshold per half period T and sizes its poles so that their sum has
    the density 2 sigma^2 T noise_corner / f, so noise_corner = K / (2 sigma^2 T). A flicker
    exponent under 1 is matched at the corner, so the model holds more flicker below it.
    """
    if sigma <= 0 or half_period <= 0:
        raise MeasurementError("the white rms and the half period must be positive")
    return white * corner / (2.0 * sigma ** 2 * half_period)
