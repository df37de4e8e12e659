#!/usr/bin/env python3
"""Noisy fingerprint bench: the fingerprint row with seeded channel noise on the seeded cell."""

import os
import re
import statistics
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)
from fingerprint import BODY, COLUMN, deck, measures, wire_loads  # noqa: E402
from wadi.batch import printed, run_deck  # noqa: E402
from wadi.netlist import spice_number  # noqa: E402
from wadi.noise import tie_admittance  # noqa: E402
from wadi.noisy import channel_amplitude, gamma, noisy_copy, transistors  # noqa: E402
from wadi.stats import bit_of  # noqa: E402

CELL = "wadi_cell"
NOISY_CELL = "wadi_cell_noisy"
SEEDED = f"x{COLUMN}"

# Noise starts 1 ns before release and stops once the cell has decided, when its split passes
# DECIDED, or at the latest WINDOW after release
LEAD = 1e-9
DECIDED = 0.3
WINDOW = 20e-9

# Held-sample step, or a fifth of the regeneration time constant where that is shorter (ff). The
# split 1 ns after release spreads alike at 5, 10 and 20 ps at tt.
STEP_PS = 20

# The metastable point, and frequencies for the tie's admittance and for its current's density,
# the latter in the thermal plateau (flicker is below 100 MHz at tt, the cell's poles above 10 GHz)
VBC_SHARE = 0.75
AC_FREQUENCY = 10e6
NOISE_FREQUENCY = 1e9

# Noise seeds sit far above the mismatch seeds, apart for every regeneration
NOISE_SEED_BASE = 7_000_000
SEEDS_PER_SAMPLE = 64


