"""The bisection logic of the linearity bench around ideal channels, in Icarus and in the deck."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
UNIT = 10e-6
TAP = [0.4 + k * measure.LSB for k in range(1, 16)]


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")


def compile_logic(tmp_path, offsets, rounds=4, code_pass=1):
    tool("iverilog")
    literal = "'{" + ",".join(str(offset) for offset in offsets) + "}"
    build = tmp_path / f"tb_{rounds}_{code_pass}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", f"-DOFFSETS={literal}", f"-DROUNDS={rounds}", f"-DCODE_PASS={code_pass}",
         "-o", str(build), "-s", "linearity_logic_tb", str(CASES / "linearity_logic_tb.sv"),
         str(ROOT / "benches" / "bisection_record.sv"), str(ROOT / "benches" / "linearity_logic.sv"),
         str(ROOT / "rtl" / "rubato_ctrl.sv")],
        check=True)
    return build


def bisect(tmp_path, offsets, rounds=4, code_pass=1):
    """Record of the logic around an ideal channel whose transition k lies offsets[k-1]
    units of 10 uV from tap k."""
    build = compile_logic(tmp_path, offsets, rounds, code_pass)
    return subprocess.run(["vvp", "-n", str(build)], check=True, capture_output=True, text=True).stdout


def true_levels(offsets):
    return [tap + offset * UNIT for tap, offset in zip(TAP, offsets)]


def estimates(record):
    return measure.numbered(measure.read_values(record, "transition_"), "transition_", 1, 15)


def figures(record, tmp_path):
    log = tmp_path / "record.log"
    log.write_text(record)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), "linearity", str(log)],
                          capture_output=True, text=True)
    return done, dict(line.split(" = ") for line in done.stdout.splitlines())


MONOTONIC = [-1800, 900, -450, 300, 1200, -500, 10, 77, -77, 1500, 400, 640, -640, 1000, -800]


@pytest.mark.parametrize("rounds", [4, 5])
def test_known_monotonic_levels(tmp_path, rounds):
    record = bisect(tmp_path, MONOTONIC, rounds)
    resolution = measure.LSB / 2 ** rounds
    assert measure.read_values(record, "bisection_resolution")["bisection_resolution"] == pytest.approx(resolution)
    for level, want in zip(estimates(record), true_levels(MONOTONIC)):
        assert abs(level - want) <= resolution / 2 + 2 * UNIT
    done, found = figures(record, tmp_path)
    assert done.returncode == 0, done.stderr
    dnl, inl = measure.linearity(true_levels(MONOTONIC))
    assert float(found["dnl_max_lsb"]) == pytest.approx(abs(measure.worst(dnl)), abs=1 / 2 ** rounds)
    assert float(found["inl_max_lsb"]) == pytest.approx(abs(measure.worst(inl)), abs=1 / 2 ** rounds)
    assert found["missing_codes"] == "0"


def test_sweep_moves_the_bracket(tmp_path):
    # three quarters of an LSB either way puts a transition in a neighbouring bracket
    offsets = [(0, -2800, 0, 2800)[k % 4] for k in range(1, 16)]
    record = bisect(tmp_path, offsets)
    for level, want in zip(estimates(record), true_levels(offsets)):
        assert abs(level - want) <= measure.LSB / 32 + 2 * UNIT


def test_levels_beyond_the_sweep_are_refused(tmp_path):
    offsets = [0] * 15
    offsets[0] = -6000
    offsets[14] = 6000
    record = bisect(tmp_path, offsets)
    sweep = measure.numbered(measure.read_values(record, "sweep_code_"), "sweep_code_", 0, 17)
    assert measure.unbracketed(measure.whole_codes(sweep)) == [1, 15]
    done, _ = figures(record, tmp_path)
    assert done.returncode != 0 and "not bracketed" in done.stderr


def test_ha_below_g3_misses_code_8(tmp_path):
    # transition 9 (ha) at 731.0 mV flips before transition 8 (g3) at 744.1 mV:
    # between them the channel reads 6, above both 9
    offsets = [0] * 15
    offsets[7], offsets[8] = 4410, -650
    record = bisect(tmp_path, offsets)
    levels = estimates(record)
    assert abs(levels[7] - 0.7441) <= measure.LSB / 32 + 2 * UNIT
    assert abs(levels[8] - 0.7441) <= measure.LSB / 32 + 2 * UNIT
    codes = measure.read_values(record, "code_")
    assert codes["code_up_08"] in (6, 9) and codes["code_down_08"] in (6, 9)
    done, found = figures(record, tmp_path)
    assert done.returncode == 0, done.stderr
    assert found["missing_codes"] == "1"


def test_transition_3_above_4_misses_code_3(tmp_path):
    # between transitions 4 and 3 the channel reads 5, and below them 2
    offsets = [0] * 15
    offsets[2], offsets[3] = 4750, 0
    record = bisect(tmp_path, offsets)
    levels = estimates(record)
    assert abs(levels[2] - TAP[3]) <= measure.LSB / 32 + 2 * UNIT
    sweep = measure.whole_codes(measure.numbered(measure.read_values(record, "sweep_code_"), "sweep_code_", 0, 17))
    assert sweep[5] == 4 and sweep[6] == 5
    done, found = figures(record, tmp_path)
    assert done.returncode == 0, done.stderr
    assert found["missing_codes"] == "1"


def test_without_the_code_pass(tmp_path):
    record = bisect(tmp_path, MONOTONIC, 4, 0)
    assert "code_up_" not in record
    for level, want in zip(estimates(record), true_levels(MONOTONIC)):
        assert abs(level - want) <= measure.LSB / 32 + 2 * UNIT


def deck_on_ideal_channel(name, vvp):
    """A channel deck with the ideal channel of tests/cases in place of the transistors."""
    deck = (ROOT / "benches" / name).read_text()
    deck = deck.replace("$ROOT/build/rtl/linearity_logic.vvp", str(vvp)).replace("$LOGIC", str(vvp))
    deck = deck.replace(".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n", "")
    deck, placed = re.subn(r"\.include (\.\.|\$ROOT)/ip/channel\.sp",
                           f".include {CASES / 'linearity_ideal_channel.sp'}", deck)
    deck, dropped = re.subn(r"\.include \S*precharge\.inc\nXPRE[^\n]*\n", "", deck)
    deck, swapped = re.subn(r"XDUT vdda[^\n]*\n\+ rubato_channel\n",
                            "XDUT vin ph_track ph_hold g3 g2 g1 ha hb ideal_channel\n", deck)
    assert placed == dropped == swapped == 1 and "$" not in deck
    return deck


@pytest.mark.parametrize("name, code_pass", [("linearity.sp", 1), ("agreement.sp", 0)])
def test_deck_reads_what_the_logic_plays(tmp_path, name, code_pass):
    tool("ngspice")
    tool("iverilog")
    rounds = int(re.search(r"^\.param rounds=(\d+)", (ROOT / "benches" / name).read_text(), re.M)[1])
    offsets = [200] * 15
    offsets[7], offsets[8] = 4410, -650
    vvp = tmp_path / "logic.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "rubato_linearity_logic",
                    f"-Prubato_linearity_logic.ROUNDS={rounds}", f"-Prubato_linearity_logic.CODE_PASS={code_pass}",
                    str(ROOT / "benches" / "linearity_logic.sv"), str(ROOT / "rtl" / "rubato_ctrl.sv")], check=True)
    (tmp_path / "ideal.sp").write_text(deck_on_ideal_channel(name, vvp))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "ideal.sp", "-o", "ideal.log"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=300)
    spice = measure.read_values((tmp_path / "ideal.log").read_text(), "")
    icarus = measure.read_values(bisect(tmp_path, offsets, rounds, code_pass), "")
    assert len(icarus) == 18 + 15 + 30 * code_pass + 1
    for name, value in icarus.items():
        assert spice[name] == pytest.approx(value, abs=1e-6), name
