import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cedro_meas import MeasurementError, accumulated_jitter, jitter_slope
from cedro_meas.model import (
    MODEL, at_supply, build, loop_period, side_half, side_target, simulate, read_parameters, read_record,
    record_difference, rising_edges, run_model, settled_period, transfer_gain, write_run,
)

CASE = Path(__file__).parent / "cases" / "model_tt.par"
SIDES = Path(__file__).parent / "cases" / "model_tt_sides.par"
CHOP_SIGN = Path(__file__).parent / "faults" / "model_chop_sign.patch"
HEADER = "index time state half_period vth v_held vint\n"
RUN = {"vdd": 1.8, "halves": 600, "hold": 0, "vtst": 0}


def write_record(path, halves, start=0.0):
    """A record of the given half periods, with edge times summed from start."""
    lines = [HEADER]
    time = start
    for index, half in enumerate(halves):
        time += half
        lines.append(f"{index} {time:.17e} {index % 2} {half:.17e} 0.7 0.72 0.6\n")
    Path(path).write_text("".join(lines))


@pytest.fixture(scope="module")
def parameters():
    return read_parameters(CASE)


@pytest.fixture(scope="module")
def commands(tmp_path_factory):
    return {simulator: (build(simulator, tmp_path_factory.mktemp(simulator)))
            for simulator in ("icarus", "verilator")}


# RECORDS

def test_settled_period_of_a_known_record(tmp_path):
    path = tmp_path / "known.record"
    write_record(path, [70e-9, 50e-9] * 2 + [60e-9, 65e-9] * 4)
    record = read_record(path, halves=12)
    assert list(rising_edges(record)) == pytest.approx([120e-9, 240e-9, 365e-9, 490e-9, 615e-9, 740e-9], abs=1e-18)
    assert settled_period(record, settle=4) == pytest.approx(125e-9, rel=1e-12)
    assert settled_period(record, settle=0) == pytest.approx(124e-9, rel=1e-12)


def test_difference_of_two_records(tmp_path):
    write_record(tmp_path / "first.record", [60e-9, 65e-9] * 3)
    write_record(tmp_path / "second.record", [60e-9, 65e-9, 60.002e-9, 65e-9, 59.999e-9, 65e-9])
    first = read_record(tmp_path / "first.record")
    second = read_record(tmp_path / "second.record")
    assert record_difference(first, second) == pytest.approx(2e-12, rel=1e-6)
    assert record_difference(second, first) == pytest.approx(2e-12, rel=1e-6)
    assert record_difference(first, first) == 0.0


def test_records_of_different_length_fail(tmp_path):
    write_record(tmp_path / "first.record", [60e-9, 65e-9] * 3)
    write_record(tmp_path / "second.record", [60e-9, 65e-9] * 2)
    with pytest.raises(MeasurementError):
        record_difference(read_record(tmp_path / "first.record"), read_record(tmp_path / "second.record"))


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],                                         # truncated by a whole line
    lambda lines: lines[:-1] + [lines[-1][: len(lines[-1]) // 2]],    # cut inside the last line
    lambda lines: lines[:3] + lines[4:],                              # a half period missing
    lambda lines: [lines[0]] + [line.replace(" 1 6", " 0 6") for line in lines[1:]],   # states that do not alternate
    lambda lines: lines[:2] + [lines[2].replace("e-08 ", "x-08 ", 1)] + lines[3:],     # garbled number
    lambda lines: lines[1:],                                          # no header
    lambda lines: lines[:1],                                          # no half periods
    lambda lines: lines[:2] + [lines[2].replace(" 0.6\n", " nan\n")] + lines[3:],     # not finite
])
def test_bad_record_fails(tmp_path, change):
    path = tmp_path / "cedro.record"
    write_record(path, [60e-9, 65e-9] * 4)
    path.write_text("".join(change(path.read_text().splitlines(keepends=True))))
    with pytest.raises(MeasurementError):
        read_record(path, halves=8)


def test_edge_times_must_follow_the_half_periods(tmp_path):
    path = tmp_path / "cedro.record"
    write_record(path, [60e-9, 65e-9] * 4)
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[5].split()
    fields[1] = f"{float(fields[1]) + 1e-9:.17e}"
    lines[5] = " ".join(fields) + "\n"
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError):
        read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "absent.record")


# RUN FILE AND PARAMETERS

def test_run_file_round_trip(tmp_path, parameters):
    path = tmp_path / "cedro.run"
    write_run(path, parameters, RUN)
    written = read_parameters(path)
    assert written["tau_a"] == parameters["tau_a"]
    assert written["run_halves"] == [600.0]
    with pytest.raises(ValueError):
        write_run(path, parameters, {"vdd": 1.8, "stop": 1e-6})