def release_time(body):
    """End of the header's off pulse in the fingerprint body, where the row is released."""
    match = re.search(r"^Vbcsw\s+\S+\s+\S+\s+PULSE\(\s*\S+\s+\S+\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)", body,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SystemExit("no PULSE source Vbcsw in the fingerprint body")
    return sum(spice_number(text) for text in match.groups())


def replace_line(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise SystemExit(f"expected one line matching {pattern!r} in the fingerprint body, found {count}")
    return changed


def noisy_body(body, release):
    """The fingerprint body with the seeded cell swapped for its noisy copy, and its measures as
    control commands with two more splits. A paused run would otherwise measure at the pause."""
    body = replace_line(body, rf"^({SEEDED}\s.*\s){CELL}\s*$", rf"\g<1>{NOISY_CELL}")
    kept, commands = [], []
    for line in body.splitlines():
        if re.match(r"\s*\.meas\b", line, re.IGNORECASE):
            commands.append(line.strip()[1:])
        else:
            kept.append(line)
    kept += ["* the seeded cell's split from the release on, which ends the noise window",
             f"Bdecided decided 0 V=abs(v({SEEDED}.q)-v({SEEDED}.qb))*(time>{release:.4e})", ".save v(decided)"]
    commands += [f"meas tran q_release find v({SEEDED}.q) at={release:.4e}",
                 f"meas tran qb_release find v({SEEDED}.qb) at={release:.4e}",
                 f"meas tran noise_end when v(decided)={DECIDED} cross=1"]
    return "\n".join(kept) + "\n", commands


def sizing_body(body):
    """The fingerprint body held at the metastable point.

    Only sources change, and every instance stays in its place, so every device keeps the
    mismatch draw it has in the noisy deck. Q and QB of the seeded cell are tied through Vtie,
    and Iq and Iqb give the tie's gain from a current on either node."""
    body = replace_line(body, r"^(Vbcsw\s+\S+\s+\S+)\s.*$", r"\1 {vdd}")
    body = replace_line(body, r"^(Vblgnd\s+\S+\s+\S+)\s.*$", r"\1 {vdd}")
    body = replace_line(body, r"^(Vwl\s+\S+\s+\S+)\s.*$", r"\1 0")
    kept = [line for line in body.splitlines() if not re.match(r"\s*\.(ic|meas|save)\b", line, re.IGNORECASE)]
    kept += ["* metastable point: header off, VBC forced, Q and QB tied",
             f"Vmeta vbc 0 {{{VBC_SHARE}*vdd}}",
             f"Vtie {SEEDED}.q {SEEDED}.qb dc 0 ac 1",
             "Htie tie_sense 0 Vtie 1",
             f"Iq 0 {SEEDED}.q dc 0 ac 0",
             f"Iqb 0 {SEEDED}.qb dc 0 ac 0"]
    return "\n".join(kept) + "\n"


def sizing_deck(header, netlist, loads, body_path, devices):
    params = " ".join(f"{name}={farads:.4e}" for name, farads in loads.items())
    lines = ["op"]
    for instance, *_, model in devices:
        device = f"@m.{SEEDED}.{instance}.m{model.lower()}"
        lines += [f"let gm_{instance} = {device}[gm]", f"print gm_{instance}",
                  f"let current_{instance} = {device}[id]", f"print current_{instance}"]
    lines += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", "let tie = i(Vtie)",
              "let tie_g = real(tie)", "let tie_b = imag(tie)", "print tie_g tie_b"]
    lines += [f"noise v(tie_sense) Iq lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
              "let gain_q = onoise_spectrum / inoise_spectrum", "print gain_q"]
    lines += [f"let id_{instance} = onoise.m.{SEEDED}.{instance}.m{model.lower()}.id\nprint id_{instance}"
              for instance, *_, model in devices]
    lines += [f"noise v(tie_sense) Iqb lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
              "let gain_qb = onoise_spectrum / inoise_spectrum", "print gain_qb"]
    analysis = "\n".join(lines)
    # KLU breaks .noise, so this deck goes back to the default solver
    return f"""* wadi-print noisy bench: the seeded cell at its metastable point
.include {header}
.include {netlist}
.option sparse
.param {params}
.include {body_path}
.control
set num_threads=1
{analysis}
echo "corner_done"
alterparam vdd=1.8
reset
set temp=27
option temp=27
{analysis}
echo "nominal_done"
quit
.endc
.end
"""


def sources(log, devices, kelvin):
    """Drain current density and current of each latch device at the metastable point, from one
    condition's op and .noise, with its gamma, and the regeneration time constant. The access
    devices, gated by the wordline, are off and get no source."""
    gains = {"q": printed(log, "gain_q"), "qb": printed(log, "gain_qb")}
    found, gammas = {}, {}
    for instance, drain, gate, source, _, _ in devices:
        if gate.lower() not in gains:
            continue
        side = {drain.lower(), source.lower()} & set(gains)
        if len(side) != 1:
            raise SystemExit(f"{instance} does not sit on exactly one of Q and QB")
        # The tie carries each channel's noise through its side's gain, which the .noise run
        # measures from a unit current on that node.
        drain_density = (printed(log, f"id_{instance}") / gains[side.pop()]) ** 2
        gammas[instance] = gamma(drain_density, printed(log, f"gm_{instance}"), kelvin)
        found[instance] = (drain_density, printed(log, f"current_{instance}"))
    conductance, capacitance = tie_admittance(printed(log, "tie_g"), printed(log, "tie_b"), AC_FREQUENCY)
    return found, gammas, capacitance / conductance


def check_log(log, name):
    for line in log.splitlines():
        if line.startswith("Error") or "has no AC value" in line or "failed!" in line or "aborted" in line:
            raise SystemExit(f"{name}: {line.strip()}")


def fingerprint_control(text):
    """The preamble, the tran line and the switch to 1.8 V, 27 C of the fingerprint deck."""
    lines = text.splitlines()
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    marks = [index for index, line in enumerate(lines) if line.strip() == 'echo "corner_done"']
    if len(trans) != 2 or len(marks) != 1 or not trans[0] < marks[0] < trans[1]:
        raise SystemExit("the fingerprint deck no longer runs one tran at the corner and one at 1.8 V, 27 C")
    if lines[trans[0]] != lines[trans[1]]:
        raise SystemExit("the fingerprint deck's two tran lines differ")
    return "\n".join(lines[:lines.index(".control")]), lines[trans[0]], lines[marks[0] + 1:trans[1]]


def switch(found, on, step, delay):
    """alter lines that turn every source on, or off with a step and delay of 1 s, which ends its
    breakpoints as well as its noise."""
    vector = f"2 {step:.4e} {delay:.4e} 1 0" if on else "2 1 1 0 0"
    return [f"alter @v.{SEEDED}.v{instance}_noise[trrandom] = [ {vector} ]" for instance in found]


def regeneration(tran, found, seed, step, delay, end, commands, marker):
    """One noisy regeneration. A trrandom source sets a breakpoint at every step until the run
    ends, so the run is paused where the noise window closes and every source is turned off."""
    lines = switch(found, True, step, delay)
    lines += [f"setseed {seed}", f"stop when v(decided) > {DECIDED}", f"stop when time > {end:.4e}", tran]
    lines += switch(found, False, step, delay) + ["delete all", "resume"]
    return lines + commands + [f'echo "{marker}"']


def regenerate(folder, header, netlist, body, loads, vdd, temp, seed, runs=2, scale=1.0, step=None):
    """Sizes the sources, runs the noisy deck and returns its figures by name, in print order.
    Without STEP, the held step is STEP_PS or a fifth of the regeneration time constant."""
    if not 1 <= runs < SEEDS_PER_SAMPLE or scale < 0 or step is not None and step <= 0:
        raise SystemExit(f"noise_runs {runs}, noise_scale {scale} or noise step {step} out of range")
    with open(netlist) as handle:
        text = handle.read()
    devices = transistors(text, CELL)
    release = release_time(body)

    # Sources sized at the seeded cell's own metastable point, at the corner and at 1.8 V, 27 C
    sizing_path = os.path.join(folder, "sizing.cir")
    with open(sizing_path, "w") as handle:
        handle.write(sizing_body(body))
    log = run_deck(folder, "sizing", sizing_deck(header, netlist, loads, sizing_path, devices), "nominal_done")
    check_log(log, "sizing")
    corner_log, nominal_log = log.split("corner_done", 1)
    corner, gammas, tau = sources(corner_log, devices, temp + 273.15)
    nominal, _, nominal_tau = sources(nominal_log, devices, 300.15)
    if step is None:
        step = min(STEP_PS * 1e-12, min(tau, nominal_tau) / 5)
    if step > min(tau, nominal_tau) / 5:
        raise SystemExit(f"a step of {step * 1e12:.1f} ps is over a fifth of the regeneration time constant")
    found = {name: scale * channel_amplitude(*value, step) for name, value in corner.items()}
    nominal = {name: scale * channel_amplitude(*value, step) for name, value in nominal.items()}

    # Samples change half a step off the body's edges: a sample that changes on a PULSE corner
    # can stall the step there.
    delay, end = release - LEAD + step / 2, release + WINDOW

    # The noisy copy of the seeded cell with the corner's scales, and the body that places it
    cells_path = os.path.join(folder, "noisy_cells.spice")
    parameters = ["noise_step=1", "noise_delay=1"] + [f"noise_{name}={value:.6e}" for name, value in found.items()]
    with open(cells_path, "w") as handle:
        handle.write(f".include {netlist}\n")
        handle.write(noisy_copy(text, CELL, NOISY_CELL, {instance: f"noise_{instance}" for instance in found}))
        handle.write(f".param {' '.join(parameters)}\n")
    body_path = os.path.join(folder, "noisy.cir")
    noisy_text, commands = noisy_body(body, release)
    with open(body_path, "w") as handle:
        handle.write(noisy_text)

    # A noiseless regeneration at the corner, RUNS noisy ones, and a noisy one at 1.8 V, 27 C,
    # each with its own noise seed. setseed reseeds the noise only: the mismatch was drawn when
    # the deck was read, and alterparam and reset keep it.
    preamble, tran, to_nominal = fingerprint_control(deck(header, cells_path, loads))
    if f".include {BODY}" not in preamble:
        raise SystemExit("the fingerprint deck no longer includes its body")
    preamble = preamble.replace(f".include {BODY}", f".include {body_path}")
    seeds = [NOISE_SEED_BASE + SEEDS_PER_SAMPLE * seed + index for index in range(runs + 1)]
    lines = [".control", "set num_threads=1"] + switch(found, False, step, delay)
    lines += [tran] + commands + ['echo "noiseless_done"']
    for index in range(runs):
        lines += regeneration(tran, found, seeds[index], step, delay, end, commands, f"corner_{index}_done")
    lines += [f"alterparam noise_{name}={value:.6e}" for name, value in nominal.items()]
    lines += to_nominal + regeneration(tran, nominal, seeds[runs], step, delay, end, commands, "nominal_done")
    lines += ["quit", ".endc", ".end"]
    # KLU stalls on the current-controlled sources at the release edge, so this deck uses the default solver
    log = run_deck(folder, "noisy", preamble + "\n.option sparse\n" + "\n".join(lines) + "\n", "nominal_done")
    check_log(log, "noisy")

    results, parts = [], []
    for marker in ["noiseless_done"] + [f"corner_{index}_done" for index in range(runs)] + ["nominal_done"]:
        part, log = log.split(marker, 1)
        parts.append(part)
        result = measures(part, marker)
        for name in ("q_release", "qb_release"):
            result[name] = printed(part, name)
        results.append(result)
    noiseless, noisy, reference = results[0], results[1:-1], results[-1]

    split = lambda result, name: result[f"q_{name}"] - result[f"qb_{name}"]
    bit = bit_of(noiseless["q_settled"], noiseless["qb_settled"], vdd)
    bits = [bit_of(result["q_settled"], result["qb_settled"], vdd) for result in noisy]
    reference_bit = bit_of(reference["q_settled"], reference["qb_settled"], 1.8)
    figures = {
        "flip": sum(noisy_bit != reference_bit for noisy_bit in bits) / runs,
        "bit": bit,
        "runs": runs,
        "flip_probability": sum(noisy_bit != bit for noisy_bit in bits) / runs,
        "ones": sum(bits),
        "release_shift_mv": 1000 * max(abs(split(result, "release") - split(noiseless, "release")) for result in noisy),
        "decided_ns": 1e9 * (max(printed(part, "noise_end") for part in parts[1:]) - release),
        "split_mv": 1000 * split(noiseless, "early"),
    }
    if runs > 1:
        figures["split_spread_mv"] = 1000 * statistics.stdev(split(result, "early") for result in noisy)
    figures["tau_ps"] = 1e12 * tau
    figures["step_ps"] = 1e12 * step
    for instance, value in gammas.items():
        figures[f"gamma_{instance}"] = value
    return figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(BODY) as handle:
        body = handle.read()
    step = os.environ.get("SIGNOFF_NOISE_STEP_PS")
    figures = regenerate(folder, os.environ["SIGNOFF_HEADER"], netlist, body, wire_loads(netlist),
                         float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                         int(os.environ["SIGNOFF_SEED"]), int(float(os.environ.get("SIGNOFF_NOISE_RUNS", "2"))),
                         float(os.environ.get("SIGNOFF_NOISE_SCALE", "1")), step and 1e-12 * float(step))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
