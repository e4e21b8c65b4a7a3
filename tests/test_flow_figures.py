"""Slack, route violations, cells and area read from a run of the flow."""

import shutil
from pathlib import Path

import pytest

from postrun import figures, run_script

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases"
LOGS = Path("logs/ihp-sg13g2/rubato_ctrl/base")


def make_run(tmp_path, timing=None, route=None, report=None):
    """A run folder laid out as flow/run.sh leaves it, from the 400 MHz fixtures by default."""
    run = tmp_path / "run"
    (run / LOGS).mkdir(parents=True)
    if timing is None:
        timing = (FIXTURES / "flow_timing_400mhz.rpt").read_text()
    (run / "timing.rpt").write_text(timing)
    shutil.copy(route or FIXTURES / "flow_route_400mhz.json", run / LOGS / "5_2_route.json")
    shutil.copy(report or FIXTURES / "flow_report_400mhz.json", run / LOGS / "6_report.json")
    return run


def swap_corners(text):
    return text.replace("== slow", "== corner_a").replace("== fast", "== slow").replace("== corner_a", "== fast")


def test_known_report(tmp_path):
    # 400 MHz: the half-cycle path to ph_trk misses by 0.1303 ns at slow; the
    # worst hold path is at fast, 0.1217 ns, with 0.1872 ns at slow
    result = run_script("flow_figures.py", make_run(tmp_path), "400mhz")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["setup_slack_400mhz_ns"] == pytest.approx(-0.1303)
    assert values["hold_slack_400mhz_ns"] == pytest.approx(0.1217)
    assert values["route_violations_400mhz"] == 0
    assert values["cells_400mhz"] == 74
    assert values["area_400mhz_um2"] == pytest.approx(1389.8, abs=0.05)


def test_names_without_tag(tmp_path):
    result = run_script("flow_figures.py", make_run(tmp_path))
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {"setup_slack_ns", "hold_slack_ns", "route_violations", "cells", "area_um2"}


def test_worst_in_both_orders(tmp_path):
    # the fixture has its worst setup at slow and its worst hold at fast; with
    # the corners' names exchanged the worst must be the same
    text = swap_corners((FIXTURES / "flow_timing_400mhz.rpt").read_text())
    result = run_script("flow_figures.py", make_run(tmp_path, timing=text))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["setup_slack_ns"] == pytest.approx(-0.1303)
    assert values["hold_slack_ns"] == pytest.approx(0.1217)


def test_worst_path_within_a_section(tmp_path):
    # the worst path of each corner is neither first nor last of its section
    run = make_run(tmp_path, timing=(CASES / "flow_timing_order.rpt").read_text())
    result = run_script("flow_figures.py", run)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["setup_slack_ns"] == pytest.approx(-0.25)
    assert values["hold_slack_ns"] == pytest.approx(0.04)


def test_route_violations_counted(tmp_path):
    run = make_run(tmp_path, route=CASES / "flow_route_violations.json")
    result = run_script("flow_figures.py", run)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["route_violations"] == 3


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("== fast hold", "== fast other"),
    lambda text: text.replace("== slow setup\n", ""),
    lambda text: text.replace("-0.1303   slack (VIOLATED)", "-0.1303   slack (MET)"),
    lambda text: text.replace("0.1217   slack (MET)", "0.12x7   slack (MET)"),
    lambda text: text + "== slow setup\n",
    lambda text: text.split("== fast hold")[0] + "== fast hold\nNo paths found.\n",
    lambda text: "",
], ids=["unknown section", "missing section", "sign against verdict", "garbled slack", "section twice",
        "no path", "empty report"])
def test_garbled_report_fails(tmp_path, edit):
    text = edit((FIXTURES / "flow_timing_400mhz.rpt").read_text())
    result = run_script("flow_figures.py", make_run(tmp_path, timing=text))
    assert result.returncode != 0
    assert "slack" not in result.stdout


def test_missing_inputs_fail(tmp_path):
    run = make_run(tmp_path)
    (run / "timing.rpt").unlink()
    assert run_script("flow_figures.py", run).returncode != 0

    run = make_run(tmp_path / "second")
    (run / LOGS / "5_2_route.json").unlink()
    assert run_script("flow_figures.py", run).returncode != 0

    run = make_run(tmp_path / "third")
    (run / LOGS / "6_report.json").write_text("{\"finish__design__instance__count__stdcell\": 74")
    assert run_script("flow_figures.py", run).returncode != 0

    run = make_run(tmp_path / "fourth", route=CASES / "flow_route_missing_key.json")
    assert run_script("flow_figures.py", run).returncode != 0
