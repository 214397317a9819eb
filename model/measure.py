"""Figures of the model's block runs, read from their raw files and logs."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pattern_measure  # noqa: E402

# Hysteresis of an edge, share of VDD.
BAND = 0.01
# The bitline bench's steps, as its sources give them (model/bitline.sp).
SWEEP_DOWN = (1.0e-9, 1.5e-9)
SWEEP_UP = (2.0e-9, 2.5e-9)
SWEEP_QUIET = 0.95e-9
WORD_LEVELS = ((0.3, 3.28e-9), (0.4, 3.58e-9), (0.5, 3.88e-9), (0.6, 4.18e-9), (0.7, 4.48e-9),
               (0.8, 4.78e-9), (0.9, 5.08e-9), (1.0, 5.45e-9))
BITLINE_LEVELS = ((1.0, 5.45e-9), (0.75, 5.95e-9), (0.5, 6.45e-9), (0.25, 6.95e-9), (0.1, 7.45e-9))
# The word line's waveform is kept from this share of VDD on its way up.
WORD_START = 0.02
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def waves(path, names):
    """The named vectors of a raw file's first plot, by lower-case name, with its time."""
    try:
        plot = pattern_measure.read_raw(str(path))[0]
    except pattern_measure.RawError as error:
        raise MeasureError(str(error)) from None
    found = {name.lower(): index for index, name in enumerate(plot["names"])}
    missing = [name for name in ("time",) + tuple(names) if name not in found]
    if missing:
        raise MeasureError(f"{path}: lacks {', '.join(missing)}")
    data = np.asarray(plot["data"]).real
    return {name: data[:, found[name]] for name in ("time",) + tuple(names)}


def edge(wave, name, level, rising, after):
    """First time after AFTER that NAME crosses LEVEL the given way."""
    span = wave[name].max() - wave[name].min()
    times = pattern_measure.crossings(wave["time"], wave[name], level, BAND * max(span, 1e-3), rising)
    times = times[times >= after]
    if not times.size:
        way = "rise" if rising else "fall"
        raise MeasureError(f"{name} does not {way} through {level:.3f} V after {after * 1e9:.3f} ns")
    return float(times[0])


def value_at(wave, name, time):
    return float(np.interp(time, wave["time"], wave[name]))


def word_waveform(wave, name, vdd, start):
    """The word line from its rise on, with times from its half-supply crossing."""
    half = edge(wave, name, vdd / 2, True, start)
    begin = edge(wave, name, WORD_START * vdd, True, start)
    kept = wave["time"] >= begin
    return wave["time"][kept] - half, wave[name][kept]


READ_NAMES = ("v(req)", "v(wlen)", "v(wl0)", "v(wl15)", "v(blbd0)", "v(blbd3)", "v(bl)", "v(blb)", "v(sae)",
              "v(done)")


def access_edges(wave, vdd, word):
    """REQ, WLEN and the word line, each at half supply and each after the one before."""
    half = vdd / 2
    request = edge(wave, "v(req)", half, True, 0.0)
    enable = edge(wave, "v(wlen)", half, True, request)
    return request, enable, edge(wave, word, half, True, enable)


def read_stages_to_sense(wave, vdd, word):
    """REQ to WLEN, WLEN to the word line and its waveform, for a read whose later stages are not needed."""
    request, enable, opened = access_edges(wave, vdd, word)
    return {"input": enable - request, "word_line": opened - enable,
            "word": word_waveform(wave, word, vdd, enable)}


def read_stages(wave, vdd, trigger_threshold, word, segment):
    """Stage delays of one read on the stages bench, the dummy stage on the row's own segment."""
    half = vdd / 2
    request, enable, opened = access_edges(wave, vdd, word)
    triggered = edge(wave, segment, trigger_threshold, False, opened)
    sense = edge(wave, "v(sae)", half, True, triggered)
    # The column's DONE rises once one rail of the bit read has left the spacer.
    column_done = edge(wave, "v(done)", half, True, sense)
    return {
        "input": enable - request,
        "word_line": opened - enable,
        "word": word_waveform(wave, word, vdd, enable),
        "dummy": triggered - opened,
        "trigger": sense - triggered,
        "sense": column_done - sense,
        "split": abs(value_at(wave, "v(blb)", sense) - value_at(wave, "v(bl)", sense)),
    }


