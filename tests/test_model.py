import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sndr  # noqa: E402

SOURCES = ["model/rubato_model_channel.sv", "model/rubato_model.sv", "rtl/rubato_ctrl.sv"]
IDEAL = ROOT / "model" / "params" / "ideal.txt"


def compile_bench(tmp_path, bench, top):
    binary = tmp_path / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", top, f"model/benches/{bench}", *SOURCES]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return binary


def run(binary, *arguments):
    return subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def centres(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("centres"), "centres_tb.sv", "centres_tb")


def test_ideal_parameters_convert_every_code_centre(centres):
    result = run(centres, f"+params={IDEAL}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "wrong_codes = 0" in result.stdout
    assert result.stdout.count("centre ") == 16


def parameter_file(tmp_path, change):
    lines = IDEAL.read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return f"+params={path}"


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("unit_c ")],
    lambda lines: lines + ["unit_width 1e-6"],
    lambda lines: [line.replace("unit_n 1.0", "unit_n one") for line in lines],
    lambda lines: lines + ["ut 0.001"],
])
def test_bad_parameter_file_fails(centres, tmp_path, change):
    result = run(centres, parameter_file(tmp_path, change))
    assert result.returncode != 0
    assert "wrong_codes" not in result.stdout


def test_missing_parameter_file_fails(centres, tmp_path):
    assert run(centres, f"+params={tmp_path / 'none.txt'}").returncode != 0
    assert run(centres).returncode != 0


def test_ideal_model_sndr_is_the_quantizer_sndr(tmp_path):
    # a short coherent record: the ideal channel gives the codes of an ideal
    # 4-bit quantizer of the same sine, so the same SNDR within 0.3 dB
    binary = compile_bench(tmp_path, "sine_tb.sv", "sine_tb")
    result = run(binary, f"+params={IDEAL}", "+samples=128", "+cycles=63")
    assert result.returncode == 0, result.stderr
    samples, cycles, codes = sndr.read_record(result.stdout)
    wave = [0.7 + 0.3 * math.sin(2 * math.pi * cycles * k / samples + 0.3) for k in range(samples)]
    quantized = [min(15, max(0, math.floor((value - 0.4) / 0.0375))) for value in wave]
    assert sndr.sndr_db(codes, cycles) == pytest.approx(sndr.sndr_db(quantized, cycles), abs=0.3)
