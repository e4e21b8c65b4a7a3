import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402
from postrun import figures  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "crossings.py"
LSB = crossings.LSB


def run(case):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / case)], capture_output=True, text=True)



def test_crossings_on_the_taps():
    result = run("array_ideal.log")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for number in range(1, 16):
        assert values[f"t{number:02d}_mv"] == pytest.approx(400 + 37.5 * number, abs=1e-3)
    assert values["offset_spread_lsb"] == pytest.approx(0, abs=1e-4)


def test_late_crossing_known_answer():
    values = figures(run("array_t08_late.log").stdout)
    assert values["t08_mv"] == pytest.approx(709.375, abs=1e-3)
    assert values["t08_offset_lsb"] == pytest.approx(0.25, abs=1e-4)
    assert values["offset_spread_lsb"] == pytest.approx(0.25, abs=1e-4)


def test_end_point_line_removes_gain_and_offset():
    levels = [0.41 + 1.05 * (0.4 + k * LSB - 0.4) for k in range(1, 16)]
    assert crossings.spread(crossings.offsets(levels)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(3, 12), (12, 3)])
def test_spread_takes_both_extremes_in_either_order(low, high):
    levels = [0.4 + k * LSB for k in range(1, 16)]
    levels[low - 1] -= 0.1 * LSB
    levels[high - 1] += 0.15 * LSB
    distances = crossings.offsets(levels)
    assert min(distances) == pytest.approx(-0.1)
    assert crossings.spread(distances) == pytest.approx(0.25)


def test_swapped_sign_fails():
    result = run("array_ha_swapped.log")
    assert result.returncode != 0 and "wrong way" in result.stderr


def test_failed_measure_fails():
    result = run("array_failed_measure.log")
    assert result.returncode != 0 and "ha_07" in result.stderr


def test_missing_point_fails():
    result = run("array_missing_point.log")
    assert result.returncode != 0 and "hb" in result.stderr


def test_missing_file_fails():
    result = run("array_none.log")
    assert result.returncode != 0


def test_crossing_outside_the_sweep_fails():
    text = (CASES / "array_ideal.log").read_text()
    points = crossings.read_points(text)
    for name in points:
        points[name] = {index - 4: value for index, value in points[name].items() if index >= 4}
    with pytest.raises(crossings.CrossingError, match="ha: 3 sign changes"):
        crossings.crossings(crossings.sweep(points))
