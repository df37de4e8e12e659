import math
import os
import statistics
import sys

import numpy
import pytest

from wadi.netlist import NetlistError
from wadi.noisy import (BOLTZMANN, channel_amplitude, gamma, held_density, held_sigma, noisy_copy, sampled_charge,
                        subcircuit, transistors)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noisy as bench  # noqa: E402
from fingerprint import deck as fingerprint_deck, measures  # noqa: E402
from wadi.batch import run_deck  # noqa: E402
from wadi.stats import bit_of  # noqa: E402

CELL = """* a cell
.subckt wadi_cell BL BLB WL VBC VDD VSS
X0 VSS qb q VSS sky130_fd_pr__nfet_01v8 w=1.1
+ l=0.3
X2 q WL BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 VBC qb q VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw0 q qb 0.2f
.ends
"""

# Offset sigma of the latch at tt (noise bench, extracted cell)
OFFSET_SIGMA_MV = 13.3

# Loads of the one-cell row in the bench tests
LOADS = {"cvbc": 1e-15, "cwl": 2e-15, "cbl": 16e-15, "cblb": 16e-15}


def test_held_samples_known_answers():
    assert held_sigma(4e-15, 10e-12) == pytest.approx(math.sqrt(2e-4))
    assert held_density(math.sqrt(2e-4), 10e-12) == pytest.approx(4e-15)
    assert held_sigma(4e-15, 5e-12) == pytest.approx(math.sqrt(2) * held_sigma(4e-15, 10e-12))
    with pytest.raises(ValueError):
        held_sigma(-1e-15, 10e-12)
    with pytest.raises(ValueError):
        held_density(1e-3, 0)


def test_gamma_known_answer():
    gm = 10e-6
    density = 4 * BOLTZMANN * 300 * gm * 2 / 3
    assert gamma(density, gm, 300) == pytest.approx(2 / 3)
    assert gamma(density, 2 * gm, 300) == pytest.approx(1 / 3)
    with pytest.raises(ValueError):
        gamma(density, 0, 300)


def test_channel_amplitude_gives_the_density_at_the_sized_current():
    # c^2 |Id| 2T is the density of c sqrt(|Id|) u with unit samples held for T
    scale = channel_amplitude(2e-25, 2.5e-7, 10e-12)
    assert held_density(scale * math.sqrt(2.5e-7), 10e-12) == pytest.approx(2e-25)
    assert channel_amplitude(2e-25, -2.5e-7, 10e-12) == pytest.approx(scale)
    assert channel_amplitude(2e-25, 2.5e-7, 20e-12) == pytest.approx(scale / math.sqrt(2))
    assert channel_amplitude(4e-25, 5e-7, 10e-12) == pytest.approx(scale)
    with pytest.raises(ValueError):
        channel_amplitude(2e-25, 0, 10e-12)


def test_sampled_charge_known_answer():
    # 1e-15 F at 300 K keeps sqrt(kT C) = 2.035e-18 C, or 2.035 mV on the node
    assert sampled_charge(1e-15, 300) == pytest.approx(math.sqrt(BOLTZMANN * 300 * 1e-15))
    assert sampled_charge(1e-15, 300) / 1e-15 == pytest.approx(2.035e-3, rel=1e-3)
    assert sampled_charge(4e-15, 300) == pytest.approx(2 * sampled_charge(1e-15, 300))
    with pytest.raises(ValueError):
        sampled_charge(0, 300)
    with pytest.raises(ValueError):
        sampled_charge(1e-15, -1)


def test_transistors_in_order_with_continuations():
    found = transistors(CELL, "wadi_cell")
    assert [device[0] for device in found] == ["x0", "x2", "x3"]
    assert found[0] == ("x0", "VSS", "qb", "q", "VSS", "sky130_fd_pr__nfet_01v8")
    header, body = subcircuit(CELL, "WADI_CELL")
    assert header[2:] == ["BL", "BLB", "WL", "VBC", "VDD", "VSS"] and len(body) == 4


def test_missing_subcircuit_or_instance_fails():
    with pytest.raises(NetlistError):
        transistors(CELL, "wadi_half")
    with pytest.raises(NetlistError):
        subcircuit(CELL.replace(".ends", ""), "wadi_cell")
    with pytest.raises(NetlistError):
        noisy_copy(CELL, "wadi_cell", "wadi_cell_noisy", {"x9": "noise_x9"})


