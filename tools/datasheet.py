"""Writes the generated tables of doc/datasheet.md and its plots in doc/datasheet/."""

import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import raw  # noqa: E402
from meas.bandwidth import gain as bandwidth_gain  # noqa: E402
from meas.codes import FINE, segments  # noqa: E402
from meas.loop import loop_gain  # noqa: E402
from meas.settling import final_gain, gain as settling_gain, step_errors  # noqa: E402
from tools.results_table import extracted_in  # noqa: E402

GENERATOR = "tools/datasheet.py"
CODES = 8
FINE_CODES = 32

# Codes are numbered n = 4k + f, so a bench that steps the coarse code alone prints codes 0, 4 ... 28.
COARSE_CODES = tuple(range(0, FINE_CODES, 4))
PRINTED_CODES = {
    ("fine", "step_error_db"): tuple(range(1, FINE_CODES)),
    ("fine", None): tuple(range(FINE_CODES)),
    ("loop", None): COARSE_CODES + (31,),
    ("ripple", None): COARSE_CODES + (31,),
    ("settling", None): COARSE_CODES + (27, 31),
    ("model", "agree_db"): tuple(range(FINE_CODES)),
}


# bench ea_loop prints the amplifier's open-loop gain at three output levels, not at codes
LEVELS = {("ea_loop", "a0_db"): ("output at 0.8 V", "output at 1.2 V", "output at vdd − 0.15 V")}


def printed_codes(bench, name):
    """The codes of a bench's values of one name, in the order that the bench prints them."""
    return PRINTED_CODES.get((bench, name)) or PRINTED_CODES.get((bench, None)) or COARSE_CODES
CORNERS = ("tt", "ss", "ff", "fs")
TEMPERATURE_ENDS = (-40.0, 125.0)
LOGS = ("post.log", "command.log", "run.log")
POLY_NOISE_TOLERANCE = 0.01
BLOCKS = ("rows", "supply", "common mode", "ripple", "source", "noise", "density", "area", "plots")

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class DatasheetError(Exception):
    pass


@dataclass
class Figure:
    value: float
    where: str


@dataclass
class Config:
    name: str
    limits: dict
    spec_dir: Path
    figures: dict


# run logs

def read_log(path, names):
    """{name: [values in printed order]} of the 'name = number' lines of a run log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    found = {name: [] for name in names}
    for number, line in enumerate(text.splitlines(), 1):
        if re.search(r"\bError\b", line):
            raise DatasheetError(f"{path}:{number}: the simulator reported '{line.strip()}'")
        head = re.match(r"\s*(\w*)", line)[1]
        if head not in found:
            continue
        match = FIGURE_LINE.match(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: unreadable figure line '{line.strip()}'")
        found[head].append(value)
    return found


def per_code(path, names, count=CODES):
    """The figures of a bench that prints one value a code; every code must be there."""
    found = read_log(path, names)
    for name, values in found.items():
        if len(values) != count:
            raise DatasheetError(f"{path}: expected {count} values of {name}, found {len(values)}")
    return found


def run_folder(where):
    """The run folder that the sign-off names after a values.csv 'where'."""
    return where.replace(" sample ", "_sample_").replace("=", "_").replace(" ", "_")


# bench parameters that a row's at table may set besides the temperature
RIPPLE_FREQUENCIES = ("fripple", "fripple2", "fripple3", "fripple4")
PARAMETERS = RIPPLE_FREQUENCIES + ("ibias_dc", "tstep", "vicm", "vripple")
RUN_NAME = re.compile(r"([a-z]+)((?:_(?:" + "|".join(("temp",) + PARAMETERS) + r")_-?[\d.]+(?:e[+-]?\d+)?)*)(?:_sample_(\d+))?")
SETTING = re.compile(r"_([a-z][a-z\d_]*?)_(-?[\d.]+(?:e[+-]?\d+)?)(?=_[a-z]|$)")


def run_settings(name):
    """(corner, {parameter: value}, sample or None) of a run folder's name; temp is one of the parameters."""
    match = RUN_NAME.fullmatch(name)
    if not match:
        raise DatasheetError(f"unexpected run folder name {name!r}")
    pairs = SETTING.findall(match[2])
    if "".join(f"_{key}_{value}" for key, value in pairs) != match[2]:
        raise DatasheetError(f"cannot split the settings of run folder {name!r}")
    settings = {key: float(value) for key, value in pairs}
    return match[1], settings, int(match[3]) if match[3] else None


def parse_run(name):
    """(corner, temperature or None, sample or None) of a run folder's name."""
    corner, settings, sample = run_settings(name)
    return corner, settings.get("temp"), sample


