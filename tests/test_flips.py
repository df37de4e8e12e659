import pytest

from wadi.flips import cell_flips, main, pair_fraction, run_figures, runs_by_corner


def run_folder(root, name, text):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return folder


def test_pair_fraction_known_answers():
    assert pair_fraction(1, 16) == pytest.approx(0.125)
    assert pair_fraction(8, 16) == pytest.approx(128 / 240)
    assert pair_fraction(15, 16) == pytest.approx(pair_fraction(1, 16))
    assert pair_fraction(0, 16) == 0
    with pytest.raises(ValueError):
        pair_fraction(17, 16)
    with pytest.raises(ValueError):
        pair_fraction(0, 1)


def test_cell_flips_must_be_a_count():
    assert cell_flips({"flip_probability": 0.0625, "runs": 16}) == (1, 16)
    with pytest.raises(ValueError):
        cell_flips({"flip_probability": 0.07, "runs": 16})
    with pytest.raises(ValueError):
        cell_flips({"runs": 16})


def test_garbled_missing_or_repeated_figures_fail(tmp_path):
    with pytest.raises(ValueError):
        run_figures(run_folder(tmp_path, "tt_sample_1", "runs = 16\nflip_probability = nan%\n"))
    with pytest.raises(ValueError):
        run_figures(run_folder(tmp_path, "tt_sample_2", "runs = 16\nruns = 8\n"))
    with pytest.raises(FileNotFoundError):
        run_figures(tmp_path / "tt_sample_3")
    with pytest.raises(ValueError):
        runs_by_corner(run_folder(tmp_path, "empty", "x = 1\n"))


def test_means_by_corner(tmp_path, capsys):
    for sample, flips in enumerate([0, 1, 4, 0], start=1):
        run_folder(tmp_path / "noisy", f"tt_noise_runs_16.0_sample_{sample}",
                   f"flip = 0\nbit = 1\nruns = 16\nflip_probability = {flips / 16}\n")
    for sample, flips in enumerate([2, 0], start=1):
        run_folder(tmp_path / "noisy", f"ss_noise_runs_16.0_sample_{sample}",
                   f"runs = 16\nflip_probability = {flips / 16}\n")
    for corner, estimate in (("tt", 2.0), ("ss", 3.0)):
        for sample in (1, 2):
            run_folder(tmp_path / "noise", f"{corner}_sample_{sample}",
                       f"flip_probability_pct = {estimate + sample}\nnoise_hd_pct = {2 * estimate}\n")
    main(["flips", str(tmp_path / "noisy"), str(tmp_path / "noise")])
    printed = capsys.readouterr().out
    assert "tt seed 3: 4 of 16 flip" in printed
    assert "tt cells = 4" in printed and "ss cells = 2" in printed
    assert "tt flip_probability_pct = 7.812" in printed
    assert "ss flip_probability_pct = 6.250" in printed
    assert f"tt pair_hd_pct = {100 * (30 + 96) / 240 / 4:.3f}" in printed
    assert "tt estimate_flip_probability_pct = 3.500" in printed
    assert "ss estimate_hd_pct = 6.000" in printed


def test_a_corner_without_an_estimate_fails(tmp_path):
    run_folder(tmp_path / "noisy", "ff_noise_runs_16.0_sample_1", "runs = 16\nflip_probability = 0\n")
    run_folder(tmp_path / "noise", "tt_sample_1", "flip_probability_pct = 1\nnoise_hd_pct = 2\n")
    with pytest.raises(SystemExit):
        main(["flips", str(tmp_path / "noisy"), str(tmp_path / "noise")])
