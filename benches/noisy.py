#!/usr/bin/env python3
"""Noisy fingerprint bench: the fingerprint row with seeded device noise on the seeded cell."""

import math
import os
import random
import re
import statistics
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)
from fingerprint import BODY, COLUMN, deck, measures, wire_loads  # noqa: E402
from wadi.batch import printed, run_deck  # noqa: E402
from wadi.netlist import spice_number  # noqa: E402
from wadi.noise import flicker_share, gate_offset_sigma, tie_admittance, tie_capacitance  # noqa: E402
from wadi.noisy import BOLTZMANN, channel_amplitude, gamma, noisy_copy, sampled_charge, transistors  # noqa: E402
from wadi.stats import bit_of  # noqa: E402
from wadi.waves import column, read_wrdata  # noqa: E402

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
# the latter in the thermal plateau (flicker is below 10 MHz at every corner, the cell's poles above 10 GHz)
VBC_SHARE = 0.75
AC_FREQUENCY = 10e6
NOISE_FREQUENCY = 1e9

# Flicker sweep from below one over ten years to well past ff's band, four points a decade
SWEEP = "dec 4 1e-9 1e12"

# The kT/C sample lands as one charge pulse on each storage node, FREEZE_DELAY after the wordline's
# fall has ended. A pulse carries its amplitude times (width + edge).
FREEZE_DELAY = 0.5e-9
SAMPLE_EDGE = 20e-12
SAMPLE_WIDTH = 100e-12

# The frozen nodes sit near 0 V, where the storage node's capacitance is taken
FREEZE_LIMIT = 0.01

# Noise seeds sit far above the mismatch seeds, apart for every regeneration, and the kT/C sample
# and the flicker offsets draw from seeds of their own
NOISE_SEED_BASE = 7_000_000
SAMPLE_SEED_BASE = 8_000_000
OFFSET_SEED_BASE = 9_000_000
SEEDS_PER_SAMPLE = 64


