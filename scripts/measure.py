"""Figures of the channel benches: codes of the ramp, DNL and INL from transition levels."""

import math
import re
import sys

LSB = 0.0375
FIRST_LEVEL = 0.4
CODES = 16

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class MeasureError(Exception):
    pass


def read_values(text, prefix):
    """The last value of every 'name = number' line whose name starts with prefix.

    A line that carries the prefix but no number is an error, since the figures
    would then rest on a measure that failed."""
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if not match or not match[1].lower().startswith(prefix):
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"unreadable value in: {line.strip()}") from None
        if not math.isfinite(value):
            raise MeasureError(f"no finite value in: {line.strip()}")
        found[match[1].lower()] = value
    return found


def read_required(text, names):
    """{name: value} of the last 'name = number' line of every name; each one must be there."""
    found = {}
    for name in names:
        values = read_values(text, name)
        if name not in values:
            raise MeasureError(f"no line '{name} = number'")
        found[name] = values[name]
    return found


def numbered(values, prefix, first, last):
    """values[prefix<first> .. prefix<last>] as a list, two digits each; every one must be there."""
    names = [f"{prefix}{index:02d}" for index in range(first, last + 1)]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"missing {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    return [values[name] for name in names]


def code_errors(read, expected):
    """Conversions whose code, read as a voltage-weighted number, is not the expected code."""
    if len(read) != len(expected):
        raise MeasureError(f"{len(read)} codes read against {len(expected)} expected")
    return sum(round(code) != want for code, want in zip(read, expected))


def linearity(levels, resolution):
    """DNL and INL in LSB from the transition levels 1..15 (volts), end-point fit.

    A code whose width is below the bisection resolution counts as missing."""
    if len(levels) != CODES - 1:
        raise MeasureError(f"{len(levels)} transition levels, not {CODES - 1}")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise MeasureError("the last transition lies below the first")
    widths = [upper - lower for lower, upper in zip(levels, levels[1:])]
    dnl = [width / step - 1 for width in widths]
    inl = [(level - (levels[0] + index * step)) / step for index, level in enumerate(levels)]
    missing = sum(width < resolution for width in widths)
    return dnl, inl, missing


def window_edges(levels, half_window, resolution):
    """Transitions (1..15) whose level lies within one resolution of the edge of
    its bisection window, tap k plus or minus half_window. Such a level is a bound,
    not a measurement."""
    edges = []
    for index, level in enumerate(levels, start=1):
        tap = FIRST_LEVEL + index * LSB
        if abs(level - tap) > half_window - resolution:
            edges.append(index)
    return edges


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def main_ramp(path):
    text = open(path).read()
    read = numbered(read_values(text, "ramp_code_"), "ramp_code_", 0, CODES + 1)
    expected = list(range(CODES)) + [0, CODES - 1]
    print(f"code_errors = {code_errors(read, expected)}")


STARTUP_CODES = [2, 13, 5, 10, 0, 15]


def main_startup(path):
    text = open(path).read()
    read = numbered(read_values(text, "startup_code_"), "startup_code_", 0, len(STARTUP_CODES) - 1)
    print(f"code_errors = {code_errors(read, STARTUP_CODES)}")


def main_linearity(path):
    text = open(path).read()
    levels = numbered(read_values(text, "transition_"), "transition_", 1, CODES - 1)
    resolution = read_values(text, "bisection_resolution").get("bisection_resolution")
    if resolution is None:
        raise MeasureError("the bench printed no bisection_resolution")
    half_window = read_values(text, "bisection_half_window").get("bisection_half_window")
    if half_window is None:
        raise MeasureError("the bench printed no bisection_half_window")
    edges = window_edges(levels, half_window, resolution)
    if edges:
        raise MeasureError(f"transitions {edges} lie on the edge of the bisection window")
    dnl, inl, missing = linearity(levels, resolution)
    print(f"dnl_max_lsb = {abs(worst(dnl)):.4f}")
    print(f"inl_max_lsb = {abs(worst(inl)):.4f}")
    print(f"missing_codes = {missing}")
    for index, level in enumerate(levels, start=1):
        print(f"t{index:02d}_mv = {level * 1000:.3f}")


if __name__ == "__main__":
    try:
        {"ramp": main_ramp, "startup": main_startup, "linearity": main_linearity}[sys.argv[1]](sys.argv[2])
    except (MeasureError, OSError, KeyError, IndexError) as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
