"""Transfer curves and DNL and INL of linearity runs.

Usage: python3 scripts/plot_linearity.py OUT_DIR LABEL=RUN_DIR [LABEL=RUN_DIR ...]
where RUN_DIR holds the run.log of one linearity run (for example
build/signoff/rubato/spec/linearity/tt_tclk_5e-09). Writes OUT_DIR/transfer.png
and OUT_DIR/dnl_inl.png. Needs matplotlib.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def staircase(levels, low, high):
    """Input and code of the transfer curve from the transition levels (volts)."""
    inputs, codes = [low], [0]
    for code, level in enumerate(levels, start=1):
        inputs += [level, level]
        codes += [code - 1, code]
    inputs.append(high)
    codes.append(measure.CODES - 1)
    return inputs, codes


def main(out, runs):
    out = Path(out)
    runs = [(label, measure.bisected_levels((Path(folder) / "run.log").read_text())[0]) for label, folder in runs]

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ideal = [measure.FIRST_LEVEL + k * measure.LSB for k in range(1, measure.CODES)]
    inputs, codes = staircase(ideal, 0.38, 1.02)
    axis.plot(inputs, codes, color="black", linewidth=0.8, linestyle="--", label="ideal")
    for label, levels in runs:
        inputs, codes = staircase(levels, 0.38, 1.02)
        axis.plot(inputs, codes, label=label)
    axis.set_xlabel("input (V)")
    axis.set_ylabel("code")
    axis.set_yticks(range(measure.CODES))
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "transfer.png")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    width = 0.8 / len(runs)
    for index, (label, levels) in enumerate(runs):
        dnl, inl = measure.linearity(levels)
        shift = (index - (len(runs) - 1) / 2) * width
        top.bar([code + shift for code in range(1, measure.CODES - 1)], dnl, width=width, label=label)
        bottom.bar([k + shift for k in range(1, measure.CODES)], inl, width=width, label=label)
    for axis, name, limit in ((top, "DNL of code (LSB)", 0.5), (bottom, "INL at transition (LSB)", 0.6)):
        axis.axhline(limit, color="red", linewidth=0.6)
        axis.axhline(-limit, color="red", linewidth=0.6)
        axis.axhline(0, color="black", linewidth=0.5)
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    bottom.set_xticks(range(1, measure.CODES))
    bottom.set_xlabel("code (DNL) or transition (INL)")
    top.legend()
    figure.tight_layout()
    figure.savefig(out / "dnl_inl.png")


if __name__ == "__main__":
    main(sys.argv[1], [argument.split("=", 1) for argument in sys.argv[2:]])
