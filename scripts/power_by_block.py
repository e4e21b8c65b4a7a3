"""Power of the channel by block, from a ramp run at one corner (outside CI).

Usage: python3 scripts/power_by_block.py [CORNER]

Writes build/power/: a copy of the channel top with each block group on its own
branch of vdda through a 0 V ammeter, the ramp deck around it with one average
current measure a group, and a configuration that is signoff/rubato.toml plus
that bench. Then runs it with signoff sim and prints the figures, which add up to the
ramp's power_uw.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "power"

# instance prefix of the channel top to block group
GROUPS = {
    "XD": "drivers",
    "XT": "track",
    "XA": "array",
    "XB": "bias",
    "XI": "input_stage",
    "XC": "comparator",
    "XQ": "latch",
}

_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def group_of(instance):
    for prefix, group in GROUPS.items():
        if instance.startswith(prefix):
            return group
    return None


def split_channel(text):
    """The channel top with every block's vdda pin on a branch of its group."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[1] == "vdda" and group_of(fields[0]):
            fields[1] = f"vdda_{group_of(fields[0])}"
            line = " ".join(fields)
        if line.startswith(".ends"):
            for group in sorted(set(GROUPS.values())):
                lines.append(f"Vsupply_{group} vdda vdda_{group} 0")
        lines.append(line)
    return "\n".join(lines) + "\n"


def power_deck(ramp):
    """The ramp deck on the split top, with the supply of each group averaged
    over the same 18 conversions as the ramp's power figure."""
    deck = ramp.replace("RUBATO ramp:", "RUBATO power by block:", 1)
    deck = deck.replace(".include ../ip/channel.sp", ".include channel_split.sp")
    deck = deck.replace(".include ctrl.inc", f".include {ROOT / 'benches' / 'ctrl.inc'}")
    deck = deck.replace(".include precharge.inc", f".include {ROOT / 'benches' / 'precharge.inc'}")
    measures = []
    for group in sorted(set(GROUPS.values())):
        measures.append(f".meas tran {group}_w avg par('vdd*i(v.xdut.vsupply_{group})') "
                        "from={t0+frame} to={t0+19*frame}")
        measures.append(f".meas tran {group}_uw param='{group}_w*1e6'")
    measures.append(".meas tran ladder_w avg par('-(v(vrefh)*i(Vrefh) + v(vrefl)*i(Vrefl))') "
                    "from={t0+frame} to={t0+19*frame}")
    measures.append(".meas tran ladder_uw param='ladder_w*1e6'")
    saves = " ".join(f"i(v.xdut.vsupply_{group})" for group in sorted(set(GROUPS.values())))
    deck = deck.replace(".end\n", "\n".join(measures) + f"\n.save {saves}\n.end\n")
    return deck


def read_figures(log):
    """{name: uW} of every group, the ladder and the total from the run's log;
    each must be there once with a number, and the groups must add up to the total."""
    names = [f"{group}_uw" for group in sorted(set(GROUPS.values()))] + ["ladder_uw"]
    figures = {}
    for line in log.splitlines():
        match = _FIGURE.match(line)
        if match and match[1].lower() in names + ["power_uw"]:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                raise ValueError(f"unreadable value in: {line.strip()}") from None
    missing = [name for name in names + ["power_uw"] if name not in figures]
    if missing:
        raise ValueError(f"no figure for {', '.join(missing)}")
    total = sum(figures[name] for name in names)
    if abs(total - figures["power_uw"]) > 0.01 * abs(figures["power_uw"]):
        raise ValueError(f"the blocks add up to {total:.2f} uW against {figures['power_uw']:.2f} uW")
    return figures


def main(corner):
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "channel_split.sp").write_text(split_channel((ROOT / "ip" / "channel.sp").read_text()))
    (OUT / "power.sp").write_text(power_deck((ROOT / "benches" / "ramp.sp").read_text()))
    config = (ROOT / "signoff" / "rubato.toml").read_text()
    config += '\n[[bench]]\nname = "power"\ndeck = "build/power/power.sp"\n'
    (OUT / "power.toml").write_text(config)
    log = ROOT / "build" / "signoff" / "power.sim.power" / "spec" / "power" / corner / "run.log"
    log.unlink(missing_ok=True)
    run = subprocess.run(["signoff", "sim", "build/power/power.toml", "power", "--corner", corner, "--samples", "0"],
                         cwd=ROOT, capture_output=True, text=True)
    if not log.exists():
        print(run.stdout + run.stderr, file=sys.stderr)
        raise SystemExit("power_by_block: the ramp run wrote no log")
    try:
        figures = read_figures(log.read_text())
    except ValueError as error:
        raise SystemExit(f"power_by_block: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "tt")
