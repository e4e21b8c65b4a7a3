"""The bisection logic of the linearity bench around an ideal channel in Icarus."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

BENCH = ROOT / "tests" / "cases" / "linearity_logic_tb.sv"
UNIT = 20e-6


def bisect(tmp_path, offsets):
    """Final estimates (volts) for transition levels at tap k + offsets[k-1] units of 20 uV."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    literal = "'{" + ",".join(str(offset) for offset in offsets) + "}"
    build = tmp_path / "tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", f"-DOFFSETS={literal}", "-o", str(build), "-s", "linearity_logic_tb",
         str(BENCH), str(ROOT / "benches" / "linearity_logic.sv"), str(ROOT / "rtl" / "rubato_ctrl.sv")],
        check=True)
    record = subprocess.run(["vvp", "-n", str(build)], check=True, capture_output=True, text=True).stdout
    values = measure.read_values(record, "transition_")
    return record, measure.numbered(values, "transition_", 1, 15)


def true_levels(offsets):
    return [0.4 + k * measure.LSB + offset * UNIT for k, offset in enumerate(offsets, start=1)]


def test_known_monotonic_levels(tmp_path):
    offsets = [-1800, 900, -450, 300, 1200, -500, 0, 77, -77, 1500, 400, 640, -640, 1000, -800]
    _, found = bisect(tmp_path, offsets)
    for level, want in zip(found, true_levels(offsets)):
        assert abs(level - want) <= 32 * UNIT / 2 + 1e-9


def test_levels_beyond_the_window_are_refused(tmp_path):
    offsets = [4200] * 15
    record, found = bisect(tmp_path, offsets)
    resolution = measure.read_values(record, "bisection_resolution")["bisection_resolution"]
    half_window = measure.read_values(record, "bisection_half_window")["bisection_half_window"]
    assert measure.window_edges(found, half_window, resolution) == list(range(1, 16))


def test_window_edges_known_answer():
    levels = [0.4 + k * measure.LSB for k in range(1, 16)]
    levels[2] += 0.0815
    levels[9] -= 0.0815
    levels[4] += 0.080
    assert measure.window_edges(levels, 0.08192, 0.00064) == [3, 10]
    assert measure.window_edges(list(reversed(levels)), 0.08192, 0.00064) != [3, 10]
