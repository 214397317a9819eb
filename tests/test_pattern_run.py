"""Run decks, masters and run checks of the four-process pattern bench."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

import test_pattern_measure as synthetic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("pattern_run", ROOT / "benches" / "pattern_run.py")
pattern_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pattern_run)

TEMPLATE = """Title line
.model master d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/master.vvp"] delay=30p
.include $PDK_ROOT/cells.spice
.ic v(xdut.xarray.xcell_0_0.q)=0 v(xdut.xarray.xcell_0_0.qb)={vdd}
+ v(xdut.xarray.xcell_0_1.q)={vdd} v(xdut.xarray.xcell_0_1.qb)=0
.save v(req) v(xdut.vddp)
.save v(xdut.xarray.xcell_0_0.q) v(xdut.xarray.xcell_0_1.q)
.save v(xdut.xarray.xcell_7_15.q)
.save v(xdut.xarray.xcell_8_0.q) v(xdut.xarray.xcell_8_1.q)
.save v(xdut.xarray.xcell_15_3.q) v(q15)
"""


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")


def test_checkerboard_pass_keeps_the_inverse_start():
    deck = pattern_run.pass_deck(TEMPLATE, "checkerboard", pattern_run.LOW, "/run/header.spice",
                                 "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0] == "Title line, checkerboard pass, rows 0 to 7"
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert 'sim_args=["master.vvp"]' in deck
    assert ".include /kit/cells.spice" in deck
    assert "xcell_0_0.q)=0 " in deck and "xcell_0_0.qb)={vdd}" in deck
    assert "xcell_0_1.q)={vdd} " in deck and "xcell_0_1.qb)=0" in deck


def test_inverse_pass_starts_from_checkerboard():
    deck = pattern_run.pass_deck(TEMPLATE, "inverse", pattern_run.HIGH, "/run/header.spice",
                                 "/run/cells.spice")
    assert deck.splitlines()[0] == "Title line, inverse pass, rows 8 to 15"
    assert "xcell_0_0.q)={vdd} " in deck and "xcell_0_0.qb)=0" in deck
    assert "xcell_0_1.q)=0 " in deck and "xcell_0_1.qb)={vdd}" in deck


def saved(deck):
    return [name for line in deck.splitlines() if line.startswith(".save") for name in line.split()[1:]]


@pytest.mark.parametrize("rows", ["LOW", "HIGH"])
def test_each_run_saves_the_cells_of_its_own_rows(rows):
    deck = pattern_run.pass_deck(TEMPLATE, "checkerboard", getattr(pattern_run, rows), "h", "n")
    low = ["v(xdut.xarray.xcell_0_0.q)", "v(xdut.xarray.xcell_0_1.q)", "v(xdut.xarray.xcell_7_15.q)"]
    high = ["v(xdut.xarray.xcell_8_0.q)", "v(xdut.xarray.xcell_8_1.q)", "v(xdut.xarray.xcell_15_3.q)"]
    cells = low if rows == "LOW" else high
    assert saved(deck) == ["v(req)", "v(xdut.vddp)"] + cells + ["v(q15)"]
    assert ".ic v(xdut.xarray.xcell_0_0.q)=0" in deck


def test_the_bench_deck_saves_every_cell_once_over_each_pass():
    template = (ROOT / "benches" / "pattern.sp").read_text()
    every = {f"v(xdut.xarray.xcell_{row}_{column}.q)" for row in range(16) for column in range(16)}
    for pattern in ("checkerboard", "inverse"):
        kept = [name for _, kind, rows in pattern_run.PROCESSES if kind == pattern
                for name in saved(pattern_run.pass_deck(template, pattern, rows, "h", "n"))
                if "xcell_" in name]
        assert sorted(kept) == sorted(every)
    deck = saved(pattern_run.pass_deck(template, "inverse", pattern_run.LOW, "h", "n"))
    assert "v(xdut.vddp)" in deck and "v(xdut.rdone)" in deck


def test_deck_without_master_fails():
    with pytest.raises(pattern_run.RunError):
        pattern_run.pass_deck("Title\n.ic v(a)=0\n", "inverse", pattern_run.LOW, "h", "n")


# MASTERS

def master_flags():
    """The -P flags of each run's master in the Makefile."""
    text = (ROOT / "Makefile").read_text()
    found = {}
    for name, recipe in re.findall(r"^build/benches/master_(\w+)\.vvp:.*\n(?:\t.*\n)*?\t\$\(IVERILOG\)(.*)$",
                                   text, re.MULTILINE):
        found[name] = re.findall(r"-Pmaster\.(\w+)=(\d+)", recipe)
    return found


def expected_accesses(pattern, rows):
    inverse = pattern == "inverse"
    accesses = []
    if rows[0] == 0:
        hardest = 0xFFFF if inverse else 0x0000
        accesses += [(0, 0, hardest), (1, 0, hardest)]
    words = {row: (0xAAAA if row % 2 else 0x5555) ^ (0xFFFF if inverse else 0) for row in rows}
    accesses += [(0, row, words[row]) for row in rows]
    # Reads hold the last word written on D
    accesses += [(1, row, words[rows[-1]]) for row in rows]
    return accesses


