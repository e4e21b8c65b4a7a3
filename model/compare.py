"""Unit currents at the decision, model against transistors, from one run of the model bench.

Usage: python3 model/compare.py RUN_FOLDER (the folder that holds units.txt and params.txt)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_params as mp  # noqa: E402


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = float(words[1])
    return values


def main(folder):
    folder = Path(folder)
    params = read_params(folder / "params.txt")
    columns = mp.read_waves(folder / "units.txt")
    conversions = mp.conversion_times(columns, params["line_held"])
    delay = params["gate_delay"]
    mp.held_levels(columns, conversions, delay)
    unit = dict(ut=params["ut"], tau=params["gate_tau"], held=params["line_held"], line=params["line_level"],
                n=params["unit_n"], vt0=params["unit_vt0"], dibl=params["unit_dibl"])
    rows = (("s8", "xs8", "Vg3p", 1, params["unit_ispec"], params["unit_c"], None),
            ("s4", "xs4", "Vg2p", 2, params["unit_ispec"], params["unit_c"], None),
            ("half", "xh3", "Vg3m", None, params["half_ispec"], params["half_c"], mp.HALF_LEVEL))
    for label, name, line, column, ispec, capacitance, level in rows:
        taps = [conversion[column] for conversion in mp.CONVERSIONS[1:]] if column else \
            [mp.HALF_TAP] * len(conversions)
        for case in mp.fit_cases(columns, conversions, name, line, taps, level):
            conversion = case["conversion"]
            model = mp.unit_curve(unit, ispec, capacitance, case["tap"], case["level"], case["droop"],
                                  conversion["reset"], conversion["select"] + delay,
                                  conversion["hold_end"] + delay, [conversion["decision"]])[0]
            simulated = case["simulated"][-1]
            print(f"{label} conversion {conversion['k']} step {case['level'] - case['tap']:+.3f} V: "
                  f"transistors {simulated * 1e9:.1f} nA, model {model * 1e9:.1f} nA, "
                  f"{100 * (model / simulated - 1):+.1f}%")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: compare.py RUN_FOLDER")
    try:
        main(sys.argv[1])
    except (mp.FitError, OSError, KeyError) as error:
        sys.exit(f"compare: {error}")
