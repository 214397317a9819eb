"""Pattern bench figures on synthetic raw files with known edges, and the reader on a real raw."""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "pattern_measure.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("pattern_measure", SCRIPT)
pattern_measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pattern_measure)

VDD = 1.8
EDGE = 40e-12  # ramp width, each ramp crosses half supply at its middle
NS = 1e-9
CURRENTS_MA = {"core": 1.0, "array": 2.0, "sense": 0.5, "io": 3.0}  # drawn for 1 ns a handshake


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


def pattern_names():
    """Vectors the pattern deck leaves, time aside."""
    names = ["v(req)", "v(ack)", "v(rw)", "v(pd)"] + [f"v(a{bit})" for bit in range(4)]
    names += [f"v({pin}{bit})" for pin in ("d", "q") for bit in range(16)]
    names += [f"v(xdut.{net})" for net in ("sae", "wdone", "rdone", "off", "bld", "vddp")]
    names += [segment(index) for index in range(4)]
    names += [f"v(xdut.{line}{index})" for line in ("wl", "bl", "blb") for index in range(16)]
    names += [cell(row, column) for row in range(16) for column in range(16)]
    return names + ["i(vcore)", "i(varray)", "i(vsense)", "i(vio)"]


def segment(index):
    return f"v(xdut.blbd{index})"


def cell(row, column):
    return f"v(xdut.xarray.xcell_{row}_{column}.q)"


def checkerboard(row, inverse=False):
    word = 0x5555 if row % 2 == 0 else 0xAAAA
    return word ^ 0xFFFF if inverse else word


def write(address, word, **extra):
    return dict(read=False, address=address, word=word, **extra)


def read(address, **extra):
    return dict(read=True, address=address, **extra)


def build(steps, vdd=VDD):
    """Waveforms of a sequence of handshakes, with the times that the figures follow from.

    Write options: ack_ns, wl_ns, flip_ns {column: ns}, never_flip {column},
    flip_back {column: (flip ns, back ns)} before the flip, wdone_ns, blbd_v,
    rdone_v, rdone_under_v, q_dip {bit: volts}, early_wdone, sae_pulse, sae_wobble, currents_ma.
    Read options: ack_ns, sae_ns, off_ns, loop_ns (OFF to the word line's fall), split_v {column: volts}
    or a number, q_low_v, q_at_ack {bit: volts}, floor_v, dummy_floor_v, restore_ns (bitline restore after
    ACK falls), rdone_top_v, tail_ma, currents_ma.
    Both: no_ack, ack_stays, vddp_v (least periphery supply, 98 % of supply by default).
    """
    waves = {name: Pwl(0.0) for name in pattern_names()}
    high = ["v(xdut.bld)", "v(xdut.vddp)"] + [segment(index) for index in range(4)]
    high += [f"v(q{bit})" for bit in range(16)]
    high += [f"v(xdut.{side}{column})" for side in ("bl", "blb") for column in range(16)]
    for name in high:
        waves[name] = Pwl(vdd)
    cells = {}
    for row in range(16):
        for column in range(16):
            stored = (checkerboard(row, inverse=True) >> column) & 1
            cells[row, column] = stored
            waves[cell(row, column)] = Pwl(vdd * stored)
    times = []
    now = 1 * NS
    late_ack_fall = None
    for step in steps:
        # Bundle set up 0.5 ns before REQ
        waves["v(rw)"].ramp(now, vdd if step["read"] else 0.0)
        for bit in range(4):
            waves[f"v(a{bit})"].ramp(now, vdd * ((step["address"] >> bit) & 1))
        word = step.get("word", 0)
        for bit in range(16):
            waves[f"v(d{bit})"].ramp(now, vdd * ((word >> bit) & 1))
        req = now + 0.5 * NS
        waves["v(req)"].ramp(req, vdd)
        if late_ack_fall is not None:
            waves["v(ack)"].ramp(req + late_ack_fall, 0.0)
            late_ack_fall = None
        ack = req + step.get("ack_ns", 2.0 if step["read"] else 1.5) * NS
        for part, name in (("core", "i(vcore)"), ("array", "i(varray)"),
                           ("sense", "i(vsense)"), ("io", "i(vio)")):
            amps = step.get("currents_ma", CURRENTS_MA)[part] * 1e-3
            waves[name].pulse(req + 0.1 * NS, req + 1.1 * NS, -amps)
        vddp = waves["v(xdut.vddp)"]
        vddp.point(req + 0.2 * NS, vdd)
        vddp.point(req + 0.4 * NS, step.get("vddp_v", 0.98 * vdd))
        vddp.point(req + 0.6 * NS, vdd)
        if step.get("no_ack"):
            req_fall = req + 30 * NS
            waves["v(req)"].ramp(req_fall, 0.0)
            times.append(dict(req=req, ack=None, ack_fall=None))
            now = req_fall + 0.1 * NS
            continue
        req_fall = ack + 0.1 * NS
        ack_fall = req_fall + 0.4 * NS
        if step["read"]:
            sense(waves, step, req, ack, ack_fall, vdd, cells)
            tail = step.get("tail_ma", 0.0) * 1e-3
            waves["i(vcore)"].pulse(ack_fall + 0.05 * NS, ack_fall + 0.55 * NS, -tail)
        else:
            store(waves, step, req, ack, ack_fall, vdd, cells)
        waves["v(ack)"].ramp(ack, vdd)
        waves["v(req)"].ramp(req_fall, 0.0)
        if step.get("ack_stays"):
            late_ack_fall = 0.2 * NS
        else:
            waves["v(ack)"].ramp(ack_fall, 0.0)
        times.append(dict(req=req, ack=ack, ack_fall=ack_fall))
        now = ack_fall + 0.1 * NS
    end = now + 2 * NS
    grid = sorted({time for wave in waves.values() for time, _ in wave.points} | {0.0, end})
    grid = np.array(grid)
    vectors = {"time": grid}
    vectors.update({name: wave.sample(grid) for name, wave in waves.items()})
    return vectors, times, end


