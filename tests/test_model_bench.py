import math

import numpy as np
import pytest

from cedro_meas import model_bench
from cedro_meas.datasheet import read_values, verdict
from cedro_meas.post import read_numbers
from cedro_meas.waveform import MeasurementError


def test_ramp_source_slopes():
    points, starts, stop = model_bench.ramp_source(0.7, [4e6, 8e6])
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points])
    assert np.all(np.diff(times) >= 0)
    for start, slope in zip(starts, [4e6, 8e6]):
        index = int(np.nonzero(times == start)[0][0])
        rise = (levels[index + 1] - levels[index]) / (times[index + 1] - times[index])
        assert rise == pytest.approx(slope, rel=1e-9)
    assert stop == pytest.approx(times[-1])


def test_targets_split():
    # OTA offsets of -1 mV and -3 mV in the two chop states, A transferring in state 0
    amplifier = {"offset_0": -0.001, "offset_1": -0.003}
    phases = {"chop": {"a": 0, "b": 1}}
    charges = {"q_rise": 2e-16, "q_fall": -4e-16, "q_vref_rise": 1e-16, "q_vref_fall": 1e-16}
    divider = {"vref_ratio": 0.4, "vref_tap": 1e5}
    core = {side: {"tau": 100e-9, "cs": 200e-15, "q_switch": 0.001} for side in ("a", "b")}
    split = model_bench.targets(amplifier, phases, charges, divider, core, 1.8)
    frequency = 1 / (2 * 100e-9 * math.log(1 / 0.6))
    assert split["ota_offset"] == pytest.approx(0.001)
    assert split["pumped"] == pytest.approx(2e-16 * frequency * 1e5)
    assert split["vref_shift"] == pytest.approx(-0.002 - split["pumped"])
    # A follows the falling chop edge into state 0, B the rising one
    assert split["q_sum_a"] == pytest.approx(0.001 - 0.002)
    assert split["q_sum_b"] == pytest.approx(0.001 + 0.001)
    swapped = model_bench.targets(amplifier, {"chop": {"a": 1, "b": 0}}, charges, divider, core, 1.8)
    assert swapped["ota_offset"] == pytest.approx(-0.001)


def test_core_period_extrapolates_to_no_step():
    assert model_bench.core_period([(125e-9, -0.004), (127e-9, -0.012)]) == pytest.approx(124e-9)
    with pytest.raises(MeasurementError):
        model_bench.core_period([(125e-9, -0.004), (127e-9, -0.004)])


def test_steps_place_each_edge():
    text = model_bench.steps(0.0, [(10e-9, 1.8), (5e-9, 0.9)], edge=100e-12)
    values = [float(field) for field in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 4.95e-9, 5.05e-9, 9.95e-9, 10.05e-9])
    assert levels == pytest.approx([0, 0, 0.9, 0.9, 1.8])


def test_input_events_follow_the_trips():
    cmp, window = model_bench.input_events([100e-9, 170e-9])
    assert cmp == [(100e-9, 1), (100e-9 + model_bench.CMP_HIGH, 0), (170e-9, 1), (170e-9 + model_bench.CMP_HIGH, 0)]
    assert (170e-9 + model_bench.WINDOW_FALL, 0) in window
    assert (100e-9 + model_bench.WINDOW_RISE, 1) in window
    assert len(window) == 3


def test_numbers_garbled(tmp_path):
    path = tmp_path / "rows.data"
    path.write_text("1 2 3\n4 5\n")
    with pytest.raises(MeasurementError):
        read_numbers(tmp_path, "rows.data", 3)
    path.write_text("")
    with pytest.raises(MeasurementError):
        read_numbers(tmp_path, "rows.data", 3)
    path.write_text("1 2 3\n4 5 6\n")
    assert read_numbers(tmp_path, "rows.data", 3)[1, 2] == 6


def test_jitter_of_a_random_walk():
    generator = np.random.default_rng(3)
    halves = model_bench.SETTLE_HALVES + 2 * model_bench.JITTER_PERIODS
    steps = 62.5e-9 + 1e-12 * generator.standard_normal(halves)
    record = {"time": np.cumsum(steps), "state": np.arange(halves) % 2}
    spans, sigmas, slope, slope_large, _ = model_bench.jitter(record)
    assert slope == pytest.approx(0.5, abs=0.08)
    assert sigmas[0] == pytest.approx(math.sqrt(2) * 1e-12, rel=0.05)


def test_values_and_verdict(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsupply_shift,tt,-0.1,%,extracted\nsupply_shift,tt,0.3,%,extracted\n")
    values = read_values(path)
    numbers = [value for _, value, _ in values["supply_shift"]]
    limits = {"supply_shift": (-0.25, 0.25, False)}
    assert verdict("supply_shift", numbers, limits).endswith("missed")
    assert verdict("supply_shift", numbers[::-1], limits).endswith("missed")
    assert verdict("supply_shift", [-0.1, 0.1], limits).endswith("met")
    path.write_text("row,where\nsupply_shift,tt\n")
    with pytest.raises(MeasurementError):
        read_values(path)


def test_first_ramp_ends_at_its_reset():
    # A ramp of 150 ns from 0 V that starts at 10 ns and is reset at 70 ns, after it has passed
    # 0.3 vdd, within the 70 ns that a trip of the logic deck lasts; the fit must not reach
    # into the reset.
    supply, tau = 1.62, 150e-9
    time = np.linspace(0, 120e-9, 12001)
    reset = np.where((time > 10e-9) & (time < 70e-9), 0.0, supply)
    ramp = supply * (1 - np.exp(-(time - 10e-9) / tau))
    fall = np.clip(1 - (time - 70e-9) / 2e-9, 0, 1)
    capacitor = np.where(time < 10e-9, 0.0, np.where(time < 70e-9, ramp, ramp * fall))
    result = model_bench.first_ramp(time, reset, capacitor, supply, 100e-9)
    assert result["tau"] == pytest.approx(tau, rel=1e-3)
    assert abs(result["v0"]) < 1e-3
