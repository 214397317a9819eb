"""Pattern bench figures from the ngspice raw file of the write and read sequence."""

import argparse
import math
import os
import sys

import numpy as np

WORDS = 16
BITS = 16
ADDRESS_BITS = 4
HYSTERESIS = 0.05  # share of supply an edge must fall back before it counts again
RESTORED = 0.02  # share of supply under VDD within which a bitline counts as restored
SEGMENTS = 4
INCOMPLETE_ERRORS = BITS  # an incomplete handshake counts a whole word
SUPPLIES = (("core", "i(vcore)"), ("array", "i(varray)"),
            ("sense", "i(vsense)"), ("io", "i(vio)"))


class RawError(Exception):
    pass


# RAW FILE READER

def read_raw(path):
    """Plots of an ngspice binary raw file, each with its names and a points by names array."""
    try:
        size = os.path.getsize(path)
        handle = open(path, "rb")
    except OSError as error:
        raise RawError(f"cannot open raw file {path}: {error.strerror}") from None
    plots = []
    with handle:
        while handle.tell() < size:
            plot = read_header(handle, path)
            shape = (plot["points"], len(plot["names"]))
            dtype = np.dtype("<c16" if plot["complex"] else "<f8")
            offset = handle.tell()
            length = shape[0] * shape[1] * dtype.itemsize
            if offset + length > size:
                raise RawError(f"{path}: truncated, plot '{plot['plotname']}' declares "
                               f"{shape[0]} points and the file holds fewer")
            if length:
                plot["data"] = np.memmap(path, dtype=dtype, mode="r", offset=offset, shape=shape)
            else:
                plot["data"] = np.zeros(shape, dtype=dtype)
            handle.seek(offset + length)
            plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def read_header(handle, path):
    fields = {}
    names = []
    while True:
        line = handle.readline()
        if not line:
            raise RawError(f"{path}: header ends before 'Binary:'")
        text = line.decode("latin-1").rstrip("\r\n")
        if text.startswith("Values:"):
            raise RawError(f"{path}: ASCII raw file, write it with filetype=binary")
        if text.startswith("Binary:"):
            break
        if text.startswith("Variables:"):
            for index in range(header_number(fields, "No. Variables", path)):
                parts = handle.readline().decode("latin-1").split()
                if len(parts) < 3 or parts[0] != str(index):
                    raise RawError(f"{path}: variable line {index} unreadable")
                names.append(parts[1].lower())
            continue
        key, colon, value = text.partition(":")
        if not colon:
            raise RawError(f"{path}: header line unreadable: {text[:60]!r}")
        fields[key.strip()] = value.strip()
    count = header_number(fields, "No. Variables", path)
    if count == 0 or len(names) != count:
        raise RawError(f"{path}: header lists {len(names)} of {count} variables")
    flags = fields.get("Flags", "").lower().split()
    if "real" not in flags and "complex" not in flags:
        raise RawError(f"{path}: unknown flags {fields.get('Flags')!r}")
    return {"plotname": fields.get("Plotname", ""), "complex": "complex" in flags,
            "points": header_number(fields, "No. Points", path), "names": names}


def header_number(fields, key, path):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks a number for '{key}'") from None
    if value < 0:
        raise RawError(f"{path}: negative '{key}'")
    return value


# WAVEFORMS

def vector_names():
    names = ["time", "v(req)", "v(ack)", "v(rw)", "v(pd)"]
    names += [f"v(a{bit})" for bit in range(ADDRESS_BITS)]
    names += [f"v({pin}{bit})" for pin in ("d", "q") for bit in range(BITS)]
    names += [f"v(xdut.{net})" for net in ("sae", "wdone", "rdone", "off", "bld", "vddp")]
    names += segment_names()
    names += [f"v(xdut.wl{row})" for row in range(WORDS)]
    names += bitline_names()
    names += [current for _, current in SUPPLIES]
    return names


def segment_names():
    return [f"v(xdut.blbd{segment})" for segment in range(SEGMENTS)]


def input_names():
    return ["v(rw)"] + [f"v(a{bit})" for bit in range(ADDRESS_BITS)] + [f"v(d{bit})" for bit in range(BITS)]


def bitline_names():
    return [f"v(xdut.{side}{column})" for side in ("bl", "blb") for column in range(BITS)]


