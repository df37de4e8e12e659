import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BITS = ROOT / "model/fingerprint_tt.txt"
CASE = ROOT / "tests/cases/model_flips.txt"

PARAMS = {"t_settle_ns": "4.45", "t_finish_ns": "0.4", "t_recover_ns": "0.45", "decision_1na_ns": "9.2",
          "decision_tau_ns": "0.98", "t_discharge_ns": "0.35", "t_decoder_ns": "0.46", "t_sense_ns": "0.8",
          "t_write_ns": "0.15", **{f"imbalance_row{row}_na": "1000" for row in range(16)}}


def noiseless_rows():
    return [line.strip() for line in BITS.read_text().splitlines() if not line.startswith("#")]


def flip_text(chances):
    return "# test chances\n" + "".join(" ".join(str(value) for value in row) + "\n" for row in chances)


def quiet():
    return [[0] * 16 for _ in range(16)]


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """The model's bench and the enrollment bench, compiled once, and a parameter file."""
    folder = tmp_path_factory.mktemp("flips")
    (folder / "wadi.params").write_text("".join(f"{name} {value}\n" for name, value in PARAMS.items()))
    for top in ("wadi_model_tb", "wadi_enroll_tb"):
        subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(folder / f"{top}.vvp"), str(ROOT / f"tb/{top}.sv"),
                        str(ROOT / "model/wadi_macro.sv"), str(ROOT / "rtl/wadi_seq.sv")], check=True)
    return folder


def run(build, top, *plusargs, program=None):
    """One bench run with the test parameters and the typical bits, as (exit code, log)."""
    ran = subprocess.run(["vvp", "-n", str(program or build / f"{top}.vvp"), f"+wadi_params={build / 'wadi.params'}",
                          f"+wadi_bits={BITS}", *plusargs], capture_output=True, text=True, cwd=build)
    return ran.returncode, ran.stdout + ran.stderr


def model_rows(build, chances=None, *plusargs):
    """Rows as the model's bench reads them after regenerating each, column 0 first."""
    if chances is None:
        code, log = run(build, "wadi_model_tb", *plusargs)
    else:
        path = build / "flips.txt"
        path.write_text(flip_text(chances))
        code, log = run(build, "wadi_model_tb", f"+wadi_flips={path}", *plusargs)
    assert code == 0, log
    return [line.split(" = ")[1] for line in log.splitlines() if line.startswith("row ")]


def test_cells_that_always_or_never_flip(build):
    assert model_rows(build) == noiseless_rows()
    assert model_rows(build, quiet()) == noiseless_rows()

    # a one and a zero of the typical bits, each always flipping
    chances = quiet()
    chances[0][2] = chances[7][3] = 1000000
    expected = noiseless_rows()
    assert expected[0][2] == "1" and expected[7][3] == "0"
    expected[0] = expected[0][:2] + "0" + expected[0][3:]
    expected[7] = expected[7][:3] + "1" + expected[7][4:]
    assert model_rows(build, chances) == expected


def test_even_chances_follow_the_seed(build):
    chances = quiet()
    chances[3] = [500000] * 16
    first = model_rows(build, chances)
    assert model_rows(build, chances, "+wadi_flip_seed=1") == first
    assert model_rows(build, chances) == first
    second = model_rows(build, chances, "+wadi_flip_seed=2")
    assert second != first
    assert first[:3] + first[4:] == noiseless_rows()[:3] + noiseless_rows()[4:]
    assert second[:3] + second[4:] == noiseless_rows()[:3] + noiseless_rows()[4:]


ROW = " ".join(["0"] * 16) + "\n"


@pytest.mark.parametrize("text", [
    "",
    ROW * 15,
    ROW * 17,
    ROW * 15 + " ".join(["0"] * 15) + "\n",
    ROW * 15 + " ".join(["0"] * 17) + "\n",
    ROW * 15 + "12a" + " 0" * 15 + "\n",
    ROW * 15 + "-5" + " 0" * 15 + "\n",
    ROW * 15 + "0.5" + " 0" * 15 + "\n",
    ROW * 15 + "1000001" + " 0" * 15 + "\n",
    ROW * 15 + "99999999999" + " 0" * 15 + "\n",
])
def test_short_garbled_or_out_of_range_file_stops_the_model(build, text):
    path = build / "garbled.txt"
    path.write_text(text)
    code, log = run(build, "wadi_model_tb", f"+wadi_flips={path}")
    assert code != 0 and "wadi_macro:" in log and "row 0 =" not in log, log


@pytest.mark.parametrize("plusargs", [
    [f"+wadi_flips={ROOT / 'tests/cases/no_such_flips.txt'}"],
    [f"+wadi_flips={CASE}", "+wadi_flip_seed=x1"],
    [f"+wadi_flips={CASE}", "+wadi_flip_seed="],
    ["+wadi_flip_seed=3"],
])
def test_missing_file_or_bad_seed_stops_the_model(build, plusargs):
    code, log = run(build, "wadi_model_tb", *plusargs)
    assert code != 0 and "wadi_macro:" in log and "row 0 =" not in log, log


def figures(log):
    return {name: int(value) for name, value in re.findall(r"^(masked|failures) = (\d+)$", log, re.MULTILINE)}


def test_enrollment_bench_passes_the_known_answers_and_needs_its_file(build):
    code, log = run(build, "wadi_enroll_tb", f"+wadi_flips={CASE}")
    assert code == 0, log
    # rows 1 and 2 and the even cell of row 0 can mask at most 33 columns in the first round
    assert figures(log)["failures"] == 0 and 17 <= figures(log)["masked"] <= 33, log
    code, log = run(build, "wadi_enroll_tb")
    assert code != 0 and "failures = 0" not in log, log


def test_enrollment_bench_catches_flips_at_half_their_chance(build, tmp_path):
    model = tmp_path / "model" / "wadi_macro.sv"
    model.parent.mkdir()
    model.write_text((ROOT / "model/wadi_macro.sv").read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/cases/model_flips_halved.patch")], cwd=tmp_path,
                   check=True)
    program = tmp_path / "halved.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "wadi_enroll_tb", "-o", str(program),
                    str(ROOT / "tb/wadi_enroll_tb.sv"), str(model), str(ROOT / "rtl/wadi_seq.sv")], check=True)
    code, log = run(build, "wadi_enroll_tb", f"+wadi_flips={CASE}", program=program)
    assert code == 0, log
    assert figures(log)["failures"] > 0
    assert re.search(r"row 1 drew \d+ flips, expected 240\.0", log), log
