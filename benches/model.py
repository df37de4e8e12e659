#!/usr/bin/env python3
"""Model bench: the timed model's parameters from block runs, against the extracted core."""

import os
import re
import statistics
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)
from fingerprint import deck as fingerprint_deck, measures, wire_loads  # noqa: E402
from wadi.batch import run_deck  # noqa: E402
from wadi.gentime import generation_time, settle_entry  # noqa: E402
from wadi.model import (add_to_subcircuit, decision_floor, decision_law, error_pct, finish_law,  # noqa: E402
                        imbalance, printed_currents, read_bits, row_of_seed, seed_of, sign_errors, weakest)
from wadi.stats import bit_of, bit_or_none  # noqa: E402
from wadi.waves import WaveError, column, crossing, read_wrdata  # noqa: E402

# Independent rows in the row bench: 128 cells give the decision law its fit
ROW_COPIES = 8
ROW, ROWS, COLUMNS = 5, 16, 16

# Windows of the row deck, the second for a header far weaker than drawn
ROW_WINDOWS = (80e-9, 800e-9)

# The generation-time deck's own window
CORE_WINDOW = 600e-9

# Release at 31 ns in every deck, as in the fingerprint and generation-time benches
RELEASE = 31e-9

# A moved mismatch draw turns about half the row's signs; the law itself misses about one in a hundred.
SIGN_ERROR_LIMIT = 3

# The mean decision of the row deck's most balanced cells sets the decision law's floor. Two, four
# and eight cells were tried on seeds 1 to 16 at ss, and four kept every seed within 15%.
BALANCED_CELLS = 4

# The column's bitlines float through the sense. 50 kohm into the column's 22 fF or so lets the
# swapped split settle well before the second sense and keeps the kickback on the column.
SENSE_SOURCE = "50k"


def hold_levels(vdd):
    """Source levels of the two imbalance runs: the loads, then the access devices.

    The loads race from both nodes at ground, so both nodes are held there with VBC part way up. The
    isolate leaves each node a few millivolts apart by how long its access device stays on as the
    wordline falls, so the second run holds both nodes a little above the grounded bitlines with the
    wordline up and the loads off.
    """
    return ({"vbc_hold": 0.75 * vdd, "wl_hold": 0.0, "node_hold": 0.0},
            {"vbc_hold": 0.0, "wl_hold": vdd, "node_hold": 0.05})


def imbalance_control(vdd, currents):
    """Control block of an imbalance run: an operating point at each set of levels, each printed."""
    load, access = hold_levels(vdd)
    prints = [f"print {' '.join(f'i({name})' for name in currents[start:start + 16])}"
              for start in range(0, len(currents), 16)]
    lines = [".param " + " ".join(f"{name}={value:.6g}" for name, value in load.items()),
             ".control", "set num_threads=1", "op", *prints, 'echo "load_done"']
    lines += [f"alterparam {name}={value:.6g}" for name, value in access.items()]
    lines += ["reset", "op", *prints, 'echo "access_done"', "quit", ".endc", ".end"]
    return lines


def imbalances(log, named):
    """Load and access imbalance of each cell, Q's held current less QB's, from an imbalance run's log."""
    parts = log.split("load_done")
    if len(parts) != 2:
        raise SystemExit(f"an imbalance run printed load_done {len(parts) - 1} times, not once")
    by_run = []
    for part in parts:
        q = printed_currents(part, [name for name, _ in named])
        qb = printed_currents(part, [name for _, name in named])
        by_run.append([a - b for a, b in zip(q, qb)])
    return by_run


