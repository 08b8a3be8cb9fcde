from pathlib import Path

import pytest

from cedro_meas.datasheet import folder_name, netlist_source, printed, run_source
from cedro_meas.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = (CASES / "core_extracted.spice").read_text()
SCHEMATIC = (CASES / "core_schematic.spice").read_text()
DECK = "CEDRO oscillator\nx1 vdd 0 clk hold 0 cedro\n.subckt cedro vdd vss clk hold vtst\n.ends\n"


# SOURCE OF A FIGURE

def test_source_of_the_extracted_core():
    assert netlist_source([DECK, EXTRACTED]) == "extracted"


def test_source_of_the_schematic_core():
    assert netlist_source([DECK, SCHEMATIC]) == "schematic"


def test_source_of_a_bench_without_the_core():
    blocks = SCHEMATIC.split(".subckt cedro_ramp", 1)[1]
    assert netlist_source([DECK, ".subckt cedro_ramp" + blocks]) == "schematic"


def test_the_extraction_comment_alone_does_not_decide():
    assert netlist_source([DECK, "* cedro_core, extracted by Magic\n" + SCHEMATIC]) == "schematic"


def test_a_flat_core_without_capacitors_is_unknown():
    flat = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("Cw"))
    with pytest.raises(MeasurementError):
        netlist_source([DECK, flat])


def test_a_schematic_core_with_capacitors_is_unknown():
    mixed = SCHEMATIC.replace(".ends", "Cw0 ramp vss 1e-15\n.ends", 1)
    with pytest.raises(MeasurementError):
        netlist_source([DECK, mixed])


def test_a_core_defined_twice_is_unknown():
    with pytest.raises(MeasurementError):
        netlist_source([EXTRACTED, SCHEMATIC])


def test_a_core_used_but_not_defined_is_unknown():
    with pytest.raises(MeasurementError):
        netlist_source(["x2 vdd 0 cedro_core\n.subckt cedro vdd vss\n.ends\n"])


def test_model_run_and_missing_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert run_source(tmp_path) == "extracted"
    (tmp_path / "cedro.par").write_text("seed 1\n")
    assert run_source(tmp_path) == "model"
    with pytest.raises(MeasurementError):
        run_source(tmp_path / "missing")


# RUN FOLDERS

def test_folder_names_of_values_where():
    assert folder_name("tt") == "tt"
    assert folder_name("tt sample 3") == "tt_sample_3"
    assert folder_name("slow_cold plateau=1") == "slow_cold_plateau_1"


def test_printed_figures(tmp_path):
    (tmp_path / "post.log").write_text("duty_pct = 49.98\nrise_ps = 134.7\nnot a figure\n")
    (tmp_path / "run.log").write_text("node_trip           =  3.204000e-07\nNo. of Data Rows : 41338\n")
    figures = printed(tmp_path)
    assert figures == {"duty_pct": [49.98], "rise_ps": [134.7], "node_trip": [3.204e-07]}


# TABLE LINES

HEADER = """* run at {process}
.include /pdk/libs.tech/combined/corners/{process}.spice
.include /pdk/libs.tech/combined/rescap/res_{passives}__cap_{passives}.spice
.temp {temp}
.param vdd={vdd}
.include cells.spice
"""

SETTINGS = {"tt": ("tt", "typical", 27, 1.8), "slow_cold": ("ss", "high", 0, 1.62),
            "fast_hot": ("ff", "low", 85, 1.98)}


def write_run(folder, frequencies, samples=()):
    rows = ["row,where,value,unit,netlist"]
    rows += [f"freq_corners,{corner},{value},MHz,schematic" for corner, value in frequencies.items()]
    rows += [f"freq_mismatch,tt sample {index},{value},MHz,schematic" for index, value in enumerate(samples, 1)]
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    places = list(frequencies) + [f"tt_sample_{index}" for index in range(1, len(samples) + 1)]
    for place in places:
        bench = folder / "spec" / ("supply" if "sample" in place else "osc") / place
        bench.mkdir(parents=True)
        process, passives, temp, vdd = SETTINGS[place.split("_sample")[0]]
        (bench / "run.sp").write_text(HEADER.format(process=process, passives=passives, temp=temp, vdd=vdd))
        (bench / "cells.spice").write_text(EXTRACTED)
        (bench / "post.log").write_text(f"idd_ua = {100 + len(place)}\n")


