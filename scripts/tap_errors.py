"""Tap current and mean tap errors of the taps bench, from its line currents and tap averages."""

import sys

from measure import MeasureError, read_required

# ideal tap voltages of taps 1, 8 and 15
TAPS = {"t01": 0.4375, "t08": 0.7, "t15": 0.9625}
CASES = ("lo", "hi")
CURRENTS = ("g3p", "hap", "hbm", "gi3p", "giap", "gibm", "gu1", "gu15")


def unit_currents(values, case):
    """Unit current of taps 1, 8 and 15 on the ladder and on ideal taps (amps), at the end of the first interval.

    Unit 1 shares its line with unit 9, and unit 15 with unit 7 and a half unit.
    Those sit on ideal taps in both arrays, so the difference of the two arrays'
    lines is the error of unit 1 or 15 alone."""
    current = {name: values[f"{name}_{case}"] for name in CURRENTS}
    ideal = {"t01": -current["gu1"], "t08": -current["gi3p"], "t15": -current["gu15"]}
    ladder = {
        "t01": ideal["t01"] - current["hap"] + current["giap"],
        "t08": -current["g3p"],
        "t15": ideal["t15"] - current["hbm"] + current["gibm"],
    }
    for tap, value in ideal.items():
        if value <= 0:
            raise MeasureError(f"no current in the ideal unit of {tap} ({case})")
    return ladder, ideal


def tap_errors(values):
    """Signed errors {(tap, case): percent} of the unit currents and {(tap, case): mV} of the tap means."""
    current_error = {}
    mean_error = {}
    for case in CASES:
        ladder, ideal = unit_currents(values, case)
        for tap, level in TAPS.items():
            current_error[tap, case] = 100 * (ladder[tap] / ideal[tap] - 1)
            mean_error[tap, case] = 1000 * (values[f"v{tap[1:]}_{case}"] - level)
    return current_error, mean_error


def worst(errors):
    """Key of the error of largest magnitude."""
    return max(errors, key=lambda key: abs(errors[key]))


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: tap_errors.py RUN_LOG")
    try:
        text = open(sys.argv[1]).read()
        names = [f"{name}_{case}" for case in CASES for name in CURRENTS]
        names += [f"v{tap[1:]}_{case}" for case in CASES for tap in TAPS]
        current_error, mean_error = tap_errors(read_required(text, names))
    except (OSError, MeasureError) as error:
        sys.exit(f"tap_errors: {error}")
    for (tap, case), value in current_error.items():
        print(f"tap_error_{tap}_{case}_pct = {value:.4f}")
    for (tap, case), value in mean_error.items():
        print(f"tap_mean_{tap}_{case}_mv = {value:.4f}")
    tap, case = worst(current_error)
    print(f"worst current error: {tap} {case}")
    print(f"tap_error_pct_max = {abs(current_error[tap, case]):.4f}")
    tap, case = worst(mean_error)
    print(f"worst mean error: {tap} {case}")
    print(f"tap_mean_mv_max = {abs(mean_error[tap, case]):.4f}")


if __name__ == "__main__":
    main()
