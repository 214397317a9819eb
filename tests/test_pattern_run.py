"""Pass decks and run checks of the two-process pattern bench."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("pattern_run", ROOT / "benches" / "pattern_run.py")
pattern_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pattern_run)

TEMPLATE = """Title line
.model master d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/master.vvp"] delay=30p
.include $PDK_ROOT/cells.spice
.ic v(xdut.xarray.xcell_0_0.q)=0 v(xdut.xarray.xcell_0_0.qb)={vdd}
+ v(xdut.xarray.xcell_0_1.q)={vdd} v(xdut.xarray.xcell_0_1.qb)=0
"""


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")


def test_checkerboard_pass_keeps_the_inverse_start():
    deck = pattern_run.pass_deck(TEMPLATE, "checkerboard", "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0] == "Title line, checkerboard pass"
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert 'sim_args=["master.vvp"]' in deck
    assert ".include /kit/cells.spice" in deck
    assert "xcell_0_0.q)=0 " in deck and "xcell_0_0.qb)={vdd}" in deck
    assert "xcell_0_1.q)={vdd} " in deck and "xcell_0_1.qb)=0" in deck


def test_inverse_pass_starts_from_checkerboard():
    deck = pattern_run.pass_deck(TEMPLATE, "inverse", "/run/header.spice", "/run/cells.spice")
    assert "xcell_0_0.q)={vdd} " in deck and "xcell_0_0.qb)=0" in deck
    assert "xcell_0_1.q)=0 " in deck and "xcell_0_1.qb)={vdd}" in deck


def test_deck_without_master_fails():
    with pytest.raises(pattern_run.RunError):
        pattern_run.pass_deck("Title\n.ic v(a)=0\n", "inverse", "h", "n")


def finished(folder, log, code=0, raw=True):
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(log)
    if raw:
        (folder / "pattern.raw").write_bytes(b"raw")
    process = subprocess.Popen(["true"])
    process.wait()
    process.returncode = code
    return process


def test_check_passes_a_clean_run(tmp_path):
    process = finished(tmp_path / "clean", "Note: Simulation executed from .control section\n")
    assert pattern_run.check(tmp_path / "clean", process) == tmp_path / "clean" / "pattern.raw"


@pytest.mark.parametrize("log, code, raw", [
    ("Error: time reversal in Icarus Shim VPI!\n", 0, True),
    ("fine\n", 1, True),
    ("fine\n", 0, False),
])
def test_check_fails_an_error_a_crash_or_no_raw(tmp_path, log, code, raw):
    process = finished(tmp_path / "bad", log, code, raw)
    with pytest.raises(pattern_run.RunError):
        pattern_run.check(tmp_path / "bad", process)