def cell_names():
    return [cell_name(row, column) for row in range(WORDS) for column in range(BITS)]


def cell_name(row, column):
    return f"v(xdut.xarray.xcell_{row}_{column}.q)"


class Waves:
    """The vectors a bench's figures need, from the first transient plot.

    The optional vectors are taken where the plot has them, and need() asks for them later.
    """

    def __init__(self, path, vdd, wanted=None, optional=None):
        plots = [plot for plot in read_raw(path) if plot["names"][0] == "time"]
        if not plots:
            raise RawError(f"{path}: no transient plot with a time vector")
        plot = plots[0]
        if plot["complex"]:
            raise RawError(f"{path}: transient plot holds complex values")
        if wanted is None:
            wanted = vector_names()
            optional = cell_names() if optional is None else optional
        self.path = path
        index = {name: position for position, name in enumerate(plot["names"])}
        lacking(path, [name for name in wanted if name not in index])
        wanted = list(wanted) + [name for name in optional or () if name in index]
        if plot["points"] < 2:
            raise RawError(f"{path}: fewer than two time points")
        columns = np.asarray(plot["data"][:, [index[name] for name in wanted]], dtype=float)
        if not np.all(np.isfinite(columns)):
            raise RawError(f"{path}: holds values that are not finite")
        self.time = columns[:, 0]
        if np.any(np.diff(self.time) < 0):
            raise RawError(f"{path}: time does not increase")
        self.vectors = {name: columns[:, position] for position, name in enumerate(wanted)}
        self.vdd = vdd
        self.half = vdd / 2
        self.end = float(self.time[-1])
        self.found = {}

    def need(self, names):
        lacking(self.path, [name for name in names if name not in self.vectors])

    def at(self, name, when):
        return np.interp(when, self.time, self.vectors[name])

    def high(self, name, when):
        return bool(self.at(name, when) > self.half)

    def edges(self, name, rising, hysteresis=HYSTERESIS):
        key = (name, rising, hysteresis)
        if key not in self.found:
            self.found[key] = crossings(self.time, self.vectors[name], self.half,
                                        hysteresis * self.vdd, rising)
        return self.found[key]

    def rises(self, name):
        return self.edges(name, True)

    def falls(self, name):
        return self.edges(name, False)

    def window(self, name, start, end):
        """Times and values from start to end, the ends interpolated."""
        inside = (self.time > start) & (self.time < end)
        ends = self.at(name, np.array([start, end]))
        return (np.concatenate(([start], self.time[inside], [end])),
                np.concatenate(([ends[0]], self.vectors[name][inside], [ends[1]])))

    def lowest(self, name, start, end):
        return float(np.min(self.window(name, start, end)[1]))

    def highest(self, name, start, end):
        return float(np.max(self.window(name, start, end)[1]))

    def integral(self, name, start, end):
        time, values = self.window(name, start, end)
        return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def lacking(path, missing):
    if missing:
        more = f" and {len(missing) - 5} more" if len(missing) > 5 else ""
        raise RawError(f"{path}: lacks vector {', '.join(missing[:5])}{more}")


def crossings(time, values, level, hysteresis, rising):
    """Times the values cross level one way, counted again only once back past the band."""
    if not rising:
        values, level = -values, -level
    state = np.full(values.size, -1, dtype=np.int8)
    state[values >= level] = 1
    state[values < level - hysteresis] = 0
    state[0] = 1 if values[0] >= level else 0
    last = np.where(state >= 0, np.arange(values.size), 0)
    np.maximum.accumulate(last, out=last)
    held = state[last]
    after = np.flatnonzero((held[1:] == 1) & (held[:-1] == 0)) + 1
    before = after - 1
    share = (level - values[before]) / (values[after] - values[before])
    return time[before] + share * (time[after] - time[before])


def first_in(times, start, end):
    inside = times[(times >= start) & (times < end)]
    return float(inside[0]) if inside.size else None


def count_in(times, start, end):
    return int(np.count_nonzero((times >= start) & (times < end)))


# HANDSHAKES

