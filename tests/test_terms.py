import math

import numpy as np
import pytest

from cedro_meas.terms import (
    LEVEL_TERMS, RATIO, SIDES, TERMS, fitted_start, half_periods, level_time, run_name, shares, split, turn_off, worst_sample,
)
from cedro_meas.waveform import MeasurementError

SUPPLY = 1.8
TAU = 120e-9
HALF = 62e-9
START_DELAY = 0.4e-9
SKEW = 40e-12
LAG = 0.6e-3
TURNOFF = -0.3e-3
VREF = RATIO * SUPPLY + 0.2e-3
SUM = VREF - 1.0e-3
RESET_VTH = 0.7
TRACK_VTH = 0.6
EDGE = 5e-12


def step(time, instant, low, high):
    """A steep edge from low to high, centred on instant."""
    return low + (high - low) * np.clip((time - instant) / EDGE + 0.5, 0.0, 1.0)


def synthetic_run(count=8, step_time=5e-12):
    """Two ideal ramps in turn, with known start delay, skew, lag, turn-off error and charge on sum.

    Each ramp ends when its level reaches the value that puts the held sample one mV above vref,
    and its held value is transferred onto sum during the next half period.
    """
    time = np.arange(0.0, (count + 1) * HALF, step_time)
    held = SUM + 0.5e-3
    level_off = held + LAG - TURNOFF
    ramp_time = START_DELAY + TAU * math.log(SUPPLY / (SUPPLY - level_off))
    data = {"time": time, "v(vdd)": np.full_like(time, SUPPLY), "v(x1.sum)": np.full_like(time, SUM),
            "v(x1.vref)": np.full_like(time, VREF), "v(x1.chop)": np.zeros_like(time),
            "v(clk)": np.zeros_like(time)}
    for names in SIDES.values():
        data[names["timing"]] = np.zeros_like(time)
        data[names["top"]] = np.zeros_like(time)
        data[names["reset"]] = np.full_like(time, SUPPLY)
        data[names["track"]] = np.zeros_like(time)
        data[names["transfer"]] = np.zeros_like(time)
        data[names["reset_vth"]] = np.full_like(time, RESET_VTH)
        data[names["track_vth"]] = np.full_like(time, TRACK_VTH)

    # Each toggle comes when the track switch has turned off and the skew has passed
    toggles = HALF * 0.5 + np.arange(count + 1) * (ramp_time + SKEW)
    for index, begin in enumerate(toggles[:-1]):
        names = SIDES["ab"[index % 2]]
        end = toggles[index + 1]
        track_off = end - SKEW
        ramp = (time >= begin + START_DELAY) & (time < end + 1e-9)
        timing = np.where(ramp, SUPPLY * (1 - np.exp(-(time - begin - START_DELAY) / TAU)), 0.0)
        data[names["timing"]] += timing
        data[names["reset"]] -= SUPPLY * ((time >= begin - EDGE / 2) & (time < end + 1e-9)) \
            * np.clip((time - begin) / EDGE + 0.5, 0.0, 1.0)
        gate_level = level_off - LAG + TRACK_VTH
        tracking = (time >= begin - 10e-9) & (time < track_off)
        data[names["track"]] += np.where(tracking, gate_level + (SUPPLY - gate_level) * np.clip((track_off - time) / EDGE, 0.0, 1.0), 0.0)
        data[names["top"]] += np.where(tracking, np.maximum(timing - LAG, 0.0), 0.0)
        holding = (time >= track_off) & (time < end + 30e-9)
        data[names["top"]] += np.where(holding, held, 0.0)
        transfer = (time >= end + 5e-9) & (time < end + 25e-9)
        data[names["transfer"]] += np.where(transfer, SUPPLY, 0.0)
        data[names["top"]] += np.where(transfer & holding & (time >= end + 6e-9), SUM - held, 0.0)
        if index % 2 == 0:
            data["v(x1.chop)"] += np.where((time >= begin) & (time < end), SUPPLY, 0.0)
            data["v(clk)"] += np.where((time >= begin) & (time < end), SUPPLY, 0.0)
    return data, ramp_time + SKEW, held


# GATE AND RAMP INSTANTS

