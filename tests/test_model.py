import math
import re
import subprocess

import pytest

from wadi.model import (ModelError, add_to_subcircuit, bits_from_runs, decision_floor, decision_law, error_pct,
                        finish_law, printed_currents, read_bits, row_of_seed, seed_of, settle_time, sign_errors,
                        weakest, write_bits)

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


def law_cells(start, tau, weight):
    """Cells whose decision times follow the law exactly, from a fixed spread of currents."""
    loads = [(-1) ** index * 1e-9 * (10 + (37 * index) % 23) for index in range(40)]
    accesses = [(-1) ** (index // 3) * 1e-8 * (1 + (11 * index) % 5) for index in range(40)]
    decisions = [start + tau * math.log(1e-9 / abs(load + weight * access)) for load, access in zip(loads, accesses)]
    return decisions, loads, accesses


def test_decision_law_recovers_start_time_constant_and_weight():
    start, tau, weight = decision_law(*law_cells(9.2, 0.98, -0.1))
    assert start == pytest.approx(9.2, abs=1e-9)
    assert tau == pytest.approx(0.98, abs=1e-9)
    assert weight == pytest.approx(-0.1)


def test_decision_law_follows_the_sign_of_the_access_term_and_scales_with_tau():
    assert decision_law(*law_cells(9.2, 0.98, 0.1))[2] == pytest.approx(0.1)
    assert decision_law(*law_cells(9.2, 0.98, 0.0))[2] == 0.0
    assert decision_law(*law_cells(9.2, 0.49, -0.1))[1] == pytest.approx(0.49, abs=1e-9)


def test_decision_law_ignores_order():
    decisions, loads, accesses = law_cells(4.0, 0.3, 0.1)
    assert decision_law(decisions[::-1], loads[::-1], accesses[::-1]) == pytest.approx(
        decision_law(decisions, loads, accesses))


def test_decision_law_refuses_short_unequal_or_alike_input():
    decisions, loads, accesses = law_cells(4.0, 0.3, 0.1)
    with pytest.raises(ModelError):
        decision_law(decisions[:2], loads[:2], accesses[:2])
    with pytest.raises(ModelError):
        decision_law(decisions, loads[:-1], accesses)
    with pytest.raises(ModelError):
        decision_law([1.0] * 4, [0.0] * 4, [0.0] * 4)


def test_floor_meets_the_mean_of_the_most_balanced_cells_in_either_order():
    sizes = [4e-9, 1e-9, 5e-7, 2e-9, 3e-7]
    decisions = [6.0, 7.0, 1.0, 5.0, 2.0]
    # mean of the three most balanced is 6.0 = 9.0 + 1.5 ln(1 nA / floor)
    assert decision_floor(9.0, 1.5, decisions, sizes, count=3) == pytest.approx(1e-9 * math.exp(2.0))
    assert decision_floor(9.0, 1.5, decisions[::-1], sizes[::-1], count=3) == pytest.approx(1e-9 * math.exp(2.0))
    assert decision_floor(9.0, 3.0, decisions, sizes, count=3) == pytest.approx(1e-9 * math.exp(1.0))
    assert decision_floor(9.0, 1.5, decisions, sizes, count=1) == pytest.approx(1e-9 * math.exp(4.0 / 3))


@pytest.mark.parametrize("tau, sizes, count", [(0.0, [1e-9] * 5, 3), (1.5, [1e-9] * 4, 3), (1.5, [1e-9] * 5, 6)])
def test_floor_refuses_flat_law_or_unequal_input(tau, sizes, count):
    with pytest.raises(ModelError):
        decision_floor(9.0, tau, [6.0, 7.0, 1.0, 5.0, 2.0], sizes, count=count)


def test_settle_time_is_the_later_of_row_and_cell_with_their_overlap():
    # row-limited, cell-limited, and the two tails meeting: the later one gains t_recover ln 2
    assert settle_time(1.0, 4.5, 0.4, 0.0) == 4.5
    assert settle_time(6.0, 4.5, 0.4, 0.0) == pytest.approx(6.4)
    assert settle_time(4.1, 4.5, 0.4, 0.5) == pytest.approx(4.5 + 0.5 * math.log(2))
    assert settle_time(1.0, 4.5, 0.4, 0.5) == pytest.approx(4.5 + 0.5 * math.log1p(math.exp(-3.1 / 0.5)))
    assert settle_time(7.0, 4.5, 0.4, 0.5) == pytest.approx(7.4 + 0.5 * math.log1p(math.exp(-2.9 / 0.5)))
    assert settle_time(7.0, 4.5, 0.4, 0.25) < settle_time(7.0, 4.5, 0.4, 0.5)


def finish_cells(t_settle, t_finish, t_recover):
    """Cells whose settling times follow settle_time exactly, from a fixed spread of decisions."""
    decisions = [1.4 + 6.0 * ((17 * index) % 41 / 40) ** 2 for index in range(64)]
    return decisions, [settle_time(decision, t_settle, t_finish, t_recover) for decision in decisions]


def test_finish_law_recovers_its_three_figures_in_either_order():
    decisions, settles = finish_cells(4.45, 0.38, 0.5)
    assert finish_law(decisions, settles) == pytest.approx((4.45, 0.38, 0.5), abs=1e-6)
    assert finish_law(decisions[::-1], settles[::-1]) == pytest.approx((4.45, 0.38, 0.5), abs=1e-6)
    assert finish_law(*finish_cells(3.2, 0.7, 0.25)) == pytest.approx((3.2, 0.7, 0.25), abs=1e-6)


@pytest.mark.parametrize("change", ["short", "unequal", "early", "alike", "nan"])
def test_finish_law_refuses_short_unequal_or_garbled_input(change):
    decisions, settles = finish_cells(4.45, 0.38, 0.5)
    if change == "short":
        decisions, settles = decisions[:3], settles[:3]
    elif change == "unequal":
        settles = settles[:-1]
    elif change == "early":
        settles[5] = decisions[5] - 0.1
    elif change == "alike":
        decisions, settles = [5.0] * 8, [5.4] * 8
    else:
        settles[7] = float("nan")
    with pytest.raises(ModelError):
        finish_law(decisions, settles)


def test_weakest_cell_is_the_smallest_imbalance_in_either_order():
    loads, accesses = [3e-9, -1e-9, 2e-9], [0.0, -4e-9, 1e-8]
    assert weakest(loads, accesses, 0.0) == pytest.approx(1e-9)
    assert weakest(loads[::-1], accesses[::-1], 0.0) == pytest.approx(1e-9)
    assert weakest(loads, accesses, -0.5) == pytest.approx(1e-9)
    assert weakest(loads, accesses, 0.5) == pytest.approx(3e-9)
    assert weakest(loads, accesses, 0.0, floor=1e-9) == pytest.approx(2 ** 0.5 * 1e-9)
    with pytest.raises(ModelError):
        weakest(loads, accesses[:2], 0.0)


def test_sign_errors_count_cells_against_their_bits():
    loads, accesses = [2e-9, -1e-9, 3e-9], [0.0, 0.0, -1e-8]
    assert sign_errors(loads, accesses, 0.0, [1, 0, 1]) == 0
    assert sign_errors(loads, accesses, 0.0, [0, 1, 0]) == 3
    assert sign_errors(loads, accesses, 1.0, [1, 0, 1]) == 1
    assert sign_errors(loads[::-1], accesses[::-1], 1.0, [1, 0, 1][::-1]) == 1
    with pytest.raises(ModelError):
        sign_errors(loads, accesses, 0.0, [1, 0, 2])
    with pytest.raises(ModelError):
        sign_errors(loads, accesses, 0.0, [1, 0])


def test_row_of_seed_walks_the_rows():
    assert [row_of_seed(seed) for seed in (1, 2, 16, 17, 33)] == [0, 1, 15, 0, 0]
    with pytest.raises(ModelError):
        row_of_seed(0)


def test_cards_go_inside_the_named_subcircuit_only():
    text = ".subckt a x\nR1 x 0 1\n.ends a\n.subckt b y\nR2 y 0 1\n.ends b\n"
    added = add_to_subcircuit(text, "b", ["V1 y 0 0"])
    assert added == ".subckt a x\nR1 x 0 1\n.ends a\n.subckt b y\nR2 y 0 1\nV1 y 0 0\n.ends b\n"
    with pytest.raises(ModelError):
        add_to_subcircuit(text, "c", ["V1 y 0 0"])
    with pytest.raises(ModelError):
        add_to_subcircuit(text + text, "b", ["V1 y 0 0"])


def test_printed_currents_in_the_order_asked():
    log = "i(v.x0.vq) = -6.1e-10\ni(v.x0.vqb) = 2.5e-09\n"
    assert printed_currents(log, ["v.x0.vqb", "V.X0.VQ"]) == [pytest.approx(2.5e-9), pytest.approx(-6.1e-10)]


@pytest.mark.parametrize("log", [
    "i(v.x0.vq) = -6.1e-10\n",
    "i(v.x0.vq) = -6.1e-10\ni(v.x0.vqb) = 1e-9\ni(v.x0.vqb) = 1e-9\n",
    "i(v.x0.vq) = -6.1e-10\ni(v.x0.vqb) = nan\n",
    "i(v.x0.vq) = -6.1e-10\ni(v.x0.vqb) = 1e-9x\n",
])
def test_missing_repeated_or_garbled_currents_fail(log):
    with pytest.raises(ModelError):
        printed_currents(log, ["v.x0.vq", "v.x0.vqb"])


def test_error_is_absolute_and_relative_to_transistors():
    assert error_pct(5.0, 4.0) == pytest.approx(25.0)
    assert error_pct(3.0, 4.0) == pytest.approx(25.0)
    assert error_pct(4.0, 5.0) == pytest.approx(20.0)
    with pytest.raises(ModelError):
        error_pct(1.0, 0.0)


def make_runs(folder, corner, bit):
    for row in range(16):
        for column in range(16):
            run = folder / f"{corner}_sample_{seed_of(row, column)}"
            run.mkdir()
            (run / "command.log").write_text(f"flip = 0\nbit = {bit(row, column)}\nsplit_mv = 1.0\n")


def test_bits_are_placed_by_seed(tmp_path):
    make_runs(tmp_path, "ss", lambda row, column: int(row == 2 and column == 5))
    rows = bits_from_runs(tmp_path, "ss")
    assert seed_of(2, 5) == 38
    assert rows[2][5] == 1 and sum(map(sum, rows)) == 1
    path = tmp_path / "fingerprint_ss.txt"
    write_bits(path, rows, "a test")
    assert read_bits(path) == rows


def test_missing_or_garbled_run_fails(tmp_path):
    make_runs(tmp_path, "tt", lambda row, column: 0)
    (tmp_path / "tt_sample_17" / "command.log").write_text("flip = 0\nbit = 0.5\n")
    with pytest.raises(ModelError):
        bits_from_runs(tmp_path, "tt")
    with pytest.raises(FileNotFoundError):
        bits_from_runs(tmp_path, "ff")


@pytest.mark.parametrize("text", [
    "0" * 16 + "\n" * 1,
    ("0" * 16 + "\n") * 15 + "0" * 15 + "\n",
    ("0" * 16 + "\n") * 15 + "0" * 15 + "x\n",
    ("0" * 16 + "\n") * 17,
])
def test_short_or_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        read_bits(path)


PARAMS = {"t_settle_ns": "4.45", "t_finish_ns": "0.4", "t_recover_ns": "0.45", "decision_1na_ns": "9.2",
          "decision_tau_ns": "0.98", "t_discharge_ns": "0.35", "t_decoder_ns": "0.46", "t_sense_ns": "0.8",
          "t_write_ns": "0.15", **{f"imbalance_row{row}_na": "1000" for row in range(16)}}


def expected_tgen(imbalance_na, t_recover=0.45):
    """The model's equation in Python: the weakest cell's decision through settle_time."""
    return settle_time(9.2 + 0.98 * math.log(1 / imbalance_na), 4.45, 0.4, t_recover)


def run_model(tmp_path, params, rtl=ROOT / "rtl/wadi_seq.sv", corner_file=ROOT / "model/fingerprint_tt.txt"):
    """The model's bench with the given parameters, as (exit code, log)."""
    path = tmp_path / "wadi.params"
    path.write_text("".join(f"{name} {value}\n" for name, value in params.items()))
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tb/wadi_model_tb.sv"),
                    str(ROOT / "model/wadi_macro.sv"), str(rtl)], check=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+wadi_params={path}", f"+wadi_bits={corner_file}"],
                         capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def model_tgen(tmp_path, **changes):
    code, log = run_model(tmp_path, {**PARAMS, **changes})
    assert code == 0, log
    return float(re.search(r"^tgen_ns = (\S+)$", log, re.MULTILINE).group(1))


def test_generation_waits_for_the_row_to_settle_when_every_cell_decides_early(tmp_path):
    # 1000 nA decides at 2.43 ns, so the row's own settling at 4.45 ns holds, plus a little overlap
    assert model_tgen(tmp_path) == pytest.approx(expected_tgen(1000), abs=2e-3)
    assert 4.45 < expected_tgen(1000) < 4.47
    assert model_tgen(tmp_path, t_recover_ns="0") == pytest.approx(4.45, abs=2e-3)


def test_generation_follows_its_own_rows_most_balanced_cell(tmp_path):
    slow = expected_tgen(10)
    assert slow > 6.5
    assert model_tgen(tmp_path, imbalance_row5_na="10") == pytest.approx(slow, abs=2e-3)
    assert model_tgen(tmp_path, imbalance_row5_na="5") == pytest.approx(expected_tgen(5), abs=2e-3)
    assert expected_tgen(5) - slow == pytest.approx(0.98 * math.log(2), abs=0.01)
    assert model_tgen(tmp_path, imbalance_row4_na="10") == pytest.approx(expected_tgen(1000), abs=2e-3)


def test_generation_where_cell_and_row_meet_gains_the_overlap(tmp_path):
    # 4.05 ns decision plus 0.4 ns meets the row's 4.45 ns, so 0.45 ln 2 is added
    meeting = math.exp((9.2 - 4.05) / 0.98)
    assert model_tgen(tmp_path, imbalance_row5_na=f"{meeting:.6f}") == pytest.approx(4.45 + 0.45 * math.log(2),
                                                                                    abs=2e-3)
    assert model_tgen(tmp_path, imbalance_row5_na=f"{meeting:.6f}", t_recover_ns="0") == pytest.approx(4.45, abs=2e-3)


@pytest.mark.parametrize("changes", [
    {"t_spare_ns": "1.0"},
    {"r_header_ohm": "7800"},
    {"imbalance_row7_na": None},
    {"t_settle_ns": None},
    {"decision_tau_ns": "0.9x"},
    {"decision_tau_ns": "-0.1"},
    {"t_recover_ns": "-0.1"},
    {"t_settle_ns": "0"},
    {"imbalance_row0_na": "0"},
])
def test_model_refuses_unknown_missing_or_garbled_keys(tmp_path, changes):
    params = {**PARAMS, **changes}
    params = {name: value for name, value in params.items() if value is not None}
    code, log = run_model(tmp_path, params)
    assert code != 0 and "wadi_macro:" in log, log


def test_model_reports_bitlines_grounded_under_a_held_rows_wordline(tmp_path):
    code, log = run_model(tmp_path, PARAMS)
    assert code == 0 and "bitlines grounded" not in log, log
    rtl = tmp_path / "rtl" / "wadi_seq.sv"
    rtl.parent.mkdir()
    rtl.write_text((ROOT / "rtl/wadi_seq.sv").read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/cases/seq_blgnd_at_float.patch")], cwd=tmp_path,
                   check=True)
    code, log = run_model(tmp_path, PARAMS, rtl=rtl)
    assert code == 0, log
    assert "row 5 unknown, bitlines grounded under the wordline of a row that is not floated" in log


def test_sequencer_bench_fails_on_the_rows_that_the_model_reports(tmp_path):
    params = tmp_path / "wadi.params"
    params.write_text("".join(f"{name} {value}\n" for name, value in PARAMS.items()))
    rtl = tmp_path / "rtl" / "wadi_seq.sv"
    rtl.parent.mkdir()
    rtl.write_text((ROOT / "rtl/wadi_seq.sv").read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/cases/seq_blgnd_at_float.patch")], cwd=tmp_path,
                   check=True)
    failures = []
    for source in (ROOT / "rtl/wadi_seq.sv", rtl):
        binary = tmp_path / "seq.vvp"
        subprocess.run(["iverilog", "-g2012", "-s", "wadi_seq_tb", "-o", str(binary), str(ROOT / "tb/wadi_seq_tb.sv"),
                        str(ROOT / "model/wadi_macro.sv"), str(source)], check=True)
        run = subprocess.run(["vvp", "-n", str(binary), f"+wadi_params={params}",
                              f"+wadi_bits={ROOT / 'model/fingerprint_tt.txt'}"], capture_output=True, text=True)
        failures.append(int(re.search(r"^failures = (\d+)$", run.stdout, re.MULTILINE).group(1)))
    assert failures[0] == 0 and failures[1] > 0


def model_rows(tmp_path, corner_file):
    """Rows that the timed model regenerates and reads with the given fingerprint file."""
    code, log = run_model(tmp_path, PARAMS, corner_file=corner_file)
    assert code == 0, log
    return [line.split(" = ")[1] for line in log.splitlines() if line.startswith("row ")]


def test_model_with_typical_bits_fails_at_every_other_corner(tmp_path):
    typical = model_rows(tmp_path, ROOT / "model/fingerprint_tt.txt")
    for corner in ("ss", "ff", "sf", "fs"):
        expected = ["".join(map(str, bits)) for bits in read_bits(ROOT / f"model/fingerprint_{corner}.txt")]
        assert sum(read != wanted for read, wanted in zip(typical, expected)) > 0, corner
