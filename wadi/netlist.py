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


def subcircuits(text):
    """The card lines of every subcircuit, by lower-case name, with continuation lines joined."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.strip())
    found = {}
    current = None
    for card in cards:
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current].append(words)
    return found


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
