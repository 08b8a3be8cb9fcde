"""Split of the oscillator's supply shift into its terms, from probe runs at fixed supplies."""

import csv
import math
import os
import re
import sys

import numpy as np

from cedro_meas.edges import crossings
from cedro_meas.equation import ramp_fit
from cedro_meas.waveform import MeasurementError, read_wrdata

RATIO = 0.4
HALF_PERIODS = 30
FIT_LEVELS = (0.1, 0.35)
TRACKING_LEVEL = 0.95
TRACKING_LEAD = 0.5e-9
TRANSFER_START_LEVEL = 0.1
TRANSFER_END_LEVEL = 0.9
NOMINAL = 1.8
SUPPLIES = (1.62, 1.8, 1.98)

# Names in the extracted core, whose nets take the schematic's path with "_" and whose devices are
# numbered by Magic (checked against the run's netlist by probed_devices)
SIDES = {
    "a": {"timing": "v(x1.xcore.capa)", "top": "v(x1.xcore.xsampler_topa)", "reset": "v(x1.rsta)",
          "track": "v(x1.tra)", "transfer": "v(x1.xa)",
          "reset_vth": "@m.x1.xcore.x43.msky130_fd_pr__nfet_01v8[vth]",
          "track_vth": "@m.x1.xcore.x6.msky130_fd_pr__nfet_01v8_lvt[vth]"},
    "b": {"timing": "v(x1.xcore.capb)", "top": "v(x1.xcore.xsampler_topb)", "reset": "v(x1.rstb)",
          "track": "v(x1.trb)", "transfer": "v(x1.xb)",
          "reset_vth": "@m.x1.xcore.x9.msky130_fd_pr__nfet_01v8[vth]",
          "track_vth": "@m.x1.xcore.x53.msky130_fd_pr__nfet_01v8_lvt[vth]"},
}
SIGNALS = ["v(vdd)", "v(clk)", "v(x1.sum)", "v(x1.vref)", "v(x1.chop)"] + [
    name for side in SIDES.values() for name in side.values()]

# Terms in the order in which the held level is built up from 0.4 vdd, then the timing terms
LEVEL_TERMS = ["vref", "integrator", "charge", "turnoff", "lag"]
TERMS = ["skew", "lag", "turnoff", "start", "swing", "integrator", "charge", "vref"]
TITLES = {
    "skew": "Skew between the reset switch and the track switch turning off",
    "lag": "Track switch lag (Ron Cs)",
    "turnoff": "Track switch turn-off",
    "start": "Ramp start",
    "swing": "R Ct with the supply and the swing",
    "integrator": "Integrator input error at the end of each transfer",
    "charge": "Charge onto sum",
    "vref": "vref away from 0.4 vdd",
}
FIT_TITLE = "of which the fitted ramp's R Ct"
SUMS = {
    "total": "Total of the terms",
    "split_change": "Change of the mean half period",
    "measured": "Measured from clk",
}
RECORD_FIELDS = ["side", "chop", "supply", "reset_off", "start", "tau", "track_off", "next_reset_off",
                 "timing_at_off", "lag", "held", "sum_end", "vref_end"]


# GATE AND RAMP INSTANTS

def turn_off(time, gate, source, threshold, start=None, stop=None):
    """Instants at which an nfet's gate falls to one threshold above its source."""
    return crossings(time, np.asarray(gate) - np.asarray(source) - np.asarray(threshold), 0.0, "fall", start, stop)


def fitted_start(time, voltage, supply, low, high):
    """Start and R Ct of a ramp toward supply, from a straight-line fit of log(supply - v) between two levels."""
    tau, start = ramp_fit(time, voltage, supply, low, high)
    return start, tau


def first_after(instants, moment, what):
    later = instants[instants > moment]
    if len(later) == 0:
        raise MeasurementError(f"no {what} after {moment:.6g} s")
    return float(later[0])


def last_before(instants, moment, what):
    earlier = instants[instants < moment]
    if len(earlier) == 0:
        raise MeasurementError(f"no {what} before {moment:.6g} s")
    return float(earlier[-1])


# HALF PERIODS

