import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "measure.py"
LSB = measure.LSB


def ideal_levels():
    return [0.4 + k * LSB for k in range(1, 16)]


def test_ideal_levels_give_zero():
    dnl, inl, missing = measure.linearity(ideal_levels(), 1e-4)
    assert max(map(abs, dnl)) < 1e-9 and max(map(abs, inl)) < 1e-9 and missing == 0


def test_one_wide_code_known_answer():
    levels = ideal_levels()
    levels[7] += 0.5 * LSB  # transition 8 late by half an LSB
    dnl, inl, missing = measure.linearity(levels, 1e-4)
    assert dnl[6] == pytest.approx(0.5) and dnl[7] == pytest.approx(-0.5)
    assert inl[7] == pytest.approx(0.5) and missing == 0


def test_early_transition_has_negative_inl():
    levels = ideal_levels()
    levels[3] -= 0.25 * LSB
    _, inl, _ = measure.linearity(levels, 1e-4)
    assert inl[3] == pytest.approx(-0.25)


def test_gain_error_is_removed_by_the_end_points():
    levels = [0.39 + 1.1 * (level - 0.4) for level in ideal_levels()]
    dnl, inl, _ = measure.linearity(levels, 1e-4)
    assert max(map(abs, dnl)) < 1e-9 and max(map(abs, inl)) < 1e-9


def test_missing_and_reversed_codes():
    levels = ideal_levels()
    levels[8] = levels[7]
    assert measure.linearity(levels, 1e-4)[2] == 1
    levels = ideal_levels()
    levels[8], levels[9] = levels[9], levels[8]
    dnl, _, missing = measure.linearity(levels, 1e-4)
    assert missing == 1 and min(dnl) == pytest.approx(-2.0)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.2, -0.3]) == -0.3
    assert measure.worst([-0.3, 0.2]) == -0.3
    assert measure.worst([0.3, -0.2]) == 0.3


def test_bad_level_lists_fail():
    with pytest.raises(measure.MeasureError):
        measure.linearity(ideal_levels()[:-1], 1e-4)
    with pytest.raises(measure.MeasureError):
        measure.linearity(list(reversed(ideal_levels())), 1e-4)


def test_code_errors():
    expected = list(range(16)) + [0, 15]
    assert measure.code_errors([float(code) for code in expected], expected) == 0
    read = [float(code) for code in expected]
    read[5], read[6] = 6.0, 5.0
    assert measure.code_errors(read, expected) == 2
    read = [float(code) for code in expected]
    read[-1] = 14.6
    assert measure.code_errors(read, expected) == 0
    with pytest.raises(measure.MeasureError):
        measure.code_errors(read[:-1], expected)


def test_read_values_rejects_failed_measure():
    with pytest.raises(measure.MeasureError):
        measure.read_values((CASES / "linearity_failed_measure.log").read_text(), "transition_")


def run(kind, case):
    return subprocess.run([sys.executable, str(SCRIPT), kind, str(case)], capture_output=True, text=True)


def test_linearity_script_on_a_known_record():
    done = run("linearity", CASES / "linearity_wide_code.log")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["dnl_max_lsb"]) == pytest.approx(0.5, abs=1e-3)
    assert float(figures["inl_max_lsb"]) == pytest.approx(0.5, abs=1e-3)
    assert figures["missing_codes"] == "0"
    assert float(figures["t08_mv"]) == pytest.approx(718.75, abs=1e-3)
    assert float(figures["t01_mv"]) == pytest.approx(437.5, abs=1e-3)


def test_linearity_script_fails_on_failed_measure_and_missing_file(tmp_path):
    assert run("linearity", CASES / "linearity_failed_measure.log").returncode != 0
    assert run("linearity", tmp_path / "absent.log").returncode != 0
    empty = tmp_path / "empty.log"
    empty.write_text("Measurements for Transient Analysis\n")
    assert run("linearity", empty).returncode != 0


def test_ramp_script_counts_one_wrong_code():
    done = run("ramp", CASES / "ramp_one_wrong.log")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "code_errors = 1"


def test_startup_script_counts_the_first_conversion():
    done = run("startup", CASES / "startup_first_wrong.log")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "code_errors = 1"
    assert run("startup", CASES / "ramp_one_wrong.log").returncode != 0