class Handshake:
    """One REQ rise and what follows until the next."""

    def __init__(self, number, req, end):
        self.number = number
        self.req = req
        self.end = end
        self.ack = None
        self.req_fall = None
        self.ack_fall = None
        self.read = False
        self.address = 0
        self.word = 0
        self.expected = None

    @property
    def complete(self):
        return self.ack is not None and self.ack_fall is not None

    @property
    def kind(self):
        return "read" if self.read else "write"


def find_handshakes(waves):
    reqs = waves.rises("v(req)")
    req_falls = waves.falls("v(req)")
    ack_rises = waves.rises("v(ack)")
    ack_falls = waves.falls("v(ack)")
    ends = list(reqs[1:]) + [float(waves.time[-1])]
    found = []
    for number, (req, end) in enumerate(zip(reqs, ends)):
        shake = Handshake(number, float(req), float(end))
        shake.ack = first_in(ack_rises, shake.req, shake.end)
        shake.req_fall = first_in(req_falls, shake.req, shake.end)
        if shake.ack is not None:
            shake.ack_fall = first_in(ack_falls, shake.ack, shake.end)
            extra = count_in(ack_rises, shake.ack, shake.end) - 1
            if extra > 0:
                note(f"handshake {number} has {extra} more ACK rises after the first")
        if waves.high("v(pd)", shake.req):
            note(f"handshake {number} starts with PD high")
        shake.read = waves.high("v(rw)", shake.req)
        shake.address = pins(waves, "a", ADDRESS_BITS, shake.req)
        shake.word = pins(waves, "d", BITS, shake.req)
        found.append(shake)
    if found:
        early = count_in(ack_rises, -math.inf, found[0].req)
        if early:
            note(f"ACK rises {early} times before the first REQ")
    return found


def pins(waves, bus, width, when):
    return sum(waves.high(f"v({bus}{bit})", when) << bit for bit in range(width))


# FIGURES

