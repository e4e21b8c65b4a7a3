import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import tap_errors  # noqa: E402
from postrun import figures, run_script  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run(path):
    return run_script("tap_errors.py", path)



def known_values():
    return measure.read_values((CASES / "taps_known.log").read_text(), "")


def test_known_errors():
    # tap 1 low carries 402 nA against 400, tap 8 low 437.8 against 440, tap 15
    # high 473.29 against 470; tap 8 low averages 2.5 mV below its 0.7 V
    result = run(CASES / "taps_known.log")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["tap_error_t01_lo_pct"] == pytest.approx(0.5, abs=1e-3)
    assert values["tap_error_t08_lo_pct"] == pytest.approx(-0.5, abs=1e-3)
    assert values["tap_error_t15_lo_pct"] == pytest.approx(-0.2, abs=1e-3)
    assert values["tap_error_t01_hi_pct"] == pytest.approx(0.0, abs=1e-3)
    assert values["tap_error_t08_hi_pct"] == pytest.approx(0.3, abs=1e-3)
    assert values["tap_error_t15_hi_pct"] == pytest.approx(0.7, abs=1e-3)
    assert values["tap_error_pct_max"] == pytest.approx(0.7, abs=1e-3)
    assert values["tap_mean_t01_lo_mv"] == pytest.approx(1.0, abs=1e-3)
    assert values["tap_mean_t15_hi_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert values["tap_mean_mv_max"] == pytest.approx(2.5, abs=1e-3)


def test_worst_in_either_case_and_sign():
    values = known_values()
    current, mean = tap_errors.tap_errors(values)
    assert tap_errors.worst(current) == ("t15", "hi")
    assert tap_errors.worst(mean) == ("t08", "lo")
    # the same values with the two cases exchanged
    swapped = {}
    for name, value in values.items():
        if name.endswith("_lo"):
            swapped[name[:-3] + "_hi"] = value
        elif name.endswith("_hi"):
            swapped[name[:-3] + "_lo"] = value
    current, mean = tap_errors.tap_errors(swapped)
    assert tap_errors.worst(current) == ("t15", "lo")
    assert tap_errors.worst(mean) == ("t08", "hi")
    assert abs(current["t15", "lo"]) == pytest.approx(0.7, abs=1e-3)
    # a negative error larger than every positive one
    values["hbm_hi"] = -1.08671e-6
    current, _ = tap_errors.tap_errors(values)
    assert tap_errors.worst(current) == ("t15", "hi")
    assert current["t15", "hi"] == pytest.approx(-0.7, abs=1e-3)


def test_failed_measure_fails():
    result = run(CASES / "taps_failed_measure.log")
    assert result.returncode != 0
    assert "gu15_hi" in result.stderr
    assert "tap_error_pct_max" not in result.stdout


def test_missing_value_and_missing_file_fail(tmp_path):
    text = (CASES / "taps_known.log").read_text()
    path = tmp_path / "run.log"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("v08_hi")))
    result = run(path)
    assert result.returncode != 0
    assert "v08_hi" in result.stderr
    assert run(tmp_path / "none.log").returncode != 0
