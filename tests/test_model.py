import math
import subprocess
from statistics import NormalDist

import pytest

from wadi.model import ModelError, bits_from_runs, error_pct, read_bits, seed_of, tail_fit, write_bits

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


def settle_times(count, start, tau):
    """Settling times of cells whose mismatch sits exactly on the normal quantiles."""
    normal = NormalDist()
    return [start + tau * math.log(1 / normal.inv_cdf(0.5 + 0.5 * (rank + 0.5) / count))
            for rank in range(count)]


def test_tail_fit_recovers_time_constant_and_start():
    start, tau = tail_fit(settle_times(64, 4.0, 0.45))
    assert start == pytest.approx(4.0, abs=1e-9)
    assert tau == pytest.approx(0.45, abs=1e-9)


def test_tail_fit_ignores_order_and_scales_with_tau():
    times = settle_times(64, 2.0, 0.2)
    _, slow = tail_fit(list(reversed(times)))
    _, fast = tail_fit([2.0 + (value - 2.0) / 2 for value in times])
    assert slow == pytest.approx(0.2)
    assert fast == pytest.approx(0.1)


def test_tail_fit_of_identical_cells_is_flat():
    assert tail_fit([3.0] * 64)[1] == pytest.approx(0.0)


def test_tail_fit_needs_enough_cells():
    with pytest.raises(ModelError):
        tail_fit([1.0] * 10)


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


def model_rows(tmp_path, corner_file):
    """Rows that the timed model regenerates and reads with the given fingerprint file."""
    params = tmp_path / "wadi.params"
    params.write_text("vdd_v 1.62\nv_start_v 0.6\nc_row_f 2.6e-13\ntau_regen_ns 0.45\n"
                      "t_discharge_ns 0.35\nr_header_ohm 7800\nt_follow_ns 0.9\nt_decoder_ns 0.46\n"
                      "t_sense_ns 0.8\nt_write_ns 0.15\n")
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tb/wadi_model_tb.sv"),
                    str(ROOT / "model/wadi_macro.sv"), str(ROOT / "rtl/wadi_seq.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+wadi_params={params}", f"+wadi_bits={corner_file}"],
                         capture_output=True, text=True, check=True)
    return [line.split(" = ")[1] for line in run.stdout.splitlines() if line.startswith("row ")]


def test_model_with_typical_bits_fails_at_every_other_corner(tmp_path):
    typical = model_rows(tmp_path, ROOT / "model/fingerprint_tt.txt")
    for corner in ("ss", "ff", "sf", "fs"):
        expected = ["".join(map(str, bits)) for bits in read_bits(ROOT / f"model/fingerprint_{corner}.txt")]
        assert sum(read != wanted for read, wanted in zip(typical, expected)) > 0, corner
