"""Figures of the oscillator benches, read from the waveforms that a run wrote."""

import math
import os
import re
import sys

import numpy as np

from cedro_meas.edges import crossings, duty, periods
from cedro_meas.equation import charge_capacitance, equation_error_pct, equation_period, node_capacitance
from cedro_meas.waveform import MeasurementError, read_wrdata

RATIO = 0.4
SETTLE_PERIODS = 12
MEASURE_PERIODS = 12
HELD_SETTLE_PERIODS = 8
# In hold vth steps to 0.4 vdd at once, and the held period is settled within a period and
# spreads by about 0.01 ns, so the osc bench reads fewer held periods than running ones.
OSC_HELD_SETTLE_PERIODS = 3
OSC_HELD_PERIODS = 8
SUPPLY_MEASURE_PERIODS = 8
RELEASE_HELD_PERIODS = 4
RELEASE_STEP_PERIODS = 8

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(folder):
        raise MeasurementError(f"no run folder {folder}")
    return folder


def stop_time(folder):
    """The stop time of the transient in the deck that was simulated."""
    with open(os.path.join(folder, "run.sp")) as handle:
        for line in handle:
            found = re.match(r"\s*tran\s+\S+\s+([0-9.eE+-]+)([fpnum]?)", line)
            if found:
                return float(found.group(1)) * SCALE.get(found.group(2), 1.0)
    raise MeasurementError("no tran line in run.sp")


def load(folder, name, signals):
    return read_wrdata(os.path.join(folder, name), signals, stop=stop_time(folder))


def supply_settled(data):
    """First time at which the supply reached 99.9% of its final value."""
    supply = data["v(vdd)"]
    index = np.nonzero(supply >= 0.999 * supply[-1])[0][0]
    return data["time"][index]


def window(edges, start, stop, count, what):
    """The last count periods whose edges lie between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < count + 1:
        raise MeasurementError(f"{what}: {len(inside) - 1} periods, need {count}")
    return inside[-(count + 1):]


def ramp_ends(data, start, stop):
    """Instants at which one ramp ends: the other reset switch opens."""
    time = data["time"]
    supply = float(np.mean(data["v(vdd)"][time >= start]))
    ends = []
    for node, timing in (("v(x1.rstb)", "v(x1.xcore.capa)"), ("v(x1.rsta)", "v(x1.xcore.capb)")):
        for instant in crossings(time, data[node], 0.5 * supply, "fall", start, stop):
            ends.append((instant, timing))
    return sorted(ends)


def ramp_rc(data, start, stop, supply, resistance):
    """Mean R Ct of the ramps that lie whole between start and stop, Ct from the charge."""
    time = data["time"]
    values = []
    for release, end_node, node in (("v(x1.rsta)", "v(x1.rstb)", "v(x1.xcore.capa)"),
                                    ("v(x1.rstb)", "v(x1.rsta)", "v(x1.xcore.capb)")):
        ends = crossings(time, data[end_node], 0.5 * supply, "fall", start, stop)
        for begin in crossings(time, data[release], 0.5 * supply, "fall", start, stop):
            later = ends[ends > begin]
            if len(later) == 0:
                continue
            inside = (time > begin) & (time < later[0])
            span = np.concatenate([[begin], time[inside], [later[0]]])
            voltage = np.interp(span, time, data[node])
            values.append(resistance * charge_capacitance(span, voltage, supply, resistance))
    if len(values) < 4:
        raise MeasurementError(f"{len(values)} whole ramps, need 4")
    return float(np.mean(values))


def read_numbers(folder, name, columns):
    """Rows of numbers that the deck's control block wrote with echo."""
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not rows or any(len(row) != columns for row in rows):
        raise MeasurementError(f"{path}: expected rows of {columns} numbers")
    try:
        return np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error


def copy_capacitance(folder, supply):
    """Ct of the held copy of the timing node, from its small-signal capacitance at five levels."""
    table = read_numbers(folder, "node.data", 2)
    return node_capacitance(table[:, 0], table[:, 1], supply, RATIO)


def copy_delay(folder):
    """cmp1's delay in the held copy, for a ramp at the nominal slope."""
    delay = float(read_numbers(folder, "delay.data", 1)[0, 0])
    if not 0 < delay < 50e-9:
        raise MeasurementError(f"cmp1 delay of {delay:.3g} s in the copy")
    return delay


