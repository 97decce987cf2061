"""The datasheet generator's tables and its refusal of missing or garbled inputs."""

import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import datasheet  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
LIMITS = tomllib.loads((CASE / "limits.toml").read_text())

# values.csv keeps ss's 290 once, so the worst of ss stands seventh there and is coarse code 7, code 28,
# in the log
BANDWIDTH_LINE = ("| bandwidth | spuatt | bandwidth | ≥ 100 MHz | 280.3 (tt, 125 °C, code 0) | 260.1 (ss, 125 °C, code 28) | "
                  "290.9 (ff, −40 °C, codes 0 and 12) | 276.7 (fs, 125 °C, every code) | extracted | met |")


def config(spec_dir):
    figures = datasheet.read_values(spec_dir / "values.csv", LIMITS)
    return datasheet.Config("spuatt", LIMITS, spec_dir, figures)


def line_of(table, row):
    return next(line for line in table.splitlines() if line.startswith(f"| {row} |"))


@pytest.fixture
def spec(tmp_path):
    shutil.copytree(CASE / "spuatt", tmp_path / "spuatt")
    return tmp_path / "spuatt" / "spec"


# rows table

def test_known_values_give_the_known_line(spec):
    table = datasheet.rows_table([config(spec)], without_model=True)
    assert line_of(table, "bandwidth") == BANDWIDTH_LINE
    assert "spuatt_core ran as extracted by Magic" in table
    assert "The rows are from signoff 1.6c runs of spuatt (OPEN)." in table


def test_model_row_not_run_only_when_asked(spec):
    with pytest.raises(datasheet.DatasheetError, match="--without-model"):
        datasheet.rows_table([config(spec)])
    table = datasheet.rows_table([config(spec)], without_model=True)
    assert line_of(table, "model_agreement") == (
        "| model_agreement | spuatt | model | ≤ 0.2 dB | not run | not run | not run | not run | "
        "model, not run | not run |")


def test_model_value_is_model_against_extracted(spec):
    with open(spec / "values.csv", "a") as stream:
        stream.write("model_agreement,tt,0.12,dB,schematic\n")
    run = spec / "model" / "tt"
    run.mkdir(parents=True)
    shutil.copy(spec / "bandwidth" / "ss_temp_125" / "cells.spice", run)
    agreement = [0.01, 0.12, 0.1] + [0.0] * 28 + [0.02]
    (run / "command.log").write_text("".join(f"agree_db = {value}\n" for value in agreement))
    line = line_of(datasheet.rows_table([config(spec)]), "model_agreement")
    assert line == ("| model_agreement | spuatt | model | ≤ 0.2 dB | 0.12 (tt, 27 °C, code 1) | not run | not run | not run | "
                    "model against extracted | met |")


def test_missing_corner_fails(spec):
    values = spec / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if " ss " not in line and ",ss " not in line))
    with pytest.raises(datasheet.DatasheetError, match="no value for bandwidth at ss"):
        datasheet.rows_table([config(spec)], without_model=True)


def test_garbled_value_fails(spec):
    values = spec / "values.csv"
    values.write_text(values.read_text().replace("260.1", "26O.1"))
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        config(spec)


def test_value_missing_from_its_log_fails(spec):
    log = spec / "bandwidth" / "ss_temp_125" / "post.log"
    log.write_text(log.read_text().replace("260.1000", "261.1000"))
    with pytest.raises(datasheet.DatasheetError, match="never prints the f3db_mhz of 260.1"):
        datasheet.rows_table([config(spec)], without_model=True)


def test_missing_report_fails(spec):
    (spec.parent / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        datasheet.rows_table([config(spec)], without_model=True)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "values.csv", LIMITS)


def test_netlists_that_differ_are_marked_in_each_cell(spec):
    cells = spec / "bandwidth" / "ff_temp_-40" / "cells.spice"
    cells.write_text(cells.read_text().replace("* spuatt_core, extracted by Magic", "* spuatt_core"))
    line = line_of(datasheet.rows_table([config(spec)], without_model=True), "bandwidth")
    assert "| 290.9 (ff, −40 °C, codes 0 and 12), schematic |" in line
    assert "| 276.7 (fs, 125 °C, every code), extracted |" in line
    assert line.endswith("| as marked | met |")


