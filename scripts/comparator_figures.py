"""Offset, decisions and settling of the comparator bench, and the noise of the comparator_noise bench."""

import sys

from measure import MeasureError, read_required

# a decision is right when q is within 10% of the rail it should be at
RAIL_FRACTION = 0.1


def decision_ok(supply, first_max, positive_min, negative_max):
    """1 when conversions 0 to 2 (-20, +20 and -20 nA) all read right and held until the next strobe."""
    if supply <= 0:
        raise MeasureError(f"no supply ({supply} V)")
    low = RAIL_FRACTION * supply
    high = (1 - RAIL_FRACTION) * supply
    return int(first_max < low and positive_min > high and negative_max < low)


def settle_pct(cascode_na, store_na):
    """Difference of the stored current from the cascode current at the end of c4, in percent."""
    if cascode_na <= 0:
        raise MeasureError(f"no cascode current ({cascode_na} nA)")
    return 100 * abs(store_na - cascode_na) / cascode_na


def noise_na(gm_us, output_uv):
    """Storage gate noise referred to the input through the storage gm.

    The swap doubles the signal against the stored noise, hence the 1/2."""
    if gm_us <= 0 or output_uv < 0:
        raise MeasureError(f"no noise estimate from gm {gm_us} uS and {output_uv} uV")
    return gm_us * output_uv * 1e-3 / 2


def residual(low, high, window, rounds):
    """Middle of the final bisection bracket (nA) and its resolution.

    The bracket must be as wide as the rounds leave, and an answer within one
    resolution of the window's edge is refused, since the offset may lie beyond."""
    if rounds != int(rounds) or not 1 <= rounds <= 40:
        raise MeasureError(f"unreadable number of rounds: {rounds}")
    if window <= 0:
        raise MeasureError(f"no window ({window} nA)")
    resolution = 2 * window / 2 ** int(rounds)
    if abs((high - low) - resolution) > 0.01 * resolution:
        raise MeasureError(f"bracket {low} to {high} nA is not the {resolution} nA that {int(rounds)} rounds leave")
    if low < -window - 0.01 * resolution or high > window + 0.01 * resolution:
        raise MeasureError(f"bracket {low} to {high} nA lies outside the window of +-{window} nA")
    middle = (low + high) / 2
    if abs(middle) > window - resolution:
        raise MeasureError(f"offset {middle} nA lies on the edge of the +-{window} nA window")
    return middle, resolution


OFFSET_NAMES = [
    "decision_supply", "decision_first_max", "decision_pos_min", "decision_neg_max",
    "settle_cascode_na", "settle_store_na",
    "offset_low_na", "offset_high_na", "offset_window_na", "offset_rounds",
]
NOISE_NAMES = ["noise_gm_us", "noise_output_uv"]


def offset_figures(values):
    """Figures of the comparator bench, and the reasons for any that were refused.

    The decisions and the settling come from their own conversions, so a
    refused offset bisection leaves them standing and only drops the residual."""
    results = {}
    refused = []
    try:
        middle, resolution = residual(values["offset_low_na"], values["offset_high_na"],
                                      values["offset_window_na"], values["offset_rounds"])
        results["residual_na"] = middle
        results["residual_resolution_na"] = resolution
    except MeasureError as error:
        refused.append(f"residual_na: {error}")
    results["decision_ok"] = decision_ok(values["decision_supply"], values["decision_first_max"],
                                         values["decision_pos_min"], values["decision_neg_max"])
    results["settle_pct"] = settle_pct(values["settle_cascode_na"], values["settle_store_na"])
    return results, refused


def noise_figures(values):
    return {"noise_na_rms_estimate": noise_na(values["noise_gm_us"], values["noise_output_uv"])}, []


MODES = {"offset": (OFFSET_NAMES, offset_figures), "noise": (NOISE_NAMES, noise_figures)}


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in MODES:
        sys.exit("usage: comparator_figures.py offset|noise RUN_LOG")
    names, compute = MODES[sys.argv[1]]
    try:
        results, refused = compute(read_required(open(sys.argv[2]).read(), names))
    except (OSError, MeasureError) as error:
        sys.exit(f"comparator_figures: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")

    # A refused figure is left out of the output, so its row has no value and fails.
    for reason in refused:
        print(f"comparator_figures: refused {reason}", file=sys.stderr)


if __name__ == "__main__":
    main()
