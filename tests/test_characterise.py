import json
import re
import subprocess

import numpy as np
import pytest

from batwire import characterise as char
from batwire import lane
from batwire.lane import CircuitFailure, SimulationError

DT = char.DT


def exponential_step(final, tau, length=4e-9):
    times = np.arange(0, length, DT)
    return final * (1 - np.exp(-times / tau))


# STEPS AND LEVELS
def test_step_and_levels_from_a_known_waveform():
    times = np.arange(0, 40e-9, 1e-12)
    low, high, tau = -0.07, 0.09, 0.3e-9
    rise, fall = 5e-9, 25e-9
    values = np.full(times.shape, low)
    after_rise = (times >= rise) & (times < fall)
    values[after_rise] = low + (high - low) * (1 - np.exp(-(times[after_rise] - rise) / tau))
    after_fall = times >= fall
    values[after_fall] = high - (high - low) * (1 - np.exp(-(times[after_fall] - fall) / tau))

    level_low = char.level_before(times, values, rise)
    level_high = char.level_before(times, values, fall)
    step_rise = char.response(times, values, rise, level_low)
    step_fall = char.response(times, values, fall, level_high)
    assert level_low == pytest.approx(low, abs=1e-6)
    assert level_high == pytest.approx(high, abs=1e-6)
    assert len(step_rise) == round(char.STEP_TIME / DT)
    assert step_rise[0] == pytest.approx(0, abs=1e-4)
    assert step_rise[int(tau / DT)] == pytest.approx(0.16 * (1 - np.exp(-1)), rel=1e-3)
    assert step_fall[-1] == pytest.approx(-0.16, abs=1e-5)
    assert char.drift(step_rise) == pytest.approx(0, abs=1e-6)


def test_response_needs_the_whole_window():
    times = np.arange(0, char.STEP_TIME + 0.5e-9, 1e-12)
    with pytest.raises(SimulationError):
        char.response(times, np.zeros_like(times), 1e-9, 0.0)
    assert len(char.response(times, np.zeros_like(times), 0.4e-9, 0.0)) == round(char.STEP_TIME / DT)


def test_level_needs_samples_before_the_event():
    times = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(SimulationError):
        char.level_before(times, np.zeros_like(times), 0.2e-9)


def test_drift_sees_a_step_still_moving():
    step = np.linspace(0, 0.1, round(char.STEP_TIME / DT))
    assert char.drift(step) == pytest.approx(0.1 * char.SETTLE_WINDOW / char.STEP_TIME, rel=0.01)


# EDGES
def test_edge_near_finds_the_one_crossing():
    times = np.linspace(0, 4e-9, 401)
    values = np.where(times < 1e-9, 0.0, 1.8) * np.clip((times - 0.98e-9) / 40e-12, 0, 1)
    assert char.edge_near(times, values, 0.9, True, 1.0e-9) == pytest.approx(1.0e-9, abs=1e-12)
    with pytest.raises(CircuitFailure):
        char.edge_near(times, values, 0.9, False, 1.0e-9)
    with pytest.raises(CircuitFailure):
        char.edge_near(times, values, 0.9, True, 3.0e-9)


# SUPERPOSITION
def test_superpose_uses_the_step_of_each_direction():
    rise = exponential_step(0.16, 0.2e-9)
    fall = exponential_step(-0.16, 0.6e-9)
    at = np.array([0.5e-9, 1.0e-9, 3.0e-9])
    both = char.superpose([0.0, 0.5e-9], [True, False], rise, fall, -0.07, at)
    expected = -0.07 + 0.16 * (1 - np.exp(-at / 0.2e-9)) - 0.16 * (1 - np.exp(-(at - 0.5e-9) / 0.6e-9))
    assert both == pytest.approx(expected, abs=1e-4)
    swapped = char.superpose([0.0, 0.5e-9], [True, False], fall, rise, -0.07, at)
    assert not np.allclose(swapped, expected, atol=1e-3)


def test_superpose_holds_a_step_beyond_its_end():
    rise = exponential_step(0.16, 0.2e-9, 2e-9)
    value = char.superpose([0.0], [True], rise, -rise, 0.0, np.array([10e-9]))
    assert value[0] == pytest.approx(rise[-1])


def test_cursor_at_the_peak_of_an_isolated_one():
    rise = exponential_step(0.16, 0.2e-9)
    fall = -rise
    # the pulse rises for one UI and decays after it, so it peaks at the UI
    assert char.cursor(rise, fall) == pytest.approx(lane.UI, abs=DT)


def test_worst_fit_in_both_orders():
    assert char.worst_fit([0.0, 0.0, 0.0], [0.001, -0.004, 0.002]) == pytest.approx(0.004)
    assert char.worst_fit([0.0, 0.0, 0.0], [0.002, -0.004, 0.001]) == pytest.approx(0.004)
    with pytest.raises(SimulationError):
        char.worst_fit([], [])


# STROBE PAIRING
def strobe(delay, inverted, lose_first=False, extra=False):
    """DQS edges at 1 GHz with one pulse left out at 4 ns, and the cka edges that follow them."""
    rising = np.array([1.0, 2.0, 3.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0]) * 1e-9
    falling = rising + 0.5e-9
    inputs = {True: rising, False: falling}
    outputs = {rising_out: inputs[rising_out != inverted] + delay for rising_out in (True, False)}
    if lose_first:
        outputs[True] = outputs[True][1:]
    if extra:
        outputs[False] = np.sort(np.append(outputs[False], 2.0e-9))
    return inputs, outputs


@pytest.mark.parametrize("inverted", [False, True])
def test_inverting_from_the_marker(inverted):
    inputs, outputs = strobe(2.1e-9, inverted)
    assert char.inverting(inputs, outputs, 0.0, 9e-9, 12e-9) is inverted


@pytest.mark.parametrize("lose_first, extra", [(False, False), (True, False), (False, True)])
def test_marked_pairs_survive_start_up_edges(lose_first, extra):
    inputs, outputs = strobe(2.1e-9, True, lose_first, extra)
    for rising in (True, False):
        pairs = char.marked_pairs(inputs[not rising], outputs[rising], 0.0, 9e-9, 12e-9)
        settled = pairs[pairs[:, 1] > 2.5e-9]
        assert len(settled) >= 8
        assert settled[:, 1] - settled[:, 0] == pytest.approx(np.full(len(settled), 2.1e-9))


def test_marked_pairs_need_a_marker():
    with pytest.raises(CircuitFailure):
        char.marked_pairs(np.array([1e-9, 2e-9]), np.array([3e-9, 4e-9]), 0.0, 9e-9, 12e-9)


def test_slot_delay_takes_the_last_clean_pair():
    pairs = np.array([[0.5, 0.2], [1.0, 3.0], [2.0, 4.1], [3.0, 5.2], [4.0, 6.3]]) * 1e-9
    assert char.slot_delay(pairs, 1.5e-9, 4.0e-9) == pytest.approx(2.2e-9)
    with pytest.raises(CircuitFailure):
        char.slot_delay(pairs, 3.5e-9, 2.0e-9)


