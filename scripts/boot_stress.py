"""Terminal-pair peaks and junction bias of every MOS in rubato_track, from the boot bench's waveforms."""

import itertools
import re
import sys
from pathlib import Path

CELL = "rubato_track"
INSTANCE = "xth"
# port order of rubato_track against the bench's nets
BENCH_NETS = {"vssa": "0", "vin": "vin", "hold": "hold", "vdda": "vdda", "trk_n": "trk_n", "trk_p": "trk_p"}
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class StressError(Exception):
    pass


def read_cell(text):
    """Ports and MOS devices (name, type, drain, gate, source, bulk) of the cell as simulated."""
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise StressError(f"no subcircuit {CELL} in the netlist")
    ports = match[1].split()
    lines = []
    for line in match[2].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    for line in lines:
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        models = [MODELS[field.lower()] for field in fields if field.lower() in MODELS]
        if models:
            devices.append((fields[0], models[0], *[node.lower() for node in fields[1:5]]))
    if not devices:
        raise StressError(f"no MOS in {CELL}")
    return [port.lower() for port in ports], devices


def read_waves(text):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale: {name: [values]}."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    header, data = rows[0], rows[1:]
    if not data:
        raise StressError("the waveform file has no points")
    if any(len(row) != len(header) for row in data):
        raise StressError("the waveform file has ragged rows")
    waves = {"time": [float(row[0]) for row in data]}
    for column, name in enumerate(header[1:], start=1):
        name = re.sub(r"^v\((.*)\)$", r"\1", name.lower())
        waves[name] = [float(row[column]) for row in data]
    return waves


def net_name(node, ports):
    if node in ports:
        return BENCH_NETS[node]
    return f"{INSTANCE}.{node}"


def stress(cell_text, wave_text):
    ports, devices = read_cell(cell_text)
    waves = read_waves(wave_text)
    points = len(waves["time"])
    waves["0"] = [0.0] * points

    def wave(node):
        name = net_name(node, ports)
        if name not in waves:
            raise StressError(f"net {name} of {CELL} was not saved by the bench")
        return waves[name]

    supply = min(waves["vdda"])
    pairs = []
    junctions = []
    for name, kind, drain, gate, source, bulk in devices:
        for first, second in itertools.combinations((drain, gate, source), 2):
            a, b = wave(first), wave(second)
            index = max(range(points), key=lambda i: abs(a[i] - b[i]))
            pairs.append((abs(a[index] - b[index]), name, f"{first}-{second}", waves["time"][index]))
        # n+ diffusions against the substrate, p+ diffusions against their n-well,
        # and the n-well itself against the substrate
        for node in (drain, source):
            a = wave(node)
            b = wave(bulk)
            excess = [(-a[i] if kind == "n" else a[i] - b[i]) for i in range(points)]
            index = max(range(points), key=lambda i: excess[i])
            junctions.append((excess[index], name, node, waves["time"][index]))
        if kind == "p":
            b = wave(bulk)
            index = min(range(points), key=lambda i: b[i])
            junctions.append((-b[index], name, f"{bulk} (n-well)", waves["time"][index]))
    pairs.sort(reverse=True)
    junctions.sort(reverse=True)
    return supply, pairs, junctions


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: boot_stress.py RUN_DIR")
    run = Path(sys.argv[1])
    try:
        supply, pairs, junctions = stress((run / "cells.spice").read_text(), (run / "boot_waves.txt").read_text())
    except (OSError, StressError, ValueError, IndexError) as error:
        sys.exit(f"boot_stress: {error}")
    print("largest terminal pairs (V, device, terminals, time)")
    for volts, name, terminals, time in pairs[:6]:
        print(f"  {volts:.4f} {name} {terminals} {time * 1e9:.2f} ns")
    print("largest forward bias (V, device, node, time)")
    for volts, name, node, time in junctions[:6]:
        print(f"  {volts:.4f} {name} {node} {time * 1e9:.2f} ns")
    print(f"peak_to_supply = {pairs[0][0] / supply:.6f}")
    # reverse bias is no forward bias, so the figure stops at zero
    print(f"forward_bias_mv = {max(junctions[0][0], 0.0) * 1000:.4f}")


if __name__ == "__main__":
    main()