def half_period(data, side, other, begin, end_of_data):
    """The instants and levels of the ramp that starts when this side's reset switch turns off at begin."""
    time = data["time"]
    names, others = SIDES[side], SIDES[other]
    supply = float(np.interp(begin, time, data["v(vdd)"]))
    timing = data[names["timing"]]
    top = data[names["top"]]
    ground = np.zeros_like(time)

    next_reset = first_after(turn_off(time, data[others["reset"]], ground, data[others["reset_vth"]]),
                             begin, "reset switch turn-off")
    source = np.minimum(timing, top)
    track_off = turn_off(time, data[names["track"]], source, data[names["track_vth"]], begin, next_reset + 20e-9)
    track_off = last_before(track_off, next_reset + 20e-9, "track switch turn-off")
    # The lag is read a little ahead of the gate edge, because the simulator's steps across the
    # edge are too coarse to interpolate the two plates against each other.
    tracking = last_before(crossings(time, data[names["track"]], TRACKING_LEVEL * supply, "fall", begin, track_off),
                           track_off, "track gate edge") - TRACKING_LEAD
    transfer = first_after(crossings(time, data[names["transfer"]], TRANSFER_START_LEVEL * supply, "rise"),
                           track_off, "transfer")
    transfer_end = first_after(crossings(time, data[names["transfer"]], TRANSFER_END_LEVEL * supply, "fall"),
                               transfer, "end of transfer")
    if transfer_end > end_of_data:
        raise MeasurementError("the run ends before the last transfer")

    ramp = (time > begin) & (time < track_off)
    start, tau = fitted_start(time[ramp], timing[ramp], supply, FIT_LEVELS[0] * supply, FIT_LEVELS[1] * supply)
    at = lambda name, moment: float(np.interp(moment, time, data[name]))
    return {
        "side": side,
        "chop": round(at("v(x1.chop)", 0.5 * (begin + next_reset)) / supply),
        "supply": supply,
        "reset_off": begin,
        "start": start,
        "tau": tau,
        "track_off": track_off,
        "next_reset_off": next_reset,
        "timing_at_off": at(names["timing"], track_off),
        "lag": at(names["timing"], tracking) - at(names["top"], tracking),
        "held": at(names["top"], transfer),
        "sum_end": at("v(x1.sum)", transfer_end),
        "vref_end": at("v(x1.vref)", transfer_end),
    }


def half_periods(data, count=HALF_PERIODS):
    """The last count whole half periods of a run, each from one reset switch turning off to the other's."""
    time = data["time"]
    ground = np.zeros_like(time)
    starts = sorted([(instant, side, other) for side, other in (("a", "b"), ("b", "a"))
                     for instant in turn_off(time, data[SIDES[side]["reset"]], ground, data[SIDES[side]["reset_vth"]])])
    records = []
    for instant, side, other in reversed(starts[:-1]):
        try:
            records.append(half_period(data, side, other, instant, time[-1]))
        except MeasurementError:
            if records:
                break
            continue
        if len(records) == count:
            break
    if len(records) < count:
        raise MeasurementError(f"{len(records)} whole half periods with their transfers, need {count}")
    records.reverse()
    sides = [record["side"] for record in records]
    if any(first == second for first, second in zip(sides, sides[1:])):
        raise MeasurementError("the half periods do not alternate between the two capacitors")
    return records


# SPLIT

def level_time(level, supply, tau):
    """Time for an ideal ramp through R Ct = tau from 0 to level."""
    return tau * math.log(supply / (supply - level))


def split(record, tau):
    """Terms of one half period in seconds, converted to time at the reference R Ct tau.

    The held level is built from 0.4 vdd one term at a time, and each term is the time that its step
    adds on the reference ramp, so the terms and the reference time add up exactly to the half period.
    """
    supply = record["supply"]
    steps = {
        "vref": record["vref_end"] - RATIO * supply,
        "integrator": record["sum_end"] - record["vref_end"],
        "charge": record["held"] - record["sum_end"],
        "turnoff": record["timing_at_off"] - record["lag"] - record["held"],
        "lag": record["lag"],
    }
    level = RATIO * supply
    terms = {}
    for name in LEVEL_TERMS:
        terms[name] = level_time(level + steps[name], supply, tau) - level_time(level, supply, tau)
        level += steps[name]
    terms["reference"] = level_time(RATIO * supply, supply, tau)
    terms["start"] = record["start"] - record["reset_off"]
    terms["swing"] = record["track_off"] - record["start"] - level_time(record["timing_at_off"], supply, tau)
    terms["skew"] = record["next_reset_off"] - record["track_off"]
    return terms


