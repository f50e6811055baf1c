import argparse
import csv
import re
import tomllib
from collections import defaultdict
from pathlib import Path

from results import pending

START = "<!-- characteristics: written by doc/datasheet.py -->"
STOP = "<!-- end of characteristics -->"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SOURCES = {
    "mux": "ldo_mux schematic",
    "model": "model against the transistors, core extracted",
    "logic": "RTL in Icarus, with the model",
    "flow": "routed sequencer",
    "core": "extracted core alone",
}


def rows(config):
    table = tomllib.loads(config.read_text())
    found = []
    for name in ([table["include"]] if "include" in table else []):
        found += rows(Path(name))
    return found + table.get("spec", [])


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return f"at least {row['min']:g}"


def number(value):
    return f"{value:.4g}"


def characteristics(configs, values, run, open_rows=frozenset()):
    figures = defaultdict(list)
    for path in values:
        with open(path, newline="") as handle:
            for entry in csv.DictReader(handle):
                figures[entry["row"]].append((entry["where"], float(entry["value"])))

    lines = [
        "| Parameter | Corners | Least | Typical | Greatest | Limit | Unit | Source |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for config in configs:
        for row in rows(config):
            bench = row["figure"].split(".")[0]
            found = figures.get(row["name"])
            if not found and row["name"] in open_rows:
                lines.append(f"| {row.get('about', row['name'])} | | | | | {limit(row)} | {row.get('unit', '')} | no figure, open in signoff/pending |")
                continue
            if not found:
                raise SystemExit(f"no figure for row {row['name']} in the run")
            corners = sorted({re.split(r"[ ,]", where)[0] for where, _ in found}, key=lambda c: CORNERS.index(c) if c in CORNERS else 9)
            typical = [value for where, value in found if where.startswith("tt")]
            # a 3-sigma row gives its two bounds, whose middle is the mean
            typical_text = number(sum(typical) / len(typical)) if typical else ""
            values_only = [value for _, value in found]
            about = row.get("about", row["name"])
            if "stretch" in row:
                about += " (stretch)"
            lines.append(
                f"| {about} | {', '.join(corners)} | {number(min(values_only))} | {typical_text} | {number(max(values_only))} "
                f"| {limit(row)} | {row.get('unit', '')} | {SOURCES.get(bench, 'core extracted, other cells schematic')} |"
            )
    lines.append("")
    lines.append(f"Every figure above comes from {run}.")
    return "\n".join(lines)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the run that made the figures, in words")
    parser.add_argument("--values", type=Path, nargs="+", default=[Path("build/signoff/alyservoldo/spec/values.csv"), Path("build/signoff/ldo_core/spec/values.csv")])
    parser.add_argument("--sheet", type=Path, default=Path("doc/datasheet.md"))
    options = parser.parse_args()
    text = options.sheet.read_text()
    if START not in text or STOP not in text:
        raise SystemExit(f"{options.sheet} has no characteristics markers")
    open_rows = pending()
    table = characteristics([Path("signoff/alyservoldo.toml"), Path("signoff/ldo_core.toml")], options.values, options.run, open_rows)
    head, rest = text.split(START, 1)
    _, tail = rest.split(STOP, 1)
    options.sheet.write_text(f"{head}{START}\n{table}\n{STOP}{tail}")
