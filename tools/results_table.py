"""Prints the README's results table from a sign-off run's spec/values.csv.

The Netlist column says what each bench's runs simulated, read from the cells.spice that the
sign-off wrote into each run folder beside values.csv: a cell whose header line reads
"* NAME, extracted by Magic" ran as its extraction, every other cell as its schematic. The model
bench compares the Verilog-A model with those netlists.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("spuatt", "spuatt_core")
EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic$", re.M)


def extracted_in(folder):
    """The cells that a run folder's cells.spice names as extracted; OSError if it has no cells.spice."""
    return set(EXTRACTED.findall((Path(folder) / "cells.spice").read_text()))


def netlists_of(spec_dir, bench):
    """'NAME extracted, other blocks schematic' (or 'schematic') for one bench's runs; None if it has none."""
    extracted, runs = set(), 0
    for cells in sorted(spec_dir.glob(f"{bench}/*/cells.spice")):
        runs += 1
        extracted |= extracted_in(cells.parent)
    if not runs:
        return None
    if not extracted:
        return "schematic"
    return ", ".join(sorted(extracted)) + " extracted, other blocks schematic"


def pending_keys(path=ROOT / "signoff/pending"):
    """The keys of the pending list, each line's first word."""
    return {line.split()[0] for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")}


def table(name, build, pending=None):
    """The results table of configuration NAME from BUILD/NAME/spec/values.csv; a row with no value
    that stands on the pending list reads 'pending'."""
    pending = pending_keys() if pending is None else pending
    values = build / name / "spec/values.csv"
    limits = tomllib.loads((ROOT / f"signoff/{name}.limits.toml").read_text())
    worst = {}
    with open(values) as stream:
        for entry in csv.DictReader(stream):
            corner = entry["where"].split()[0]
            key = (entry["row"], corner)
            value = float(entry["value"])
            row = next(spec for spec in limits["spec"] if spec["name"] == entry["row"])
            if key not in worst or (value < worst[key][0] if "min" in row else value > worst[key][0]):
                worst[key] = (value, entry["where"], entry["netlist"])
    corners = [corner["name"] for corner in limits["corner"]]
    lines = ["| Row | Bench | Limit | " + " | ".join(corners) + " | Netlist |", "|---" * (len(corners) + 4) + "|"]
    for row in limits["spec"]:
        bound = f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}"
        cells, netlists = [], set()
        for corner in corners:
            found = worst.get((row["name"], corner))
            if found:
                cells.append(f"{found[0]:.4g}")
                netlists.add(found[2])
            else:
                if row.get("corners") and corner not in row["corners"]:
                    cells.append("not run")
                else:
                    cells.append("pending" if f"{name}:spec:{row['name']}" in pending else "no value")
        stretch = " (stretch)" if row.get("stretch") else ""
        bench = row["figure"].split(".")[0]
        ran = netlists_of(values.parent, bench) if netlists else None
        netlist = ran or ", ".join(sorted(netlists)) or ("not built yet" if f"{name}:spec:{row['name']}" in pending else "none")
        if bench == "model" and ran:
            netlist = f"Verilog-A model against {ran}"
        lines.append(f"| {row['name']}{stretch} | {bench} | {bound} {row.get('unit', '')} | {' | '.join(cells)} | {netlist} |")
    return "\n".join(lines) + "\n"


def main(argv):
    """results_table.py [--readme] [BUILD]: BUILD is the sign-off's build folder (build/signoff)."""
    paths = [word for word in argv[1:] if not word.startswith("--")]
    build = Path(paths[0]) if paths else ROOT / "build/signoff"
    readme = ROOT / "README.md"
    text = readme.read_text()
    for name in CONFIGS:
        begin, end = f"<!-- results: tools/results_table.py {name} -->", "<!-- end of results -->"
        result = table(name, build)
        if "--readme" in argv:
            start = text.index(begin) + len(begin)
            text = text[:start] + "\n" + result + text[text.index(end, start):]
        else:
            print(f"{name}:\n{result}")
    if "--readme" in argv:
        readme.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
