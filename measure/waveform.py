import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder)


def load(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: waveform file is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: waveform file has no data")

    header = [word.lower() for word in lines[0].split()]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name} in header {' '.join(header)}")
        columns[name] = header.index(name.lower())

    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: rows do not match the header's {len(header)} columns")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: waveform holds nan or inf")

    return {name: data[:, column] for name, column in columns.items()}


def read_named(path, names):
    """Read 'name value' lines and fail on any that is missing, unknown or not a number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file is missing")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2 or words[0] not in names:
            raise MeasureError(f"{path}: cannot read line '{line}'")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}: '{words[1]}' is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}")


def main(measure):
    try:
        report(measure(run_dir()))
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