def test_missing_cells_file_fails(spec):
    (spec / "bandwidth" / "ss_temp_125" / "cells.spice").unlink()
    with pytest.raises(datasheet.DatasheetError, match="cells.spice"):
        datasheet.rows_table([config(spec)], without_model=True)


# run logs

def test_run_log_gives_one_value_a_code():
    found = datasheet.per_code(CASE / "noise_run.log", ["noise_uvrms", "density_nv"])
    assert found["noise_uvrms"][0] == pytest.approx(84.387239522)
    assert found["density_nv"][7] == pytest.approx(6.2425383593)


def test_run_log_short_of_a_code_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASE / "noise_run.log").read_text().rsplit("noise_uvrms", 1)[0])
    with pytest.raises(datasheet.DatasheetError, match="expected 8 values of noise_uvrms, found 7"):
        datasheet.per_code(log, ["noise_uvrms"])


@pytest.mark.parametrize("line", ["density_nv = 6.24e+00x", "density_nv = nan", "density_nv 6.24"])
def test_garbled_figure_line_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text((CASE / "noise_run.log").read_text().replace("density_nv = 6.2425383593e+00", line))
    with pytest.raises(datasheet.DatasheetError, match="unreadable figure line"):
        datasheet.per_code(log, ["density_nv"])


def test_simulator_error_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASE / "noise_run.log").read_text() + "Error: indexing a scalar (onoise_spectrum)\n")
    with pytest.raises(datasheet.DatasheetError, match="the simulator reported"):
        datasheet.read_log(log, ["noise_uvrms"])


def test_run_folder_names():
    assert datasheet.run_folder("fs temp=125 sample 9") == "fs_temp_125_sample_9"
    assert datasheet.describe_run("fs_temp_125_sample_9", LIMITS, [3]) == "fs, 125 °C, code 3, sample 9"
    assert datasheet.describe_run("ss", LIMITS) == "ss, −40 °C"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_run("ss temp 125")



def test_run_folder_names_with_bench_parameters():
    where = "ss fripple=12000000.0 temp=-40.0 vripple=0.01"
    folder = datasheet.run_folder(where)
    assert folder == "ss_fripple_12000000.0_temp_-40.0_vripple_0.01"
    assert datasheet.run_settings(folder) == ("ss", {"fripple": 12e6, "temp": -40.0, "vripple": 0.01}, None)
    assert datasheet.describe_run(folder, LIMITS, [2]) == "ss, −40 °C, 10 mV at 12 MHz on vdd, code 2"
    assert (datasheet.describe_run(datasheet.run_folder("fs temp=125 vicm=0.35 sample 5"), LIMITS, [7])
            == "fs, 125 °C, inputs at 0.35 V, code 7, sample 5")
    assert datasheet.describe_run("fs_ibias_dc_8e-06_temp_125", LIMITS) == "fs, 125 °C, ibias 8 µA"
    assert datasheet.parse_run("fs_ibias_dc_1.2e-05_temp_-40.0") == ("fs", -40.0, None)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_settings("fs_temp_125_vbogus_0.3")

# the whole run

def test_missing_build_writes_nothing(tmp_path, capsys):
    doc = tmp_path / "datasheet.md"
    doc.write_text("".join(f"<!-- {name}: generated by tools/datasheet.py -->\n<!-- end of {name} -->\n"
                           for name in datasheet.BLOCKS))
    (tmp_path / "spuatt_core.png").write_bytes(b"")
    before = doc.read_text()
    code = datasheet.main(["datasheet.py", str(tmp_path / "nothing"), "--doc", str(doc), "--plots", str(tmp_path / "plots")])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err
    assert doc.read_text() == before
    assert not (tmp_path / "plots").exists()


def test_datasheet_without_a_block_fails(tmp_path, capsys):
    doc = tmp_path / "datasheet.md"
    doc.write_text("<!-- rows: generated by tools/datasheet.py -->\n<!-- end of rows -->\n")
    assert datasheet.main(["datasheet.py", str(tmp_path), "--doc", str(doc)]) == 1
    assert "has no '<!-- supply: generated by tools/datasheet.py -->'" in capsys.readouterr().err


