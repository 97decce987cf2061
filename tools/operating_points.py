"""Saturation margin of every MOS at the corners and crossings, written to doc/operating_points.md."""

import argparse
import dataclasses
import fnmatch
import math
import re
import sys

from crossing_runs import (ROOT, locked_corners, read_log, parse_crossing, prepare, rewrite,
                           same_deck, signoff_runs, signoff_sim, simulate_all)

CONFIG = "tools/op.toml"
OUT = ROOT / "build/op"
DOCUMENT = ROOT / "doc/operating_points.md"
# codes n = 4k + f
CODES = (0, 28, 31)
NEAR_MV = 50

# triode devices and switches, which need no saturation margin. The core runs as its extraction,
# whose devices are numbered; every one of them is a finger of Ms or Mm or a dummy.
UNSATURATED = [("spuatt_core", "*"), ("spuatt_taps", "Mu*"), ("spuatt_taps", "Ml*"), ("spuatt_taps", "Minv*"),
               ("spuatt_ea", "Mswitch_*"), ("spuatt_ea", "Mkeeper_*"), ("spuatt_ea", "Minv_*")]

DEVICE = re.compile(r"^(m\.\S+):\s*$")
VALUE = re.compile(r"^\s+(vds|vdsat)\s+(\S+)\s*$")
START = re.compile(r"^operating point at code (\d+)")
END = re.compile(r"^end of code (\d+)")


@dataclasses.dataclass
class Run:
    corner: str
    setting: object
    folder: object = None
    reason: str = None
    devices: dict = dataclasses.field(default_factory=dict)


# netlist hierarchy, to name each device by its cell

def hierarchy(folder):
    """Subcircuit to {instance in lower case: (instance, subcircuit or model)}; '' is the top level."""
    text = ""
    for name in ("run.sp", "cells.spice"):
        if (folder / name).exists():
            text += (folder / name).read_text() + "\n"
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells, current, control = {"": {}}, "", False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif control:
            continue
        elif head == ".subckt":
            current = words[1].lower()
            cells.setdefault(current, {})
        elif head.startswith(".ends"):
            current = ""
        elif head.startswith("x"):
            # parameter values may hold spaces, so the model is the word before the first name=value
            ports = next((index for index, word in enumerate(words) if "=" in word), len(words))
            cells.setdefault(current, {})[head] = (words[0], words[ports - 1].lower())
    return cells


def locate(name, cells):
    """(cell, device) of an ngspice device name such as m.xdut.xopen.xsf.xmbf.msky130_fd_pr__pfet_01v8."""
    path = name.split(".")[1:-1]
    current = ""
    for depth, part in enumerate(path):
        found = cells.get(current, {}).get(part)
        if not found:
            return "?", name
        if depth == len(path) - 1:
            device = found[0]
            return current, device[1:] if device[0] in "xX" else device
        current = found[1]
    return "?", name


def polarity(name):
    model = name.rsplit(".", 1)[-1]
    if "pfet" in model:
        return "p"
    if "nfet" in model:
        return "n"
    return None


def needs_saturation(cell, device):
    return not any(cell == pattern_cell and fnmatch.fnmatch(device.lower(), pattern.lower())
                   for pattern_cell, pattern in UNSATURATED)


# reading a run

def read(run, status=0):
    if run.reason:
        return
    log, run.reason = read_log(run.folder, status)
    if run.reason:
        return

    code, device = None, None
    for line in log.splitlines():
        if match := START.match(line):
            code, device = int(match.group(1)), None
            run.devices[code] = {}
        elif END.match(line):
            code, device = None, None
        elif code is None:
            continue
        elif match := DEVICE.match(line):
            device = match.group(1)
            run.devices[code][device] = {}
        elif device and (match := VALUE.match(line)):
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                run.devices[code][device][match.group(1)] = value
    missing = [str(code) for code in CODES if not run.devices.get(code)]
    if missing:
        run.reason = f"no operating point printed at code {', '.join(missing)}"