def test_supply_interpolation_is_the_quadratic():
    values = {"supply": [1.62, 1.8, 1.98], "x": [1.0, 2.0, 5.0], "y": [3.0]}
    assert at_supply(values, "x", 1.8) == 2.0
    assert at_supply(values, "x", 1.62) == pytest.approx(1.0)
    assert at_supply(values, "x", 1.71) == pytest.approx(1.25)
    assert at_supply(values, "x", 1.89) == pytest.approx(3.25)
    assert at_supply(values, "y", 1.7) == 3.0


# MODEL RUNS

@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_settled_period_equals_the_loop_equation(tmp_path, parameters, commands, simulator):
    record = run_model(simulator, tmp_path, parameters, RUN, command=commands[simulator])
    expected = loop_period(parameters, 1.8, np.mean(record["vint"][-100:]))
    assert settled_period(record, settle=300) == pytest.approx(expected, rel=1e-5)
    assert expected == pytest.approx(125.133e-9, rel=1e-4)


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
@pytest.mark.parametrize("vdd", [1.8, 1.71])
def test_each_half_period_meets_its_own_target(tmp_path, commands, simulator, vdd):
    parameters = read_parameters(SIDES)
    assert parameters["ota_offset"] != [0.0]
    assert parameters["q_sum_a"] != parameters["q_sum_b"]
    record = run_model(simulator, tmp_path, parameters, dict(RUN, vdd=vdd), command=commands[simulator])
    gain = transfer_gain(parameters, vdd)
    before = np.concatenate([parameters["vint_start"], record["vint"][:-1]])
    errors = np.zeros(len(before))
    for index, (state, start, end, sample, half) in enumerate(
            zip(record["state"], before, record["vint"], record["v_held"], record["half_period"])):
        side = "ab"[int(state)]
        target = side_target(parameters, vdd, side, start)

        # the transfer from the held sample, with this side's sign, offset and charge
        assert end == pytest.approx(start - gain * (sample - target), abs=1e-12), f"side {side}, half {index}"

        # the half period from this side's target and the sample's distance from it
        errors[index] = -(end - start) / gain
        assert half == pytest.approx(side_half(parameters, vdd, side, target + errors[index]), rel=1e-12), \
            f"side {side}, half {index}"

    # settled, the samples sit off their targets by opposite amounts, and by more than rounding
    settled = errors[-100:]
    assert settled[0::2] + settled[1::2] == pytest.approx(0.0, abs=1e-12)
    assert np.min(np.abs(settled)) > 0.5e-3
    expected = loop_period(parameters, vdd, np.mean(record["vint"][-100:]))
    assert settled_period(record, settle=300) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("vdd", [1.62, 1.71, 1.98])
def test_settled_period_follows_the_supply_values(tmp_path, parameters, commands, vdd):
    record = run_model("icarus", tmp_path, parameters, dict(RUN, vdd=vdd), command=commands["icarus"])
    expected = loop_period(parameters, vdd, np.mean(record["vint"][-100:]))
    assert settled_period(record, settle=300) == pytest.approx(expected, rel=1e-5)


def test_icarus_and_verilator_give_the_same_record(tmp_path, parameters, commands):
    noisy = dict(parameters, ramp_noise=[0.5e-3], noise_white=[0.5e-3], noise_corner=[1e6])
    run = dict(RUN, step_time=20e-6, step_size=5e-3)
    first = run_model("icarus", tmp_path / "icarus", noisy, run, command=commands["icarus"])
    second = run_model("verilator", tmp_path / "verilator", noisy, run, command=commands["verilator"])
    assert record_difference(first, second) == 0.0
    assert np.array_equal(first["vint"], second["vint"])


def test_hold_adds_both_comparator_delays(tmp_path, parameters, commands):
    record = run_model("icarus", tmp_path, parameters, dict(RUN, halves=1200, hold=1, release_time=40e-6),
                       command=commands["icarus"])
    edges = rising_edges(record)
    held = np.diff(edges[(edges > 10e-6) & (edges < 40e-6)])
    assert np.ptp(held) < 1e-15

    def value(name):
        return at_supply(parameters, name, 1.8)

    threshold = 0.24 * 1.8 + 0.4 * value("vint_hold") + value("cmp_offset")
    expected = 0.0
    for side in ("a", "b"):
        tau = value(f"tau_{side}")
        slope = (1.8 - threshold) / tau
        delay = np.interp(math.log(slope), np.log(parameters["cmp_slope"]), parameters["cmp_delay"])
        expected += tau * math.log((1.8 - value(f"v0_{side}")) / (1.8 - threshold)) + delay
        expected += value("t_track") + value("t_skew")
    assert held[0] == pytest.approx(expected, rel=1e-9)
    assert held[0] - settled_period(record, settle=1000) > 2 * 2.6e-9