@pytest.mark.parametrize("name, pattern, rows", pattern_run.PROCESSES)
def test_each_master_plays_its_rows(tmp_path, name, pattern, rows):
    flags = master_flags().get(name)
    assert flags, f"the Makefile builds no master for the {name} run"
    program = tmp_path / "sequence.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "master_sequence", "-o", str(program)]
                   + [f"-Pmaster_sequence.{key}={value}" for key, value in flags]
                   + [str(ROOT / "benches" / "master.sv"), str(CASES / "master_sequence.sv")],
                   check=True, capture_output=True)
    played = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True,
                            text=True).stdout.splitlines()
    assert "done" in played and "timeout" not in played
    accesses = [(int(read), int(address), int(word, 16))
                for read, address, word in (line.split()[1:] for line in played if line.startswith("access"))]
    assert accesses == expected_accesses(pattern, rows)


def test_the_passes_flip_every_cell_of_row_0_once():
    # Row 0 holds the inverse before the checkerboard pass and the checkerboard before the inverse one
    for pattern, before in (("checkerboard", 0xAAAA), ("inverse", 0x5555)):
        words = [word for read, row, word in expected_accesses(pattern, pattern_run.LOW)
                 if not read and row == 0]
        flips = [0] * 16
        for word in words:
            for bit in range(16):
                flips[bit] += ((before ^ word) >> bit) & 1
            before = word
        assert flips == [1] * 16


def finished(folder, log, code=0, raw=True):
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(log)
    if raw:
        (folder / "pattern.raw").write_bytes(b"raw")
    process = subprocess.Popen(["true"])
    process.wait()
    process.returncode = code
    return process


# RUNS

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


# WHOLE BENCH
# Each run is a stand-in that leaves a synthetic raw file, so main is judged without ngspice.

def runs_steps(name):
    pattern, rows = next((kind, rows) for other, kind, rows in pattern_run.PROCESSES if other == name)
    return [synthetic.read(row) if read else synthetic.write(row, word)
            for read, row, word in expected_accesses(pattern, rows)]


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Stand-in runs, each given its exit code, whether it leaves a raw file and its step options."""
    plans = {name: dict(code=0, raw=True, options={}) for name, _, _ in pattern_run.PROCESSES}

    def start(folder, name, deck):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text("Note: Simulation executed from .control section\n")
        plan = plans[name]
        if plan["raw"]:
            steps = [dict(step, **plan["options"].get(number, {}))
                     for number, step in enumerate(runs_steps(name))]
            vectors, _, _ = synthetic.build(steps)
            synthetic.write_raw(folder / "pattern.raw", vectors)
        return subprocess.Popen([sys.executable, "-c", f"raise SystemExit({plan['code']})"])

    monkeypatch.setattr(pattern_run, "start", start)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return plans


def test_main_merges_the_four_runs(stand_in, capsys):
    # The worst read ACK and the deepest droop in different runs
    stand_in["checkerboard_high"]["options"] = {9: dict(ack_ns=2.7)}
    stand_in["inverse_low"]["options"] = {4: dict(vddp_v=0.9 * 1.8), 1: dict(rdone_top_v=1.8 + 0.04)}
    stand_in["checkerboard_low"]["options"] = {1: dict(currents_ma=dict(core=1.0, array=2.0, sense=0.5, io=5.0))}
    assert pattern_run.main() == 0
    captured = capsys.readouterr()
    figures = synthetic.figures_of(captured.out)
    assert figures["handshakes"] == 2 * (18 + 16)
    assert figures["bit_errors"] == 0
    assert figures["read_ack_ns"] == pytest.approx(2.7, abs=1e-4)
    assert figures["vddp_droop_pct"] == pytest.approx(10.0, abs=1e-4)
    assert figures["rdone_overshoot_mv"] == pytest.approx(40.0, abs=1e-6)
    assert figures["read_energy_pj"] == pytest.approx(1.8 * 8.5, abs=1e-4)
    assert figures["energy_io_pj"] == pytest.approx(1.8 * 5.0, abs=1e-4)
    for name, _, _ in pattern_run.PROCESSES:
        assert re.search(rf"^{name} run: \d+ s of CPU, \d+\.\d\d GB at most$", captured.err, re.MULTILINE)
    reads = [line for line in captured.err.splitlines() if line.startswith("read handshake")]
    assert len(reads) == 2 * (9 + 8)
    assert "read handshake 1 address 0 word 0xffff" in captured.err
    assert "run checkerboard_low holds the costliest read" in captured.err


@pytest.mark.parametrize("name", [name for name, _, _ in pattern_run.PROCESSES])
@pytest.mark.parametrize("fault", ["exit", "no raw"])
def test_main_fails_when_any_run_fails(stand_in, capsys, name, fault):
    if fault == "exit":
        stand_in[name]["code"] = 1
    else:
        stand_in[name]["raw"] = False
    assert pattern_run.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "pattern_run: error" in captured.err and name in captured.err


def test_main_fails_on_a_garbled_raw(stand_in, monkeypatch, capsys):
    stand_in_start = pattern_run.start

    def garbling(folder, name, deck):
        process = stand_in_start(folder, name, deck)
        if name == "inverse_high":
            raw = folder / "pattern.raw"
            raw.write_bytes(raw.read_bytes()[:-64])
        return process

    monkeypatch.setattr(pattern_run, "start", garbling)
    assert pattern_run.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "truncated" in captured.err


def test_slots_run_out_and_come_back(tmp_path):
    first = pattern_run.take_slot(tmp_path, 2)
    second = pattern_run.take_slot(tmp_path, 2)
    assert first is not None and second is not None
    assert pattern_run.take_slot(tmp_path, 2) is None
    first.close()
    third = pattern_run.take_slot(tmp_path, 2)
    assert third is not None
    assert pattern_run.take_slot(tmp_path, 2) is None
    second.close()
    third.close()