def copy_resistance(data, supply):
    """The charging resistor of this corner, from the bench copy held at 0.4 vdd."""
    return (1 - RATIO) * supply / abs(float(np.mean(data["i(vforce)"])))


def loop_delay(data, start, stop):
    """Mean time from a ramp crossing vth to the end of that ramp (cmp1 and the latch)."""
    time = data["time"]
    delays = []
    for end, node in ramp_ends(data, start, stop):
        difference = data[node] - data["v(x1.vth)"]
        trips = crossings(time, difference, 0.0, "rise", end - 30e-9, end)
        if len(trips):
            delays.append(end - trips[-1])
    if len(delays) < 4:
        raise MeasurementError(f"{len(delays)} comparator trips found, need 4")
    return float(np.mean(delays))


def final_error(data, start, stop):
    """Mean of v_final - vref, the timing capacitor at the end of its ramp against vref."""
    time = data["time"]
    errors = [np.interp(end, time, data[node]) - np.interp(end, time, data["v(x1.vref)"])
              for end, node in ramp_ends(data, start, stop)]
    if len(errors) < 4:
        raise MeasurementError(f"{len(errors)} ramp ends found, need 4")
    return float(np.mean(errors))


def window_margin(data, start, stop):
    """Shortest time from a transfer switch opening to the end of the ramp that closed it.

    Transfer A runs while B ramps, and cmp2 ends it when B crosses vlow. B's ramp ends when rsta
    opens, and by then Cs_a must be back on capa and emptied by the reset switch.
    """
    time = data["time"]
    supply = float(np.mean(data["v(vdd)"][time >= start]))
    margins = []
    for transfer, own_reset, other_reset in (("v(x1.xa)", "v(x1.rsta)", "v(x1.rstb)"),
                                             ("v(x1.xb)", "v(x1.rstb)", "v(x1.rsta)")):
        closes = crossings(time, data[transfer], 0.5 * supply, "fall")
        begins = crossings(time, data[other_reset], 0.5 * supply, "fall")
        for end in crossings(time, data[own_reset], 0.5 * supply, "fall", start, stop):
            earlier = begins[begins < end]
            if len(earlier) == 0:
                continue
            begin = earlier[-1]
            if np.interp(end, time, data[transfer]) >= 0.5 * supply:
                # The transfer is still open when the ramp ends, so the margin is negative.
                later = closes[closes > end]
                margins.append(end - (later[0] if len(later) else time[-1]))
                continue
            inside = closes[(closes > begin) & (closes <= end)]
            if len(inside) == 0:
                raise MeasurementError(f"no transfer during the ramp that ends at {end:.4g} s")
            margins.append(end - inside[-1])
    if len(margins) < 4:
        raise MeasurementError(f"{len(margins)} transfer windows found, need 4")
    return float(np.min(margins))


def transition_times(time, signal, supply, direction, start, stop):
    """10 to 90% times of the clock's edges whose mid-supply crossing lies between start and stop."""
    first, last = (0.1, 0.9) if direction == "rise" else (0.9, 0.1)
    leaving = crossings(time, signal, first * supply, direction)
    arriving = crossings(time, signal, last * supply, direction)
    spans = []
    for middle in crossings(time, signal, 0.5 * supply, direction, start, stop):
        before = leaving[leaving <= middle]
        after = arriving[arriving >= middle]
        if len(before) == 0 or len(after) == 0:
            raise MeasurementError(f"clk edge at {middle:.4g} s does not pass 10% and 90% of the supply")
        spans.append(after[0] - before[-1])
    if len(spans) < 4:
        raise MeasurementError(f"{len(spans)} clk {direction} edges, need 4")
    return np.array(spans)


def clock_shape(time, clock, supply, start, stop):
    """Duty cycle and mean 10 to 90% rise and fall times of clk between start and stop."""
    rising = crossings(time, clock, 0.5 * supply, "rise", start, stop)
    falling = crossings(time, clock, 0.5 * supply, "fall", start, stop)
    return {
        "duty_pct": 100.0 * duty(rising, falling),
        "rise_ps": 1e12 * float(np.mean(transition_times(time, clock, supply, "rise", start, stop))),
        "fall_ps": 1e12 * float(np.mean(transition_times(time, clock, supply, "fall", start, stop))),
    }


