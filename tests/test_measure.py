import math

import numpy as np
import pytest

from cedro_meas import (
    MeasurementError, accumulated_jitter, charge_capacitance, crossings, duty, equation_error_pct, equation_period,
    frequency, jitter_slope, node_capacitance, period_jitter, periods, ramp_time_constant, read_wrdata, worst,
)

PERIOD = 125e-9
JITTER = 20e-12
HIGH = 0.3


def synthetic_clock(count=400, period=PERIOD, jitter=JITTER, high=HIGH, seed=7, step=20e-12):
    """A square clock with white period jitter and 100 ps edges, sampled on a fixed grid."""
    generator = np.random.default_rng(seed)
    rising = np.cumsum(period + jitter * generator.standard_normal(count)) + 50e-9
    falling = rising + high * period
    edge = 100e-12
    corners = np.sort(np.concatenate([rising - edge / 2, rising + edge / 2, falling - edge / 2, falling + edge / 2]))
    levels = np.tile([0.0, 1.8, 1.8, 0.0], count)
    time = np.arange(0.0, rising[-1] + period, step)
    return time, np.interp(time, corners, levels), rising, falling


def write_wrdata(path, columns, names):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# EDGES AND PERIODS

def test_period_and_frequency_of_a_known_clock():
    time, clock, rising, _ = synthetic_clock()
    edges = crossings(time, clock, 0.9, "rise")
    assert len(edges) == len(rising)
    assert np.max(np.abs(edges - rising)) < 1e-12
    assert np.mean(periods(edges)) == pytest.approx(PERIOD, rel=1e-3)
    assert frequency(edges) == pytest.approx(1 / PERIOD, rel=1e-3)


def test_duty_tells_rising_from_falling():
    time, clock, _, _ = synthetic_clock()
    rising = crossings(time, clock, 0.9, "rise")
    falling = crossings(time, clock, 0.9, "fall")
    assert duty(rising, falling) == pytest.approx(HIGH, abs=0.005)
    assert duty(falling, rising) == pytest.approx(1 - HIGH, abs=0.005)


def test_crossings_have_the_right_sign_of_interpolation():
    time = np.array([0.0, 1.0, 2.0])
    assert crossings(time, [0.0, 1.0, 2.0], 0.25, "rise")[0] == pytest.approx(0.25)
    assert crossings(time, [2.0, 1.0, 0.0], 0.25, "fall")[0] == pytest.approx(1.75)
    assert len(crossings(time, [0.0, 1.0, 2.0], 0.25, "fall")) == 0


def test_periods_need_enough_edges():
    with pytest.raises(MeasurementError):
        periods([1e-9])
    with pytest.raises(MeasurementError):
        periods(np.arange(5) * PERIOD, count=10)


# JITTER

def test_period_jitter_of_a_known_clock():
    time, clock, _, _ = synthetic_clock(count=600)
    edges = crossings(time, clock, 0.9, "rise")
    assert period_jitter(edges) == pytest.approx(JITTER, rel=0.1)


def test_accumulated_jitter_grows_as_square_root():
    generator = np.random.default_rng(11)
    edges = np.cumsum(PERIOD + JITTER * generator.standard_normal(20000))
    spans = [1, 4, 16, 64, 256]
    sigmas = accumulated_jitter(edges, spans)
    assert sigmas[0] == pytest.approx(JITTER, rel=0.1)
    assert jitter_slope(spans, sigmas) == pytest.approx(0.5, abs=0.06)


def test_jitter_slope_of_a_drifting_clock_is_near_one():
    generator = np.random.default_rng(12)
    drift = np.cumsum(JITTER * 0.05 * generator.standard_normal(20000))
    edges = np.cumsum(PERIOD + drift)
    spans = [1, 4, 16, 64, 256]
    assert jitter_slope(spans, accumulated_jitter(edges, spans)) > 0.8


# WORST CASE

@pytest.mark.parametrize("values", [[8.1, 7.65, 8.3], [8.3, 7.65, 8.1]])
def test_worst_against_a_window_in_both_orders(values):
    assert worst(values, minimum=7.6, maximum=8.4) == 7.65


