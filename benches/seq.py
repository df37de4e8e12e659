#!/usr/bin/env python3
"""Seq bench: the sequencer's self-checking bench around the timed model, its reset test, and its
enrollments with the model's cells flipping, in Icarus.

Prints failures and x_outputs, then for the enrollments with the committed test chances (enroll_case_*)
and with the corner's flip file (enroll_*) the columns masked in a first enrollment of every row and the
failed checks. Works in $SIGNOFF_DIR or the folder given. Under signoff the model's parameters are
measured at the bench's corner; by hand they come from $WADI_PARAMS, $WADI_BITS and $WADI_FLIPS.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MODEL_SOURCES = ["model/wadi_macro.sv", "rtl/wadi_seq.sv"]
FLIPS_CASE = ROOT / "tests" / "cases" / "model_flips.txt"


def compile_bench(top, sources, folder):
    """Compile one bench, and return its program, or stop with the reason."""
    program = folder / f"{top}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program)] + [str(ROOT / source) for source in sources],
        capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.exit(f"seq: {top} does not compile; see {folder / (top + '.compile.log')}")
    return program


def run_bench(program, log, figures, folder, plusargs):
    """Run one bench, and return the figures that its output ends with, in order, or stop with the reason."""
    ran = subprocess.run(["vvp", "-n", str(program)] + plusargs, capture_output=True, text=True, cwd=folder)
    log = folder / log
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        sys.exit(f"seq: {program.stem} stopped with exit code {ran.returncode}; see {log}")

    lines = [line.strip() for line in ran.stdout.strip().splitlines()][-len(figures):]
    values = []
    for figure, line in zip(figures, lines):
        match = re.fullmatch(rf"{figure} = (\d+)", line)
        if not match:
            sys.exit(f"seq: {program.stem} did not end with '{' '.join(name + ' = N' for name in figures)}'; "
                     f"see {log}")
        values.append(int(match.group(1)))
    if len(values) != len(figures):
        sys.exit(f"seq: {program.stem} printed too little; see {log}")
    return values


def given_file(name):
    if not os.environ.get(name):
        sys.exit(f"seq: ${name} is not set")
    path = Path(os.environ[name])
    if not path.is_absolute():
        path = Path.cwd() / path
    if not path.is_file():
        sys.exit(f"seq: ${name} names no file: {path}")
    return path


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
        os.environ.setdefault("WADI_FLIPS", str(ROOT / "model" / f"flips_{corner}.txt"))

    params, bits, flips = given_file("WADI_PARAMS"), given_file("WADI_BITS"), given_file("WADI_FLIPS")
    plusargs = [f"+wadi_params={params}", f"+wadi_bits={bits}"]

    program = compile_bench("wadi_seq_tb", ["tb/wadi_seq_tb.sv"] + MODEL_SOURCES, folder)
    failures, = run_bench(program, "wadi_seq_tb.log", ["failures"], folder, plusargs)
    print(f"failures = {failures}", flush=True)

    program = compile_bench("wadi_reset_tb", ["tb/wadi_reset_tb.sv", "rtl/wadi_seq.sv"], folder)
    x_outputs, = run_bench(program, "wadi_reset_tb.log", ["x_outputs"], folder, plusargs)
    print(f"x_outputs = {x_outputs}", flush=True)

    # Known answers from the committed chances, then the corner's own
    program = compile_bench("wadi_enroll_tb", ["tb/wadi_enroll_tb.sv"] + MODEL_SOURCES, folder)
    for prefix, chances in (("enroll_case", FLIPS_CASE), ("enroll", flips)):
        masked, failures = run_bench(program, f"{prefix}.log", ["masked", "failures"], folder,
                                     plusargs + [f"+wadi_flips={chances}"])
        print(f"{prefix}_masked = {masked}", flush=True)
        print(f"{prefix}_failures = {failures}", flush=True)


if __name__ == "__main__":
    main()
