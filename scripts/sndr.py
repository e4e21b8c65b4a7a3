"""SNDR of a coherent sine record of output codes, as the model's sine bench prints it."""

import math
import sys

CODES = 16

# A record without the input's tone (a stuck converter) has no finite SNDR; it
# is reported at this floor, below any limit, with a note on stderr.
FLOOR_DB = -99.0


class RecordError(Exception):
    pass


def read_record(text):
    """Samples, cycles and the codes of a record.

    A record holds 'samples = N' and 'cycles = M', N lines 'code K' and a
    closing 'end'. Any other line is an error, so that a garbled or cut record
    never gives a figure."""
    header = {}
    codes = []
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if ended:
            raise RecordError(f"line {number}: text after the end of the record")
        if len(words) == 3 and words[1] == "=" and words[0] in ("samples", "cycles", "amplitude"):
            try:
                header[words[0]] = float(words[2])
            except ValueError:
                raise RecordError(f"line {number}: unreadable {words[0]}") from None
        elif len(words) == 2 and words[0] == "code":
            if not words[1].isdigit() or int(words[1]) >= CODES:
                raise RecordError(f"line {number}: no code from 0 to {CODES - 1} in '{line.strip()}'")
            codes.append(int(words[1]))
        elif words == ["end"]:
            ended = True
        else:
            raise RecordError(f"line {number}: unreadable '{line.strip()}'")
    for name in ("samples", "cycles"):
        if name not in header or header[name] != int(header[name]):
            raise RecordError(f"no whole 'samples' and 'cycles' in the record")
    samples, cycles = int(header["samples"]), int(header["cycles"])
    if not ended:
        raise RecordError("the record has no end")
    if len(codes) != samples:
        raise RecordError(f"{len(codes)} codes, not {samples}")
    if not 0 < cycles < samples / 2 or math.gcd(samples, cycles) != 1:
        raise RecordError(f"{cycles} cycles in {samples} samples is not a coherent record")
    return samples, cycles, codes


def sndr_db(codes, cycles):
    """Signal power at the input's bin against all other power but DC.

    The record is coherent, so the signal sits in one bin and needs no window."""
    count = len(codes)
    mean = sum(codes) / count
    centred = [code - mean for code in codes]
    total = sum(value * value for value in centred) / count
    real = sum(value * math.cos(2 * math.pi * cycles * k / count) for k, value in enumerate(centred))
    imaginary = sum(value * math.sin(2 * math.pi * cycles * k / count) for k, value in enumerate(centred))
    signal = 2 * (real * real + imaginary * imaginary) / count ** 2
    rest = total - signal
    if signal <= 1e-12:
        return FLOOR_DB
    if rest <= signal * 1e-12:
        raise RecordError("no noise or distortion in the record: not a record of a quantizer")
    return 10 * math.log10(signal / rest)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: sndr.py RECORD")
    try:
        with open(sys.argv[1]) as record:
            samples, cycles, codes = read_record(record.read())
        value = sndr_db(codes, cycles)
    except (OSError, RecordError) as error:
        sys.exit(f"sndr: {error}")
    if value == FLOOR_DB:
        print(f"sndr: no tone at bin {cycles} in the codes, reported at {FLOOR_DB} dB", file=sys.stderr)
    print(f"sndr_db = {value:.3f}")
    print(f"sndr_samples = {samples}")


if __name__ == "__main__":
    main()