@pytest.mark.parametrize("values", [[0.1, -0.2, 0.05], [0.05, -0.2, 0.1]])
def test_worst_of_a_symmetric_window(values):
    assert worst(values, minimum=-0.25, maximum=0.25) == -0.2


@pytest.mark.parametrize("values", [[62.0, 71.5, 65.0], [71.5, 65.0, 62.0]])
def test_worst_against_a_minimum_in_both_orders(values):
    assert worst(values, minimum=60) == 62.0


@pytest.mark.parametrize("values", [[1.2, 4.8, 3.0], [4.8, 3.0, 1.2]])
def test_worst_against_a_maximum_in_both_orders(values):
    assert worst(values, maximum=5) == 4.8


def test_worst_refuses_no_values_and_nan():
    with pytest.raises(MeasurementError):
        worst([], maximum=1)
    with pytest.raises(MeasurementError):
        worst([1.0, math.nan], maximum=2)


# PERIOD EQUATION

def test_time_constant_of_a_known_ramp():
    tau = 122e-9
    time = np.linspace(0, 80e-9, 801)
    voltage = 1.8 * (1 - np.exp(-time / tau))
    assert ramp_time_constant(time, voltage, 1.8, 0.1, 0.6) == pytest.approx(tau, rel=1e-4)


def test_charge_capacitance_of_a_known_ramp():
    resistance, capacitance = 120e3, 1.02e-12
    tau = resistance * capacitance
    time = np.linspace(0, tau * math.log(1 / 0.6), 2001)
    voltage = 1.8 * (1 - np.exp(-time / tau))
    assert charge_capacitance(time, voltage, 1.8, resistance) == pytest.approx(capacitance, rel=1e-5)
    assert charge_capacitance(time, voltage, 1.8, 2 * resistance) == pytest.approx(capacitance / 2, rel=1e-5)


def test_charge_capacitance_refuses_a_falling_ramp():
    with pytest.raises(MeasurementError):
        charge_capacitance(np.arange(10.0), np.linspace(1, 0, 10), 1.8, 1e3)


def test_equation_period_and_error_sign():
    expected = equation_period(122e-9)
    assert expected == pytest.approx(2 * 122e-9 * math.log(1 / 0.6))
    assert equation_period(122e-9, delay=4e-9) == pytest.approx(expected + 8e-9)
    assert equation_error_pct(1.01 * expected, expected) == pytest.approx(1.0)
    assert equation_error_pct(0.99 * expected, expected) == pytest.approx(-1.0)



def test_node_capacitance_of_a_constant_node():
    levels = np.linspace(0.0, 0.72, 5)
    assert node_capacitance(levels, np.full(5, 1.02e-12), 1.8) == pytest.approx(1.02e-12, rel=1e-3)


def test_node_capacitance_weights_the_low_levels_less():
    levels = np.linspace(0.0, 0.72, 5)
    falling = np.linspace(1.1e-12, 0.9e-12, 5)
    value = node_capacitance(levels, falling, 1.8)
    assert 0.9e-12 < value < 1.0e-12


def test_node_capacitance_refuses_bad_tables():
    with pytest.raises(MeasurementError):
        node_capacitance([0.0, 0.36, 0.72], [1e-12, -1e-12, 1e-12], 1.8)
    with pytest.raises(MeasurementError):
        node_capacitance([0.0, 0.36, 0.5], [1e-12, 1e-12, 1e-12], 1.8)


def test_a_wrong_resistor_or_capacitor_moves_the_equation_error():
    measured = equation_period(120e3 * 1.02e-12)
    assert equation_error_pct(measured, equation_period(120e3 * 1.02e-12)) == pytest.approx(0.0, abs=1e-9)
    assert equation_error_pct(measured, equation_period(132e3 * 1.02e-12)) == pytest.approx(-9.09, abs=0.01)
    assert equation_error_pct(measured, equation_period(120e3 * 0.918e-12)) == pytest.approx(11.11, abs=0.01)


# FILES

def test_wrdata_round_trip(tmp_path):
    time, clock, rising, _ = synthetic_clock(count=20)
    path = tmp_path / "clock.data"
    write_wrdata(path, [time, clock], ["time", "v(clk)"])
    signals = read_wrdata(path, ["v(clk)"], stop=time[-1])
    edges = crossings(signals["time"], signals["v(clk)"], 0.9)
    assert np.max(np.abs(edges - rising)) < 1e-12


