"""Sampled error of the track bench: held samples fitted to gain, offset and delay."""

import math
import sys

from measure import MeasureError, read_required

# the input of benches/track.sp: 0.7 + 0.3 sin(theta), one sample every pi/4
SAMPLES = 8
CENTRE = 0.7
AMPLITUDE = 0.3
FREQUENCY = 12.28e6
FIRST_PHASE = 0.2


def ideal_samples():
    """Ideal sample (V) and slew (V/ns) at the opening of the switch, frames 2 to 9."""
    theta = [FIRST_PHASE + math.pi / 4 * k for k in range(SAMPLES)]
    ideal = [CENTRE + AMPLITUDE * math.sin(value) for value in theta]
    slew = [AMPLITUDE * 2 * math.pi * FREQUENCY * math.cos(value) * 1e-9 for value in theta]
    return ideal, slew


def mean(values):
    return sum(values) / len(values)


def fit(held):
    """Least-squares fit held = offset + gain*ideal - gain*delay*slew.

    A constant delay is the RC of the source and the switch. It shifts every
    sample in time alike, so it is fitted out together with gain and offset.
    Returns gain, delay (ps), the residuals (V) and those of a straight line alone."""
    if len(held) != SAMPLES:
        raise MeasureError(f"{len(held)} held samples, not {SAMPLES}")
    ideal, slew = ideal_samples()
    dx = [value - mean(ideal) for value in ideal]
    ds = [value - mean(slew) for value in slew]
    dy = [value - mean(held) for value in held]
    sxx = mean([a * a for a in dx])
    sss = mean([a * a for a in ds])
    sxs = mean([a * b for a, b in zip(dx, ds)])
    sxy = mean([a * b for a, b in zip(dx, dy)])
    ssy = mean([a * b for a, b in zip(ds, dy)])
    det = sxx * sss - sxs * sxs
    gain = (sxy * sss - ssy * sxs) / det
    slew_term = (ssy * sxx - sxy * sxs) / det
    if gain <= 0:
        raise MeasureError(f"the held samples do not follow the input (gain {gain:.4f})")
    residuals = [y - gain * x - slew_term * s for x, s, y in zip(dx, ds, dy)]
    gain_line = sxy / sxx
    line_residuals = [y - gain_line * x for x, y in zip(dx, dy)]
    return gain, -1000 * slew_term / gain, residuals, line_residuals


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: track_fit.py RUN_LOG")
    try:
        names = [f"held{k}" for k in range(1, SAMPLES + 1)]
        values = read_required(open(sys.argv[1]).read(), names)
        gain, delay_ps, residuals, line_residuals = fit([values[name] for name in names])
    except (OSError, MeasureError) as error:
        sys.exit(f"track_fit: {error}")
    print(f"sampled_error_mv = {1000 * max(abs(value) for value in residuals):.4f}")
    print(f"gain = {gain:.6f}")
    print(f"delay_ps = {delay_ps:.3f}")
    print(f"line_error_mv = {1000 * max(abs(value) for value in line_residuals):.4f}")


if __name__ == "__main__":
    main()