def margin(values, kind):
    """V_ds - V_dsat in volts, on magnitudes for PMOS, or None."""
    if "vds" not in values or "vdsat" not in values or kind is None:
        return None
    if kind == "p":
        return abs(values["vds"]) - abs(values["vdsat"])
    return values["vds"] - values["vdsat"]


# runs

def collect(corner_names, temps, crossings):
    locked = locked_corners(CONFIG)
    wanted = []
    for name in corner_names:
        for temp in temps:
            wanted.append(Run(name, dataclasses.replace(locked[name], temp=temp)))

    status = signoff_sim(CONFIG, ["op"], corner_names, OUT / "corners",
                         at="temp=" + ",".join(f"{temp:g}" for temp in temps))
    found = signoff_runs(OUT / "corners", "op")
    for run in wanted:
        run.folder = found.get(run.setting)
        if run.folder is None:
            run.reason = f"signoff sim left no run (exit status {status}, see build/op/corners.log)"
        read(run)

    # The crossings are copies of one corner's deck, so check first that the copy reproduces every
    # deck that signoff wrote itself.
    crossed = [Run(f"{setting.process}, R and C {setting.res}", setting) for setting in crossings]
    if not found:
        for run in crossed:
            run.reason = "signoff sim left no deck to copy"
        return wanted + crossed
    base = next(iter(found.values()))
    base_deck = (base / "run.sp").read_text()
    for setting, folder in found.items():
        try:
            copied = same_deck(rewrite(base_deck, setting), (folder / "run.sp").read_text())
        except ValueError:
            copied = False
        if not copied:
            for run in crossed:
                run.reason = f"a copied deck does not match signoff's own at {setting.label}"
            return wanted + crossed

    pending = {}
    for run in crossed:
        run.folder = OUT / "crossings" / run.setting.folder
        run.reason = prepare(base, run.folder, run.setting, OUT / "corners/spice/.spiceinit")
        if not run.reason:
            pending[run.folder] = run
    for folder, status in simulate_all(list(pending)).items():
        read(pending[folder], status)
    return wanted + crossed


def rows(runs):
    """(margin or None, cell, device, run, code, values, note) for every device that must be saturated."""
    table, left_out, universe = [], set(), {}
    for run in runs:
        if run.reason:
            continue
        cells = hierarchy(run.folder)
        for code in CODES:
            for name in run.devices[code]:
                cell, device = locate(name, cells)
                if needs_saturation(cell, device):
                    universe[name] = (cell, device)
                else:
                    left_out.add((cell, device))

    for run in runs:
        if run.reason:
            table.append((None, "", "every device", run, None, {}, run.reason))
            continue
        for code in CODES:
            for name, (cell, device) in universe.items():
                values = run.devices[code].get(name)
                kind = polarity(name)
                if values is None:
                    table.append((None, cell, device, run, code, {}, "not in this run's output"))
                    continue
                value = margin(values, kind)
                note = None if value is not None else ("vds or vdsat not printed" if kind else "neither nfet nor pfet")
                shown = {key: abs(number) if kind == "p" else number for key, number in values.items()}
                table.append((value, cell, device, run, code, shown, note))

    table.sort(key=lambda row: (row[0] is not None, row[0] if row[0] is not None else 0))
    return table, left_out, universe


# document

def summary_of_left_out(left_out):
    groups = {}
    for cell, device in sorted(left_out):
        for pattern_cell, pattern in UNSATURATED:
            if cell == pattern_cell and fnmatch.fnmatch(device.lower(), pattern.lower()):
                groups.setdefault((cell, pattern), []).append(device)
                break
    return ", ".join(f"{pattern} of {cell} ({len(devices)})" for (cell, pattern), devices in groups.items())