def test_truncated_waveform_fails(tmp_path):
    time, clock, _, _ = synthetic_clock(count=20)
    path = tmp_path / "clock.data"
    write_wrdata(path, [time[: len(time) // 2], clock[: len(time) // 2]], ["time", "v(clk)"])
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(clk)"], stop=time[-1])


def test_cut_last_line_fails(tmp_path):
    time, clock, _, _ = synthetic_clock(count=5)
    path = tmp_path / "clock.data"
    write_wrdata(path, [time, clock], ["time", "v(clk)"])
    text = path.read_text()
    path.write_text(text[: text.rindex(" ")])
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(clk)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.data")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "clock.data"
    path.write_text("time v(clk)\n0 0\n1e-9 zero\n2e-9 1.8\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_missing_signal_fails(tmp_path):
    path = tmp_path / "clock.data"
    write_wrdata(path, [[0, 1e-9, 2e-9], [0, 1, 0]], ["time", "v(clk)"])
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(capa)"])


# BENCH POST SCRIPTS

def test_recover_reports_a_dead_clock_as_not_settled(tmp_path, monkeypatch):
    from cedro_meas import post

    time = np.linspace(0.0, 6.5e-6, 2001)
    names = ["time", "v(vdd)", "v(clk)", "v(x1.xcore.capa)", "v(x1.xcore.capb)", "v(x1.rsta)", "v(x1.rstb)",
             "i(vforce)"]
    flat = np.zeros_like(time)
    write_wrdata(tmp_path / "recover.data", [time, flat + 1.8, flat + 1.8, flat + 1.8, flat, flat, flat + 1.8,
                                             flat - 9e-6], names)
    (tmp_path / "run.sp").write_text("title\n.control\ntran 50p 6.5u 0 0.5n uic\n.endc\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = post.recover()
    assert figures["settle_us"] == pytest.approx(6.5)
    assert figures["periods"] == 0


# START-UP POST

RESISTANCE = 120e3
CAPACITANCE = 1.02e-12
COPY_LEVELS = np.linspace(0.0, 0.72, 5)
EXPECTED = equation_period(RESISTANCE * node_capacitance(COPY_LEVELS, np.full(5, CAPACITANCE), 1.8))
REACHED = 9e-6
FIRST_EDGE = 9.2e-6
STARTUP_STOP = 15.6e-6


def write_startup_run(folder, spans):
    """The files that the startup post reads: a 10 us supply ramp, a clock of the given periods from
    FIRST_EDGE, the resistor copy's current and the held copy's node capacitance."""
    rising = FIRST_EDGE + np.concatenate([[0.0], np.cumsum(spans)])
    falling = rising[:-1] + 0.5 * np.asarray(spans)
    edge = 100e-12
    corners = np.sort(np.concatenate([rising - edge / 2, rising + edge / 2, falling - edge / 2, falling + edge / 2]))
    levels = np.concatenate([np.tile([0.0, 1.0, 1.0, 0.0], len(falling)), [0.0, 1.0]])
    time = np.union1d(np.arange(0.0, STARTUP_STOP, 5e-9), corners[corners < STARTUP_STOP])
    time = np.append(time[time < STARTUP_STOP], STARTUP_STOP)
    vdd = 1.8 * np.minimum(time / 10e-6, 1.0)
    clock = vdd * np.interp(time, corners, levels, left=0.0)
    flat = np.zeros_like(time)
    names = ["time", "v(vdd)", "v(clk)", "v(x1.xcore.capa)", "v(x1.xcore.capb)", "v(x1.rsta)", "v(x1.rstb)",
             "i(vforce)"]
    write_wrdata(folder / "startup.data", [time, vdd, clock, flat, flat, flat, flat,
                                           flat - (1 - 0.4) * 1.8 / RESISTANCE], names)
    (folder / "node.data").write_text("".join(f"{level:.6e} {CAPACITANCE:.6e}\n" for level in COPY_LEVELS))
    (folder / "run.sp").write_text("title\n.control\ntran 50p 15.6u 0 0.5n\n.endc\n")
    return rising


def filled(spans, period):
    """spans followed by periods of the given length up to the end of the run."""
    count = int((STARTUP_STOP - FIRST_EDGE - np.sum(spans)) / period) - 1
    return np.concatenate([spans, np.full(count, period)])


def run_startup(tmp_path, monkeypatch, spans):
    from cedro_meas import post

    rising = write_startup_run(tmp_path, spans)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return post.startup(), rising


def test_startup_gives_the_known_settle_time(tmp_path, monkeypatch):
    figures, rising = run_startup(tmp_path, monkeypatch, filled(np.full(10, 1.1 * EXPECTED), EXPECTED))
    assert figures["settle_us"] == pytest.approx(1e6 * (rising[10] - REACHED), abs=1e-3)
    assert figures["settle_us"] == pytest.approx(0.2 + 11 * EXPECTED * 1e6, abs=1e-3)
    assert figures["settled_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_startup_of_a_clock_settled_at_once_is_zero(tmp_path, monkeypatch):
    figures, _ = run_startup(tmp_path, monkeypatch, filled([], EXPECTED))
    assert figures["settle_us"] == 0.0


def test_startup_fails_a_clock_locked_20_percent_fast(tmp_path, monkeypatch):
    figures, _ = run_startup(tmp_path, monkeypatch, filled([], EXPECTED / 1.2))
    assert figures["settled_error_pct"] == pytest.approx(-100 / 6, abs=0.01)
    assert figures["settle_us"] > 5


@pytest.mark.parametrize("spans", [
    np.linspace(0.9, 1.1, 50) * EXPECTED,
    np.tile([0.9, 1.1], 25) * EXPECTED,
    np.tile([0.97, 1.03], 25) * EXPECTED,
])
def test_startup_fails_periods_that_never_settle(tmp_path, monkeypatch, spans):
    figures, _ = run_startup(tmp_path, monkeypatch, spans)
    assert figures["settle_us"] > 5


def test_startup_fails_a_clock_that_stops(tmp_path, monkeypatch):
    figures, _ = run_startup(tmp_path, monkeypatch, np.full(30, EXPECTED))
    assert figures["settle_us"] > 5


def ramps(time, starts, half, tau):
    """Charging ramps of time constant tau toward 1.8 V, each half long, and 0 V between them."""
    index = np.searchsorted(starts, time, side="right") - 1
    since = time - starts[np.maximum(index, 0)]
    active = (index >= 0) & (since < half)
    return np.where(active, 1.8 * (1 - np.exp(-since / tau)), 0.0)


def test_startup_reports_a_dead_clock_as_not_settled(tmp_path, monkeypatch):
    figures, _ = run_startup(tmp_path, monkeypatch, [])
    assert figures["settle_us"] == pytest.approx(1e6 * (STARTUP_STOP - REACHED), abs=1e-3)
    assert figures["periods"] == 0


def write_recover_run(folder, count):
    """The files that the recover post reads: count periods on the period equation from 50 ns, and
    nothing after them."""
    half = EXPECTED / 2
    starts_a = 50e-9 + EXPECTED * np.arange(count + 1)
    starts_b = starts_a + half
    edge = 100e-12
    middles = np.concatenate([starts_a, starts_b])
    time = np.union1d(np.arange(0.0, 6.5e-6, 0.5e-9),
                      np.concatenate([middles - edge / 2, middles, middles + edge / 2]))
    time = np.append(time[time < 6.5e-6], 6.5e-6)
    tau = half / math.log(1 / 0.6)
    names = ["time", "v(vdd)", "v(clk)", "v(x1.xcore.capa)", "v(x1.xcore.capb)", "v(x1.rsta)", "v(x1.rstb)",
             "i(vforce)"]
    flat = np.zeros_like(time)
    write_wrdata(folder / "recover.data", [
        time, flat + 1.8, pulses(time, starts_a, starts_b),
        ramps(time, starts_a, half + edge / 4, tau), ramps(time, starts_b, half + edge / 4, tau),
        pulses(time, starts_b[:-1], starts_a[1:]), pulses(time, starts_a, starts_b), flat - 9e-6,
    ], names)
    (folder / "run.sp").write_text("title\n.control\ntran 50p 6.5u 0 0.5n uic\n.endc\n")


def test_recover_of_a_clock_on_the_equation_from_the_start(tmp_path, monkeypatch):
    from cedro_meas import post

    write_recover_run(tmp_path, 51)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = post.recover()
    assert figures["settle_us"] == pytest.approx(0.05, abs=1e-4)
    assert figures["final_error_pct"] == pytest.approx(0.0, abs=0.01)


def test_recover_reports_a_clock_that_stops_as_not_settled(tmp_path, monkeypatch):
    from cedro_meas import post

    write_recover_run(tmp_path, 30)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.recover()["settle_us"] == pytest.approx(6.5)


# TRANSFER WINDOW MARGIN

HALF = 62.5e-9


def pulses(time, starts, stops, edge=100e-12):
    """1.8 V pulses with 100 ps edges, high from each start to its stop."""
    corners = np.sort(np.concatenate([starts - edge / 2, starts + edge / 2, stops - edge / 2, stops + edge / 2]))
    levels = np.tile([0.0, 1.8, 1.8, 0.0], len(starts))
    return np.interp(time, corners, levels, left=0.0, right=0.0)


def phase_signals(close_a, close_b, count=24):
    """Alternating ramps of HALF each, with transfer A closing close_a into each ramp of B and
    transfer B close_b into each ramp of A."""
    time = np.arange(0.0, (count + 2) * HALF, 50e-12)
    begins = 20e-9 + HALF * np.arange(count)
    ramps_b, ramps_a = begins[0::2], begins[1::2]
    return {
        "time": time,
        "v(vdd)": np.full_like(time, 1.8),
        "v(x1.rsta)": pulses(time, ramps_b, ramps_b + HALF),
        "v(x1.rstb)": pulses(time, ramps_a, ramps_a + HALF),
        "v(x1.xa)": pulses(time, ramps_b + 1e-9, ramps_b + close_a),
        "v(x1.xb)": pulses(time, ramps_a + 1e-9, ramps_a + close_b),
    }


def test_window_margin_of_known_transfers():
    from cedro_meas.post import window_margin

    data = phase_signals(30e-9, 35e-9)
    assert window_margin(data, 0.0, data["time"][-1]) == pytest.approx(HALF - 35e-9, abs=1e-12)


def test_window_margin_of_a_transfer_open_past_the_ramp_end_is_negative():
    from cedro_meas.post import window_margin

    data = phase_signals(30e-9, HALF + 2e-9)
    assert window_margin(data, 0.0, data["time"][-1]) == pytest.approx(-2e-9, abs=1e-12)


def test_window_margin_refuses_a_half_period_without_transfer():
    from cedro_meas.post import window_margin

    data = phase_signals(30e-9, 35e-9)
    data["v(x1.xb)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError):
        window_margin(data, 0.0, data["time"][-1])


# CLOCK SHAPE

def trapezoid_clock(count, period, high, rise, fall, supply=1.8, step=5e-12):
    """A clock with straight 0 to 100% edges of rise and fall, high for high of each period at mid-supply."""
    starts = 20e-9 + period * np.arange(count)
    ends = starts + high * period
    corners = np.sort(np.concatenate([starts - rise / 2, starts + rise / 2, ends - fall / 2, ends + fall / 2]))
    levels = np.tile([0.0, supply, supply, 0.0], count)
    time = np.arange(0.0, starts[-1] + period, step)
    return time, np.interp(time, corners, levels, left=0.0, right=0.0)


def test_clock_shape_of_known_duty_and_edges():
    from cedro_meas.post import clock_shape

    time, clock = trapezoid_clock(20, PERIOD, 0.47, 200e-12, 125e-12)
    shape = clock_shape(time, clock, 1.8, 0.0, time[-1])
    assert shape["duty_pct"] == pytest.approx(47.0, abs=0.01)
    assert shape["rise_ps"] == pytest.approx(0.8 * 200, abs=0.5)
    assert shape["fall_ps"] == pytest.approx(0.8 * 125, abs=0.5)


def test_clock_shape_refuses_edges_that_stop_short_of_the_rails():
    from cedro_meas.post import clock_shape

    time, clock = trapezoid_clock(20, PERIOD, 0.5, 150e-12, 150e-12)
    with pytest.raises(MeasurementError):
        clock_shape(time, 0.2 + 0.7 * clock, 1.8, 0.0, time[-1])