def mean_between(data, name, start, stop):
    time = data["time"]
    part = (time >= start) & (time <= stop)
    return float(np.trapezoid(data[name][part], time[part]) / (time[part][-1] - time[part][0]))


def osc():
    folder = run_folder()
    names = ["v(vdd)", "v(clk)", "v(hold)", "v(x1.xcore.capa)", "v(x1.xcore.capb)", "v(x1.vth)",
             "v(x1.vint)", "v(x1.rsta)", "v(x1.rstb)", "v(x1.vref)", "v(x1.xa)", "v(x1.xb)", "i(vsupply)",
             "i(vforce)"]
    data = load(folder, "osc.data", names)
    time = data["time"]
    supply = float(data["v(vdd)"][-1])
    powered = supply_settled(data)
    held = crossings(time, data["v(hold)"], 0.5 * supply, "rise")
    if len(held) != 1:
        raise MeasurementError(f"{len(held)} hold edges, expected 1")
    held = held[0]
    edges = crossings(time, data["v(clk)"], 0.5 * supply, "rise")

    nominal = np.median(np.diff(edges[edges > powered]))
    running = window(edges, powered + SETTLE_PERIODS * nominal, held, MEASURE_PERIODS, "running")
    holding = window(edges, held + OSC_HELD_SETTLE_PERIODS * nominal, time[-1], OSC_HELD_PERIODS, "held")

    period = float(np.mean(periods(running)))
    period_held = float(np.mean(periods(holding)))
    resistance = copy_resistance(data, supply)
    capacitance = copy_capacitance(folder, supply)
    delay = copy_delay(folder)
    tau = ramp_rc(data, running[0], running[-1], supply, resistance)
    loop = loop_delay(data, holding[0], holding[-1])
    current = -mean_between(data, "i(vsupply)", running[0], running[-1])

    figures = {
        "freq_mhz": 1e-6 / period,
        "idd_ua": 1e6 * current,
        "equation_error_pct": equation_error_pct(period, equation_period(resistance * capacitance, RATIO)),
        "held_equation_error_pct": equation_error_pct(period_held, equation_period(resistance * capacitance, RATIO, delay)),
        "held_freq_mhz": 1e-6 / period_held,
        "cmp1_delay_ns": 1e9 * delay,
        "loop_delay_ns": 1e9 * loop,
        "final_error_mv": 1e3 * final_error(data, running[0], running[-1]),
        "window_margin_ns": 1e9 * window_margin(data, running[0], running[-1]),
        "resistance_kohm": 1e-3 * resistance,
        "ct_ff": 1e15 * capacitance,
        "ramp_ct_ff": 1e15 * tau / resistance,
        "vint_v": mean_between(data, "v(x1.vint)", running[0], running[-1]),
        "vth_ratio": mean_between(data, "v(x1.vth)", running[0], running[-1]) / supply,
    }
    figures.update(clock_shape(time, data["v(clk)"], supply, running[0], running[-1]))
    return figures


def plateau(data, level, tolerance=1e-4):
    """Start and end of the longest time during which the supply stays at level."""
    time = data["time"]
    index = np.nonzero(np.abs(data["v(vdd)"] - level) < tolerance)[0]
    if len(index) < 2:
        raise MeasurementError(f"the supply never sits at {level} V")
    runs = np.split(index, np.nonzero(np.diff(index) > 1)[0] + 1)
    longest = max(runs, key=lambda run: time[run[-1]] - time[run[0]])
    return time[longest[0]], time[longest[-1]]


def supply():
    folder = run_folder()
    data = load(folder, "supply.data", ["v(vdd)", "v(clk)"])
    time = data["time"]
    frequencies = {}
    for level in (1.8, 1.62, 1.98):
        start, stop = plateau(data, level)
        edges = crossings(time, data["v(clk)"], 0.5 * level, "rise", start, stop)
        if len(edges) < 2:
            raise MeasurementError(f"no clock at {level} V")
        nominal = np.median(np.diff(edges))
        settle = SETTLE_PERIODS if level == 1.8 else HELD_SETTLE_PERIODS
        chosen = window(edges, start + settle * nominal, stop, SUPPLY_MEASURE_PERIODS, f"{level} V")
        frequencies[level] = 1.0 / np.mean(periods(chosen))
    shifts = [100.0 * (frequencies[level] / frequencies[1.8] - 1.0) for level in (1.62, 1.98)]
    return {"freq_mhz": 1e-6 * frequencies[1.8], "shift_pct": shifts}


