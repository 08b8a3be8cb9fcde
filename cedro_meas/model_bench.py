import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from cedro_meas import model
from cedro_meas.edges import crossings
from cedro_meas.equation import ramp_fit
from cedro_meas.jitter import accumulated_jitter, jitter_slope
from cedro_meas.noise import floor_and_corner, model_corner, white_rms
from cedro_meas.post import read_numbers
from cedro_meas.waveform import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SUPPLIES = (1.62, 1.8, 1.98)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# The hierarchy above the drawn core, and the resistor block for the noise deck
LEVELS = ["circuits/cedro_integrator.sp", "circuits/cedro.sp", "circuits/cedro_ramp.sp"]


# SIMULATION

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def write_deck(folder, name, params, extra=""):
    """A deck of the model bench: the run's header and cells, the levels above them and one body."""
    env = environment()
    lines = [f"CEDRO model bench, {name}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [f".param {key}={value:.9g}" for key, value in params.items()]
    lines.append(extra)
    body = (DECKS / f"{name}.cir").read_text()
    # The control section does not evaluate parameters, so its {name} fields are filled here.
    circuit, control = body.split(".control", 1)
    for key, value in params.items():
        control = control.replace("{" + key + "}", f"{value:.9g}")
    lines.append(circuit + ".control" + control)
    lines.append(".end")
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(folder, name, params, outputs, extra=""):
    """Run one deck in its own folder and check that it wrote its outputs."""
    folder = Path(folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "spice").mkdir(parents=True)
    (folder / "spice" / ".spiceinit").write_text(SPICEINIT)
    deck = write_deck(folder, name, params, extra)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"), OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    # The run's own CPU time, so that the bench's cost is read per run
    (folder / "cpu_seconds").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    text = (folder / "ngspice.log").read_text(errors="replace")
    if process.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        raise MeasurementError(f"{name}: ngspice failed, see {folder / 'ngspice.log'}")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise MeasurementError(f"{name}: no {output} in {folder}")
    return folder


# DIVIDERS

def dividers(folder, supply):
    simulate(folder, "dividers", {"supply": supply}, ["dividers.data"])
    row = read_numbers(folder, "dividers.data", 6)[-1]
    return dict(zip(["vref_ratio", "th_vdd", "th_int", "th_tst", "vref_tap"], row[1:]))


# OTA

def ota(folder, supply):
    """Gain, balance level and offset of the integrator's amplifier in each chop state, and vint in hold."""
    simulate(folder, "ota", {"supply": supply}, ["ota.data"])
    rows = read_numbers(folder, "ota.data", 6)
    if len(rows) != 2 or sorted(rows[:, 1]) != [0, 1]:
        raise MeasurementError("the OTA deck did not give both chop states")
    result = {"vint_mid": float(np.mean(rows[:, 3])), "vint_hold": float(np.mean(rows[:, 4])),
              "ota_gain": float(np.mean(rows[:, 5]))}
    for state, offset in zip(rows[:, 1].astype(int), rows[:, 2]):
        result[f"offset_{state}"] = float(offset)
    if result["ota_gain"] < 10:
        raise MeasurementError(f"the OTA's gain is {result['ota_gain']:.3g}")
    return result


# CMP1

SLOPES = (4e6, 6e6, 9e6, 13e6, 19e6)


def ramp_source(threshold, slopes, below=0.05, above=0.1, dwell=40e-9):
    """PWL points of capa: from below the threshold up through it at each slope, and back."""
    points = [(0.0, threshold - below)]
    time = dwell
    starts = []
    for slope in slopes:
        points.append((time, threshold - below))
        starts.append(time)
        time += (below + above) / slope
        points.append((time, threshold + above))
        time += 10e-9
        points.append((time, threshold + above))
        time += 5e-9
        points.append((time, threshold - below))
        time += dwell
    points.append((time, threshold - below))
    return points, starts, time


def cmp(folder, supply):
    """cmp1's offset from a DC sweep, and its delay from the offset-corrected crossing at each slope."""
    threshold = 0.4 * supply - 0.03
    points, starts, stop = ramp_source(threshold, SLOPES)
    pwl = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    simulate(folder, "cmp", {"supply": supply, "threshold": threshold, "stop": stop},
             ["cmp_dc.data", "cmp_tran.data"],
             extra=f"vnode xcore.capa 0 dc {threshold:.6g} pwl({pwl})")
    sweep = read_numbers(folder, "cmp_dc.data", 2)
    trips = crossings(sweep[:, 0], sweep[:, 1], 0.5 * supply, "rise")
    if len(trips) != 1:
        raise MeasurementError(f"cmp1's DC transfer crosses half the supply {len(trips)} times")
    offset = trips[0] - threshold
    data = read_wrdata(Path(folder) / "cmp_tran.data", ["v(xcore.capa)", "v(cmp)"], stop=stop)
    inputs = crossings(data["time"], data["v(xcore.capa)"], threshold + offset, "rise")
    outputs = crossings(data["time"], data["v(cmp)"], 0.5 * supply, "rise")
    if len(inputs) != len(SLOPES) or len(outputs) != len(SLOPES):
        raise MeasurementError(f"cmp1 tripped {len(outputs)} times on {len(SLOPES)} ramps")
    delays = outputs - inputs
    if np.any(delays <= 0) or np.any(delays > 20e-9):
        raise MeasurementError("cmp1's delay lies outside 0 to 20 ns")
    return {"cmp_offset": float(offset), "cmp_slope": list(SLOPES), "cmp_delay": [float(d) for d in delays]}


# NOISE

def noise(folder, supply, half_period):
    """Threshold noise from cmp1's input-referred and output densities, and the ramp's own noise.

    The white part per crossing is cmp1's floor over the noise bandwidth of its gain. The pole
    sum carries cmp1's flicker alone, matched at its corner.
    """
    simulate(folder, "noise", {"supply": supply}, ["cmp_noise.data", "noise_total.data"])
    frequency, inoise, onoise = read_numbers(folder, "cmp_noise.data", 3).T
    ramp_total = read_numbers(folder, "noise_total.data", 1)[0, 0]
    white, corner, exponent = floor_and_corner(frequency, inoise, onoise)
    sigma = white_rms(frequency, inoise, onoise)
    return {"noise_white": sigma, "ramp_noise": float(ramp_total),
            "noise_corner": model_corner(white, corner, sigma, half_period),
            "cmp_floor": math.sqrt(white), "cmp_corner": corner, "cmp_exponent": exponent}


# SOURCES

EDGE = 150e-12


def steps(initial, changes, edge=EDGE):
    """PWL points of a level that starts at initial and moves to each (time, level) in turn."""
    points = [(0.0, initial)]
    level = initial
    for time, new in sorted(changes):
        points += [(time - edge / 2, level), (time + edge / 2, new)]
        level = new
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def source(name, node, initial, changes):
    return f"v{name} {node} 0 pwl({steps(initial, changes)})"


# PHASE LOGIC

LOGIC_FIRST = 60e-9
LOGIC_HALF = 70e-9
LOGIC_TRIPS = 12
LOGIC_SETTLED = 6
CMP_HIGH = 3e-9
WINDOW_RISE = 30e-9
WINDOW_FALL = 3e-9
PHASES = ["rsta", "rstb", "sela", "selb", "tra", "trb", "xa", "xb"]
LOGIC_SIGNALS = ["v(cmp)", "v(window)"] + [f"v({phase})" for phase in PHASES] + [
    "v(chop)", "v(xcore.capa)", "v(xcore.capb)"]


def input_events(trips):
    """cmp rises at each trip and falls as the multiplexer moves on; window rises when the new
    ramp passes vlow and falls after the next trip."""
    cmp, window = [], []
    for index, trip in enumerate(trips):
        cmp += [(trip, 1), (trip + CMP_HIGH, 0)]
        window.append((trip + WINDOW_RISE, 1))
        if index > 0:
            window.append((trip + WINDOW_FALL, 0))
    return cmp, window


def logic(folder, supply):
    """Skew and track delays of the phase logic, the phase edges that each trip sets off, and a
    first R Ct of the ramps it drives."""
    trips = LOGIC_FIRST + LOGIC_HALF * np.arange(LOGIC_TRIPS)
    stop = trips[-1] + LOGIC_HALF
    cmp_events, window_events = input_events(trips)
    # The sources feed inverters, so they carry the inverted levels.
    extra = "\n".join([
        source("cmp_in", "cmp_in", supply, [(t, supply * (1 - level)) for t, level in cmp_events]),
        source("window_in", "window_in", supply, [(t, supply * (1 - level)) for t, level in window_events])])
    simulate(folder, "logic", {"supply": supply, "stop": stop}, ["logic.data"], extra=extra)
    data = read_wrdata(Path(folder) / "logic.data", LOGIC_SIGNALS, stop=stop)
    return logic_measure(data, supply, stop)


def edges_of(data, name, supply):
    time = data["time"]
    rising = crossings(time, data[name], 0.5 * supply, "rise")
    falling = crossings(time, data[name], 0.5 * supply, "fall")
    return sorted([(t, 1) for t in rising] + [(t, 0) for t in falling])


def first_ramp(time, reset, capacitor, supply, before):
    """R Ct and start level of the last ramp that begins before a given time, fitted from its
    reset's fall to the reset's next rise."""
    half = 0.5 * supply
    start = preceding(crossings(time, reset, half, "fall"), before)
    end = following(crossings(time, reset, half, "rise"), start)
    part = (time > start) & (time < end)
    tau, origin = ramp_fit(time[part], capacitor[part], supply, 0.1 * supply, 0.3 * supply)
    return {"tau": tau, "v0": supply * (1 - math.exp(-(start - origin) / tau))}


def logic_measure(data, supply, stop):
    half = 0.5 * supply
    time = data["time"]
    trips = crossings(time, data["v(cmp)"], half, "rise")
    if len(trips) != LOGIC_TRIPS:
        raise MeasurementError(f"the logic bench's cmp rose {len(trips)} times, not {LOGIC_TRIPS}")
    edges = {phase: edges_of(data, f"v({phase})", supply) for phase in PHASES}

    def first_after(phase, direction, start, within=10e-9):
        found = [t for t, d in edges[phase] if d == direction and start < t < start + within]
        return found[0] if found else None

    # The first trips after power-up may find the flip-flop and the done flags still unsettled.
    sides, track, skew = [], {"a": [], "b": []}, {"a": [], "b": []}
    for number, trip in enumerate(trips):
        ends = [side for side in ("a", "b") if first_after(f"tr{side}", 0, trip) is not None]
        if len(ends) != 1 and number < LOGIC_SETTLED:
            sides.append(None)
            continue
        if len(ends) != 1:
            raise MeasurementError(f"no single track switch opens after the trip at {trip:.4g} s")
        side = ends[0]
        other = "b" if side == "a" else "a"
        sample = first_after(f"tr{side}", 0, trip)
        start = first_after(f"rst{other}", 0, trip)
        if start is None and number < LOGIC_SETTLED:
            sides.append(None)
            continue
        if start is None:
            raise MeasurementError(f"rst{other} does not fall after the trip at {trip:.4g} s")
        sides.append(side)
        if number >= LOGIC_SETTLED:
            track[side].append(sample - trip)
            skew[side].append(start - sample)
    settled = sides[LOGIC_SETTLED:]
    if any(a == b for a, b in zip(settled, settled[1:])):
        raise MeasurementError(f"the trips do not end the two ramps in turn: {''.join(settled)}")

    # The edges of one settled pair of trips, each as a delay after the trip before it.
    first = LOGIC_SETTLED if sides[LOGIC_SETTLED] == "a" else LOGIC_SETTLED + 1
    pair = trips[first:first + 3]
    if len(pair) < 3:
        raise MeasurementError("too few settled trips in the logic bench")
    pattern = []
    for phase in PHASES:
        for t, direction in edges[phase]:
            for index in (0, 1):
                if pair[index] <= t < pair[index + 1]:
                    pattern.append((phase, direction, index, t - pair[index]))
    initial = {phase: int(value_at(data, f"v({phase})", pair[0] - 0.2e-9) > half) for phase in PHASES}

    chop = {}
    for side in ("a", "b"):
        opens = following(crossings(time, data[f"v(x{side})"], half, "rise"), pair[0])
        closes = following(crossings(time, data[f"v(x{side})"], half, "fall"), opens)
        chop[side] = int(value_at(data, "v(chop)", 0.5 * (opens + closes)) > half)
    if chop["a"] == chop["b"]:
        raise MeasurementError("the chop state is the same in both transfers")

    # A first R Ct of each ramp, only to place the driven core's edges
    ramp = {side: first_ramp(time, data[f"v(rst{side})"], data[f"v(xcore.cap{side})"], supply, trips[-1])
            for side in ("a", "b")}

    return {"t_track": float(np.mean(track["a"] + track["b"])),
            "t_skew": float(np.mean(skew["a"] + skew["b"])),
            "skew_a": float(np.mean(skew["a"])), "skew_b": float(np.mean(skew["b"])),
            "pattern": pattern, "initial": initial, "chop": chop, "ramp": ramp}


# DRIVEN CORE

DRIVEN_FIRST = 40e-9
DRIVEN_TRIPS = 10
DRIVEN_SKIP = 3
LEVEL_STEP = 0.012


def driven_trips(phases, supply, target, cmp_delay, cmp_offset):
    """Trip times for sample levels target - LEVEL_STEP and target + LEVEL_STEP, and the level of
    vth at which cmp1 trips one delay before each trip."""
    pattern = phases["pattern"]

    def delay(phase, direction, index):
        return [d for p, dn, i, d in pattern if p == phase and dn == direction and i == index][0]

    ramp_start = 0.5 * (delay("rsta", 0, 1) + delay("rstb", 0, 0))
    sample = 0.5 * (delay("tra", 0, 0) + delay("trb", 0, 1))
    tau = 0.5 * (phases["ramp"]["a"]["tau"] + phases["ramp"]["b"]["tau"])
    v0 = 0.5 * (phases["ramp"]["a"]["v0"] + phases["ramp"]["b"]["v0"])
    trips, thresholds, levels = [], [], []
    time = DRIVEN_FIRST
    for level in (target - LEVEL_STEP, target + LEVEL_STEP):
        ramp = tau * math.log((supply - v0) / (supply - level))
        half = ramp + ramp_start - sample
        crossing = half - ramp_start - cmp_delay
        thresholds.append(supply - (supply - v0) * math.exp(-crossing / tau) - cmp_offset)
        levels.append(level)
        for _ in range(DRIVEN_TRIPS):
            trips.append(time)
            time += half
    return np.array(trips), thresholds, levels


def core_driven(folder, supply, phases, divider, cmp_delay, cmp_offset):
    vsum = divider["vref_ratio"] * supply
    trips, thresholds, levels = driven_trips(phases, supply, vsum, cmp_delay, cmp_offset)
    stop = trips[-1] + 5e-9
    changes = {phase: [] for phase in PHASES}
    for number, trip in enumerate(trips):
        for phase, direction, index, delay in phases["pattern"]:
            if index == number % 2:
                changes[phase].append((trip + delay, direction))
    lines = []
    for phase in PHASES:
        # each phase passes an inverter
        initial = supply * (1 - phases["initial"][phase])
        lines.append(source(f"{phase}_in", f"{phase}_in", initial,
                            [(t, supply * (1 - d)) for t, d in changes[phase]]))
    switch = trips[DRIVEN_TRIPS] + 5e-9
    drives = [(level - divider["th_vdd"] * supply) / divider["th_int"] for level in thresholds]
    lines.append(f"vdrive drive 0 pwl(0 {drives[0]:.6g} {switch:.6g} {drives[0]:.6g} "
                 f"{switch + 1e-9:.6g} {drives[1]:.6g})")
    simulate(folder, "core_driven", {"supply": supply, "vsum": vsum, "stop": stop}, ["core_driven.data"],
             extra="\n".join(lines))
    data = read_wrdata(Path(folder) / "core_driven.data", DRIVEN_SIGNALS, stop=stop)
    return driven_measure(data, supply, trips, vsum)


DRIVEN_SIGNALS = ["v(xcore.capa)", "v(xcore.capb)", "v(xcore.xsampler_topa)", "v(xcore.xsampler_topb)",
                  "v(rsta)", "v(rstb)", "v(tra)", "v(trb)", "v(xa)", "v(xb)", "v(charge)"]
METER = 1e-12


def ramp_and_lag(data, side, sample, supply):
    """The exponential fitted to one ramp of capacitor side, from its reset to 1 ns before its
    sampling instant, the level that it starts from, and the time by which the sample lags it."""
    time = data["time"]
    start = preceding(crossings(time, data[f"v(rst{side})"], 0.5 * supply, "fall"), sample)
    ramp = (time >= start) & (time <= sample - 1e-9)
    tau, origin = ramp_fit(time[ramp], data[f"v(xcore.cap{side})"][ramp], supply, 0.15 * supply, 0.45 * supply)
    v0 = supply * (1 - math.exp(-(start - origin) / tau))
    before = sample - 1e-9
    level = value_at(data, f"v(xcore.cap{side})", before)
    lag = (level - value_at(data, f"v(xcore.xsampler_top{side})", before)) / ((supply - level) / tau)
    return tau, v0, lag


def driven_half(data, side, sample, supply):
    """One ramp of capacitor side, ending at its sampling instant, and its held sample."""
    tau, v0, lag = ramp_and_lag(data, side, sample, supply)
    opens = following(crossings(data["time"], data[f"v(x{side})"], 0.5 * supply, "rise"), sample)
    held = value_at(data, f"v(xcore.xsampler_top{side})", opens - 0.2e-9)
    return {"tau": tau, "v0": v0, "lag": lag, "held": held,
            "injection": held - value_at(data, f"v(xcore.cap{side})", sample - lag)}


def driven_measure(data, supply, trips, vsum):
    """Ramp, sampler and charge of each capacitor, at the two sample levels."""
    half = 0.5 * supply
    time = data["time"]
    result = {}
    for side in ("a", "b"):
        rows = []
        for sample in crossings(time, data[f"v(tr{side})"], half, "fall"):
            number = np.searchsorted(trips, sample) - 1
            if number < 0 or number + 1 >= len(trips) or number % DRIVEN_TRIPS < DRIVEN_SKIP:
                continue
            row = driven_half(data, side, sample, supply)
            # The charge from the sampler into sum, which the source takes, over the half period
            # of this capacitor's transfer
            row["charge"] = -METER * (value_at(data, "v(charge)", trips[number + 1])
                                      - value_at(data, "v(charge)", trips[number]))
            rows.append(row)
        if len(rows) < 4:
            raise MeasurementError(f"{len(rows)} settled transfers of capacitor {side} in the driven core")
        held = np.array([row["held"] for row in rows])
        if np.ptp(held) < LEVEL_STEP:
            raise MeasurementError(f"the held values of capacitor {side} span only {1e3 * np.ptp(held):.2f} mV")
        charge = np.array([row["charge"] for row in rows])
        capacitance, intercept = np.polyfit(held, charge, 1)
        if not 50e-15 < capacitance < 500e-15:
            raise MeasurementError(f"Cs of capacitor {side} comes out at {1e15 * capacitance:.4g} fF")

        def at_target(name):
            slope, offset = np.polyfit(held, [row[name] for row in rows], 1)
            return float(slope * vsum + offset)

        result[side] = {"tau": float(np.mean([row["tau"] for row in rows])),
                        "v0": float(np.mean([row["v0"] for row in rows])),
                        "lag": at_target("lag"), "injection": at_target("injection"),
                        "cs": float(capacitance),
                        "q_switch": float((intercept + capacitance * vsum) / capacitance),
                        "transfers": len(rows)}
    return result


# INTEGRATOR

INTEGRATOR_RELEASE = 0.3e-6
CALIBRATION = 0.6e-6
CALIBRATION_CHARGE = 2e-15
CHOP_EDGES = (0.8e-6, 1.0e-6, 1.2e-6, 1.4e-6)
INTEGRATOR_STOP = 1.6e-6
BEFORE = 2e-9
AFTER = 150e-9
DRIFT = 100e-9


def integrator(folder, supply):
    """Ci, and the charge onto sum and out of vref at each chop edge, rising and falling."""
    chop = [(t, supply * (index % 2 == 0)) for index, t in enumerate(CHOP_EDGES)]
    extra = "\n".join([
        source("chop_in", "chop_in", 0.0, chop),
        f"ical 0 sum pwl(0 0 {CALIBRATION:.6g} 0 {CALIBRATION + 0.1e-9:.6g} {CALIBRATION_CHARGE / 1e-9:.6g} "
        f"{CALIBRATION + 1.0e-9:.6g} {CALIBRATION_CHARGE / 1e-9:.6g} {CALIBRATION + 1.1e-9:.6g} 0)"])
    simulate(folder, "integrator", {"supply": supply, "release": INTEGRATOR_RELEASE, "stop": INTEGRATOR_STOP},
             ["integrator.data"], extra=extra)
    data = read_wrdata(Path(folder) / "integrator.data", ["v(sum)", "v(vint)", "v(charge)", "v(chop)"],
                       stop=INTEGRATOR_STOP)
    data["difference"] = data["v(sum)"] - data["v(vint)"]

    def step(name, time):
        # step across the edge, less the drift of the time before it
        early, start, end = (value_at(data, name, t) for t in (time - BEFORE - DRIFT, time - BEFORE, time + AFTER))
        return end - start - (start - early) * (AFTER + BEFORE) / DRIFT

    calibration = step("difference", CALIBRATION)
    if not calibration > 0:
        raise MeasurementError("the calibration charge does not move sum less vint")
    per_volt = CALIBRATION_CHARGE / calibration
    rising = [t for index, t in enumerate(CHOP_EDGES) if index % 2 == 0]
    falling = [t for index, t in enumerate(CHOP_EDGES) if index % 2 == 1]
    return {"ci": per_volt,
            "q_rise": float(np.mean([step("difference", t) for t in rising])) * per_volt,
            "q_fall": float(np.mean([step("difference", t) for t in falling])) * per_volt,
            "q_vref_rise": float(np.mean([step("v(charge)", t) for t in rising])) * METER,
            "q_vref_fall": float(np.mean([step("v(charge)", t) for t in falling])) * METER}


# TIMING CORE

CORE_SIGNALS = ["v(xcore.capa)", "v(xcore.capb)", "v(xcore.xsampler_topa)", "v(xcore.xsampler_topb)",
                "v(rsta)", "v(rstb)", "v(tra)", "v(trb)", "v(xa)", "v(xb)", "v(cmp)", "v(vint)",
                "v(vref)", "v(chop)"]
RELEASE = 0.3e-6
LEVEL = 0.85e-6
SETTLE = 0.25e-6


def value_at(data, name, time):
    return float(np.interp(time, data["time"], data[name]))


def following(edges, time):
    later = edges[edges > time]
    if len(later) == 0:
        raise MeasurementError(f"no edge after {time:.4g} s")
    return later[0]


def preceding(edges, time):
    earlier = edges[edges < time]
    if len(earlier) == 0:
        raise MeasurementError(f"no edge before {time:.4g} s")
    return earlier[-1]


def core_half(data, side, other, sample, supply):
    """One ramp of capacitor side, ending at its sampling instant, and the start of its transfer."""
    half = 0.5 * supply
    time = data["time"]
    tau, v0, lag = ramp_and_lag(data, side, sample, supply)
    before = sample - 1e-9

    opens = following(crossings(time, data[f"v(x{side})"], 0.1 * supply, "rise"), sample)
    closes = following(crossings(time, data[f"v(x{side})"], 0.1 * supply, "fall"), opens)
    held = value_at(data, f"v(xcore.xsampler_top{side})", opens - 0.2e-9)
    return {"side": side, "sample": sample, "opens": opens, "tau": tau, "v0": v0, "lag": lag,
            "held": held,
            "injection": held - value_at(data, f"v(xcore.cap{side})", sample - lag),
            "skew": following(crossings(time, data[f"v(rst{other})"], half, "fall"), before) - sample,
            "track": sample - preceding(crossings(time, data["v(cmp)"], half, "rise"), sample),
            "vint": value_at(data, "v(vint)", opens - 0.2e-9),
            "sum": value_at(data, "v(sum)", opens - 0.2e-9),
            "vref": value_at(data, "v(vref)", opens),
            "chop": value_at(data, "v(chop)", 0.5 * (opens + closes)) > half}


def core(folder, supply, divider, levels):
    """Run the core with its threshold driven at each level, and return the run's end.

    vint's change from one transfer to the next, against the held value, gives the held value
    at which the integrator stands still. That change includes the charge that reaches sum
    outside the transfer window (the chopper's), so it is taken from transfer to transfer.
    """
    vref = divider["vref_ratio"] * supply
    drives = [(vref + offset - divider["th_vdd"] * supply) / divider["th_int"] for offset in levels]
    drives += [drives[-1]] * (2 - len(drives))
    stop = RELEASE + LEVEL * len(levels)
    params = {"supply": supply, "release": RELEASE, "switch": RELEASE + LEVEL, "stop": stop,
              "drive_low": drives[0], "drive_high": drives[1]}
    simulate(folder, "core", params, ["core.data"])
    return stop


def core_measure(folder, supply, levels, stop, gain=None):
    """Ramp, sampler, skew and transfer parameters of a core run. With one level the slope of
    vint's step against the held value is the one given, from a run at two levels."""
    data = read_wrdata(Path(folder) / "core.data", CORE_SIGNALS, stop=stop)
    half = 0.5 * supply

    halves = []
    for side, other in (("a", "b"), ("b", "a")):
        for sample in crossings(data["time"], data[f"v(tr{side})"], half, "fall"):
            since = (sample - RELEASE) % LEVEL
            if sample > RELEASE and since > SETTLE and sample < stop - 80e-9:
                halves.append(core_half(data, side, other, sample, supply))
    halves.sort(key=lambda h: h["sample"])
    halves[-1]["step"] = None
    for this, after in zip(halves, halves[1:]):
        same_level = int((this["sample"] - RELEASE) // LEVEL) == int((after["sample"] - RELEASE) // LEVEL)
        # The charge on Ci, vint less sum, so that vref still settling does not count as a step.
        step = (after["vint"] - after["sum"]) - (this["vint"] - this["sum"])
        this["step"] = step if same_level and after["side"] != this["side"] else None

    result = {}
    for side in ("a", "b"):
        own = [h for h in halves if h["side"] == side and h["step"] is not None]
        if len(own) < 2 * len(levels):
            raise MeasurementError(f"{len(own)} transfers of capacitor {side}, need {2 * len(levels)}")
        held = np.array([h["held"] for h in own])
        steps = np.array([h["step"] for h in own])
        if gain is None:
            if np.ptp(held) < 5e-3:
                raise MeasurementError(f"the held values of capacitor {side} span less than 5 mV")
            slope = -np.polyfit(held, steps, 1)[0]
        else:
            slope = gain[side]
        entry = {name: float(np.mean([h[name] for h in own]))
                 for name in ("tau", "v0", "lag", "injection", "skew", "track", "vint", "vref", "sum")}
        entry["chop"] = bool(np.mean([h["chop"] for h in own]) > 0.5)
        entry["gain"] = float(slope)
        sums = np.array([h["sum"] for h in own])
        entry["above_sum"] = float(np.mean(held + steps / slope - sums))
        entry["equilibrium"] = float(np.mean(held + steps / slope))
        entry["transfers"] = len(own)
        result[side] = entry
    if result["a"]["chop"] == result["b"]["chop"]:
        raise MeasurementError("the chop state is the same in both transfers")

    # The period at each level against vint's change over one period, for the period at which
    # vint stands still
    levels_seen = []
    for number in range(len(levels)):
        own = [h for h in halves if h["side"] == "a" and int((h["sample"] - RELEASE) // LEVEL) == number]
        if len(own) < 3:
            raise MeasurementError(f"{len(own)} transfers of capacitor a at level {number + 1}")
        samples = np.array([h["sample"] for h in own])
        charge = np.array([h["vint"] - h["sum"] for h in own])
        levels_seen.append((float(np.mean(np.diff(samples))), float(np.mean(np.diff(charge)))))
    result["levels"] = levels_seen
    return result


def core_period(levels):
    """The core deck's period extrapolated to where vint stands still."""
    (first, step_first), (second, step_second) = levels
    if step_first == step_second:
        raise MeasurementError("vint moves by the same step at both core levels")
    return first - step_first * (second - first) / (step_second - step_first)


# TRANSISTOR OSCILLATOR

OSC_STOP = 3.4e-6
OSC_PERIODS = 6
OSC_DRIFT = 5e-4


def oscillator(folder, supply):
    """Mean of the last periods of the whole oscillator, and their drift from first to last third."""
    simulate(folder, "oscillator", {"supply": supply, "stop": OSC_STOP}, ["oscillator.data"])
    data = read_wrdata(Path(folder) / "oscillator.data", ["v(clk)"], stop=OSC_STOP)
    edges = crossings(data["time"], data["v(clk)"], 0.5 * supply, "rise")
    if len(edges) < OSC_PERIODS + 1:
        raise MeasurementError(f"{len(edges)} clock edges, need {OSC_PERIODS + 1}")
    periods = np.diff(edges[-(OSC_PERIODS + 1):])
    third = OSC_PERIODS // 3
    drift = (np.mean(periods[-third:]) - np.mean(periods[:third])) / np.mean(periods)
    if abs(drift) > OSC_DRIFT:
        raise MeasurementError(f"the oscillator's last periods still drift by {100 * drift:.3f}%")
    return {"period": float(np.mean(periods)), "drift": float(drift), "edges": edges}


# PARAMETERS

CHECK_LEVELS = (-0.050, -0.035)


def blocks(folder, corner_supply):
    """Every block simulation of the model bench, the transistor oscillator at each supply and
    the loop-opened core deck that cross-checks them, one ngspice process at a time on one
    thread, each in its own folder. signoff already runs one bench a core, and runs that share
    a core take about a fifth more CPU time each."""
    folder = Path(folder)
    divider = {supply: dividers(folder / f"dividers_{supply}", supply) for supply in SUPPLIES}
    amplifier = {supply: ota(folder / f"ota_{supply}", supply) for supply in SUPPLIES}
    comparator = cmp(folder / "cmp", corner_supply)
    delay = float(np.interp(math.log(9e6), np.log(SLOPES), comparator["cmp_delay"]))
    phases, cores = {}, {}
    for supply in SUPPLIES:
        phases[supply] = logic(folder / f"logic_{supply}", supply)
        cores[supply] = core_driven(folder / f"core_driven_{supply}", supply, phases[supply], divider[supply],
                                    delay, comparator["cmp_offset"])
    charges = {supply: integrator(folder / f"integrator_{supply}", supply) for supply in SUPPLIES}
    transistor = {supply: oscillator(folder / f"oscillator_{supply}", supply) for supply in SUPPLIES}
    stop = core(folder / "core_check", corner_supply, divider[corner_supply], CHECK_LEVELS)
    check = core_measure(folder / "core_check", corner_supply, CHECK_LEVELS, stop)
    return divider, amplifier, comparator, phases, cores, charges, transistor, check


def half_estimate(divider, core_result):
    tau = 0.5 * (core_result["a"]["tau"] + core_result["b"]["tau"])
    return tau * math.log(1 / (1 - divider["vref_ratio"]))


def targets(amplifier, phases, charges, divider, core_result, supply):
    """The chopped offset, the shift of vref and the charge onto sum in each transfer.

    The OTA's offset in the chop state of each transfer splits into a chopped part and a common
    part, which moves sum's balance as a shift of vref does. The chopper's charge into vref's tap
    adds a shift of its own, at the rate of two edges a period.
    """
    offset = {side: amplifier[f"offset_{phases['chop'][side]}"] for side in ("a", "b")}
    common = 0.5 * (offset["a"] + offset["b"])
    frequency = 1 / (2 * half_estimate(divider, core_result))
    pumped = (charges["q_vref_rise"] + charges["q_vref_fall"]) * frequency * divider["vref_tap"]
    charge = {}
    for side in ("a", "b"):
        edge = charges["q_rise"] if phases["chop"][side] == 1 else charges["q_fall"]
        charge[side] = core_result[side]["q_switch"] + edge / core_result[side]["cs"]
    return {"ota_offset": offset["a"] - common, "vref_shift": common - pumped,
            "q_sum_a": charge["a"], "q_sum_b": charge["b"], "pumped": pumped}


def parameters(divider, amplifier, comparator, phases, cores, charges, noise_result, corner_supply):
    table = {"supply": list(SUPPLIES)}
    for name in ("vref_ratio", "th_vdd", "th_int", "th_tst"):
        table[name] = [float(divider[s][name]) for s in SUPPLIES]
    for side in ("a", "b"):
        table[f"tau_{side}"] = [cores[s][side]["tau"] for s in SUPPLIES]
        table[f"v0_{side}"] = [cores[s][side]["v0"] for s in SUPPLIES]
        table[f"v_inj_{side}"] = [cores[s][side]["injection"] for s in SUPPLIES]
    table["t_lag"] = [0.5 * (cores[s]["a"]["lag"] + cores[s]["b"]["lag"]) for s in SUPPLIES]
    table["t_skew"] = [phases[s]["t_skew"] for s in SUPPLIES]
    table["t_track"] = [phases[s]["t_track"] for s in SUPPLIES]
    table["cs_ci"] = [0.5 * (cores[s]["a"]["cs"] + cores[s]["b"]["cs"]) / charges[s]["ci"] for s in SUPPLIES]
    table["ota_gain"] = [float(amplifier[s]["ota_gain"]) for s in SUPPLIES]
    table["vint_mid"] = [float(amplifier[s]["vint_mid"]) for s in SUPPLIES]
    table["vint_hold"] = [float(amplifier[s]["vint_hold"]) for s in SUPPLIES]
    split = [targets(amplifier[s], phases[s], charges[s], divider[s], cores[s], s) for s in SUPPLIES]
    for name in ("ota_offset", "vref_shift", "q_sum_a", "q_sum_b"):
        table[name] = [entry[name] for entry in split]
    table["cmp_offset"] = comparator["cmp_offset"]
    table["cmp_slope"] = comparator["cmp_slope"]
    table["cmp_delay"] = comparator["cmp_delay"]
    table["noise_white"] = noise_result["noise_white"]
    table["noise_corner"] = noise_result["noise_corner"]
    table["ramp_noise"] = noise_result["ramp_noise"]
    table["vint_start"] = float(amplifier[corner_supply]["vint_hold"])
    return table


# MODEL RUNS

SETTLE_HALVES = 400
PERIOD_HALVES = 800
JITTER_PERIODS = 10000
SPANS = np.unique(np.round(np.logspace(0, 3, 25)).astype(int))
SWEEP = np.round(np.arange(1.62, 1.98 + 1e-9, 0.01), 3)
SEED = 1
# The loop bounds the time error of threshold noise within a few tens of periods, so the growth
# beyond them is also fitted on its own.
LARGE_SPAN = 30


def quiet(table):
    return dict(table, ramp_noise=0.0, noise_white=0.0, noise_corner=0.0)


def model_runs(folder, table, supply):
    """Settled period in both simulators, the noise record in both, the threshold and ramp
    noise records alone in Verilator, and the supply sweep."""
    folder = Path(folder)
    commands = {simulator: model.build(simulator, folder / simulator) for simulator in model.SIMULATORS}
    settled = {"vdd": supply, "halves": SETTLE_HALVES + PERIOD_HALVES, "hold": 0, "vtst": 0}
    noisy = dict(settled, halves=SETTLE_HALVES + 2 * JITTER_PERIODS)
    periods, full = {}, {}
    for simulator, command in commands.items():
        record = model.run_model(simulator, folder / simulator / "settled", quiet(table), settled, command)
        periods[simulator] = model.settled_period(record, SETTLE_HALVES)
        full[simulator] = model.run_model(simulator, folder / simulator / "jitter", table, noisy, command)
    difference = model.record_difference(full["icarus"], full["verilator"])

    alone = {"threshold": dict(table, ramp_noise=0.0),
             "ramp": dict(table, noise_white=0.0, noise_corner=0.0)}
    records = {"full": full["verilator"]}
    for name, parameters in alone.items():
        records[name] = model.run_model("verilator", folder / "verilator" / f"jitter_{name}", parameters, noisy,
                                        commands["verilator"])

    sweep = []
    for level in SWEEP:
        run = dict(settled, vdd=float(level))
        record = model.run_model("verilator", folder / "sweep", quiet(table), run, commands["verilator"])
        sweep.append((float(level), model.settled_period(record, SETTLE_HALVES)))
    return periods, records, difference, sweep


def jitter(record):
    """Accumulated jitter against N over the settled record, its exponent and the phase noise
    that its growth at the largest N implies for a clock of white frequency noise."""
    edges = model.rising_edges(record)[SETTLE_HALVES // 2:]
    sigmas = accumulated_jitter(edges, SPANS)
    slope = jitter_slope(SPANS, sigmas)
    large = SPANS >= LARGE_SPAN
    slope_large = jitter_slope(SPANS[large], sigmas[large])
    frequency = 1.0 / np.mean(np.diff(edges))
    per_period = sigmas[-1] ** 2 / SPANS[-1]
    phase_noise = 10 * math.log10(frequency ** 3 * per_period / 1e12)
    return SPANS, sigmas, slope, slope_large, phase_noise


# CROSS-CHECK

def check_parameters(table, check, amplifier, supply):
    """The parameters of the corner's supply replaced, group by group, by the loop-opened core
    deck's, each group as its own table."""
    index = SUPPLIES.index(supply)

    def replaced(changes):
        new = {name: list(value) if isinstance(value, list) else value for name, value in table.items()}
        for name, value in changes.items():
            if isinstance(new[name], list) and len(new[name]) == len(SUPPLIES):
                new[name][index] = value
            else:
                new[name] = value
        return new

    gain = amplifier["ota_gain"]
    side_sum = {side: check[side]["vref"] - (check[side]["vint"] - amplifier["vint_mid"]) / gain
                - check[side]["equilibrium"] for side in ("a", "b")}
    vref = table["vref_ratio"][index] * supply
    common = 0.5 * (side_sum["a"] + side_sum["b"])
    return {
        "ramp": replaced({f"{name}_{side}": check[side][name] for name in ("tau", "v0") for side in ("a", "b")}),
        "sampler": replaced({"t_lag": 0.5 * (check["a"]["lag"] + check["b"]["lag"]),
                             "v_inj_a": check["a"]["injection"], "v_inj_b": check["b"]["injection"]}),
        "skew": replaced({"t_skew": 0.5 * (check["a"]["skew"] + check["b"]["skew"])}),
        # held = vref + vref_shift + s ota_offset - q_sum_side - (vint - vint_mid)/gain at balance
        "target": replaced({"ota_offset": 0.5 * (side_sum["b"] - side_sum["a"]),
                            "vref_shift": 0.5 * (check["a"]["vref"] + check["b"]["vref"]) - vref,
                            "q_sum_a": common, "q_sum_b": common}),
    }


def terms(folder, table, check, amplifier, supply, period):
    """How far the model's period moves when each group of parameters comes from the core deck."""
    settled = {"vdd": supply, "halves": SETTLE_HALVES + PERIOD_HALVES, "hold": 0, "vtst": 0}
    moved = {}
    for name, changed in check_parameters(table, check, amplifier, supply).items():
        record = model.run_model("icarus", Path(folder) / name, quiet(changed), settled)
        moved[name] = 100 * (model.settled_period(record, SETTLE_HALVES) - period) / period
    return moved


# MAIN

def write_table(path, header, rows):
    lines = [",".join(header)] + [",".join(f"{value:.9g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    supply = round(float(env["SIGNOFF_VDD"]), 3)
    if supply not in SUPPLIES:
        raise MeasurementError(f"the corner's supply {supply} V is not one of {SUPPLIES}")

    divider, amplifier, comparator, phases, cores, charges, transistor, check = blocks(folder, supply)
    estimate = 1.0 / (2 * half_estimate(divider[supply], cores[supply]))
    noise_result = noise(folder / "noise", supply, half_estimate(divider[supply], cores[supply]))
    table = parameters(divider, amplifier, comparator, phases, cores, charges, noise_result, supply)
    table["noise_lowest"] = estimate / (2 * JITTER_PERIODS)
    table["seed"] = SEED
    model.write_run(folder / "cedro.par", table, {})

    periods, records, difference, sweep = model_runs(folder / "model", table, supply)
    spans, sigmas, slope, slope_large, phase_noise = jitter(records["full"])
    slope_threshold = jitter(records["threshold"])[2]
    slope_ramp = jitter(records["ramp"])[2]
    write_table(folder / "sweep.csv", ["vdd", "period"], sweep)
    write_table(folder / "jitter.csv", ["periods", "sigma"], zip(spans, sigmas))
    write_table(folder / "transistor.csv", ["vdd", "period"],
                [(level, transistor[level]["period"]) for level in SUPPLIES])

    reference = transistor[supply]["period"]
    error = 100 * (periods["icarus"] - reference) / reference
    model_period = dict(sweep)
    model_shift = {level: 100 * (model_period[1.8] / model_period[level] - 1) for level in (1.62, 1.98)}
    transistor_shift = {level: 100 * (transistor[1.8]["period"] / transistor[level]["period"] - 1)
                        for level in (1.62, 1.98)}
    moved = terms(folder / "terms", table, check, amplifier[supply], supply, periods["icarus"])
    split = targets(amplifier[supply], phases[supply], charges[supply], divider[supply], cores[supply], supply)
    entry = cores[supply]
    figures = {
        "period_error_pct": error,
        "jitter_slope": slope,
        "jitter_slope_large_n": slope_large,
        "jitter_slope_threshold": slope_threshold,
        "jitter_slope_ramp": slope_ramp,
        "model_freq_mhz": 1e-6 / periods["icarus"],
        "transistor_freq_mhz": 1e-6 / reference,
        "transistor_drift_pct": 100 * max(abs(transistor[level]["drift"]) for level in SUPPLIES),
        "core_check_pct": 100 * (core_period(check["levels"]) - reference) / reference,
        "simulator_difference_ps": 1e12 * difference,
        "sweep_shift_low_pct": model_shift[1.62],
        "sweep_shift_high_pct": model_shift[1.98],
        "transistor_shift_low_pct": transistor_shift[1.62],
        "transistor_shift_high_pct": transistor_shift[1.98],
        "supply_error_low_pct": model_shift[1.62] - transistor_shift[1.62],
        "supply_error_high_pct": model_shift[1.98] - transistor_shift[1.98],
        "term_ramp_pct": moved["ramp"],
        "term_sampler_pct": moved["sampler"],
        "term_skew_pct": moved["skew"],
        "term_target_pct": moved["target"],
        "pn_1mhz_dbc": phase_noise,
        "ota_gain_db": 20 * math.log10(amplifier[supply]["ota_gain"]),
        "ota_offset_mv": 1e3 * split["ota_offset"],
        "vref_shift_mv": 1e3 * split["vref_shift"],
        "vref_pumped_mv": 1e3 * split["pumped"],
        "q_sum_a_mv": 1e3 * split["q_sum_a"],
        "q_sum_b_mv": 1e3 * split["q_sum_b"],
        "cs_ff": 1e15 * 0.5 * (entry["a"]["cs"] + entry["b"]["cs"]),
        "ci_ff": 1e15 * charges[supply]["ci"],
        "t_skew_ps": 1e12 * phases[supply]["t_skew"],
        "cmp_delay_ns": 1e9 * float(np.interp(math.log(9e6), np.log(SLOPES), comparator["cmp_delay"])),
        "cmp_noise_uv": 1e6 * noise_result["noise_white"],
        "cmp_floor_nv": 1e9 * noise_result["cmp_floor"],
        "cmp_corner_khz": 1e-3 * noise_result["cmp_corner"],
        "cmp_flicker_exponent": noise_result["cmp_exponent"],
        "ramp_noise_uv": 1e6 * noise_result["ramp_noise"],
        "injection_mv": 1e3 * 0.5 * (entry["a"]["injection"] + entry["b"]["injection"]),
        "ramp_start_mv": 1e3 * 0.5 * (entry["a"]["v0"] + entry["b"]["v0"]),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
