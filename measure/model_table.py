import sys
from pathlib import Path

from measure.waveform import MeasureError

COLUMNS = (
    ("undershoot_model_mv", "Model (mV)", "{:.2f}"),
    ("undershoot_transistors_mv", "Transistors (mV)", "{:.2f}"),
    ("undershoot_error_pct", "Error (%)", "{:+.1f}"),
    ("ea_gain", "EA gain", "{:.2f}"),
    ("pass_gm_heavy", "gm at 50 mA (S)", "{:.3f}"),
    ("cpu_s", "CPU (s)", "{:.0f}"),
)


def figures(log):
    """The 'name = number' lines that the model bench printed."""
    if not log.is_file():
        raise MeasureError(f"{log}: the corner's log is missing")
    values = {}
    for line in log.read_text().splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            try:
                values[words[0].strip()] = float(words[1])
            except ValueError:
                raise MeasureError(f"{log}: '{words[1]}' is not a number") from None
    missing = [name for name, _, _ in COLUMNS if name not in values]
    if missing:
        raise MeasureError(f"{log}: no {', '.join(missing)}")
    return values


def table(folder, corners):
    lines = ["| Corner | " + " | ".join(title for _, title, _ in COLUMNS) + " |"]
    lines.append("|---" * (len(COLUMNS) + 1) + "|")
    for corner in corners:
        values = figures(Path(folder) / corner / "command.log")
        lines.append(f"| {corner} | " + " | ".join(form.format(values[name]) for name, _, form in COLUMNS) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(table(sys.argv[1], sys.argv[2:]))
    except (MeasureError, IndexError) as error:
        print(f"model table failed: {error}", file=sys.stderr)
        sys.exit(1)
