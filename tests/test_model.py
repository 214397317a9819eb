"""Tests of the model's equations, its block measurements and its headers, on signals with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import equations  # noqa: E402
import measure  # noqa: E402
import run  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
STEP = 1e-12


def ramp(times, start, low, high, width=50e-12):
    """A straight edge from LOW to HIGH that starts at START."""
    return np.interp(times, [start, start + width], [low, high])


def read_wave(done=3.0e-9, split_side="bl", near_fall=None):
    times = np.arange(0, 5e-9, STEP)
    # Each edge is 50 ps wide, so it crosses half supply 25 ps after it starts.
    wave = {
        "time": times,
        "v(req)": ramp(times, 1.0e-9 - 25e-12, 0, VDD),
        "v(wlen)": ramp(times, 1.5e-9 - 25e-12, 0, VDD),
        "v(wl0)": ramp(times, 1.7e-9 - 25e-12, 0, VDD),
        "v(wl15)": np.zeros_like(times),
        # Segment 0 falls at 1 V per ns from 1.8 V at 1.7 ns, through 1.2 V at 2.3 ns. Segment 3 stays high
        # unless NEAR_FALL starts it falling as fast.
        "v(blbd0)": np.clip(VDD - np.clip(times - 1.7e-9, 0, None) * 1e9, 0, VDD),
        "v(blbd3)": (np.clip(VDD - np.clip(times - near_fall, 0, None) * 1e9, 0, VDD) if near_fall
                     else np.full_like(times, VDD)),
        "v(sae)": ramp(times, 2.5e-9 - 25e-12, 0, VDD),
        "v(done)": ramp(times, done - 25e-12, 0, VDD) if done else np.zeros_like(times),
    }
    falling = np.clip(VDD - np.clip(times - 1.7e-9, 0, None) * 0.5e9, 0, VDD)
    wave["v(bl)"] = falling if split_side == "bl" else np.full_like(times, VDD)
    wave["v(blb)"] = falling if split_side == "blb" else np.full_like(times, VDD)
    return wave


# MEASUREMENTS

def test_edge_finds_both_ways_and_after():
    wave = read_wave()
    assert measure.edge(wave, "v(req)", VDD / 2, True, 0) == pytest.approx(1.0e-9, abs=1e-12)
    assert measure.edge(wave, "v(blbd0)", 1.2, False, 0) == pytest.approx(2.3e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge(wave, "v(req)", VDD / 2, False, 0)
    with pytest.raises(measure.MeasureError):
        measure.edge(wave, "v(req)", VDD / 2, True, 1.5e-9)


def test_read_stages_known_answer():
    stages = measure.read_stages(read_wave(), VDD, 1.2, "v(wl0)", "v(blbd0)")
    assert stages["input"] == pytest.approx(0.5e-9, abs=2e-12)
    assert stages["word_line"] == pytest.approx(0.2e-9, abs=2e-12)
    assert stages["dummy"] == pytest.approx(0.6e-9, abs=3e-12)
    assert stages["trigger"] == pytest.approx(0.2e-9, abs=3e-12)
    assert stages["sense"] == pytest.approx(0.5e-9, abs=2e-12)
    # BL has fallen 0.5 V per ns for 0.8 ns at SAE.
    assert stages["split"] == pytest.approx(0.4, abs=2e-3)


def test_read_stages_split_is_a_magnitude_either_side():
    left = measure.read_stages(read_wave(split_side="bl"), VDD, 1.2, "v(wl0)", "v(blbd0)")["split"]
    right = measure.read_stages(read_wave(split_side="blb"), VDD, 1.2, "v(wl0)", "v(blbd0)")["split"]
    assert left == pytest.approx(right) == pytest.approx(0.4, abs=2e-3)


@pytest.mark.parametrize("segment, dummy", [("v(blbd0)", 0.6e-9), ("v(blbd3)", 0.5e-9)])
def test_read_stages_follow_the_named_segment(segment, dummy):
    # Segment 3 falls 0.1 ns before segment 0 does, so each segment gives its own dummy stage.
    stages = measure.read_stages(read_wave(near_fall=1.6e-9), VDD, 1.2, "v(wl0)", segment)
    assert stages["dummy"] == pytest.approx(dummy, abs=3e-12)


def test_read_stages_fail_without_done():
    with pytest.raises(measure.MeasureError):
        measure.read_stages(read_wave(done=None), VDD, 1.2, "v(wl0)", "v(blbd0)")


def test_read_stages_word_waveform_counts_from_half_supply():
    times, volts = measure.read_stages(read_wave(), VDD, 1.2, "v(wl0)", "v(blbd0)")["word"]
    assert np.interp(0.0, times, volts) == pytest.approx(VDD / 2, abs=0.02)
    assert volts[0] == pytest.approx(measure.WORD_START * VDD, abs=0.01)


def test_write_stages_known_answer():
    times = np.arange(0, 5e-9, STEP)
    wave = {"time": times,
            "v(req)": ramp(times, 1.0e-9 - 25e-12, 0, VDD),
            "v(wlen)": ramp(times, 1.4e-9 - 25e-12, 0, VDD),
            "v(wl0)": ramp(times, 1.6e-9 - 25e-12, 0, VDD),
            "v(det)": ramp(times, 2.4e-9 - 25e-12, 0, VDD),
            "v(ack)": ramp(times, 2.7e-9 - 25e-12, 0, VDD)}
    stages = measure.write_stages(wave, VDD)
    assert stages["input"] == pytest.approx(0.4e-9, abs=2e-12)
    assert stages["word_line"] == pytest.approx(0.2e-9, abs=2e-12)
    assert stages["flip"] == pytest.approx(0.8e-9, abs=2e-12)
    assert stages["acknowledge"] == pytest.approx(0.3e-9, abs=2e-12)
    assert stages["total"] == pytest.approx(1.7e-9, abs=2e-12)


def chain_wave(delays):
    times = np.arange(0, 3e-9, STEP)
    wave = {"time": times, "v(req)": ramp(times, 0.5e-9 - 25e-12, 0, VDD)}
    edge_time = 0.6e-9
    for stage, delay in enumerate(delays, 1):
        edge_time += delay
        rising = stage % 2 == 0
        wave[f"v(chain{stage})"] = ramp(times, edge_time - 25e-12, 0 if rising else VDD,
                                        VDD if rising else 0)
    return wave


def test_gate_delay_is_the_mean_stage():
    assert measure.gate_delay(chain_wave([70e-12] * 6), VDD) == pytest.approx(70e-12, abs=1e-12)
    assert measure.gate_delay(chain_wave([70e-12, 60e-12, 80e-12, 60e-12, 80e-12, 70e-12]),
                              VDD) == pytest.approx(70e-12, abs=1e-12)


def test_gate_delay_refuses_a_chain_of_the_wrong_direction():
    wave = chain_wave([70e-12] * 6)
    wave["v(chain3)"] = VDD - wave["v(chain3)"]
    with pytest.raises(measure.MeasureError):
        measure.gate_delay(wave, VDD)


def bitline_wave(capacitance, word_amps, bitline_amps):
    """Source current of the bitline bench for a given capacitance and read current tables."""
    times = np.arange(0, 7.5e-9, STEP)
    volts = np.interp(times, [0, 1e-9, 1.5e-9, 2e-9, 2.5e-9], [VDD, VDD, VDD - 0.6, VDD - 0.6, VDD])
    # ngspice gives a source's current from its positive node through it, so charging reads negative.
    current = -capacitance * np.gradient(volts, times)
    for (_, time), amps in zip(measure.WORD_LEVELS, word_amps):
        current[np.abs(times - time) < 20e-12] = -amps
    for (_, time), amps in zip(measure.BITLINE_LEVELS, bitline_amps):
        current[np.abs(times - time) < 20e-12] = -amps
    return {"time": times, "i(vbitline)": current}


def test_bitline_figures_known_capacitance_and_currents():
    word = [1e-7, 2e-6, 13e-6, 32e-6, 55e-6, 80e-6, 105e-6, 130e-6]
    bitline = [130e-6, 124e-6, 115e-6, 91e-6, 43e-6]
    figures = measure.bitline_figures(bitline_wave(25e-15, word, bitline), VDD, 0.6, "i(vbitline)")
    assert figures["capacitance"] == pytest.approx(25e-15, rel=0.01)
    assert figures["word_amps"] == pytest.approx(tuple(word), rel=1e-3)
    assert figures["bitline_volts"][0] == 0.0 and figures["bitline_amps"][0] == 0.0
    assert figures["bitline_amps"][-1] == pytest.approx(130e-6, rel=1e-3)
    assert figures["bitline_volts"][-1] == pytest.approx(VDD)


def test_bitline_figures_refuse_current_the_wrong_way():
    word = [1e-7, 2e-6, 13e-6, -32e-6, 55e-6, 80e-6, 105e-6, 130e-6]
    with pytest.raises(measure.MeasureError):
        measure.bitline_figures(bitline_wave(25e-15, word, [130e-6] * 5), VDD, 0.6, "i(vbitline)")


def test_printed_reads_the_last_value_and_fails_when_garbled_or_missing():
    text = (CASES / "model_log.txt").read_text()
    assert measure.printed(text, "offset_mv") == pytest.approx(-1.2984)
    assert measure.printed(text, "trigger_threshold_v") == pytest.approx(1.16491)
    with pytest.raises(measure.MeasureError):
        measure.printed(text, "split_mv")
    with pytest.raises(measure.MeasureError):
        measure.printed(text, "done_threshold_v")


def test_sigma_needs_three_samples():
    assert measure.sigma([1.0, 2.0, 3.0], "x") == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.sigma([1.0, 2.0], "x")


def test_waves_fail_on_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.waves(tmp_path / "none.raw", ("v(req)",))


# EQUATIONS

def flat_bitline(capacitance, amps):
    return equations.Bitline(capacitance, equations.Table((0.0, VDD), (amps, amps)),
                             equations.Table((0.0, VDD), (amps, amps)))


def open_word():
    """A word line already at VDD from 0.1 ns before its half-supply point."""
    return np.array([-0.1e-9, 10e-9]), np.array([VDD, VDD])


def test_discharge_to_a_level_is_c_dv_over_i():
    bitline = flat_bitline(25e-15, 100e-6)
    time = equations.discharge(bitline, open_word(), VDD, level=VDD - 0.6)
    # From the waveform's start, 0.1 ns before half supply.
    assert time + 0.1e-9 == pytest.approx(25e-15 * 0.6 / 100e-6, rel=1e-3)


def test_discharge_until_a_time_is_i_t_over_c():
    bitline = flat_bitline(25e-15, 100e-6)
    volts = equations.discharge(bitline, open_word(), VDD, until=0.05e-9)
    assert VDD - volts == pytest.approx(100e-6 * 0.15e-9 / 25e-15, rel=1e-3)


def test_discharge_follows_the_word_line():
    bitline = equations.Bitline(25e-15, equations.Table((0.0, VDD), (100e-6, 100e-6)),
                                equations.Table((0.0, VDD), (0.0, 100e-6)))
    # The word line rises over 1 ns, so the current ramps and the drop is a half of I t / C.
    word = (np.array([-0.5e-9, 0.5e-9, 10e-9]), np.array([0.0, VDD, VDD]))
    volts = equations.discharge(bitline, word, VDD, until=0.5e-9)
    assert VDD - volts == pytest.approx(0.5 * 100e-6 * 1e-9 / 25e-15, rel=1e-2)


def test_held_open_removes_the_fall():
    times, volts = equations.held_open((np.array([0, 1, 2, 3]), np.array([0, 1.8, 0.2, 0])))
    assert list(volts) == [0, 1.8, 1.8, 1.8]


def test_tail_log10_known_values_and_join():
    assert equations.tail_log10(3.0) == pytest.approx(math.log10(1.3499e-3), abs=1e-3)
    assert equations.tail_log10(6.0) == pytest.approx(math.log10(9.866e-10), abs=1e-3)
    # Past 30 sigma the asymptotic form takes over. It must meet erfc where erfc still holds.
    exact = math.log10(0.5 * math.erfc(30.0 / math.sqrt(2)))
    assert equations.tail_log10(30.0) == pytest.approx(exact, abs=0.01)
    assert equations.tail_log10(40.0) < equations.tail_log10(30.0) - 100


def test_bit_failure_adds_the_sigmas():
    # A split of 50 mV against sigmas of 30 and 40 mV is one sigma of 50 mV.
    assert equations.bit_failure_log10(0.05, 0.03, 0.04) == pytest.approx(math.log10(0.158655), abs=1e-3)
    assert equations.bit_failure_log10(0.05, 0.04, 0.03) == pytest.approx(math.log10(0.158655), abs=1e-3)


def test_any_failure_of_many_bits():
    assert equations.any_failure_log10([-20.0] * 16) == pytest.approx(-20 + math.log10(16), abs=1e-6)
    assert equations.any_failure_log10([math.log10(0.5)] * 2) == pytest.approx(math.log10(0.75))
    assert equations.any_failure_log10([-30.0, -20.0]) == pytest.approx(-20.0, abs=1e-6)
    assert equations.any_failure_log10([-20.0, -30.0]) == pytest.approx(-20.0, abs=1e-6)


def corner(gate=70e-12, amps=100e-6, offset=0.01):
    word = open_word()
    return equations.Corner(
        vdd=VDD, trigger_threshold=VDD - 0.6, data=flat_bitline(25e-15, amps),
        dummy=flat_bitline(25e-15, amps), word_far=word, word_near=word, input=0.5e-9,
        word_line=0.15e-9, trigger=0.5e-9, sense=0.6e-9, tree=0.5e-9, acknowledge=0.1e-9,
        write_input=0.5e-9, write_word_line=0.15e-9, flip=0.5e-9, write_acknowledge=0.2e-9, gate=gate,
        offset_sigma=offset, split_sigma=0.01, current_sigma=0.08)


def test_read_time_is_the_sum_of_stages():
    stages = equations.read_stages(corner())
    assert stages["dummy"] == pytest.approx(0.15e-9 - 0.1e-9, rel=1e-3)
    assert equations.read_time(corner()) == pytest.approx(
        0.5e-9 + 0.15e-9 + 0.05e-9 + 0.5e-9 + 0.6e-9 + 0.5e-9 + 0.1e-9, rel=1e-3)
    assert equations.write_time(corner()) == pytest.approx(1.35e-9)


def test_split_at_sense_enable():
    # SAE comes 0.55 ns after half supply, and the cell pulls from 0.1 ns before.
    assert equations.split(corner(), open_word()) == pytest.approx(100e-6 * 0.65e-9 / 25e-15, rel=1e-3)


def test_chain_at_its_sizing_corner_reaches_the_needed_split():
    sizing = corner()
    result = equations.chain(sizing, sizing)
    assert result["split"] == pytest.approx(equations.CHAIN_SIGMAS * sizing.offset_sigma, rel=1e-2)
    assert result["bit"] == pytest.approx(
        equations.tail_log10(3 / math.hypot(1, 3 * 0.08)), abs=0.02)


def test_timing_margin_takes_three_offset_sigmas_from_the_split():
    assert equations.timing_margin(0.100, 0.010) == pytest.approx(0.070)
    assert equations.timing_margin(0.020, 0.010) == pytest.approx(-0.010)


def test_chain_at_its_sizing_corner_has_no_margin():
    sizing = corner()
    result = equations.chain(sizing, sizing)
    assert equations.timing_margin(result["split"], sizing.offset_sigma) == pytest.approx(0, abs=3e-4)


def test_chain_with_faster_gates_leaves_less_split():
    sizing = corner()
    faster = equations.chain(corner(gate=35e-12), sizing)
    same = equations.chain(sizing, sizing)
    assert faster["split"] < same["split"]
    assert faster["read"] < same["read"]


# HEADERS

def test_sample_header_turns_mismatch_on_with_its_seed():
    text = (CASES / "model_header_tt.spice").read_text()
    sample = run.sample_header(text, 7)
    assert ".param MC_MM_SWITCH=1" in sample and ".option seed=7 klu" in sample
    with pytest.raises(run.RunError):
        run.sample_header(text.replace(".param MC_MM_SWITCH=0\n", ""), 7)


def test_sizing_header_moves_every_corner_line():
    text = (CASES / "model_header_tt.spice").read_text()
    corner_table = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high",
                    "cap": "high"}
    sizing = run.sizing_header(text, corner_table)
    for line in ("parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
                 "corners/ss.spice", "corners/ss/specialized_cells.spice",
                 "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice",
                 ".temp -40", ".param vdd=1.62"):
        assert line in sizing
    for line in ("_tt.spice", "corners/tt", "typical", ".temp 25", "vdd=1.8"):
        assert line not in sizing


def test_sizing_header_refuses_a_header_without_a_corner_line():
    text = (CASES / "model_header_tt.spice").read_text()
    corner_table = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40}
    with pytest.raises(run.RunError):
        run.sizing_header(text.replace(".temp 25\n", ""), corner_table)


def completion_wave(ack_early=False):
    times = np.arange(0, 7e-9, STEP)
    return {"time": times,
            "v(req)": ramp(times, 3.0e-9 - 25e-12, 0, VDD),
            "v(done0)": ramp(times, 5.1e-9 - 25e-12, 0, VDD),
            "v(rdone)": ramp(times, 5.6e-9 - 25e-12, 0, VDD),
            "v(ack)": ramp(times, (2.5e-9 if ack_early else 5.75e-9) - 25e-12, 0, VDD)}


def test_completion_stages_known_answer():
    stages = measure.completion_stages(completion_wave(), VDD)
    assert stages["tree"] == pytest.approx(0.5e-9, abs=2e-12)
    assert stages["acknowledge"] == pytest.approx(0.15e-9, abs=2e-12)


def test_completion_stages_refuse_an_early_ack():
    with pytest.raises(measure.MeasureError):
        measure.completion_stages(completion_wave(ack_early=True), VDD)
