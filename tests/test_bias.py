import pytest

from wadi.bias import bit_of_run, main, wilson_interval


def test_interval_of_an_even_split():
    low, high = wilson_interval(1024, 2048)
    assert low == pytest.approx(0.5 - 0.02165, abs=2e-4)
    assert high == pytest.approx(0.5 + 0.02165, abs=2e-4)


def test_interval_follows_the_count_of_ones():
    low, high = wilson_interval(1100, 2048)
    assert 0.515 < low < 0.537 < high < 0.560
    low_few, high_few = wilson_interval(948, 2048)
    assert high_few < 0.485 and low_few > 0.44


def test_interval_refuses_impossible_counts():
    with pytest.raises(ValueError):
        wilson_interval(5, 4)
    with pytest.raises(ValueError):
        wilson_interval(0, 0)


def run_folder(tmp_path, name, text):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "command.log").write_text(text)
    return folder


def test_bits_are_read_from_each_run(tmp_path, capsys):
    for index, bit in enumerate([1, 0, 1, 1], start=1):
        run_folder(tmp_path, f"tt_sample_{index}", f"flip = 0\nbit = {bit}\nsplit_mv = 3.2\n")
    main(["bias", str(tmp_path)])
    printed = capsys.readouterr().out
    assert "seeds = 4" in printed
    assert "ones_fraction = 0.7500" in printed


def test_missing_or_garbled_bit_fails(tmp_path):
    with pytest.raises(ValueError):
        bit_of_run(run_folder(tmp_path, "tt_sample_1", "flip = 0\nsplit_mv = 3.2\n"))
    with pytest.raises(ValueError):
        bit_of_run(run_folder(tmp_path, "tt_sample_2", "bit = 0.5\n"))
    with pytest.raises(FileNotFoundError):
        bit_of_run(tmp_path / "tt_sample_3")