def row_circuit(header, netlist, loads):
    """Rows of header, 16 cells, grounding pairs and wire loads, as the initialising write leaves them."""
    params = " ".join(f"{name}={farads:.4e}" for name, farads in loads.items())
    lines = [f".include {header}", f".include {netlist}", f".param {params}",
             "Vdd vdd 0 {vdd}",
             "Vbcsw bcsw_src 0 PULSE(0 {vdd} 1n 0.1n 0.1n 29.9n 1u)",
             "Vblgnd blgnd_src 0 PULSE(0 {vdd} 1n 0.1n 0.1n 29.9n 1u)",
             "Vwl wl_src 0 PULSE(0 {vdd} 11n 0.1n 0.1n 9.9n 1u)"]
    initial = []
    for copy in range(ROW_COPIES):
        # drivers as in the generation-time bench
        lines += [f"Rbcsw{copy} bcsw_src bcsw{copy} 4.7k", f"Rwl{copy} wl_src wl{copy} 1.5k",
                  f"Rblgnd{copy} blgnd_src blgnd{copy} 1k", f"XH{copy} bcsw{copy} vbc{copy} vdd wadi_hdr",
                  f"Cvbc{copy} vbc{copy} 0 {{cvbc}}", f"Cwl{copy} wl{copy} 0 {{cwl}}"]
        for cell in range(COLUMNS):
            name = f"{copy}_{cell}"
            lines += [f"X{name} bl{name} blb{name} wl{copy} vbc{copy} vdd 0 wadi_cell",
                      f"XG{name} bl{name} blb{name} blgnd{copy} 0 wadi_blgnd",
                      f"CBL{name} bl{name} 0 {{cbl}}", f"CBLB{name} blb{name} 0 {{cblb}}"]
            initial.append(f".ic v(x{name}.q)=0 v(x{name}.qb)={{vdd}} v(blb{name})={{vdd}}")
        initial.append(f".ic v(vbc{copy})={{vdd}}")
    return lines + initial