def test_turn_off_at_a_threshold_above_the_source():
    time = np.linspace(0.0, 2e-9, 2001)
    gate = np.clip(1.8 - 1.8 * (time - 0.5e-9) / 1e-9, 0.0, 1.8)
    instants = turn_off(time, gate, np.full_like(time, 0.7), 0.5)
    assert len(instants) == 1
    assert instants[0] == pytest.approx(0.5e-9 + (1.8 - 1.2) / 1.8 * 1e-9, abs=1e-13)


def test_turn_off_follows_a_moving_threshold():
    time = np.linspace(0.0, 2e-9, 2001)
    gate = np.clip(1.8 - 1.8 * (time - 0.5e-9) / 1e-9, 0.0, 1.8)
    threshold = np.where(time < 1e-9, 0.3, 0.9)
    instants = turn_off(time, gate, np.zeros_like(time), threshold)
    assert instants[0] == pytest.approx(0.5e-9 + (1.8 - 0.9) / 1.8 * 1e-9, abs=2e-12)


def test_fitted_start_of_an_exponential_ramp():
    time = np.linspace(0.0, 80e-9, 4001)
    voltage = np.where(time > 3e-9, SUPPLY * (1 - np.exp(-(time - 3e-9) / TAU)), 0.0)
    start, tau = fitted_start(time, voltage, SUPPLY, 0.1 * SUPPLY, 0.35 * SUPPLY)
    assert start == pytest.approx(3e-9, abs=1e-12)
    assert tau == pytest.approx(TAU, rel=1e-6)


def test_fitted_start_needs_a_rising_ramp():
    time = np.linspace(0.0, 80e-9, 401)
    with pytest.raises(MeasurementError):
        fitted_start(time, np.full_like(time, 0.5), SUPPLY, 0.1 * SUPPLY, 0.35 * SUPPLY)


# HALF PERIODS

def test_half_periods_of_ideal_ramps():
    data, half, held = synthetic_run()
    records = half_periods(data, count=6)
    sides = [record["side"] for record in records]
    assert all(first != second for first, second in zip(sides, sides[1:]))
    for record in records:
        assert record["next_reset_off"] - record["reset_off"] == pytest.approx(half, abs=2e-12)
        assert record["start"] - record["reset_off"] == pytest.approx(START_DELAY, abs=5e-12)
        assert record["next_reset_off"] - record["track_off"] == pytest.approx(SKEW, abs=5e-12)
        assert record["tau"] == pytest.approx(TAU, rel=1e-5)
        assert record["lag"] == pytest.approx(LAG, abs=1e-6)
        assert record["held"] == pytest.approx(held, abs=1e-9)
        assert record["sum_end"] == pytest.approx(SUM, abs=1e-9)
        assert record["vref_end"] == pytest.approx(VREF, abs=1e-9)
        assert record["chop"] == (1 if record["side"] == "a" else 0)


def test_half_periods_need_enough_of_them():
    data, _, _ = synthetic_run(count=4)
    with pytest.raises(MeasurementError):
        half_periods(data, count=6)


def test_terms_of_ideal_ramps():
    data, half, held = synthetic_run()
    record = half_periods(data, count=6)[0]
    terms = split(record, TAU)
    slope = (SUPPLY - RATIO * SUPPLY) / TAU
    assert terms["skew"] == pytest.approx(SKEW, abs=5e-12)
    assert terms["start"] == pytest.approx(START_DELAY, abs=5e-12)
    assert terms["lag"] == pytest.approx(LAG / slope, abs=2e-12)
    assert terms["turnoff"] == pytest.approx(-TURNOFF / slope, abs=2e-12)
    assert terms["vref"] == pytest.approx((VREF - RATIO * SUPPLY) / slope, abs=2e-12)
    assert terms["integrator"] == pytest.approx((SUM - VREF) / slope, abs=2e-12)
    assert terms["charge"] == pytest.approx((held - SUM) / slope, abs=2e-12)
    assert terms["swing"] == pytest.approx(0.0, abs=5e-12)


# SPLIT

def record_at(supply, lag=LAG, start=0.0):
    """A half period whose ramp reaches the held level plus the lag, on an ideal R Ct of TAU."""
    level = RATIO * supply + lag
    ramp = TAU * math.log(supply / (supply - level))
    return {"side": "a", "chop": 0, "supply": supply, "reset_off": 0.0, "start": start, "tau": TAU,
            "track_off": start + ramp, "next_reset_off": start + ramp + SKEW, "timing_at_off": level,
            "lag": lag, "held": RATIO * supply, "sum_end": RATIO * supply, "vref_end": RATIO * supply}