def test_runs_of_another_design_fail(spec, tmp_path):
    gain = spec / "gain" / "tt_temp_-40_sample_1"
    gain.mkdir(parents=True)
    (gain / "cells.spice").write_text("* The cells of bench gain\n.subckt spuatt_core inp inn\n.ends\n")
    noise = tmp_path / "noise_tt" / "spec" / "noise" / "tt_temp_27.0"
    noise.mkdir(parents=True)
    (noise / "cells.spice").write_text("* The cells of bench noise\n.subckt spuatt_core inp inn\n.ends\n")
    datasheet.check_same_cells(config(spec), [("tt", noise, {})])
    (noise / "cells.spice").write_text("* The cells of bench noise\n.subckt spuatt_core inp inn vss\n.ends\n")
    with pytest.raises(datasheet.DatasheetError, match="other cells"):
        datasheet.check_same_cells(config(spec), [("tt", noise, {})])


# ref_loop prints two loops a code, rp's then rn's
def test_codes_of_two_values_a_code(tmp_path):
    values = [60.0 + index for index in range(16)]
    values[9] = 50.0
    (tmp_path / "post.log").write_text("".join(f"pm_deg = {value}\n" for value in values))
    assert datasheet.codes_of(tmp_path, "pm_deg", 50.0) == [16]
    assert datasheet.codes_of(tmp_path, "pm_deg", 60.0) == [0]
    (tmp_path / "post.log").write_text("".join(f"pm_deg = {value}\n" for value in values[:15]))
    with pytest.raises(datasheet.DatasheetError, match="or a multiple"):
        datasheet.codes_of(tmp_path, "pm_deg", 50.0)