def measure(waves):
    """Figures by name, and the reason for each figure left out."""
    shakes = find_handshakes(waves)
    if not shakes:
        raise RawError("no REQ rise, so no handshake to judge")
    figures = {}
    unmeasured = {}
    reads = [shake for shake in shakes if shake.read]
    writes = [shake for shake in shakes if not shake.read]
    incomplete = [shake for shake in shakes if not shake.complete]
    waves.need([cell_name(row, column) for row in sorted({shake.address for shake in writes})
                for column in range(BITS)])
    for shake in incomplete:
        why = "no ACK rise" if shake.ack is None else "ACK does not fall before the next REQ"
        note(f"handshake {shake.number} {shake.kind} address {shake.address} incomplete, {why}")

    # FUNCTION
    # A read without ACK is incomplete, so it counts its word once through that
    errors = INCOMPLETE_ERRORS * len(incomplete)
    written = {}
    levels = []
    for shake in shakes:
        if not shake.read:
            written[shake.address] = shake.word
            continue
        expected = written.get(shake.address)
        shake.expected = expected
        if expected is None:
            note(f"handshake {shake.number} reads address {shake.address}, "
                 "which the sequence never wrote")
            if shake.ack is not None:
                errors += BITS
            continue
        if shake.ack is None:
            continue
        q = np.array([waves.at(f"v(q{bit})", shake.ack) for bit in range(BITS)])
        want = np.array([(expected >> bit) & 1 for bit in range(BITS)], dtype=bool)
        wrong = np.flatnonzero((q > waves.half) != want)
        errors += wrong.size
        rail = np.where(want, waves.vdd, 0.0)
        levels.append(float(np.max(np.abs(q - rail))) / waves.vdd * 100)
        if wrong.size:
            note(f"handshake {shake.number} read address {shake.address} expected "
                 f"{expected:#06x}, wrong bits {', '.join(str(bit) for bit in wrong)}")
    figures["bit_errors"] = errors
    keep(figures, unmeasured, "level_error_pct", max, levels,
         "no read with an ACK and a known word")

    # TIMING
    for name, group in (("read_ack_ns", reads), ("write_ack_ns", writes)):
        if not group:
            unmeasured[name] = "no such handshake"
        elif any(shake.ack is None for shake in group):
            unmeasured[name] = "a handshake has no ACK rise"
        else:
            figures[name] = max(shake.ack - shake.req for shake in group) * 1e9
    margins, reason = flip_margins(waves, writes)
    keep(figures, unmeasured, "write_flip_margin_ns", min, margins, reason)

    # SENSE
    sae_rises = waves.rises("v(xdut.sae)")
    off_rises = waves.rises("v(xdut.off)")
    splits = []
    lows = []
    segment_lows = []
    swings = []
    loops = []
    drops = []
    late_sense = 0
    for shake in reads:
        sae = first_in(sae_rises, shake.req, shake.end)
        if shake.ack is not None and (sae is None or sae > shake.ack):
            late_sense += 1
            note(f"handshake {shake.number} read ACK rises before SAE")
        split = None
        if sae is None:
            splits = None
            unmeasured["bitline_split_mv"] = f"handshake {shake.number} read has no SAE rise"
        else:
            split = min(abs(waves.at(f"v(xdut.bl{column})", sae)
                            - waves.at(f"v(xdut.blb{column})", sae)) for column in range(BITS)) * 1e3
            if splits is not None:
                splits.append(split)
        low = min(waves.lowest(name, shake.req, shake.end) for name in bitline_names())
        lows.append(low)
        segment_lows.append(min(waves.lowest(name, shake.req, shake.end) for name in segment_names()))
        # WORD-LINE OFF
        # From OFF, the trigger's word-line-off output, to the addressed word line under half supply
        line = f"v(xdut.wl{shake.address})"
        off = first_in(off_rises, shake.req, shake.end)
        line_down = None if off is None else first_in(waves.falls(line), off, shake.end)
        if line_down is None:
            loops = None
            unmeasured.setdefault("off_to_word_line_fall_ns", f"handshake {shake.number} read has no OFF "
                                                              "rise and word-line fall after it")
        else:
            swings.append(waves.vdd - min(waves.at(name, line_down) for name in bitline_names()))
            drops.append((waves.vdd - min(waves.at(name, off) for name in bitline_names())) * 1e3)
            if loops is not None:
                loops.append((line_down - off) * 1e9)
        note(f"read handshake {shake.number} address {shake.address} word {word_text(shake.expected)}, "
             f"least split at SAE {'none' if split is None else f'{split:.1f} mV'}, "
             f"least bitline {low:.4f} V")
    if splits is not None:
        keep(figures, unmeasured, "bitline_split_mv", min, splits, "no read")
    keep(figures, unmeasured, "bitline_min_v", min, lows, "no read")
    keep(figures, unmeasured, "dummy_min_v", min, segment_lows, "no read")
    if loops is not None:
        keep(figures, unmeasured, "off_to_word_line_fall_ns", max, loops, "no read")
        keep(figures, unmeasured, "swing_at_word_line_fall_v", max, swings, "no read")
        keep(figures, unmeasured, "bitline_drop_at_off_mv", max, drops, "no read")

    # RETURN TO ZERO AND CYCLE
    for kind, group in (("read", reads), ("write", writes)):
        returns = [(shake.ack_fall - shake.req_fall) * 1e9 for shake in group if shake.complete]
        cycles = [(shake.ack_fall - shake.req) * 1e9 for shake in group if shake.complete]
        keep(figures, unmeasured, f"{kind}_return_ns", max, returns, f"no complete {kind}")
        keep(figures, unmeasured, f"{kind}_cycle_ns", max, cycles, f"no complete {kind}")

    # ENERGY
    # A read's window opens at the previous ACK fall, where its own RW, A and D change, and closes at the end of
    # its own return to zero: ACK's fall, or later the restore of every data bitline and dummy segment to
    # within 2 % of VDD, but no later than the first change of the next access's inputs.
    energies = []
    for shake in reads:
        start, end = energy_window(waves, shakes, shake)
        parts = {part: -waves.vdd * waves.integral(current, start, end) * 1e12
                 for part, current in SUPPLIES}
        energies.append((sum(parts.values()), shake, parts))
    worst = None
    if energies:
        total, costly, worst = max(energies, key=lambda energy: energy[0])
        figures["read_energy_pj"] = total
        note(f"handshake {costly.number} read of address {costly.address} word "
             f"{word_text(costly.expected)} draws the most energy, {total:.3f} pJ, "
             + ", ".join(f"{part} {worst[part]:.3f}" for part, _ in SUPPLIES))
    else:
        unmeasured["read_energy_pj"] = "no read"

    review(waves, figures, unmeasured, shakes, reads, writes, sae_rises, late_sense)
    if worst is not None:
        for part, _ in SUPPLIES:
            figures[f"energy_{part}_pj"] = worst[part]
    figures["handshakes"] = len(shakes)
    figures["incomplete_handshakes"] = len(incomplete)
    return shakes, figures, unmeasured