def fitted_rc_time(record, tau):
    """The part of the swing term that the fitted ramp's own R Ct gives against tau."""
    level, supply = record["timing_at_off"], record["supply"]
    return level_time(level, supply, record["tau"]) - level_time(level, supply, tau)


def mean_terms(records, tau):
    splits = [split(record, tau) for record in records]
    return {name: float(np.mean([terms[name] for terms in splits])) for name in splits[0]}


def mean_errors(records, tau):
    """Standard error of each term's mean and of the half period, from the spread of whole periods.

    Whole periods are taken because the two capacitors and chop phases alternate, which would
    otherwise count as noise.
    """
    splits = [split(record, tau) for record in records]
    columns = {name: [terms[name] for terms in splits] for name in TERMS}
    columns["half"] = [record["next_reset_off"] - record["reset_off"] for record in records]
    errors = {}
    for name, values in columns.items():
        periods = np.asarray(values[:len(values) // 2 * 2]).reshape(-1, 2).mean(axis=1)
        if len(periods) < 2:
            errors[name] = math.nan
            continue
        errors[name] = float(np.std(periods, ddof=1) / math.sqrt(len(periods)))
    return errors


def half_period_mean(records):
    return float(np.mean([record["next_reset_off"] - record["reset_off"] for record in records]))


def clock_frequency(data, records):
    """Mean clock frequency over the span of the half periods."""
    supply = records[0]["supply"]
    edges = crossings(data["time"], data["v(clk)"], 0.5 * supply, "rise",
                      records[0]["reset_off"], records[-1]["next_reset_off"])
    if len(edges) < 2:
        raise MeasurementError("no clock edges over the half periods")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def shares(runs, nominal=NOMINAL):
    """Share of each term in the frequency change from the nominal supply, in %.

    runs maps each supply to (records, clock frequency). The reference R Ct is the nominal run's,
    so a change of R Ct with the supply is counted in the swing term.
    """
    if nominal not in runs:
        raise MeasurementError(f"no run at {nominal} V")
    base_records, base_frequency = runs[nominal]
    tau = float(np.mean([record["tau"] for record in base_records]))
    base = mean_terms(base_records, tau)
    base_half = half_period_mean(base_records)
    base_errors = mean_errors(base_records, tau)
    table = {}
    for supply, (records, frequency) in sorted(runs.items()):
        if supply == nominal:
            continue
        terms = mean_terms(records, tau)
        row = {name: -100.0 * (terms[name] - base[name]) / base_half for name in TERMS}
        row["total"] = sum(row[name] for name in TERMS)
        row["split_change"] = -100.0 * (half_period_mean(records) - base_half) / base_half
        row["measured"] = 100.0 * (frequency / base_frequency - 1.0)
        errors = mean_errors(records, tau)
        row["error"] = {name: 100.0 * math.hypot(errors[name], base_errors[name]) / base_half for name in errors}
        row["error"]["total"] = row["error"].pop("half")
        table[supply] = row
    return table


# PROBED DEVICES

PROBE = re.compile(r"@m\.x1\.xcore\.(x\w+)\.m(\w+)\[vth\]")


def core_devices(netlist):
    """Instance lines of the cedro_core subcircuit, by lower-case name."""
    devices, inside, lines = {}, False, []
    with open(netlist) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    for line in lines:
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == "cedro_core"
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x"):
            devices[fields[0]] = fields[1:]
    if not devices:
        raise MeasurementError(f"{netlist}: no cedro_core subcircuit")
    return devices


def probed_devices(netlist):
    """Check that each probed threshold is one finger of its side's reset or track switch."""
    devices = core_devices(netlist)
    for side, names in SIDES.items():
        for role, gate, model in (("reset_vth", f"rst{side}", "sky130_fd_pr__nfet_01v8"),
                                  ("track_vth", f"tr{side}", "sky130_fd_pr__nfet_01v8_lvt")):
            wanted = [name for name, fields in devices.items()
                      if len(fields) > 4 and fields[4] == model and fields[1] == gate and f"cap{side}" in (fields[0], fields[2])]
            found = PROBE.fullmatch(names[role])
            if found is None or found.group(2) != model or found.group(1) not in wanted:
                raise MeasurementError(f"{names[role]} is not a finger of the switch on {gate}; the netlist has "
                                       + (", ".join(sorted(wanted)) or "none"))


# RUN FILES

def read_records(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasurementError(f"{path}: no half periods")
    return [{name: value if name == "side" else float(value) for name, value in row.items()} for row in rows]


def write_records(path, records, frequency):
    with open(path, "w", newline="") as handle:
        table = csv.DictWriter(handle, RECORD_FIELDS + ["clock_hz"])
        table.writeheader()
        for record in records:
            table.writerow({**{name: record[name] for name in RECORD_FIELDS}, "clock_hz": repr(float(frequency))})


def run():
    """Post step of one probe run: the half periods go to terms.csv, a few figures to the log."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    probed_devices(os.path.join(folder, "cells.spice"))
    data = read_wrdata(os.path.join(folder, "supply_terms.data"), SIGNALS)
    records = half_periods(data)
    frequency = clock_frequency(data, records)
    write_records(os.path.join(folder, "terms.csv"), records, frequency)
    chops = {record["chop"] for record in records}
    return {
        "freq_mhz": 1e-6 * frequency,
        "half_period_ns": 1e9 * half_period_mean(records),
        "tau_ns": 1e9 * float(np.mean([record["tau"] for record in records])),
        "lag_mv": 1e3 * float(np.mean([record["lag"] for record in records])),
        "held_error_mv": 1e3 * float(np.mean([record["held"] - RATIO * record["supply"] for record in records])),
        "chop_phases": len(chops),
    }


def run_name(corner, supply=None, sample=None):
    """The folder name that signoff sim gives one run."""
    return corner + (f"_vdd_{supply:g}" if supply is not None else "") + (f"_sample_{sample}" if sample else "")


def find_run(folder, name, wanted):
    for root, _, files in os.walk(folder):
        if os.path.basename(root) == name and wanted in files:
            return root
    raise MeasurementError(f"no run {name} with {wanted} under {folder}")


def supply_bench_shifts(folder):
    """shift_pct at 1.62 and 1.98 V, as the supply bench's post step printed them."""
    with open(os.path.join(folder, "post.log")) as handle:
        values = [float(line.split("=")[1]) for line in handle if line.startswith("shift_pct")]
    if len(values) != 2:
        raise MeasurementError(f"{folder}: no supply bench figures")
    return dict(zip((1.62, 1.98), values))


def worst_sample(folder, corner):
    """The mismatch draw whose supply bench figure lies furthest from zero."""
    found = {}
    for root, _, files in os.walk(folder):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", os.path.basename(root))
        if match and "post.log" in files:
            found[int(match.group(1))] = max(map(abs, supply_bench_shifts(root).values()))
    if not found:
        raise MeasurementError(f"no mismatch draws of {corner} under {folder}")
    return max(found, key=found.get)


def report(probe, bench, corner, sample=None, tolerance=0.01, agreement=0.03):
    """The table of shares, with the sum check and the supply bench beside it; 1 if a check fails."""
    runs = {}
    for supply in SUPPLIES:
        folder = find_run(probe, run_name(corner, supply, sample), "terms.csv")
        records = read_records(os.path.join(folder, "terms.csv"))
        runs[supply] = (records, records[0]["clock_hz"])
    table = shares(runs)
    compared = supply_bench_shifts(find_run(bench, run_name(corner, sample=sample), "post.log"))

    lines = ["| Term | " + " | ".join(f"{supply} V | error" for supply in table) + " |",
             "|---|" + "---|---|" * len(table)]
    for name in TERMS + ["total", "split_change", "measured"]:
        cells = [f"{row[name]:+.3f} | " + (f"{row['error'][name]:.3f}" if name in row["error"] else "")
                 for row in table.values()]
        lines.append(f"| {(TITLES | SUMS)[name]} | " + " | ".join(cells) + " |")
    lines.append("| Supply bench | " + " | ".join(f"{compared[supply]:+.3f} | " for supply in table) + " |")
    print("\n".join(lines))

    status = 0
    for supply, row in table.items():
        if abs(row["total"] - row["measured"]) > tolerance:
            print(f"{supply} V: the terms add up to {row['total']:+.4f}%, clk gives {row['measured']:+.4f}%")
            status = 1
        if abs(row["measured"] - compared[supply]) > agreement:
            print(f"{supply} V: the probe gives {row['measured']:+.4f}%, the supply bench {compared[supply]:+.4f}%")
            status = 1
    return status


def bench_figures(folder):
    """The figures that a bench's post step printed, by name."""
    figures = {}
    with open(os.path.join(folder, "post.log")) as handle:
        for line in handle:
            name, equals, value = line.partition("=")
            if equals:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    continue
    return figures


def offset(pairs):
    """Terms of the half period against the period equation, in % of its half period.

    Each pair is a probe run and the osc bench run of the same circuit and corner, whose copies give
    the equation's R and Ct. The reference R Ct is the equation's, so the swing term carries the
    fitted ramp's R Ct against it, which is printed on its own line as well.
    """
    columns = []
    for probe, osc in pairs:
        records = read_records(os.path.join(probe, "terms.csv"))
        figures = bench_figures(osc)
        tau = 1e3 * figures["resistance_kohm"] * 1e-15 * figures["ct_ff"]
        terms = mean_terms(records, tau)
        reference = terms["reference"]
        row = {name: 100.0 * terms[name] / reference for name in TERMS}
        row["fit"] = 100.0 * float(np.mean([fitted_rc_time(record, tau) for record in records])) / reference
        row["total"] = sum(row[name] for name in TERMS)
        row["half"] = 100.0 * (half_period_mean(records) / reference - 1.0)
        row["osc"] = figures["equation_error_pct"]
        columns.append(row)
    lines = ["| Term | " + " | ".join(f"run {index + 1}" for index in range(len(columns))) + " |",
             "|---|" + "---|" * len(columns)]
    for name, title in [(name, TITLES[name]) for name in TERMS[:5]] + [("fit", FIT_TITLE)] + \
            [(name, TITLES[name]) for name in TERMS[5:]] + [
            ("total", "Total of the terms"), ("half", "Mean half period against the equation"),
            ("osc", "equation_error_pct of the osc bench")]:
        lines.append(f"| {title} | " + " | ".join(f"{row[name]:+.3f}" for row in columns) + " |")
    print("\n".join(lines))
    return 0


def main(argv):
    if len(argv) == 2 and argv[1] == "run":
        try:
            figures = run()
        except (MeasurementError, OSError, ValueError) as error:
            print(f"supply_terms: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    if len(argv) in (5, 6) and argv[1] == "report":
        try:
            return report(argv[2], argv[3], argv[4], int(argv[5]) if len(argv) == 6 else None)
        except (MeasurementError, OSError, ValueError) as error:
            print(f"supply_terms: {error}", file=sys.stderr)
            return 1
    if len(argv) >= 4 and len(argv) % 2 == 0 and argv[1] == "offset":
        try:
            return offset(list(zip(argv[2::2], argv[3::2])))
        except (MeasurementError, OSError, ValueError, KeyError) as error:
            print(f"supply_terms: {error}", file=sys.stderr)
            return 1
    if len(argv) == 4 and argv[1] == "worst":
        try:
            print(worst_sample(argv[2], argv[3]))
            return 0
        except (MeasurementError, OSError, ValueError) as error:
            print(f"supply_terms: {error}", file=sys.stderr)
            return 1
    print("usage: python3 -m cedro_meas.terms run | report PROBE_FOLDER SUPPLY_FOLDER CORNER [SAMPLE]"
          " | worst SUPPLY_FOLDER CORNER | offset PROBE_RUN OSC_RUN [PROBE_RUN OSC_RUN ...]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