def describe_settings(settings):
    """Words for the bench parameters of a run, in a fixed order."""
    words = []
    if "vicm" in settings:
        words.append(f"inputs at {settings['vicm']:g} V")
    if "ibias_dc" in settings:
        words.append(f"ibias {settings['ibias_dc'] * 1e6:g} µA")
    frequencies = [settings[key] for key in RIPPLE_FREQUENCIES if key in settings]
    if "vripple" in settings or frequencies:
        level = f"{settings['vripple'] * 1e3:g} mV" if "vripple" in settings else "ripple"

        # a frequency of 0 puts no sine on vdd
        sines = [f"{frequency / 1e6:g}" for frequency in frequencies if frequency]
        if frequencies and not sines:
            words.append("no ripple on vdd")
        elif len(sines) > 1:
            words.append(f"{level} at {', '.join(sines[:-1])} and {sines[-1]} MHz on vdd")
        else:
            at = f" at {sines[0]} MHz" if sines else ""
            words.append(f"{level}{at} on vdd")
    return words


def degrees(value):
    return f"{value:g}".replace("-", "−") + " °C"


def describe_codes(codes, every=COARSE_CODES, steps=False):
    """'code 12' for a list of codes; with steps, the codes are those that the steps go into."""
    if list(codes) == list(every) and len(codes) > 1:
        return "every step" if steps else "every code"
    if steps:
        return ", ".join(f"step {code - 1} to {code}" for code in codes)
    if len(codes) == 1:
        return f"code {codes[0]}"
    return "codes " + ", ".join(map(str, codes[:-1])) + f" and {codes[-1]}"


def describe_run(name, limits, codes=None, every=COARSE_CODES, steps=False):
    """'ss, 125 °C, code 0, sample 9' for a run folder's name."""
    corner, settings, sample = run_settings(name)
    temperature = settings.get("temp", corner_of(limits, corner)["temp"])
    words = [corner, degrees(temperature)] + describe_settings(settings)
    if codes:
        words.append(describe_codes(codes, every, steps))
    if sample is not None:
        words.append(f"sample {sample}")
    return ", ".join(words)


def corner_of(limits, name):
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise DatasheetError(f"corner {name} is not in the limits")


def extracted_cells(folder):
    try:
        return extracted_in(folder)
    except OSError as error:
        raise DatasheetError(f"cannot read {Path(folder) / 'cells.spice'}: {error.strerror}") from None


def netlist_of(folder):
    """'extracted' when the run simulated a cell's extraction, else 'schematic', from its cells.spice."""
    return "extracted" if extracted_cells(folder) else "schematic"


def codes_of(folder, name, value, every=None):
    """The codes at which a run printed value under name, from the log that holds one a code
    (or, with every, the entries of every in the order the run prints them).

    The bench is the name of the run folder's parent. values.csv keeps a value once per run even
    where two codes printed it, so its order is not the code order; the run's own log is."""
    every = every or printed_codes(Path(folder).parent.name, name)
    for log in LOGS:
        path = Path(folder) / log
        if not path.is_file():
            continue
        values = read_log(path, [name])[name]
        if not values:
            continue
        # ref_loop prints one value a loop at each code, its loops in a fixed order within the code
        if not values or len(values) % len(every):
            raise DatasheetError(f"{path}: expected {len(every)} values of {name} or a multiple, found {len(values)}")
        per_code = len(values) // len(every)
        codes = sorted({every[index // per_code] for index, printed in enumerate(values)
                        if math.isclose(printed, value, rel_tol=1e-9, abs_tol=1e-12)})
        if not codes:
            raise DatasheetError(f"{path} never prints the {name} of {value:g} that values.csv gives for this run")
        return codes
    raise DatasheetError(f"no log in {folder} prints {name}")


# sign-off figures

def read_values(path, limits):
    """{(row, corner): worst Figure} from a sign-off run's spec/values.csv."""
    rows = {spec["name"]: spec for spec in limits["spec"]}
    groups = defaultdict(list)
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: not a values.csv (no row, where and value columns)")
            for number, entry in enumerate(reader, 2):
                if entry["row"] not in rows:
                    raise DatasheetError(f"{path}:{number}: row {entry['row']!r} is not in the limits")
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}:{number}: value {entry['value']!r} is not finite")
                groups[(entry["row"], entry["where"])].append(value)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    worst = {}
    for (row, where), values in groups.items():
        lowest = "min" in rows[row]
        figure = Figure(min(values) if lowest else max(values), where)
        key = (row, where.split()[0])
        if key not in worst or (figure.value < worst[key].value if lowest else figure.value > worst[key].value):
            worst[key] = figure
    return worst


def load_limits(name):
    path = ROOT / f"signoff/{name}.limits.toml"
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def load_config(name, build):
    limits = load_limits(name)
    spec_dir = Path(build) / name / "spec"
    return Config(name, limits, spec_dir, read_values(spec_dir / "values.csv", limits))


def report_of(config):
    """The sign-off's report.json beside the configuration's spec folder."""
    path = config.spec_dir.parent / "report.json"
    try:
        report = json.loads(path.read_text())
        return report["verdict"], report["version"]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise DatasheetError(f"{path} has no verdict or version") from None


def runs_sentence(configs):
    verdicts = [f"{config.name} ({report_of(config)[0]})" for config in configs]
    version = report_of(configs[0])[1]
    return f"The rows are from signoff {version} runs of {' and '.join(verdicts)}.\n"