def test_line_takes_typical_from_tt_and_extremes_over_corners(tmp_path):
    from cedro_meas.datasheet import Line, Run, typical

    write_run(tmp_path, {"slow_cold": 6.5, "tt": 8.0, "fast_hot": 9.9}, samples=[8.1, 7.9])
    run = Run(tmp_path, "a test run", "main")
    line = Line("Frequency", "MHz", row="freq_corners")
    entries = run.entries(line)
    assert typical(entries, line) == 8.0
    assert sorted(value for _, value, _ in entries) == [6.5, 8.0, 9.9]
    assert {source for _, _, source in entries} == {"extracted"}
    samples = run.entries(Line("Frequency", "MHz", row="freq_mismatch"), samples=True)
    assert [value for _, value, _ in samples] == [8.1, 7.9]
    assert run.setting("osc", "slow_cold") == {"process": "ss", "res": "high", "cap": "high",
                                               "vdd": 1.62, "temp": 0.0}
    printed_line = Line("Supply current", "uA", figure="osc.idd_ua")
    assert [value for _, value, _ in run.entries(printed_line)] == [102, 109, 108]


def test_line_fails_on_a_missing_row_or_run_folder(tmp_path):
    from cedro_meas.datasheet import Line, Run

    write_run(tmp_path, {"tt": 8.0, "slow_cold": 6.5, "fast_hot": 9.9})
    run = Run(tmp_path, "a test run", "main")
    with pytest.raises(MeasurementError):
        run.entries(Line("Supply shift", "%", row="supply_shift"))
    for name in ("run.sp", "cells.spice"):
        (tmp_path / "spec" / "osc" / "fast_hot" / name).unlink()
    with pytest.raises(MeasurementError):
        run.entries(Line("Frequency", "MHz", row="freq_corners"))
    (tmp_path / "spec" / "osc" / "fast_hot" / "post.log").unlink()
    with pytest.raises(MeasurementError):
        run.entries(Line("Supply current", "uA", figure="osc.idd_ua"))


def test_corner_label_names_what_was_run():
    from cedro_meas.datasheet import setting_label

    setting = {"process": "ss", "res": "high", "cap": "high", "vdd": 1.62, "temp": 0.0}
    assert setting_label("slow_cold", setting) == "slow_cold: ss, R and C high, 1.62 V, 0 C"
    assert setting_label("slow_hot", setting, 1.8) == "slow_hot: ss, R and C high, 1.8 V, 0 C"


# MODEL TABLE

MODEL_FIGURES = ["sweep_shift_low_pct", "transistor_shift_low_pct", "supply_error_low_pct",
                 "sweep_shift_high_pct", "transistor_shift_high_pct", "supply_error_high_pct",
                 "period_error_pct", "core_check_pct", "jitter_slope", "jitter_slope_threshold",
                 "jitter_slope_ramp"]


def write_model_run(folder):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nmodel_period,tt,0.2,%,model\n")
    for number, corner in enumerate(SETTINGS, 1):
        bench = folder / "spec" / "model" / corner
        bench.mkdir(parents=True)
        process, passives, temp, vdd = SETTINGS[corner]
        (bench / "header.spice").write_text(HEADER.format(process=process, passives=passives, temp=temp, vdd=vdd))
        (bench / "command.log").write_text(
            "".join(f"{name} = {number + index / 100}\n" for index, name in enumerate(MODEL_FIGURES)))


def test_model_table_gives_each_corner_its_own_figures(tmp_path):
    from cedro_meas.datasheet import Run, model_table

    write_model_run(tmp_path)
    lines = model_table(Run(tmp_path, "a test run", "main")).splitlines()
    assert "slow_cold: ss, R and C high, 1.62 V, 0 C" in lines[2]
    error_low = next(line for line in lines if line.startswith("| Model less transistors at 1.62 V"))
    assert error_low.split(" | ")[1:4] == ["1.02", "2.02", "3.02"]
    slope = next(line for line in lines if line.startswith("| Jitter slope, ramp noise alone"))
    assert slope.split(" | ")[1:4] == ["1.1", "2.1", "3.1"]


def test_model_table_fails_on_a_missing_figure(tmp_path):
    from cedro_meas.datasheet import Run, model_table

    write_model_run(tmp_path)
    log = tmp_path / "spec" / "model" / "fast_hot" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("core_check_pct")))
    with pytest.raises(MeasurementError, match="core_check_pct"):
        model_table(Run(tmp_path, "a test run", "main"))
