"""Runs of the real-number SystemVerilog model in Icarus Verilog or Verilator, and their records."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from cedro_meas.waveform import MeasurementError, number_rows

MODEL = Path(__file__).resolve().parent.parent / "model"
SOURCES = [MODEL / "cedro.sv", MODEL / "cedro_run.sv"]
COLUMNS = ["index", "time", "state", "half_period", "vth", "v_held", "vint"]
CONTROLS = ["vdd", "halves", "hold", "vtst", "step_time", "step_size", "release_time"]
SIMULATORS = ["icarus", "verilator"]
TIMEOUT = 600


# RUN FILE

def read_parameters(path):
    """Parameter file as a dict of name to list of values."""
    parameters = {}
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    for number, fields in enumerate(lines, start=1):
        if not fields:
            continue
        try:
            parameters[fields[0]] = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    return parameters


def write_run(path, parameters, controls):
    """Run file: the parameters, then the run controls as run_ lines."""
    unknown = sorted(set(controls) - set(CONTROLS))
    if unknown:
        raise ValueError(f"unknown run controls: {', '.join(unknown)}")
    lines = []
    for name, value in parameters.items():
        values = value if isinstance(value, (list, tuple, np.ndarray)) else [value]
        lines.append(" ".join([name] + [repr(float(item)) for item in values]))
    for name, value in controls.items():
        lines.append(f"run_{name} {float(value)!r}")
    Path(path).write_text("\n".join(lines) + "\n")


# BUILD AND RUN

def require(tool):
    path = shutil.which(tool)
    if path is None:
        raise MeasurementError(f"{tool} is not on the PATH")
    return path


def execute(command, log, timeout=TIMEOUT):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"{command[0]}: {error}") from error
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-10:])
        raise MeasurementError(f"{command[0]} exited with {result.returncode}:\n{tail}")


def build(simulator, folder):
    """Compile cedro_run in folder, and return the command that runs it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(source) for source in SOURCES]
    if simulator == "icarus":
        image = folder / "cedro_run.vvp"
        execute([require("iverilog"), "-g2012", "-o", str(image)] + sources, folder / "build.log")
        return [require("vvp"), "-n", str(image)]
    if simulator == "verilator":
        # Two jobs, and no -march=native, which the build never passes.
        execute([require("verilator"), "--binary", "--timing", "-Wno-ZERODLY", "-j", "2",
                 "-Mdir", str(folder / "verilator"), "--top-module", "cedro_run"] + sources, folder / "build.log")
        return [str(folder / "verilator" / "Vcedro_run")]
    raise ValueError(f"simulator must be one of {', '.join(SIMULATORS)}, not {simulator}")


def simulate(command, folder, run_file, halves):
    """Run a built model on a run file in folder, and read its record."""
    record = Path(folder) / "cedro.record"
    if record.exists():
        record.unlink()
    execute(command + [f"+run={run_file}", f"+record={record}"], Path(folder) / "run.log")
    return read_record(record, halves)


def run_model(simulator, folder, parameters, controls, command=None):
    """Write the run file, build unless a command is given, run, and read the record."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run_file = folder / "cedro.run"
    write_run(run_file, parameters, controls)
    if command is None:
        command = build(simulator, folder)
    return simulate(command, folder, run_file, int(controls["halves"]))


# RECORD

def read_record(path, halves=None):
    """Record of a run as a dict of arrays, checked line by line."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != COLUMNS:
        raise MeasurementError(f"{path}: no record header")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: empty record")

    data = number_rows(path, lines[1:], len(COLUMNS))
    record = {name: data[:, column] for column, name in enumerate(COLUMNS)}

    count = len(data)
    if halves is not None and count != halves:
        raise MeasurementError(f"{path}: {count} half periods, expected {halves}")
    if np.any(record["index"] != np.arange(count)):
        raise MeasurementError(f"{path}: half periods missing or out of order")
    if np.any(record["state"] != np.arange(count) % 2):
        raise MeasurementError(f"{path}: states do not alternate from A")
    if np.any(record["half_period"] <= 0):
        raise MeasurementError(f"{path}: half periods that are not positive")
    steps = np.diff(record["time"])
    if np.any(np.abs(steps - record["half_period"][1:]) > 1e-9 * record["half_period"][1:]):
        raise MeasurementError(f"{path}: edge times do not follow the half periods")
    return record


def rising_edges(record):
    """clk rises at the end of each half period in state B."""
    return record["time"][record["state"] == 1]


def settled_period(record, settle=200):
    """Mean period over the whole periods after the first settle half periods."""
    edges = rising_edges(record)[settle // 2:]
    if len(edges) < 2:
        raise MeasurementError("fewer than two settled periods in the record")
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def record_difference(first, second):
    """Largest difference in edge time between two records of the same run."""
    if len(first["time"]) != len(second["time"]):
        raise MeasurementError(f"records of {len(first['time'])} and {len(second['time'])} half periods")
    return float(np.max(np.abs(first["time"] - second["time"])))


# PERIOD EQUATION

def at_supply(parameters, name, vdd):
    """A parameter at vdd, by the quadratic through its values at the three supplies."""
    values = parameters[name]
    if len(values) == 1:
        return values[0]
    supplies = parameters["supply"]
    total = 0.0
    for index, value in enumerate(values):
        others = [supply for position, supply in enumerate(supplies) if position != index]
        total += value * math.prod((vdd - other) / (supplies[index] - other) for other in others)
    return total


def loop_period(parameters, vdd, vint):
    """Settled period with the loop running: each sample sits near its own side's target, and
    the two samples' errors cancel to first order."""
    return sum(side_half(parameters, vdd, side, side_target(parameters, vdd, side, vint)) for side in ("a", "b"))


def side_target(parameters, vdd, side, vint):
    """Held sample at which a transfer of side a or b leaves vint where it was: vref with its
    shift, moved by the chopped OTA offset, that side's charge on sum and the OTA's finite gain."""
    def value(name):
        return at_supply(parameters, name, vdd)

    sign = 1.0 if side == "a" else -1.0
    return (value("vref_ratio") * vdd + value("vref_shift") + sign * value("ota_offset") - value(f"q_sum_{side}")
            - (vint - value("vint_mid")) / value("ota_gain"))


def transfer_gain(parameters, vdd):
    """vint's step per volt of held sample above its target."""
    ratio = at_supply(parameters, "cs_ci", vdd)
    return ratio / (1 + (1 + ratio) / at_supply(parameters, "ota_gain", vdd))


def side_half(parameters, vdd, side, sample):
    """Half period of side a or b that ends in the given held sample."""
    def value(name):
        return at_supply(parameters, name, vdd)

    level = sample - value(f"v_inj_{side}")
    ramp = value(f"tau_{side}") * math.log((vdd - value(f"v0_{side}")) / (vdd - level))
    return ramp + value("t_lag") + value("t_skew")
