"""Plot the transition levels of linearity runs as the error from their taps.

Usage: python3 scripts/plot_transitions.py OUT.png LABEL=RUN_DIR [LABEL=RUN_DIR ...]
where RUN_DIR holds the run.log of one linearity run (for example
build/signoff/rubato/spec/linearity/tt). Needs matplotlib.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(out, runs):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, folder in runs:
        text = (Path(folder) / "run.log").read_text()
        levels = measure.numbered(measure.read_values(text, "transition_"), "transition_", 1, measure.CODES - 1)
        errors = [(level - (measure.FIRST_LEVEL + k * measure.LSB)) / measure.LSB for k, level in enumerate(levels, start=1)]
        axis.plot(range(1, measure.CODES), errors, marker="o", label=label)
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("transition")
    axis.set_ylabel("level less its tap (LSB)")
    axis.set_xticks(range(1, measure.CODES))
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1], [argument.split("=", 1) for argument in sys.argv[2:]])