def sense(waves, step, req, ack, ack_fall, vdd, cells):
    sae = req + step.get("sae_ns", 1.2) * NS
    off = req + step.get("off_ns", 1.1) * NS
    split = step.get("split_v", 0.3)
    floor = step.get("floor_v", 0.2)
    restore = ack_fall + step.get("restore_ns", 0.0) * NS
    for column in range(16):
        side = "blb" if cells[step["address"], column] else "bl"
        low = waves[f"v(xdut.{side}{column})"]
        low.point(req + 0.2 * NS, vdd)
        gap = split.get(column, 0.3) if isinstance(split, dict) else split
        low.point(sae, vdd - gap)
        low.point(sae + 0.3 * NS, floor)
        low.ramp(restore, vdd)
    dummy = waves[segment(step["address"] // 4)]
    dummy.point(req + 0.2 * NS, vdd)
    dummy.point(sae, step.get("dummy_floor_v", 0.9))
    dummy.ramp(ack_fall, vdd)
    waves[f"v(xdut.wl{step['address']})"].pulse(req + 0.3 * NS, off + step.get("loop_ns", 0.2) * NS, vdd)
    waves["v(xdut.off)"].pulse(off, ack_fall, vdd)
    waves["v(xdut.sae)"].pulse(sae, ack_fall, vdd)
    rdone = waves["v(xdut.rdone)"]
    rdone.ramp(sae + 0.3 * NS, step.get("rdone_top_v", vdd))
    rdone.point(sae + 0.35 * NS, vdd)
    rdone.ramp(ack_fall, 0.0)
    for bit in range(16):
        stored = cells[step["address"], bit]
        rail = vdd if stored else step.get("q_low_v", 0.05 * vdd)
        at_ack = step.get("q_at_ack", {}).get(bit, rail)
        waves[f"v(q{bit})"].ramp(sae + 0.2 * NS, at_ack)
        waves[f"v(q{bit})"].ramp(ack_fall, vdd)


def store(waves, step, req, ack, ack_fall, vdd, cells):
    row = step["address"]
    wl = waves[f"v(xdut.wl{row})"]
    wl.pulse(req + step.get("wl_ns", 0.3) * NS, ack_fall, vdd)
    if step.get("early_wdone"):
        waves["v(xdut.wdone)"].pulse(req + 0.1 * NS, req + 0.2 * NS, vdd)
    wdone = req + step.get("wdone_ns", 1.0) * NS
    waves["v(xdut.wdone)"].pulse(wdone, ack_fall, vdd)
    blbd = waves[segment(row // 4)]
    blbd.point(req + 0.4 * NS, vdd)
    blbd.point(req + 0.9 * NS, step.get("blbd_v", 0.1))
    blbd.ramp(ack_fall, vdd)
    rdone = waves["v(xdut.rdone)"]
    rdone.point(req + 0.2 * NS, 0.0)
    rdone.point(req + 0.25 * NS, step.get("rdone_under_v", 0.0))
    rdone.point(req + 0.3 * NS, 0.0)
    rdone.point(req + 0.6 * NS, 0.0)
    rdone.point(req + 0.7 * NS, step.get("rdone_v", 0.15 * vdd))
    rdone.point(req + 0.8 * NS, 0.0)
    for bit, volts in step.get("q_dip", {5: 0.93 * vdd}).items():
        q = waves[f"v(q{bit})"]
        q.point(req + 0.6 * NS, vdd)
        q.point(req + 0.7 * NS, volts)
        q.point(req + 0.8 * NS, vdd)
    if step.get("sae_pulse"):
        waves["v(xdut.sae)"].pulse(req + 0.5 * NS, req + 0.7 * NS, vdd)
    if step.get("sae_wobble"):
        # Dips under half supply but stays inside the band, so one pulse
        sae = waves["v(xdut.sae)"]
        sae.ramp(req + 0.5 * NS, 0.6 * vdd)
        sae.point(req + 0.55 * NS, 0.47 * vdd)
        sae.point(req + 0.6 * NS, 0.6 * vdd)
        sae.ramp(req + 0.7 * NS, 0.0)
    flips = step.get("flip_ns", {})
    for column in range(16):
        new = (step["word"] >> column) & 1
        if new == cells[row, column] or column in step.get("never_flip", ()):
            continue
        wave = waves[cell(row, column)]
        if column in step.get("flip_back", {}):
            there, back = step["flip_back"][column]
            wave.ramp(req + there * NS, vdd * new)
            wave.ramp(req + back * NS, vdd * (1 - new))
        wave.ramp(req + flips.get(column, 0.5 + 0.02 * column) * NS, vdd * new)
        cells[row, column] = new


def write_raw(path, vectors, names=None):
    """An ngspice-style binary raw file of the vectors."""
    names = list(vectors) if names is None else names
    lines = ["Title: synthetic pattern case", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(vectors['time'])}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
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


def run(tmp_path, steps, capsys, vdd=VDD):
    vectors, times, end = build(steps, vdd)
    raw = tmp_path / "pattern.raw"
    write_raw(raw, vectors)
    assert pattern_measure.main([str(raw), "--vdd", str(vdd)]) == 0
    return figures_of(capsys.readouterr().out), times, end


def fails(argv, capsys, words):
    assert pattern_measure.main(argv) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert words in captured.err


BASIC = [write(0, checkerboard(0)), write(1, checkerboard(1)), read(0), read(1)]


# RAW READER

def test_reader_on_ngspice_raw(tmp_path):
    # ngspice writes the raw here, so no waveform file is kept in the project.
    shutil.copy(CASES / "reader_rc.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "reader_rc.cir"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    plot = pattern_measure.read_raw(tmp_path / "reader_rc.raw")[0]
    assert plot["plotname"] == "Transient Analysis"
    assert plot["names"] == ["time", "v(out)", "v(req)", "v(sup)", "i(vreq)", "i(vsup)",
                             "v(xdut.mid)"]
    data = np.asarray(plot["data"])
    assert data.shape == (227, 7)
    time = data[:, 0]
    assert time[0] == 0 and time[-1] == pytest.approx(10e-9) and np.all(np.diff(time) > 0)
    assert np.all(data[:, 3] == 1.8)
    assert np.all(data[:, 5] == pytest.approx(-1e-3))  # a supply delivering reads negative
    # Two equal RC sections of 1 ns from a 1.8 V step at 1.005 ns
    tau = 1e-9
    p1, p2 = (-3 + math.sqrt(5)) / 2 / tau, (-3 - math.sqrt(5)) / 2 / tau
    for when in (1.5e-9, 2e-9, 3e-9, 5e-9):
        x = when - 1.005e-9
        out = 1 + (math.exp(p1 * x) / p1 - math.exp(p2 * x) / p2) / (tau ** 2 * (p1 - p2))
        mid = 1 + ((1 + p1 * tau) * math.exp(p1 * x) / p1
                   - (1 + p2 * tau) * math.exp(p2 * x) / p2) / (tau ** 2 * (p1 - p2))
        assert np.interp(when, time, data[:, 1]) == pytest.approx(1.8 * out, rel=2e-3)
        assert np.interp(when, time, data[:, 6]) == pytest.approx(1.8 * mid, rel=2e-3)


def test_reader_round_trip(tmp_path):
    vectors = {"time": np.array([0.0, 1e-9, 2e-9]), "v(x)": np.array([0.0, 0.5, 1.0]),
               "i(vx)": np.array([-1e-3, -2e-3, 3e-3])}
    write_raw(tmp_path / "a.raw", vectors)
    plot = pattern_measure.read_raw(tmp_path / "a.raw")[0]
    assert plot["names"] == ["time", "v(x)", "i(vx)"]
    assert np.array_equal(np.asarray(plot["data"]), np.column_stack(list(vectors.values())))


# EDGES

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert pattern_measure.crossings(time, values, 0.9, 0.09, True) == pytest.approx([1.5])
    assert pattern_measure.crossings(time, values, 0.9, 0.09, False) == pytest.approx([3.5])


def test_crossings_ignore_a_wobble_inside_the_band():
    time = np.arange(7.0)
    values = np.array([0.0, 1.0, 0.85, 1.0, 0.0, 1.8, 1.8])
    assert pattern_measure.crossings(time, values, 0.9, 0.09, True) == pytest.approx([0.9, 4.5])
    plain = pattern_measure.crossings(time, values, 0.9, 0.0, True)
    assert plain == pytest.approx([0.9, 2 + 1 / 3, 4.5])


# FIGURES

def test_figures_of_a_clean_sequence(tmp_path, capsys):
    figures, _, _ = run(tmp_path, BASIC, capsys)
    assert figures["bit_errors"] == 0
    assert figures["level_error_pct"] == pytest.approx(5.0, abs=1e-4)
    assert figures["read_ack_ns"] == pytest.approx(2.0, abs=1e-4)
    assert figures["write_ack_ns"] == pytest.approx(1.5, abs=1e-4)
    assert figures["write_flip_margin_ns"] == pytest.approx(1.5 - 0.8, abs=1e-4)
    assert figures["bitline_split_mv"] == pytest.approx(300, abs=1e-3)
    assert figures["read_energy_pj"] == pytest.approx(1.8 * 6.5, abs=1e-4)
    assert figures["energy_core_pj"] == pytest.approx(1.8 * 1.0, abs=1e-4)
    assert figures["energy_array_pj"] == pytest.approx(1.8 * 2.0, abs=1e-4)
    assert figures["energy_sense_pj"] == pytest.approx(1.8 * 0.5, abs=1e-4)
    assert figures["energy_io_pj"] == pytest.approx(1.8 * 3.0, abs=1e-4)
    assert figures["wdone_early_pulses"] == 0
    assert figures["sae_write_pulses"] == 0
    assert figures["blbd_at_wdone_v"] == pytest.approx(0.1, abs=1e-5)
    assert figures["rdone_write_peak_pct"] == pytest.approx(15.0, abs=1e-4)
    assert figures["q_write_dip_pct"] == pytest.approx(7.0, abs=1e-4)
    assert figures["ack_before_sae"] == 0
    assert figures["bitline_min_v"] == pytest.approx(0.2, abs=1e-5)
    assert figures["rdone_overshoot_mv"] == 0
    assert figures["vddp_droop_pct"] == pytest.approx(2.0, abs=1e-4)
    assert figures["handshakes"] == 4
    assert figures["incomplete_handshakes"] == 0


def test_figures_follow_the_supply(tmp_path, capsys):
    figures, _, _ = run(tmp_path, BASIC, capsys, vdd=1.62)
    assert figures["level_error_pct"] == pytest.approx(5.0, abs=1e-4)
    assert figures["read_energy_pj"] == pytest.approx(1.62 * 6.5, abs=1e-4)
    assert figures["rdone_write_peak_pct"] == pytest.approx(15.0, abs=1e-4)
    assert figures["vddp_droop_pct"] == pytest.approx(2.0, abs=1e-4)


WRITE_SLOW = dict(ack_ns=1.8, flip_ns={9: 1.5}, rdone_v=0.36, q_dip={2: 0.9 * VDD}, blbd_v=0.3,
                  rdone_under_v=-0.045, vddp_v=0.97 * VDD)
WRITE_FAST = dict(ack_ns=1.5, rdone_v=0.27, q_dip={7: 0.93 * VDD}, blbd_v=0.1, rdone_under_v=-0.01,
                  vddp_v=0.99 * VDD)
READ_SLOW = dict(ack_ns=2.6, split_v={4: 0.2}, q_low_v=0.036, floor_v=0.35, rdone_top_v=VDD + 0.03,
                 vddp_v=0.95 * VDD, currents_ma=dict(core=4.0, array=1.0, sense=1.0, io=1.0))
READ_COSTLY = dict(ack_ns=2.0, split_v=0.3, q_low_v=0.18, floor_v=0.25, rdone_top_v=VDD + 0.02,
                   vddp_v=0.96 * VDD, currents_ma=dict(core=1.5, array=3.0, sense=0.75, io=4.5))


@pytest.mark.parametrize("swap", [False, True])
def test_worst_is_picked_in_either_order(tmp_path, capsys, swap):
    writes = [WRITE_FAST, WRITE_SLOW][::-1 if swap else 1]
    reads = [READ_COSTLY, READ_SLOW][::-1 if swap else 1]
    steps = [write(0, checkerboard(0), **writes[0]), write(1, checkerboard(1), **writes[1]),
             read(0, **reads[0]), read(1, **reads[1])]
    figures, _, _ = run(tmp_path, steps, capsys)
    assert figures["bit_errors"] == 0
    assert figures["write_ack_ns"] == pytest.approx(1.8, abs=1e-4)
    assert figures["write_flip_margin_ns"] == pytest.approx(1.8 - 1.5, abs=1e-4)
    assert figures["read_ack_ns"] == pytest.approx(2.6, abs=1e-4)
    assert figures["bitline_split_mv"] == pytest.approx(200, abs=1e-3)
    assert figures["level_error_pct"] == pytest.approx(10.0, abs=1e-4)
    assert figures["read_energy_pj"] == pytest.approx(1.8 * 9.75, abs=1e-4)
    assert figures["energy_core_pj"] == pytest.approx(1.8 * 1.5, abs=1e-4)
    assert figures["energy_array_pj"] == pytest.approx(1.8 * 3.0, abs=1e-4)
    assert figures["energy_sense_pj"] == pytest.approx(1.8 * 0.75, abs=1e-4)
    assert figures["energy_io_pj"] == pytest.approx(1.8 * 4.5, abs=1e-4)
    assert figures["blbd_at_wdone_v"] == pytest.approx(0.1, abs=1e-5)
    assert figures["rdone_write_peak_pct"] == pytest.approx(20.0, abs=1e-4)
    assert figures["q_write_dip_pct"] == pytest.approx(10.0, abs=1e-4)
    assert figures["bitline_min_v"] == pytest.approx(0.25, abs=1e-5)
    assert figures["rdone_overshoot_mv"] == pytest.approx(45.0, abs=1e-6)
    assert figures["vddp_droop_pct"] == pytest.approx(5.0, abs=1e-4)


@pytest.mark.parametrize("swap", [False, True])
def test_rdone_overshoot_takes_the_larger_rail(tmp_path, capsys, swap):
    # 30 mV over the supply in a read against 20 mV under ground in a write, then 10 against 25
    over, under = (0.03, -0.02) if not swap else (0.01, -0.025)
    steps = [write(0, checkerboard(0), rdone_under_v=under), read(0, rdone_top_v=VDD + over)]
    figures, _, _ = run(tmp_path, steps, capsys)
    assert figures["rdone_overshoot_mv"] == pytest.approx(25.0 if swap else 30.0, abs=1e-6)


def test_vddp_droop_is_a_share_of_the_supply(tmp_path, capsys):
    steps = [write(0, checkerboard(0), vddp_v=1.62 - 0.081), read(0, vddp_v=1.62 - 0.0405)]
    figures, _, _ = run(tmp_path, steps, capsys, vdd=1.62)
    assert figures["vddp_droop_pct"] == pytest.approx(5.0, abs=1e-4)


def test_each_read_has_a_note_line(tmp_path, capsys):
    vectors, _, _ = build(BASIC[:2] + [read(0, split_v={3: 0.25}, floor_v=0.31), read(1)])
    write_raw(tmp_path / "p.raw", vectors)
    assert pattern_measure.main([str(tmp_path / "p.raw"), "--vdd", "1.8"]) == 0
    lines = [line for line in capsys.readouterr().err.splitlines() if line.startswith("read handshake")]
    assert lines == ["read handshake 2 address 0 word 0x5555, least split at SAE 250.0 mV, "
                     "least bitline 0.3100 V",
                     "read handshake 3 address 1 word 0xaaaa, least split at SAE 300.0 mV, "
                     "least bitline 0.2000 V"]


@pytest.mark.parametrize("swap", [False, True])
def test_the_costliest_read_is_named_by_its_word(tmp_path, capsys, swap):
    costly = dict(currents_ma=dict(core=2.0, array=2.0, sense=0.5, io=6.0))
    reads = [read(0, **costly), read(1)] if not swap else [read(0), read(1, **costly)]
    vectors, _, _ = build([write(0, 0x0000), write(1, checkerboard(1))] + reads)
    write_raw(tmp_path / "p.raw", vectors)
    assert pattern_measure.main([str(tmp_path / "p.raw"), "--vdd", "1.8"]) == 0
    captured = capsys.readouterr()
    assert figures_of(captured.out)["read_energy_pj"] == pytest.approx(1.8 * 10.5, abs=1e-4)
    word = "0xaaaa" if swap else "0x0000"
    assert f"read of address {int(swap)} word {word} draws the most energy, 18.900 pJ" in captured.err


@pytest.mark.parametrize("last", [False, True])
def test_energy_window_ends_with_the_restore(tmp_path, capsys, last):
    # The tail comes after ACK falls, 0.5 ns of 4 mA on the core. It counts only while a bitline is still
    # restoring, here 0.6 ns after ACK falls.
    reads = [read(0), read(0, tail_ma=4.0, restore_ns=0.6)][::1 if last else -1]
    figures, _, _ = run(tmp_path, [write(0, checkerboard(0))] + reads, capsys)
    assert figures["read_energy_pj"] == pytest.approx(1.8 * (6.5 + 2.0), abs=1e-4)
    assert figures["energy_core_pj"] == pytest.approx(1.8 * (1.0 + 2.0), abs=1e-4)
    assert figures["energy_io_pj"] == pytest.approx(1.8 * 3.0, abs=1e-4)


def test_energy_window_leaves_out_the_next_access(tmp_path, capsys):
    # With every bitline restored as ACK falls, the tail after it belongs to the next access.
    figures, _, _ = run(tmp_path, [write(0, checkerboard(0)), read(0, tail_ma=4.0)], capsys)
    assert figures["read_energy_pj"] == pytest.approx(1.8 * 6.5, abs=1e-4)


def test_energy_window_stops_at_the_next_inputs(tmp_path, capsys):
    # The next write changes A and D 0.1 ns after ACK falls, while the bitlines still restore. The tail that
    # starts 0.05 ns after ACK falls is counted up to there: half its ramp and 0.03 ns flat, 0.2 pC.
    steps = [write(0, checkerboard(0)), read(0, tail_ma=4.0, restore_ns=0.6), write(1, checkerboard(1))]
    figures, _, _ = run(tmp_path, steps, capsys)
    assert figures["read_energy_pj"] == pytest.approx(1.8 * (6.5 + 0.2), abs=1e-4)


def test_word_line_off_and_return_figures(tmp_path, capsys):
    # OFF at 1.1 ns, the word line down 0.2 ns later. The bitline falls from VDD less 0.3 V at SAE (1.2 ns)
    # to 0.2 V at 1.5 ns, so at 1.3 ns it is 1.5 - 1.3 / 3 V, and at OFF it is still on its first slope.
    figures, _, _ = run(tmp_path, BASIC, capsys)
    assert figures["off_to_word_line_fall_ns"] == pytest.approx(0.2, abs=1e-4)
    assert figures["swing_at_word_line_fall_v"] == pytest.approx(0.3 + 1.3 / 3, abs=1e-4)
    assert figures["bitline_drop_at_off_mv"] == pytest.approx(300 * 0.9 / 1.0, abs=1e-2)
    assert figures["dummy_min_v"] == pytest.approx(0.9, abs=1e-5)
    assert figures["read_return_ns"] == pytest.approx(0.4, abs=1e-4)
    assert figures["write_return_ns"] == pytest.approx(0.4, abs=1e-4)
    assert figures["read_cycle_ns"] == pytest.approx(2.5, abs=1e-4)
    assert figures["write_cycle_ns"] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("swap", [False, True])
def test_word_line_off_worst_in_either_order(tmp_path, capsys, swap):
    slow = dict(loop_ns=0.35, dummy_floor_v=0.7)
    fast = dict(loop_ns=0.15, dummy_floor_v=1.1)
    reads = [read(0, **slow), read(1, **fast)][::-1 if swap else 1]
    figures, _, _ = run(tmp_path, [write(0, checkerboard(0)), write(1, checkerboard(1))] + reads, capsys)
    assert figures["off_to_word_line_fall_ns"] == pytest.approx(0.35, abs=1e-4)
    assert figures["dummy_min_v"] == pytest.approx(0.7, abs=1e-5)


def test_a_read_without_word_line_fall_leaves_the_loop_out(tmp_path, capsys):
    vectors, _, _ = build(BASIC)
    vectors["v(xdut.off)"] = np.zeros_like(vectors["time"])
    write_raw(tmp_path / "p.raw", vectors)
    assert pattern_measure.main([str(tmp_path / "p.raw"), "--vdd", "1.8"]) == 0
    captured = capsys.readouterr()
    assert "off_to_word_line_fall_ns" not in figures_of(captured.out)
    assert "off_to_word_line_fall_ns not measured, handshake 2 read has no OFF rise" in captured.err


def test_a_wrong_bit_is_an_error(tmp_path, capsys):
    steps = BASIC[:3] + [read(1, q_at_ack={3: 0.3})]  # bit 3 of 0xAAAA is 1
    figures, _, _ = run(tmp_path, steps, capsys)
    assert figures["bit_errors"] == 1
    assert figures["level_error_pct"] == pytest.approx(1.5 / 1.8 * 100, abs=1e-4)


def test_reads_judge_the_last_word_written(tmp_path, capsys):
    steps = [write(2, checkerboard(2)), write(2, checkerboard(2, inverse=True)), read(2)]
    figures, _, _ = run(tmp_path, steps, capsys)
    assert figures["bit_errors"] == 0
    # The model presents the cells, and the second write leaves them unflipped
    steps = [write(2, checkerboard(2)),
             write(2, checkerboard(2, inverse=True), never_flip=range(16)), read(2)]
    figures, _, _ = run(tmp_path, steps, capsys)
    assert figures["bit_errors"] == 16


def test_a_read_of_an_unwritten_address_counts_a_word(tmp_path, capsys):
    figures, _, _ = run(tmp_path, [write(0, checkerboard(0)), read(0), read(5)], capsys)
    assert figures["bit_errors"] == 16


def test_a_read_without_ack_counts_a_word(tmp_path, capsys):
    steps = BASIC[:3] + [read(1, no_ack=True)]
    figures, _, _ = run(tmp_path, steps, capsys)
    assert figures["bit_errors"] == 16
    assert figures["incomplete_handshakes"] == 1
    assert figures["handshakes"] == 4
    assert "read_ack_ns" not in figures
    assert figures["write_ack_ns"] == pytest.approx(1.5, abs=1e-4)


def test_an_ack_that_stays_high_is_incomplete(tmp_path, capsys):
    steps = [write(0, checkerboard(0), ack_stays=True), write(1, checkerboard(1), ack_ns=2.0),
             read(0), read(1)]
    figures, _, _ = run(tmp_path, steps, capsys)
    assert figures["bit_errors"] == 16
    assert figures["incomplete_handshakes"] == 1
    assert figures["write_ack_ns"] == pytest.approx(2.0, abs=1e-4)


def test_a_flip_after_ack_gives_a_negative_margin(tmp_path, capsys):
    steps = [write(0, checkerboard(0), flip_ns={5: 1.8}), write(1, checkerboard(1)), read(1)]
    figures, _, _ = run(tmp_path, steps, capsys)
    assert figures["write_flip_margin_ns"] == pytest.approx(-0.3, abs=1e-4)


def test_a_cell_that_flips_back_counts_its_last_flip(tmp_path, capsys):
    steps = [write(0, checkerboard(0), flip_ns={6: 1.1}, flip_back={6: (0.4, 0.7)}),
             write(1, checkerboard(1)), read(1)]
    figures, _, _ = run(tmp_path, steps, capsys)
    assert figures["write_flip_margin_ns"] == pytest.approx(1.5 - 1.1, abs=1e-4)


def test_a_cell_that_never_flips_gives_a_large_negative_margin(tmp_path, capsys):
    steps = [write(0, checkerboard(0)), write(1, checkerboard(1), never_flip={11}), read(0)]
    figures, times, _ = run(tmp_path, steps, capsys)
    expected = (times[1]["ack"] - times[2]["req"]) / NS
    assert expected < -1
    assert figures["write_flip_margin_ns"] == pytest.approx(expected, abs=1e-4)


def test_a_write_that_flips_nothing_sets_no_margin(tmp_path, capsys):
    # The second write of the same word finds every cell already right
    steps = [write(0, checkerboard(0)), write(0, checkerboard(0), ack_ns=1.2), read(0)]
    figures, _, _ = run(tmp_path, steps, capsys)
    assert figures["write_flip_margin_ns"] == pytest.approx(0.7, abs=1e-4)


def test_review_counts(tmp_path, capsys):
    steps = [write(0, checkerboard(0), early_wdone=True, sae_pulse=True),
             write(1, checkerboard(1), sae_pulse=True), read(0, sae_ns=2.05), read(1)]
    figures, _, _ = run(tmp_path, steps, capsys)
    assert figures["wdone_early_pulses"] == 1
    assert figures["sae_write_pulses"] == 2
    assert figures["ack_before_sae"] == 1


def test_a_wobble_inside_the_band_is_one_pulse(tmp_path, capsys):
    steps = [write(0, checkerboard(0), sae_wobble=True), read(0)]
    figures, _, _ = run(tmp_path, steps, capsys)
    assert figures["sae_write_pulses"] == 1


def test_a_read_without_sense_leaves_the_split_out(tmp_path, capsys):
    vectors, _, _ = build(BASIC)
    vectors["v(xdut.sae)"] = np.zeros_like(vectors["time"])
    write_raw(tmp_path / "p.raw", vectors)
    assert pattern_measure.main([str(tmp_path / "p.raw"), "--vdd", "1.8"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert "bitline_split_mv" not in figures
    assert figures["ack_before_sae"] == 2


# INPUTS THAT MUST FAIL

def test_missing_file_fails(tmp_path, capsys):
    fails([str(tmp_path / "none.raw"), "--vdd", "1.8"], capsys, "cannot open")


@pytest.mark.parametrize("name", ["v(xdut.vddp)", "v(xdut.rdone)", "v(xdut.xarray.xcell_1_9.q)"])
def test_missing_vector_fails(tmp_path, capsys, name):
    vectors, _, _ = build(BASIC)
    write_raw(tmp_path / "p.raw", vectors, [other for other in vectors if other != name])
    fails([str(tmp_path / "p.raw"), "--vdd", "1.8"], capsys, name)


def test_cells_of_rows_not_written_may_be_left_out(tmp_path, capsys):
    # BASIC writes rows 0 and 1 alone
    vectors, _, _ = build(BASIC)
    names = [name for name in vectors if "xcell_" not in name or name.startswith(("v(xdut.xarray.xcell_0_",
                                                                                  "v(xdut.xarray.xcell_1_"))]
    write_raw(tmp_path / "p.raw", vectors, names)
    assert pattern_measure.main([str(tmp_path / "p.raw"), "--vdd", "1.8"]) == 0
    assert figures_of(capsys.readouterr().out)["bit_errors"] == 0


@pytest.mark.parametrize("damage", ["truncated", "header", "noise", "empty", "nan"])
def test_garbled_file_fails(tmp_path, capsys, damage):
    vectors, _, _ = build(BASIC)
    raw = tmp_path / "p.raw"
    if damage == "nan":
        vectors["v(q4)"][3] = np.nan
    write_raw(raw, vectors)
    data = raw.read_bytes()
    if damage == "truncated":
        raw.write_bytes(data[:-100])
    elif damage == "header":
        raw.write_bytes(data.replace(b"No. Points:", b"No. Pts:", 1))
    elif damage == "noise":
        raw.write_bytes(np.random.default_rng(1).bytes(20000))
    elif damage == "empty":
        raw.write_bytes(b"")
    assert pattern_measure.main([str(raw), "--vdd", "1.8"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "pattern_measure: error" in captured.err


def test_no_handshake_fails(tmp_path, capsys):
    vectors, _, _ = build([])
    write_raw(tmp_path / "p.raw", vectors)
    fails([str(tmp_path / "p.raw"), "--vdd", "1.8"], capsys, "no handshake")


def test_missing_supply_fails(tmp_path, capsys, monkeypatch):
    vectors, _, _ = build(BASIC)
    write_raw(tmp_path / "p.raw", vectors)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    fails([str(tmp_path / "p.raw")], capsys, "SIGNOFF_VDD")


def test_signoff_run_folder(tmp_path):
    vectors, _, _ = build(BASIC)
    write_raw(tmp_path / "pattern.raw", vectors)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    assert figures["bit_errors"] == 0 and figures["handshakes"] == 4
    assert " = " not in done.stderr  # detail lines must not read as figures
    env["SIGNOFF_DIR"] = str(tmp_path / "elsewhere")
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env,
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0 and done.stdout == ""


# MERGING PASSES

def run_figures(**values):
    figures = {"bit_errors": 0, "handshakes": 32, "read_ack_ns": 2.0, "write_flip_margin_ns": 0.5,
               "read_energy_pj": 3.0, "energy_core_pj": 1.0, "energy_array_pj": 0.5,
               "energy_sense_pj": 0.5, "energy_io_pj": 1.0}
    figures.update(values)
    return figures


def test_merge_adds_counts_and_keeps_the_worst_in_both_orders():
    first = run_figures(bit_errors=3, read_ack_ns=2.5, write_flip_margin_ns=0.2, read_energy_pj=3.5,
                        energy_core_pj=2.0)
    second = run_figures(bit_errors=1, read_ack_ns=1.5, write_flip_margin_ns=0.9)
    for runs in ([(first, {}), (second, {})], [(second, {}), (first, {})]):
        figures, unmeasured = pattern_measure.merge(runs)
        assert unmeasured == {}
        assert figures["bit_errors"] == 4
        assert figures["handshakes"] == 64
        assert figures["read_ack_ns"] == 2.5
        assert figures["write_flip_margin_ns"] == 0.2
        assert figures["read_energy_pj"] == 3.5
        assert figures["energy_core_pj"] == 2.0


def test_merge_of_four_runs_keeps_the_review_worsts():
    runs = [run_figures(bit_errors=errors, rdone_overshoot_mv=overshoot, vddp_droop_pct=droop,
                        bitline_split_mv=split)
            for errors, overshoot, droop, split in ((0, 12.0, 3.0, 900.0), (2, 41.0, 2.0, 700.0),
                                                    (1, 0.0, 7.5, 800.0), (0, 5.0, 1.0, 1000.0))]
    for order in (runs, runs[::-1]):
        figures, unmeasured = pattern_measure.merge([(found, {}) for found in order])
        assert unmeasured == {}
        assert figures["bit_errors"] == 3
        assert figures["handshakes"] == 128
        assert figures["rdone_overshoot_mv"] == 41.0
        assert figures["vddp_droop_pct"] == 7.5
        assert figures["bitline_split_mv"] == 700.0


def test_merge_leaves_out_a_figure_missing_from_any_run():
    first = run_figures()
    second = run_figures()
    del second["read_ack_ns"]
    figures, unmeasured = pattern_measure.merge([(first, {}), (second, {"read_ack_ns": "no ACK"})])
    assert "read_ack_ns" not in figures
    assert unmeasured["read_ack_ns"] == "no ACK"