def flip_margins(waves, writes):
    """ACK rise less the last flip in the written row, for each write that must flip a cell."""
    margins = []
    for shake in writes:
        flips = []
        for column in range(BITS):
            name = cell_name(shake.address, column)
            new = bool((shake.word >> column) & 1)
            if waves.high(name, shake.req) == new:
                continue
            if waves.high(name, shake.end) != new:
                note(f"handshake {shake.number} write address {shake.address} "
                     f"cell {column} never flips")
                flips.append(math.inf)
                continue
            found = waves.edges(name, new, hysteresis=0.0)
            found = found[(found >= shake.req) & (found <= shake.end)]
            flips.append(float(found[-1]) if found.size else shake.req)
        if not flips:
            continue
        if shake.ack is None:
            return None, f"handshake {shake.number} write has no ACK rise"
        # A cell that never flips puts its flip at the end of the handshake
        last = min(max(flips), shake.end)
        margins.append((shake.ack - last) * 1e9)
    return margins, "no write had a cell to flip"


def energy_window(waves, shakes, shake):
    """Start and end of a handshake's energy window."""
    start = 0.0
    for other in shakes:
        if other.number < shake.number and other.ack_fall is not None:
            start = max(start, other.ack_fall)
    if shake.ack_fall is None:
        return start, shake.end
    level = waves.vdd * (1 - RESTORED)
    restored = shake.ack_fall
    for name in bitline_names() + segment_names():
        time, values = waves.window(name, shake.req, shake.end)
        low = np.flatnonzero(values < level)
        if low.size and low[-1] + 1 < time.size:
            restored = max(restored, float(time[low[-1] + 1]))
        elif low.size:
            restored = shake.end
    # The next access's RW, A and D change after ACK falls, and their toggles are that access's.
    following = [first_in(waves.edges(name, rising), shake.ack_fall, shake.end)
                 for name in input_names() for rising in (True, False)]
    following = [time for time in following if time is not None]
    return start, min([restored, shake.end] + following)


def review(waves, figures, unmeasured, shakes, reads, writes, sae_rises, late_sense):
    wdone_rises = waves.rises("v(xdut.wdone)")
    early = 0
    sae_in_writes = 0
    blbd = []
    rdone_peaks = []
    q_dips = []
    for shake in writes:
        line = f"v(xdut.wl{shake.address})"
        if waves.high(line, shake.req):
            line_up = shake.req
        else:
            line_up = first_in(waves.rises(line), shake.req, shake.end)
        done = wdone_rises[(wdone_rises >= shake.req) & (wdone_rises < shake.end)]
        early += int(np.count_nonzero(done < (math.inf if line_up is None else line_up)))
        sae_in_writes += count_in(sae_rises, shake.req, shake.end)
        if not done.size:
            blbd = None
            unmeasured["blbd_at_wdone_v"] = f"handshake {shake.number} write has no WDONE rise"
        elif blbd is not None:
            blbd.append(min(float(np.min(waves.at(name, done))) for name in segment_names()))
        rdone_peaks.append(waves.highest("v(xdut.rdone)", shake.req, shake.end))
        q_dips.append(max(waves.vdd - waves.lowest(f"v(q{bit})", shake.req, shake.end)
                          for bit in range(BITS)))
    if writes:
        figures["wdone_early_pulses"] = early
        figures["sae_write_pulses"] = sae_in_writes
    if blbd is not None:
        keep(figures, unmeasured, "blbd_at_wdone_v", min, blbd, "no write")
    keep(figures, unmeasured, "rdone_write_peak_pct", max,
         [peak / waves.vdd * 100 for peak in rdone_peaks], "no write")
    keep(figures, unmeasured, "q_write_dip_pct", max,
         [dip / waves.vdd * 100 for dip in q_dips], "no write")
    if reads:
        figures["ack_before_sae"] = late_sense

    # RAILS
    # RDONE beyond either rail, zero while it stays between them
    overshoots = [max(0.0, waves.highest("v(xdut.rdone)", shake.req, shake.end) - waves.vdd,
                      -waves.lowest("v(xdut.rdone)", shake.req, shake.end)) * 1e3
                  for shake in shakes]
    keep(figures, unmeasured, "rdone_overshoot_mv", max, overshoots, "no handshake")
    droops = [(waves.vdd - waves.lowest("v(xdut.vddp)", shake.req, shake.end)) / waves.vdd * 100
              for shake in shakes]
    keep(figures, unmeasured, "vddp_droop_pct", max, droops, "no handshake")