def write(runs, table, left_out, universe):
    measured = [row for row in table if row[0] is not None]
    failed = [row for row in table if row[0] is None]
    near = sorted({(row[1], row[2]) for row in measured if row[0] * 1e3 < NEAR_MV})

    if measured:
        lowest = measured[0]
        run = lowest[3]
        summary = (f"{len(near)} of {len(universe)} devices are under {NEAR_MV} mV somewhere. The lowest margin "
                   f"is {lowest[0] * 1e3:.0f} mV, for {lowest[2]} of {lowest[1]} at {run.corner}, "
                   f"{run.setting.temp:g} °C, {run.setting.vdd:g} V and code {lowest[4]}.")
    else:
        summary = "No margin was read."
    if failed:
        summary += f" {len(failed)} entries failed and are listed first."

    lines = [
        "Generated by `make op` (tools/operating_points.py); edit the script, not this file.",
        "",
        "# Operating points",
        "",
        summary,
        "",
        "Every MOS in spuatt that must stay saturated is listed here with its margin V_ds − V_dsat at",
        "codes 0, 28 and 31 (n = 4k + f), lowest first. The figures are those that ngspice's BSIM4 reports for each",
        "instance after `op` in bench/op.sp, which holds the gain bench's fixtures with the inputs at",
        "their 0.3 V common mode. V_ds is taken between the device's internal drain and source nodes, so",
        "it reads a few mV under the terminal voltage where the series resistance carries current. For",
        "PMOS we use magnitudes (|V_ds| − |V_dsat|), whatever sign ngspice gives them, and the V_ds and",
        "V_dsat columns show those magnitudes. A device reversed in its circuit shows a negative margin.",
        "",
        "The triode devices and the switches need no margin and are left out by name: "
        + (summary_of_left_out(left_out) or "none were found") + ".",
        "",
        "## Runs",
        "",
        "The corners are the locked ones at both temperature ends, run by `signoff sim` with tools/op.toml.",
        "The crossings are copies of one corner's deck with the kit's corner files, `.temp` and",
        "`.param vdd` changed, run by ngspice on one thread. Mismatch is off everywhere.",
        "",
        "| corner | transistors | R and C | temperature | vdd | run |",
        "|---|---|---|---|---|---|",
    ]
    for run in runs:
        setting = run.setting
        rc = setting.res if setting.res == setting.cap else f"R {setting.res}, C {setting.cap}"
        status = f"failed: {run.reason}" if run.reason else "read"
        lines.append(f"| {run.corner} | {setting.process} | {rc} | {setting.temp:g} °C | {setting.vdd:g} V | "
                     f"{status.replace('|', '/')} |")

    lines += [
        "",
        "## Margins",
        "",
        "| margin (mV) | cell | device | corner | temperature | vdd | code | V_ds (V) | V_dsat (V) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for value, cell, device, run, code, values, note in table:
        shown = f"{value * 1e3:.0f}" if value is not None else f"failed: {note}".replace("|", "/")
        vds = f"{values['vds']:.4g}" if "vds" in values else ""
        vdsat = f"{values['vdsat']:.4g}" if "vdsat" in values else ""
        lines.append(f"| {shown} | {cell} | {device} | {run.corner} | {run.setting.temp:g} °C | "
                     f"{run.setting.vdd:g} V | {'' if code is None else code} | {vds} | {vdsat} |")
    lines.append("")
    DOCUMENT.write_text("\n".join(lines))
    return summary, len(failed)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", required=True, help="locked corners, with commas")
    parser.add_argument("--temps", required=True, help="temperatures, with commas")
    parser.add_argument("--crossings", nargs="*", default=[], help="PROCESS:RC:TEMP:VDD")
    arguments = parser.parse_args()
    temps = [float(temp) for temp in arguments.temps.split(",")]
    crossings = [parse_crossing(text) for text in arguments.crossings]

    runs = collect(arguments.corners.split(","), temps, crossings)
    table, left_out, universe = rows(runs)
    summary, failed = write(runs, table, left_out, universe)
    print(summary)
    print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
