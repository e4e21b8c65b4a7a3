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
    dnl, inl = measure.linearity(ideal_levels())
    assert max(map(abs, dnl)) < 1e-9 and max(map(abs, inl)) < 1e-9


def test_one_wide_code_known_answer():
    levels = ideal_levels()
    levels[7] += 0.5 * LSB  # transition 8 late by half an LSB
    dnl, inl = measure.linearity(levels)
    assert dnl[6] == pytest.approx(0.5) and dnl[7] == pytest.approx(-0.5)
    assert inl[7] == pytest.approx(0.5)


def test_early_transition_has_negative_inl():
    levels = ideal_levels()
    levels[3] -= 0.25 * LSB
    _, inl = measure.linearity(levels)
    assert inl[3] == pytest.approx(-0.25)


def test_gain_error_is_removed_by_the_end_points():
    levels = [0.39 + 1.1 * (level - 0.4) for level in ideal_levels()]
    dnl, inl = measure.linearity(levels)
    assert max(map(abs, dnl)) < 1e-9 and max(map(abs, inl)) < 1e-9


def test_reversed_transitions_give_a_negative_width():
    levels = ideal_levels()
    levels[8], levels[9] = levels[9], levels[8]
    dnl, _ = measure.linearity(levels)
    assert min(dnl) == pytest.approx(-2.0)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.2, -0.3]) == -0.3
    assert measure.worst([-0.3, 0.2]) == -0.3
    assert measure.worst([0.3, -0.2]) == 0.3


def test_bad_level_lists_fail():
    with pytest.raises(measure.MeasureError):
        measure.linearity(ideal_levels()[:-1])
    with pytest.raises(measure.MeasureError):
        measure.linearity(list(reversed(ideal_levels())))


def right_codes():
    return list(range(1, 15))


def test_missing_codes_density_case():
    # code 8 read as 6 from below and as 6 and 9 around it from above
    up, down = right_codes(), right_codes()
    up[6], up[7] = 7, 6
    down[7], down[8] = 6, 9
    assert measure.missing_codes(up, down) == 1


def test_missing_codes_in_either_order():
    up, down = right_codes(), right_codes()
    assert measure.missing_codes(up, down) == 0
    up[2] = 4
    assert measure.missing_codes(up, down) == 1
    assert measure.missing_codes(down, up) == 1
    down[2] = 2
    assert measure.missing_codes(up, down) == 1
    down[10] = 12
    assert measure.missing_codes(up, down) == 2
    with pytest.raises(measure.MeasureError):
        measure.missing_codes(up[:-1], down)


def test_sweep_brackets():
    sweep = [0, 0] + list(range(1, 15)) + [15, 15]
    assert measure.first_points(sweep) == list(range(2, 17))
    assert measure.unbracketed(sweep) == []
    # reading 5, 4, 6 on three points: transition 5 takes the first point that reads 5
    sweep[6], sweep[7] = 5, 4
    assert measure.first_points(sweep)[4] == 6 and measure.first_points(sweep)[5] == 8
    assert measure.unbracketed([1] + sweep[1:]) == [1]
    assert measure.unbracketed(sweep[:-2] + [14, 14]) == [15]
    with pytest.raises(measure.MeasureError):
        measure.first_points(sweep[:-1])


def test_estimates_must_be_bisection_middles():
    sweep = [0, 0] + list(range(1, 15)) + [15, 15]
    resolution = LSB / 16
    levels = [level + resolution / 2 for level in ideal_levels()]
    measure.check_estimates(levels, sweep, resolution)
    with pytest.raises(measure.MeasureError):
        measure.check_estimates(ideal_levels(), sweep, resolution)
    for factor in (0.5, 2):
        with pytest.raises(measure.MeasureError):
            measure.check_estimates(levels, sweep, resolution * factor)
    shifted = levels[:]
    shifted[3] -= LSB
    with pytest.raises(measure.MeasureError):
        measure.check_estimates(shifted, sweep, resolution)
    with pytest.raises(measure.MeasureError):
        measure.check_estimates(levels, [1] + sweep[1:], resolution)


def test_codes_must_be_whole():
    assert measure.whole_codes([0.0, 7.02, 14.97]) == [0, 7, 15]
    for garbled in ([6.5], [-1.0], [16.0]):
        with pytest.raises(measure.MeasureError):
            measure.whole_codes(garbled)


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
    assert float(figures["t08_mv"]) == pytest.approx(719.922, abs=1e-3)
    assert float(figures["t01_mv"]) == pytest.approx(438.672, abs=1e-3)


def test_linearity_script_counts_code_8_missing():
    done = run("linearity", CASES / "linearity_code8_missing.log")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["missing_codes"] == "1"
    assert float(figures["t09_mv"]) - float(figures["t08_mv"]) == pytest.approx(2.344, abs=1e-3)


def test_linearity_script_fails_on_bad_records(tmp_path):
    for case in ("linearity_failed_measure.log", "linearity_garbled_code.log",
                 "linearity_off_grid.log", "linearity_unbracketed.log"):
        assert run("linearity", CASES / case).returncode != 0, case
    assert run("linearity", tmp_path / "absent.log").returncode != 0
    empty = tmp_path / "empty.log"
    empty.write_text("Measurements for Transient Analysis\n")
    assert run("linearity", empty).returncode != 0
    text = (CASES / "linearity_wide_code.log").read_text()
    for name in ("code_down_01", "sweep_code_17", "bisection_resolution"):
        cut = tmp_path / f"without_{name}.log"
        cut.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith(name)))
        assert run("linearity", cut).returncode != 0, name


def test_ramp_script_counts_one_wrong_code():
    done = run("ramp", CASES / "ramp_one_wrong.log")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "code_errors = 1"


def test_startup_script_counts_the_first_conversion():
    done = run("startup", CASES / "startup_first_wrong.log")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "code_errors = 1"
    assert run("startup", CASES / "ramp_one_wrong.log").returncode != 0