def cells_of(folder):
    """The cells that a run simulated, without the line that names its bench."""
    path = Path(folder) / "cells.spice"
    try:
        return path.read_text().split("\n", 1)[1]
    except (OSError, IndexError):
        raise DatasheetError(f"cannot read {path}") from None


def check_same_cells(config, runs):
    """Every datasheet run must have simulated the cells of the sign-off run, or the tables mix two designs."""
    reference = next(iter(sorted(config.spec_dir.glob("gain/*/cells.spice"))), None)
    if reference is None:
        raise DatasheetError(f"no run of bench gain under {config.spec_dir}")
    cells = cells_of(reference.parent)
    for _, folder, _ in runs:
        if cells_of(folder) != cells:
            raise DatasheetError(f"{folder} simulated other cells than {reference.parent}; "
                                 "rerun the sign-off or make datasheet so that both see one design")


def is_model(row):
    return row["figure"].split(".")[0] == "model"


def bound(row):
    text = f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}"
    return f"{text} {row.get('unit', '')}".strip()


def meets(row, value):
    return value >= row["min"] if "min" in row else value <= row["max"]


def pending_rows(path=ROOT / "signoff/pending"):
    """The keys of the pending list, such as spuatt:spec:fine_step."""
    try:
        return {line.split()[0] for line in Path(path).read_text().splitlines() if line.strip()}
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def rows_table(configs, without_model=False):
    """The table of every row of the specification at each corner, with its notes."""
    corners = list(CORNERS)
    lines = ["| Row | Configuration | Bench | Limit | " + " | ".join(corners) + " | Netlist | Status |",
             "|---" * (len(corners) + 6) + "|"]
    notes, extracted = [], set()
    for config in configs:
        names = [corner["name"] for corner in config.limits["corner"]]
        if names != corners:
            raise DatasheetError(f"configuration {config.name} has corners {names}, the datasheet expects {corners}")
        for row in config.limits["spec"]:
            bench = row["figure"].split(".")[0]
            cells, marks, statuses = [], [], []
            for corner in corners:
                worst = config.figures.get((row["name"], corner))
                if row.get("corners") and corner not in row["corners"]:
                    cells.append("not run")
                    marks.append(None)
                    continue
                if worst is None:
                    if is_model(row) and without_model:
                        cells.append("not run")
                        marks.append("model, not run")
                        continue
                    if is_model(row):
                        raise DatasheetError(
                            f"{config.spec_dir / 'values.csv'} has no value for {row['name']} ({row['figure']}) "
                            f"at {corner}; run the {bench} bench, or write the row as not run with --without-model")
                    if f"{config.name}:spec:{row['name']}" in pending_rows():
                        cells.append("pending")
                        marks.append(None)
                        continue
                    raise DatasheetError(f"{config.spec_dir / 'values.csv'} has no value for {row['name']} at {corner}")
                folder = run_folder(worst.where)
                run = config.spec_dir / bench / folder
                marks.append(f"model against {netlist_of(run)}" if is_model(row) else netlist_of(run))
                extracted |= extracted_cells(run)
                name = row["figure"].split(".")[1]
                if (bench, name) in LEVELS:
                    levels = codes_of(run, name, worst.value, LEVELS[(bench, name)])
                    described = ", ".join([describe_run(folder, config.limits)] + levels)
                else:
                    codes = codes_of(run, name, worst.value)
                    every = printed_codes(bench, name)
                    described = describe_run(folder, config.limits, codes, every, steps=name == "step_error_db")
                cells.append(f"{worst.value:.4g} ({described})")
                statuses.append(meets(row, worst.value))

            # one netlist for the row goes in its own column, several are marked cell by cell
            kinds = sorted({mark for mark in marks if mark})
            if len(kinds) > 1:
                cells = [cell if mark is None else f"{cell}, {mark}" for cell, mark in zip(cells, marks)]
            netlist = kinds[0] if len(kinds) == 1 else "as marked" if kinds else "none"
            status = "not run" if not statuses else "met" if all(statuses) else "missed"
            if not statuses and "pending" in cells:
                status = "pending, not built yet"
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            lines.append(f"| {name} | {config.name} | {bench} | {bound(row)} | {' | '.join(cells)} | {netlist} | {status} |")
            if row.get("corners") and set(row["corners"]) != set(corners):
                notes.append(f"{row['name']} runs at {', '.join(row['corners'])} only, because "
                             f"{row.get('reason', 'its row names no other corner')}.")
    text = "\n".join(lines) + "\n\n" + runs_sentence(configs)
    if extracted:
        text += (f"\nExtracted means that {', '.join(sorted(extracted))} ran as extracted by Magic, "
                 "with the other blocks as schematics.\n")
    if notes:
        text += "\n" + "\n".join(f"- {note}" for note in notes) + "\n"
    return text


