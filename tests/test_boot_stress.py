import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import boot_stress  # noqa: E402
from postrun import figures  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "boot_stress.py"

CELL = """\
.subckt rubato_track vdda vssa vin hold trk_n trk_p
XMN top gate vin vssa sg13_lv_nmos w=1u l=0.13u $ note
XMP top pgate
+ vdda top sg13_lv_pmos w=1u l=0.13u
XC top vssa cap_cmim w=1u l=1u
.ends rubato_track
"""


def waves(rows):
    header = "time v(vdda) v(vin) v(hold) v(trk_n) v(trk_p) v(xth.top) v(xth.gate) v(xth.pgate)"
    return "\n".join([header] + [" ".join(str(value) for value in row) for row in rows]) + "\n"


def run(tmp_path, cell, wave_text):
    (tmp_path / "cells.spice").write_text(cell)
    (tmp_path / "boot_waves.txt").write_text(wave_text)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)



def test_peak_pair_and_forward_bias(tmp_path):
    # at t=1 the nMOS sees 2.0 V from gate to drain, and the top plate sits
    # 30 mV below vdda, which forward-biases the pMOS drain in its n-well
    rows = [
        [0.0, 1.2, 0.5, 0.5, 0, 1.2, 1.2, 0.0, 1.2],
        [1.0, 1.2, 0.5, 0.5, 1.2, 0, 1.17, -0.83, 0.5],
        [2.0, 1.2, 0.5, 0.5, 1.2, 0, 1.7, 1.7, 0.5],
    ]
    result = run(tmp_path, CELL, waves(rows))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["peak_to_supply"] == pytest.approx(2.0 / 1.2, abs=1e-6)
    # the gate at -0.83 V is no junction; vdda above the top plate is
    assert values["forward_bias_mv"] == pytest.approx(30, abs=1e-3)


def test_no_forward_bias_reads_zero(tmp_path):
    rows = [[0.0, 1.2, 0.5, 0.5, 0, 1.2, 1.2, 0.0, 1.2], [1.0, 1.2, 0.5, 0.5, 1.2, 0, 1.5, 1.5, 0.5]]
    result = run(tmp_path, CELL, waves(rows))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["forward_bias_mv"] == 0


def test_a_net_not_saved_fails(tmp_path):
    rows = [[0.0, 1.2, 0.5, 0.5, 0, 1.2, 1.2, 0.0, 1.2]]
    cell = CELL.replace("XMN top gate vin", "XMN top gate other")
    result = run(tmp_path, cell, waves(rows))
    assert result.returncode != 0
    assert "xth.other" in result.stderr


def test_device_list():
    ports, devices = boot_stress.read_cell(CELL)
    assert ports[:2] == ["vdda", "vssa"]
    assert [device[:2] for device in devices] == [("XMN", "n"), ("XMP", "p")]
    assert devices[1][2:] == ("top", "pgate", "vdda", "top")
