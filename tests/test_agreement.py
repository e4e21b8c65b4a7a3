import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import agreement  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "scripts" / "agreement.py"
STEP = 1 / 16  # one final bracket of four rounds, in LSB


def text(name):
    return (CASES / name).read_text()


def shifted(record, shifts):
    """The record with transition k moved by shifts[k] final brackets."""
    lines = []
    for line in record.splitlines():
        name = line.split("=")[0].strip()
        if name.startswith("transition_") and int(name[-2:]) in shifts:
            value = float(line.split("=")[1]) + shifts[int(name[-2:])] * STEP * measure.LSB
            line = f"{name} = {value:.6e}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_known_answer():
    error, transistors, model = agreement.compare(text("agreement_transistors.log"), text("agreement_model.log"))
    assert error == pytest.approx(3 * STEP, abs=1e-4)
    assert model[2] - transistors[2] == pytest.approx(STEP * measure.LSB, abs=1e-6)
    assert model[11] - transistors[11] == pytest.approx(-3 * STEP * measure.LSB, abs=1e-6)


def test_worst_in_both_orders():
    reference = text("agreement_transistors.log")
    for shifts in ({3: 1, 12: -3}, {3: -3, 12: 1}, {3: 3, 12: -1}, {12: 3, 3: -1}):
        model = shifted(reference, shifts)
        assert agreement.compare(reference, model)[0] == pytest.approx(3 * STEP, abs=1e-4)
        assert agreement.compare(model, reference)[0] == pytest.approx(3 * STEP, abs=1e-4)
    assert agreement.compare(reference, reference)[0] == 0


def run(*arguments, **environment):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT, env=environment or None)


def test_script_prints_every_transition():
    done = run("compare", CASES / "agreement_transistors.log", CASES / "agreement_model.log")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["transition_error_lsb"]) == pytest.approx(0.1875, abs=1e-4)
    assert len(figures) == 31
    assert float(figures["t12_model_mv"]) - float(figures["t12_transistors_mv"]) == pytest.approx(-7.031, abs=2e-3)


def test_bad_records_fail(tmp_path):
    good = CASES / "agreement_transistors.log"
    for bad in (CASES / "linearity_failed_measure.log", CASES / "linearity_unbracketed.log",
                CASES / "linearity_off_grid.log", tmp_path / "absent.log"):
        assert run("compare", good, bad).returncode != 0, bad
        assert run("compare", bad, good).returncode != 0, bad
    coarse = tmp_path / "coarse.log"
    coarse.write_text(text("agreement_model.log").replace("2.343750e-03", "4.687500e-03"))
    assert run("compare", good, coarse).returncode != 0
    assert run("compare", good).returncode != 0


def test_bench_without_its_environment_fails(tmp_path):
    done = run(PATH="/usr/bin:/bin", HOME=str(tmp_path))
    assert done.returncode != 0 and "agreement:" in done.stderr


def test_rounds_come_from_the_deck():
    assert agreement.rounds_of(agreement.DECK.read_text()) == 4
    with pytest.raises(agreement.AgreementError):
        agreement.rounds_of("* no rounds here\n")


def test_model_side_on_the_ideal_parameters(tmp_path):
    # the ideal parameter set converts every code centre right, so each level
    # lies within one final bracket of its tap
    record = agreement.bisect_model(tmp_path, 4, ROOT / "model" / "params" / "ideal.txt")
    levels, resolution = measure.bisected_levels(record)
    assert resolution == pytest.approx(STEP * measure.LSB)
    for k, level in enumerate(levels, start=1):
        assert abs(level - (measure.FIRST_LEVEL + k * measure.LSB)) <= resolution
