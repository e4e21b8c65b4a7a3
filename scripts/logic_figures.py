#!/usr/bin/env python3
"""Figures of the control bench and the reset test, read from their Icarus logs."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (.*)$")


def read_count(path, name):
    """The one count printed as 'name = N' in a log; anything else is an error."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == name:
            values.append(match.group(2).strip())
    if len(values) != 1:
        raise ValueError(f"{path}: {len(values)} lines of {name}, expected one")
    if not re.fullmatch(r"\d+", values[0]):
        raise ValueError(f"{path}: {name} is not a count: {values[0]!r}")
    return int(values[0])


def main(arguments):
    if len(arguments) != 2:
        print("usage: logic_figures.py CHANNEL_LOG RESET_LOG", file=sys.stderr)
        return 2
    channel_log, reset_log = arguments
    try:
        failures = read_count(channel_log, "failures")
        unknown = read_count(reset_log, "unknown_outputs")
    except ValueError as error:
        print(f"logic_figures: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