def supply_table(config):
    row = next(spec for spec in config.limits["spec"] if spec["figure"] == "supply.idd_ma")
    tables = []
    for corner in row.get("corners", CORNERS):
        runs = sorted((config.spec_dir / "supply").glob(f"{corner}*"))
        if not runs:
            raise DatasheetError(f"no run of bench supply at {corner} under {config.spec_dir}")
        for run in runs:
            values = per_code(run / "run.log", ["idd_ma"])["idd_ma"]
            vdd = corner_of(config.limits, corner)["vdd"]
            tables.append(f"| vdd at {vdd:g} V | {min(values):.4g} to {max(values):.4g} mA | "
                          f"supply, {describe_run(run.name, config.limits)}, {config.name}, {netlist_of(run)} |")
    return "| Supply | Current over the eight coarse codes (f = 0), idle | Run |\n|---|---|---|\n" + "\n".join(tables) + "\n"


def ripple_table(config):
    """Spur against the tone at each code, one line a run of the ripple_spur row."""
    def order(folder):
        corner, settings, _ = run_settings(folder.name)
        return (CORNERS.index(corner), settings.get("temp", 0),
                tuple(settings.get(key, 0) for key in RIPPLE_FREQUENCIES))

    folders = sorted((config.spec_dir / "ripple").glob("*_vripple_*"), key=order)
    if not folders:
        raise DatasheetError(f"no run of bench ripple with ripple on vdd under {config.spec_dir}")
    codes = printed_codes("ripple", "spur_dbc")
    runs = [(None, folder, per_code(folder / "post.log", ["spur_dbc"], len(codes))) for folder in folders]
    return code_table(runs, "spur_dbc", config.limits, 1, codes)


# area

def gds_size(gds, python):
    """(width, height) in µm of the GDS's top cell, through the klayout module of another Python."""
    if not Path(gds).is_file():
        raise DatasheetError(f"{gds} is missing; make layout writes it")
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.read(sys.argv[1])\n"
              "box = layout.top_cell().dbbox(); print(box.width(), box.height())\n")
    try:
        done = subprocess.run([python, "-c", script, str(gds)], capture_output=True, text=True, check=False)
    except OSError as error:
        raise DatasheetError(f"cannot run {python}: {error.strerror}") from None
    words = done.stdout.split()
    if done.returncode != 0 or len(words) != 2:
        raise DatasheetError(f"{python} could not read {gds} with the klayout module "
                             f"(set --klayout-python or PYTHON_EXE): {done.stderr.strip()[-300:]}")
    return float(words[0]), float(words[1])


def area_table(core_build, gds, python):
    report = Path(core_build) / "spuatt_core/report.json"
    try:
        figures = json.loads(report.read_text())["figures"]
        area = float(figures["spuatt_core.area_um2"])
    except OSError as error:
        raise DatasheetError(f"cannot read {report}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise DatasheetError(f"{report} holds no figure spuatt_core.area_um2") from None
    width, height = gds_size(gds, python)
    if abs(width * height - area) > 1.0:
        raise DatasheetError(f"the GDS measures {width:g} by {height:g} µm, which is not the {area:g} µm² "
                             "of the spuatt_core run; rebuild the layout or rerun the sign-off")
    return ("| Cell | Width | Height | Area | Source |\n|---|---|---|---|---|\n"
            f"| spuatt_core | {width:.2f} µm | {height:.2f} µm | {area:.0f} µm² | area from the sign-off run "
            "of configuration spuatt_core, width and height from the bounding box of its GDS |\n")


# datasheet benches

def bench_runs(runs_dir, bench, names):
    """[(corner, run folder, {name: values a code})] of one bench at every corner, both temperature ends each."""
    found = []
    for corner in CORNERS:
        spec = Path(runs_dir) / f"{bench}_{corner}" / "spec" / bench
        folders = sorted(spec.glob(f"{corner}_temp_*"), key=lambda folder: parse_run(folder.name)[1])
        temperatures = [parse_run(folder.name)[1] for folder in folders]
        missing = [end for end in TEMPERATURE_ENDS if end not in temperatures]
        if missing:
            raise DatasheetError(f"no run of bench {bench} at {corner}, {', '.join(degrees(end) for end in missing)} "
                                 f"under {spec}; make datasheet runs them")
        for folder in folders:
            found.append((corner, folder, per_code(folder / "run.log", names)))
    return found


def code_table(runs, name, limits, digits, codes=COARSE_CODES):
    lines = ["| Run | " + " | ".join(f"code {code}" for code in codes) + " | Netlist |",
             "|---" * (len(codes) + 2) + "|"]
    for _, folder, values in runs:
        if len(values[name]) != len(codes):
            raise DatasheetError(f"{folder}: expected {len(codes)} values of {name}, found {len(values[name])}")
        cells = " | ".join(f"{value:.{digits}f}" for value in values[name])
        lines.append(f"| {describe_run(folder.name, limits)} | {cells} | {netlist_of(folder)} |")
    return "\n".join(lines) + "\n"


# corner of the ripple sweep
RIPPLE_CORNER = "ss"
RIPPLE_TEMPERATURE = -40.0
RIPPLE_STEP = 0.25e-9


def ripple_row(limits):
    row = next((spec for spec in limits["spec"] if spec["name"] == "ripple_spur"), None)
    if row is None or "vripple" not in row.get("at", {}):
        raise DatasheetError("the limits have no ripple_spur row with a vripple")
    return row


def ripple_sweep(runs_dir, frequencies_mhz, limits):
    """[(MHz, worst spur in dBc, its code, run folder)] of the runs with one sine on vdd, one a frequency."""
    if not frequencies_mhz:
        raise DatasheetError("no ripple frequencies given; make datasheet passes them with --ripple-mhz")
    level = float(ripple_row(limits)["at"]["vripple"])
    codes = printed_codes("ripple", "spur_dbc")
    found = []
    for mhz in frequencies_mhz:
        if not 1 <= mhz <= 300:
            raise DatasheetError(f"ripple frequency {mhz} MHz is outside the plot's 1 to 300 MHz")
        if mhz % 5 == 0:
            raise DatasheetError(f"ripple frequency {mhz} MHz is a multiple of 5, so its spurs fall on the tone "
                                 "or its harmonics")
        bench = Path(runs_dir) / f"ripple_{mhz}" / "spec" / "ripple"
        wanted = {key: 0.0 for key in RIPPLE_FREQUENCIES}
        wanted.update(fripple=mhz * 1e6, temp=RIPPLE_TEMPERATURE, tstep=RIPPLE_STEP, vripple=level)
        folders = [folder for folder in (sorted(bench.iterdir()) if bench.is_dir() else [])
                   if run_settings(folder.name) == (RIPPLE_CORNER, wanted, None)]
        if len(folders) != 1:
            what = "no run" if not folders else f"{len(folders)} runs"
            raise DatasheetError(f"{what} of bench ripple with {level * 1e3:g} mV at {mhz} MHz alone on vdd, "
                                 f"{RIPPLE_CORNER}, {degrees(RIPPLE_TEMPERATURE)}, under {bench}; "
                                 "make datasheet runs it")
        values = per_code(folders[0] / "post.log", ["spur_dbc"], len(codes))["spur_dbc"]
        worst = max(values)
        found.append((mhz, worst, codes[values.index(worst)], folders[0]))
    return found


def poly_check(runs):
    """The worst departure of the arm unit's noise from an ideal resistor's over the noise runs."""
    worst = 0.0
    for _, folder, _ in runs:
        ratios = read_log(folder / "run.log", ["poly_noise_ratio"])["poly_noise_ratio"]
        if len(ratios) != 1:
            raise DatasheetError(f"{folder / 'run.log'}: expected one poly_noise_ratio, found {len(ratios)}")
        if abs(ratios[0] - 1) > POLY_NOISE_TOLERANCE:
            raise DatasheetError(f"{folder / 'run.log'}: the poly unit's noise is {ratios[0]:.4g} times an ideal "
                                 "resistor's, so .noise misses the arms' thermal noise")
        worst = max(worst, abs(ratios[0] - 1))
    return worst


# plots

def figure(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9})
    fig = plt.figure(figsize=(6.4, 4.0), dpi=100)
    fig.suptitle(title)
    return fig, plt