def row_deck(header, netlist, loads, stop):
    """The rows taken through one regeneration."""
    saved = ["v(bcsw0)", "v(wl0)"]
    for copy in range(ROW_COPIES):
        saved += [f"v(x{copy}_{cell}.{node})" for cell in range(COLUMNS) for node in ("q", "qb")]
    lines = [f"* wadi-print model parameters: {ROW_COPIES} rows regenerated",
             *row_circuit(header, netlist, loads),
             ".save " + " ".join(saved), ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", f"tran 0.05n {stop * 1e9:.0f}n 0 0.1n", "wrdata rows.txt " + " ".join(saved),
             'echo "rows_done"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_cell_netlist(folder, netlist):
    """A copy of the run's netlist whose wadi_cell holds its own two storage nodes."""
    with open(netlist) as handle:
        text = handle.read()
    path = os.path.join(folder, "cells_held.spice")
    with open(path, "w") as handle:
        handle.write(add_to_subcircuit(text, "wadi_cell", ["Vq q VSS {node_hold}", "Vqb qb VSS {node_hold}"]))
    return path


def row_imbalance_deck(header, netlist, loads, vdd):
    """The row deck with its cells' nodes, VBC, wordlines and bitlines held, and nothing else changed."""
    named = [(f"v.x{copy}_{cell}.vq", f"v.x{copy}_{cell}.vqb") for copy in range(ROW_COPIES)
             for cell in range(COLUMNS)]
    lines = [f"* wadi-print model parameters: imbalance of the {ROW_COPIES * COLUMNS} cells of the row deck",
             *row_circuit(header, netlist, loads)]
    for copy in range(ROW_COPIES):
        lines += [f"Vvbchold{copy} vbc{copy} 0 {{vbc_hold}}", f"Vwlhold{copy} wl{copy} 0 {{wl_hold}}"]
        lines += [f"V{line}{copy}_{cell} {line}{copy}_{cell} 0 0" for cell in range(COLUMNS) for line in ("bl", "blb")]
    lines += imbalance_control(vdd, [name for pair in named for name in pair])
    return "\n".join(lines) + "\n", named


def row_figures(folder, vdd):
    """The rows' discharge time, and each cell's decision and settling times from the header's release.

    A cell decides when its low node last enters the band of ground, and settles when its high node
    has entered the band of VDD as well.
    """
    table = read_wrdata(os.path.join(folder, "rows.txt"))
    times = column(table, "time")
    start = crossing(times, column(table, "v(bcsw0)"), vdd / 2, -1, after=RELEASE - 2e-9)
    wordline = crossing(times, column(table, "v(wl0)"), vdd / 2, 1)
    decisions, settles, discharges = [], [], []
    for copy in range(ROW_COPIES):
        for cell in range(COLUMNS):
            q = column(table, f"v(x{copy}_{cell}.q)")
            qb = column(table, f"v(x{copy}_{cell}.qb)")
            resolved(q[-1], qb[-1], vdd)
            low = q if q[-1] < qb[-1] else qb
            settle = max(settle_entry(times, q, vdd, start), settle_entry(times, qb, vdd, start))
            decisions.append(settle_entry(times, low, vdd, start) - start)
            settles.append(settle - start)

            # both nodes below 10% of the supply after the wordline rises
            both = [max(a, b) for a, b in zip(q, qb)]
            discharges.append(crossing(times, both, 0.1 * vdd, -1, after=wordline) - wordline)
    return {"t_discharge_ns": max(discharges) * 1e9}, decisions, settles


def block_deck(header, netlist, loads, stop):
    """Decoder with its row, sense amplifier, one write."""
    params = " ".join(f"{name}={farads:.4e}" for name, farads in loads.items())
    row_cells = "\n".join(f"XW{cell} vdd vdd wl5 vdd vdd 0 wadi_cell" for cell in range(COLUMNS))
    wordlines = " ".join(f"wl{index}" for index in range(16))
    switches = " ".join(f"dbcsw{index}" for index in range(16))
    return f"""* wadi-print model parameters: decoder, sense amplifier, write
.include {header}
.include {netlist}
.param {params}
Vdd vdd 0 {{vdd}}

* decoder at row 5 with the row's cells and header on its outputs, pins through 1 kohm
Va0 a0 0 {{vdd}}
Va1 a1 0 0
Va2 a2 0 {{vdd}}
Va3 a3 0 0
Vwlen wlen_src 0 PULSE(0 {{vdd}} 1n 0.1n 0.1n 5n 1u)
Vhdroff hdroff_src 0 PULSE(0 {{vdd}} 1n 0.1n 0.1n 5n 1u)
Rwlen wlen_src wlen 1k
Rhdroff hdroff_src hdroff 1k
XDEC a0 a1 a2 a3 wlen hdroff {wordlines} {switches} vdd 0 wadi_dec
{row_cells}
Cwl5 wl5 0 {{cwl}}
XHD dbcsw5 vbcd vdd wadi_hdr

* sense amplifier resolving a 100 mV split one way, then timed resolving it the other way, on the
* column's load (cbl holds the wire, the other rows' drains and the idle periphery) with one held
* cell and the grounding pair
Vbl bl_src 0 PWL(0 {{vdd - 0.1}} 10n {{vdd - 0.1}} 10.1n {{vdd}})
Vblb blb_src 0 PWL(0 {{vdd}} 10n {{vdd}} 10.1n {{vdd - 0.1}})
Rbl bl_src bl {SENSE_SOURCE}
Rblb blb_src blb {SENSE_SOURCE}
CBL bl 0 {{cbl}}
CBLB blb 0 {{cblb}}
XSC bl blb 0 vdd vdd 0 wadi_cell
XSG bl blb 0 0 wadi_blgnd
Vsaen saen_src 0 PULSE(0 {{vdd}} 1n 0.1n 0.1n 5n 20n)
Rsaen saen_src saen 1k
XSA bl blb saen q vdd 0 wadi_sa
Cq q 0 5f

* write of a 0 into a cell holding 1 through the column's write driver
Vwwl wwl_src 0 PULSE(0 {{vdd}} 1n 0.1n 0.1n 5n 1u)
Rwwl wwl_src wwl 1.5k
XCP wbl wblb vdd wen 0 vdd 0 wadi_colpw
Vwen wen 0 {{vdd}}
XC wbl wblb wwl vdd vdd 0 wadi_cell
Cwbl wbl 0 {{cbl}}
Cwblb wblb 0 {{cblb}}
.ic v(xc.q)={{vdd}} v(xc.qb)=0 v(wbl)={{vdd}} v(wblb)={{vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.01n {stop * 1e9:.0f}n 0 0.05n
wrdata blocks.txt v(wlen) v(wl5) v(hdroff) v(dbcsw5) v(saen) v(q) v(wwl) v(xc.q)
echo "blocks_done"
quit
.endc
.end
"""


def block_figures(folder, vdd):
    """The decoder, sense and write delays."""
    table = read_wrdata(os.path.join(folder, "blocks.txt"))
    times = column(table, "time")
    half = vdd / 2
    wlen = crossing(times, column(table, "v(wlen)"), half, 1)
    hdroff = crossing(times, column(table, "v(hdroff)"), half, 1)
    t_decoder = max(crossing(times, column(table, "v(wl5)"), half, 1) - wlen,
                    crossing(times, column(table, "v(dbcsw5)"), half, 1) - hdroff)
    saen = crossing(times, column(table, "v(saen)"), half, 1, after=20e-9)
    t_sense = crossing(times, column(table, "v(q)"), half, 1, after=saen) - saen
    wordline = crossing(times, column(table, "v(wwl)"), half, 1)
    t_write = crossing(times, column(table, "v(xc.q)"), half, -1) - wordline
    return {"t_decoder_ns": t_decoder * 1e9,
            "t_sense_ns": t_sense * 1e9, "t_write_ns": t_write * 1e9}


def held_core_netlist(folder, netlist):
    """A copy of the run's netlist whose extracted core holds every row's VBC and every storage node."""
    with open(netlist) as handle:
        text = handle.read()
    words = set(text.split())
    cards = []
    for row in range(ROWS):
        cards.append(f"Vvbchold{row} vbc{row} VSS {{vbc_hold}}")
        for cell in range(COLUMNS):
            for node in ("q", "qb"):
                net = f"xr{row}c{cell}_{node}"
                if net not in words:
                    raise SystemExit(f"{netlist}: the core has no net {net}, so it is not the flat extraction")
                cards.append(f"V{node}{row}_{cell} {net} VSS {{node_hold}}")
    path = os.path.join(folder, "core_held.spice")
    with open(path, "w") as handle:
        handle.write(add_to_subcircuit(text, "wadi_core", cards))
    return path


def core_imbalance_deck(header, netlist, vdd):
    """The core with its held nodes, every wordline on one source and every bitline at ground."""
    named = [(f"v.xcore.vq{row}_{cell}", f"v.xcore.vqb{row}_{cell}") for row in range(ROWS) for cell in range(COLUMNS)]
    wordlines = " ".join(["wl"] * ROWS)
    switches = " ".join(["vdd"] * ROWS)
    bitlines = " ".join(["0"] * 2 * COLUMNS)
    lines = ["* wadi-print model parameters: imbalance of every cell of the core",
             f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}", "Vwl wl 0 {wl_hold}",
             f"XCORE {wordlines} {switches} 0 {bitlines} vdd 0 wadi_core",
             *imbalance_control(vdd, [name for pair in named for name in pair])]
    return "\n".join(lines) + "\n", named