# MERGING
# Passes simulated as separate runs are judged as one: counts add up, and each worst is the worst
# of the runs. A figure left out of any run is left out of the whole.
ADDED = ("bit_errors", "wdone_early_pulses", "sae_write_pulses", "ack_before_sae", "handshakes",
         "incomplete_handshakes")
HIGHEST = ("level_error_pct", "read_ack_ns", "write_ack_ns", "read_energy_pj",
           "rdone_write_peak_pct", "q_write_dip_pct", "rdone_overshoot_mv", "vddp_droop_pct",
           "off_to_word_line_fall_ns", "swing_at_word_line_fall_v", "bitline_drop_at_off_mv",
           "read_return_ns", "write_return_ns", "read_cycle_ns", "write_cycle_ns")
LOWEST = ("write_flip_margin_ns", "bitline_split_mv", "blbd_at_wdone_v", "bitline_min_v", "dummy_min_v")


def merge(runs):
    """One set of figures from the (figures, unmeasured) pairs of several runs."""
    figures = {}
    unmeasured = {}
    for name in ADDED + HIGHEST + LOWEST:
        reasons = [left_out[name] for _, left_out in runs if name in left_out]
        values = [found[name] for found, _ in runs if name in found]
        if reasons:
            unmeasured[name] = reasons[0]
        elif values:
            pick = sum if name in ADDED else max if name in HIGHEST else min
            figures[name] = pick(values)
    if "read_energy_pj" in figures:
        worst = max((found for found, _ in runs if "read_energy_pj" in found),
                    key=lambda found: found["read_energy_pj"])
        for part, _ in SUPPLIES:
            figures[f"energy_{part}_pj"] = worst[f"energy_{part}_pj"]
    return figures, unmeasured


def keep(figures, unmeasured, name, pick, values, reason):
    if values:
        figures[name] = pick(values)
    else:
        unmeasured[name] = reason


def note(text):
    print(text, file=sys.stderr)


def word_text(word):
    return "unknown" if word is None else f"{word:#06x}"


def show(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.6f}"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="*",
                        help="raw files of one or more passes, by default $SIGNOFF_DIR/pattern.raw")
    parser.add_argument("--vdd", type=float, help="supply in volts, by default $SIGNOFF_VDD")
    args = parser.parse_args(argv)
    try:
        paths = args.raw
        if not paths:
            if not os.environ.get("SIGNOFF_DIR"):
                raise RawError("no raw file given and SIGNOFF_DIR is not set")
            paths = [os.path.join(os.environ["SIGNOFF_DIR"], "pattern.raw")]
        vdd = args.vdd
        if vdd is None:
            try:
                vdd = float(os.environ["SIGNOFF_VDD"])
            except (KeyError, ValueError):
                raise RawError("no supply given and SIGNOFF_VDD is not a number") from None
        if not vdd > 0:
            raise RawError(f"supply {vdd} V is not positive")
        runs = []
        for path in paths:
            shakes, found, left_out = measure(Waves(path, vdd))
            runs.append((found, left_out))
            note(f"run {path}")
            for shake in shakes:
                ack = "none" if shake.ack is None else f"{(shake.ack - shake.req) * 1e9:.4f} ns"
                word = "" if shake.read else f" word {shake.word:#06x}"
                note(f"handshake {shake.number} {shake.kind} address {shake.address}{word} "
                     f"at {shake.req * 1e9:.4f} ns, ACK after {ack}")
        figures, unmeasured = runs[0] if len(runs) == 1 else merge(runs)
    except RawError as error:
        print(f"pattern_measure: error: {error}", file=sys.stderr)
        return 1
    for name, reason in unmeasured.items():
        note(f"{name} not measured, {reason}")
    for name, value in figures.items():
        print(show(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