WRITE_NAMES = ("v(req)", "v(wlen)", "v(wl0)", "v(det)", "v(ack)")


def write_stages(wave, vdd):
    half = vdd / 2
    request, enable, opened = access_edges(wave, vdd, "v(wl0)")
    detected = edge(wave, "v(det)", half, True, opened)
    acknowledged = edge(wave, "v(ack)", half, True, detected)
    return {
        "input": enable - request,
        "word_line": opened - enable,
        "flip": detected - opened,
        "acknowledge": acknowledged - detected,
        "total": acknowledged - request,
    }


GATE_NAMES = tuple(f"v(chain{stage})" for stage in range(1, 7))


def gate_delay(wave, vdd):
    """Mean delay of stages 2 to 6 of the fan-out-of-four chain, which alternate in direction."""
    half = vdd / 2
    start = edge(wave, "v(req)", half, True, 0.0)
    times = [edge(wave, name, half, stage % 2 == 0, start) for stage, name in enumerate(GATE_NAMES, 1)]
    delays = np.diff(times)
    if np.any(delays <= 0):
        raise MeasureError("the gate chain's edges are out of order")
    return float(np.mean(delays))


COMPLETION_NAMES = ("v(req)", "v(done0)", "v(rdone)", "v(ack)")


def completion_stages(wave, vdd):
    """Column DONE to RDONE and RDONE to the ACK pin, for DONE that rises after REQ has risen."""
    half = vdd / 2
    request = edge(wave, "v(req)", half, True, 0.0)
    column_done = edge(wave, "v(done0)", half, True, request)
    if value_at(wave, "v(ack)", column_done) > half:
        raise MeasureError("ACK is high before the columns are done")
    done = edge(wave, "v(rdone)", half, True, column_done)
    acknowledged = edge(wave, "v(ack)", half, True, done)
    return {"tree": done - column_done, "acknowledge": acknowledged - done}


BITLINE_NAMES = ("i(vbitline)", "i(vdummy)")


def bitline_figures(wave, vdd, swing, source):
    """Capacitance over the swing, and read current tables against bitline and word-line levels.

    The source's current flows into the bitline from the bench, so the cell's read current is its
    negative.
    """
    current = wave[source]
    quiet = value_at(wave, source, SWEEP_QUIET)
    charges = []
    for start, end, sign in (SWEEP_DOWN + (1,), SWEEP_UP + (-1,)):
        inside = (wave["time"] >= start) & (wave["time"] <= end)
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"{source}: too few points in the sweep from {start * 1e9} ns")
        charge = integral(current[inside] - quiet, wave["time"][inside])
        charges.append(sign * charge / swing)
    if min(charges) <= 0 or max(charges) > 1.5 * min(charges):
        raise MeasureError(f"{source}: the capacitance down and up disagree, {charges}")
    word = [(share * vdd, -value_at(wave, source, time)) for share, time in WORD_LEVELS]
    # A cell draws nothing from a bitline at ground.
    bitline = sorted([(0.0, 0.0)] + [(share * vdd, -value_at(wave, source, time))
                                     for share, time in BITLINE_LEVELS])
    for table in (word, bitline):
        if min(amps for _, amps in table) < -1e-6:
            raise MeasureError(f"{source}: a read current flows the wrong way")
    return {
        "capacitance": float(np.mean(charges)),
        "word_volts": tuple(v for v, _ in word), "word_amps": tuple(a for _, a in word),
        "bitline_volts": tuple(v for v, _ in bitline), "bitline_amps": tuple(a for _, a in bitline),
    }


def integral(values, times):
    """Trapezoidal integral."""
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))


def printed(text, name):
    """The last value printed as 'NAME = number' in an ngspice log."""
    values = []
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise MeasureError(f"{name} is printed as '{match.group(2)}'") from None
    if not values:
        raise MeasureError(f"the log prints no {name}")
    return values[-1]


def sigma(values, name):
    """Sample standard deviation of at least three values."""
    if len(values) < 3:
        raise MeasureError(f"{name}: {len(values)} samples, at least 3 needed")
    return float(np.std(values, ddof=1))
