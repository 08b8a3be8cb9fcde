import math
import os
from concurrent.futures import ThreadPoolExecutor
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
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        raise MeasurementError(f"{name}: ngspice failed, see {folder / 'ngspice.log'}")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise MeasurementError(f"{name}: no {output} in {folder}")
    return folder


# DIVIDERS

def dividers(folder, supply):
    simulate(folder, "dividers", {"supply": supply}, ["dividers.data"])
    row = read_numbers(folder, "dividers.data", 5)[-1]
    return dict(zip(["vref_ratio", "th_vdd", "th_int", "th_tst"], row[1:]))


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
    capacitor = data[f"v(xcore.cap{side})"]
    start = preceding(crossings(time, data[f"v(rst{side})"], half, "fall"), sample)
    ramp = (time >= start) & (time <= sample - 1e-9)
    tau, origin = ramp_fit(time[ramp], capacitor[ramp], supply, 0.15 * supply, 0.45 * supply)
    v0 = supply * (1 - math.exp(-(start - origin) / tau))

    before = sample - 1e-9
    level = value_at(data, f"v(xcore.cap{side})", before)
    slope = (supply - level) / tau
    lag = (level - value_at(data, f"v(xcore.xsampler_top{side})", before)) / slope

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
    return result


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

WORKERS = 4
LEVELS_TWO = (-0.050, -0.035)
LEVEL_ONE = (-0.042,)


def blocks(folder, corner_supply):
    """Every block simulation of the model bench, the model's parameters from them, and the
    transistor oscillator. The long runs go side by side, each one ngspice process on one
    thread in its own folder."""
    folder = Path(folder)
    divider = {supply: dividers(folder / f"dividers_{supply}", supply) for supply in SUPPLIES}
    amplifier = {supply: ota(folder / f"ota_{supply}", supply) for supply in SUPPLIES}
    levels = {supply: LEVELS_TWO if supply == corner_supply else LEVEL_ONE for supply in SUPPLIES}
    with ThreadPoolExecutor(WORKERS) as pool:
        transistor = pool.submit(oscillator, folder / "oscillator", corner_supply)
        stops = {supply: pool.submit(core, folder / f"core_{supply}", supply, divider[supply], levels[supply])
                 for supply in SUPPLIES}
        comparator = pool.submit(cmp, folder / "cmp", corner_supply)
        transistor, comparator = transistor.result(), comparator.result()
        stops = {supply: job.result() for supply, job in stops.items()}

    cores = {corner_supply: core_measure(folder / f"core_{corner_supply}", corner_supply, LEVELS_TWO,
                                         stops[corner_supply])}
    gain = {side: cores[corner_supply][side]["gain"] for side in ("a", "b")}
    for supply in SUPPLIES:
        if supply != corner_supply:
            cores[supply] = core_measure(folder / f"core_{supply}", supply, LEVEL_ONE, stops[supply], gain)
    return divider, amplifier, comparator, cores, transistor


def chopped(amplifier, core_result, supply):
    """Chopped offset and the charge onto sum, from the held values at which vint stands still."""
    gain = amplifier["ota_gain"]
    side_sum = {}
    for side in ("a", "b"):
        entry = core_result[side]
        side_sum[side] = entry["vref"] - (entry["vint"] - amplifier["vint_mid"]) / gain - entry["equilibrium"]
    # v_sum = vref + s ota_offset - (vint - vint_mid)/gain, held = v_sum - q_sum, s = +1 in A
    return 0.5 * (side_sum["b"] - side_sum["a"]), 0.5 * (side_sum["a"] + side_sum["b"])


