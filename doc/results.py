import argparse
import csv
import tomllib
from collections import defaultdict
from pathlib import Path

START = "<!-- results: written by doc/results.py -->"
STOP = "<!-- end of results -->"


def rows(config, locked=False):
    """Each row of a configuration and of what it includes, with whether it comes from the locked file."""
    table = tomllib.loads(config.read_text())
    found = []
    for name in ([table["include"]] if "include" in table else []):
        found += rows(Path(name), locked=True)
    return found + [(row, locked) for row in table.get("spec", [])]


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def margin(row, value):
    """Distance from the nearer limit, as a share of the limit's size, negative when missed."""
    scale = max(abs(row.get("max", 0.0)), abs(row.get("min", 0.0)), 1e-12)
    spans = []
    if "max" in row:
        spans.append(row["max"] - value)
    if "min" in row:
        spans.append(value - row["min"])
    return min(spans) / scale


def worst(row, found):
    """The figure nearest its limit, and where it was read."""
    if not found:
        raise SystemExit(f"no figure for row {row['name']} in the run")
    where, value = min(found, key=lambda item: margin(row, item[1]))
    return value, where


def pending(path=Path("signoff/pending")):
    """Rows that signoff/pending lists as open, by name."""
    names = set()
    for line in path.read_text().splitlines() if path.is_file() else []:
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        if key.count(":") == 2:
            names.add(key.split(":")[2])
    return names


def table(config, values, locked, open_rows=frozenset()):
    figures = defaultdict(list)
    for path in values:
        with open(path, newline="") as handle:
            for entry in csv.DictReader(handle):
                figures[entry["row"]].append((entry["where"], float(entry["value"])))
    lines = ["| Row | Limit | Worst figure | At |", "|---|---|---|---|"]
    for row, from_lock in rows(config):
        if from_lock != locked:
            continue
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if row["name"] in open_rows and not figures.get(row["name"]):
            lines.append(f"| {name} | {limit(row)} | no figure, open in signoff/pending | |")
            continue
        value, where = worst(row, figures.get(row["name"], []))
        unit = f" {row['unit']}" if row.get("unit") else ""
        lines.append(f"| {name} | {limit(row)} | {value:.4g}{unit} | {where} |")
    return "\n".join(lines)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", type=Path, default=Path("signoff/alyservoldo.toml"))
    parser.add_argument("--values", type=Path, nargs="+", default=[Path("build/signoff/alyservoldo/spec/values.csv")])
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    options = parser.parse_args()
    text = options.readme.read_text()
    if START not in text or STOP not in text:
        raise SystemExit(f"{options.readme} has no results markers")
    open_rows = pending()
    body = ("Rows of the specification:\n\n" + table(options.config, options.values, True, open_rows)
            + "\n\nThe project's own rows:\n\n" + table(options.config, options.values, False, open_rows))
    head, rest = text.split(START, 1)
    _, tail = rest.split(STOP, 1)
    options.readme.write_text(f"{head}{START}\n{body}\n{STOP}{tail}")
