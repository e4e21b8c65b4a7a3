"""The control bench and the reset test in Icarus, and the script that reads their figures."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from postrun import figures, run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = [ROOT / "model" / "rubato_model_channel.sv", ROOT / "model" / "rubato_model.sv"]


def read(channel, reset):
    return run_script("logic_figures.py", channel, reset)


def test_known_counts():
    result = read(CASES / "logic_channel_known.log", CASES / "logic_reset_known.log")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 3, "unknown_outputs": 2}


def test_logs_in_the_wrong_order_fail():
    assert read(CASES / "logic_reset_known.log", CASES / "logic_channel_known.log").returncode != 0


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("failures = 3", "failures = three"),
    lambda text: text.replace("failures = 3", "failures = -3"),
    lambda text: text.replace("failures = 3\n", ""),
    lambda text: text + "failures = 0\n",
    lambda text: text.split("conversions")[0],
], ids=["word", "negative", "missing", "twice", "cut off"])
def test_garbled_channel_log_fails(tmp_path, edit):
    log = tmp_path / "channel.log"
    log.write_text(edit((CASES / "logic_channel_known.log").read_text()))
    result = read(log, CASES / "logic_reset_known.log")
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_missing_logs_fail(tmp_path):
    assert read(tmp_path / "channel.log", CASES / "logic_reset_known.log").returncode != 0
    assert read(CASES / "logic_channel_known.log", tmp_path / "reset.log").returncode != 0


def simulate(tmp_path, top, sources, *plusargs):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    build = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", top, *map(str, sources)], check=True)
    return subprocess.run(["vvp", "-n", str(build), *plusargs], check=True, capture_output=True, text=True,
                          cwd=ROOT).stdout


def count(log, name):
    values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert len(values) == 1, log
    return int(values[0])


def control_copy(tmp_path, old, new):
    text = (ROOT / "rtl" / "rubato_ctrl.sv").read_text()
    assert text.count(old) == 1
    copy = tmp_path / "rubato_ctrl.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_reset_test_on_the_control_block(tmp_path):
    log = simulate(tmp_path, "rubato_logic_reset_tb", [ROOT / "benches" / "logic_reset_tb.sv",
                                                       ROOT / "rtl" / "rubato_ctrl.sv"])
    assert count(log, "unknown_outputs") == 0
    assert count(log, "samples") == 149


def test_reset_test_finds_a_code_without_reset(tmp_path):
    # The four code bits stay x until the edge that ends the first c7 after
    # release (62.5 ns): the sample at 0.1 ns and both samples of each of the
    # 24 edges from 2.5 to 60 ns, 49 samples of 4 bits.
    control = control_copy(tmp_path, "            code  <= 4'd0;\n", "")
    log = simulate(tmp_path, "rubato_logic_reset_tb", [ROOT / "benches" / "logic_reset_tb.sv", control])
    assert count(log, "unknown_outputs") == 196


def test_channel_bench_on_the_control_block(tmp_path):
    log = simulate(tmp_path, "rubato_logic_tb", [ROOT / "benches" / "logic_tb.sv", *MODEL,
                                                 ROOT / "rtl" / "rubato_ctrl.sv"], "+params=model/params/ideal.txt")
    assert count(log, "failures") == 0


def test_channel_bench_finds_the_dropped_xor(tmp_path):
    copy = tmp_path / "tree"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "rubato_ctrl.sv", copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "decoder_xor_dropped.patch")],
                   cwd=copy, check=True)
    log = simulate(tmp_path, "rubato_logic_tb", [ROOT / "benches" / "logic_tb.sv", *MODEL,
                                                 copy / "rtl" / "rubato_ctrl.sv"], "+params=model/params/ideal.txt")
    assert count(log, "failures") > 0


def test_channel_bench_finds_a_late_trk(tmp_path):
    # trk_late in c5 instead of c4, so ph_trk drops in the second half of c4 and comes back in c5
    control = control_copy(tmp_path, "trk_late   <= (next_cycle == 3'd4);", "trk_late   <= (next_cycle == 3'd5);")
    log = simulate(tmp_path, "rubato_logic_tb", [ROOT / "benches" / "logic_tb.sv", *MODEL, control],
                   "+params=model/params/ideal.txt")
    assert count(log, "failures") > 0
