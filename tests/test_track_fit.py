import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import track_fit  # noqa: E402
from postrun import figures, run_script  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run(path):
    return run_script("track_fit.py", path)



def samples(gain, offset, delay_ns, errors):
    ideal, slew = track_fit.ideal_samples()
    return [offset + gain * x - gain * delay_ns * s + e for x, s, e in zip(ideal, slew, errors)]


def patterns():
    # both patterns are orthogonal to an offset, the sine and the cosine over
    # the eight sample phases, so the fit leaves them as they are
    theta = [0.2 + math.pi / 4 * k for k in range(8)]
    return [(-1) ** k for k in range(8)], [math.cos(2 * value) for value in theta]


def test_known_case_file():
    # gain 0.98, 10 mV offset, 50 ps delay, and residuals of 1 mV alternating
    # plus 0.5 mV at twice the input phase, largest 1.46 mV on the first sample
    result = run(CASES / "track_known.log")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain"] == pytest.approx(0.98, abs=1e-6)
    assert values["delay_ps"] == pytest.approx(50, abs=0.01)
    assert values["sampled_error_mv"] == pytest.approx(1 + 0.5 * math.cos(0.4), abs=1e-3)


def test_delay_sign_and_size():
    gain, delay_ps, residuals, _ = track_fit.fit(samples(1.0, 0.0, -0.1, [0.0] * 8))
    assert gain == pytest.approx(1.0, abs=1e-9)
    assert delay_ps == pytest.approx(-100, abs=1e-6)
    assert max(abs(value) for value in residuals) < 1e-12


def test_worst_residual_of_either_sign():
    alternating, double = patterns()
    errors = [1e-3 * a + 0.5e-3 * d for a, d in zip(alternating, double)]
    _, _, residuals, _ = track_fit.fit(samples(0.95, 0.02, 1.6, errors))
    assert max(residuals, key=abs) == pytest.approx(1.4605e-3, abs=1e-6)
    _, _, residuals, _ = track_fit.fit(samples(0.95, 0.02, 1.6, [-e for e in errors]))
    assert max(residuals, key=abs) == pytest.approx(-1.4605e-3, abs=1e-6)
    # the larger term exchanged: now the second sample is the worst
    errors = [0.5e-3 * a + 1e-3 * d for a, d in zip(alternating, double)]
    _, _, residuals, _ = track_fit.fit(samples(0.95, 0.02, 1.6, errors))
    worst = max(range(8), key=lambda k: abs(residuals[k]))
    assert worst in (0, 2, 4, 6)
    assert abs(residuals[worst]) == pytest.approx(0.5e-3 + 1e-3 * math.cos(0.4), abs=1e-6)


def test_failed_measure_fails(tmp_path):
    result = run(CASES / "track_failed_measure.log")
    assert result.returncode != 0
    assert "held6" in result.stderr
    path = tmp_path / "run.log"
    path.write_text((CASES / "track_known.log").read_text().replace("held3                   =  9.849043772e-01", "held3 = nan"))
    result = run(path)
    assert result.returncode != 0
    assert "sampled_error_mv" not in result.stdout


def test_inverted_samples_fail():
    with pytest.raises(track_fit.MeasureError):
        track_fit.fit(samples(-1.0, 1.4, 0.0, [0.0] * 8))
