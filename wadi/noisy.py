"""Device noise in a transient: seeded trrandom channel noise in a copy of an extracted cell."""

import math
import re

from .netlist import NetlistError, subcircuit

BOLTZMANN = 1.380649e-23


def held_sigma(density, step):
    """Sigma of held Gaussian samples whose one-sided low-frequency density is DENSITY."""
    if density < 0 or step <= 0:
        raise ValueError(f"density {density} must not be negative and step {step} must be positive")
    return math.sqrt(density / (2 * step))


def held_density(sigma, step):
    """One-sided low-frequency density of samples of SIGMA, each held for STEP."""
    if sigma < 0 or step <= 0:
        raise ValueError(f"sigma {sigma} must not be negative and step {step} must be positive")
    return 2 * sigma * sigma * step


def gamma(drain_density, gm, kelvin):
    """Excess noise factor of a channel whose drain current density is 4kT gamma gm."""
    if gm <= 0 or kelvin <= 0:
        raise ValueError(f"gm {gm} and temperature {kelvin} must be positive")
    return drain_density / (4 * BOLTZMANN * kelvin * gm)


def channel_amplitude(drain_density, current, step):
    """Scale c of a channel noise current c sqrt(|Id|) u, with u unit samples held for STEP, whose
    density is DRAIN_DENSITY at the drain current CURRENT."""
    if current == 0:
        raise ValueError("no drain current to scale the noise by")
    return held_sigma(drain_density / abs(current), step)


def sampled_charge(capacitance, kelvin):
    """Sigma of the charge that a node of CAPACITANCE keeps when its conducting switch opens, sqrt(kT C),
    so that its voltage spreads by sqrt(kT / C)."""
    if capacitance <= 0 or kelvin <= 0:
        raise ValueError(f"capacitance {capacitance} and temperature {kelvin} must be positive")
    return math.sqrt(BOLTZMANN * kelvin * capacitance)


def transistors(text, name):
    """Kit transistors of a subcircuit as (instance, drain, gate, source, bulk, model), in order."""
    _, body = subcircuit(text, name)
    found = []
    for words in body:
        if words[0][0].lower() not in "xm" or len(words) < 6:
            continue
        if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", words[5].lower()):
            found.append((words[0].lower(), *words[1:5], words[5]))
    if not found:
        raise NetlistError(f"no transistors in {name}")
    return found


def noisy_copy(text, name, copy, sources, offsets=()):
    """A copy of subcircuit NAME as COPY, with seeded channel noise across some of its transistors.

    SOURCES maps an instance to the parameter of its scale c. The noise is a current
    c sqrt(|Id|) u from drain to source, where u is a trrandom source of unit samples (its step and
    delay from the parameters noise_step and noise_delay). Its density follows the drain current,
    as 4kT gamma gm does in weak inversion, so a device that is off injects nothing. A floor of
    1 pA under |Id| keeps the square root smooth where the current changes sign. The current is
    read by a 0 V source that carries the device alone, and every card stays in its place, so the
    copy draws its mismatch exactly as the original.

    Each instance in OFFSETS also gets a source V<instance>_offset between its gate net and its gate,
    a PULSE at 0 V, which the bench sets to step to a constant offset and hold it.
    """
    header, body = subcircuit(text, name)
    wanted = {instance.lower(): parameter for instance, parameter in sources.items()}
    shifted = {instance.lower() for instance in offsets}
    lines = [" ".join([header[0], copy] + header[2:])]
    for words in body:
        instance = words[0].lower()
        if instance in shifted:
            shifted.remove(instance)
            lines.append(f"V{instance}_offset {words[2]} {instance}_gate PULSE(0 0 0 1e-11 1e-11 1 2)")
            words = words[:2] + [f"{instance}_gate"] + words[3:]
        if instance in wanted:
            parameter = wanted.pop(instance)
            drain, source = words[1], words[3]
            sense = f"i(V{instance}_sense)"
            lines += [f"V{instance}_sense {instance}_drain {drain} 0",
                      f"V{instance}_noise {instance}_noise 0 dc 0 trrandom(2 {{noise_step}} {{noise_delay}} 1 0)",
                      f"B{instance}_noise {drain} {source} "
                      f"I={{{parameter}}}*pow({sense}*{sense}+1e-24,0.25)*v({instance}_noise)"]
            words = [words[0], f"{instance}_drain"] + words[2:]
        lines.append(" ".join(words))
    if wanted or shifted:
        raise NetlistError(f"{name} has no instance {', '.join(sorted(set(wanted) | shifted))}")
    lines.append(f".ends {copy}")
    return "\n".join(lines) + "\n"
