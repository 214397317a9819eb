"""Tests of the delay table generator."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import delay_tables  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["rise_w1_c5", "fall_w1_c5"]


def test_parse_reads_named_values():
    values = delay_tables.parse((CASES / "delay_tables_good.log").read_text(), NAMES)
    assert values == {"rise_w1_c5": 2.5e-11, "fall_w1_c5": 1.8e-11}


def test_parse_garbled_value_fails():
    with pytest.raises(ValueError, match="unparsed"):
        delay_tables.parse((CASES / "delay_tables_garbled.log").read_text(), NAMES)


def test_parse_failed_measure_fails():
    with pytest.raises(ValueError, match="rise_w1_c5"):
        delay_tables.parse((CASES / "delay_tables_failed.log").read_text(), NAMES)


def test_parse_empty_log_fails():
    with pytest.raises(ValueError):
        delay_tables.parse("", NAMES)


def test_delay_measures_known_edges(tmp_path):
    # Input edges at 1 ns and 6 ns; the output answers 100 ps later falling and 250 ps later rising.
    vdd = 1.8
    deck = "\n".join([
        "Known delays",
        "Vinput IN 0 PWL(0 0 1n 0 1.1n 1.8 6n 1.8 6.1n 0)",
        "Voutput OUT 0 PWL(0 1.8 1.1n 1.8 1.2n 0 6.25n 0 6.35n 1.8)",
        "Rinput IN 0 1k",
        "Routput OUT 0 1k",
        *delay_tables.delay_measures("known", "IN", "OUT", vdd),
        ".control", "tran 1p 8n", "quit", ".endc", ".end", ""])
    path = tmp_path / "known.sp"
    path.write_text(deck)
    log = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True).stdout
    values = delay_tables.parse(log, ["fall_known", "rise_known"])
    assert values["fall_known"] == pytest.approx(100e-12, abs=1e-12)
    assert values["rise_known"] == pytest.approx(250e-12, abs=1e-12)


def test_read_current_drawn_from_bitline():
    corner = delay_tables.corners()["tt"]
    current = delay_tables.read_current(corner)
    assert 5 < current < 500


def test_corners_come_from_limits():
    names = delay_tables.corners()
    assert set(delay_tables.READ_CORNERS) <= set(names)
    assert names["ss_cold"]["vdd"] == 1.62 and names["ss_cold"]["temp"] == -40
