"""Runs a post script as signoff does and reads the figures it prints."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_script(name, *args):
    command = [sys.executable, str(ROOT / "scripts" / name), *map(str, args)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines() if "=" in line)}