def save(fig, plt, path, source):
    fig.text(0.01, 0.01, f"generated by {GENERATOR} from {source}", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=100, metadata={"Software": GENERATOR, "Description": f"generated by {GENERATOR} from {source}"})
    plt.close(fig)


COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red", "fs": "tab:purple"}


def fine_runs(config):
    """(corner, run folder, gain_db, gain + 4 + n/4, signed step errors) of every run of the fine
    bench that the gain_error_fine row asks for."""
    row = next(spec for spec in config.limits["spec"] if spec["figure"] == "fine.error_db")
    temperatures = [float(value) for value in row.get("at", {}).get("temp", [])]
    codes = np.arange(FINE_CODES)
    bench = config.spec_dir / "fine"
    folders = {}
    for folder in sorted(bench.iterdir()) if bench.is_dir() else []:
        corner, settings, sample = run_settings(folder.name)
        if sample is not None and set(settings) <= {"temp"}:
            folders[(corner, settings.get("temp"), sample)] = folder
    found = []
    for corner in row.get("corners", CORNERS):
        for temperature in temperatures or [None]:
            for sample in range(1, row.get("samples", 0) + 1):
                folder = folders.get((corner, temperature, sample))
                if folder is None:
                    raise DatasheetError(f"no run of bench fine at {corner}, temp {temperature}, sample {sample} "
                                         f"under {bench}")
                values = per_code(folder / "run.log", ["gain_db", "error_db"], FINE_CODES)
                gain, error = np.array(values["gain_db"]), np.array(values["error_db"])
                signed = gain + 4 + codes / 4
                if np.max(np.abs(np.abs(signed) - error)) > 1e-6:
                    raise DatasheetError(f"{folder / 'run.log'}: error_db is not |gain_db + 4 + n/4|")
                steps = per_code(folder / "run.log", ["step_error_db"], FINE_CODES - 1)["step_error_db"]
                signed_steps = np.diff(gain) + 0.25
                # the deck carries the last gain to the next code as printed text, six digits
                if np.max(np.abs(np.abs(signed_steps) - np.array(steps))) > 1e-4:
                    raise DatasheetError(f"{folder / 'run.log'}: step_error_db is not |gain(n) − gain(n − 1) + 0.25|")
                found.append((corner, folder, gain, signed, signed_steps))
    if not found:
        raise DatasheetError(f"the gain_error_fine row asks for no runs of bench fine under {config.spec_dir}")
    return found