def core_deck(header, netlist, stop):
    """The generation-time deck of the core, with its window set from the model's estimate."""
    with open(os.path.join(HERE, "gentime.sp")) as handle:
        body = handle.read()
    body, count = re.subn(r"^\.tran 0\.05n 600n 0 0\.2n$", f".tran 0.05n {stop * 1e9:.0f}n 0 0.2n", body,
                          flags=re.MULTILINE)
    if count != 1:
        raise SystemExit("benches/gentime.sp: no single .tran card to set the window on")
    body = body.replace("\nrun\n", "\nrun\necho \"core_done\"\n")
    # The core is extracted flat, so its storage nodes go by their extracted names (xr5c3_q)
    body = re.sub(r"(xcore\.xr\d+c\d+)\.(qb?)\b", r"\1_\2", body)
    return f".title wadi-print model bench: the core\n.include {header}\n.include {netlist}\n{body}"


def resolved(q, qb, vdd):
    """A cell whose nodes have not both reached their rails has not settled in the window."""
    try:
        bit_of(q, qb, vdd)
    except ValueError as error:
        raise WaveError(str(error)) from None


def core_tgen(folder, vdd):
    """Row 5's generation time on the core, and the bits its cells settled at."""
    table = read_wrdata(os.path.join(folder, "gentime.txt"))
    times = column(table, "time")
    bits = []
    for cell in range(COLUMNS):
        q = column(table, f"v(xcore.xr{ROW}c{cell}_q)")[-1]
        qb = column(table, f"v(xcore.xr{ROW}c{cell}_qb)")[-1]
        resolved(q, qb, vdd)
        bits.append(bit_of(q, qb, vdd))
    nodes = [values for name, values in table.items() if name.startswith("v(xcore.")]
    return generation_time(times, column(table, f"v(bcsw{ROW})"), nodes, vdd), bits


