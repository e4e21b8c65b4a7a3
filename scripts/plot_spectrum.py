"""Output spectrum of the model's sine records.

Usage: python3 scripts/plot_spectrum.py OUT.png LABEL=RECORD [LABEL=RECORD ...]
where RECORD is the sine.log of one model run (for example
build/signoff/rubato/spec/model/fast_hot/sine.log). Needs numpy and matplotlib.
"""

import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sndr  # noqa: E402

SAMPLE_RATE = 25e6


def spectrum_db(codes):
    """Power of each bin up to half the sample rate, in dB against the full-scale sine."""
    values = numpy.asarray(codes, dtype=float)
    values -= values.mean()
    power = numpy.abs(numpy.fft.rfft(values)) ** 2 * 2 / len(values) ** 2
    full_scale = (sndr.CODES / 2) ** 2 / 2
    return 10 * numpy.log10(numpy.maximum(power, 1e-20) / full_scale)


def main(out, records):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, path in records:
        samples, cycles, codes = sndr.read_record(Path(path).read_text())
        level = spectrum_db(codes)
        frequency = numpy.arange(len(level)) * SAMPLE_RATE / samples / 1e6
        figure_db = sndr.sndr_db(codes, cycles)
        axis.plot(frequency[1:], level[1:], linewidth=0.7, label=f"{label}, SNDR {figure_db:.2f} dB")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-90, 5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1], [argument.split("=", 1) for argument in sys.argv[2:]])
