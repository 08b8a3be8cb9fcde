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


def test_chopped_split():
    amplifier = {"ota_gain": 1e4, "vint_mid": 0.7}
    # held values at which vint stands still: vref + s offset - q, with offset 2 mV and q 1 mV
    core = {"a": {"vref": 0.72, "vint": 0.7, "equilibrium": 0.72 + 0.002 - 0.001},
            "b": {"vref": 0.72, "vint": 0.7, "equilibrium": 0.72 - 0.002 - 0.001}}
    offset, charge = model_bench.chopped(amplifier, core, 1.8)
    assert offset == pytest.approx(0.002)
    assert charge == pytest.approx(0.001)
    swapped = {"a": core["b"], "b": core["a"]}
    assert model_bench.chopped(amplifier, swapped, 1.8)[0] == pytest.approx(-0.002)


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
