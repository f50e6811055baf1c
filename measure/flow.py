import json
import math
import sys
from pathlib import Path

from measure.waveform import MeasureError, report

RESULTS = Path("sky130hd/ldo_seq/base")
CORNERS = ("slow", "fast")


def read_values(path, names):
    """Numbers printed as 'name value', each name exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: report is missing")

    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0] not in names:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}: unreadable line '{line}'")
        if words[0] in values:
            raise MeasureError(f"{path}: {words[0]} is printed twice")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}: unreadable number in '{line}'") from None

    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def slack(path):
    values = read_values(path, ["setup_slack", "hold_slack"])
    for name, value in values.items():
        # OpenSTA gives about 1e30 where no path of that kind is timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise MeasureError(f"{path}: {name} of {value:g} ns means that no path was timed")
    return values


def count(value, what, path):
    if isinstance(value, bool) or value != int(value) or value < 0:
        raise MeasureError(f"{path}: {what} of {value} is not a count")
    return int(value)


def drc_errors(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: routing metrics are missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: unreadable metrics ({error})") from None

    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or not isinstance(metrics.get(key), (int, float)):
        raise MeasureError(f"{path}: no {key}")
    return count(metrics[key], "the DRC error count", path)


def antenna_nets(path):
    value = read_values(path, ["antenna_nets"])["antenna_nets"]
    return count(value, "the antenna net count", path)


def measure(folder):
    folder = Path(folder)
    figures = {}
    for corner in CORNERS:
        values = slack(folder / f"timing_{corner}.log")
        figures[f"setup_slack_{corner}_ns"] = values["setup_slack"]
        figures[f"hold_slack_{corner}_ns"] = values["hold_slack"]

    routing = drc_errors(folder / "logs" / RESULTS / "5_2_route.json")
    figures["violations"] = routing + antenna_nets(folder / "antenna.log")
    return figures


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 -m measure.flow FLOW_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        report(measure(sys.argv[1]))
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
