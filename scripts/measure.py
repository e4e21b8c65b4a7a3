"""Figures of the channel benches: codes of the ramp, and DNL, INL and missing codes of the linearity run."""

import math
import re
import sys

LSB = 0.0375
FIRST_LEVEL = 0.4
CODES = 16
SWEEP_POINTS = 18
# The logic's middles are whole 10 uV units, so an estimate strays from the
# exact middle by less than 20 uV.
GRID_TOLERANCE = 30e-6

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


def linearity(levels):
    """DNL and INL in LSB from the transition levels 1..15 (volts), end-point fit."""
    if len(levels) != CODES - 1:
        raise MeasureError(f"{len(levels)} transition levels, not {CODES - 1}")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise MeasureError("the last transition lies below the first")
    widths = [upper - lower for lower, upper in zip(levels, levels[1:])]
    dnl = [width / step - 1 for width in widths]
    inl = [(level - (levels[0] + index * step)) / step for index, level in enumerate(levels)]
    return dnl, inl


def sweep_level(point):
    """Input of sweep point 0..17, the nominal middle of code point - 1."""
    return FIRST_LEVEL + (point - 0.5) * LSB


def whole_codes(values):
    """Codes read back as voltages, as integers; anything between two codes is an error."""
    codes = []
    for value in values:
        code = round(value)
        if abs(value - code) > 0.1 or not 0 <= code < CODES:
            raise MeasureError(f"{value} is not a code")
        codes.append(code)
    return codes


def first_points(sweep_codes):
    """For each transition k, the lowest sweep point that reads at least k, or None."""
    if len(sweep_codes) != SWEEP_POINTS:
        raise MeasureError(f"{len(sweep_codes)} sweep codes, not {SWEEP_POINTS}")
    return [next((point for point, code in enumerate(sweep_codes) if code >= k), None)
            for k in range(1, CODES)]


def unbracketed(sweep_codes):
    """Transitions (1..15) that no two sweep points bracket: the code is at least k
    at the lowest point already, or never reaches k."""
    return [k for k, point in enumerate(first_points(sweep_codes), start=1) if point in (None, 0)]


def check_estimates(levels, sweep_codes, resolution):
    """Every bisected level must be the middle of one of the final brackets inside
    the bracket that the sweep gave it; a level elsewhere means that the record
    and the logic disagree."""
    refused = unbracketed(sweep_codes)
    if refused:
        raise MeasureError(f"transitions {refused} are not bracketed by the sweep")
    if not 0 < resolution <= LSB:
        raise MeasureError(f"bisection resolution {resolution} out of range")
    for k, (level, point) in enumerate(zip(levels, first_points(sweep_codes)), start=1):
        steps = (level - sweep_level(point - 1)) / (resolution / 2)
        odd = 2 * math.floor(steps / 2) + 1
        if not 0 < steps < 2 * LSB / resolution or abs(steps - odd) * resolution / 2 > GRID_TOLERANCE:
            raise MeasureError(f"transition {k} at {level} V is no bisection estimate in its "
                               f"bracket {sweep_level(point - 1):.5f} to {sweep_level(point):.5f} V")


def missing_codes(up, down):
    """Codes 1..14 that their middle does not read, approached from below (up) or
    from above (down)."""
    if len(up) != CODES - 2 or len(down) != CODES - 2:
        raise MeasureError(f"{len(up)} and {len(down)} code readings, not {CODES - 2} each")
    return sum(rising != k or falling != k for k, rising, falling in zip(range(1, CODES - 1), up, down))


def bisected_levels(text):
    """Transition levels 1..15 (volts) and the resolution of a bisection record,
    refused unless the sweep brackets every one of them."""
    levels = numbered(read_values(text, "transition_"), "transition_", 1, CODES - 1)
    sweep = whole_codes(numbered(read_values(text, "sweep_code_"), "sweep_code_", 0, SWEEP_POINTS - 1))
    resolution = read_required(text, ["bisection_resolution"])["bisection_resolution"]
    check_estimates(levels, sweep, resolution)
    return levels, resolution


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
    levels, _ = bisected_levels(text)
    up = whole_codes(numbered(read_values(text, "code_up_"), "code_up_", 0, CODES - 1))
    down = whole_codes(numbered(read_values(text, "code_down_"), "code_down_", 1, CODES - 2))
    dnl, inl = linearity(levels)
    print(f"dnl_max_lsb = {abs(worst(dnl)):.4f}")
    print(f"inl_max_lsb = {abs(worst(inl)):.4f}")
    print(f"missing_codes = {missing_codes(up[1:-1], down)}")
    for index, level in enumerate(levels, start=1):
        print(f"t{index:02d}_mv = {level * 1000:.3f}")


if __name__ == "__main__":
    try:
        {"ramp": main_ramp, "startup": main_startup, "linearity": main_linearity}[sys.argv[1]](sys.argv[2])
    except (MeasureError, OSError, KeyError, IndexError) as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
