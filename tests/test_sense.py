import contextlib
import io
import os
import subprocess
import sys

import pytest

from wadi.waves import WaveError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sense  # noqa: E402

VDD = 1.8
COLUMNS = ["time", "v(vdd)", "v(saen)", "v(bl_src)", "v(blb_src)", "v(bl)", "v(blb)", "v(q)"]


def waves(settles, rails=None, split=0.1):
    """A table like the deck's, on a 50 ps grid: SAEN high from 10 to 18 ns of every 20 ns, the split
    alternating in sign from positive, and Q ramping linearly from the other rail to its own over
    settles[k] from the start of each enable."""
    rails = rails or [VDD if k % 2 == 0 else 0.0 for k in range(len(settles))]
    period, step = 20000, 50
    rows = []
    q = VDD - rails[0]
    for ps in range(0, period * len(settles) + step, step):
        pulse = min(ps // period, len(settles) - 1)
        into = ps - pulse * period
        saen = VDD if 10000 < into < 18000 else 0.0
        high, low = VDD, VDD - split
        bl, blb = (high, low) if pulse % 2 == 0 else (low, high)
        if into >= 10000:
            start = VDD - rails[pulse]
            share = min(1.0, (into - 10000) * 1e-12 / settles[pulse])
            q = start + share * (rails[pulse] - start)
        rows.append([ps * 1e-12, VDD, saen, bl, blb, bl, blb, q])
    return {name: [row[i] for row in rows] for i, name in enumerate(COLUMNS)}


def test_every_decision_right_and_settled():
    found = sense.decisions(waves([1e-9, 1e-9, 1e-9, 1e-9]))
    assert len(found) == 4
    assert [right for _, _, right in found] == [True] * 4
    assert [applied > 0 for applied, _, _ in found] == [True, False, True, False]
    for applied, settled, _ in found:
        assert abs(applied) == pytest.approx(0.1)
        # Q ramps over 1 ns and enters the band at 90% of its swing, timed from SAEN's crossing,
        # which the table's sampling puts 0.025 ns after the ramp starts
        assert settled == pytest.approx(0.875e-9, abs=0.01e-9)


def test_wrong_rail_is_an_error():
    rails = [VDD, VDD, VDD, 0.0]
    found = sense.decisions(waves([1e-9] * 4, rails=rails))
    assert [right for _, _, right in found] == [True, False, True, True]


def test_late_settling_is_an_error():
    found = sense.decisions(waves([3e-9, 6e-9, 1e-9, 1e-9]))
    assert [right for _, _, right in found] == [True, False, True, True]
    assert found[0][1] == pytest.approx(2.675e-9, abs=0.01e-9)
    assert found[1][1] == pytest.approx(5.375e-9, abs=0.01e-9)


def test_swapped_split_inverts_every_decision():
    table = waves([1e-9] * 4)
    table["v(bl_src)"], table["v(blb_src)"] = table["v(blb_src)"], table["v(bl_src)"]
    found = sense.decisions(table)
    assert [right for _, _, right in found] == [False] * 4


def test_worst_settling_in_either_order(tmp_path, monkeypatch):
    for settles in ([1e-9, 2e-9, 1e-9, 1e-9], [2e-9, 1e-9, 1e-9, 1e-9]):
        write(tmp_path, waves(settles))
        out = run_main(tmp_path, monkeypatch)
        assert "errors = 0" in out
        assert figure(out, "settle_ns") == pytest.approx(1.775, abs=0.01)


def test_no_split_is_refused():
    with pytest.raises(WaveError):
        sense.decisions(waves([1e-9] * 4, split=0.01))


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        sense.main()
    table = waves([1e-9] * 4)
    del table["v(q)"]
    write(tmp_path, table)
    with pytest.raises(SystemExit):
        sense.main()
    (tmp_path / "sense.txt").write_text("time v(q)\n0 1.8\nhalf 1.8\n")
    with pytest.raises(SystemExit):
        sense.main()


def test_pulse_count_is_checked(tmp_path, monkeypatch):
    write(tmp_path, waves([1e-9] * 3))
    with pytest.raises(SystemExit):
        run_main(tmp_path, monkeypatch)


def test_script_prints_the_figures(tmp_path):
    write(tmp_path, waves([1e-9, 1e-9, 6e-9, 1e-9]))
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "sense.py")], capture_output=True,
                         text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, check=True).stdout
    assert "errors = 1" in out
    assert "split_mv = 100.0" in out
    assert "settle_ns" in out


def figure(out, name):
    for line in out.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in {out!r}")


def write(folder, table):
    lines = [" ".join(table)]
    length = len(next(iter(table.values())))
    lines += [" ".join(f"{table[name][i]:.9g}" for name in table) for i in range(length)]
    (folder / "sense.txt").write_text("\n".join(lines) + "\n")


def run_main(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        sense.main()
    return out.getvalue()