def fine_source(runs):
    samples = max(parse_run(run[1].name)[2] for run in runs)
    return (f"bench fine, tt ss ff fs at −40 and 125 °C, {samples} mismatch samples each, spuatt, "
            f"{netlist_of(runs[0][1])}")


def plot_gain(config, path):
    runs = fine_runs(config)
    fig, plt = figure("Gain and gain error against code n = 4k + f, bench fine, configuration spuatt")
    left, right = fig.subplots(1, 2)
    codes = np.arange(FINE_CODES)
    offsets = {corner: (index - 1.5) * 0.1 for index, corner in enumerate(CORNERS)}
    for corner in CORNERS:
        chosen = [run for run in runs if run[0] == corner]
        if not chosen:
            continue
        gains = np.concatenate([run[2] for run in chosen])
        errors = np.concatenate([run[3] for run in chosen])
        x = np.tile(codes, len(chosen)) + offsets[corner]
        left.plot(x, gains, ".", ms=1.5, color=COLOURS[corner], label=corner)
        right.plot(x, errors, ".", ms=1.5, color=COLOURS[corner], label=corner)
    left.plot(codes, -4.0 - codes / 4, "-", color="0.5", lw=0.8, label="programmed")
    left.set(xlabel="code", ylabel="gain (dB)")
    row = next(spec for spec in config.limits["spec"] if spec["name"] == "gain_error_fine")
    for limit in (row["max"], -row["max"]):
        right.axhline(limit, color="k", lw=0.8, ls="--")
    right.set(xlabel="code", ylabel="gain − programmed (dB)", ylim=(-1.0, 1.0))
    for axes in (left, right):
        axes.grid(True, lw=0.3)
        axes.set_xticks(COARSE_CODES + (31,))
    right.legend(loc="lower right", fontsize=7, ncol=2)
    source = fine_source(runs)
    save(fig, plt, path, source)
    return source


def plot_steps(config, path):
    runs = fine_runs(config)
    fig, plt = figure("Error of each 0.25 dB step, into code n, bench fine, configuration spuatt")
    axes = fig.subplots()
    codes = np.arange(1, FINE_CODES)
    offsets = {corner: (index - 1.5) * 0.1 for index, corner in enumerate(CORNERS)}
    for corner in CORNERS:
        chosen = [run for run in runs if run[0] == corner]
        if not chosen:
            continue
        steps = np.concatenate([run[4] for run in chosen])
        axes.plot(np.tile(codes, len(chosen)) + offsets[corner], steps, ".", ms=1.5, color=COLOURS[corner], label=corner)
    row = next(spec for spec in config.limits["spec"] if spec["name"] == "fine_step")
    for limit in (row["max"], -row["max"]):
        axes.axhline(limit, color="k", lw=0.8, ls="--")
    axes.set(xlabel="code after the step", ylabel="gain(n) − gain(n − 1) + 0.25 (dB)", ylim=(-0.12, 0.12),
             xticks=COARSE_CODES + (31,))
    axes.grid(True, lw=0.3)
    axes.legend(loc="lower right", fontsize=7, ncol=4)
    source = fine_source(runs)
    save(fig, plt, path, source)
    return source


def worst_run(config, row_name):
    row = next(spec for spec in config.limits["spec"] if spec["name"] == row_name)
    found = [value for (name, _), value in config.figures.items() if name == row_name]
    if not found:
        raise DatasheetError(f"{config.spec_dir / 'values.csv'} has no value for {row_name}")
    chosen = min(found, key=lambda item: item.value) if "min" in row else max(found, key=lambda item: item.value)
    return chosen, config.spec_dir / row["figure"].split(".")[0] / run_folder(chosen.where)


def plot_response(config, path):
    _, folder = worst_run(config, "bandwidth")
    plots = raw.expect(raw.read(folder / "bandwidth.raw"), CODES, "ac")
    fig, plt = figure(f"Frequency response, bench bandwidth, {describe_run(folder.name, config.limits)}")
    axes = fig.subplots()
    for code, plot in zip(COARSE_CODES, plots):
        axes.semilogx(plot.scale.real, 20 * np.log10(bandwidth_gain(plot)), lw=1, label=f"code {code}")
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-30, 0))
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    source = f"bench bandwidth, {describe_run(folder.name, config.limits)}, spuatt, {netlist_of(folder)}"
    save(fig, plt, path, source)
    return source