def test_terms_add_up_to_the_half_period():
    record = {"side": "b", "chop": 1, "supply": 1.62, "reset_off": 1e-6, "start": 1.0004e-6, "tau": 121e-9,
              "track_off": 1.0617e-6, "next_reset_off": 1.06174e-6, "timing_at_off": 0.6513, "lag": 0.9e-3,
              "held": 0.6491, "sum_end": 0.6487, "vref_end": 0.6482}
    terms = split(record, 120e-9)
    assert sum(terms.values()) == pytest.approx(record["next_reset_off"] - record["reset_off"], abs=1e-18)
    assert set(TERMS) | {"reference"} == set(terms)
    assert set(LEVEL_TERMS) <= set(TERMS)


def test_level_time_of_the_sampling_level():
    assert level_time(RATIO * SUPPLY, SUPPLY, TAU) == pytest.approx(TAU * math.log(1 / (1 - RATIO)))


def test_shares_of_a_lag_that_grows_at_low_supply():
    nominal = record_at(1.8)
    low = record_at(1.62, lag=LAG + 0.3e-3)
    high = record_at(1.98)
    half = nominal["next_reset_off"]
    runs = {supply: ([record], 1 / (2 * record["next_reset_off"])) for supply, record in
            ((1.8, nominal), (1.62, low), (1.98, high))}
    table = shares(runs)
    slope = lambda supply: (1 - RATIO) * supply / TAU
    expected = -100 * ((LAG + 0.3e-3) / slope(1.62) - LAG / slope(1.8)) / half
    assert table[1.62]["lag"] == pytest.approx(expected, rel=0.01)
    assert table[1.62]["total"] == pytest.approx(table[1.62]["measured"], abs=1e-4)
    assert table[1.98]["lag"] == pytest.approx(-100 * (LAG / slope(1.98) - LAG / slope(1.8)) / half, rel=0.01)
    for name in TERMS:
        if name != "lag":
            assert abs(table[1.62][name]) < 1e-9
            assert abs(table[1.98][name]) < 1e-9


def test_shares_count_a_slower_ramp_in_the_swing_term():
    nominal = record_at(1.8)
    slow = dict(record_at(1.62), tau=1.001 * TAU)
    slow["track_off"] *= 1.001
    slow["next_reset_off"] = slow["track_off"] + SKEW
    runs = {1.8: ([nominal], 1.0), 1.62: ([slow], 1.0)}
    table = shares(runs)
    assert table[1.62]["swing"] == pytest.approx(-0.1 * (slow["track_off"] / 1.001) / nominal["next_reset_off"], rel=0.01)


def test_shares_need_the_nominal_run():
    with pytest.raises(MeasurementError):
        shares({1.62: ([record_at(1.62)], 1.0)})


def test_run_names_as_signoff_sim_gives_them():
    assert run_name("tt", 1.8) == "tt_vdd_1.8"
    assert run_name("slow_cold", 1.62, 5) == "slow_cold_vdd_1.62_sample_5"
    assert run_name("tt", sample=3) == "tt_sample_3"
    assert run_name("fast_hot") == "fast_hot"


def test_worst_sample_is_furthest_from_zero(tmp_path):
    for sample, shifts in ((1, (-0.12, 0.05)), (2, (-0.08, 0.21)), (3, (-0.19, 0.02))):
        folder = tmp_path / "spec" / "supply" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"freq_mhz = 8.01\nshift_pct = {shifts[0]}\nshift_pct = {shifts[1]}\n")
    assert worst_sample(tmp_path, "tt") == 2
    with pytest.raises(MeasurementError):
        worst_sample(tmp_path, "slow_cold")


def test_errors_come_from_whole_periods():
    records = []
    for index in range(8):
        record = record_at(1.8, lag=LAG + (0.1e-3 if index % 2 else -0.1e-3))
        records.append(record)
    table = shares({1.8: (records, 1.0), 1.62: (records, 1.0)})
    assert table[1.62]["error"]["lag"] == pytest.approx(0.0, abs=1e-9)
    assert table[1.62]["error"]["total"] == pytest.approx(0.0, abs=1e-9)
