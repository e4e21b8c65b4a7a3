"""The datasheet's table of results from the files of a sign-off run."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "results"


def run(spec_dir):
    command = [sys.executable, str(ROOT / "scripts" / "results_table.py"), str(spec_dir), "run X",
               "tests/cases/results/config.toml"]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def row(output, name):
    return next(line for line in output.splitlines() if line.startswith(f"| {name} |"))


def test_known_run():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    assert "Figures of run X." in result.stdout
    assert row(result.stdout, "dnl") == ("| dnl | at most 0.5 LSB | 0.74 | 1.25 | 0.84 "
                                         "| transistors, extracted array and ladder | missed |")
    assert "| sndr | at least 23 dB | 24.9 |  |  | model," in result.stdout
    offset = row(result.stdout, "offset_t01")
    assert "|  | 3.5 (sigma of 10 samples) | 7.25 (sigma of 10 samples) |" in offset
    assert row(result.stdout, "inl_tight").endswith("| stretch, printed only (missed) |")
    assert row(result.stdout, "comparator_residual") == ("| comparator_residual | -1 to 1 nA | 0.04 |  |  "
                                                         "| transistors, schematic | met |")


def test_garbled_value_fails(tmp_path):
    shutil.copy(CASE / "table.md", tmp_path)
    (tmp_path / "values.csv").write_text((CASE / "values.csv").read_text().replace("0.84", "failed"))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "unreadable value" in result.stderr


def test_unknown_corner_fails(tmp_path):
    shutil.copy(CASE / "table.md", tmp_path)
    (tmp_path / "values.csv").write_text((CASE / "values.csv").read_text().replace("fast_hot,0.84", "nocorner,0.84"))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "unknown corner" in result.stderr


def test_missing_files_fail(tmp_path):
    shutil.copy(CASE / "values.csv", tmp_path)
    assert run(tmp_path).returncode == 1
    (tmp_path / "values.csv").unlink()
    shutil.copy(CASE / "table.md", tmp_path)
    assert run(tmp_path).returncode == 1