def fingerprint_row(folder, header, netlist, loads, row, vdd):
    """The fingerprint bench's bit at each seed of one row of the file, None where unresolved.

    The bench's header with only its seed changed draws the bench's cell of that seed. Only the
    corner's transient is run, which is the first in the bench's deck.
    """
    with open(header) as handle:
        text = handle.read()
    bits = []
    for cell in range(COLUMNS):
        seed = seed_of(row, cell)
        seeded, count = re.subn(r"^\.option seed=\d+\b", f".option seed={seed}", text, flags=re.MULTILINE)
        if count != 1:
            raise SystemExit(f"{header}: no single '.option seed=' line to change")
        path = os.path.join(folder, f"header_seed{seed}.spice")
        with open(path, "w") as handle:
            handle.write(seeded)
        deck, found, _ = fingerprint_deck(path, netlist, loads).partition('echo "corner_done"\n')
        if not found:
            raise SystemExit("benches/fingerprint.py: its deck no longer echoes corner_done after the corner's run")
        deck += 'echo "corner_done"\nquit\n.endc\n.end\n'
        at_corner = measures(run_deck(folder, f"fingerprint_seed{seed}", deck, "corner_done"), "corner_done")
        bits.append(bit_or_none(at_corner["q_settled"], at_corner["qb_settled"], vdd))
    return bits


