import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_params as mp  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_pair_loads_known_netlist():
    # line-to-line capacitors and other subcircuits are left out
    loads = mp.pair_loads(CASES / "model_array_netlist.spice")
    assert loads["g3"] == pytest.approx(0.5e-15)
    assert loads["g2"] == pytest.approx(-2.0e-15)
    assert loads["g1"] == pytest.approx(0.0, abs=1e-21)
    assert loads["ha"] == pytest.approx(0.5e-15)
    assert loads["hb"] == pytest.approx(-0.25e-15)


def test_pair_loads_without_array_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt rubato_track a b\n.ends rubato_track\n")
    with pytest.raises(mp.FitError):
        mp.pair_loads(path)


def test_pair_loads_of_a_schematic_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt rubato_array g3p g3m\nX0 g3p a b c sg13_lv_nmos\n.ends rubato_array\n")
    with pytest.raises(mp.FitError):
        mp.pair_loads(path)


def bisection_values(offset_na, rounds=mp.RESIDUAL_ROUNDS, supply=1.2):
    # the rounds that a comparator with this threshold would play
    values = {}
    low, high = -4096, 4096
    for k in range(1, rounds + 1):
        word = (low + high) >> 1
        decision = word / 100 > offset_na
        values[f"word_a{k:02d}"] = word / 100
        values[f"q_a{k:02d}"] = supply if decision else 0.0
        if decision:
            high = word
        else:
            low = word
    return values


@pytest.mark.parametrize("offset", [3.33, -12.5, 0.07])
def test_bisection_finds_the_threshold(offset):
    middle = mp.bisection(bisection_values(offset), "a", mp.RESIDUAL_ROUNDS, 1.2)
    assert middle == pytest.approx(offset, abs=0.08)


def test_bisection_refuses_a_wrong_round():
    values = bisection_values(3.33)
    values["word_a03"] += 0.5
    with pytest.raises(mp.FitError):
        mp.bisection(values, "a", mp.RESIDUAL_ROUNDS, 1.2)


def test_bisection_refuses_an_undecided_latch():
    values = bisection_values(3.33)
    values["q_a02"] = 0.6
    with pytest.raises(mp.FitError):
        mp.bisection(values, "a", mp.RESIDUAL_ROUNDS, 1.2)


def test_bisection_refuses_the_window_edge():
    with pytest.raises(mp.MeasureError):
        mp.bisection(bisection_values(50.0), "a", mp.RESIDUAL_ROUNDS, 1.2)


def test_crossing_edges():
    times = [k * 1e-10 for k in range(11)]
    rising = [0.12 * k for k in range(11)]
    assert mp.crossing(times, rising, 0.6, 0, 1e-9, True) == pytest.approx(0.5e-9)
    with pytest.raises(mp.FitError):
        mp.crossing(times, rising, 0.6, 0, 1e-9, False)


