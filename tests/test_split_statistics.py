"""Tests of the bitline split statistics."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import split_statistics  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_samples_read_in_order_of_their_corner():
    values = split_statistics.read_samples(CASES / "split_runs_good", "tt")
    assert values == [1200.0, 1400.0, 1600.0]


def test_statistics_known_answer():
    result = split_statistics.statistics([1200.0, 1400.0, 1600.0])
    assert result["samples"] == 3
    assert result["mean"] == pytest.approx(1400.0)
    assert result["sigma"] == pytest.approx(200.0)
    assert result["mean_less_3sigma"] == pytest.approx(800.0)


def test_statistics_same_in_either_order():
    forward = split_statistics.statistics([1200.0, 1600.0, 1400.0])
    backward = split_statistics.statistics([1400.0, 1600.0, 1200.0])
    assert forward == pytest.approx(backward)


def test_main_prints_figures(capsys, tmp_path):
    table = tmp_path / "split.csv"
    assert split_statistics.main([str(CASES / "split_runs_good"), "tt", "--csv", str(table)]) == 0
    out = capsys.readouterr().out
    assert "split_samples = 3" in out
    assert "split_mean_mv = 1400.000" in out
    assert "split_sigma_mv = 200.000" in out
    assert "split_mean_less_3sigma_mv = 800.000" in out
    assert table.read_text().splitlines() == ["sample,split_mv", "1,1200.0", "2,1400.0", "3,1600.0"]


def test_missing_figure_fails():
    with pytest.raises(split_statistics.StatisticsError, match="0 split_mv lines"):
        split_statistics.read_samples(CASES / "split_runs_missing", "tt")


def test_garbled_figure_fails():
    with pytest.raises(split_statistics.StatisticsError, match="unreadable"):
        split_statistics.read_samples(CASES / "split_runs_garbled", "tt")


def test_gap_in_samples_fails():
    with pytest.raises(split_statistics.StatisticsError, match="not numbered"):
        split_statistics.read_samples(CASES / "split_runs_gap", "tt")


def test_one_sample_fails():
    with pytest.raises(split_statistics.StatisticsError, match="1 samples"):
        split_statistics.read_samples(CASES / "split_runs_good", "ss_cold")


def test_missing_folder_fails_in_main(capsys):
    assert split_statistics.main([str(CASES / "split_runs_absent"), "tt"]) == 1
    assert "no such folder" in capsys.readouterr().err