def run_model(folder, params_path, bits_path):
    """The sequencer around the model in Icarus: row 5's generation time and every row read."""
    binary = os.path.join(folder, "wadi_model_tb.vvp")
    sources = [os.path.join(ROOT, "tb", "wadi_model_tb.sv"), os.path.join(ROOT, "model", "wadi_macro.sv"),
               os.path.join(ROOT, "rtl", "wadi_seq.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources], capture_output=True, text=True)
    if build.returncode != 0:
        raise SystemExit(f"iverilog failed:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", binary, f"+wadi_params={params_path}", f"+wadi_bits={bits_path}"],
                         capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(log)
    found = re.findall(r"^tgen_ns = ([-+0-9.eE]+)$", log, re.MULTILINE)
    rows = {int(row): bits for row, bits in re.findall(r"^row (\d+) = ([01xXzZ]{16})$", log, re.MULTILINE)}
    if run.returncode != 0 or len(found) != 1 or sorted(rows) != list(range(16)):
        raise SystemExit(f"model run failed or incomplete, see {folder}/model.log")
    return float(found[0]), [rows[row] for row in range(16)]


def measure_parameters(folder, header, netlist, corner, seed, vdd):
    """Runs the block decks and writes the model's parameter file.

    Without a seed the cells carry no mismatch, so every row gets the row deck's median decision and
    settles when the median cell does. Returns the file's path, its figures and, with a seed, the
    law's access weight and floor and the core's load and access imbalances by row.
    """
    loads = wire_loads(netlist)

    # A row that has not settled in the window is run again over a ten times longer one, so a
    # header far weaker than drawn still gives its figures.
    for stop in ROW_WINDOWS:
        run_deck(folder, "rows", row_deck(header, netlist, loads, stop), "rows_done")
        try:
            row_params, decisions, settles = row_figures(folder, vdd)
            break
        except WaveError:
            if stop == ROW_WINDOWS[-1]:
                raise
    params = dict(row_params)
    decisions_ns = [time * 1e9 for time in decisions]
    settles_ns = [time * 1e9 for time in settles]

    core = None
    if seed is None:
        lags = [settle - decision for decision, settle in zip(decisions_ns, settles_ns)]
        params.update(t_settle_ns=statistics.median(settles_ns), t_finish_ns=statistics.median(lags),
                      t_recover_ns=0.0, decision_1na_ns=statistics.median(decisions_ns), decision_tau_ns=0.0)
        params.update({f"imbalance_row{row}_na": 1.0 for row in range(ROWS)})
    else:
        t_settle, t_finish, t_recover = finish_law(decisions_ns, settles_ns)
        params.update(t_settle_ns=t_settle, t_finish_ns=t_finish, t_recover_ns=t_recover)
        deck, named = row_imbalance_deck(header, held_cell_netlist(folder, netlist), loads, vdd)
        row_loads, row_accesses = imbalances(run_deck(folder, "rows_held", deck, "access_done"), named)
        start, tau, weight = decision_law(decisions_ns, row_loads, row_accesses)
        sizes = [imbalance(load, access, weight) for load, access in zip(row_loads, row_accesses)]
        floor = decision_floor(start, tau, decisions_ns, sizes, count=BALANCED_CELLS)
        params.update(decision_1na_ns=start, decision_tau_ns=tau)

        deck, named = core_imbalance_deck(header, held_core_netlist(folder, netlist), vdd)
        core_loads, core_accesses = imbalances(run_deck(folder, "core_held", deck, "access_done"), named)
        core = {"weight": weight, "floor": floor, "loads": [], "accesses": []}
        for row in range(ROWS):
            cells = slice(row * COLUMNS, (row + 1) * COLUMNS)
            core["loads"].append(core_loads[cells])
            core["accesses"].append(core_accesses[cells])
            params[f"imbalance_row{row}_na"] = weakest(core_loads[cells], core_accesses[cells], weight, floor) * 1e9

    run_deck(folder, "blocks", block_deck(header, netlist, loads, max(40e-9, 4 * statistics.median(settles))),
             "blocks_done")
    params.update(block_figures(folder, vdd))
    path = os.path.join(folder, "wadi.params")
    with open(path, "w") as handle:
        handle.write(f"# wadi_macro model parameters at {corner}, seed {seed or 'none'}, from benches/model.py\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.6g}\n")
    return path, params, core


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner, seed = os.environ["SIGNOFF_CORNER"], int(os.environ["SIGNOFF_SEED"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    params_path, params, core = measure_parameters(folder, header, netlist, corner, seed, vdd)

    # One whole row of the corner's fingerprint file against the transistors, a seed per cell
    bits_path = os.path.join(ROOT, "model", f"fingerprint_{corner}.txt")
    bits = read_bits(bits_path)
    row = row_of_seed(seed)
    transistor_bits = fingerprint_row(folder, header, netlist, wire_loads(netlist), row, vdd)
    # A cell still unresolved at the end of the fingerprint deck disagrees with any file.
    file_errors = sum(expected != found for expected, found in zip(bits[row], transistor_bits))
    print(f"fingerprint file row {row} (seeds {seed_of(row, 0)} to {seed_of(row, COLUMNS - 1)}): "
          + "".join("x" if bit is None else str(bit) for bit in transistor_bits))

    # The model, then the core for a window of eight model generation times
    tgen_model, rows = run_model(folder, params_path, bits_path)
    model_errors = sum(read != "".join(map(str, expected)) for read, expected in zip(rows, bits))
    # The deck's own window holds a header a hundred times weaker than drawn, and its pulses repeat
    # after 1 us, so no window goes past it.
    stop = min(RELEASE + max(60e-9, 8 * tgen_model * 1e-9), CORE_WINDOW)
    for window in (stop, CORE_WINDOW):
        run_deck(folder, "gentime", core_deck(header, netlist, window), "core_done")
        try:
            tgen_core, core_bits = core_tgen(folder, vdd)
            break
        except WaveError:
            if window == CORE_WINDOW:
                raise

    # A mismatch draw that moved between the decks shows as imbalances that point the wrong way
    wrong = sign_errors(core["loads"][ROW], core["accesses"][ROW], core["weight"], core_bits)

    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"access_weight = {core['weight']:.6g}")
    print(f"imbalance_floor_na = {core['floor'] * 1e9:.6g}")
    print(f"imbalance_sign_errors = {wrong}")
    print(f"tgen_model_ns = {tgen_model:.4f}")
    print(f"tgen_core_ns = {tgen_core * 1e9:.4f}")
    print(f"tgen_err_pct = {error_pct(tgen_model, tgen_core * 1e9):.3f}")
    print(f"file_errors = {file_errors}")
    print(f"model_row_errors = {model_errors}")
    if wrong > SIGN_ERROR_LIMIT:
        raise SystemExit(f"{wrong} of row {ROW}'s {COLUMNS} imbalances point away from the core's settled bits")


if __name__ == "__main__":
    main()