def plot_thd(config, path):
    folders = sorted((config.spec_dir / "thd").iterdir()) if (config.spec_dir / "thd").is_dir() else []
    if not folders:
        raise DatasheetError(f"no run of bench thd under {config.spec_dir}")
    fig, plt = figure("THD at 5 MHz, 200 mVpp differential, bench thd, configuration spuatt")
    axes = fig.subplots()
    codes = np.array(COARSE_CODES)
    for folder in folders:
        corner, temperature, _ = parse_run(folder.name)
        values = per_code(folder / "post.log", ["thd_dbc"])["thd_dbc"]
        style = "-" if temperature is not None and temperature < 0 else "--"
        axes.plot(codes, values, style, marker=".", color=COLOURS.get(corner, "k"), lw=1,
                  label=describe_run(folder.name, config.limits))
    for name in ("thd", "thd_stretch"):
        row = next(spec for spec in config.limits["spec"] if spec["name"] == name)
        axes.axhline(row["max"], color="k", lw=0.8, ls="--" if name == "thd" else ":")
    axes.set(xlabel="code", ylabel="THD (dBc)", xticks=codes)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    source = f"bench thd, tt ss ff fs at −40 and 125 °C, spuatt, {netlist_of(folders[0])}"
    save(fig, plt, path, source)
    return source


def plot_settling(config, path):
    _, folder = worst_run(config, "settling")
    plot = raw.expect(raw.read(folder / "settling.raw"), 1, "transient")[0]
    steps = step_errors(plot)
    index = max(range(len(steps)), key=lambda number: steps[number][2])
    before, code, _ = steps[index]
    _, start, end = segments(plot, bits=FINE)[index + 1]
    time, ratio = plot.scale.real, np.abs(settling_gain(plot))
    inside = (time >= start) & (time <= end)
    final = final_gain(time, ratio, end)
    error = 20 * np.log10(ratio[inside] / final)
    row = next(spec for spec in config.limits["spec"] if spec["name"] == "settling")
    run = describe_run(folder.name, config.limits)
    fig, plt = figure(f"Gain settling, step from code {before} to {code}, bench settling, {run}")
    axes = fig.subplots()
    axes.plot((time[inside] - start) * 1e6, error, lw=1)
    for limit in (row["max"], -row["max"]):
        axes.axhline(limit, color="k", lw=0.8, ls="--")
    axes.axvline(1.0, color="0.5", lw=0.8, ls=":")
    axes.set(xlabel="time after the step (µs)", ylabel="gain − final gain (dB)", ylim=(-0.5, 0.5))
    axes.grid(True, lw=0.3)
    source = f"bench settling, {run}, spuatt, {netlist_of(folder)}"
    save(fig, plt, path, source)
    return source


def plot_loop(config, path):
    _, folder = worst_run(config, "phase_margin")
    codes = printed_codes("loop", "pm_deg")
    plots = raw.expect(raw.read(folder / "loop.raw"), 2 * len(codes), "ac")
    run = describe_run(folder.name, config.limits)
    fig, plt = figure(f"Master loop gain, bench loop, {run}")
    magnitude, phase = fig.subplots(2, 1, sharex=True)
    for index, code in enumerate(codes):
        frequency = plots[2 * index].scale.real
        gain = loop_gain(plots[2 * index], plots[2 * index + 1])
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), lw=1, label=f"code {code}")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), lw=1)
    magnitude.axhline(0, color="k", lw=0.8)
    phase.axhline(-180, color="k", lw=0.8)
    magnitude.set(ylabel="|T| (dB)")
    phase.set(xlabel="frequency (Hz)", ylabel="phase of T (deg)")
    for axes in (magnitude, phase):
        axes.grid(True, lw=0.3)
    magnitude.legend(fontsize=6, ncol=4, loc="lower left")
    source = f"bench loop, {run}, spuatt, {netlist_of(folder)}"
    save(fig, plt, path, source)
    return source


def plot_ripple(config, path, sweep):
    row = ripple_row(config.limits)
    level = float(row["at"]["vripple"])
    run = f"{RIPPLE_CORNER}, {degrees(RIPPLE_TEMPERATURE)}"
    fig, plt = figure(f"Worst spur over the codes, {level * 1e3:g} mV on vdd at one frequency, bench ripple, {run}")
    axes = fig.subplots()
    axes.semilogx([point[0] for point in sweep], [point[1] for point in sweep], marker=".", lw=1)
    axes.axhline(row["max"], color="k", lw=0.8, ls="--", label=f"{row['name']} limit")
    ticks = [1, 3, 10, 30, 100, 300]
    axes.set(xlabel="ripple frequency (MHz)", ylabel="spur against the 5 MHz tone (dBc)", xlim=(1, 300),
             xticks=ticks, xticklabels=[str(tick) for tick in ticks])
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="lower right")
    source = (f"bench ripple, {run}, {level * 1e3:g} mV on vdd at one frequency a run, every code, "
              f"{RIPPLE_STEP * 1e9:g} ns step, spuatt, "
              f"{netlist_of(sweep[0][3])}")
    save(fig, plt, path, source)
    return source


def ripple_note(config):
    row = ripple_row(config.limits)
    together = describe_settings({key: float(value) for key, value in row["at"].items()
                                  if key in RIPPLE_FREQUENCIES + ("vripple",)})
    return ("Each point is the worst of the nine codes in one run with a single sine on vdd. Every frequency is "
            "a whole number of MHz and no multiple of 5, so the 1 µs window holds whole periods and no spur falls "
            f"on a harmonic of the tone. Row ripple_spur puts {together[0]} at once.")


# the document

