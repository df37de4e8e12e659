import pytest

from wadi.batch import printed, run_deck

DECK = """* batch test
V1 a 0 1
R1 a 0 1k
.control
op
print v(a)
echo "{marker}"
quit
.endc
.end
"""


def test_log_is_kept_and_returned(tmp_path):
    log = run_deck(str(tmp_path), "divider", DECK.format(marker="divider_done"), "divider_done")
    assert "divider_done" in log
    assert (tmp_path / "divider.log").read_text() == log


def test_missing_marker_fails(tmp_path):
    with pytest.raises(SystemExit):
        run_deck(str(tmp_path), "divider", DECK.format(marker="other"), "divider_done")


def test_broken_deck_fails(tmp_path):
    with pytest.raises(SystemExit):
        run_deck(str(tmp_path), "broken", "* broken\nR1 a\n.control\nop\necho done\n.endc\n.end\n", "never")


def test_printed_reads_the_one_value(tmp_path):
    log = run_deck(str(tmp_path), "divider", DECK.format(marker="divider_done"), "divider_done")
    assert printed(log, "v(a)") == pytest.approx(1.0)
    assert printed("gain[0] = -3.5e+01\n", "gain[0]") == pytest.approx(-35.0)


@pytest.mark.parametrize("log", ["", "other = 1\n", "x = 1\nx = 2\n", " x = 1\n"])
def test_printed_needs_exactly_one_value(log):
    with pytest.raises(SystemExit):
        printed(log, "x")
