import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sndr  # noqa: E402
from postrun import figures, run_script  # noqa: E402

CASES = ROOT / "tests" / "cases"

# 6.02 * 4 + 1.76 dB for a full-scale sine
IDEAL_DB = 25.84


def run(path):
    return run_script("sndr.py", path)


def quantized(samples, cycles, amplitude, bits=4):
    levels = 2 ** bits
    step = 0.6 / levels
    wave = [0.7 + amplitude * math.sin(2 * math.pi * cycles * k / samples + 0.3) for k in range(samples)]
    return [min(levels - 1, max(0, math.floor((value - 0.4) / step))) for value in wave]


def test_ideal_quantizer_case_file():
    # 2048 samples, 1007 cycles, full scale, codes of an ideal 4-bit quantizer
    result = run(CASES / "sndr_ideal.log")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["sndr_db"] == pytest.approx(IDEAL_DB, abs=0.4)
    assert values["sndr_samples"] == 2048


def test_three_bit_quantizer_six_db_lower():
    # one bit fewer is 6 dB less, in either order of the two records
    four = sndr.sndr_db(quantized(2048, 1007, 0.3, 4), 1007)
    three = sndr.sndr_db([2 * code for code in quantized(2048, 1007, 0.3, 3)], 1007)
    assert four - three == pytest.approx(6.02, abs=0.6)


def test_swapped_bits_fall_below_the_row():
    result = run(CASES / "sndr_bits_swapped.log")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["sndr_db"] < 23


def test_missing_lsb_falls_below_the_row():
    result = run(CASES / "sndr_lsb_missing.log")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["sndr_db"] == pytest.approx(IDEAL_DB - 6.02, abs=0.6)


def test_garbled_record_fails():
    result = run(CASES / "sndr_garbled.log")
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_cut_record_fails():
    result = run(CASES / "sndr_cut.log")
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_missing_record_fails(tmp_path):
    result = run(tmp_path / "none.log")
    assert result.returncode != 0


def test_incoherent_record_fails():
    codes = quantized(2048, 1024, 0.3)
    text = "samples = 2048\ncycles = 1024\n" + "".join(f"code {code}\n" for code in codes) + "end\n"
    with pytest.raises(sndr.RecordError):
        sndr.read_record(text)


def test_stuck_converter_reads_the_floor(tmp_path):
    # a converter stuck on one code gives a record with no tone at all
    path = tmp_path / "stuck.log"
    path.write_text("samples = 64\ncycles = 31\n" + "code 0\n" * 64 + "end\n")
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["sndr_db"] == sndr.FLOOR_DB
    assert "no tone" in result.stderr


def test_a_tone_in_another_bin_is_not_signal():
    codes = quantized(2048, 1001, 0.3)
    assert sndr.sndr_db(codes, 1007) < -40
