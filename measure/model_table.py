import sys
from pathlib import Path

from measure.waveform import MeasureError

COLUMNS = (
    ("model", "undershoot_model_mv", "Model (mV)", "{:.2f}"),
    ("model", "undershoot_transistors_mv", "Transistors (mV)", "{:.2f}"),
    ("model", "undershoot_error_pct", "Error (%)", "{:+.1f}"),
    ("model", "ea_gain", "EA gain", "{:.2f}"),
    ("model", "pass_gm_heavy", "gm at 50 mA (S)", "{:.3f}"),
    ("model", "pump_ready_us", "Pump ready (us)", "{:.2f}"),
    ("model", "cpu_s", "CPU (s)", "{:.0f}"),
)


def figures(log, names):
    """The 'name = number' lines that a model bench printed."""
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
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{log}: no {', '.join(missing)}")
    return values


def table(folder, corners):
    """A markdown table of the model bench's figures, a row for each corner."""
    lines = ["| Corner | " + " | ".join(title for _, _, title, _ in COLUMNS) + " |"]
    lines.append("|---" * (len(COLUMNS) + 1) + "|")
    benches = sorted({bench for bench, _, _, _ in COLUMNS})
    for corner in corners:
        values = {bench: figures(Path(folder) / bench / corner / "command.log",
                                 [name for owner, name, _, _ in COLUMNS if owner == bench]) for bench in benches}
        cells = [form.format(values[bench][name]) for bench, name, _, form in COLUMNS]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def parameters(path):
    """The model's parameters that the bench wrote into its run folder, in their order."""
    if not path.is_file():
        raise MeasureError(f"{path}: the corner's parameters are missing")
    values = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}: '{line}' is not a name and a number")
        try:
            values.append((words[0], float(words[1])))
        except ValueError:
            raise MeasureError(f"{path}: '{words[1]}' is not a number") from None
    if not values:
        raise MeasureError(f"{path}: no parameters")
    return values


def parameter_file(values, corner):
    """A parameter override list that a chip simulation includes into the instance's #( )."""
    lines = [f"// written by make model (measure/model_table.py) from the model bench at {corner}"]
    lines += [f".{name}({value:.6g})," for name, value in values]
    lines[-1] = lines[-1].rstrip(",")
    return "\n".join(lines) + "\n"


def write_parameters(folder, corners, target):
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        values = parameters(Path(folder) / "model" / corner / "model_parameters.txt")
        (target / f"alyservoldo_{corner}.svh").write_text(parameter_file(values, corner))


if __name__ == "__main__":
    try:
        print(table(sys.argv[1], sys.argv[2:]))
        write_parameters(sys.argv[1], sys.argv[2:], Path(__file__).resolve().parent.parent / "model" / "corners")
    except (MeasureError, IndexError) as error:
        print(f"model table failed: {error}", file=sys.stderr)
        sys.exit(1)
