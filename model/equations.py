"""Seltide's read and write times, read margin and read-failure probability, from block figures."""
import math
from dataclasses import dataclass

import numpy as np

# Integration step of the bitline discharge.
STEP = 1e-12
ROWS = 16
COLUMNS = 16
# The delay chain is sized for the split needed at this many sigma of sense offset.
CHAIN_SIGMAS = 3.0


class ModelError(Exception):
    pass


# BITLINES

@dataclass
class Table:
    """A current against a voltage, straight between points."""
    volts: tuple
    amps: tuple

    def at(self, volts):
        return float(np.interp(volts, self.volts, self.amps))


@dataclass
class Bitline:
    capacitance: float  # over the read swing, F
    current: Table      # read current against bitline voltage, word line at VDD
    opening: Table      # read current against word-line voltage, bitline at VDD

    def read_current(self, bitline, word, vdd):
        """I(V_BL, V_WL) = I(V_BL) I(V_WL) / I(VDD), the two tables taken as independent."""
        return self.current.at(bitline) * self.opening.at(word) / self.opening.at(vdd)


def discharge(bitline, word, vdd, level=None, until=None):
    """C dV/dt = -I(V, V_WL(t)) from VDD, with the word line's waveform as (times, volts).

    With level, the time at which V falls to it. With until, V at that time. Times count from the
    word line's half-supply crossing, as the waveform's do.
    """
    if (level is None) == (until is None):
        raise ModelError("discharge needs a level or a time, not both")
    times, volts = word
    if until is not None and until <= times[0]:
        return vdd
    time, bitline_volts = float(times[0]), vdd
    while True:
        current = bitline.read_current(bitline_volts, float(np.interp(time, times, volts)), vdd)
        fall = current * STEP / bitline.capacitance
        if level is not None and bitline_volts - fall <= level:
            return time + STEP * (bitline_volts - level) / fall
        if until is not None and time + STEP >= until:
            return bitline_volts - fall * (until - time) / STEP
        if time > times[-1]:
            raise ModelError(f"the bitline does not reach {level} V within the word line's waveform")
        bitline_volts -= fall
        time += STEP


def held_open(word):
    """The word line's waveform with its fall removed, as for a word line closed only by a later SAE."""
    times, volts = word
    return times, np.maximum.accumulate(np.asarray(volts))


# CORNER FIGURES

@dataclass
class Corner:
    vdd: float
    trigger_threshold: float  # BLBD level that sets the read trigger, V
    data: Bitline
    dummy: Bitline
    word_far: tuple           # word-line waveform of row 0, farthest from the amplifiers
    word_near: tuple          # of row 15
    # Stage delays, s
    input: float              # REQ pin to WLEN
    word_line: float          # WLEN to the word line at half supply
    trigger: float            # BLBD at the trigger threshold to SAE
    sense: float              # SAE to the falling rail
    tree: float               # rail to RDONE
    acknowledge: float        # RDONE to the ACK pin
    write_input: float        # REQ pin to WLEN in a write
    write_word_line: float
    flip: float               # word line to DET, the dummy cell's flip seen on the write-done line
    write_acknowledge: float  # DET to the ACK pin
    gate: float               # one inverter at a fan-out of four
    # Mismatch, V and relative
    offset_sigma: float
    split_sigma: float
    current_sigma: float      # cell read current, sigma over mean


# READ AND WRITE

def dummy_delay(corner):
    """Word line to the trigger threshold on the dummy bitline."""
    return discharge(corner.dummy, corner.word_far, corner.vdd, level=corner.trigger_threshold)


def sense_time(corner):
    """Word line at half supply to SAE."""
    return dummy_delay(corner) + corner.trigger


def split(corner, word):
    """Data bitline split at SAE. The other bitline stays at VDD."""
    return corner.vdd - discharge(corner.data, word, corner.vdd, until=sense_time(corner))


def read_stages(corner):
    return {
        "input": corner.input,
        "word_line": corner.word_line,
        "dummy": dummy_delay(corner),
        "trigger": corner.trigger,
        "sense": corner.sense,
        "tree": corner.tree,
        "ack": corner.acknowledge,
    }


def read_time(corner):
    return sum(read_stages(corner).values())


def write_time(corner):
    return corner.write_input + corner.write_word_line + corner.flip + corner.write_acknowledge


def timing_margin(split_volts, offset_sigma):
    """Split at SAE beyond the split needed at CHAIN_SIGMAS of sense offset."""
    return split_volts - CHAIN_SIGMAS * offset_sigma


# FAILURE PROBABILITY

def tail_log10(sigmas):
    """log10 of the chance that a normal variable lies more than SIGMAS above its mean."""
    if sigmas < 30:
        return math.log10(0.5 * math.erfc(sigmas / math.sqrt(2)))
    # Asymptotic form, where erfc underflows.
    return -(sigmas ** 2 / 2 + math.log(sigmas * math.sqrt(2 * math.pi))) / math.log(10)


def bit_failure_log10(split_volts, split_sigma, offset_sigma):
    """A read resolves wrong when the split and the amplifier's offset sum below zero."""
    return tail_log10(split_volts / math.hypot(split_sigma, offset_sigma))


def any_failure_log10(bit_log10s):
    """log10 of the chance that at least one of several independent bits fails."""
    probabilities = [10.0 ** value for value in bit_log10s]
    if max(probabilities) > 1e-12:
        return math.log10(-math.expm1(sum(math.log1p(-p) for p in probabilities)))
    # Every term is tiny, so the union is their sum.
    top = max(bit_log10s)
    return top + math.log10(sum(10.0 ** (value - top) for value in bit_log10s))


def read_failures(corner):
    """Per row of the two ends and for the whole array. Rows between take a split between the ends'."""
    far = split(corner, corner.word_far)
    near = split(corner, corner.word_near)
    rows = [far + (near - far) * row / (ROWS - 1) for row in range(ROWS)]
    bits = [bit_failure_log10(value, corner.split_sigma, corner.offset_sigma) for value in rows]
    return {
        "split_far": far,
        "split_near": near,
        "far": any_failure_log10([bits[0]] * COLUMNS),
        "near": any_failure_log10([bits[-1]] * COLUMNS),
        "array": any_failure_log10([bit for bit in bits for _ in range(COLUMNS)]),
    }


# DELAY CHAIN

def chain_length(sizing):
    """Chain delay from WLEN to SAE, in gate delays, sized so that the split just reaches the
    needed split at the sizing corner."""
    needed = CHAIN_SIGMAS * sizing.offset_sigma
    develop = discharge(sizing.data, held_open(sizing.word_far), sizing.vdd, level=sizing.vdd - needed)
    return (sizing.word_line + develop) / sizing.gate


def chain(corner, sizing):
    """Read time, split and failure of a read whose SAE comes from a chain sized at the sizing corner.

    The chain's amplifier is taken to resolve as fast as Seltide's, though its split is smaller,
    so the chain's read time is if anything short.
    """
    delay = chain_length(sizing) * corner.gate
    window = delay - corner.word_line
    split_volts = corner.vdd - discharge(corner.data, held_open(corner.word_far), corner.vdd,
                                         until=window)
    read = corner.input + delay + corner.sense + corner.tree + corner.acknowledge
    bit = bit_failure_log10(split_volts, split_volts * corner.current_sigma, corner.offset_sigma)
    return {
        "read": read,
        "split": split_volts,
        "bit": bit,
        "array": any_failure_log10([bit] * (ROWS * COLUMNS)),
    }