def pulse(body, name):
    """Delay, rise, fall and width of a PULSE source of the fingerprint body."""
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+PULSE\(\s*\S+\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", body,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SystemExit(f"no PULSE source {name} in the fingerprint body")
    return [spice_number(text) for text in match.groups()]


def release_time(body):
    """End of the header's off pulse in the fingerprint body, where the row is released."""
    delay, rise, _, width = pulse(body, "Vbcsw")
    return delay + rise + width


def sample_time(body):
    """Where the kT/C sample lands: FREEZE_DELAY after the wordline's fall has ended."""
    delay, rise, fall, width = pulse(body, "Vwl")
    return delay + rise + width + fall + FREEZE_DELAY


def replace_line(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise SystemExit(f"expected one line matching {pattern!r} in the fingerprint body, found {count}")
    return changed


def noisy_body(body, release, sampled):
    """The fingerprint body with the seeded cell swapped for its noisy copy, a kT/C charge source on
    each of its storage nodes, and its measures as control commands with two more splits. A paused
    run would otherwise measure at the pause."""
    body = replace_line(body, rf"^({SEEDED}\s.*\s){CELL}\s*$", rf"\g<1>{NOISY_CELL}")
    kept, commands = [], []
    for line in body.splitlines():
        if re.match(r"\s*\.meas\b", line, re.IGNORECASE):
            commands.append(line.strip()[1:])
        else:
            kept.append(line)
    kept += ["* the seeded cell's split from the release on, which ends the noise window",
             f"Bdecided decided 0 V=abs(v({SEEDED}.q)-v({SEEDED}.qb))*(time>{release:.4e})", ".save v(decided)",
             "* kT/C charge on each storage node once the wordline is off, set for each regeneration"]
    kept += [f"Isample_{node} 0 {SEEDED}.{node} PULSE(0 0 {sampled:.4e} {SAMPLE_EDGE:g} {SAMPLE_EDGE:g} "
             f"{SAMPLE_WIDTH:g} 1)" for node in ("q", "qb")]
    commands += [f"meas tran q_release find v({SEEDED}.q) at={release:.4e}",
                 f"meas tran qb_release find v({SEEDED}.qb) at={release:.4e}",
                 f"meas tran noise_end when v(decided)={DECIDED} cross=1"]
    return "\n".join(kept) + "\n", commands


def sizing_body(body):
    """The fingerprint body held at the metastable point.

    Only sources change, and every instance stays in its place, so every device keeps the
    mismatch draw it has in the noisy deck. Q and QB of the seeded cell are tied through Vtie,
    and Iq and Iqb give the tie's gain from a current on either node. Rhold and Lhold hold both
    nodes at 0 V once Rhold is closed, and at 10 MHz the choke is open."""
    body = replace_line(body, r"^(Vbcsw\s+\S+\s+\S+)\s.*$", r"\1 {vdd}")
    body = replace_line(body, r"^(Vblgnd\s+\S+\s+\S+)\s.*$", r"\1 {vdd}")
    body = replace_line(body, r"^(Vwl\s+\S+\s+\S+)\s.*$", r"\1 0")
    kept = [line for line in body.splitlines() if not re.match(r"\s*\.(ic|meas|save)\b", line, re.IGNORECASE)]
    kept += ["* metastable point: header off, VBC forced, Q and QB tied",
             f"Vmeta vbc 0 {{{VBC_SHARE}*vdd}}",
             f"Vtie {SEEDED}.q {SEEDED}.qb dc 0 ac 1",
             "Htie tie_sense 0 Vtie 1",
             f"Iq 0 {SEEDED}.q dc 0 ac 0",
             f"Iqb 0 {SEEDED}.qb dc 0 ac 0",
             "* the frozen nodes' bias, held at DC through a choke that the sizing closes",
             f"Rhold {SEEDED}.q hold 1e15",
             "Lhold hold 0 1e6"]
    return "\n".join(kept) + "\n"


def device_name(instance, model):
    """ngspice's name of a kit device of the seeded cell, as its .noise vectors carry it."""
    return f"m.{SEEDED}.{instance}.m{model.lower()}"


def latch_devices(devices):
    """The devices gated by a storage node; the access devices, gated by the wordline, are off."""
    return [device for device in devices if device[2].lower() in ("q", "qb")]


def sizing_deck(header, netlist, loads, body_path, devices):
    params = " ".join(f"{name}={farads:.4e}" for name, farads in loads.items())
    names = {instance: device_name(instance, model) for instance, *_, model in devices}
    latch = {device[0] for device in latch_devices(devices)}

    def analysis(tag):
        lines = ["op"]
        for instance, name in names.items():
            lines += [f"let gm_{instance} = @{name}[gm]", f"print gm_{instance}",
                      f"let current_{instance} = @{name}[id]", f"print current_{instance}"]
        lines += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", "let tie = i(Vtie)",
                  "let tie_g = real(tie)", "let tie_b = imag(tie)", "print tie_g tie_b"]
        lines += [f"noise v(tie_sense) Iq lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
                  "let gain_q = onoise_spectrum / inoise_spectrum", "print gain_q",
                  "let tie_density = onoise_spectrum^2", "print tie_density"]
        lines += [f"let id_{instance} = onoise.{name}.id\nprint id_{instance}" for instance, name in names.items()]
        lines += [f"noise v(tie_sense) Iqb lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
                  "let gain_qb = onoise_spectrum / inoise_spectrum", "print gain_qb"]
        # The sweep leaves its integrated noise current, and the spectra sit in the plot before it
        vectors = " ".join(f"onoise.{name}.1overf onoise.{name}.id" for instance, name in names.items()
                           if instance in latch)
        lines += [f"noise v(tie_sense) Iq {SWEEP} 1", "setplot previous", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata flicker_{tag}.txt {vectors}"]
        # The storage node's capacitance as the wordline's fall leaves it: nodes, VBC and wordline at 0 V.
        # At the metastable point the pull-downs' inverted channels add about 1.5 fF that the
        # frozen node does not have.
        lines += ["alter @vmeta[dc] = 0", "alter @rhold[resistance] = 1", "op",
                  f"let freeze_q = v({SEEDED}.q)", "print freeze_q",
                  f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", "let freeze_b = imag(i(Vtie))", "print freeze_b"]
        return "\n".join(lines)

    # KLU breaks .noise, so this deck goes back to the default solver. The reset before the second
    # condition puts Vmeta and Rhold back as the deck has them.
    return f"""* wadi-print noisy bench: the seeded cell at its metastable point
.include {header}
.include {netlist}
.option sparse
.param {params}
.include {body_path}
.control
set num_threads=1
{analysis("corner")}
echo "corner_done"
alterparam vdd=1.8
reset
set temp=27
option temp=27
{analysis("nominal")}
echo "nominal_done"
quit
.endc
.end
"""


def sources(log, devices, kelvin, flicker_path):
    """The sizing of one condition from its op, .noise and flicker sweep, by name: each latch
    device's drain current density (found, with its current) and gamma at the metastable point, the
    regeneration time constant tau there, the storage node's capacitance as the wordline's fall
    leaves it, each latch device's gate offset sigma that carries its flicker up to the latch's
    band, and the flicker's share of the variance at the decision against the thermal one."""
    gains = {"q": printed(log, "gain_q"), "qb": printed(log, "gain_qb")}
    latch = latch_devices(devices)
    sweep = read_wrdata(flicker_path)
    frequencies = column(sweep, "frequency")
    conductance, capacitance = tie_admittance(printed(log, "tie_g"), printed(log, "tie_b"), AC_FREQUENCY)
    tau = capacitance / conductance
    found, gammas, offsets = {}, {}, {}
    tie_flicker = [0.0] * len(frequencies)
    for instance, drain, _, source, _, model in latch:
        flicker = column(sweep, f"onoise.{device_name(instance, model)}.1overf")
        thermal = column(sweep, f"onoise.{device_name(instance, model)}.id")
        side = {drain.lower(), source.lower()} & set(gains)
        if len(side) != 1:
            raise SystemExit(f"{instance} does not sit on exactly one of Q and QB")
        # The tie carries each channel's noise through its side's gain, which the .noise run
        # measures from a unit current on that node.
        drain_density = (printed(log, f"id_{instance}") / gains[side.pop()]) ** 2
        gm = printed(log, f"gm_{instance}")
        gammas[instance] = gamma(drain_density, gm, kelvin)
        found[instance] = (drain_density, printed(log, f"current_{instance}"))
        # Flicker and thermal noise share the channel's path to the tie, so their ratio there is
        # the ratio at the drain.
        if min(thermal) <= 0:
            raise SystemExit(f"{instance} has no thermal noise in the flicker sweep")
        drain_flicker = [drain_density * (part / whole) ** 2 for part, whole in zip(flicker, thermal)]
        offsets[instance] = gate_offset_sigma(frequencies, drain_flicker, gm, tau)
        tie_flicker = [total + density * density for total, density in zip(tie_flicker, flicker)]
    freeze = printed(log, "freeze_q")
    if abs(freeze) > FREEZE_LIMIT:
        raise SystemExit(f"the storage nodes sit at {freeze:.3f} V where their capacitance is taken, not near 0 V")
    return {"found": found, "gammas": gammas, "tau": tau, "offsets": offsets,
            "capacitance": tie_capacitance(printed(log, "freeze_b"), AC_FREQUENCY),
            "share": flicker_share(frequencies, tie_flicker, printed(log, "tie_density"), tau)}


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


def draws(base, seed, index, count):
    """COUNT unit normal draws of one regeneration, from a seed of their own."""
    generator = random.Random(base + SEEDS_PER_SAMPLE * seed + index)
    return [generator.gauss(0, 1) for _ in range(count)]


def held(charge, sampled, offsets, seed, index):
    """alter lines that set one regeneration's kT/C sample, a charge of sigma CHARGE on each storage
    node, and its gate offsets, OFFSETS sigmas by latch device, held from the sample to the end.

    An offset present from the start changes the step sequence through the wordline's fall, whose
    charge injection the 0.25 ns largest step resolves to a few mV only (6 mV in one fs run), so the
    offsets step on with the sample. Until then the latch devices are off and the nodes sit on
    the access devices, and with 10 ps steps the offsets moved nothing before it."""
    amplitude = charge / (SAMPLE_WIDTH + SAMPLE_EDGE)
    lines = [f"alter @isample_{node}[pulse] = [ 0 {amplitude * draw:.6e} {sampled:.4e} {SAMPLE_EDGE:g} "
             f"{SAMPLE_EDGE:g} {SAMPLE_WIDTH:g} 1 ]"
             for node, draw in zip(("q", "qb"), draws(SAMPLE_SEED_BASE, seed, index, 2))]
    lines += [f"alter @v.{SEEDED}.v{instance}_offset[pulse] = [ 0 {sigma * draw:.6e} {sampled:.4e} {SAMPLE_EDGE:g} "
              f"{SAMPLE_EDGE:g} 1 2 ]"
              for (instance, sigma), draw in zip(offsets.items(), draws(OFFSET_SEED_BASE, seed, index, len(offsets)))]
    return lines


def regeneration(tran, found, seed, step, delay, end, commands, marker, settings):
    """One noisy regeneration. A trrandom source sets a breakpoint at every step until the run
    ends, so the run is paused where the noise window closes and every source is turned off."""
    lines = settings + switch(found, True, step, delay)
    lines += [f"setseed {seed}", f"stop when v(decided) > {DECIDED}", f"stop when time > {end:.4e}", tran]
    lines += switch(found, False, step, delay) + ["delete all", "resume"]
    return lines + commands + [f'echo "{marker}"']


def size(folder, header, netlist, body, loads, temp):
    """The netlist's text, its latch devices, and the sizing at the corner and at 1.8 V, 27 C, each
    taken at the seeded cell's own metastable point."""
    with open(netlist) as handle:
        text = handle.read()
    devices = transistors(text, CELL)
    sizing_path = os.path.join(folder, "sizing.cir")
    with open(sizing_path, "w") as handle:
        handle.write(sizing_body(body))
    log = run_deck(folder, "sizing", sizing_deck(header, netlist, loads, sizing_path, devices), "nominal_done")
    check_log(log, "sizing")
    corner_log, nominal_log = log.split("corner_done", 1)
    corner = sources(corner_log, devices, temp + 273.15, os.path.join(folder, "flicker_corner.txt"))
    nominal = sources(nominal_log, devices, 300.15, os.path.join(folder, "flicker_nominal.txt"))
    return text, latch_devices(devices), corner, nominal


def noisy_files(folder, header, netlist, text, latch, body, loads, amplitudes):
    """Writes the noisy copy of the seeded cell with the corner's channel scales, and the body that
    places it. Returns the deck's preamble, its tran line, the switch to 1.8 V, 27 C and the measures."""
    cells_path = os.path.join(folder, "noisy_cells.spice")
    parameters = ["noise_step=1", "noise_delay=1"] + [f"noise_{name}={value:.6e}" for name, value in amplitudes.items()]
    with open(cells_path, "w") as handle:
        handle.write(f".include {netlist}\n")
        handle.write(noisy_copy(text, CELL, NOISY_CELL, {instance: f"noise_{instance}" for instance in amplitudes},
                                [device[0] for device in latch]))
        handle.write(f".param {' '.join(parameters)}\n")
    body_path = os.path.join(folder, "noisy.cir")
    noisy_text, commands = noisy_body(body, release_time(body), sample_time(body))
    with open(body_path, "w") as handle:
        handle.write(noisy_text)
    preamble, tran, to_nominal = fingerprint_control(deck(header, cells_path, loads))
    if f".include {BODY}" not in preamble:
        raise SystemExit("the fingerprint deck no longer includes its body")
    return preamble.replace(f".include {BODY}", f".include {body_path}"), tran, to_nominal, commands


def regenerate(folder, header, netlist, body, loads, vdd, temp, seed, runs=2, scale=1.0, step=None, sample=True):
    """Sizes the sources, runs the noisy deck and returns its figures by name, in print order.
    Without STEP, the held step is STEP_PS or a fifth of the regeneration time constant. Without
    SAMPLE, the regenerations carry no kT/C sample."""
    if not 1 <= runs < SEEDS_PER_SAMPLE or scale < 0 or step is not None and step <= 0:
        raise SystemExit(f"noise_runs {runs}, noise_scale {scale} or noise step {step} out of range")
    text, latch, corner, nominal = size(folder, header, netlist, body, loads, temp)
    tau, nominal_tau = corner["tau"], nominal["tau"]
    if step is None:
        step = min(STEP_PS * 1e-12, min(tau, nominal_tau) / 5)
    if step > min(tau, nominal_tau) / 5:
        raise SystemExit(f"a step of {step * 1e12:.1f} ps is over a fifth of the regeneration time constant")
    found = {name: scale * channel_amplitude(*value, step) for name, value in corner["found"].items()}
    nominal_found = {name: scale * channel_amplitude(*value, step) for name, value in nominal["found"].items()}

    # Samples change half a step off the body's edges: a sample that changes on a PULSE corner
    # can stall the step there.
    release, sampled = release_time(body), sample_time(body)
    delay, end = release - LEAD + step / 2, release + WINDOW
    preamble, tran, to_nominal, commands = noisy_files(folder, header, netlist, text, latch, body, loads, found)

    # The charge and offset sigmas of each condition, scaled with the noise
    kelvins = {"corner": temp + 273.15, "nominal": 300.15}
    charges, offsets = {}, {}
    for name, sizing in (("corner", corner), ("nominal", nominal)):
        charges[name] = scale * sample * sampled_charge(sizing["capacitance"], kelvins[name])
        offsets[name] = {instance: scale * sigma for instance, sigma in sizing["offsets"].items()}

    # A noiseless regeneration at the corner, RUNS noisy ones, and a noisy one at 1.8 V, 27 C,
    # each with its own noise seed. setseed reseeds the noise only: the mismatch was drawn when
    # the deck was read, and alterparam and reset keep it.
    seeds = [NOISE_SEED_BASE + SEEDS_PER_SAMPLE * seed + index for index in range(runs + 1)]
    lines = [".control", "set num_threads=1"] + switch(found, False, step, delay)
    lines += [tran] + commands + ['echo "noiseless_done"']
    for index in range(runs):
        settings = held(charges["corner"], sampled, offsets["corner"], seed, index)
        lines += regeneration(tran, found, seeds[index], step, delay, end, commands, f"corner_{index}_done", settings)
    lines += [f"alterparam noise_{name}={value:.6e}" for name, value in nominal_found.items()]
    settings = held(charges["nominal"], sampled, offsets["nominal"], seed, runs)
    lines += to_nominal + regeneration(tran, nominal_found, seeds[runs], step, delay, end, commands, "nominal_done",
                                       settings)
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
    figures["node_c_ff"] = 1e15 * corner["capacitance"]
    figures["sample_split_mv"] = 1000 * math.sqrt(2) * charges["corner"] / corner["capacitance"]
    figures["flicker_share"] = corner["share"]
    sigmas = offsets["corner"].values()
    figures["flicker_offset_mv"] = 1000 * math.sqrt(statistics.fmean(sigma ** 2 for sigma in sigmas))
    for instance, value in corner["gammas"].items():
        figures[f"gamma_{instance}"] = value
    return figures


def release_splits(folder, header, netlist, body, loads, temp, seed, runs):
    """The seeded cell's split at release over RUNS short runs at the corner that stop there, each
    with its own kT/C sample and no other noise, and the spread sqrt(2kT/C) that the sample should
    give. Also the split just after the sample lands, before the isolate window has acted on it."""
    text, latch, corner, _ = size(folder, header, netlist, body, loads, temp)
    release, sampled = release_time(body), sample_time(body)
    preamble, tran, _, _ = noisy_files(folder, header, netlist, text, latch, body, loads,
                                       {instance: 0.0 for instance in corner["found"]})
    words = tran.split()
    if len(words) < 3:
        raise SystemExit(f"cannot shorten {tran!r}")
    short = " ".join(words[:2] + [f"{release:.4e}"] + words[3:])
    landed = sampled + 2 * SAMPLE_EDGE + SAMPLE_WIDTH + 0.3e-9
    kelvin = temp + 273.15
    charge = sampled_charge(corner["capacitance"], kelvin)
    lines = [".control", "set num_threads=1"] + switch(corner["found"], False, 1, 1)
    for index in range(runs):
        lines += held(charge, sampled, {}, seed, index) + [short]
        lines += [f"meas tran {node}_{name} find v({SEEDED}.{node}) at={time:.4e}"
                  for name, time in (("release", release), ("landed", landed)) for node in ("q", "qb")]
        lines += ["destroy all", f'echo "short_{index}_done"']
    lines += ["quit", ".endc", ".end"]
    log = run_deck(folder, "short", preamble + "\n.option sparse\n" + "\n".join(lines) + "\n", f"short_{runs - 1}_done")
    check_log(log, "short")
    at_release, at_landing = [], []
    for index in range(runs):
        part, log = log.split(f"short_{index}_done", 1)
        at_release.append(printed(part, "q_release") - printed(part, "qb_release"))
        at_landing.append(printed(part, "q_landed") - printed(part, "qb_landed"))
    return at_release, at_landing, math.sqrt(2 * BOLTZMANN * kelvin / corner["capacitance"])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(BODY) as handle:
        body = handle.read()
    step = os.environ.get("SIGNOFF_NOISE_STEP_PS")
    figures = regenerate(folder, os.environ["SIGNOFF_HEADER"], netlist, body, wire_loads(netlist),
                         float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                         int(os.environ["SIGNOFF_SEED"]), int(float(os.environ.get("SIGNOFF_NOISE_RUNS", "2"))),
                         float(os.environ.get("SIGNOFF_NOISE_SCALE", "1")), step and 1e-12 * float(step),
                         float(os.environ.get("SIGNOFF_NOISE_SAMPLE", "1")) != 0)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
