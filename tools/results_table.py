"""Prints the README's results table from a sign-off run's spec/values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN, END = "<!-- results: tools/results_table.py -->", "<!-- end of results -->"


def main(argv):
    paths = [word for word in argv[1:] if not word.startswith("--")]
    values = Path(paths[0]) if paths else ROOT / "build/signoff/spuatt/spec/values.csv"
    limits = tomllib.loads((ROOT / "signoff/spuatt.limits.toml").read_text())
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
                cells.append("not run" if row.get("corners") and corner not in row["corners"] else "no value")
        stretch = " (stretch)" if row.get("stretch") else ""
        bench = row["figure"].split(".")[0]
        lines.append(f"| {row['name']}{stretch} | {bench} | {bound} {row.get('unit', '')} | {' | '.join(cells)} | {', '.join(sorted(netlists)) or 'none'} |")
    table = "\n".join(lines) + "\n"
    if "--readme" in argv:
        readme = ROOT / "README.md"
        text = readme.read_text()
        start, end = text.index(BEGIN) + len(BEGIN), text.index(END)
        readme.write_text(text[:start] + "\n" + table + text[end:])
    else:
        print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