def replace_block(text, name, body):
    begin = f"<!-- {name}: generated by {GENERATOR} -->"
    end = f"<!-- end of {name} -->"
    start = text.find(begin)
    if start < 0 or text.find(end, start) < 0:
        raise DatasheetError(f"the datasheet has no '{begin}' ... '{end}' block")
    start += len(begin)
    return text[:start] + "\n" + body + text[text.index(end, start):]


def draw_plots(config, folder, sweep):
    """The plots, drawn into folder, and their captions for the plots block."""
    captions = []
    for name, title, draw in (
        ("gain", "Gain and gain error at the 32 codes", plot_gain),
        ("steps", "Error of each 0.25 dB step", plot_steps),
        ("response", "Frequency response at the corner of least bandwidth", plot_response),
        ("thd", "THD against code", plot_thd),
        ("settling", "The slowest one-code step", plot_settling),
        ("loop", "Master loop gain at the corner of least phase margin", plot_loop),
        ("ripple", "Worst supply-ripple spur against the ripple frequency",
         lambda config, path: plot_ripple(config, path, sweep)),
    ):
        source = draw(config, Path(folder) / f"{name}.png")
        note = f" {ripple_note(config)}" if name == "ripple" else ""
        captions.append(f"![{title}](datasheet/{name}.png)\n\n{title} ({source}).{note}\n")
    return "\n".join(captions)


def main(argv):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Writes doc/datasheet.md's tables and plots.")
    parser.add_argument("build", nargs="?", default=str(ROOT / "build/signoff"),
                        help="the sign-off's build folder, holding spuatt/ and spuatt_core/ (build/signoff)")
    parser.add_argument("--core-build", help="the build folder of the spuatt_core run, if not BUILD")
    parser.add_argument("--runs", default=str(ROOT / "build/datasheet"),
                        help="the folder of the datasheet's runs, one BENCH_CORNER folder each for noise and "
                        "sensitivity and one ripple_MHZ folder a ripple frequency")
    parser.add_argument("--ripple-mhz", nargs="+", type=int, default=[],
                        help="the frequencies of the ripple sweep, whole MHz (make datasheet passes them)")
    parser.add_argument("--gds", default=str(ROOT / "build/layout/spuatt_core.gds"))
    parser.add_argument("--klayout-python", default=os.environ.get("PYTHON_EXE", "python3"),
                        help="a Python with the klayout module ($PYTHON_EXE)")
    parser.add_argument("--without-model", action="store_true",
                        help="write model_agreement as not run when values.csv has no value for it")
    parser.add_argument("--doc", default=str(ROOT / "doc/datasheet.md"))
    parser.add_argument("--plots", default=str(ROOT / "doc/datasheet"))
    args = parser.parse_args(argv[1:])

    try:
        doc = Path(args.doc)
        try:
            text = doc.read_text()
        except OSError as error:
            raise DatasheetError(f"cannot read {doc}: {error.strerror}") from None
        for name in BLOCKS:
            text = replace_block(text, name, "")
        if not (doc.parent / "spuatt_core.png").is_file():
            raise DatasheetError(f"{doc.parent / 'spuatt_core.png'} is missing; make layout-png writes it")

        attenuator = load_config("spuatt", args.build)
        core = load_config("spuatt_core", args.core_build or args.build)
        noise = bench_runs(args.runs, "noise", ["noise_uvrms", "density_nv"])
        departure = poly_check(noise)
        sensitivity = bench_runs(args.runs, "sensitivity", ["source_db_per_100ohm", "cm_db_per_mv"])
        limits = attenuator.limits
        sweep = ripple_sweep(args.runs, args.ripple_mhz, limits)
        check_same_cells(attenuator, noise + sensitivity + [(RIPPLE_CORNER, point[3], {}) for point in sweep])
        blocks = {
            "rows": rows_table([attenuator, core], args.without_model),
            "supply": supply_table(attenuator),
            "common mode": code_table(sensitivity, "cm_db_per_mv", limits, 4),
            "ripple": ripple_table(attenuator),
            "source": code_table(sensitivity, "source_db_per_100ohm", limits, 4),
            "noise": code_table(noise, "noise_uvrms", limits, 1),
            "density": code_table(noise, "density_nv", limits, 2)
            + f"\nIn every noise run the noise of one arm unit at 10 MHz differed from that of an ideal resistor "
            f"of the same value by at most {departure * 1e6:.2g} ppm.\n",
            "area": area_table(args.core_build or args.build, args.gds, args.klayout_python),
        }

        # draw into a scratch folder first, so that a failed plot leaves the committed ones alone
        plots = Path(args.plots)
        with tempfile.TemporaryDirectory() as scratch:
            blocks["plots"] = draw_plots(attenuator, scratch, sweep)
            plots.mkdir(parents=True, exist_ok=True)
            for drawn in sorted(Path(scratch).glob("*.png")):
                shutil.copyfile(drawn, plots / drawn.name)
    except (DatasheetError, raw.RawError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    text = doc.read_text()
    for name, body in blocks.items():
        text = replace_block(text, name, body)
    doc.write_text(text)
    print(f"datasheet: wrote {doc} and the plots in {plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