def ief():
    folder = run_folder()
    data = load(folder, "ief.data", ["v(vdd)", "v(clk)", "v(step)", "v(hold)"])
    time = data["time"]
    supply = float(data["v(vdd)"][-1])
    powered = supply_settled(data)
    rises = crossings(time, data["v(step)"], 2.5e-3, "rise")
    falls = crossings(time, data["v(step)"], 2.5e-3, "fall")
    held = crossings(time, data["v(hold)"], 0.5 * supply, "rise")
    if len(rises) != 1 or len(falls) != 1 or len(held) != 1:
        raise MeasurementError("expected one step up, one step down and one hold edge")
    rise, fall, held = rises[0], falls[0], held[0]
    if not powered < rise < held < fall:
        raise MeasurementError("the step, hold and supply edges are out of order")

    edges = crossings(time, data["v(clk)"], 0.5 * supply, "rise")
    nominal = np.median(np.diff(edges[edges > powered]))
    count = 8
    before = window(edges, powered + SETTLE_PERIODS * nominal, rise, count, "before the step")
    after_step = edges[edges > rise]
    if len(after_step) < 30 + count + 1:
        raise MeasurementError(f"{len(after_step)} edges after the step, need {30 + count + 1}")
    after = after_step[30:30 + count + 1]
    if after[-1] > held:
        raise MeasurementError("the integrator is held before the 30 cycles are measured")
    held_up = window(edges, held + HELD_SETTLE_PERIODS * nominal, fall, count, "held with the step")
    held_down = window(edges, fall + HELD_SETTLE_PERIODS * nominal, time[-1], count, "held without the step")

    shift = np.mean(periods(after)) - np.mean(periods(before))
    held_shift = np.mean(periods(held_up)) - np.mean(periods(held_down))
    if held_shift <= 0:
        raise MeasurementError(f"the held period shift is {1e12 * held_shift:.3g} ps, not positive")
    return {
        "residual_pct": 100.0 * abs(shift) / held_shift,
        "held_shift_ps": 1e12 * held_shift,
        "running_shift_ps": 1e12 * shift,
    }


def stopped(edges, end, period):
    """A clock whose last edge lies more than two periods before the end of the run has stopped.

    Its last periods can be regular and on the equation, so the settle time alone would pass it.
    """
    return end - edges[-1] > 2 * period


def startup():
    """Time until every period lies within 2% of both the settled period and the period equation."""
    folder = run_folder()
    data = load(folder, "startup.data", ["v(vdd)", "v(clk)", "v(x1.xcore.capa)", "v(x1.xcore.capb)",
                                         "v(x1.rsta)", "v(x1.rstb)", "i(vforce)"])
    time = data["time"]
    supply = float(data["v(vdd)"][-1])
    reached = crossings(time, data["v(vdd)"], 1.62 - 1e-6, "rise")
    if len(reached) == 0:
        reached = [supply_settled(data)]
    reached = reached[0]
    edges = crossings(time, data["v(clk)"], 0.5 * supply, "rise", start=reached)
    if len(edges) < MEASURE_PERIODS + 2:
        # A dead clock is a missed row, not a bench that gave no figure.
        return {"settle_us": 1e6 * (time[-1] - reached), "periods": max(len(edges) - 1, 0)}
    spans = periods(edges)
    settled = float(np.mean(spans[-MEASURE_PERIODS:]))
    expected = equation_period(copy_resistance(data, supply) * copy_capacitance(folder, supply), RATIO)
    outside = np.nonzero((np.abs(spans / settled - 1.0) > 0.02) | (np.abs(spans / expected - 1.0) > 0.02))[0]
    if stopped(edges, time[-1], settled) or (len(outside) and outside[-1] >= len(spans) - MEASURE_PERIODS):
        settle = time[-1] - reached
    else:
        settle = edges[outside[-1] + 1] - reached if len(outside) else 0.0
    return {"settle_us": 1e6 * max(settle, 0.0), "settled_freq_mhz": 1e-6 / settled,
            "settled_error_pct": equation_error_pct(settled, expected)}


