"""Runs a signoff deck again at a process, resistor and supply crossing that is not a corner."""

import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
SIMULATORS = 2

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
PROBLEM = re.compile(
    r"\berror\b|failed|timestep too small|singular matrix|transient op|could not|aborted|not found",
    re.IGNORECASE,
)
# A failed gmin or source step hands over to the next method, so only the final fallback counts.
HARMLESS = re.compile(r"stepping failed", re.IGNORECASE)


@dataclass(frozen=True)
class Setting:
    process: str
    res: str
    cap: str
    temp: float
    vdd: float

    @property
    def label(self):
        rc = f"R and C {self.res}" if self.res == self.cap else f"R {self.res}, C {self.cap}"
        return f"{self.process}, {rc}, {self.temp:g} °C, {self.vdd:g} V"

    @property
    def folder(self):
        return f"{self.process}_res_{self.res}_cap_{self.cap}_{self.temp:g}C_{self.vdd:g}V"


def parse_crossing(text):
    """PROCESS:RC:TEMP:VDD, for example ss:low:125:1.62 (RC is low, typical or high for both)."""
    process, rc, temp, vdd = text.split(":")
    if process not in ("tt", "ss", "ff", "sf", "fs") or rc not in ("low", "typical", "high"):
        raise ValueError(f"not a crossing: {text}")
    return Setting(process, rc, rc, float(temp), float(vdd))


def locked_corners(config):
    """Corner name to Setting, through the configuration's includes."""
    corners, pending = {}, [ROOT / config]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        for corner in data.get("corner", []):
            corners[corner["name"]] = Setting(
                corner["process"], corner.get("res", "typical"), corner.get("cap", "typical"),
                float(corner["temp"]), float(corner["vdd"]),
            )
    return corners


# reading and rewriting a run.sp

def _level(word):
    return "typical" if word == "nom" else word


def describe(deck):
    """The Setting that a run.sp written by signoff was made for."""
    def find(pattern):
        found = re.search(pattern, deck, re.MULTILINE)
        if not found:
            raise ValueError(f"no line matching {pattern!r}")
        return found.group(1)

    return Setting(
        find(r"parameters_fet_(\w+)\.spice"),
        _level(find(r"parameters_res_(\w+)\.spice")),
        _level(find(r"parameters_cap_(\w+)\.spice")),
        float(find(r"^\.temp\s+(\S+)")),
        float(find(r"^\.param vdd=(\S+)")),
    )


def rewrite(deck, setting):
    """deck with the kit's corner lines, .temp and .param vdd moved to setting."""
    res = "nom" if setting.res == "typical" else setting.res
    cap = "nom" if setting.cap == "typical" else setting.cap
    edits = [
        (r"(parameters_fet_)\w+(\.spice)", rf"\g<1>{setting.process}\g<2>", 1),
        (r"(corners/)\w+(\.spice)", rf"\g<1>{setting.process}\g<2>", 1),
        (r"(corners/)\w+(/)", rf"\g<1>{setting.process}\g<2>", None),
        (r"(parameters_res_)\w+(\.spice)", rf"\g<1>{res}\g<2>", 1),
        (r"(parameters_cap_)\w+(\.spice)", rf"\g<1>{cap}\g<2>", 1),
        (r"(rescap/res_)[a-z]+(__cap_)[a-z]+((__lin)?\.spice)", rf"\g<1>{setting.res}\g<2>{setting.cap}\g<3>", None),
        (r"^\.temp\s+\S+$", f".temp {setting.temp:g}", 1),
        (r"^\.param vdd=\S+$", f".param vdd={setting.vdd:g}", None),
    ]
    for pattern, replacement, count in edits:
        deck, made = re.subn(pattern, replacement, deck, flags=re.MULTILINE)
        if made == 0 or (count is not None and made != count):
            raise ValueError(f"expected {count or 'some'} lines matching {pattern!r}, found {made}")

    lines = deck.split("\n")
    lines[0] = f"* crossing at {setting.label}"
    for line in lines:
        if line.lower().startswith(".include") and str(KIT) in line:
            path = Path(line.split(None, 1)[1].strip().strip("'\""))
            if not path.exists():
                raise ValueError(f"the kit has no {path}")
    return "\n".join(lines)


def same_deck(first, second):
    """True when two run.sp differ at most in the title and in how numbers are written."""
    def tokens(deck):
        return [[_number(word) for word in line.replace("=", " = ").split()] for line in deck.split("\n")[1:]]
    return tokens(first) == tokens(second)


def _number(word):
    try:
        return float(word)
    except ValueError:
        return word


# running and reading

def prepare(source, folder, setting, init):
    """A copy of the run in source, moved to setting, in folder. Returns None or why it cannot run."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        deck = rewrite((source / "run.sp").read_text(), setting)
    except (OSError, ValueError) as problem:
        return f"deck not rewritten: {problem}"
    (folder / "run.sp").write_text(deck)
    if (source / "cells.spice").exists():
        shutil.copy(source / "cells.spice", folder / "cells.spice")
    # ngspice reads .spiceinit from the folder it starts in; signoff's sets one thread and its compatibility mode
    shutil.copy(init, folder / ".spiceinit")
    return None


def _simulate(folder):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # stderr apart: ngspice's notes can land in the middle of a printed figure on a shared stream
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as errors:
        finished = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                  stderr=errors, env=environment)
    return finished.returncode


def simulate_all(folders):
    """ngspice -b in each folder, two at a time. Returns folder to exit status."""
    with ThreadPoolExecutor(SIMULATORS) as pool:
        return dict(zip(folders, pool.map(_simulate, folders)))


def figures(log):
    """Every 'name = number' line, in order."""
    found = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found.append((match.group(1), float(match.group(2))))
            except ValueError:
                pass
    return found


def read_log(folder, status=0):
    """(log text, why the run failed or None)."""
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except OSError:
        return "", "no run.log"
    errors = folder / "run.err"
    messages = errors.read_text(errors="replace") if errors.exists() else ""
    return log, failure(log + "\n" + messages, status)


def failure(log, status=0):
    """Why a run failed, from its log and exit status, or None."""
    for line in log.splitlines():
        figure = FIGURE.match(line)
        if figure and figure.group(2).lower().lstrip("+-") in ("nan", "inf"):
            return f"{figure.group(1)} is {figure.group(2)}"
        if figure and not PROBLEM.search(line.split("=", 1)[1]):
            continue
        if PROBLEM.search(line) and not HARMLESS.search(line):
            return line.strip()[:160]
    if status:
        return f"ngspice exited with status {status}"
    return None


def signoff_sim(config, benches, corners, out, at=None):
    """signoff sim, two simulations at a time, its output kept in out.log."""
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(SIMULATORS), "--out", str(out)]
    if at:
        command += ["--at", at]
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out.parent / f"{out.name}.log", "w") as log:
        finished = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return finished.returncode


def signoff_runs(out, bench):
    """Setting to run folder, for every run of bench that signoff sim left in out."""
    runs = {}
    for deck in sorted((out / "spec" / bench).glob("*/run.sp")):
        try:
            runs[describe(deck.read_text())] = deck.parent
        except ValueError:
            continue
    return runs