def parameters(divider, amplifier, comparator, cores, noise_result, corner_supply):
    table = {"supply": list(SUPPLIES)}
    for name in ("vref_ratio", "th_vdd", "th_int", "th_tst"):
        table[name] = [float(divider[s][name]) for s in SUPPLIES]
    for side in ("a", "b"):
        table[f"tau_{side}"] = [cores[s][side]["tau"] for s in SUPPLIES]
        table[f"v0_{side}"] = [cores[s][side]["v0"] for s in SUPPLIES]
        table[f"v_inj_{side}"] = [cores[s][side]["injection"] for s in SUPPLIES]
    for name, key in (("t_lag", "lag"), ("t_skew", "skew"), ("t_track", "track")):
        table[name] = [0.5 * (cores[s]["a"][key] + cores[s]["b"][key]) for s in SUPPLIES]
    table["cs_ci"] = [0.5 * (cores[s]["a"]["gain"] + cores[s]["b"]["gain"]) for s in SUPPLIES]
    table["ota_gain"] = [float(amplifier[s]["ota_gain"]) for s in SUPPLIES]
    table["vint_mid"] = [float(amplifier[s]["vint_mid"]) for s in SUPPLIES]
    table["vint_hold"] = [float(amplifier[s]["vint_hold"]) for s in SUPPLIES]
    split = [chopped(amplifier[s], cores[s], s) for s in SUPPLIES]
    table["ota_offset"] = [offset for offset, _ in split]
    table["q_sum"] = [charge for _, charge in split]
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

    divider, amplifier, comparator, cores, transistor = blocks(folder, supply)
    entry = cores[supply]
    estimate = 1.0 / (math.log(1 / (1 - divider[supply]["vref_ratio"])) * (entry["a"]["tau"] + entry["b"]["tau"]))
    half_period = entry["a"]["tau"] * math.log(1 / (1 - divider[supply]["vref_ratio"]))
    noise_result = noise(folder / "noise", supply, half_period)
    table = parameters(divider, amplifier, comparator, cores, noise_result, supply)
    table["noise_lowest"] = estimate / (2 * JITTER_PERIODS)
    table["seed"] = SEED
    model.write_run(folder / "cedro.par", table, {})

    periods, records, difference, sweep = model_runs(folder / "model", table, supply)
    spans, sigmas, slope, slope_large, phase_noise = jitter(records["full"])
    slope_threshold = jitter(records["threshold"])[2]
    slope_ramp = jitter(records["ramp"])[2]
    write_table(folder / "sweep.csv", ["vdd", "period"], sweep)
    write_table(folder / "jitter.csv", ["periods", "sigma"], zip(spans, sigmas))

    error = 100 * (periods["icarus"] - transistor["period"]) / transistor["period"]
    middle = dict(sweep)[1.8]
    figures = {
        "period_error_pct": error,
        "jitter_slope": slope,
        "jitter_slope_large_n": slope_large,
        "jitter_slope_threshold": slope_threshold,
        "jitter_slope_ramp": slope_ramp,
        "model_freq_mhz": 1e-6 / periods["icarus"],
        "transistor_freq_mhz": 1e-6 / transistor["period"],
        "transistor_drift_pct": 100 * transistor["drift"],
        "simulator_difference_ps": 1e12 * difference,
        "sweep_shift_low_pct": 100 * (middle / dict(sweep)[1.62] - 1),
        "sweep_shift_high_pct": 100 * (middle / dict(sweep)[1.98] - 1),
        "pn_1mhz_dbc": phase_noise,
        "ota_gain_db": 20 * math.log10(amplifier[supply]["ota_gain"]),
        "cmp_delay_ns": 1e9 * float(np.interp(math.log(9e6), np.log(SLOPES), comparator["cmp_delay"])),
        "cmp_noise_uv": 1e6 * noise_result["noise_white"],
        "cmp_floor_nv": 1e9 * noise_result["cmp_floor"],
        "cmp_corner_khz": 1e-3 * noise_result["cmp_corner"],
        "cmp_flicker_exponent": noise_result["cmp_exponent"],
        "ramp_noise_uv": 1e6 * noise_result["ramp_noise"],
        "held_minus_vref_mv": 1e3 * (0.5 * (entry["a"]["equilibrium"] + entry["b"]["equilibrium"])
                                     - 0.5 * (entry["a"]["vref"] + entry["b"]["vref"])),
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
