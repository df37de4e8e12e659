"""Figures of the wadi-print benches, printed as 'name = number' for signoff.

Run from the project's root after a deck, with the run folder in SIGNOFF_DIR:
python3 -m wadi.post snm
"""

import math
import os
import re
import sys

from . import snm
from .energy import supply_energy
from .gentime import generation_time
from .stats import bit_or_none
from .waves import WaveError, column, crossing, read_wrdata, value_at


def schematic_names(table):
    """Columns under the schematic's names: an extracted core's inner net xr5c3_q reads as xr5c3.q,
    and the whole macro's xcore_xr5c3_q as xcore.xr5c3.q."""
    renamed = {}
    for name, values in table.items():
        name = re.sub(r"\.xcore_(xr\d+c\d+_qb?)\)", r".xcore.\1)", name)
        renamed[re.sub(r"(xr\d+c\d+)_(qb?)\)", r"\1.\2)", name)] = values
    return renamed


def _table(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return schematic_names(read_wrdata(os.path.join(folder, name)))


def post_snm():
    table = _table("snm.txt")
    sweep = column(table, "v-sweep")
    margins = []
    cell = 0
    while f"v(left{cell})" in table:
        left = column(table, f"v(left{cell})")
        right = column(table, f"v(right{cell})")
        margins.append(1000 * snm.read_snm(sweep, left, right))
        cell += 1
    if cell < 200:
        raise SystemExit(f"only {cell} cells in snm.txt")
    mean, sigma = snm.mean_sigma(margins)
    print(f"snm_cells = {cell}")
    print(f"snm_mean_mv = {mean:.2f}")
    print(f"snm_sigma_mv = {sigma:.2f}")
    print(f"snm_min_mv = {min(margins):.2f}")
    print(f"snm_m4s_mv = {snm.mean_minus_sigmas(margins, 4):.2f}")


def post_gentime():
    table = _table("gentime.txt")
    names = [name for name in table if name.startswith("v(bcsw")]
    if len(names) != 1:
        raise SystemExit("gentime.txt needs exactly one BCSW column")
    nodes = [table[name] for name in table if name.endswith(".q)") or name.endswith(".qb)")]
    if len(nodes) != 32:
        raise SystemExit(f"gentime.txt has {len(nodes)} storage nodes, not 32")
    vdd = float(os.environ["SIGNOFF_VDD"])
    seconds = generation_time(column(table, "time"), table[names[0]], nodes, vdd)
    print(f"t_gen_ns = {seconds * 1e9:.3f}")


CYCLE = 10e-9
ROWS = 16
COLUMNS = 16
REGENERATED = 5


def macro_figures(table, vdd):
    """Figures of one regeneration on the whole macro, from its pins and the row's cell nodes.

    The phases are found from the pins: the discharge is the first WLEN pulse that starts after
    HDROFF rises, the row has settled where WLEN rises again after HDROFF falls, and Q is captured
    where SAEN falls. A read bit that differs from its settled cell, a cell that has not resolved, and
    a storage node still above 10% of VDD at the end of the discharge each count as an error. So does
    every cell of the other rows that at the last point is not resolved or no longer holds the
    checkerboard it started in (Q high where row plus column is odd).
    """
    times = column(table, "time")
    level = vdd / 2
    float_start = crossing(times, column(table, "v(hdroff)"), level, 1)
    discharge_start = crossing(times, column(table, "v(wlen)"), level, 1, after=float_start)
    discharge_end = crossing(times, column(table, "v(wlen)"), level, -1, after=discharge_start)
    release = crossing(times, column(table, "v(hdroff)"), level, -1, after=float_start)
    read_start = crossing(times, column(table, "v(wlen)"), level, 1, after=release)
    sense = crossing(times, column(table, "v(saen)"), level, 1, after=release)
    capture = crossing(times, column(table, "v(saen)"), level, -1, after=sense)
    initialise = crossing(times, column(table, "v(wen)"), level, 1) - CYCLE

    nodes = [name for name in table if name.startswith(f"v(xmacro.xcore.xr{REGENERATED}c")]
    if len(nodes) != 2 * COLUMNS:
        raise SystemExit(f"{len(nodes)} storage nodes saved, not {2 * COLUMNS}")
    undischarged = sum(value_at(times, table[name], discharge_end - 0.2e-9) > 0.1 * vdd for name in nodes)

    errors = 0
    bits = []
    splits = []
    for index in range(COLUMNS):
        cell = next(name for name in nodes if name.endswith(f"c{index}.q)"))
        cell_bar = next(name for name in nodes if name.endswith(f"c{index}.qb)"))
        read = int(value_at(times, column(table, f"v(q{index})"), capture - 0.3e-9) > level)
        settled_at = read_start - 0.3e-9
        bit = bit_or_none(value_at(times, table[cell], settled_at), value_at(times, table[cell_bar], settled_at), vdd)
        errors += bit != read
        bits.append(read)
        splits.append(abs(value_at(times, column(table, f"v(xmacro.bl{index})"), sense)
                          - value_at(times, column(table, f"v(xmacro.blb{index})"), sense)))

    disturbed = 0
    for row in range(ROWS):
        if row == REGENERATED:
            continue
        for index in range(COLUMNS):
            cell = f"v(xmacro.xcore.xr{row}c{index}"
            q, qb = column(table, f"{cell}.q)")[-1], column(table, f"{cell}.qb)")[-1]
            disturbed += bit_or_none(q, qb, vdd) != (row + index) % 2

    supply = [-amps for amps in column(table, "i(vdd)")]
    energy = supply_energy(times, [vdd] * len(times), supply, initialise, capture)
    return {
        "fp_errors": errors + undischarged + disturbed,
        "undischarged_nodes": undischarged,
        "disturbed_cells": disturbed,
        "ones": sum(bits),
        "row_word": sum(bit << index for index, bit in enumerate(bits)),
        "split_min_mv": 1000 * min(splits),
        "energy_pj": energy * 1e12 / COLUMNS,
    }


def macro_generation_time(table, vdd):
    """Generation time of the regenerated row on the whole macro, from BCSW as the decoder drives it.

    Only the span from HDROFF rising to the read's WLEN rising is used, because the read lifts the
    row's low nodes, and a node that leaves its band would then count from its return after the read.
    """
    times = column(table, "time")
    level = vdd / 2
    float_start = crossing(times, column(table, "v(hdroff)"), level, 1)
    release = crossing(times, column(table, "v(hdroff)"), level, -1, after=float_start)
    read_start = crossing(times, column(table, "v(wlen)"), level, 1, after=release)
    span = [index for index, when in enumerate(times) if float_start <= when <= read_start]
    cut = lambda values: [values[index] for index in span]

    nodes = [cut(values) for name, values in table.items() if name.startswith(f"v(xmacro.xcore.xr{REGENERATED}c")]
    if len(nodes) != 2 * COLUMNS:
        raise SystemExit(f"{len(nodes)} storage nodes saved, not {2 * COLUMNS}")
    bcsw = column(table, f"v(xmacro.bcsw{REGENERATED})")
    return generation_time(cut(times), cut(bcsw), nodes, vdd)


def post_macro():
    table = _table("macro.txt")
    # The other rows come with their last two points only, as v(node)[lo,hi].
    for name, values in _table("macro_rows.txt").items():
        if "[" in name:
            table[name.split("[")[0]] = values
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = macro_figures(table, vdd)
    # Enough digits that the mismatch still shows when every bit is stuck.
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"t_gen_ns = {macro_generation_time(table, vdd) * 1e9:.3f}")