def test_slot_delays_interpolate_each_direction():
    section = char.Section(0, 1e-9, 0.0, [(0, 10e-9, 5e-9), (32, 15e-9, 5e-9), (63, 20e-9, 5e-9)])
    pairs = {True: np.array([[11e-9, 13.0e-9], [16e-9, 18.5e-9], [21e-9, 24.0e-9]]),
             False: np.array([[11.5e-9, 13.4e-9], [16.5e-9, 18.9e-9], [21.5e-9, 24.4e-9]])}
    found = char.slot_delays(pairs, section)
    assert found[True][0] == pytest.approx(2.0e-9)
    assert found[True][16] == pytest.approx(2.25e-9)
    assert found[True][63] == pytest.approx(3.0e-9)
    assert found[False][0] == pytest.approx(1.9e-9)


def test_slot_delays_name_the_lost_codes():
    section = char.Section(1, 2e-9, 0.0, [(0, 10e-9, 5e-9), (32, 15e-9, 5e-9), (63, 20e-9, 5e-9)])
    pairs = {rising: np.array([[11e-9, 13.0e-9], [16e-9, 18.5e-9]]) for rising in (True, False)}
    with pytest.raises(CircuitFailure, match="half codes 63"):
        char.slot_delays(pairs, section)


def pwl_points(text):
    values = [float(item) for item in text[4:-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def rising_edges(text):
    times, levels = pwl_points(text)
    return times[1:][np.diff(levels) > 0] - lane.EDGE / 2


def dqs_wave(sections, times, delay=0.0):
    """DQS as mux2 makes it from ckq, without the pulse at each marker, delayed."""
    ckq_times, ckq_levels = pwl_points(char.clock_sources(sections, 1.8)["ckq"])
    ckq = np.interp(times - delay, ckq_times, ckq_levels)
    for section in sections:
        held = (times - delay >= section.marker - 0.1e-9) & (times - delay < section.marker + section.period / 2 + 0.1e-9)
        ckq[held] = 0.0
    return ckq


def test_clocks_share_rising_edges_at_each_section_start():
    sections = char.strobe_sections([(0, [0, 32, 63], 20e-9), (1, [0, 63], 16e-9)])
    clocks = {name: rising_edges(text) for name, text in char.clock_sources(sections, 1.8).items()}
    assert clocks["ck1g"][0] == pytest.approx(lane.FIRST_EDGE)
    for section in sections:
        base = section.start - section.period / 4
        for name in ("ck250", "ck500", "ck1g"):
            assert np.min(np.abs(clocks[name] - base)) < 1e-13
        inside = clocks["ckq"][(clocks["ckq"] >= section.start - 1e-12) & (clocks["ckq"] < section.end)]
        assert inside[0] == pytest.approx(section.start)
        assert np.diff(inside) == pytest.approx(np.full(len(inside) - 1, section.period))
        ck250 = clocks["ck250"][(clocks["ck250"] >= base - 1e-12) & (clocks["ck250"] < section.end)]
        assert np.diff(ck250) == pytest.approx(np.full(len(ck250) - 1, 4 * section.period))
    assert sections[1].start - sections[1].period / 4 >= sections[0].end


def test_codes_ramp_between_slots_far_apart():
    section = char.strobe_sections([(1, [0, 16, 63], 12e-9)])[0]
    assert [code for code, start in section.ramps] == [4, 8, 12, 20, 24, 28, 32, 36, 40, 44, 48, 52, 56, 60]
    assert section.slots[1][1] == pytest.approx(section.slots[0][1] + section.slots[0][2] + 3e-9)
    text = char.code_sources([section], 1.8)[4]
    assert text.startswith("vcode2 ")
    times, levels = pwl_points(text.split(" ", 3)[3])
    assert np.count_nonzero(np.diff(levels) > 0) == 8


def test_marker_holds_d1_low_across_one_ckq_edge_a_section():
    sections = char.strobe_sections([(0, [0, 32, 63], 20e-9), (1, [0, 63], 16e-9)])
    ckq = rising_edges(char.clock_sources(sections, 1.8)["ckq"])
    times, levels = pwl_points(char.marker_source(sections, 1.8))
    low = np.interp(ckq, times, levels) < 0.9
    assert np.count_nonzero(low) == len(sections)
    for section in sections:
        assert np.min(np.abs(ckq[low] - section.marker)) < 1e-13


# CODES
def test_every_code_interpolates():
    values = char.every_code([0, 4, 63], [1.0, 2.0, 5.0])
    assert len(values) == 64
    assert values[2] == pytest.approx(1.5)
    assert values[63] == pytest.approx(5.0)


@pytest.mark.parametrize("codes, values", [([4, 63], [1, 2]), ([0, 40], [1, 2]), ([0, 63, 32], [1, 2, 3]),
                                           ([0, 63], [1, np.nan]), ([0, 63], [1])])
def test_every_code_refuses_bad_input(codes, values):
    with pytest.raises(ValueError):
        char.every_code(codes, values)


def test_rises_with_code_in_both_senses():
    assert char.rises_with_code([-0.1, 0.0, 0.1])
    assert not char.rises_with_code([0.1, 0.0, -0.1])
    assert not char.rises_with_code([0.0, 0.0, 0.1])


# SENSE AMPLIFIER
def test_results_from_a_log():
    text = "Circuit\nRESULT threshold_0 -0.1123\nnoise\nRESULT threshold_16 1.2e-05\n"
    assert char.results(text) == {"threshold_0": -0.1123, "threshold_16": 1.2e-05}


@pytest.mark.parametrize("text", ["RESULT threshold_0\n", "RESULT threshold_0 abc\n", "RESULT threshold_0 nan\n",
                                  "RESULT a 1\nRESULT a 2\n"])
def test_results_refuse_garbled_lines(text):
    with pytest.raises(SimulationError):
        char.results(text)


# NOISE
def test_integrated_noise_of_a_white_density():
    frequency = np.logspace(6, 10, 81)
    density = np.full(frequency.shape, 5e-9)
    expected = 5e-9 * np.sqrt(10e9 - 1e6)
    assert char.integrated_noise(frequency, density) == pytest.approx(expected, rel=1e-6)


def test_integrated_noise_of_a_single_pole():
    frequency = np.logspace(6, 10, 2001)
    pole = 1e9
    density = 4e-9 / np.sqrt(1 + (frequency / pole) ** 2)
    expected = 4e-9 * np.sqrt(pole * (np.arctan(10e9 / pole) - np.arctan(1e6 / pole)))
    assert char.integrated_noise(frequency, density) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("frequency, density", [([1e6, 1e9], [1e-9, 1e-9]), ([1e6, 1e10], [1e-9]), ([1e10, 1e6], [1e-9, 1e-9])])
def test_integrated_noise_refuses_a_short_or_garbled_spectrum(frequency, density):
    with pytest.raises(SimulationError):
        char.integrated_noise(frequency, density)


# FILES
def test_corner_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.option seed=1\n.temp 105\n.param vdd=1.71\n")
    assert char.corner_temperature(header) == 105.0
    header.write_text("* ss\n.param vdd=1.71\n")
    with pytest.raises(SimulationError):
        char.corner_temperature(header)


def test_run_settings_from_the_title(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff_m10C_1v89 temp=105.0\n.temp 105.0\n")
    assert char.run_settings(header) == " --at temp=105.0"
    header.write_text("* tt_25C_1v80\n.temp 25\n")
    assert char.run_settings(header) == ""


def test_checked_wave_refuses_missing_and_garbled_columns(tmp_path):
    good = {"time": np.arange(20) * 1e-12, "v(cka)": np.zeros(20)}
    assert len(char.checked_wave(good, ["v(cka)"])) == 20
    with pytest.raises(SimulationError):
        char.checked_wave(good, ["v(dqsin)"])
    with pytest.raises(SimulationError):
        char.checked_wave({**good, "v(cka)": np.append(np.zeros(19), np.nan)}, ["v(cka)"])
    with pytest.raises(SimulationError):
        char.checked_wave({**good, "time": good["time"][::-1]}, ["v(cka)"])


def test_a_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "strobe.txt"
    path.write_text(" time v(dqsin) v(cka)\n" + "".join(f"{k}e-12 0.0\n" for k in range(20)))
    with pytest.raises((SimulationError, ValueError)):
        lane.read_columns(path)


def test_rounded_corner_values_stay_json():
    data = char.rounded({"a": np.array([1.23456789e-9, 2.0]), "b": [[0.1234567, 3]], "c": "text"}, 6)
    assert json.loads(json.dumps(data)) == {"a": [1.23457e-9, 2.0], "b": [[0.123457, 3.0]], "c": "text"}


def test_step_plan_spaces_the_events():
    events, prbs_start, prbs, streams = char.step_plan()
    times = sorted(events.values())
    assert np.all(np.diff(times) * lane.UI >= char.STEP_TIME)
    assert prbs_start * lane.UI >= times[-1] * lane.UI + char.STEP_TIME
    victim, n1, n2 = streams
    assert victim[events["victim_rise"]] == 1 and victim[events["victim_rise"] - 1] == 0
    assert n1[events["n1_rise"]] == 1 and n1[events["n1_fall"]] == 0
    assert victim[prbs_start:prbs_start + len(prbs)] == list(prbs)
    assert not any(n1[prbs_start:]) and not any(n2[prbs_start:])


def test_strobe_pairs_from_waveforms_and_without_cka():
    section = char.strobe_sections([(0, [0, 63], 12e-9)])[0]
    times = np.arange(0, section.end, 5e-12)
    source = dqs_wave([section], times, 0.1e-9)
    output = 1.8 - dqs_wave([section], times, 2.4e-9)
    pairs, inverted = char.strobe_pairs(times, source, output, 0.9, section)
    assert inverted
    code, start, dwell = section.slots[1]
    assert char.slot_delay(pairs[True], start, dwell) == pytest.approx(2.3e-9, abs=2e-12)
    assert char.slot_delay(pairs[False], start, dwell) == pytest.approx(2.3e-9, abs=2e-12)
    with pytest.raises(CircuitFailure, match="normal strobe section"):
        char.strobe_pairs(times, source, np.zeros_like(times), 0.9, section)


# CKA AND CKB LOADS
def test_edge_charge_of_a_known_capacitor():
    times = np.arange(0, 4e-9, 1e-12)
    farads, vdd, ramp = 50e-15, 1.8, 40e-12
    edges = np.array([1.0e-9, 1.5e-9, 2.0e-9])
    current = np.zeros_like(times)
    for k, edge in enumerate(edges):
        inside = (times >= edge) & (times < edge + ramp)
        current[inside] = (1 if k % 2 == 0 else -1) * farads * vdd / ramp
    assert char.edge_charge(times, current, edges, 0.5e-9) / vdd == pytest.approx(farads, rel=0.03)
    assert char.edge_charge(times, 2 * current, edges[:1], 0.5e-9) / vdd == pytest.approx(2 * farads, rel=0.03)


@pytest.mark.parametrize("edges", [np.array([]), np.array([5e-9])])
def test_edge_charge_needs_edges_inside_the_waveform(edges):
    times = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(SimulationError):
        char.edge_charge(times, np.zeros_like(times), edges, 0.5e-9)


def test_strobe_deck_launches_dqs_from_mux2_with_the_given_loads():
    sections = char.strobe_sections([(0, [0, 63], 12e-9)])
    lines = char.strobe_path([], sections, 1.8, {"cka": 55e-15, "ckb": 51e-15})
    assert "xdqsmux dqslo dqshi ckq dqsser vdd 0 mux2" in lines
    assert "xtxdqs dqsser txon dqstx txdqs 0 tx_driver" in lines
    assert "ccka cka 0 5.5000e-14" in lines and "cckb ckb 0 5.1000e-14" in lines


# DQS LAUNCH
def test_data_grid_from_edges_of_both_directions():
    ui = lane.UI
    rising = 3e-9 + 2 * ui * np.arange(20) + 4e-12
    falling = 3e-9 + ui + 2 * ui * np.arange(20) - 4e-12
    grid = char.data_grid(np.concatenate([falling, rising]), ui)
    assert char.wrapped(grid - 3e-9, ui) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("edges", [np.array([1e-9, 1.5e-9, 2e-9]), 1e-9 + np.arange(12) * 0.3e-9])
def test_data_grid_refuses_few_or_scattered_edges(edges):
    with pytest.raises(CircuitFailure):
        char.data_grid(edges, lane.UI)


@pytest.mark.parametrize("offset", [-35e-12, 20e-12])
def test_launch_offset_from_the_data_centres(offset):
    ui = lane.UI
    grid = 1.07e-9
    dqs = grid + (2 * np.arange(10) + 0.5) * ui + offset
    assert char.launch_offset(dqs, grid, ui) == pytest.approx(offset, abs=1e-15)
    assert char.launch_offset(dqs, grid + 200 * ui, ui) == pytest.approx(offset, abs=1e-15)
    with pytest.raises(CircuitFailure):
        char.launch_offset(np.array([]), grid, ui)


def test_launch_offsets_per_direction_from_waveforms():
    section = char.strobe_sections([(0, [0, 63], 12e-9)])[0]
    ui = section.period / 2
    times = np.arange(0, section.end, 2e-12)
    grid = section.start - ui / 2 + 0.12e-9
    data = np.interp(times, *toggling(grid, ui, section.end))
    early, late = -30e-12, 12e-12
    rise_times = section.start + 0.12e-9 + early + section.period * np.arange(int(section.end / section.period))
    strobe = np.zeros_like(times)
    for rise in rise_times:
        strobe[(times >= rise) & (times < rise - early + late + ui)] = 1.8
    offsets = char.launch_offsets(times, data, strobe, 0.9, section)
    assert offsets[True] == pytest.approx(early, abs=2e-12)
    assert offsets[False] == pytest.approx(late, abs=2e-12)


def toggling(first, ui, stop):
    edges = first + ui * np.arange(int((stop - first) / ui))
    times = np.repeat(edges, 2) + np.tile([-5e-12, 5e-12], len(edges))
    levels = np.tile([0.0, 1.8, 1.8, 0.0], len(edges) // 2 + 1)[:len(times)]
    return times, levels


def test_nearest_pairs_follow_the_expected_delay():
    inputs = np.arange(1, 20) * 1e-9
    outputs = inputs[3:] + 2.32e-9
    pairs = char.nearest_pairs(inputs, outputs, 2.3e-9)
    assert pairs[:, 1] - pairs[:, 0] == pytest.approx(np.full(len(pairs), 2.32e-9))
    pairs = char.nearest_pairs(inputs, outputs, 3.1e-9)
    assert pairs[:, 1] - pairs[:, 0] == pytest.approx(np.full(len(pairs), 3.32e-9))


def test_sensitivity_slots_ramp_up_to_the_last_code():
    slots = char.sensitivity_slots()
    codes = [code for code, start, dwell in slots]
    assert codes[0] == 0 and codes[-1] == 63
    assert np.all(np.diff(codes) > 0) and np.max(np.diff(codes)) <= 4
    assert all(b[1] == pytest.approx(a[1] + a[2]) for a, b in zip(slots, slots[1:]))



def survival_case(lose, delays, slots, period=1e-9, start=0.5e-9):
    """Edges of a 1 GHz strobe through a line whose delay at each code is given, with the input
    edges entering at the lost codes left out of the output."""
    inputs = np.arange(start, slots[-1][1] + slots[-1][2], period)
    starts = np.array([slot_start for _, slot_start, _ in slots])
    codes = np.array([code for code, _, _ in slots])
    at = codes[np.clip(np.searchsorted(starts, inputs, side="right") - 1, 0, None)]
    delay = np.array([delays[code] for code in at])
    kept = ~np.isin(at, lose)
    return {True: inputs}, {True: inputs[kept] + delay[kept]}


def test_survival_counts_the_lost_codes_alone():
    slots = [(code, 10e-9 + 5e-9 * code, 5e-9) for code in range(8)]
    delays = {code: 2.0e-9 + 60e-12 * code for code in range(8)}
    inputs, outputs = survival_case([5, 6, 7], delays, slots)
    counts = char.survival({**inputs, False: inputs[True]}, {**outputs, False: outputs[True]},
                           {True: 2.0e-9, False: 2.0e-9}, slots, 1e-9, settle=3e-9, span=5e-9)
    assert [counts[code] for code in range(8)] == [(4, 0)] * 5 + [(4, 4)] * 3


def test_survival_sees_a_code_that_passes_again_after_lost_ones():
    slots = [(code, 10e-9 + 5e-9 * code, 5e-9) for code in range(8)]
    delays = {code: 2.0e-9 + 90e-12 * code for code in range(8)}
    inputs, outputs = survival_case([3, 4], delays, slots)
    counts = char.survival({**inputs, False: inputs[True]}, {**outputs, False: outputs[True]},
                           {True: 2.0e-9, False: 2.0e-9}, slots, 1e-9, settle=3e-9, span=5e-9)
    assert [counts[code][1] for code in range(8)] == [0, 0, 0, 4, 4, 0, 0, 0]


def test_survival_does_not_take_a_neighbouring_period_for_a_lost_edge():
    slots = [(code, 10e-9 + 5e-9 * code, 5e-9) for code in range(4)]
    inputs = np.arange(0.5e-9, 30e-9, 1e-9)
    outputs = inputs + 2.2e-9
    every_other = outputs[(inputs < 20e-9) | (inputs > 25e-9) | (np.arange(len(inputs)) % 2 == 0)]
    counts = char.survival({True: inputs, False: inputs}, {True: every_other, False: outputs},
                           {True: 2.2e-9, False: 2.2e-9}, slots, 1e-9, settle=3e-9, span=5e-9)
    assert [counts[code][1] for code in range(4)] == [0, 0, 1, 0]


def test_survival_needs_output_edges_and_entering_edges():
    slots = [(0, 10e-9, 5e-9), (1, 15e-9, 5e-9)]
    inputs = {rising: np.arange(0.5e-9, 20e-9, 1e-9) for rising in (True, False)}
    with pytest.raises(CircuitFailure, match="no strobe edge leaves"):
        char.survival(inputs, {True: np.array([]), False: np.array([])}, {True: 2e-9, False: 2e-9}, slots, 1e-9)
    early = {rising: np.arange(0.5e-9, 17e-9, 1e-9) for rising in (True, False)}
    with pytest.raises(SimulationError, match="at code 1"):
        char.survival(early, {rising: early[rising] + 2e-9 for rising in (True, False)},
                      {True: 2e-9, False: 2e-9}, slots, 1e-9, settle=3e-9, span=5e-9)


def test_survival_section_holds_before_a_large_swap():
    section = char.survival_section()
    codes = [code for code, _, _ in section.slots]
    assert codes == list(range(64)) and section.half == 1 and section.period == char.NORMAL_PERIOD
    held = [code for code, _, dwell in section.slots if dwell > char.SURVIVAL_DWELL]
    assert held == [7, 15, 23, 31, 39, 47, 55, 63]
    assert all(b[1] == pytest.approx(a[1] + a[2]) for a, b in zip(section.slots, section.slots[1:]))


def test_lost_share_of_every_code():
    counts = {code: (4, 1 if code == 5 else 0) for code in range(64)}
    share = char.lost_share(counts)
    assert share[5] == 0.25 and sum(share) == 0.25
    del counts[63]
    with pytest.raises(ValueError, match="code 63"):
        char.lost_share(counts)

# SENSE AMPLIFIER THRESHOLDS
class FakeFrontEnd:
    """Two amplifiers whose threshold depends on code, cal and the sign of their own last decision,
    each deciding on its own edges at the input held at that edge."""

    vdd = 1.8

    def __init__(self, threshold, offset=0.1e-3):
        self.threshold, self.offset = threshold, offset
        self.now, self.task, self.edges = 0.0, (0, False), 0
        self.high = {"a": False, "b": False}
        self.inputs = [(0.0, 0.0)]
        self.pauses = []

    def held(self, instant):
        return [value for start, value in self.inputs if start <= instant][-1]

    def pause(self, instant):
        assert instant > self.now
        while char.sa_edge(self.edges) <= instant:
            edge, name = char.sa_edge(self.edges), char.AMPLIFIERS[self.edges % 2]
            self.high[name] = self.held(edge) > self.threshold(name, *self.task, self.high[name])
            self.edges += 1
        self.now = instant
        self.pauses.append(instant)

    def q(self, amplifier):
        return self.vdd if self.high[amplifier] else 0.0

    def read(self, instant):
        return self.held(instant) + self.offset

    def set_input(self, value):
        self.inputs.append((self.now, value))

    def set_task(self, code, cal):
        self.task = (code, cal)


def known(amplifier, code, cal, after_high):
    """6 and 7 mV a code with a bend, 5 mV lower with cal high, 2.5 mV lower after a high decision."""
    step = 6e-3 if amplifier == "a" else 7e-3
    return (code - 16) * step - 0.1e-3 * (code - 16) ** 2 - (5e-3 if cal else 0.0) - (2.5e-3 if after_high else 0.0)


def test_bracket_gallops_then_bisects_to_the_resolution():
    bracket = char.Bracket(0.0, 8e-3, resolution=1e-3, window=(-0.15, 0.25))
    threshold = -0.0303
    tried = []
    while not bracket.closed:
        value = bracket.next()
        tried.append(value)
        bracket.record(value, value, value > threshold)
    assert tried[:4] == pytest.approx([0.0, -8e-3, -24e-3, -56e-3])
    assert bracket.low.applied < threshold < bracket.high.applied
    assert bracket.high.applied - bracket.low.applied <= 1e-3
    assert bracket.threshold == pytest.approx(threshold, abs=0.5e-3)


@pytest.mark.parametrize("threshold, beyond", [(-0.2, -1), (0.3, 1)])
def test_bracket_closes_beyond_the_window(threshold, beyond):
    bracket = char.Bracket(0.0, 64e-3, window=(-0.15, 0.25))
    for _ in range(10):
        if bracket.closed:
            break
        value = bracket.next()
        assert -0.15 <= value <= 0.25
        bracket.record(value, value, value > threshold)
    assert bracket.beyond == beyond and bracket.threshold == beyond * np.inf


def test_open_bracket_has_no_threshold():
    bracket = char.Bracket(0.0, 8e-3)
    bracket.record(0.0, 0.0, True)
    with pytest.raises(SimulationError):
        bracket.threshold


def test_amplifier_primes_each_try_the_other_way_and_takes_turns():
    amplifier = char.Amplifier(0.01, 8e-3)
    prime, side = amplifier.plan("high")
    assert side is None and prime == pytest.approx(0.01 - char.PRIME)
    value, side = amplifier.plan("low")
    assert (value, side) == (pytest.approx(0.01), "low")
    amplifier.record("low", value, value, True)
    prime, side = amplifier.plan("high")
    assert side is None and prime == pytest.approx(0.01 + char.PRIME)
    value, side = amplifier.plan("high")
    assert side == "high" and value == pytest.approx(0.01)


def test_amplifier_closes_both_thresholds_when_a_prime_fails_at_the_edge():
    amplifier = char.Amplifier(-0.1, 8e-3, window=(-0.15, 0.25))
    prime, _ = amplifier.plan("high")
    assert prime == pytest.approx(-0.15)
    # the prime was already at the window's edge and still decided high
    amplifier.plan("high")
    assert amplifier.done
    assert all(bracket.beyond == -1 for bracket in amplifier.brackets.values())


def test_amplifier_retries_a_failed_prime_at_the_edge():
    amplifier = char.Amplifier(0.05, 8e-3, window=(-0.15, 0.25))
    prime, _ = amplifier.plan("high")
    assert prime == pytest.approx(0.05 - char.PRIME)
    retry, side = amplifier.plan("high")
    assert side is None and retry == pytest.approx(-0.15)
    value, side = amplifier.plan("low")
    assert side == "low" and value == pytest.approx(0.05)


def test_search_finds_both_amplifiers_both_signs_and_both_modes():
    front_end = FakeFrontEnd(known)
    found, edges = char.search_thresholds(front_end, char.threshold_tasks())
    assert set(found) == set(char.threshold_tasks())
    for (code, cal), amplifiers in found.items():
        for name, amplifier in amplifiers.items():
            for side in char.SIDES:
                expected = known(name, code, cal, side == "high") + front_end.offset
                assert amplifier.brackets[side].threshold == pytest.approx(expected, abs=char.RESOLUTION)
    # a prime and a try for each step, and the input moves only between edges
    assert edges < 60 * len(found)
    assert all(later > earlier for earlier, later in zip(front_end.pauses, front_end.pauses[1:]))


def test_search_closes_the_codes_beyond_the_window():
    def stuck(amplifier, code, cal, after_high):
        return -0.3 if code <= 8 else known(amplifier, code, cal, after_high)

    found, _ = char.search_thresholds(FakeFrontEnd(stuck), char.threshold_tasks())
    for (code, cal), amplifiers in found.items():
        for amplifier in amplifiers.values():
            assert all((bracket.beyond == -1) == (code <= 8) for bracket in amplifier.brackets.values())


def test_decision_code_is_the_one_nearest_zero_inside_the_window():
    def shifted(amplifier, code, cal, after_high):
        return -0.3 if code <= 12 else known(amplifier, code, cal, after_high) - 0.03

    found, _ = char.search_thresholds(FakeFrontEnd(shifted), char.threshold_tasks())
    assert char.decision_code(found) == 20
    found, _ = char.search_thresholds(FakeFrontEnd(lambda *args: -0.3), [(16, False)])
    with pytest.raises(CircuitFailure, match="no code"):
        char.decision_code(found)


def test_decision_times_follow_a_prime_the_other_way():
    front_end = FakeFrontEnd(known)
    found, edges = char.search_thresholds(front_end, [(14, False), (16, False)])
    timed = char.decision_times(front_end, found, edges, 16)
    assert front_end.task == (16, False)
    assert len(timed) == 2 * 2 * char.DECISION_TRIES
    for (name, rising, overdrive), edge in timed.items():
        assert char.AMPLIFIERS[edge % 2] == name
        tried, prime = front_end.held(char.sa_edge(edge)), front_end.held(char.sa_edge(edge - 2))
        assert tried - prime == pytest.approx(char.PRIME if rising else -char.PRIME)
        bracket = found[16, False][name].brackets["low" if rising else "high"]
        bound = bracket.high.applied if rising else bracket.low.applied
        assert tried == pytest.approx(bound + overdrive if rising else bound - overdrive)
        assert front_end.high[name] is not None


def decision_waves(delays, edges):
    """cka, ckb and q waves in which each tried edge's q crosses after the given delay, None for no decision."""
    times = np.arange(0, char.sa_edge(max(edges.values()) + 2), 1e-12)
    waves = {"time": times}
    for index, name in enumerate(char.AMPLIFIERS):
        first = char.sa_edge(index)
        waves[f"ck{name}"] = np.where(((times - first) % 1e-9 < 0.5e-9) & (times >= first), 1.8, 0.0)
        level = np.zeros_like(times)
        for key, edge in sorted(edges.items(), key=lambda item: item[1]):
            if key[0] != name or delays[key] is None:
                continue
            at = char.sa_edge(edge) + delays[key]
            level = np.where(times >= at, 1.8 if key[1] else 0.0, level)
            # a falling try starts from a high decision
            if not key[1]:
                level = np.where((times >= char.sa_edge(edge) - 0.5e-9) & (times < at), 1.8, level)
        waves[f"q{name}"] = level
    return waves


def test_first_decisions_take_the_least_overdrive_that_decides():
    edges, delays = {}, {}
    for number, key in enumerate((name, rising, multiple * 1e-3) for name in char.AMPLIFIERS for rising in (True, False)
                                 for multiple in (1, 2, 3)):
        edges[key] = 10 + 4 * number + (0 if key[0] == "a" else 1)
        delays[key] = 0.3e-9
    delays["a", True, 1e-3] = None
    delays["b", False, 1e-3] = 0.42e-9
    chosen = char.first_decisions(decision_waves(delays, edges), edges, 1.8)
    assert chosen["a", True] == (pytest.approx(0.3e-9, abs=3e-12), 2e-3)
    assert chosen["b", False] == (pytest.approx(0.42e-9, abs=3e-12), 1e-3)
    for key in list(delays):
        if key[:2] == ("b", True):
            delays[key] = None
    with pytest.raises(CircuitFailure, match="SA b rising"):
        char.first_decisions(decision_waves(delays, edges), edges, 1.8)


def test_sa_edges_put_ckb_half_a_period_after_cka():
    assert char.sa_edge(1) - char.sa_edge(0) == pytest.approx(char.SA_PERIOD / 2)
    assert char.sa_edge(2) - char.sa_edge(0) == pytest.approx(char.SA_PERIOD)


def test_decision_after_the_nearest_clock_edge():
    times = np.linspace(0, 3e-9, 3001)
    ck = np.where((times % 1e-9) >= 0.5e-9, 1.8, 0.0)
    q = np.where(times >= 1.82e-9, 1.8, 0.0)
    assert char.decision_after(times, ck, q, 0.9, True, 1.5e-9) == pytest.approx(0.32e-9, abs=2e-12)
    with pytest.raises(CircuitFailure):
        char.decision_after(times, ck, q, 0.9, False, 1.5e-9)
    with pytest.raises(CircuitFailure):
        char.decision_after(times, ck, q, 0.9, True, 2.5e-9)
    with pytest.raises(SimulationError):
        char.decision_after(times, ck, q, 0.9, True, 1.0e-9)


def test_threshold_deck_drives_both_inputs_and_holds_en_low():
    setup = lane.Setup("tt", 1.8, None, "header.spice", "netlist.spice")
    deck = char.threshold_deck(setup, 0.9)
    inp, inn = char.SA_READ
    assert f"rref0 ref_src xfe.{inp} {char.DRIVE_OHMS['ref']}" in deck
    assert f"rtia0 tia_src xfe.{inn} {char.DRIVE_OHMS['tia']}" in deck
    assert "vtry base tia_src dc 0" in deck and "vref ref_src 0 dc 0.90000" in deck
    assert "xfe pad cal enoff cka ckb t0 t1 t2 t3 t4 t0 t1 t2 t3 t4 qa qb vdd 0 rx_frontend" in deck
    assert "renoff enoff 0 1k" in deck and "vcal cal_src 0 dc 0" in deck
    assert ".control" not in deck and ".tran" not in deck


def test_threshold_deck_drives_tia_and_ref_behind_series_switches(monkeypatch):
    monkeypatch.setattr(char, "SA_DRIVE", {"ref": ("ref_sense", "ref"), "tia": ("tia_sense", "tia")})
    deck = char.threshold_deck(lane.Setup("tt", 1.8, None, "header.spice", "netlist.spice"), 0.9)
    assert "rtia1 tia_src xfe.tia 150" in deck and "rref1 ref_src xfe.ref 300" in deck


def test_fill_outside_continues_the_nearest_codes():
    codes = [0, 4, 8, 12, 16]
    filled = char.fill_outside(codes, [-np.inf, -np.inf, -0.1, -0.05, 0.0], window=(-0.15, 0.25), step=1e-3)
    assert filled[2:] == pytest.approx([-0.1, -0.05, 0.0])
    # code 4 continues the slope to -0.15 V, which is held a millivolt a code beyond the edge
    assert filled[1] == pytest.approx(-0.154)
    assert filled[0] == pytest.approx(-0.2)
    # a shallow slope is kept at least a millivolt a code beyond the window's edge
    shallow = char.fill_outside(codes, [0.1, 0.2, 0.24, 0.245, np.inf], window=(-0.15, 0.25), step=1e-3)
    assert shallow[4] == pytest.approx(0.254)


@pytest.mark.parametrize("values", [[-np.inf, -np.inf, -np.inf, -np.inf, 0.0], [-0.1, -np.inf, 0.0, 0.05, 0.1],
                                    [np.inf, -0.1, 0.0, 0.05, 0.1]])
def test_fill_outside_refuses_too_few_or_misplaced_values(values):
    with pytest.raises(CircuitFailure):
        char.fill_outside([0, 4, 8, 12, 16], values)


def found_from(threshold, bend=None, beyond=(), above=()):
    bend = bend or {}
    found = {}
    for code, cal in char.threshold_tasks():
        found[code, cal] = {}
        for name in char.AMPLIFIERS:
            value = {side: threshold(name, code, cal, side == "high") + bend.get((name, code), 0.0) for side in char.SIDES}
            if code in beyond or code in above:
                value = {side: np.inf if code in above else -np.inf for side in char.SIDES}
            found[code, cal][name] = value
    return found


def test_threshold_tables_of_each_amplifier():
    tables, error, hysteresis, measured, outside = char.threshold_tables(found_from(known))
    in_use_a, cal_a = tables["a"]
    in_use_b, cal_b = tables["b"]
    # the mean of both signs keeps half the 2.5 mV difference
    assert in_use_a[16] == pytest.approx(-1.25e-3)
    assert in_use_b[24] == pytest.approx(8 * 7e-3 - 6.4e-3 - 1.25e-3)
    assert in_use_a[18] == pytest.approx((in_use_a[16] + in_use_a[20]) / 2)
    assert cal_a[16] - in_use_a[16] == pytest.approx(-5e-3)
    assert cal_b[3] - in_use_b[3] == pytest.approx(-5e-3)
    assert hysteresis == pytest.approx(2.5e-3)
    assert measured["b"][14] == pytest.approx(-2 * 7e-3 - 0.4e-3 - 1.25e-3)
    # the bend of 0.1 mV a code squared leaves 0.4 mV at the middle of four codes
    assert error == pytest.approx(0.4e-3, abs=1e-6)
    assert outside == []


@pytest.mark.parametrize("first, second", [(1.5e-3, -0.4e-3), (-0.4e-3, 1.5e-3)])
def test_interpolation_error_at_the_check_codes_in_either_amplifier(first, second):
    def straight(name, code, cal, after_high):
        return (code - 16) * 6e-3

    bend = {("a", char.CHECK_CODES[1]): first, ("b", char.CHECK_CODES[2]): second}
    _, error, _, _, _ = char.threshold_tables(found_from(straight, bend))
    assert error == pytest.approx(1.5e-3)


@pytest.mark.parametrize("first, second", [(2e-3, 3e-3), (3e-3, 2e-3)])
def test_threshold_tables_keep_the_larger_hysteresis_in_either_order(first, second):
    def split(name, code, cal, after_high):
        return (code - 16) * 6e-3 + (first if name == "a" else -second) * after_high

    _, _, hysteresis, _, _ = char.threshold_tables(found_from(split))
    assert hysteresis == pytest.approx(max(first, second))


def test_threshold_tables_continue_the_codes_beyond_the_window():
    tables, error, _, measured, outside = char.threshold_tables(found_from(known, beyond=(0, 2, 4)))
    in_use_a, cal_a = tables["a"]
    assert sorted(outside) == sorted((name, code) for name in char.AMPLIFIERS for code in (0, 2, 4))
    assert measured["a"][2] == -np.inf
    assert in_use_a[4] == pytest.approx(char.SEARCH_WINDOW[0] - 4 * char.OUTSIDE_STEP)
    assert in_use_a[0] == pytest.approx(char.SEARCH_WINDOW[0] - 8 * char.OUTSIDE_STEP)
    assert np.all(np.diff(in_use_a) > 0)
    # code 2 lies beyond, so only codes 14 and 30 are checked
    assert error == pytest.approx(0.4e-3, abs=1e-6)
    # the calibration shift is held from the lowest code measured in both modes
    assert cal_a[0] - in_use_a[0] == pytest.approx(-5e-3)


def test_threshold_tables_fail_on_a_missing_task():
    found = found_from(known)
    del found[16, True]
    with pytest.raises(SimulationError, match="16"):
        char.threshold_tables(found)


def test_threshold_tables_fail_without_any_check_inside_the_window():
    with pytest.raises(CircuitFailure, match="check code"):
        char.threshold_tables(found_from(known, beyond=(0, 2, 4, 8, 12, 14, 16, 18), above=(28, 30, 31)))


def test_calibration_table_adds_the_interpolated_shift_and_holds_it_beyond():
    in_use = np.linspace(-0.3, 0.16, 32)
    cal = char.calibration_table(in_use, [8, 16, 31], [-8e-3, -4e-3, -2e-3])
    assert cal[0] - in_use[0] == pytest.approx(-8e-3)
    assert cal[12] - in_use[12] == pytest.approx(-6e-3)
    assert cal[31] - in_use[31] == pytest.approx(-2e-3)


@pytest.mark.parametrize("codes, shifts", [([], []), ([0, 16], [0.0]), ([16, 0], [0.0, 0.0]), ([0, 16], [0.0, np.nan])])
def test_calibration_table_refuses_bad_shifts(codes, shifts):
    with pytest.raises(ValueError):
        char.calibration_table(np.zeros(32), codes, shifts)


def test_startup_commands_come_from_the_start_up_file(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("* start-up\nset num_threads=1\nset ngbehavior=hsa\nsetcs sourcepath = ( a )\noption x\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert char.startup_commands() == ["set num_threads=1", "set ngbehavior=hsa", "setcs sourcepath = ( a )"]
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "none"))
    assert char.startup_commands() == []


# PARALLEL DEVICES
NETLIST = """* test
.subckt one a b vdd vss
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
X2 b g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=1 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2
+ ps=2 w=1 l=0.15
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=1 l=0.15
X5 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=2 l=0.15
X6 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15 m=2
X7 a b vss sky130_fd_pr__res_high_po_2p85 l=0.51
X8 a b vss sky130_fd_pr__res_high_po_2p85 l=0.51
.ends one
.subckt two a b vdd vss
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
.ends two
"""


def test_merge_devices_joins_only_identical_parallel_devices():
    merged, before, after = char.merge_devices(NETLIST)
    lines = merged.splitlines()
    # X2 is X1 turned round with its areas, X3 is X1 on two lines; X4 has its areas on the other ends
    assert "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15 m=3" in lines
    assert "X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=1 l=0.15" in lines
    assert not any(line.startswith(("X2 ", "X3 ", "+")) for line in lines)
    assert any(line.startswith("X5 ") and line.endswith("w=2 l=0.15") for line in lines)
    assert "X6 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15 m=2" in lines
    assert sum(line.startswith(("X7 ", "X8 ")) for line in lines) == 2
    # a device of another subcircuit stays its own
    assert lines[lines.index(".subckt two a b vdd vss") + 1].endswith("w=1 l=0.15")
    assert (before, after) == (6, 4)


def test_merged_netlist_is_written_beside_the_decks(tmp_path):
    source = tmp_path / "netlist.spice"
    source.write_text(NETLIST)
    setup = lane.Setup("tt", 1.8, tmp_path, tmp_path / "header.spice", source)
    merged, before, after = char.merged_netlist(setup)
    assert merged.netlist == tmp_path / "netlist_merged.spice" and merged.netlist.exists()
    assert setup.netlist == source and merged.simulations is setup.simulations
    assert (before, after) == (6, 4)


def test_merged_netlist_fails_without_a_netlist(tmp_path):
    setup = lane.Setup("tt", 1.8, tmp_path, tmp_path / "header.spice", tmp_path / "missing.spice")
    with pytest.raises(SimulationError):
        char.merged_netlist(setup)


# WAKE SETTLING
def wake_wave(final, step, tau, start=1e-9, stop=30e-9, dt=5e-12):
    times = np.arange(0, stop, dt)
    values = np.full(times.shape, final - step)
    after = times >= start
    values[after] = final - step * np.exp(-(times[after] - start) / tau)
    return times, values


def test_settle_time_of_an_exponential():
    times, values = wake_wave(0.9, 0.2, 2e-9)
    # 200 mV into 2 mV takes ln(100) time constants
    assert char.settle_time(times, values, 1e-9) == pytest.approx(2e-9 * np.log(100), abs=10e-12)


def test_settle_time_follows_a_falling_approach_and_the_tolerance():
    times, values = wake_wave(0.85, -0.1, 1e-9)
    assert char.settle_time(times, values, 1e-9) == pytest.approx(1e-9 * np.log(50), abs=10e-12)
    assert char.settle_time(times, values, 1e-9, tolerance=4e-3) == pytest.approx(1e-9 * np.log(25), abs=10e-12)


def test_settle_time_counts_from_en():
    times, values = wake_wave(0.9, 0.2, 2e-9, start=3e-9)
    assert char.settle_time(times, values, 3e-9) == pytest.approx(2e-9 * np.log(100), abs=10e-12)


def test_settle_time_is_zero_when_already_settled():
    times = np.arange(0, 30e-9, 5e-12)
    assert char.settle_time(times, np.full(times.shape, 0.9), 1e-9) == 0.0


def test_settle_time_sees_a_late_excursion():
    times, values = wake_wave(0.9, 0.2, 0.5e-9)
    values[(times >= 12e-9) & (times < 12.5e-9)] += 0.01
    assert char.settle_time(times, values, 1e-9) == pytest.approx(11.5e-9, abs=10e-12)


def test_wake_settle_takes_the_slower_in_either_order():
    times, slow = wake_wave(0.9, 0.2, 3e-9)
    _, fast = wake_wave(0.88, 0.2, 1e-9)
    for names in (("v(tia)", "v(ref)"), ("v(ref)", "v(tia)")):
        waves = dict(zip(names, (slow, fast)))
        worst, each = char.wake_settle(times, waves, 1e-9, names)
        # the slow wave's mean over the final window sits 18 uV short of 0.9 V
        assert worst == pytest.approx(3e-9 * np.log(100), abs=50e-12)
        assert each[names[1]] == pytest.approx(1e-9 * np.log(100), abs=10e-12)


def test_settle_time_fails_on_a_waveform_still_moving():
    times, values = wake_wave(0.9, 0.2, 10e-9)
    with pytest.raises(CircuitFailure, match="still moving"):
        char.settle_time(times, values, 1e-9)


def test_settle_time_fails_on_garbled_input():
    times, values = wake_wave(0.9, 0.2, 2e-9)
    broken = values.copy()
    broken[100] = np.nan
    with pytest.raises(SimulationError):
        char.settle_time(times, broken, 1e-9)
    with pytest.raises(SimulationError):
        char.settle_time(times[::-1], values, 1e-9)
    with pytest.raises(SimulationError):
        char.settle_time(times, values[:-5], 1e-9)
    with pytest.raises(SimulationError):
        char.settle_time(times[:5], values[:5], 1e-9)
    with pytest.raises(SimulationError):
        char.settle_time(times, values, 29.5e-9)


def test_wake_fails_without_a_probe(tmp_path, monkeypatch):
    times, values = wake_wave(0.9, 0.2, 2e-9)
    en = np.where(times >= 1e-9, 1.8, 0.0)
    waves = {"time": times, "v(rxon)": en, char.SA_PROBES[0]: values}
    monkeypatch.setattr(char, "simulate", lambda setup, name, deck, output: waves)
    setup = lane.Setup("tt", 1.8, tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")
    with pytest.raises(SimulationError, match="lacks"):
        char.characterise_wake(setup)


def test_wake_from_a_simulated_run(tmp_path, monkeypatch):
    times, slow = wake_wave(0.9, 0.3, 2.5e-9)
    _, fast = wake_wave(0.88, 0.2, 1e-9)
    en = np.clip((times - 1e-9) / 40e-12 + 0.5, 0, 1) * 1.8
    waves = {"time": times, "v(rxon)": en, char.SA_PROBES[0]: fast, char.SA_PROBES[1]: slow}
    monkeypatch.setattr(char, "simulate", lambda setup, name, deck, output: waves)
    setup = lane.Setup("tt", 1.8, tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")
    worst, each = char.characterise_wake(setup)
    assert worst == pytest.approx(2.5e-9 * np.log(150), abs=20e-12)
    assert each[char.SA_PROBES[0]] < worst


def test_wake_deck_drives_en_and_parks_every_line(tmp_path):
    setup = lane.Setup("tt", 1.8, tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")
    deck = char.wake_deck(setup)
    assert "rrxon rxon vdd 1k" not in deck
    assert "rven en_src rxon" in deck
    assert "vv v_src 0 dc 0" in deck and "vn1 n1_src 0 dc 0" in deck and "vn2 n2_src 0 dc 0" in deck
    assert "xfe dqrx cal rxon " in deck


# STROBE PARKING BENCH
# The measurement in benches/strobe_park.sp runs on synthetic waveforms with known answers: its
# control section is taken whole and the strobe path is replaced by PWL sources.
PARK_DECK = lane.ROOT / "benches" / "strobe_park.sp"
PATHS = {"n": (1e-9, 36.25e-9, 73.5e-9), "h": (2e-9, 40.5e-9, 116e-9)}   # period, first DQS edge, end of measure


def pwl_text(changes, vdd=1.8, edge=40e-12):
    points, level = [(0.0, 0.0)], 0
    for time, new in sorted(changes):
        points += [(time - edge / 2, level * vdd), (time + edge / 2, new * vdd)]
        level = new
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def park_waves(path, errors, limiter_delay=0.5e-9, line_delay=2.1e-9, glitch=None, lost=None):
    """DQS, limiter and cka of one path. cka's high time in period k is half the period plus errors(k)."""
    period, first, stop = PATHS[path]
    dqs, limiter, cka = [], [], []
    k = 0
    while first + k * period < stop + 3 * period:
        rise, fall = first + k * period, first + (k + 0.5) * period
        dqs += [(rise, 1), (fall, 0)]
        if k != lost:
            limiter += [(fall + limiter_delay, 1), (rise + period + limiter_delay, 0)]
            cka += [(fall + limiter_delay + line_delay, 1), (rise + period + limiter_delay + line_delay + errors(k), 0)]
        k += 1
    if glitch is not None:
        limiter += [(glitch, 1), (glitch + 0.3e-9, 0)]
        cka += [(glitch + line_delay, 1), (glitch + 0.3e-9 + line_delay, 0)]
    return {f"dqs{path}": dqs, f"lim{path}": limiter, f"cka{path}": cka}


def run_park_measure(tmp_path, waves):
    text = PARK_DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    # The bench's own stop time, with a longer step: PWL sources are exact between their corners.
    analysis = next(line for line in text.splitlines() if line.startswith(".tran")).rsplit(" ", 1)[0] + " 100p"
    lines = ["strobe_park measurement on synthetic waveforms", ".csparam supply=1.8"]
    for node, changes in waves.items():
        lines += [f"v{node} {node} 0 {pwl_text(changes)}", f"r{node} {node} 0 1meg"]
    deck = tmp_path / "park.sp"
    deck.write_text("\n".join(lines + [analysis, control, ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stdout


def test_park_measure_gives_the_known_figures(tmp_path):
    waves = {**park_waves("n", lambda k: -60e-12 if k < 5 else -5e-12),
             **park_waves("h", lambda k: 40e-12 if k < 3 else 7e-12, limiter_delay=0.7e-9, line_delay=3.3e-9)}
    status, figures, log = run_park_measure(tmp_path, waves)
    assert status == 0, log[-2000:]
    assert figures["park_edges"] == 0 and figures["park_edges_half"] == 0
    assert figures["clean_period"] == 5 and figures["clean_period_half"] == 3
    assert figures["end_duty_ps"] == pytest.approx(-5, abs=0.5)
    assert figures["end_duty_half_ps"] == pytest.approx(7, abs=0.5)


def test_park_measure_counts_a_parked_pulse_and_a_lost_period(tmp_path):
    waves = {**park_waves("n", lambda k: 0.0, glitch=34e-9),
             **park_waves("h", lambda k: 0.0, lost=20)}
    status, figures, log = run_park_measure(tmp_path, waves)
    assert status == 0, log[-2000:]
    # two limiter crossings, and cka's copy of them before the first answer
    assert figures["park_edges"] == 4
    assert figures["park_edges_half"] == 0 and figures["clean_period_half"] == 21


def test_park_measure_fails_without_a_strobe(tmp_path):
    waves = {**park_waves("n", lambda k: 0.0), **park_waves("h", lambda k: 0.0)}
    waves["dqsh"] = []
    status, figures, log = run_park_measure(tmp_path, waves)
    assert status != 0
    assert "fewer than" in log


# CHILD PROCESS
def test_in_child_returns_the_value_and_counts_as_a_child():
    before = char.cpu_seconds()
    assert char.in_child(sum, [1, 2, 3]) == 6
    assert char.cpu_seconds() >= before


def refuse(kind):
    raise kind("no threshold")


@pytest.mark.parametrize("kind, expected", [(CircuitFailure, CircuitFailure), (SimulationError, SimulationError),
                                            (ZeroDivisionError, SimulationError)])
def test_in_child_passes_each_failure_on(kind, expected):
    with pytest.raises(expected, match="no threshold"):
        char.in_child(refuse, kind)


def test_in_child_fails_when_the_child_dies_without_a_result():
    import os
    with pytest.raises(SimulationError, match="without a result"):
        char.in_child(os._exit, 3)


def test_threshold_report_names_the_codes_beyond_the_window_and_a_large_error():
    tables, error, hysteresis, measured, outside = char.threshold_tables(found_from(known, beyond=(0, 2, 4)))
    data = {f"threshold_{side}": tables[side][0] for side in char.AMPLIFIERS}
    data.update({f"threshold_cal_{side}": tables[side][1] for side in char.AMPLIFIERS})
    extras = {"measured": measured, "interpolation_error": error}
    report = char.threshold_report(data, extras)
    line = next(line for line in report.splitlines() if line.startswith("    SA a in use"))
    assert line.endswith(" ".join(f"{1e3 * measured['a'][code]:.1f}" if code > 4 else "below"
                                  for code in sorted(set(char.TRIM_CODES + char.CHECK_CODES))))
    assert "-5.0" in next(line for line in report.splitlines() if line.startswith("    SA b with cal high"))
    assert "warning" not in report
    extras["interpolation_error"] = 2.5e-3
    assert "warning: the threshold tables miss a check code by 2.50 mV" in char.threshold_report(data, extras)