def test_noisy_copy_keeps_every_card_in_place():
    copy = noisy_copy(CELL, "wadi_cell", "wadi_cell_noisy", {"x0": "noise_x0", "X3": "noise_x3"})
    lines = copy.splitlines()
    assert lines[0] == ".subckt wadi_cell_noisy BL BLB WL VBC VDD VSS" and lines[-1] == ".ends wadi_cell_noisy"
    kept = [line.split()[0] for line in lines[1:-1] if not line[0] in "VB"]
    assert kept == ["X0", "X2", "X3", "Cw0"]
    assert "X0 x0_drain qb q VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.3" in lines
    assert "Vx0_sense x0_drain VSS 0" in lines
    assert "Bx0_noise VSS q I={noise_x0}*pow(i(Vx0_sense)*i(Vx0_sense)+1e-24,0.25)*v(x0_noise)" in lines
    assert "Vx3_noise x3_noise 0 dc 0 trrandom(2 {noise_step} {noise_delay} 1 0)" in lines
    assert "X2 q WL BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in lines


def test_noisy_copy_puts_offsets_in_series_with_the_gates():
    copy = noisy_copy(CELL, "wadi_cell", "wadi_cell_noisy", {"x0": "noise_x0"}, ["X0", "x3"])
    lines = copy.splitlines()
    assert "Vx0_offset qb x0_gate PULSE(0 0 0 1e-11 1e-11 1 2)" in lines
    assert "Vx3_offset qb x3_gate PULSE(0 0 0 1e-11 1e-11 1 2)" in lines
    assert "X0 x0_drain x0_gate q VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.3" in lines
    assert "X3 VBC x3_gate q VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" in lines
    assert "X2 q WL BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in lines
    with pytest.raises(NetlistError):
        noisy_copy(CELL, "wadi_cell", "wadi_cell_noisy", {}, ["x9"])


def test_release_and_sample_times_from_the_body_pulses():
    body = "Vbcsw bcsw_src 0 PULSE(0 {vdd} 1n 0.2n 0.2n 29.8n 1u)\nVwl wl_src 0 PULSE(0 {vdd} 11n 0.2n 0.3n 9.8n 1u)\n"
    assert bench.release_time(body) == pytest.approx(31e-9)
    assert bench.release_time(body.replace("29.8n", "39.8n")) == pytest.approx(41e-9)
    # the sample lands once the wordline's fall has ended, not when it starts
    assert bench.sample_time(body) == pytest.approx(21.3e-9 + bench.FREEZE_DELAY)
    with pytest.raises(SystemExit):
        bench.release_time("Vbcsw bcsw_src 0 0\n")
    with pytest.raises(SystemExit):
        bench.sample_time(body.splitlines()[0])


def test_draws_differ_by_kind_seed_and_regeneration():
    first = bench.draws(bench.SAMPLE_SEED_BASE, 1, 0, 2)
    assert first == bench.draws(bench.SAMPLE_SEED_BASE, 1, 0, 2)
    others = [bench.draws(bench.OFFSET_SEED_BASE, 1, 0, 2), bench.draws(bench.SAMPLE_SEED_BASE, 2, 0, 2),
              bench.draws(bench.SAMPLE_SEED_BASE, 1, 1, 2)]
    assert all(set(first).isdisjoint(other) for other in others)


def spinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset num_threads=1\n")


