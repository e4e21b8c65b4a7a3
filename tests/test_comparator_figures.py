import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import comparator_figures  # noqa: E402
import measure  # noqa: E402
from postrun import figures  # noqa: E402

SCRIPT = ROOT / "scripts" / "comparator_figures.py"
CASES = ROOT / "tests" / "cases"
WINDOW = 327.68
ROUNDS = 13
UNIT = 0.01


def run(path, mode="offset"):
    return subprocess.run([sys.executable, str(SCRIPT), mode, str(path)], capture_output=True, text=True, cwd=ROOT)



def test_known_case_file():
    result = run(CASES / "comparator_known.log")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["residual_na"] == pytest.approx(-5.0, abs=1e-6)
    assert values["residual_resolution_na"] == pytest.approx(0.08, abs=1e-6)
    assert values["decision_ok"] == 1
    assert values["settle_pct"] == pytest.approx(1.0, abs=1e-6)
    assert "noise_na_rms_estimate" not in values


def test_noise_known_case_file():
    result = run(CASES / "comparator_noise_known.log", "noise")
    assert result.returncode == 0, result.stderr
    # 6 uS times 1.5 mV rms is 9 nA, halved by the swap
    assert figures(result.stdout) == {"noise_na_rms_estimate": pytest.approx(4.5, abs=1e-6)}


def test_noise_without_output_fails():
    result = run(CASES / "comparator_noise_failed.log", "noise")
    assert result.returncode != 0
    assert "noise_output_uv" in result.stderr
    assert run(CASES / "comparator_noise_known.log", "other").returncode != 0


def test_residual_sign_and_window_edges():
    assert comparator_figures.residual(12.32, 12.40, WINDOW, ROUNDS)[0] == pytest.approx(12.36)
    assert comparator_figures.residual(-12.40, -12.32, WINDOW, ROUNDS)[0] == pytest.approx(-12.36)
    # one resolution inside either edge is still an answer
    assert comparator_figures.residual(327.52, 327.60, WINDOW, ROUNDS)[0] == pytest.approx(327.56)
    assert comparator_figures.residual(-327.60, -327.52, WINDOW, ROUNDS)[0] == pytest.approx(-327.56)
    for low, high in ((327.60, 327.68), (-327.68, -327.60)):
        with pytest.raises(measure.MeasureError, match="edge"):
            comparator_figures.residual(low, high, WINDOW, ROUNDS)


def test_bracket_must_match_the_rounds():
    with pytest.raises(measure.MeasureError):
        comparator_figures.residual(12.32, 12.48, WINDOW, ROUNDS)
    with pytest.raises(measure.MeasureError):
        comparator_figures.residual(12.40, 12.32, WINDOW, ROUNDS)
    with pytest.raises(measure.MeasureError):
        comparator_figures.residual(12.32, 12.40, WINDOW, 12.5)


def test_each_wrong_decision_fails():
    assert comparator_figures.decision_ok(1.2, 0.01, 1.19, 0.02) == 1
    assert comparator_figures.decision_ok(1.2, 0.2, 1.19, 0.02) == 0
    assert comparator_figures.decision_ok(1.2, 0.01, 1.0, 0.02) == 0
    assert comparator_figures.decision_ok(1.2, 0.01, 1.19, 0.2) == 0
    # every decision read the wrong way round
    assert comparator_figures.decision_ok(1.2, 1.19, 0.01, 1.19) == 0


def test_settling_either_side():
    assert comparator_figures.settle_pct(700, 693) == pytest.approx(1.0)
    assert comparator_figures.settle_pct(700, 707) == pytest.approx(1.0)
    assert comparator_figures.settle_pct(700, 714) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        comparator_figures.settle_pct(0, 693)


def test_edge_case_file_gives_no_residual():
    result = run(CASES / "comparator_edge.log")
    assert result.returncode == 0, result.stderr
    assert "edge" in result.stderr
    values = figures(result.stdout)
    assert "residual_na" not in values
    assert "residual_resolution_na" not in values
    assert values["decision_ok"] == 1
    assert values["settle_pct"] == pytest.approx(1.0, abs=1e-6)


def test_edge_with_inverted_decisions_reads_wrong():
    result = run(CASES / "comparator_edge_inverted.log")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert "residual_na" not in values
    assert values["decision_ok"] == 0


def test_failed_or_missing_measure_fails(tmp_path):
    result = run(CASES / "comparator_failed_measure.log")
    assert result.returncode != 0
    assert "offset_high_na" in result.stderr
    path = tmp_path / "run.log"
    text = (CASES / "comparator_known.log").read_text()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("decision_pos_min")))
    result = run(path)
    assert result.returncode != 0
    assert "decision_pos_min" in result.stderr


def bisect(tmp_path, offset):
    """Final bracket (nA) of the bench logic around an ideal comparator of offset units of 10 pA."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    build = tmp_path / "tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", f"-DOFFSET={offset}", "-o", str(build), "-s", "comparator_logic_tb",
         str(CASES / "comparator_logic_tb.sv"), str(ROOT / "benches" / "comparator_logic.sv"),
         str(ROOT / "rtl" / "rubato_ctrl.sv")],
        check=True)
    record = subprocess.run(["vvp", "-n", str(build)], check=True, capture_output=True, text=True).stdout
    values = measure.read_values(record, "")
    return record, UNIT * values["offset_low"], UNIT * values["offset_high"]


def test_logic_schedule(tmp_path):
    record, _, _ = bisect(tmp_path, 0)
    assert "word_0 = -2000 flat_0 = 0" in record
    assert "word_1 = 2000 flat_1 = 0" in record
    assert "word_2 = -2000 flat_2 = 0" in record
    assert "word_3 = 0 flat_3 = 1" in record
    assert "flat_at_end = 0" in record


@pytest.mark.parametrize("offset", [12345, -7, -30000])
def test_logic_finds_the_offset(tmp_path, offset):
    _, low, high = bisect(tmp_path, offset)
    middle, resolution = comparator_figures.residual(low, high, WINDOW, ROUNDS)
    assert abs(middle - UNIT * offset) <= resolution
    assert low <= UNIT * offset < high


@pytest.mark.parametrize("offset", [40000, -40000])
def test_logic_beyond_the_window_is_refused(tmp_path, offset):
    _, low, high = bisect(tmp_path, offset)
    with pytest.raises(measure.MeasureError, match="edge"):
        comparator_figures.residual(low, high, WINDOW, ROUNDS)
