"""Split of the channel top by block and the figures of the power run."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import power_by_block  # noqa: E402

CHANNEL = """.subckt rubato_channel vdda vssa vin
XD vdda vssa a b rubato_drivers
XL vrefh vrefl vssa t1 rubato_ladder
XI3 vdda vssa g3p g3m rubato_input_stage
XWV vin vssa cparasitic c=10f
.ends rubato_channel
"""

LOG = """power_uw            =  1.08366e+02
array_uw            =  -5.22196e-03
bias_uw             =  9.23944e+00
comparator_uw       =  5.87066e-04
drivers_uw          =  3.72881e+01
input_stage_uw      =  3.92937e+01
latch_uw            =  1.33928e+00
track_uw            =  8.88016e+00
ladder_uw           =  1.23302e+01
"""


def test_split_moves_each_block_onto_its_branch():
    split = power_by_block.split_channel(CHANNEL)
    assert "XD vdda_drivers vssa a b rubato_drivers" in split
    assert "XI3 vdda_input_stage vssa g3p g3m rubato_input_stage" in split
    assert "XL vrefh vrefl vssa t1 rubato_ladder" in split
    assert "XWV vin vssa cparasitic c=10f" in split
    assert split.index("Vsupply_drivers vdda vdda_drivers 0") < split.index(".ends")


def test_deck_measures_every_group():
    deck = power_by_block.power_deck("RUBATO ramp: x\n.include ../ip/channel.sp\n.end\n")
    assert deck.startswith("RUBATO power by block:")
    assert ".include channel_split.sp" in deck
    for group in set(power_by_block.GROUPS.values()):
        assert f"i(v.xdut.vsupply_{group})" in deck
    assert deck.rstrip().endswith(".end")


def test_known_log():
    figures = power_by_block.read_figures(LOG)
    assert figures["drivers_uw"] == pytest.approx(37.2881)
    assert figures["ladder_uw"] == pytest.approx(12.3302)
    assert figures["power_uw"] == pytest.approx(108.366)


def test_blocks_that_do_not_add_up_fail():
    with pytest.raises(ValueError, match="add up"):
        power_by_block.read_figures(LOG.replace("3.72881e+01", "7.45762e+01"))


def test_missing_or_garbled_figure_fails():
    with pytest.raises(ValueError, match="latch_uw"):
        power_by_block.read_figures("\n".join(line for line in LOG.splitlines() if "latch" not in line))
    with pytest.raises(ValueError, match="unreadable"):
        power_by_block.read_figures(LOG.replace("1.33928e+00", "failed"))