@pytest.mark.parametrize("line", [
    "tau_c 1e-7", "tau_a 1e-7 2e-7", "tau_a 1.2e-7x", "seed", "cmp_slope 1 2 3 4", "cmp_slope 1 2 3 3 4",
])
def test_bad_parameter_line_fails(tmp_path, parameters, commands, line):
    name = line.split()[0]
    path = tmp_path / "cedro.run"
    write_run(path, {key: value for key, value in parameters.items() if key != name}, RUN)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(MeasurementError):
        simulate(commands["icarus"], tmp_path, path, RUN["halves"])


def test_missing_parameter_fails(tmp_path, parameters, commands):
    broken = {name: values for name, values in parameters.items() if name != "ota_gain"}
    with pytest.raises(MeasurementError):
        run_model("icarus", tmp_path, broken, RUN, command=commands["icarus"])


def compile_testbench(folder):
    """cedro_tb of the model copy in folder, built in Icarus. A failed build fails the test."""
    image = folder / "cedro_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(folder / "model" / "cedro.sv"),
                             str(folder / "model" / "cedro_tb.sv")], capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        pytest.fail(f"cedro_tb did not build:\n{result.stdout}{result.stderr}")
    return image


@pytest.mark.parametrize("case", [CASE, SIDES], ids=["model_tt", "model_tt_sides"])
def test_chop_sign_fault_fails_a_side(tmp_path, case):
    assert read_parameters(case)["ota_offset"] != [0.0]
    if shutil.which("patch") is None:
        pytest.fail("patch is not on the PATH")
    for name in ("clean", "fault"):
        shutil.copytree(MODEL, tmp_path / name / "model")
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(CHOP_SIGN)], cwd=tmp_path / "fault",
                             capture_output=True, text=True)
    if applied.returncode != 0:
        pytest.fail(f"the fault does not apply:\n{applied.stdout}{applied.stderr}")
    assert (tmp_path / "fault" / "model" / "cedro.sv").read_text() != (MODEL / "cedro.sv").read_text()

    runs = {}
    for name in ("clean", "fault"):
        image = compile_testbench(tmp_path / name)
        runs[name] = subprocess.run(["vvp", "-n", str(image), f"+run={case}"], capture_output=True, text=True,
                                    timeout=600)
    clean, fault = runs["clean"], runs["fault"]
    assert clean.returncode == 0 and "PASS cedro_tb" in clean.stdout, clean.stdout + clean.stderr
    output = fault.stdout + fault.stderr
    assert fault.returncode != 0 and "PASS cedro_tb" not in output
    assert re.search(r"side [AB] (transfer at half period|half period) \d+", output), output


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError):
        build("icarus", tmp_path)


# JITTER

def test_ramp_noise_accumulates_and_threshold_noise_does_not(tmp_path, parameters, commands):
    run = dict(RUN, halves=20000)
    cases = {
        "ramp": dict(parameters, ramp_noise=[0.5e-3]),
        "threshold": dict(parameters, noise_white=[0.5e-3], noise_corner=[1e6], noise_lowest=[800.0]),
    }
    short, long = [1, 4, 16, 64], [16, 64, 256]
    slopes = {}
    for name, case in cases.items():
        record = run_model("verilator", tmp_path / name, case, run, command=commands["verilator"])
        edges = rising_edges(record)[100:]
        slopes[name] = [jitter_slope(spans, accumulated_jitter(edges, spans)) for spans in (short, long)]
        if name == "ramp":
            # two crossings a period, each moved by the level noise over the ramp's slope at 0.69 V
            expected = math.sqrt(2) * 0.5e-3 * 122e-9 / (1.8 - 0.69)
            assert accumulated_jitter(edges, [1])[0] == pytest.approx(expected, rel=0.1)
    assert slopes["ramp"][0] == pytest.approx(0.5, abs=0.06)
    assert slopes["threshold"][1] < 0.25
    assert slopes["threshold"][1] < 0.5 * slopes["ramp"][1]


def test_threshold_noise_density_and_corner(tmp_path, parameters, commands):
    # In hold vint stands still, so vth is the injected threshold noise plus a constant.
    noisy = dict(parameters, noise_white=[0.5e-3], noise_corner=[1e6], noise_lowest=[80.0])
    record = run_model("verilator", tmp_path, noisy, dict(RUN, halves=100000, hold=1), command=commands["verilator"])
    noise = record["vth"] - np.mean(record["vth"])
    step = np.mean(record["half_period"])
    length = 1024
    window = np.hanning(length)
    segments = noise[: len(noise) // length * length].reshape(-1, length) * window
    density = np.mean(np.abs(np.fft.rfft(segments, axis=1)) ** 2, axis=0) * 2 * step / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(length, step)
    white = 2 * 0.5e-3 ** 2 * step
    for centre, expected in ((3e5, 1 + 1e6 / 3e5), (1e6, 2.0), (3.5e6, 1 + 1e6 / 3.5e6)):
        band = (frequency > centre / 1.3) & (frequency < centre * 1.3)
        assert np.mean(density[band]) / white == pytest.approx(expected, rel=0.15)