def sram_figures(table, vdd):
    """Bit errors that the checkerboard driver counted, read where it raises done, and the energy.

    The 16 writes run from a cycle before the first WEN to the fall of the last, and the 16 reads
    from there to the capture, a cycle before done rises.
    """
    times = column(table, "time")
    done = crossing(times, column(table, "v(done)"), vdd / 2, 1)
    errors = 0
    for bit in range(9):
        level = value_at(times, column(table, f"v(err{bit})"), min(done + 1e-9, times[-1]))
        errors += int(level > vdd / 2) << bit
    supply = [-amps for amps in column(table, "i(vdd)")]
    energy = supply_energy(times, [vdd] * len(times), supply, times[0], done)

    wen = column(table, "v(wen)")
    writes_start = crossing(times, wen, vdd / 2, 1) - CYCLE
    falls = [index for index in range(1, len(times)) if wen[index - 1] > vdd / 2 >= wen[index]]
    if not falls:
        raise WaveError("WEN never falls")
    writes_end = crossing(times, wen, vdd / 2, -1, after=times[falls[-1] - 1])
    reads_end = done - CYCLE
    write = supply_energy(times, [vdd] * len(times), supply, writes_start, writes_end)
    read = supply_energy(times, [vdd] * len(times), supply, writes_end, reads_end)
    return {"ckb_errors": errors, "done_ns": done * 1e9, "ckb_energy_pj": energy * 1e12,
            "write_energy_pj": write * 1e12 / ROWS, "read_energy_pj": read * 1e12 / ROWS}


