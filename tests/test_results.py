import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)


def write_run(folder, values):
    (folder / "locked.toml").write_text(
        '[[spec]]\nname = "dropout"\nfigure = "dropout.dropout_mv"\nmax = 250\nunit = "mV"\n')
    (folder / "own.toml").write_text(
        'include = "' + str(folder / "locked.toml") + '"\n\n[[spec]]\nname = "window"\nfigure = "b.x"\nmin = -10\nmax = 10\n')
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},,schematic" for row, where, value in values]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def test_worst_is_nearest_its_limit_in_both_orders(tmp_path):
    for order in (1, -1):
        values = [("dropout", "tt", 110.0), ("dropout", "ss_hot", 160.0), ("window", "tt", 3.0), ("window", "ss_cold", -8.0)]
        write_run(tmp_path, values[::order])
        locked = results.table(tmp_path / "own.toml", [tmp_path / "values.csv"], True).splitlines()
        own = results.table(tmp_path / "own.toml", [tmp_path / "values.csv"], False).splitlines()
        assert locked[-1] == "| dropout | at most 250 mV | 160 mV | ss_hot |"
        assert own[-1] == "| window | -10 to 10 | -8 | ss_cold |"


def test_missing_row_fails(tmp_path):
    write_run(tmp_path, [("dropout", "tt", 110.0)])
    with pytest.raises(SystemExit, match="no figure for row window"):
        results.table(tmp_path / "own.toml", [tmp_path / "values.csv"], False)