def recover():
    """Time until every period lies within 2% of the period equation, from a forced start."""
    folder = run_folder()
    data = load(folder, "recover.data", ["v(vdd)", "v(clk)", "v(x1.xcore.capa)", "v(x1.xcore.capb)",
                                         "v(x1.rsta)", "v(x1.rstb)", "i(vforce)"])
    time = data["time"]
    supply = float(data["v(vdd)"][-1])
    edges = crossings(time, data["v(clk)"], 0.5 * supply, "rise")
    if len(edges) < MEASURE_PERIODS + 2 or stopped(edges, time[-1], np.median(periods(edges))):
        # A clock that stays dead, stops, or never reaches a steady run of periods, has not recovered.
        return {"settle_us": 1e6 * time[-1], "periods": max(len(edges) - 1, 0)}
    spans = periods(edges)
    resistance = copy_resistance(data, supply)
    expected = equation_period(ramp_rc(data, edges[-MEASURE_PERIODS - 1], edges[-1], supply, resistance), RATIO)
    outside = np.nonzero(np.abs(spans / expected - 1.0) > 0.02)[0]
    settle = edges[outside[-1] + 1] if len(outside) else edges[0]
    if len(outside) and outside[-1] >= len(spans) - MEASURE_PERIODS:
        settle = time[-1]
    return {"settle_us": 1e6 * settle, "final_error_pct": equation_error_pct(np.mean(spans[-MEASURE_PERIODS:]), expected)}


def release():
    """Periods after hold is released shortly after a toggle, against the held period and the equation."""
    folder = run_folder()
    data = load(folder, "release.data", ["v(vdd)", "v(clk)", "v(hold)", "v(x1.xcore.capa)",
                                         "v(x1.xcore.capb)", "v(x1.rsta)", "v(x1.rstb)", "i(vforce)"])
    time = data["time"]
    supply = float(data["v(vdd)"][-1])
    powered = supply_settled(data)
    released = crossings(time, data["v(hold)"], 0.5 * supply, "fall", start=powered)
    if len(released) != 1:
        raise MeasurementError(f"{len(released)} hold releases, expected 1")
    released = released[0]
    toggles = np.sort(np.concatenate([crossings(time, data["v(clk)"], 0.5 * supply, "rise"),
                                      crossings(time, data["v(clk)"], 0.5 * supply, "fall")]))
    before = toggles[toggles < released]
    if len(before) == 0:
        raise MeasurementError("no toggle before the release")

    edges = crossings(time, data["v(clk)"], 0.5 * supply, "rise")
    held = edges[(edges > powered) & (edges < released)]
    if len(held) < RELEASE_HELD_PERIODS + 1:
        raise MeasurementError(f"{len(held) - 1} held periods before the release, need {RELEASE_HELD_PERIODS}")
    held_period = float(np.mean(periods(held[-(RELEASE_HELD_PERIODS + 1):])))
    after = edges[edges >= held[-1]]
    spans = periods(after)
    if len(spans) < RELEASE_STEP_PERIODS + MEASURE_PERIODS:
        raise MeasurementError(f"{len(spans)} periods after the release, need {RELEASE_STEP_PERIODS + MEASURE_PERIODS}")

    resistance = copy_resistance(data, supply)
    expected = equation_period(ramp_rc(data, after[-MEASURE_PERIODS - 1], after[-1], supply, resistance), RATIO)
    outside = np.nonzero(np.abs(spans / expected - 1.0) > 0.02)[0]
    if len(outside) and outside[-1] >= len(spans) - MEASURE_PERIODS:
        raise MeasurementError("the last periods of the run lie more than 2% from the period equation")
    settle = after[outside[-1] + 1] - released if len(outside) else 0.0
    return {
        "step_pct": 100.0 * (float(np.max(spans[:RELEASE_STEP_PERIODS])) / held_period - 1.0),
        "settle_us": 1e6 * max(settle, 0.0),
        "lag_ns": 1e9 * (released - before[-1]),
        "final_error_pct": equation_error_pct(np.mean(spans[-MEASURE_PERIODS:]), expected),
    }


BENCHES = {"osc": osc, "supply": supply, "ief": ief, "startup": startup, "recover": recover,
           "release": release}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m cedro_meas.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]]()
    except (MeasurementError, OSError, ValueError, IndexError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        values = value if isinstance(value, (list, tuple)) else [value]
        for item in values:
            if not math.isfinite(item):
                print(f"{argv[1]}: {name} is not a number", file=sys.stderr)
                return 1
            print(f"{name} = {item:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
