"""Startup bench figures from the raw file of power-up, release and accesses across power-down."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pattern_measure import RawError, Waves, cell_name, count_in, first_in, pins  # noqa: E402

BITS = 16
ADDRESS_BITS = 4
VALID = 0.10  # share of supply within which Q must sit at its rail when ACK crosses half supply

# SEQUENCE
# The master's handshakes in order: read or write, address, word written, and how PD moves.
# The first read finds the word that power-up left. PULSE raises PD during the read,
# WAKE releases PD after REQ has risen at the end of a long sleep.
FIRST, PULSE, WAKE = "first", "pulse", "wake"
SEQUENCE = (
    (True, 5, None, FIRST),
    (False, 5, 0x1234, None),
    (True, 5, None, None),
    (True, 5, None, PULSE),
    (False, 9, 0xC3A5, None),
    (True, 9, None, WAKE),
    (False, 9, 0x5A5A, None),
    (True, 9, None, None),
)
KEPT = (4, 5)  # the word at this write's address must hold until the next handshake ends


# WAVEFORMS

def bitline_names():
    return [f"v(xdut.{side}{column})" for side in ("bl", "blb") for column in range(BITS)]


def vector_names():
    names = ["time", "v(req)", "v(ack)", "v(rw)", "v(pd)", "v(done)", "v(xdut.vddp)"]
    names += [f"v(a{bit})" for bit in range(ADDRESS_BITS)]
    names += [f"v({pin}{bit})" for pin in ("d", "q") for bit in range(BITS)]
    names += bitline_names()
    rows = sorted({address for _, address, _, _ in SEQUENCE})
    names += [cell_name(row, column) for row in rows for column in range(BITS)]
    return names


def row_word(waves, row, when):
    return sum(waves.high(cell_name(row, column), when) << column for column in range(BITS))


# HANDSHAKES

class Handshake:
    """One REQ rise and what follows until the next, against its place in the sequence."""

    def __init__(self, number, req, end):
        self.number = number
        self.req = req
        self.end = end
        self.read, self.address, self.word, self.event = SEQUENCE[number]
        self.ack = None
        self.ack_fall = None

    @property
    def complete(self):
        return self.ack is not None and self.ack_fall is not None

    @property
    def kind(self):
        return "read" if self.read else "write"


def find_handshakes(waves):
    reqs = waves.rises("v(req)")
    if reqs.size == 0:
        raise RawError("no REQ rise, so no handshake to judge")
    if reqs.size > len(SEQUENCE):
        raise RawError(f"{reqs.size} REQ rises, the sequence has {len(SEQUENCE)}")
    ack_rises = waves.rises("v(ack)")
    ack_falls = waves.falls("v(ack)")
    ends = list(reqs[1:]) + [waves.end]
    found = []
    for number, (req, end) in enumerate(zip(reqs, ends)):
        shake = Handshake(number, float(req), float(end))
        read = waves.high("v(rw)", shake.req)
        address = pins(waves, "a", ADDRESS_BITS, shake.req)
        word = pins(waves, "d", BITS, shake.req)
        if read != shake.read or address != shake.address or (
                not read and word != shake.word):
            raise RawError(f"handshake {number} drives RW {int(read)} A {address} D {word:#06x}, "
                           f"the sequence has a {shake.kind} at {shake.address}")
        shake.ack = first_in(ack_rises, shake.req, shake.end)
        if shake.ack is not None:
            shake.ack_fall = first_in(ack_falls, shake.ack, shake.end)
        found.append(shake)
    return found, ack_rises


def power_down_spans(waves):
    """Intervals with PD above half supply, the last one open to the end of the run."""
    rises = waves.rises("v(pd)")
    falls = waves.falls("v(pd)")
    starts = list(rises)
    if waves.high("v(pd)", waves.time[0]):
        starts.insert(0, float(waves.time[0]))
    spans = []
    for start in starts:
        stop = first_in(falls, start, math.inf)
        spans.append((float(start), waves.end if stop is None else stop))
    return spans, falls


# FIGURES

def measure(waves):
    """Figures by name, and a note for each fault."""
    shakes, ack_rises = find_handshakes(waves)
    spans, pd_falls = power_down_spans(waves)
    figures = {}
    counts = dict.fromkeys(("incomplete_handshakes", "wrong_bits", "early_acks", "pd_acks",
                            "extra_acks", "unflipped_cells", "lost_cells"), 0)

    # HANDSHAKES
    missing = len(SEQUENCE) - len(shakes)
    if missing:
        note(f"the run ends after {len(shakes)} of {len(SEQUENCE)} handshakes")
    counts["incomplete_handshakes"] += missing
    for shake in shakes:
        if not shake.complete:
            why = "no ACK rise" if shake.ack is None else "ACK does not fall before the next REQ"
            note(f"handshake {shake.number} {shake.kind} address {shake.address} incomplete, {why}")
            counts["incomplete_handshakes"] += 1
    if not waves.rises("v(done)").size:
        note("DONE never rises, so the master did not finish")
        counts["incomplete_handshakes"] += 1

    # ACK EDGES
    for when in ack_rises:
        inside = [span for span in spans if span[0] <= when <= span[1]]
        if inside or waves.high("v(pd)", when):
            note(f"ACK rises at {when * 1e9:.4f} ns with PD high")
            counts["pd_acks"] += 1
    early = count_in(ack_rises, -math.inf, shakes[0].req)
    if early:
        note(f"ACK rises {early} times before the first REQ")
    counts["extra_acks"] += early
    for shake in shakes:
        if shake.ack is not None:
            extra = count_in(ack_rises, shake.ack, shake.end) - 1
            if extra:
                note(f"handshake {shake.number} has {extra} more ACK rises after the first")
            counts["extra_acks"] += extra

    # DATA
    written = {}
    unflipped = {}
    for shake in shakes:
        if not shake.read:
            written[shake.address] = shake.word
            if shake.ack is not None:
                stored = row_word(waves, shake.address, shake.ack)
                wrong = bit_list(stored ^ shake.word)
                unflipped[shake.number] = wrong
                if wrong:
                    note(f"handshake {shake.number} write address {shake.address} ACK before "
                         f"cells {', '.join(map(str, wrong))} flip")
                counts["unflipped_cells"] += len(wrong)
            continue
        if shake.ack is None:
            continue
        if shake.event == FIRST:
            expected = row_word(waves, shake.address, shake.ack)
            note(f"handshake {shake.number} reads address {shake.address} as power-up left it, "
                 f"{expected:#06x}")
        else:
            expected = written[shake.address]
        q = np.array([waves.at(f"v(q{bit})", shake.ack) for bit in range(BITS)])
        got = sum(int(level > waves.half) << bit for bit, level in enumerate(q))
        wrong = bit_list(got ^ expected)
        if wrong:
            note(f"handshake {shake.number} read address {shake.address} expected "
                 f"{expected:#06x}, got {got:#06x}")
        counts["wrong_bits"] += len(wrong)
        off_rail = np.minimum(q, waves.vdd - q) > VALID * waves.vdd
        if np.any(off_rail):
            note(f"handshake {shake.number} ACK rises with Q bits "
                 f"{', '.join(str(bit) for bit in np.flatnonzero(off_rail))} between the rails")
            counts["early_acks"] += 1

    # KEPT WORD
    # From the end of the write, against the written word. A cell that missed the
    # write is counted there alone.
    write, last = KEPT
    if len(shakes) > write:
        keep = shakes[write]
        start = keep.ack_fall if keep.complete else keep.end
        stop = shakes[last].end if len(shakes) > last else waves.end
        for column in range(BITS):
            if column in unflipped.get(write, ()):
                continue
            name = cell_name(keep.address, column)
            if (keep.word >> column) & 1:
                lost = waves.lowest(name, start, stop) <= waves.half
            else:
                lost = waves.highest(name, start, stop) >= waves.half
            if lost:
                note(f"cell {column} of address {keep.address} changes between "
                     f"{start * 1e9:.4f} and {stop * 1e9:.4f} ns")
                counts["lost_cells"] += 1

    figures["errors"] = sum(counts.values())
    figures["handshakes"] = len(shakes)
    figures.update(counts)

    # TIMES
    for shake in shakes:
        if shake.event is None:
            continue
        name = f"{shake.event}_read_ack_ns"
        if shake.event == FIRST:
            origin, what = shake.req, "REQ"
        else:
            origin, what = first_in(pd_falls, shake.req, math.inf), "PD"
        if origin is None or shake.ack is None:
            lacking = f"{what} fall" if origin is None else "ACK rise"
            note(f"{name} not measured, handshake {shake.number} has no {lacking}")
            continue
        figures[name] = (shake.ack - origin) * 1e9
        if shake.event == WAKE:
            figures["wake_vddp_v"] = waves.at("v(xdut.vddp)", origin)
            figures["wake_bitline_v"] = min(waves.at(line, origin) for line in bitline_names())
    return shakes, figures


def bit_list(mask):
    return [bit for bit in range(BITS) if (mask >> bit) & 1]


def note(text):
    print(text, file=sys.stderr)


def show(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.6f}"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="raw file, by default $SIGNOFF_DIR/startup.raw")
    parser.add_argument("--vdd", type=float, help="supply in volts, by default $SIGNOFF_VDD")
    args = parser.parse_args(argv)
    try:
        path = args.raw
        if path is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise RawError("no raw file given and SIGNOFF_DIR is not set")
            path = os.path.join(os.environ["SIGNOFF_DIR"], "startup.raw")
        vdd = args.vdd
        if vdd is None:
            try:
                vdd = float(os.environ["SIGNOFF_VDD"])
            except (KeyError, ValueError):
                raise RawError("no supply given and SIGNOFF_VDD is not a number") from None
        if not vdd > 0:
            raise RawError(f"supply {vdd} V is not positive")
        shakes, figures = measure(Waves(path, vdd, vector_names()))
    except RawError as error:
        print(f"startup_measure: error: {error}", file=sys.stderr)
        return 1
    for shake in shakes:
        ack = "none" if shake.ack is None else f"{(shake.ack - shake.req) * 1e9:.4f} ns"
        note(f"handshake {shake.number} {shake.kind} address {shake.address} "
             f"at {shake.req * 1e9:.4f} ns, ACK after {ack}")
    for name, value in figures.items():
        print(show(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
