"""The README's results table says what each bench's runs simulated."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import results_table  # noqa: E402


def write_run(spec, bench, run, headers):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    lines = [f"* The cells of bench {bench}"]
    for name, extracted in headers:
        lines.append(f"* {name}, extracted by Magic" if extracted else f"* {name}")
        lines += [f".subckt {name} a b", ".ends"]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")


def test_extracted_cell_is_named(tmp_path):
    write_run(tmp_path, "gain", "tt_temp_27", [("spuatt_core", True), ("spuatt_ea", False)])
    assert results_table.netlists_of(tmp_path, "gain") == "spuatt_core extracted, other blocks schematic"


def test_all_schematic(tmp_path):
    write_run(tmp_path, "gain", "tt_temp_27", [("spuatt_core", False), ("spuatt_ea", False)])
    assert results_table.netlists_of(tmp_path, "gain") == "schematic"


def test_no_run_folder_is_not_a_netlist(tmp_path):
    assert results_table.netlists_of(tmp_path, "gain") is None


def table_row(config, build, name):
    return next(line for line in results_table.table(config, build).splitlines() if line.startswith(f"| {name} "))


def test_table_reads_worst_and_netlist(tmp_path):
    spec = tmp_path / "spuatt_core" / "spec"
    write_run(spec, "core_ac", "ss_temp_125.0", [("spuatt_core", True)])
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "core_bandwidth,ss temp=125.0,307.6,MHz,schematic\n"
        "core_bandwidth,ss temp=-40.0,384.2,MHz,schematic\n")
    row = table_row("spuatt_core", tmp_path, "core_bandwidth")
    assert "| 307.6 |" in row
    assert row.endswith("| spuatt_core extracted, other blocks schematic |")
    assert "| no value |" in row


def test_model_row_names_the_model_and_its_reference(tmp_path):
    spec = tmp_path / "spuatt" / "spec"
    write_run(spec, "model", "tt", [("spuatt_core", True), ("spuatt_sf", False)])
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "model_agreement,tt,0.02,dB,schematic\n"
        "model_agreement,tt,0.11,dB,schematic\n")
    row = table_row("spuatt", tmp_path, "model_agreement")
    assert "| 0.11 |" in row
    assert row.endswith("| Verilog-A model against spuatt_core extracted, other blocks schematic |")


def test_pending_row_reads_pending(tmp_path):
    spec = tmp_path / "spuatt_core" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    lines = results_table.table("spuatt_core", tmp_path, {"spuatt_core:spec:core_bandwidth"}).splitlines()
    assert lines[2] == "| core_bandwidth | core_ac | ≥ 250 MHz | pending | pending | pending | pending | not built yet |"
    lines = results_table.table("spuatt_core", tmp_path, set()).splitlines()
    assert lines[2] == "| core_bandwidth | core_ac | ≥ 250 MHz | no value | no value | no value | no value | none |"
