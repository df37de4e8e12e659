#!/usr/bin/env python3
"""Seq bench: the sequencer's self-checking bench around the timed model, and its reset test, in Icarus.

Prints failures and x_outputs. Works in $SIGNOFF_DIR or the folder given. Under signoff the model's
parameters are measured at the bench's corner; by hand they come from $WADI_PARAMS and $WADI_BITS.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# top module, its sources, the figure on its last line
BENCHES = [
    ("wadi_seq_tb", ["tb/wadi_seq_tb.sv", "model/wadi_macro.sv", "rtl/wadi_seq.sv"], "failures"),
    ("wadi_reset_tb", ["tb/wadi_reset_tb.sv", "rtl/wadi_seq.sv"], "x_outputs"),
]


def run_bench(top, sources, figure, folder, plusargs):
    """Compile and run one bench, and return its figure line, or stop with the reason."""
    program = folder / f"{top}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program)] + [str(ROOT / source) for source in sources],
        capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.exit(f"seq: {top} does not compile; see {folder / (top + '.compile.log')}")

    ran = subprocess.run(["vvp", "-n", str(program)] + plusargs, capture_output=True, text=True, cwd=folder)
    log = folder / f"{top}.log"
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        sys.exit(f"seq: {top} stopped with exit code {ran.returncode}; see {log}")

    lines = ran.stdout.strip().splitlines()
    if not lines or not re.fullmatch(rf"{figure} = \d+", lines[-1].strip()):
        sys.exit(f"seq: {top} did not end with '{figure} = N'; see {log}")
    return lines[-1].strip()


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not target:
        sys.exit("seq: give a folder, or run under signoff with $SIGNOFF_DIR set")
    folder = Path(target).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Under signoff the model's parameters are measured at the bench's corner, as in the model bench
    if os.environ.get("SIGNOFF_NETLIST") and not os.environ.get("WADI_PARAMS"):
        sys.path.insert(0, str(ROOT / "benches"))
        from model import measure_parameters
        corner = os.environ["SIGNOFF_CORNER"]
        seed = os.environ.get("SIGNOFF_SEED")
        os.environ["WADI_PARAMS"] = measure_parameters(
            str(folder), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner,
            int(seed) if seed else None, float(os.environ["SIGNOFF_VDD"]))[0]
        os.environ["WADI_BITS"] = str(ROOT / "model" / f"fingerprint_{corner}.txt")

    files = {}
    for name in ("WADI_PARAMS", "WADI_BITS"):
        if not os.environ.get(name):
            sys.exit(f"seq: ${name} is not set")
        files[name] = Path(os.environ[name])
        if not files[name].is_absolute():
            files[name] = Path.cwd() / files[name]
        if not files[name].is_file():
            sys.exit(f"seq: ${name} names no file: {files[name]}")
    plusargs = [f"+wadi_params={files['WADI_PARAMS']}", f"+wadi_bits={files['WADI_BITS']}"]

    for top, sources, figure in BENCHES:
        print(run_bench(top, sources, figure, folder, plusargs), flush=True)


if __name__ == "__main__":
    main()