def unselected_wordline(table, vdd):
    """Highest wordline other than the addressed row's over the whole run, as a share of VDD.

    The row of each WLEN pulse is the address that the pins hold at the pulse's middle, and its
    wordline is exempt from that pulse's rise to the next one's. The address moves on at the clock
    edge where WLEN falls, so the old wordline is still falling for a decoder delay after it.
    """
    times = column(table, "time")
    level = vdd / 2
    wlen = column(table, "v(wlen)")
    address = [column(table, f"v(a{bit})") for bit in range(4)]
    wordlines = [column(table, f"v(xmacro.wl{row})") for row in range(ROWS)]

    rises = [index for index in range(1, len(times)) if wlen[index - 1] < level <= wlen[index]]
    if not rises:
        raise WaveError("WLEN never rises")
    exempt = [None] * len(times)
    for number, rise in enumerate(rises):
        fall = next((index for index in range(rise, len(times)) if wlen[index] < level), len(times) - 1)
        middle = (times[rise] + times[fall]) / 2
        row = sum((value_at(times, pins, middle) > level) << bit for bit, pins in enumerate(address))
        end = rises[number + 1] if number + 1 < len(rises) else len(times)
        exempt[rise:end] = [row] * (end - rise)

    worst, worst_row, worst_time = -math.inf, None, None
    for row, volts in enumerate(wordlines):
        for index, value in enumerate(volts):
            if exempt[index] != row and value > worst:
                worst, worst_row, worst_time = value, row, times[index]
    return {"wl_unselected_pct": 100 * worst / vdd, "wl_unselected_row": worst_row, "wl_unselected_ns": worst_time * 1e9}


def post_sram():
    table = _table("sram.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = sram_figures(table, vdd)
    print(f"ckb_errors = {figures['ckb_errors']}")
    print(f"done_ns = {figures['done_ns']:.2f}")
    print(f"ckb_energy_pj = {figures['ckb_energy_pj']:.4g}")
    print(f"write_energy_pj = {figures['write_energy_pj']:.4g}")
    print(f"read_energy_pj = {figures['read_energy_pj']:.4g}")
    wordline = unselected_wordline(table, vdd)
    print(f"wl_unselected_pct = {wordline['wl_unselected_pct']:.3f}")
    print(f"wl_unselected_row = {wordline['wl_unselected_row']}")
    print(f"wl_unselected_ns = {wordline['wl_unselected_ns']:.2f}")


BENCHES = {"snm": post_snm, "gentime": post_gentime, "macro": post_macro, "sram": post_sram}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m wadi.post {'|'.join(BENCHES)}")
    BENCHES[argv[1]]()


if __name__ == "__main__":
    main(sys.argv)