def test_held_source_density_matches_its_noise_figure(tmp_path, monkeypatch):
    # A 10 kohm resistor's .noise density sizes a held source, whose transient is then read back
    spinit(tmp_path)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    deck = "* resistor noise\nVin a 0 dc 0 ac 1\nR1 a b 10k\nR2 b 0 1e12\n.control\n" \
           "noise v(b) Vin lin 1 1meg 1meg\nprint onoise_spectrum\necho done\nquit\n.endc\n.end\n"
    log = run_deck(str(tmp_path), "resistor", deck, "done")
    density = float(log.split("onoise_spectrum =")[1].split()[0]) ** 2
    assert density == pytest.approx(4 * BOLTZMANN * 300.15 * 10e3, rel=0.01)

    step, count = 10e-12, 65536
    deck = f"""* held source
Vn n 0 dc 0 trrandom(2 {step:g} 0 {held_sigma(density, step):.6e} 0)
Rn n 0 1k
.control
setseed 11
tran {step:g} {count * step:g} 0 {step:g}
linearize v(n)
wrdata samples.txt v(n)
echo done
quit
.endc
.end
"""
    run_deck(str(tmp_path), "held", deck, "done")
    samples = numpy.loadtxt(tmp_path / "samples.txt")[1:count + 1, 1]
    segments = samples.reshape(64, -1)
    spectrum = numpy.abs(numpy.fft.rfft(segments - segments.mean(axis=1, keepdims=True), axis=1)) ** 2
    # one-sided density of the held waveform below a twentieth of 1/step, where sinc^2 is above 0.99
    low = spectrum[:, 1:segments.shape[1] // 20].mean()
    assert 2 * step * low / segments.shape[1] == pytest.approx(density, rel=0.10)


def kit_header(folder, seed):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    combined = os.path.join(root, "sky130A", "libs.tech", "combined")
    parts = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
             "corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice"]
    lines = ["* tt", ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {os.path.join(combined, part)}" for part in parts]
    lines += [f".option seed={seed} klu", ".temp 27", ".param vdd=1.8"]
    path = os.path.join(folder, f"header_{seed}.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


@pytest.fixture
def one_cell(tmp_path, monkeypatch):
    spinit(tmp_path)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    netlist = tmp_path / "cells.spice"
    parts = [os.path.join(CASES, "noisy_cell.spice"), os.path.join(ROOT, "cells", "wadi_hdr.spice"),
             os.path.join(ROOT, "cells", "wadi_blgnd.spice")]
    netlist.write_text("".join(open(part).read() for part in parts))
    with open(os.path.join(CASES, "noisy_row.cir")) as handle:
        body = handle.read()
    return tmp_path, str(netlist), body


def noiseless_bit(folder, header, netlist, body):
    """The bit of the fingerprint deck itself, with the plain cell, on the same body."""
    path = os.path.join(folder, "plain.cir")
    with open(path, "w") as handle:
        handle.write(body)
    text = fingerprint_deck(header, netlist, LOADS).replace(f".include {bench.BODY}", f".include {path}")
    log = run_deck(folder, "plain", text, "nominal_done")
    corner = measures(log, "corner_done")
    return bit_of(corner["q_settled"], corner["qb_settled"], 1.8)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_zero_amplitude_keeps_the_noiseless_bit(one_cell, seed):
    folder, netlist, body = one_cell
    header = kit_header(folder, seed)
    figures = bench.regenerate(str(folder), header, netlist, body, LOADS, 1.8, 27, seed, runs=2, scale=0)
    assert figures["bit"] == noiseless_bit(str(folder), header, netlist, body)
    assert figures["flip_probability"] == 0 and figures["flip"] == 0
    assert figures["release_shift_mv"] < 1e-3


def test_sources_leave_the_split_at_release(one_cell):
    # The kT/C sample moves the split at release by design, so it is off here; the flicker
    # offsets stay, because a constant gate offset must not move it either
    folder, netlist, body = one_cell
    figures = bench.regenerate(str(folder), kit_header(folder, 1), netlist, body, LOADS, 1.8, 27, 1, runs=3,
                               sample=False)
    assert figures["release_shift_mv"] < OFFSET_SIGMA_MV / 10
    assert figures["sample_split_mv"] == 0 and figures["flicker_offset_mv"] > 0
    assert figures["split_spread_mv"] > 0.1
    assert all(figures[f"gamma_{name}"] > 0.3 for name in ("xloadl", "xdownl", "xloadr", "xdownr"))
    assert "gamma_xpassl" not in figures


def test_sample_spreads_the_split_as_kt_over_c(one_cell):
    folder, netlist, body = one_cell
    at_release, at_landing, expected = bench.release_splits(str(folder), kit_header(folder, 1), netlist, body, LOADS,
                                                            27, 1, runs=90)
    # The test cell's storage node holds 8.9 fF at 0 V, where the sample is taken (10.4 fF at the
    # metastable point), and sqrt(2kT/C) is 0.964 mV on it at 27 C
    assert expected == pytest.approx(0.964e-3, rel=0.02)
    # The sample deviation of 90 normal draws has a standard error of 1/sqrt(2 x 89) = 7.5%. Three
    # of them (22.5%) fail a right sample about once in 370 seed sets and still catch one node's
    # kT/C taken for the split's (a factor sqrt 2).
    assert statistics.stdev(at_release) == pytest.approx(expected, rel=0.225)
    assert statistics.stdev(at_landing) == pytest.approx(expected, rel=0.225)


def test_a_body_without_the_seeded_cell_fails(one_cell):
    folder, netlist, body = one_cell
    with pytest.raises(SystemExit):
        bench.regenerate(str(folder), kit_header(folder, 1), netlist, body.replace("X7 ", "X8 "), LOADS,
                         1.8, 27, 1, runs=1)
