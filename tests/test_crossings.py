"""Tests of the corner crossing script."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = ["trigger_threshold_v", "done_threshold_v"]


def reversed_lines(text):
    return "\n".join(reversed(text.splitlines()))


def test_row_read_by_name_in_both_orders():
    text = (CASES / "crossings_rows.log").read_text()
    for output in (text, reversed_lines(text)):
        snm = crossings.parse_row(output, "read_snm")
        offset = crossings.parse_row(output, "sense_offset_sigma")
        assert snm == {"value": 90.5, "unit": "mV", "limit": "at least 100", "status": "missed on the schematic"}
        assert offset["value"] == 4.752429 and offset["status"] == "met on the schematic"


def test_row_garbled_value_fails():
    with pytest.raises(ValueError, match="unparsed"):
        crossings.parse_row((CASES / "crossings_row_garbled.log").read_text(), "read_snm")


def test_row_missing_fails():
    with pytest.raises(ValueError, match="found 0"):
        crossings.parse_row((CASES / "crossings_figures.log").read_text(), "read_snm")


def test_figures_of_the_named_corner_in_both_orders():
    # ff_hot is a prefix of ff_hot_low, so each must find its own line.
    text = (CASES / "crossings_figures.log").read_text()
    for output in (text, reversed_lines(text)):
        hot = crossings.parse_figures(output, "thresholds", "ff_hot", FIGURES)
        low = crossings.parse_figures(output, "thresholds", "ff_hot_low", FIGURES)
        assert hot == {"trigger_threshold_v": 1.5012, "done_threshold_v": 0.8833}
        assert low == {"trigger_threshold_v": 1.3105, "done_threshold_v": 0.7021}


def test_figures_failed_run_fails():
    with pytest.raises(ValueError, match="unparsed"):
        crossings.parse_figures((CASES / "crossings_figures_failed.log").read_text(), "thresholds", "ss_cold",
                                FIGURES)


def test_figures_missing_name_fails():
    with pytest.raises(ValueError, match="done_threshold_v"):
        crossings.parse_figures((CASES / "crossings_figures_missing.log").read_text(), "thresholds", "ss_cold",
                                FIGURES)


def test_figures_missing_corner_fails():
    with pytest.raises(ValueError, match="found 0"):
        crossings.parse_figures((CASES / "crossings_figures.log").read_text(), "thresholds", "ss_cold", FIGURES)


def test_failed_simulation_fails(monkeypatch, tmp_path):
    def failing(command, **options):
        return subprocess.CompletedProcess(command, 1, "thresholds ss_cold: ngspice: Error", "")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run", failing)
    with pytest.raises(RuntimeError, match="failed"):
        crossings.simulate("thresholds", "ss_cold", [])


def test_table_marks_runs_left_out():
    all_corners = crossings.corners()
    results = {("thresholds", name): {"trigger_threshold_v": 1.0, "done_threshold_v": 0.75}
               for name in crossings.LOCKED + crossings.CROSSINGS}
    results[("read_snm", "ss_hot")] = {"value": 250.04, "unit": "mV", "limit": "at least 100",
                                       "status": "met on the schematic"}
    results[("write_trip", "ss_hot")] = {"trip_v": 0.4567}
    lines = crossings.table(results, all_corners).splitlines()
    assert len(lines) == 2 + len(crossings.LOCKED) + len(crossings.CROSSINGS)
    ss_hot = next(line for line in lines if line.startswith("| ss_hot |"))
    assert "| ss | 1.62 | 125 | 250.0 (met on the schematic) | not run | 1.000 | 0.620 | 0.750 | 0.457 |" in ss_hot
    tt = next(line for line in lines if line.startswith("| tt |"))
    assert "| not run | not run | 1.000 | 0.800 | 0.750 | not run |" in tt


def test_table_without_thresholds_fails():
    with pytest.raises(KeyError):
        crossings.table({}, crossings.corners())


def test_crossing_corners_in_configuration():
    all_corners = crossings.corners()
    assert set(crossings.LOCKED + crossings.CROSSINGS) <= set(all_corners)
    assert all_corners["ff_hot_low"]["process"] == "ff" and all_corners["ff_hot_low"]["vdd"] == 1.62
    assert all_corners["fs_cold"]["temp"] == -40


# WHOLE-MACRO PATTERN BENCH

PATTERN = [name for name, _, _ in crossings.PATTERN_FIGURES]


def test_pattern_figures_of_the_named_corner_in_both_orders():
    text = (CASES / "crossings_pattern.log").read_text()
    for output in (text, reversed_lines(text)):
        low = crossings.parse_figures(output, "pattern", "ff_hot_low", PATTERN)
        hot = crossings.parse_figures(output, "pattern", "ff_hot", PATTERN)
        assert low == {"read_ack_ns": 1.9021, "write_ack_ns": 1.1377, "bit_errors": 2, "bitline_split_mv": 1301.7,
                       "write_flip_margin_ns": 0.3342, "read_energy_pj": 8.155, "rdone_overshoot_mv": 61.25,
                       "vddp_droop_pct": 6.875}
        assert hot["read_ack_ns"] == 1.5604 and hot["vddp_droop_pct"] == 3.1


def test_pattern_figure_not_a_number_fails():
    with pytest.raises(ValueError, match="rdone_overshoot_mv=nan"):
        crossings.parse_figures((CASES / "crossings_pattern_garbled.log").read_text(), "pattern", "fs_cold", PATTERN)


def test_pattern_figure_missing_fails():
    text = (CASES / "crossings_pattern.log").read_text().replace(", vddp_droop_pct=6.875", "")
    with pytest.raises(ValueError, match="no vddp_droop_pct at ff_hot_low"):
        crossings.parse_figures(text, "pattern", "ff_hot_low", PATTERN)


def test_pattern_runs_at_the_four_crossings():
    runs = {bench: bench_corners for bench, bench_corners, _, _ in crossings.RUNS}
    assert runs["pattern"] == ["ss_hot", "ff_cold", "fs_cold", "ff_hot_low"]
    all_corners = crossings.corners()
    wanted = {"ss_hot": ("ss", 125, 1.62), "ff_cold": ("ff", -40, 1.98), "fs_cold": ("fs", -40, 1.62),
              "ff_hot_low": ("ff", 125, 1.62)}
    for name, (process, temp, vdd) in wanted.items():
        corner = all_corners[name]
        assert (corner["process"], corner["temp"], corner["vdd"]) == (process, temp, vdd)
    configuration = crossings.tomllib.loads((crossings.ROOT / crossings.CONFIGURATION).read_text())
    bench = next(bench for bench in configuration["bench"] if bench["name"] == "pattern")
    assert bench["command"] == "python3 benches/pattern_run.py"


def test_pattern_table_row_per_crossing():
    text = (CASES / "crossings_pattern.log").read_text()
    figures = crossings.parse_figures(text, "pattern", "ff_hot_low", PATTERN)
    results = {("pattern", name): dict(figures, read_ack_ns=index + 1.0)
               for index, name in enumerate(crossings.PATTERN_CROSSINGS)}
    lines = crossings.pattern_table(results, crossings.corners()).splitlines()
    assert len(lines) == 2 + 4
    assert lines[0].count("|") == lines[1].count("|") == lines[2].count("|") == 13
    assert lines[-1] == "| ff_hot_low | ff | 1.62 | 125 | 4.00 | 1.14 | 2 | 1302 | 0.33 | 8.15 | 61.2 | 6.88 |"
    assert lines[2].startswith("| ss_hot | ss | 1.62 | 125 | 1.00 |")


def test_pattern_table_without_a_crossing_fails():
    with pytest.raises(KeyError):
        crossings.pattern_table({}, crossings.corners())


def test_startup_runs_at_the_pattern_crossings():
    runs = {bench: (bench_corners, kind) for bench, bench_corners, _, (kind, _) in crossings.RUNS}
    assert runs["startup"] == (["ss_hot", "ff_cold", "fs_cold", "ff_hot_low"], "row")
    configuration = crossings.tomllib.loads((crossings.ROOT / crossings.CONFIGURATION).read_text())
    bench = next(bench for bench in configuration["bench"] if bench["name"] == "startup")
    assert bench["deck"] == "benches/startup.sp"


def test_startup_table_row_per_crossing():
    results = {("startup", name): {"value": float(index), "unit": "", "limit": "at most 0",
                                   "status": "met" if index == 0 else "missed"}
               for index, name in enumerate(crossings.STARTUP_CROSSINGS)}
    lines = crossings.startup_table(results, crossings.corners()).splitlines()
    assert len(lines) == 2 + 4
    assert lines[2] == "| ss_hot | ss | 1.62 | 125 | 0 (met) |"
    assert lines[-1] == "| ff_hot_low | ff | 1.62 | 125 | 3 (missed) |"


def test_startup_table_without_a_crossing_fails():
    with pytest.raises(KeyError):
        crossings.startup_table({}, crossings.corners())


def test_missed_row_of_a_finished_run_is_kept(monkeypatch, tmp_path):
    text = ("pattern ss_hot: bit_errors=0, read_ack_ns=3.9\n"
            "row read_energy, missed on the schematic: 8.36 pJ (at most 5) at ss_hot\n"
            "Not a sign-off. Schematic of bitcell; runs in build\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, 1, text, ""))
    assert crossings.simulate("pattern", "ss_hot", []) == text


def test_unfinished_run_with_a_missed_row_fails(monkeypatch, tmp_path):
    text = "row read_energy, missed on the schematic: 8.36 pJ (at most 5) at ss_hot\n"
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, 1, text, ""))
    with pytest.raises(RuntimeError, match="failed"):
        crossings.simulate("pattern", "ss_hot", [])


def test_finished_run_with_another_exit_fails(monkeypatch, tmp_path):
    text = ("row read_energy, missed on the schematic: 8.36 pJ (at most 5) at ss_hot\n"
            "Not a sign-off. Schematic of bitcell; runs in build\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, 2, text, ""))
    with pytest.raises(RuntimeError, match="failed"):
        crossings.simulate("pattern", "ss_hot", [])


def test_row_without_a_unit():
    output = ("row startup, met on the schematic: 0 (at most 0) at ss_hot\n"
              "row read_snm, met on the schematic: 345.1 mV (at least 100) at ss_hot\n")
    row = crossings.parse_row(output, "startup")
    assert (row["value"], row["unit"], row["limit"], row["status"]) == (0.0, "", "at most 0",
                                                                         "met on the schematic")
    assert crossings.parse_row(output, "read_snm")["unit"] == "mV"
