"""Capacitance on a net of a SPICE netlist, as read from an extraction."""

import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    pass


def spice_number(text):
    """A SPICE value such as 1.5f, 2.2e-15, 0.3fF or 4meg, in base units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def cards(text):
    """The words of every card, continuation lines joined and comments left out."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return [card.split() for card in joined]


def subcircuits(text):
    """The card lines of every subcircuit, by lower-case name, with continuation lines joined."""
    found = {}
    current = None
    for words in cards(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current].append(words)
    return found


def subcircuit(text, name):
    """The .subckt card's words and the body's cards of one subcircuit, continuation lines joined."""
    header, body = None, []
    for words in cards(text):
        keyword = words[0].lower()
        if header is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                header = words
        elif keyword == ".ends":
            return header, body
        else:
            body.append(words)
    raise NetlistError(f"no complete subcircuit {name}")


def net_capacitance(text, subcircuit, net):
    """Sum of every capacitor of a subcircuit with a terminal on the net, in farads.

    A coupling capacitor counts whole, as if its other net were held still. A missing subcircuit is
    an error; a net that no capacitor touches gives zero.
    """
    cards = subcircuits(text).get(subcircuit.lower())
    if cards is None:
        raise NetlistError(f"no subcircuit {subcircuit}")
    net = net.lower()
    total = 0.0
    for words in cards:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"short capacitor card: {' '.join(words)}")
        value = next((word for word in words[3:] if "=" not in word), None)
        if value is None:
            value = next(word.split("=", 1)[1] for word in words[3:] if word.lower().startswith("c="))
        if net in (words[1].lower(), words[2].lower()) and words[1].lower() != words[2].lower():
            total += spice_number(value)
    return total


def gate_source_copy(text, name, copy, values):
    """A copy of subcircuit NAME as COPY with a voltage source in series with some gates.

    VALUES maps an instance to its source's value text (for example "dc {shift}"). The source sits
    between a new gate net and the gate's old net, so the device's gate is the old net plus the
    source. Every card stays in its place, so the copy draws its mismatch exactly as the original.
    """
    header, body = subcircuit(text, name)
    wanted = {instance.lower(): value for instance, value in values.items()}
    lines = [" ".join([header[0], copy] + header[2:])]
    for words in body:
        instance = words[0].lower()
        if instance in wanted:
            if len(words) < 6:
                raise NetlistError(f"{words[0]} is not a four-terminal device")
            gate = f"{instance}_gate"
            lines.append(f"V{instance}_gate {gate} {words[2]} {wanted.pop(instance)}")
            words = [words[0], words[1], gate] + words[3:]
        lines.append(" ".join(words))
    if wanted:
        raise NetlistError(f"{name} has no instance {', '.join(sorted(wanted))}")
    lines.append(f".ends {copy}")
    return "\n".join(lines) + "\n"


def swap_cell(body, instance, cell, copy):
    """A netlist body with one instance of CELL switched to the subcircuit COPY, nothing else moved."""
    pattern = re.compile(rf"^({re.escape(instance)}\s.*\s){re.escape(cell)}(\s*)$", re.IGNORECASE | re.MULTILINE)
    changed, count = pattern.subn(rf"\g<1>{copy}\g<2>", body)
    if count != 1:
        raise NetlistError(f"{count} instances {instance} of {cell}, not one")
    return changed