def gate_columns(steps, delay, tau):
    # ph_sel rises at 1 ns of each 10 ns slot; the gate leaves its tap delay later
    times = [k * 5e-12 for k in range(2000 * len(steps))]
    sel, gates = [], {"xs8": [], "xs4": []}
    conversions = []
    for index, (step8, step4) in enumerate(steps):
        conversions.append(dict(select=index * 10e-9 + 1e-9))
    for t in times:
        slot = int(t // 10e-9)
        select = slot * 10e-9 + 1e-9
        sel.append(1.2 if t >= select else 0.0)
        for unit, step in zip(("xs8", "xs4"), steps[slot]):
            moving = t - select - delay
            gates[unit].append(0.7 + (step * (1 - math.exp(-moving / tau)) if moving > 0 else 0.0))
    return dict(time=times, **{f"v(xa.{unit}_gate)": values for unit, values in gates.items()}), conversions


def test_gate_path_known_delay_and_time_constant():
    columns, conversions = gate_columns([(0.3, 0.6), (-0.25, 0.15), (0.2, -0.3)], 600e-12, 150e-12)
    delay, tau = mp.gate_path(columns, conversions)
    assert delay == pytest.approx(600e-12, abs=10e-12)
    assert tau == pytest.approx(150e-12, abs=5e-12)


def test_gate_path_without_large_steps_fails():
    columns, conversions = gate_columns([(0.02, 0.03), (-0.02, 0.01)], 600e-12, 150e-12)
    with pytest.raises(mp.FitError):
        mp.gate_path(columns, conversions)


def test_track_fit_known_gain_offset_droop():
    conversions = []
    for level in (0.45, 0.6, 0.8, 0.95):
        held = 0.95 * level + 0.03
        conversions.append(dict(input=level, sample=10e-9, select=10e-9,
                                level=held - 2e4 * 0.0, droop=2e4))
    gain, offset, droop = mp.track_fit(conversions)
    assert gain == pytest.approx(0.95, abs=1e-9)
    assert offset == pytest.approx(0.03, abs=1e-9)
    assert droop == pytest.approx(2e4)


def test_read_waves_garbled(tmp_path):
    path = tmp_path / "units.txt"
    lines = ["time v(hold)"] + [f"{k}e-12 0.7" for k in range(200)]
    lines[50] = "5e-11 nan"
    path.write_text("\n".join(lines))
    with pytest.raises((mp.FitError, ValueError)):
        mp.read_waves(path)


def test_read_waves_cut(tmp_path):
    path = tmp_path / "units.txt"
    path.write_text("time v(hold)\n0 0.7\n")
    with pytest.raises(mp.FitError):
        mp.read_waves(path)


def test_read_waves_missing(tmp_path):
    with pytest.raises(mp.FitError):
        mp.read_waves(tmp_path / "none.txt")


# A unit made by the model's own integration with known parameters, which the
# fit must give back: C to 3%, n to 0.05 and the decision current to 1%.
KNOWN = dict(ispec=2.0e-6, n=1.25, vt0=0.30, dibl=0.04, c=55e-15)
COMMON = dict(ut=0.02585, tau=150e-12, held=1.2, line=0.93)
DELAY = 600e-12


def synthetic_cases(c_scale=1.0):
    unit = dict(COMMON, n=KNOWN["n"], vt0=KNOWN["vt0"], dibl=KNOWN["dibl"])
    cases = []
    for tap, level in ((0.70, 0.85), (0.55, 1.0), (0.70, 0.72), (0.50, 0.46), (0.93, 0.95)):
        conversion = dict(k=len(cases) + 1, reset=10e-9, select=15e-9, hold_end=17.5e-9, decision=25e-9)
        times = [conversion["reset"] + t for t in mp.TAP_SAMPLES] \
            + [conversion["select"] + t for t in mp.INPUT_SAMPLES] + [conversion["decision"]]
        sources = []
        simulated = mp.unit_curve(unit, KNOWN["ispec"] * c_scale, KNOWN["c"] * c_scale, tap, level, 0.0,
                                  conversion["reset"], conversion["select"] + DELAY,
                                  conversion["hold_end"] + DELAY, times, sources)
        cases.append(dict(tap=tap, level=level, droop=0.0, conversion=conversion, times=times,
                          simulated=simulated, sources=sources))
    return cases


def test_fit_full_gives_back_a_known_unit():
    full = mp.fit_full(synthetic_cases(), COMMON, DELAY)
    assert full["c"] == pytest.approx(KNOWN["c"], rel=0.03)
    assert full["n"] == pytest.approx(KNOWN["n"], abs=0.05)
    assert full["vt0"] == pytest.approx(KNOWN["vt0"], abs=0.03)
    assert full["error"] < 0.01
    assert full["source_error"] < 0.002


def test_fit_half_finds_half_and_full_capacitance():
    # a half unit, then one that was given a full unit's capacitance
    full = dict(KNOWN, error=0.0)
    half = mp.fit_half(synthetic_cases(0.5), COMMON, full, DELAY)
    assert half["c"] == pytest.approx(KNOWN["c"] / 2, rel=0.05)
    assert half["ispec"] == pytest.approx(KNOWN["ispec"] / 2, rel=0.1)
    mixed = synthetic_cases(0.5)
    unit = dict(COMMON, n=KNOWN["n"], vt0=KNOWN["vt0"], dibl=KNOWN["dibl"])
    for case in mixed:
        conversion = case["conversion"]
        case["sources"] = []
        case["simulated"] = mp.unit_curve(unit, KNOWN["ispec"] / 2, KNOWN["c"], case["tap"], case["level"], 0.0,
                                          conversion["reset"], conversion["select"] + DELAY,
                                          conversion["hold_end"] + DELAY, case["times"], case["sources"])
    doubled = mp.fit_half(mixed, COMMON, full, DELAY)
    assert doubled["c"] == pytest.approx(KNOWN["c"], rel=0.05)
