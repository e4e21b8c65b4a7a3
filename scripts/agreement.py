"""Transition levels of the real-number model against the transistor channel.

Run as a command bench, in the project's root with the SIGNOFF_ variables set:
    python3 scripts/agreement.py
Compare two records that exist already:
    python3 scripts/agreement.py compare TRANSISTORS.log MODEL.log
"""

import os
import re
import shutil
import string
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "agreement.sp"
LOGIC = [ROOT / "benches" / "linearity_logic.sv", ROOT / "rtl" / "rubato_ctrl.sv"]
MODEL_BENCH = [ROOT / "benches" / "agreement_model_tb.sv", ROOT / "benches" / "bisection_record.sv"]
MODEL = ROOT / "model" / "rubato_model.sv"
PARAMS = ROOT / "scripts" / "model_params.py"
SEED = 1

# ngspice reports these and still exits 0
_SPICE_ERROR = re.compile(r"^\s*(error|fatal)|time reversal|timestep too small", re.I | re.M)


class AgreementError(Exception):
    pass


def compare(transistor_text, model_text):
    """Worst |model - transistors| in LSB and both sets of levels (volts). Both
    records must be whole bisections with every transition bracketed, on the
    same resolution."""
    transistors, resolution = measure.bisected_levels(transistor_text)
    model, model_resolution = measure.bisected_levels(model_text)
    if abs(resolution - model_resolution) > 1e-9:
        raise AgreementError(f"resolutions differ: {resolution} V and {model_resolution} V")
    errors = [(level - reference) / measure.LSB for level, reference in zip(model, transistors)]
    return abs(measure.worst(errors)), transistors, model


def report(transistor_text, model_text):
    error, transistors, model = compare(transistor_text, model_text)
    print(f"transition_error_lsb = {error:.4f}")
    for index, (reference, level) in enumerate(zip(transistors, model), start=1):
        print(f"t{index:02d}_transistors_mv = {reference * 1000:.3f}")
        print(f"t{index:02d}_model_mv = {level * 1000:.3f}")


def rounds_of(deck_text):
    found = re.search(r"^\.param rounds=(\d+)\s*$", deck_text, re.M)
    if not found:
        raise AgreementError(f"{DECK.name} sets no rounds")
    return int(found[1])


def run(command, log, **options):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        raise AgreementError(f"{Path(command[0]).name} failed ({done.returncode}), see {log}")


def compile_logic(folder, rounds, top, sources):
    vvp = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-o", str(vvp), "-s", top,
         f"-P{top}.ROUNDS={rounds}", *(str(source) for source in sources)],
        folder / f"{top}.iverilog.log")
    return vvp


def start_transistors(folder, rounds):
    """Writes the deck and its .spiceinit into folder and starts ngspice."""
    folder.mkdir(parents=True, exist_ok=True)
    logic = folder / "rubato_linearity_logic.vvp"
    run(["iverilog", "-g2012", "-o", str(logic), "-s", "rubato_linearity_logic",
         f"-Prubato_linearity_logic.ROUNDS={rounds}", "-Prubato_linearity_logic.CODE_PASS=0",
         *(str(source) for source in LOGIC)], folder / "logic.iverilog.log")
    deck = string.Template(DECK.read_text()).substitute(
        SIGNOFF_HEADER=os.environ["SIGNOFF_HEADER"], SIGNOFF_NETLIST=os.environ["SIGNOFF_NETLIST"],
        ROOT=str(ROOT), LOGIC=str(logic))
    (folder / "agreement.sp").write_text(deck)

    # the kit's ngspice settings, one thread
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(pdk.read_text() + "\nset num_threads=1\nset norefvalue\nset numdgt=10\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "agreement.sp"], cwd=folder, env=environment,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log


def bisect_model(folder, rounds, params):
    """Record of the bisection around rubato_model with the given parameter file."""
    vvp = compile_logic(folder, rounds, "agreement_model_tb", [*MODEL_BENCH, *LOGIC, MODEL])
    log = folder / "record.log"
    run(["vvp", "-n", str(vvp), f"+params={params}", f"+seed={SEED}"], log, cwd=folder)
    return log.read_text()


def run_model(folder, rounds):
    """Parameters from the block simulations, then the bisection around rubato_model."""
    folder.mkdir(parents=True, exist_ok=True)
    run([sys.executable, str(PARAMS), str(folder)], folder / "model_params.log", cwd=ROOT)
    params = folder / "params.txt"
    if not params.is_file():
        raise AgreementError(f"{PARAMS.name} wrote no {params}")
    return bisect_model(folder, rounds, params)


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    rounds = rounds_of(DECK.read_text())
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AgreementError(f"{tool} is not on PATH")

    # the transistors take far longer, so the model runs meanwhile
    process, log = start_transistors(folder / "transistors", rounds)
    try:
        model_text = run_model(folder / "model", rounds)
    except BaseException:
        process.terminate()
        raise
    finally:
        process.wait()
        log.close()
    transistor_text = (folder / "transistors" / "run.log").read_text()
    if process.returncode != 0:
        raise AgreementError(f"ngspice failed ({process.returncode}), see transistors/run.log")
    trouble = _SPICE_ERROR.search(transistor_text)
    if trouble:
        raise AgreementError(f"ngspice reported: {trouble[0].strip()}")
    report(transistor_text, model_text)


def main(arguments):
    try:
        if arguments[:1] == ["compare"] and len(arguments) == 3:
            report(Path(arguments[1]).read_text(), Path(arguments[2]).read_text())
        elif not arguments:
            bench()
        else:
            raise AgreementError("usage: agreement.py [compare TRANSISTORS.log MODEL.log]")
    except (AgreementError, measure.MeasureError, OSError, KeyError, subprocess.SubprocessError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
