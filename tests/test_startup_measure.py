"""Startup bench figures on synthetic raw files with known edges and faults."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "startup_measure.py"

spec = importlib.util.spec_from_file_location("startup_measure", SCRIPT)
startup_measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup_measure)

VDD = 1.8
EDGE = 40e-12  # ramp width, each ramp crosses half supply at its middle
NS = 1e-9
POWER_UP = {5: 0x0F0F, 9: 0x0000}  # rows as power-up leaves them
PD_RELEASE = 40.0
PULSE_WIDTH = 5.0  # shorter than the bench's, the figures do not depend on it
SLEEP = 20.0


# SYNTHETIC WAVEFORMS

class Pwl:
    """A piecewise-linear waveform built in time order."""

    def __init__(self, value):
        self.points = [(0.0, value)]

    @property
    def value(self):
        return self.points[-1][1]

    def point(self, time, value):
        last_t, last_v = self.points[-1]
        assert time >= last_t, "waveform points out of order"
        if time == last_t:
            assert value == last_v, "waveform jumps"
            return
        self.points.append((time, value))

    def ramp(self, middle, value, width=EDGE):
        """Linear ramp to value whose middle, the half-way point, is at middle."""
        self.point(middle - width / 2, self.value)
        self.point(middle + width / 2, value)

    def pulse(self, start, stop, value):
        base = self.value
        self.ramp(start, value)
        self.ramp(stop, base)

    def sample(self, grid):
        time, values = zip(*self.points)
        return np.interp(grid, time, values)


def cell(row, column):
    return f"v(xdut.xarray.xcell_{row}_{column}.q)"


def build(options=None, vdd=VDD, stop_after=None):
    """Waveforms of the startup sequence, with the times the figures follow from.

    options maps a handshake number to its own: ack_ns (from REQ, or from the PD fall in
    the pulsed and woken reads), no_ack, ack_stays, extra_ack, q_at_ack {bit: volts},
    q_low_v, flip_ns {column: ns}, never_flip {column}, word (Q of a read). Under "run":
    ack_before_req, cell_dip (column, volts) in row 9 in the sleep, no_done,
    vddp_v, bitline_v {name: volts} at wake, flip_at_ack (row 5 column that settles late).
    """
    options = options or {}
    run = options.get("run", {})
    names = startup_measure.vector_names()[1:]
    waves = {name: Pwl(0.0) for name in names}
    for name in ["v(xdut.vddp)"] + startup_measure.bitline_names():
        waves[name] = Pwl(vdd)
    cells = {}
    for row, word in POWER_UP.items():
        for column in range(16):
            cells[row, column] = (word >> column) & 1
            waves[cell(row, column)] = Pwl(vdd * cells[row, column])
    q = [waves[f"v(q{bit})"] for bit in range(16)]
    pd = waves["v(pd)"]
    ack = waves["v(ack)"]
    req = waves["v(req)"]

    def set_inputs(now, read, address, word):
        waves["v(rw)"].ramp(now, vdd if read else 0.0)
        for bit in range(4):
            waves[f"v(a{bit})"].ramp(now, vdd * ((address >> bit) & 1))
        if not read:
            for bit in range(16):
                waves[f"v(d{bit})"].ramp(now, vdd * ((word >> bit) & 1))

    def power_down(start, stop):
        pd.pulse(start, stop, vdd)
        for wave in q:
            wave.pulse(start + 0.05, stop + 0.2, 0.0)

    times = []
    # Power-up with PD high, Q clamped low until the release
    pd.ramp(5.0, vdd)
    set_inputs(1.0, True, 5, 0)
    pd.ramp(PD_RELEASE, 0.0)
    for wave in q:
        wave.ramp(PD_RELEASE + 0.2, vdd)
    if run.get("ack_before_req"):
        ack.pulse(PD_RELEASE + 0.5, PD_RELEASE + 0.8, vdd)
    now = PD_RELEASE + 1.5
    late_fall = None
    stored = {}
    last = len(startup_measure.SEQUENCE) if stop_after is None else stop_after
    for number, (read, address, word, event) in enumerate(startup_measure.SEQUENCE[:last]):
        step = options.get(number, {})
        if event != "first":
            set_inputs(now, read, address, word)
        sleep_start = now
        rise = now + (SLEEP - 1.0 if event == "wake" else 0.5)
        req.ramp(rise, vdd)
        if late_fall is not None:
            ack.ramp(late_fall, 0.0)
            late_fall = None
        origin = rise
        if event == "pulse":
            power_down(rise + 0.3, rise + 0.3 + PULSE_WIDTH)
            origin = rise + 0.3 + PULSE_WIDTH
        elif event == "wake":
            origin = rise + 1.0
            dip = run.get("cell_dip")
            if dip is not None:
                column, volts = dip
                level = waves[cell(9, column)].value
                middle = (sleep_start + origin) / 2
                waves[cell(9, column)].point(middle - 1, level)
                waves[cell(9, column)].point(middle, volts)
                waves[cell(9, column)].point(middle + 1, level)
            vddp = waves["v(xdut.vddp)"]
            vddp.point(sleep_start + 0.2, vdd)
            vddp.point(origin, run.get("vddp_v", 0.6))
            vddp.point(origin + 0.5, vdd)
            for name, volts in run.get("bitline_v", {"v(xdut.bl3)": 0.5}).items():
                waves[name].point(sleep_start + 0.2, vdd)
                waves[name].point(origin, volts)
                waves[name].point(origin + 0.5, vdd)
            power_down(sleep_start, origin)
        default_ack = {"first": 3.0, "pulse": 2.5, "wake": 2.2}.get(event, 2.0 if read else 1.5)
        if step.get("no_ack"):
            req.ramp(rise + 50, 0.0)
            times.append(dict(req=rise, ack=None))
            now = rise + 50.1
            continue
        ack_at = origin + step.get("ack_ns", default_ack)
        if read and ack_at - 0.35 < q[0].points[-1][0]:
            pass  # ACK inside a power-down, Q stays clamped
        elif read:
            expected = step.get("word")
            if expected is None:
                expected = stored.get(address, POWER_UP[address])
            fixed = step.get("q_at_ack", {})
            for bit in range(16):
                if bit in fixed:
                    q[bit].ramp(ack_at - 0.3, fixed[bit])
                    q[bit].ramp(ack_at + 0.5, vdd)
                elif not (expected >> bit) & 1:
                    q[bit].ramp(ack_at - 0.3, step.get("q_low_v", 0.02 * vdd))
                    q[bit].ramp(ack_at + 0.5, vdd)
        else:
            flips = step.get("flip_ns", {})
            for column in range(16):
                new = (word >> column) & 1
                if new == cells[address, column] or column in step.get("never_flip", ()):
                    continue
                waves[cell(address, column)].ramp(rise + flips.get(column, 0.5 + 0.02 * column),
                                                  vdd * new)
                cells[address, column] = new
            stored[address] = word
        if event == "first" and "flip_at_ack" in run:
            column = run["flip_at_ack"]
            # A power-up cell that settles between REQ and ACK, Q follows its late state
            waves[cell(5, column)].ramp(ack_at - 0.5, vdd * (1 - cells[5, column]))
            cells[5, column] = 1 - cells[5, column]
        ack.ramp(ack_at, vdd)
        req.ramp(ack_at + 0.1, 0.0)
        ack_fall = ack_at + 0.4
        if step.get("extra_ack"):
            ack.ramp(ack_fall, 0.0)
            ack.pulse(ack_fall + 0.2, ack_fall + 0.3, vdd)
            ack_fall += 0.3
        elif not step.get("ack_stays"):
            ack.ramp(ack_fall, 0.0)
        times.append(dict(req=rise, ack=ack_at, origin=origin))
        now = max(ack_fall, origin) + 0.1
        if step.get("ack_stays"):
            late_fall = now + 0.5 + 0.2  # 0.2 ns after the next REQ rise
    end = now + 3.0
    if late_fall is not None:
        ack.ramp(end - 1.0, 0.0)
    if not run.get("no_done") and stop_after is None:
        waves["v(done)"].ramp(now + 2.0, vdd)
    grid = sorted({time for wave in waves.values() for time, _ in wave.points} | {0.0, end})
    grid = np.array(grid)
    vectors = {"time": grid * NS}
    vectors.update({name: wave.sample(grid) for name, wave in waves.items()})
    return vectors, times


def write_raw(path, vectors, names=None):
    """An ngspice-style binary raw file of the vectors."""
    names = list(vectors) if names is None else names
    lines = ["Title: synthetic startup case", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(vectors['time'])}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    with open(path, "wb") as out:
        out.write(("\n".join(lines) + "\n").encode())
        out.write(data.tobytes())


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+(\.\d+)?)", line)
        assert match, f"unparsed output line {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


def run(tmp_path, capsys, options=None, vdd=VDD, stop_after=None):
    vectors, times = build(options, vdd, stop_after)
    raw = tmp_path / "startup.raw"
    write_raw(raw, vectors)
    assert startup_measure.main([str(raw), "--vdd", str(vdd)]) == 0
    return figures_of(capsys.readouterr().out), times


def fails(argv, capsys, words):
    assert startup_measure.main(argv) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert words in captured.err


def only(figures, name, count):
    """errors is count, all of it of the one kind."""
    assert figures["errors"] == count
    assert figures[name] == count


# CLEAN SEQUENCE

def test_figures_of_a_clean_sequence(tmp_path, capsys):
    figures, times = run(tmp_path, capsys)
    assert figures["errors"] == 0
    assert figures["handshakes"] == 8
    for name in ("incomplete_handshakes", "wrong_bits", "early_acks", "pd_acks", "extra_acks",
                 "unflipped_cells", "lost_cells"):
        assert figures[name] == 0
    # First read from REQ, the pulsed and woken reads from their PD fall
    assert figures["first_read_ack_ns"] == pytest.approx(3.0, abs=1e-4)
    assert figures["pulse_read_ack_ns"] == pytest.approx(2.5, abs=1e-4)
    assert figures["wake_read_ack_ns"] == pytest.approx(2.2, abs=1e-4)
    assert times[5]["origin"] - times[5]["req"] == pytest.approx(1.0)
    assert figures["wake_vddp_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["wake_bitline_v"] == pytest.approx(0.5, abs=1e-6)


def test_thresholds_follow_the_supply(tmp_path, capsys):
    figures, _ = run(tmp_path, capsys, vdd=1.62)
    assert figures["errors"] == 0
    figures, _ = run(tmp_path, capsys, {2: dict(q_at_ack={1: 0.12 * 1.62})}, vdd=1.62)
    only(figures, "early_acks", 1)


@pytest.mark.parametrize("swap", [False, True])
def test_lowest_bitline_in_either_order(tmp_path, capsys, swap):
    levels = [0.7, 0.45][::-1 if swap else 1]
    lines = {"v(xdut.bl3)": levels[0], "v(xdut.blb12)": levels[1]}
    figures, _ = run(tmp_path, capsys, {"run": dict(bitline_v=lines)})
    assert figures["wake_bitline_v"] == pytest.approx(0.45, abs=1e-6)


def test_script_runs_as_the_post_command(tmp_path):
    vectors, _ = build()
    write_raw(tmp_path / "startup.raw", vectors)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    assert figures["errors"] == 0
    assert figures["handshakes"] == 8


# READ DATA

def test_a_wrong_bit_is_an_error(tmp_path, capsys):
    figures, _ = run(tmp_path, capsys, {2: dict(word=0x1234 ^ 0x0100)})
    only(figures, "wrong_bits", 1)


def test_first_read_expects_the_power_up_word(tmp_path, capsys):
    figures, _ = run(tmp_path, capsys, {0: dict(word=0x0000)})
    only(figures, "wrong_bits", 8)


def test_first_read_takes_the_cells_at_ack(tmp_path, capsys):
    # Cell 4 of row 5 settles to 1 between REQ and ACK and Q shows the 1
    figures, _ = run(tmp_path, capsys, {0: dict(word=0x0F1F), "run": dict(flip_at_ack=4)})
    assert figures["errors"] == 0
    figures, _ = run(tmp_path, capsys, {"run": dict(flip_at_ack=4)})
    only(figures, "wrong_bits", 1)


def test_read_after_the_pulse_expects_the_written_word(tmp_path, capsys):
    figures, _ = run(tmp_path, capsys, {3: dict(word=0x0F0F)})
    assert figures["wrong_bits"] == bin(0x1234 ^ 0x0F0F).count("1")


@pytest.mark.parametrize("volts, early", [(0.08 * VDD, 0), (0.12 * VDD, 1),
                                          (0.92 * VDD, 0), (0.88 * VDD, 1)])
def test_ack_before_valid_data(tmp_path, capsys, volts, early):
    # Bit 2 of 0x1234 is 1 and bit 3 is 0, the level must be within 10% of a rail
    bit = 2 if volts > VDD / 2 else 3
    figures, _ = run(tmp_path, capsys, {2: dict(q_at_ack={bit: volts})})
    only(figures, "early_acks", early)


# ACK EDGES

def test_ack_inside_the_pulse(tmp_path, capsys):
    figures, _ = run(tmp_path, capsys, {3: dict(ack_ns=-1.0)})
    assert figures["pd_acks"] == 1
    assert figures["pulse_read_ack_ns"] == pytest.approx(-1.0, abs=1e-4)


def test_ack_before_the_wake(tmp_path, capsys):
    figures, _ = run(tmp_path, capsys, {5: dict(ack_ns=-0.5)})
    assert figures["pd_acks"] == 1


def test_ack_before_the_first_req(tmp_path, capsys):
    figures, _ = run(tmp_path, capsys, {"run": dict(ack_before_req=True)})
    only(figures, "extra_acks", 1)


def test_a_second_ack_in_a_handshake(tmp_path, capsys):
    figures, _ = run(tmp_path, capsys, {6: dict(extra_ack=True)})
    only(figures, "extra_acks", 1)


@pytest.mark.parametrize("number, name", [(0, "first"), (3, "pulse"), (5, "wake")])
def test_no_ack_is_incomplete(tmp_path, capsys, number, name):
    figures, _ = run(tmp_path, capsys, {number: dict(no_ack=True)})
    only(figures, "incomplete_handshakes", 1)
    assert f"{name}_read_ack_ns" not in figures


def test_a_write_without_ack_leaves_its_read_wrong(tmp_path, capsys):
    # The cells keep 0xC3A5, the read expects 0x5A5A
    figures, _ = run(tmp_path, capsys, {6: dict(no_ack=True)})
    assert figures["incomplete_handshakes"] == 1
    assert figures["wrong_bits"] == bin(0xC3A5 ^ 0x5A5A).count("1") == 12
    assert figures["errors"] == 13


def test_ack_that_stays_high_is_incomplete(tmp_path, capsys):
    figures, _ = run(tmp_path, capsys, {1: dict(ack_stays=True)})
    assert figures["incomplete_handshakes"] == 1


def test_a_short_run_counts_the_missing_handshakes(tmp_path, capsys):
    # Two handshakes never happen and DONE never rises
    figures, _ = run(tmp_path, capsys, stop_after=6)
    assert figures["handshakes"] == 6
    only(figures, "incomplete_handshakes", 3)


def test_done_must_rise(tmp_path, capsys):
    figures, _ = run(tmp_path, capsys, {"run": dict(no_done=True)})
    only(figures, "incomplete_handshakes", 1)


# WRITES AND THE KEPT WORD

def test_a_cell_that_never_flips(tmp_path, capsys):
    figures, _ = run(tmp_path, capsys, {1: dict(never_flip={4})})
    # Bit 4 of 0x1234 is 1 and was 0, and the reads of address 5 then miss it
    assert figures["unflipped_cells"] == 1
    assert figures["wrong_bits"] == 0


@pytest.mark.parametrize("flip_ns, late", [(1.45, 0), (1.55, 1)])
def test_a_cell_that_flips_after_ack(tmp_path, capsys, flip_ns, late):
    figures, _ = run(tmp_path, capsys, {4: dict(flip_ns={0: flip_ns})})
    only(figures, "unflipped_cells", late)


@pytest.mark.parametrize("volts, lost", [(0.3, 1), (0.55 * VDD, 0)])
def test_the_kept_word_through_the_sleep(tmp_path, capsys, volts, lost):
    # Bit 0 of 0xC3A5 is 1
    figures, _ = run(tmp_path, capsys, {"run": dict(cell_dip=(0, volts))})
    only(figures, "lost_cells", lost)


def test_a_zero_that_rises_in_the_sleep_is_lost(tmp_path, capsys):
    # Bit 1 of 0xC3A5 is 0
    figures, _ = run(tmp_path, capsys, {"run": dict(cell_dip=(1, 1.2))})
    only(figures, "lost_cells", 1)


# INPUTS THAT MUST FAIL

def test_missing_raw_file(tmp_path, capsys):
    fails([str(tmp_path / "none.raw"), "--vdd", "1.8"], capsys, "cannot open")


def test_garbled_raw_file(tmp_path, capsys):
    (tmp_path / "bad.raw").write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n\x00\x01")
    fails([str(tmp_path / "bad.raw"), "--vdd", "1.8"], capsys, "No. Variables")


def test_truncated_raw_file(tmp_path, capsys):
    vectors, _ = build()
    raw = tmp_path / "startup.raw"
    write_raw(raw, vectors)
    raw.write_bytes(raw.read_bytes()[:-100])
    fails([str(raw), "--vdd", "1.8"], capsys, "truncated")


def test_missing_vector(tmp_path, capsys):
    vectors, _ = build()
    del vectors[cell(9, 3)]
    write_raw(tmp_path / "startup.raw", vectors)
    fails([str(tmp_path / "startup.raw"), "--vdd", "1.8"], capsys, "xcell_9_3")


def test_no_supply_given(tmp_path, capsys, monkeypatch):
    vectors, _ = build()
    write_raw(tmp_path / "startup.raw", vectors)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    fails([str(tmp_path / "startup.raw")], capsys, "SIGNOFF_VDD")
    fails([str(tmp_path / "startup.raw"), "--vdd", "0"], capsys, "not positive")


def test_no_raw_file_named(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    fails(["--vdd", "1.8"], capsys, "SIGNOFF_DIR")


def test_no_req_at_all(tmp_path, capsys):
    vectors, _ = build()
    vectors["v(req)"] = np.zeros_like(vectors["v(req)"])
    write_raw(tmp_path / "startup.raw", vectors)
    fails([str(tmp_path / "startup.raw"), "--vdd", "1.8"], capsys, "no REQ rise")


def test_more_req_rises_than_the_sequence(tmp_path, capsys):
    vectors, _ = build()
    time = vectors["time"]
    late = time > time[-1] - 0.5 * NS
    vectors["v(req)"] = np.where(late, VDD, vectors["v(req)"])
    write_raw(tmp_path / "startup.raw", vectors)
    fails([str(tmp_path / "startup.raw"), "--vdd", "1.8"], capsys, "9 REQ rises")


def test_pins_that_leave_the_sequence(tmp_path, capsys):
    vectors, _ = build()
    vectors["v(a1)"] = np.full_like(vectors["v(a1)"], VDD)  # address 7 for 5
    write_raw(tmp_path / "startup.raw", vectors)
    fails([str(tmp_path / "startup.raw"), "--vdd", "1.8"], capsys, "handshake 0 drives")
