"""Crossings of the five folding circuits from the array bench, and their spread about the end-point line."""

import math
import re
import sys

LSB = 0.0375
CROSSINGS = 15

# Crossings of each circuit in the order the input meets them. The plus line
# rises first, so the difference goes up through the first crossing of every
# circuit and alternates from there.
CIRCUITS = {
    "g3": [8],
    "g2": [4, 12],
    "g1": [2, 6, 10, 14],
    "ha": [1, 5, 9, 13],
    "hb": [3, 7, 11, 15],
}

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_POINT = re.compile(r"^(vin|g3|g2|g1|ha|hb)_(\d+)$")


class CrossingError(Exception):
    pass


def read_points(text):
    """Sweep points from 'name_NN = value' lines: {name: {index: value}}.

    A line with a sweep name and no number is an error, because it marks a
    measure that failed."""
    points = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if not match:
            continue
        point = _POINT.match(match[1].lower())
        if not point:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise CrossingError(f"unreadable value in: {line.strip()}") from None
        if not math.isfinite(value):
            raise CrossingError(f"no finite value in: {line.strip()}")
        points.setdefault(point[1], {})[int(point[2])] = value
    return points


def sweep(points):
    """The input levels and each circuit's differences, checked to be complete and rising."""
    if "vin" not in points:
        raise CrossingError("no input levels")
    count = max(points["vin"]) + 1
    series = {}
    for name in ["vin", *CIRCUITS]:
        values = points.get(name, {})
        missing = [index for index in range(count) if index not in values]
        if missing or len(values) != count:
            raise CrossingError(f"{name}: points {missing[:4]} missing of {count}")
        series[name] = [values[index] for index in range(count)]
    levels = series["vin"]
    if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
        raise CrossingError("the input levels do not rise")
    return series


def circuit_crossings(name, levels, differences):
    """Input levels where the difference changes sign, by linear interpolation.

    Every crossing must be bracketed and cross in its expected direction."""
    expected = CIRCUITS[name]
    found = []
    for index in range(len(levels) - 1):
        lower, upper = differences[index], differences[index + 1]
        if (lower >= 0) == (upper >= 0):
            continue
        level = levels[index] + (levels[index + 1] - levels[index]) * lower / (lower - upper)
        found.append((level, upper >= 0))
    if len(found) != len(expected):
        raise CrossingError(f"{name}: {len(found)} sign changes, {len(expected)} crossings expected")
    result = {}
    for position, (number, (level, rising)) in enumerate(zip(expected, found)):
        if rising != (position % 2 == 0):
            raise CrossingError(f"{name}: crossing {number} goes the wrong way")
        result[number] = level
    return result


def crossings(series):
    """All 15 crossings (volts), numbered 1 to 15."""
    levels = series["vin"]
    found = {}
    for name in CIRCUITS:
        found.update(circuit_crossings(name, levels, series[name]))
    return [found[number] for number in range(1, CROSSINGS + 1)]


def offsets(levels):
    """Distances (LSB) of the crossings from the straight line through the first and the last."""
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise CrossingError("the last crossing lies below the first")
    return [(level - levels[0] - index * step) / LSB for index, level in enumerate(levels)]


def spread(values):
    """Largest minus smallest."""
    return max(values) - min(values)


def main(path):
    with open(path) as log:
        levels = crossings(sweep(read_points(log.read())))
    distances = offsets(levels)
    for number, (level, distance) in enumerate(zip(levels, distances), start=1):
        print(f"t{number:02d}_mv = {level * 1000:.3f}")
        print(f"t{number:02d}_offset_lsb = {distance:.4f}")
    print(f"offset_spread_lsb = {spread(distances):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (CrossingError, OSError, IndexError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