def test_pending_rows_read_by_key(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("spuatt:spec:fine_step   the fine stage is not built yet\nagc_loop   not built\n")
    assert datasheet.pending_rows(pending) == {"spuatt:spec:fine_step", "agc_loop"}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pending_rows(tmp_path / "missing")


# the master loop's bench adds code 31 after the coarse codes, and the fine bench prints steps
def test_codes_of_the_loop_bench_end_with_code_31(tmp_path):
    run = tmp_path / "loop" / "fs_temp_125"
    run.mkdir(parents=True)
    values = [70.0, 65.0, 66.0, 67.0, 68.0, 69.0, 71.0, 72.0, 61.0]
    (run / "post.log").write_text("".join(f"pm_deg = {value}\n" for value in values))
    assert datasheet.codes_of(run, "pm_deg", 61.0) == [31]
    assert datasheet.codes_of(run, "pm_deg", 65.0) == [4]


def test_fine_steps_are_named_by_their_codes(tmp_path):
    run = tmp_path / "fine" / "ss_temp_125_sample_13"
    run.mkdir(parents=True)
    steps = [0.01] * 31
    steps[12] = 0.03
    (run / "run.log").write_text("".join(f"step_error_db = {value}\n" for value in steps))
    codes = datasheet.codes_of(run, "step_error_db", 0.03)
    assert codes == [13]
    every = datasheet.printed_codes("fine", "step_error_db")
    assert (datasheet.describe_run(run.name, LIMITS, codes, every, steps=True)
            == "ss, 125 °C, step 12 to 13, sample 13")


def fine_spec(tmp_path, gains, steps=None):
    run = tmp_path / "fine" / "tt_temp_-40_sample_1"
    run.mkdir(parents=True)
    lines = []
    for code, gain in enumerate(gains):
        lines += [f"gain_db = {gain:.6f}\n", f"error_db = {abs(gain + 4 + code / 4):.6f}\n"]
    steps = steps if steps is not None else [abs(later - earlier + 0.25) for earlier, later in zip(gains, gains[1:])]
    lines += [f"step_error_db = {step:.6f}\n" for step in steps]
    (run / "run.log").write_text("".join(lines))
    row = {"name": "gain_error_fine", "figure": "fine.error_db", "max": 0.8, "corners": ["tt"],
           "at": {"temp": [-40]}, "samples": 1}
    return datasheet.Config("spuatt", {"spec": [row], "corner": LIMITS["corner"]}, tmp_path, {})


def test_fine_runs_give_signed_errors_and_steps(tmp_path):
    gains = [-4.0 - code / 4 + (0.03 if code == 12 else 0.0) for code in range(32)]
    (corner, _, gain, signed, steps), = datasheet.fine_runs(fine_spec(tmp_path, gains))
    assert corner == "tt"
    assert signed[12] == pytest.approx(0.03, abs=1e-6)
    assert steps[11] == pytest.approx(0.03, abs=1e-6)
    assert steps[12] == pytest.approx(-0.03, abs=1e-6)


def test_fine_steps_that_do_not_follow_the_gains_fail(tmp_path):
    gains = [-4.0 - code / 4 for code in range(32)]
    with pytest.raises(datasheet.DatasheetError, match="step_error_db"):
        datasheet.fine_runs(fine_spec(tmp_path, gains, steps=[0.0] * 30 + [0.05]))


def test_missing_fine_sample_fails(tmp_path):
    config = fine_spec(tmp_path, [-4.0 - code / 4 for code in range(32)])
    config.limits["spec"][0]["samples"] = 2
    with pytest.raises(datasheet.DatasheetError, match="sample 2"):
        datasheet.fine_runs(config)


# supply ripple: four sines on vdd at once in the row's runs, one at a time in the sweep

RIPPLE_ROW = {"name": "ripple_spur", "figure": "ripple.spur_dbc", "max": -60, "unit": "dBc",
              "at": {"temp": [-40, 125], "vripple": 0.01, "fripple": 1e6, "fripple2": 12e6, "fripple3": 47e6,
                     "fripple4": 148e6}}
RIPPLE_LIMITS = {"corner": LIMITS["corner"], "spec": [RIPPLE_ROW]}
FOUR_SINES = "fripple_1000000.0_fripple2_12000000.0_fripple3_47000000.0_fripple4_148000000.0"
CELLS = CASE / "spuatt" / "spec" / "bandwidth" / "ss_temp_125" / "cells.spice"


def ripple_log(folder, values):
    folder.mkdir(parents=True)
    shutil.copy(CELLS, folder)
    (folder / "post.log").write_text("".join(f"spur_dbc = {value:.4f}\n" for value in values))
    return folder


def test_run_names_with_four_ripple_frequencies():
    where = "ss fripple=1000000.0 fripple2=12000000.0 fripple3=47000000.0 fripple4=148000000.0 temp=-40.0 vripple=0.01"
    folder = datasheet.run_folder(where)
    assert folder == f"ss_{FOUR_SINES}_temp_-40.0_vripple_0.01"
    assert datasheet.run_settings(folder) == ("ss", {"fripple": 1e6, "fripple2": 12e6, "fripple3": 47e6,
                                                     "fripple4": 148e6, "temp": -40.0, "vripple": 0.01}, None)
    assert (datasheet.describe_run(folder, RIPPLE_LIMITS, [31], datasheet.printed_codes("ripple", "spur_dbc"))
            == "ss, −40 °C, 10 mV at 1, 12, 47 and 148 MHz on vdd, code 31")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_settings("ss_fripple5_1000000.0_temp_-40.0")


@pytest.mark.parametrize("settings, words", [
    ({"vripple": 0.01, "fripple": 7e6, "fripple2": 0.0, "fripple3": 0.0, "fripple4": 0.0}, "10 mV at 7 MHz on vdd"),
    ({"vripple": 0.01, "fripple": 0.0, "fripple2": 12e6}, "10 mV at 12 MHz on vdd"),
    ({"vripple": 0.01, "fripple": 1e6, "fripple2": 0.0, "fripple3": 47e6}, "10 mV at 1 and 47 MHz on vdd"),
    ({"vripple": 0.005, "fripple": 0.0, "fripple2": 0.0}, "no ripple on vdd"),
    ({"fripple": 12e6}, "ripple at 12 MHz on vdd"),
])
def test_ripple_words(settings, words):
    assert datasheet.describe_settings(settings) == [words]


def test_ripple_bench_prints_the_coarse_codes_then_31():
    assert datasheet.printed_codes("ripple", "spur_dbc") == (0, 4, 8, 12, 16, 20, 24, 28, 31)


def test_ripple_table_has_nine_codes(tmp_path):
    bench = tmp_path / "ripple"
    ripple_log(bench / f"ss_{FOUR_SINES}_temp_125.0_vripple_0.01", [-70.0 - code for code in range(9)])
    ripple_log(bench / f"ss_{FOUR_SINES}_temp_-40.0_vripple_0.01", [-61.25] + [-65.0] * 8)
    ripple_log(bench / f"tt_{FOUR_SINES}_temp_-40.0_vripple_0.01", [-66.0] * 9)
    table = datasheet.ripple_table(datasheet.Config("spuatt", RIPPLE_LIMITS, tmp_path, {}))
    assert table.splitlines() == [
        "| Run | code 0 | code 4 | code 8 | code 12 | code 16 | code 20 | code 24 | code 28 | code 31 | Netlist |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
        "| tt, −40 °C, 10 mV at 1, 12, 47 and 148 MHz on vdd | -66.0 | -66.0 | -66.0 | -66.0 | -66.0 | -66.0 | -66.0 "
        "| -66.0 | -66.0 | extracted |",
        "| ss, −40 °C, 10 mV at 1, 12, 47 and 148 MHz on vdd | -61.2 | -65.0 | -65.0 | -65.0 | -65.0 | -65.0 | -65.0 "
        "| -65.0 | -65.0 | extracted |",
        "| ss, 125 °C, 10 mV at 1, 12, 47 and 148 MHz on vdd | -70.0 | -71.0 | -72.0 | -73.0 | -74.0 | -75.0 | -76.0 "
        "| -77.0 | -78.0 | extracted |",
    ]


def test_ripple_table_of_eight_codes_fails(tmp_path):
    ripple_log(tmp_path / "ripple" / f"ss_{FOUR_SINES}_temp_-40.0_vripple_0.01", [-70.0] * 8)
    with pytest.raises(datasheet.DatasheetError, match="expected 9 values of spur_dbc, found 8"):
        datasheet.ripple_table(datasheet.Config("spuatt", RIPPLE_LIMITS, tmp_path, {}))


def test_ripple_row_names_code_31(spec):
    lines = ["row,where,value,unit,netlist\n"]
    for corner in datasheet.CORNERS:
        for temperature in ("-40.0", "125.0"):
            worst = -61.5 if (corner, temperature) == ("ss", "-40.0") else -66.0
            ripple_log(spec / "ripple" / f"{corner}_{FOUR_SINES}_temp_{temperature}_vripple_0.01", [-70.0] * 8 + [worst])
            where = (f"{corner} fripple=1000000.0 fripple2=12000000.0 fripple3=47000000.0 fripple4=148000000.0 "
                     f"temp={temperature} vripple=0.01")
            lines += [f"ripple_spur,{where},{value},dBc,extracted\n" for value in (-70.0, worst)]
    (spec / "values.csv").write_text("".join(lines))
    figures = datasheet.read_values(spec / "values.csv", RIPPLE_LIMITS)
    table = datasheet.rows_table([datasheet.Config("spuatt", RIPPLE_LIMITS, spec, figures)])
    cells = line_of(table, "ripple_spur").split(" | ")
    assert cells[4] == "-66 (tt, −40 °C, 10 mV at 1, 12, 47 and 148 MHz on vdd, code 31)"
    assert cells[5] == "-61.5 (ss, −40 °C, 10 mV at 1, 12, 47 and 148 MHz on vdd, code 31)"


def sweep_run(runs, mhz, values, settings=None):
    name = settings or f"ss_fripple_{mhz * 1e6}_fripple2_0.0_fripple3_0.0_fripple4_0.0_temp_-40.0_tstep_2.5e-10_vripple_0.01"
    return ripple_log(runs / f"ripple_{mhz}" / "spec" / "ripple" / name, values)


def test_ripple_sweep_takes_the_worst_code(tmp_path):
    first = sweep_run(tmp_path, 3, [-62.5] + [-70.0] * 8)
    last = sweep_run(tmp_path, 148, [-70.0] * 8 + [-58.25])
    assert datasheet.ripple_sweep(tmp_path, [3, 148], RIPPLE_LIMITS) == [(3, -62.5, 0, first), (148, -58.25, 31, last)]
    assert datasheet.ripple_sweep(tmp_path, [148, 3], RIPPLE_LIMITS) == [(148, -58.25, 31, last), (3, -62.5, 0, first)]


def test_ripple_sweep_missing_frequency_fails(tmp_path):
    sweep_run(tmp_path, 3, [-70.0] * 9)
    with pytest.raises(datasheet.DatasheetError, match="no run of bench ripple with 10 mV at 7 MHz alone on vdd"):
        datasheet.ripple_sweep(tmp_path, [3, 7], RIPPLE_LIMITS)


def test_ripple_sweep_run_with_a_second_sine_is_not_taken(tmp_path):
    sweep_run(tmp_path, 7, [-70.0] * 9,
              "ss_fripple_7000000.0_fripple2_12000000.0_fripple3_0.0_fripple4_0.0_temp_-40.0_tstep_2.5e-10_vripple_0.01")
    with pytest.raises(datasheet.DatasheetError, match="no run of bench ripple with 10 mV at 7 MHz"):
        datasheet.ripple_sweep(tmp_path, [7], RIPPLE_LIMITS)


def test_ripple_sweep_run_of_eight_values_fails(tmp_path):
    sweep_run(tmp_path, 23, [-70.0] * 8)
    with pytest.raises(datasheet.DatasheetError, match=r"ripple_23/.*post.log: expected 9 values of spur_dbc, found 8"):
        datasheet.ripple_sweep(tmp_path, [23], RIPPLE_LIMITS)


def test_ripple_sweep_garbled_line_fails(tmp_path):
    log = sweep_run(tmp_path, 23, [-70.0] * 9) / "post.log"
    log.write_text(log.read_text().replace("spur_dbc = -70.0000", "spur_dbc = -7O.0000", 1))
    with pytest.raises(datasheet.DatasheetError, match="unreadable figure line 'spur_dbc = -7O.0000'"):
        datasheet.ripple_sweep(tmp_path, [23], RIPPLE_LIMITS)


@pytest.mark.parametrize("mhz, words", [(15, "multiple of 5"), (0, "outside"), (320, "outside"), ([], "--ripple-mhz")])
def test_ripple_sweep_refuses_a_frequency(tmp_path, mhz, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.ripple_sweep(tmp_path, mhz if isinstance(mhz, list) else [mhz], RIPPLE_LIMITS)


def test_ripple_sweep_frequencies_of_the_makefile():
    makefile = (Path(datasheet.ROOT) / "Makefile").read_text()
    listed = re.search(r"^DATASHEET_RIPPLE_MHZ\s*:=(.*)$", makefile, re.MULTILINE)[1].split()
    assert listed and all(1 <= int(mhz) <= 300 and int(mhz) % 5 for mhz in listed)
    assert "--out build/datasheet/ripple_$*" in makefile


def test_ripple_plot_and_caption(tmp_path):
    for mhz, worst in ((1, -70.0), (12, -66.0), (298, -61.0)):
        sweep_run(tmp_path, mhz, [worst] * 9)
    sweep = datasheet.ripple_sweep(tmp_path, [1, 12, 298], RIPPLE_LIMITS)
    config = datasheet.Config("spuatt", RIPPLE_LIMITS, tmp_path, {})
    source = datasheet.plot_ripple(config, tmp_path / "ripple.png", sweep)
    assert source == "bench ripple, ss, −40 °C, 10 mV on vdd at one frequency a run, every code, 0.25 ns step, spuatt, extracted"
    assert (tmp_path / "ripple.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert datasheet.ripple_note(config).endswith("Row ripple_spur puts 10 mV at 1, 12, 47 and 148 MHz on vdd at once.")


# bench ea_loop prints the open-loop gain at three output levels
def test_gain_levels_of_the_amplifier(tmp_path):
    run = tmp_path / "ea_loop" / "fs_temp_125"
    run.mkdir(parents=True)
    levels = datasheet.LEVELS[("ea_loop", "a0_db")]
    (run / "run.log").write_text("a0_db = 114.3\na0_db = 115.7\na0_db = 93.5\n")
    assert datasheet.codes_of(run, "a0_db", 93.5, levels) == ["output at vdd − 0.15 V"]
    (run / "run.log").write_text("a0_db = 93.5\na0_db = 115.7\na0_db = 114.3\n")
    assert datasheet.codes_of(run, "a0_db", 93.5, levels) == ["output at 0.8 V"]
    (run / "run.log").write_text("a0_db = 114.3\na0_db = 93.5\n")
    with pytest.raises(datasheet.DatasheetError, match="expected 3 values"):
        datasheet.codes_of(run, "a0_db", 93.5, levels)
