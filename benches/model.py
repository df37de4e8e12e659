#!/usr/bin/env python3
"""Model bench: the timed model's parameters from block runs, against the extracted core."""

import math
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
from wadi.model import error_pct, read_bits, tail_fit  # noqa: E402
from wadi.stats import bit_of, bit_or_none  # noqa: E402
from wadi.waves import WaveError, column, crossing, read_wrdata, value_at  # noqa: E402

# Independent rows in the row bench: 128 cells give the regeneration tail a fit over the slowest 16
ROW_COPIES = 8
ROW, COLUMNS = 5, 16

# Windows of the row deck, the second for a header far weaker than drawn
ROW_WINDOWS = (80e-9, 800e-9)

# The generation-time deck's own window
CORE_WINDOW = 600e-9

# Release at 31 ns in every deck, as in the fingerprint and generation-time benches
RELEASE = 31e-9


def row_deck(header, netlist, loads, stop):
    """Rows of header, 16 cells, grounding pairs and wire loads, taken through one regeneration."""
    params = " ".join(f"{name}={farads:.4e}" for name, farads in loads.items())
    lines = [f"* wadi-print model parameters: {ROW_COPIES} rows regenerated",
             f".include {header}", f".include {netlist}", f".param {params}",
             "Vdd vdd 0 {vdd}",
             "Vbcsw bcsw_src 0 PULSE(0 {vdd} 1n 0.1n 0.1n 29.9n 1u)",
             "Vblgnd blgnd_src 0 PULSE(0 {vdd} 1n 0.1n 0.1n 29.9n 1u)",
             "Vwl wl_src 0 PULSE(0 {vdd} 11n 0.1n 0.1n 9.9n 1u)"]
    saved, initial = ["v(bcsw0)", "v(wl0)"], []
    for copy in range(ROW_COPIES):
        # drivers as in the generation-time bench; the header's supply through its own ammeter
        lines += [f"Rbcsw{copy} bcsw_src bcsw{copy} 4.7k", f"Rwl{copy} wl_src wl{copy} 1.5k",
                  f"Rblgnd{copy} blgnd_src blgnd{copy} 1k", f"Vhdr{copy} vdd hdr{copy} 0",
                  f"XH{copy} bcsw{copy} vbc{copy} hdr{copy} wadi_hdr",
                  f"Cvbc{copy} vbc{copy} 0 {{cvbc}}", f"Cwl{copy} wl{copy} 0 {{cwl}}"]
        for cell in range(COLUMNS):
            name = f"{copy}_{cell}"
            lines += [f"X{name} bl{name} blb{name} wl{copy} vbc{copy} vdd 0 wadi_cell",
                      f"XG{name} bl{name} blb{name} blgnd{copy} 0 wadi_blgnd",
                      f"CBL{name} bl{name} 0 {{cbl}}", f"CBLB{name} blb{name} 0 {{cblb}}"]
            initial.append(f".ic v(x{name}.q)=0 v(x{name}.qb)={{vdd}} v(blb{name})={{vdd}}")
            saved += [f"v(x{name}.q)", f"v(x{name}.qb)"]
        initial.append(f".ic v(vbc{copy})={{vdd}}")
        saved += [f"v(vbc{copy})", f"i(vhdr{copy})"]
    lines += initial
    lines += [".save " + " ".join(saved), ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"tran 0.05n {stop * 1e9:.0f}n 0 0.1n", "wrdata rows.txt " + " ".join(saved),
              'echo "rows_done"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def row_figures(folder, vdd):
    """VBC at release, the row's charge capacitance, discharge time and the regeneration tail,
    and the median cell's settling time from the header's release."""
    table = read_wrdata(os.path.join(folder, "rows.txt"))
    times = column(table, "time")
    start = crossing(times, column(table, "v(bcsw0)"), vdd / 2, -1, after=RELEASE - 2e-9)
    wordline = crossing(times, column(table, "v(wl0)"), vdd / 2, 1)
    settles, discharges, starts, charges = [], [], [], []
    for copy in range(ROW_COPIES):
        vbc = column(table, f"v(vbc{copy})")
        current = column(table, f"i(vhdr{copy})")
        starts.append(value_at(times, vbc, start))
        # charge that the header gives the row from its release to the end
        charge = 0.0
        for index in range(1, len(times)):
            if times[index] > start:
                charge += 0.5 * (current[index] + current[index - 1]) * (times[index] - times[index - 1])
        charges.append(charge)
        for cell in range(COLUMNS):
            q = column(table, f"v(x{copy}_{cell}.q)")
            qb = column(table, f"v(x{copy}_{cell}.qb)")
            resolved(q[-1], qb[-1], vdd)
            settles.append(max(settle_entry(times, q, vdd, start), settle_entry(times, qb, vdd, start)) - start)
            # both nodes below 10% of the supply after the wordline rises
            low = [max(a, b) for a, b in zip(q, qb)]
            discharges.append(crossing(times, low, 0.1 * vdd, -1, after=wordline) - wordline)
    v_start = sum(starts) / len(starts)
    c_row = sum(charges) / len(charges) / (vdd - v_start)
    _, tau = tail_fit(settles, slowest=len(settles) // 8)
    return {"v_start_v": v_start, "c_row_f": c_row, "tau_regen_ns": tau * 1e9,
            "t_discharge_ns": max(discharges) * 1e9}, statistics.median(settles)


def block_deck(header, netlist, loads, c_row, v_start, stop):
    """Header into the row's capacitance, decoder with its row, sense amplifier, one write."""
    params = " ".join(f"{name}={farads:.4e}" for name, farads in loads.items())
    row_cells = "\n".join(f"XW{cell} vdd vdd wl5 vdd vdd 0 wadi_cell" for cell in range(COLUMNS))
    wordlines = " ".join(f"wl{index}" for index in range(16))
    switches = " ".join(f"dbcsw{index}" for index in range(16))
    return f"""* wadi-print model parameters: header, decoder, sense amplifier, write
.include {header}
.include {netlist}
.param {params} crow={c_row:.4e}
Vdd vdd 0 {{vdd}}

* header charging the row from where the discharge left it
Vbcsw bcsw_src 0 PULSE({{vdd}} 0 1n 0.1n 0.1n 1u 2u)
Rbcsw bcsw_src bcsw 4.7k
XH bcsw vbc vdd wadi_hdr
Crow vbc 0 {{crow}}
.ic v(vbc)={v_start:.4f}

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

* sense amplifier resolving a 100 mV split one way, then timed resolving it the other way
Vbl bl 0 PWL(0 {{vdd - 0.1}} 10n {{vdd - 0.1}} 10.1n {{vdd}})
Vblb blb 0 PWL(0 {{vdd}} 10n {{vdd}} 10.1n {{vdd - 0.1}})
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
wrdata blocks.txt v(bcsw) v(vbc) v(wlen) v(wl5) v(hdroff) v(dbcsw5) v(saen) v(q) v(wwl) v(xc.q)
echo "blocks_done"
quit
.endc
.end
"""


def block_figures(folder, vdd, c_row, v_start, median_settle):
    """Header resistance from charging the row's capacitance alone, the ordinary cell's lag
    behind it, and the decoder, sense and write delays."""
    table = read_wrdata(os.path.join(folder, "blocks.txt"))
    times = column(table, "time")
    half = vdd / 2
    on = crossing(times, column(table, "v(bcsw)"), half, -1)
    charged = crossing(times, column(table, "v(vbc)"), 0.9 * vdd, 1, after=on)
    r_header = (charged - on) / (c_row * math.log((vdd - v_start) / (0.1 * vdd)))
    wlen = crossing(times, column(table, "v(wlen)"), half, 1)
    hdroff = crossing(times, column(table, "v(hdroff)"), half, 1)
    t_decoder = max(crossing(times, column(table, "v(wl5)"), half, 1) - wlen,
                    crossing(times, column(table, "v(dbcsw5)"), half, 1) - hdroff)
    saen = crossing(times, column(table, "v(saen)"), half, 1, after=20e-9)
    t_sense = crossing(times, column(table, "v(q)"), half, 1, after=saen) - saen
    wordline = crossing(times, column(table, "v(wwl)"), half, 1)
    t_write = crossing(times, column(table, "v(xc.q)"), half, -1) - wordline
    return {"r_header_ohm": r_header, "t_follow_ns": (median_settle - (charged - on)) * 1e9,
            "t_decoder_ns": t_decoder * 1e9,
            "t_sense_ns": t_sense * 1e9, "t_write_ns": t_write * 1e9}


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
    table = read_wrdata(os.path.join(folder, "gentime.txt"))
    times = column(table, "time")
    for cell in range(COLUMNS):
        resolved(column(table, f"v(xcore.xr{ROW}c{cell}_q)")[-1], column(table, f"v(xcore.xr{ROW}c{cell}_qb)")[-1], vdd)
    nodes = [values for name, values in table.items() if name.startswith("v(xcore.")]
    return generation_time(times, column(table, f"v(bcsw{ROW})"), nodes, vdd)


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
    """Runs the block decks and writes the model's parameter file; returns its path."""
    loads = wire_loads(netlist)
    # A row that has not settled in the window is run again over a ten times longer one, so a
    # header far weaker than drawn still gives its figures.
    for stop in ROW_WINDOWS:
        run_deck(folder, "rows", row_deck(header, netlist, loads, stop), "rows_done")
        try:
            row_params, median_settle = row_figures(folder, vdd)
            break
        except WaveError:
            if stop == ROW_WINDOWS[-1]:
                raise
    params = {"vdd_v": vdd, **row_params}
    run_deck(folder, "blocks", block_deck(header, netlist, loads, params["c_row_f"], params["v_start_v"],
                                          max(300e-9, 4 * median_settle)), "blocks_done")
    params.update(block_figures(folder, vdd, params["c_row_f"], params["v_start_v"], median_settle))
    path = os.path.join(folder, "wadi.params")
    with open(path, "w") as handle:
        handle.write(f"# wadi_macro model parameters at {corner}, seed {seed}, from benches/model.py\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.6g}\n")
    return path, params


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner, seed = os.environ["SIGNOFF_CORNER"], int(os.environ["SIGNOFF_SEED"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    loads = wire_loads(netlist)
    params_path, params = measure_parameters(folder, header, netlist, corner, seed, vdd)

    # The fingerprint file of this corner against the transistors at this seed
    bits_path = os.path.join(ROOT, "model", f"fingerprint_{corner}.txt")
    bits = read_bits(bits_path)
    log = run_deck(folder, "fingerprint", fingerprint_deck(header, netlist, loads), "nominal_done")
    at_corner = measures(log.split("corner_done")[0] + "corner_done", "corner_done")
    # A cell still unresolved at the end of the fingerprint deck disagrees with any file.
    transistor_bit = bit_or_none(at_corner["q_settled"], at_corner["qb_settled"], vdd)
    row, cell = divmod(seed - 1, COLUMNS)
    file_errors = int(bits[row][cell] != transistor_bit)

    # The model, then the core for a window of eight model generation times
    tgen_model, rows = run_model(folder, params_path, bits_path)
    model_errors = sum(read != "".join(map(str, expected)) for read, expected in zip(rows, bits))
    # The deck's own window holds a header a hundred times weaker than drawn, and its pulses repeat
    # after 1 us, so no window goes past it.
    stop = min(RELEASE + max(60e-9, 8 * tgen_model * 1e-9), CORE_WINDOW)
    for window in (stop, CORE_WINDOW):
        run_deck(folder, "gentime", core_deck(header, netlist, window), "core_done")
        try:
            tgen_core = core_tgen(folder, vdd) * 1e9
            break
        except WaveError:
            if window == CORE_WINDOW:
                raise

    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"tgen_model_ns = {tgen_model:.4f}")
    print(f"tgen_core_ns = {tgen_core:.4f}")
    print(f"tgen_err_pct = {error_pct(tgen_model, tgen_core):.3f}")
    print(f"file_errors = {file_errors}")
    print(f"model_row_errors = {model_errors}")


if __name__ == "__main__":
    main()
