import math

import numpy as np
import pytest

from cedro_meas import noise
from cedro_meas.waveform import MeasurementError

FLOOR = 40e-9
CORNER = 2e6
POLE = 5e6
GAIN = 1e4


def spectrum(floor=FLOOR, corner=CORNER, pole=POLE, exponent=1.0):
    """A .noise sweep from 1 kHz to 10 GHz at 20 points a decade: input density of a floor
    plus flicker, and the output through a one-pole gain."""
    frequency = np.logspace(3, 10, 141)
    inoise = floor * np.sqrt(1.0 + (corner / frequency) ** exponent)
    onoise = inoise * GAIN / np.sqrt(1.0 + (frequency / pole) ** 2)
    return frequency, inoise, onoise


def test_floor_corner_and_white_rms():
    frequency, inoise, onoise = spectrum()
    white, corner, exponent = noise.floor_and_corner(frequency, inoise, onoise)
    assert math.sqrt(white) == pytest.approx(FLOOR, rel=0.02)
    assert corner == pytest.approx(CORNER, rel=0.03)
    assert exponent == pytest.approx(1.0, abs=0.01)
    sigma = noise.white_rms(frequency, inoise, onoise)
    assert sigma == pytest.approx(math.sqrt(FLOOR ** 2 * math.pi / 2 * POLE), rel=0.02)


def test_shallow_flicker():
    frequency, inoise, onoise = spectrum(exponent=0.85)
    white, corner, exponent = noise.floor_and_corner(frequency, inoise, onoise)
    assert exponent == pytest.approx(0.85, abs=0.01)
    assert corner == pytest.approx(CORNER, rel=0.03)


def test_no_flicker():
    frequency, inoise, onoise = spectrum(corner=0.0)
    white, corner, _ = noise.floor_and_corner(frequency, inoise, onoise)
    assert math.sqrt(white) == pytest.approx(FLOOR, rel=1e-3)
    assert corner == 0.0
    assert noise.model_corner(white, corner, 1e-4, 62.5e-9) == 0.0


def test_model_corner_carries_the_flicker():
    sigma, half = 90e-6, 62.5e-9
    model = noise.model_corner(FLOOR ** 2, CORNER, sigma, half)
    # the model's 1/f density, 2 sigma^2 T noise_corner / f, against W f_c / f
    assert 2 * sigma ** 2 * half * model == pytest.approx(FLOOR ** 2 * CORNER)


def test_corner_outside_the_sweep():
    frequency, inoise, onoise = spectrum(corner=1e11)
    with pytest.raises(MeasurementError):
        noise.floor_and_corner(frequency, inoise, onoise)
    frequency, inoise, onoise = spectrum(corner=200.0)
    with pytest.raises(MeasurementError):
        noise.floor_and_corner(frequency, inoise, onoise)


def test_gain_that_never_rolls_off():
    frequency, inoise, onoise = spectrum(pole=1e11)
    with pytest.raises(MeasurementError):
        noise.white_rms(frequency, inoise, onoise)
