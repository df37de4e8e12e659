#!/usr/bin/env python3
"""Decode bench: the extracted decoder through all 16 addresses, loaded as the extracted core loads it."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wadi.batch import run_deck  # noqa: E402
from wadi.netlist import NetlistError, spice_number, subcircuit  # noqa: E402
from wadi.waves import WaveError, column, crossing, read_wrdata  # noqa: E402

ROWS = 16
START_NS = 2.0
CYCLE_NS = 6.0
# Enables rise this long after the address and fall this long before the next one
SETUP_NS = 1.5
HOLD_NS = 1.5
EDGE_NS = 0.1
LIMIT_NS = 2.5
SELECTED = 0.9
UNSELECTED = 0.1
ENABLES = (("wlen", "wl"), ("hdroff", "bcsw"))
PINS = ("a0", "a1", "a2", "a3", "wlen", "hdroff")


def cycle_start(address):
    return START_NS + CYCLE_NS * address


def pin_source(pin):
    """PWL of one decoder pin before its buffer: each address bit, or the enable pulse of every cycle."""
    points = [(0.0, 0.0)]
    level = 0
    for address in range(ROWS):
        begin = cycle_start(address)
        if pin.startswith("a"):
            wanted = (address >> int(pin[1:])) & 1
            edges = [(begin, wanted)]
        else:
            edges = [(begin + SETUP_NS, 1), (begin + CYCLE_NS - HOLD_NS, 0)]
        for when, wanted in edges:
            if wanted != level:
                points += [(when, level), (when + EDGE_NS, wanted)]
                level = wanted
    text = " ".join(f"{when:g}n {'{vdd}' if value else 0}" for when, value in points)
    return f"V{pin}_src {pin}_src 0 PWL({text})"


def core_loads(text, rows=ROWS):
    """Cards that load wl0.. and bcsw0.. as the extracted wadi_core in the netlist text loads them.

    Each line keeps the core's capacitance on it, as coupling where the other end is another WL or
    BCSW and to ground otherwise, and one device as wide as all the core's gates on it. We bias the
    access devices with both sides at 0 V, as in the regeneration's discharge, where they load the
    wordline most, and the header with both sides at VDD. The whole extracted core in this place took
    eight times the CPU and five times the memory at tt, and its wordline rose 4% later (0.556
    against 0.531 ns) with the highest unselected line at 1.5% of VDD against 1.4%.
    """
    header, body = subcircuit(text, "wadi_core")
    ports = {port.lower() for port in header[2:]}
    lines = [f"{name}{row}" for name in ("wl", "bcsw") for row in range(rows)]
    missing = [line for line in lines if line not in ports]
    if missing:
        raise NetlistError(f"wadi_core has no port {', '.join(missing)}")

    gates = {line: [] for line in lines}
    cards = []
    for words in body:
        kind = words[0][0].lower()
        if kind == "x":
            if len(words) < 6 or words[2].lower() not in gates:
                continue
            values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            try:
                # sizes in the netlist's own unit (um under the kit's scale), summed as they stand
                length, width = float(values["l"]), float(values["w"])
            except (KeyError, ValueError):
                raise NetlistError(f"{words[0]} has no plain w and l") from None
            gates[words[2].lower()].append((words[5].lower(), length, width))
        elif kind == "c":
            ends = [words[1].lower(), words[2].lower()]
            if not any(end in gates for end in ends) or ends[0] == ends[1]:
                continue
            value = next((word for word in words[3:] if "=" not in word), None)
            if value is None:
                raise NetlistError(f"{words[0]} has no value")
            ends = [end if end in gates else "0" for end in ends]
            cards.append(f"Cload{len(cards)} {ends[0]} {ends[1]} {spice_number(value):.5e}")

    for line in lines:
        kinds = set((model, length) for model, length, _ in gates[line])
        if len(kinds) != 1:
            raise NetlistError(f"{line} drives {len(kinds)} kinds of gate in the core, not one")
        (model, length), = kinds
        width = sum(width for _, _, width in gates[line])
        side = "vdd" if "pfet" in model else "0"
        cards.append(f"Xload_{line} {side} {line} {side} {side} {model} w={width:.4f} l={length:.4f}")
    return cards


def deck(header, netlist, cells, loads):
    lines = [
        "* wadi-print decode: the extracted decoder with the extracted core's loads, all 16 addresses",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        "",
        "Vdd vdd 0 {vdd}",
    ]
    lines += [pin_source(pin) for pin in PINS]
    lines.append("")
    lines.append("* every pin through a kit buffer on the same supply")
    for pin in PINS:
        lines.append(f"Xbuf_{pin} {pin}_src 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_4")
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    switches = " ".join(f"bcsw{row}" for row in range(ROWS))
    lines += [
        "",
        f"XDEC a0 a1 a2 a3 wlen hdroff {wordlines} {switches} vdd 0 wadi_dec",
        "",
        "* the core's load on each line",
    ]
    lines += loads
    lines.append("")
    probes = " ".join(["v(wlen)", "v(hdroff)"] + [f"v({line}{row})" for line in ("wl", "bcsw") for row in range(ROWS)])
    stop = cycle_start(ROWS) + 1.0
    lines += [
        f".save {probes}",
        f".tran 0.02n {stop:g}n 0 0.05n",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata decode.txt {probes}",
        'echo "decode_done"',
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def samples_between(times, values, begin, end):
    return [value for time, value in zip(times, values) if begin <= time < end]


def address_results(columns, vdd, rows=ROWS):
    """Per address: the rise of its WL and BCSW past 90% of VDD after their enables cross VDD/2 (ns),
    and its highest other line in its cycle as a fraction of VDD. A line that never gets past 90% in
    its cycle has no rise (None)."""
    times = [time * 1e9 for time in column(columns, "time")]
    lines = {
        (name, row): column(columns, f"v({name}{row})") for name in ("wl", "bcsw") for row in range(rows)
    }
    results = []
    for address in range(rows):
        begin = cycle_start(address)
        end = cycle_start(address + 1) if address + 1 < rows else times[-1] + 1.0
        rises = {}
        for enable, name in ENABLES:
            try:
                enabled = crossing(times, column(columns, f"v({enable})"), vdd / 2, 1, after=begin)
            except WaveError:
                raise WaveError(f"address {address}: {enable} never rises") from None
            if enabled >= end:
                raise WaveError(f"address {address}: {enable} rises after its cycle")
            try:
                reached = crossing(times, lines[(name, address)], SELECTED * vdd, 1, after=begin)
            except WaveError:
                reached = None
            rises[name] = None if reached is None or reached >= end else reached - enabled
        others = [
            max(samples_between(times, values, begin, end))
            for (name, row), values in lines.items()
            if row != address
        ]
        results.append({"wl": rises["wl"], "bcsw": rises["bcsw"], "unselected": max(others) / vdd})
    return results


def failed(result):
    """An address fails on a late or missing rise, or an unselected line past 10% of VDD."""
    late = [rise is None or rise > LIMIT_NS for rise in (result["wl"], result["bcsw"])]
    return any(late) or result["unselected"] > UNSELECTED


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not os.path.exists(cells):
        raise SystemExit(f"no standard cells at {cells}")
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        loads = core_loads(handle.read())
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], cells, loads)
    run_deck(folder, "decode", text, "decode_done")
    results = address_results(read_wrdata(os.path.join(folder, "decode.txt")), vdd)

    for address, result in enumerate(results):
        rises = " ".join("none" if result[name] is None else f"{result[name]:.3f}" for name in ("wl", "bcsw"))
        print(f"address {address}: wl and bcsw rise {rises} ns, other lines up to {100 * result['unselected']:.2f}%")
    print(f"errors = {sum(failed(result) for result in results)}")
    for name in ("wl", "bcsw"):
        rises = [result[name] for result in results]
        if None not in rises:
            print(f"{name}_rise_ns = {max(rises):.4f}")
    print(f"unselected_pct = {100 * max(result['unselected'] for result in results):.3f}")


if __name__ == "__main__":
    main()
