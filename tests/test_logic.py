import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def project(tmp_path, bench=None, model=True):
    for folder in ("rtl", "tests/logic"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    if bench:
        shutil.copy(CASES / bench, tmp_path / "tests/logic/logic_bench.sv")
    if model:
        (tmp_path / "model").mkdir()
        shutil.copy(CASES / "logic_empty_model.sv", tmp_path / "model/alyservoldo.sv")
    return tmp_path


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "out"))
    return subprocess.run(["sh", "tests/logic/run.sh"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=120)


def test_failures_printed_and_passed_on(tmp_path):
    result = run(project(tmp_path, "logic_failing_bench.sv"))
    assert result.returncode == 0, result.stdout
    assert "bench_failures = 3" in result.stdout.splitlines()
    assert "reset_failures = 0" in result.stdout.splitlines()


def test_missing_figure_fails(tmp_path):
    result = run(project(tmp_path, "logic_silent_bench.sv"))
    assert result.returncode != 0
    assert "no single bench_failures line" in result.stdout


def test_missing_model_fails(tmp_path):
    result = run(project(tmp_path, model=False))
    assert result.returncode != 0
    assert "logic_bench: compile failed" in result.stdout
