import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from batwire import model
from batwire.model import CornerData, Link, ModelDataError

CASES = Path(__file__).resolve().parent / "cases"
SYNTHETIC = CASES / "model_synthetic.json"

# SYNTHETIC CORNER
DT = 10e-12
SAMPLES = 401
TAU_RISE = 200e-12
TAU_FALL = 100e-12
TAU_XTALK = 100e-12
XTALK_PEAKS = (10e-3, 5e-3)   # neighbour 1, neighbour 2


def synthetic_corner():
    """A hand-made corner: exponential steps, alpha-shaped crosstalk, straight delay and trim lines."""
    t = np.arange(SAMPLES) * DT
    alpha = (t / TAU_XTALK) * np.exp(1 - t / TAU_XTALK)
    codes = np.arange(64)
    trims = np.arange(32)

    def listed(values):
        return [float(f"{value:.9g}") for value in values]

    return {
        "generator": "synthetic_corner() in tests/test_model.py, written by PYTHONPATH=. python3 tests/test_model.py",
        "corner": "synthetic",
        "vdd": 1.8,
        "temp": 25.0,
        "dt": DT,
        "level_low": -0.1,
        "level_high": 0.1,
        "step_rise": listed(0.2 * (1 - np.exp(-t / TAU_RISE))),
        "step_fall": listed(-0.2 * (1 - np.exp(-t / TAU_FALL))),
        "xtalk_rise": [listed(peak * alpha) for peak in XTALK_PEAKS],
        "xtalk_fall": [listed(-peak * alpha) for peak in XTALK_PEAKS],
        "delay_rise_normal": listed(1.0e-9 + 10e-12 * codes),
        "delay_fall_normal": listed(1.02e-9 + 10e-12 * codes),
        "delay_rise_half": listed(1.0e-9 + 40e-12 * codes),
        "delay_fall_half": listed(1.02e-9 + 40e-12 * codes),
        "threshold_a": listed(5e-3 * (trims - 16)),
        "threshold_b": listed(6e-3 * (trims - 16)),
        "threshold_cal_a": listed(5e-3 * (trims - 16)),
        "threshold_cal_b": listed(6e-3 * (trims - 16)),
        "sa_min_input": 2e-3,
        "sa_decision_s": 300e-12,
        "noise_rms": 1e-3,
        "wake_settle": 4e-9,
        "delay_supply_s_per_v": [-0.5e-9, -0.9e-9],
        "delay_temp_s_per_k": [1.0e-12, 2.0e-12],
        "half_fast_lost": listed(np.zeros(64)),
    }


def write_synthetic(path=SYNTHETIC):
    path.write_text(json.dumps(synthetic_corner(), indent=1) + "\n")


@pytest.fixture(scope="module")
def corner():
    return model.load_corner(SYNTHETIC)


def ideal(corner, fall_skew=20e-12, xtalk=(0.0, 0.0)):
    """The synthetic corner with ideal steps and rectangular crosstalk 1 ns long, so every level is exact."""
    step = np.full(SAMPLES, 0.2)
    box = np.where(np.arange(SAMPLES) * DT < 1e-9, 1.0, 0.0)
    return dataclasses.replace(
        corner,
        step_rise=step, step_fall=-step,
        xtalk_rise=tuple(peak * box for peak in xtalk), xtalk_fall=tuple(-peak * box for peak in xtalk),
        delay_fall_normal=corner.delay_rise_normal + fall_skew,
    )


def silent(corner):
    """The synthetic corner without crosstalk."""
    zero = np.zeros(SAMPLES)
    return dataclasses.replace(corner, xtalk_rise=(zero, zero), xtalk_fall=(zero, zero))


def lane(corner, victim, neighbours=None, ui=500e-12, **options):
    victim = np.asarray(victim)
    neighbours = neighbours or [np.zeros_like(victim)] * 2
    link = Link(corner, ui, bits=3, **options)
    link.append_bits(np.stack([neighbours[0], victim, neighbours[1]]))
    return link


# CORNER DATA
def test_synthetic_file_matches_its_generator(corner):
    assert json.loads(SYNTHETIC.read_text()) == json.loads(json.dumps(synthetic_corner()))
    assert corner.corner == "synthetic"
    assert corner.step_rise.size == SAMPLES and len(corner.xtalk_fall) == 2
    assert corner.threshold_a[16] == 0 and corner.threshold_b[31] == pytest.approx(90e-3)


def garbled(key, value):
    d = synthetic_corner()
    d[key] = value
    return d


BAD_DATA = [
    ("dt", "10p"),
    ("dt", 0.0),
    ("vdd", None),
    ("noise_rms", float("nan")),
    ("noise_rms", -1e-3),
    ("level_high", -0.2),
    ("corner", 3),
    ("step_rise", "0 0.1 0.2"),
    ("step_fall", [0.0, -0.1]),
    ("step_rise", [0.0] * SAMPLES),
    ("xtalk_rise", [[0.0, 1e-3]]),
    ("xtalk_fall", [[0.0, 1e-3], [0.0, "x"]]),
    ("threshold_a", [5e-3 * k for k in range(31)]),
    ("threshold_b", [6e-3 * (15 - k) for k in range(32)]),
    ("threshold_cal_a", [5e-3 * k for k in range(31)]),
    ("threshold_cal_b", [6e-3 * (15 - k) for k in range(32)]),
    ("delay_rise_half", [0.0] + [1e-9] * 63),
    ("delay_fall_normal", [1e-9] * 63 + [float("inf")]),
    ("delay_supply_s_per_v", [1e-9]),
    ("delay_temp_s_per_k", [1e-12, True]),
    ("wake_settle", -1e-9),
    ("wake_settle", "4 ns"),
    ("half_fast_lost", [0.0] * 63 + [1.5]),
    ("half_fast_lost", [-0.25] + [0.0] * 63),
    ("half_fast_lost", [0.0] * 63),
]


@pytest.mark.parametrize("key, value", BAD_DATA)
def test_bad_corner_data_names_its_key(key, value):
    with pytest.raises(ModelDataError, match=key):
        CornerData.from_dict(garbled(key, value))


def test_swapped_steps_fail():
    d = synthetic_corner()
    d["step_rise"], d["step_fall"] = d["step_fall"], d["step_rise"]
    with pytest.raises(ModelDataError, match="step_rise"):
        CornerData.from_dict(d)


@pytest.mark.parametrize("key", ["generator", "dt", "step_fall", "xtalk_rise", "delay_fall_half", "threshold_b", "noise_rms",
                                 "delay_temp_s_per_k", "sa_min_input", "threshold_cal_a", "threshold_cal_b",
                                 "wake_settle", "half_fast_lost"])
def test_missing_key_fails(key):
    d = synthetic_corner()
    del d[key]
    with pytest.raises(ModelDataError, match=key):
        CornerData.from_dict(d)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ModelDataError, match="nothing.json"):
        model.load_corner(tmp_path / "nothing.json")
    broken = tmp_path / "broken.json"
    broken.write_text(SYNTHETIC.read_text()[:-200])
    with pytest.raises(ModelDataError, match="not JSON"):
        model.load_corner(broken)
    listed = tmp_path / "listed.json"
    listed.write_text("[1, 2]")
    with pytest.raises(ModelDataError, match="mapping"):
        model.load_corner(listed)


# SUPERPOSITION
def test_pulse_is_the_sum_of_its_rising_and_falling_steps(corner):
    link = lane(corner, [0, 0, 1] + [0] * 20)
    v = link.voltage(1, [1.0e-9, 1.2e-9, 1.5e-9, 1.6e-9, 2.0e-9])
    expected = [
        -0.1,
        -0.1 + 0.2 * (1 - math.exp(-1)),
        0.1 - 0.2 * math.exp(-2.5),
        -0.1 + 0.2 * (math.exp(-1) - math.exp(-3)),
        -0.1,
    ]
    assert v == pytest.approx(expected, abs=1e-7)


def test_rising_and_falling_edges_keep_their_own_shapes(corner):
    rise = lane(corner, [0] * 12 + [1] * 20).voltage(1, 6.1e-9)
    fall = lane(corner, [1] * 12 + [0] * 20).voltage(1, 6.1e-9)
    assert rise == pytest.approx(-0.1 + 0.2 * (1 - math.exp(-0.5)), abs=1e-7)
    assert fall == pytest.approx(0.1 - 0.2 * (1 - math.exp(-1)), abs=1e-7)


def test_lines_start_at_long_run_zeros_and_settle_without_drift(corner):
    skewed = dataclasses.replace(corner, step_rise=corner.step_rise * 1.1)
    stream = [k % 2 for k in range(4000)] + [1] * 20
    link = lane(skewed, stream)
    assert link.voltage(1, [-1e-9, 0.0]) == pytest.approx([-0.1, -0.1])
    assert link.voltage(1, 4019 * 500e-12) == pytest.approx(0.1, abs=1e-12)


def test_instants_beyond_the_bits_sent_raise(corner):
    link = lane(corner, [0, 1, 0, 1])
    assert np.isfinite(link.voltage(1, 1.999e-9))
    with pytest.raises(ValueError, match="beyond"):
        link.voltage(1, 2.01e-9)
    link.append_bits(np.ones((3, 2), dtype=int))
    assert link.sent_count == 6
    assert np.isfinite(link.voltage(1, 2.9e-9))


@pytest.mark.parametrize("bits", [np.ones((2, 4)), np.full((3, 4), 2), np.ones(3), np.full((3, 2), 0.5)])
def test_badly_shaped_or_valued_bits_fail(corner, bits):
    with pytest.raises(ValueError):
        Link(corner, 500e-12, bits=3).append_bits(bits)


# CROSSTALK
@pytest.mark.parametrize("row, peak", [(0, XTALK_PEAKS[0]), (2, XTALK_PEAKS[1])])
def test_crosstalk_from_each_neighbour(corner, row, peak):
    streams = np.zeros((3, 20), dtype=int)
    streams[row, 2:] = 1
    link = Link(corner, 500e-12, bits=3)
    link.append_bits(streams)
    assert link.voltage(1, 1.1e-9) == pytest.approx(-0.1 + peak, abs=1e-9)
    assert link.voltage(1, 1.0e-9) == pytest.approx(-0.1, abs=1e-9)

    streams[row, 2:] = 0
    streams[row, :2] = 1
    link = Link(corner, 500e-12, bits=3)
    link.append_bits(streams)
    assert link.voltage(1, 1.1e-9) == pytest.approx(-0.1 - peak, abs=1e-5)


def test_edge_bits_have_one_neighbour_and_far_bits_none(corner):
    streams = np.zeros((16, 20), dtype=int)
    streams[1, 2:] = 1
    link = Link(corner, 500e-12)
    link.append_bits(streams)
    assert link.voltage(0, 1.1e-9) == pytest.approx(-0.1 + XTALK_PEAKS[1], abs=1e-9)
    assert link.voltage(2, 1.1e-9) == pytest.approx(-0.1 + XTALK_PEAKS[0], abs=1e-9)
    assert link.voltage(3, 1.1e-9) == pytest.approx(-0.1, abs=1e-12)


# STROBE EDGES
def test_edge_times_follow_code_half_and_skew(corner):
    skews = np.zeros(16)
    skews[2] = 30e-12
    link = Link(corner, 500e-12, skews=skews)
    rise, fall = link.cka_edges(0, 3, 2, 5, False)
    assert rise == pytest.approx([3.25e-9 + 1.05e-9, 4.25e-9 + 1.05e-9])
    assert fall == pytest.approx([3.75e-9 + 1.07e-9, 4.75e-9 + 1.07e-9])

    rise, fall = link.cka_edges(2, 0, 1, 5, True)
    assert rise == pytest.approx([0.25e-9 + 1.2e-9 + 30e-12])
    assert fall == pytest.approx([0.75e-9 + 1.22e-9 + 30e-12])

    rise, fall = link.cka_edges(0, 0, 2, [0, 63], [False, True])
    assert rise == pytest.approx([0.25e-9 + 1.0e-9, 1.25e-9 + 1.0e-9 + 63 * 40e-12])
    assert fall == pytest.approx([0.75e-9 + 1.02e-9, 1.75e-9 + 1.02e-9 + 63 * 40e-12])

    slow = Link(corner, 1e-9)
    rise, _ = slow.cka_edges(0, 1, 1, 0, True)
    assert rise == pytest.approx([2.5e-9 + 1.0e-9])


def test_edges_sample_the_nearest_eye_centre(corner):
    # The eye centre lies 250 ps plus the 103.97 ps data latency into each bit.
    assert model.data_latency(corner) == pytest.approx(100e-12 * math.log(2) * 1.5, abs=0.2e-12)
    assert model.bit_offset(corner, {"code": 10}, 500e-12) == 2
    assert model.bit_offset(corner, {"code": 34}, 500e-12) == 2
    assert model.bit_offset(corner, {"code": 35}, 500e-12) == 3
    assert model.bit_offset(corner, {"code": 34}, 500e-12, skew=10e-12) == 3
    assert model.bit_offset(corner, {"code": 9, "half": True}, 1e-9) == 1


def test_stopped_strobe_moves_no_edge(corner):
    link = Link(corner, 500e-12)
    rise, fall = link.strobe_present(0, 4)
    assert rise.all() and fall.all()
    link.set_strobe(1.5e-9, False)
    link.set_strobe(3.0e-9, True)
    rise, fall = link.strobe_present(0, 4)
    assert list(rise) == [True, True, False, True]
    assert list(fall) == [True, False, False, True]
    with pytest.raises(ValueError):
        link.set_strobe(2e-9, False)


def test_a_code_change_reaches_the_edges_that_enter_the_line_after_it(corner):
    link = Link(corner, 500e-12)
    entry_rise, entry_fall = link.dline_entry(0, 0, 4)
    assert entry_rise == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9])
    assert entry_fall == pytest.approx([0.75e-9, 1.75e-9, 2.75e-9, 3.75e-9])

    # A change registered at 1.5 ns misses the rising edge that entered at 1.25 ns, whose cka comes later
    codes_rise = model.in_force(entry_rise, [1.5e-9], [40], 8)
    codes_fall = model.in_force(entry_fall, [1.5e-9], [40], 8)
    assert list(codes_rise) == [8, 8, 40, 40] and list(codes_fall) == [8, 40, 40, 40]
    rise, _ = link.cka_edges(0, 0, 4, codes_rise, False)
    _, fall = link.cka_edges(0, 0, 4, codes_fall, False)
    assert rise[1] == pytest.approx(1.25e-9 + 1.08e-9) and rise[2] == pytest.approx(2.25e-9 + 1.4e-9)
    assert fall[0] == pytest.approx(0.75e-9 + 1.1e-9) and fall[1] == pytest.approx(1.75e-9 + 1.42e-9)

    assert list(model.in_force([1.0, 2.0, 3.0], [2.0, 2.0], [5, 6], 4)) == [4, 6, 6]
    with pytest.raises(ValueError):
        model.in_force([1.0], [2.0, 1.0], [5, 6], 4)
    with pytest.raises(ValueError):
        model.in_force([1.0], [2.0], [5, 6], 4)


@pytest.mark.parametrize("code", [64, -1, 2.5])
def test_edge_codes_out_of_range_fail(corner, code):
    with pytest.raises(ValueError):
        Link(corner, 500e-12).cka_edges(0, 0, 1, code, False)


@pytest.mark.parametrize("codes", [{"code": 64}, {"code": 5, "trim_a": 32}, {"code": 5, "trim_b": -1}, {"code": True},
                                   {"code": 5, "half": 2}, {"code": 5, "slip": 3}, [5, 0, 16, 16]])
def test_bad_code_sets_fail(corner, codes):
    with pytest.raises(ValueError):
        model.isolated_bit(corner, codes)


def test_skews_and_offsets_are_fixed_by_seed():
    skews = model.draw_skews(7)
    assert skews[0] == 0 and np.all(np.abs(skews) <= 100e-12) and np.ptp(skews) > 100e-12
    assert np.array_equal(skews, model.draw_skews(7))
    assert not np.array_equal(skews, model.draw_skews(8))
    assert np.abs(model.draw_skews(7, spread=10e-12)).max() <= 10e-12

    offsets_a, offsets_b = model.draw_offsets(3, sigma=20e-3)
    assert offsets_a.shape == offsets_b.shape == (16,)
    assert not np.array_equal(offsets_a, offsets_b)
    assert np.array_equal(offsets_a, model.draw_offsets(3, 16, 20e-3)[0])
    wide, _ = model.draw_offsets(3, 4000, 20e-3)
    assert np.std(wide) == pytest.approx(20e-3, rel=0.05)
    with pytest.raises(ValueError):
        model.draw_offsets(3)


# DECISIONS
def test_decisions_against_threshold_and_offset(corner):
    offsets_a = np.zeros(16)
    offsets_b = np.zeros(16)
    offsets_a[4] = -12e-3
    offsets_b[4] = 20e-3
    link = Link(corner, 500e-12, offsets_a=offsets_a, offsets_b=offsets_b)
    link.append_bits(np.ones((16, 40), dtype=int))
    at = [15e-9]

    # Inputs tied together: the sign of the threshold decides
    assert link.decide(0, at, "a", 15, cal=True)[0] == 1
    assert link.decide(0, at, "a", 17, cal=True)[0] == 0
    assert link.decide(4, at, "a", 17, cal=True)[0] == 1
    assert link.decide(4, at, "b", 14, cal=True)[0] == 0
    assert link.decide(4, at, "b", 12, cal=True)[0] == 1

    # A settled one at 100 mV
    assert link.decide(0, at, "a", 31)[0] == 1
    assert link.decide(0, at, "b", 31)[0] == 1
    assert link.decide(4, at, "b", 30)[0] == 0
    assert link.decide(4, at, "b", 29)[0] == 1

    trims = np.array([16, 31, 31])
    assert list(link.decide(4, [15e-9] * 3, "b", trims, cal=[True, True, False])) == [0, 0, 0]
    assert list(link.decide(4, [15e-9] * 3, "a", trims, cal=[True, True, False])) == [1, 0, 1]
    with pytest.raises(ValueError):
        link.decide(0, at, "c", 16)
    with pytest.raises(ValueError):
        link.decide(0, at, "a", 32)


def test_decision_at_cal_uses_the_calibration_table(corner):
    # SA a's calibration table lies 20 mV below its in-use table and SA b's 20 mV above, so the
    # wrong table gives the other answer in every decision below.
    trims = np.arange(32)
    paired = dataclasses.replace(
        corner,
        threshold_a=5e-3 * (trims - 16) + 10e-3, threshold_cal_a=5e-3 * (trims - 16) - 10e-3,
        threshold_b=6e-3 * (trims - 16) - 10e-3, threshold_cal_b=6e-3 * (trims - 16) + 10e-3,
    )
    offsets_a = np.zeros(16)
    offsets_a[4] = 95e-3
    link = Link(paired, 500e-12, offsets_a=offsets_a)
    link.append_bits(np.ones((16, 40), dtype=int))
    at = [15e-9]

    # Inputs on ref
    assert link.decide(0, at, "a", 16, cal=True)[0] == 1
    assert link.decide(0, at, "b", 16, cal=True)[0] == 0

    # A settled one at 100 mV
    assert link.decide(4, at, "a", 16)[0] == 0
    assert link.decide(0, at, "b", 31)[0] == 1

    # Each decision on its own table
    assert list(link.decide(0, at * 2, "b", [16, 31], cal=[True, False])) == [0, 1]
    assert list(link.decide(0, at * 2, "b", [31, 16], cal=[False, True])) == [1, 0]
    both = link.decide_all(np.full((16, 2), 15e-9), "a", np.full(16, 16), cal=[[True, False]] * 16)
    assert both[0].tolist() == [1, 1] and both[4].tolist() == [0, 0]
    assert paired.thresholds("b", cal=True)[16] == pytest.approx(10e-3)
    assert paired.thresholds("b")[16] == pytest.approx(-10e-3)


def test_noise_and_jitter_are_seeded(corner):
    def decisions(seed, noise, jitter):
        link = Link(corner, 500e-12, noise_rms=noise, jitter_rms=jitter, seed=seed)
        streams = np.zeros((16, 200), dtype=int)
        streams[0, 100:] = 1
        link.append_bits(streams)
        times = np.full(4000, 50e-9 + 125e-12)
        return link.decide(0, times, "a", 16, cal=noise > 0)

    noisy = decisions(1, 1e-3, 0.0)
    assert 0.45 < noisy.mean() < 0.55
    assert np.array_equal(noisy, decisions(1, 1e-3, 0.0))
    assert not np.array_equal(noisy, decisions(2, 1e-3, 0.0))

    # 125 ps into a rising bit the line is 7.1 mV low and climbs 0.54 mV/ps, so 20 ps rms lifts a quarter above zero.
    assert decisions(1, 0.0, 0.0).max() == 0
    jittered = decisions(1, 0.0, 20e-12)
    assert 0.17 < jittered.mean() < 0.33


def test_whole_word_calls_match_bit_by_bit_calls(corner):
    skews = model.draw_skews(5)
    offsets_a, offsets_b = model.draw_offsets(6, sigma=5e-3)
    codes = np.arange(16) * 4
    halves = np.arange(16) % 2
    trims = 10 + np.arange(16)
    streams = np.random.default_rng(4).integers(0, 2, (16, 400))
    links = [Link(corner, 500e-12, skews, offsets_a, offsets_b) for _ in range(2)]
    for link in links:
        link.append_bits(streams)

    rise, fall = links[0].cka_edges_all(40, 6, codes, halves)
    assert rise.shape == fall.shape == (16, 6)
    decided_a = links[0].decide_all(rise, "a", trims)
    decided_b = links[0].decide_all(fall, "b", trims)
    for bit in range(16):
        one_rise, one_fall = links[1].cka_edges(bit, 40, 6, codes[bit], halves[bit])
        assert np.array_equal(one_rise, rise[bit]) and np.array_equal(one_fall, fall[bit])
        assert np.array_equal(links[1].decide(bit, one_rise, "a", trims[bit]), decided_a[bit])
        assert np.array_equal(links[1].decide(bit, one_fall, "b", trims[bit]), decided_b[bit])
        assert np.array_equal(links[1].voltage(bit, one_rise), links[0].voltage(bit, rise[bit]))
    with pytest.raises(ValueError):
        links[0].decide_all(rise[:4], "a", trims)


# EYE HEIGHT
@pytest.mark.parametrize("late", [25, 65])
def test_eye_height_keeps_the_worst_one_in_either_order(corner, late):
    victim = [0] * 20 + [1] * 20 + [0] * 20 + [1] * 20
    early = 90 - late
    neighbour_1 = [1] * late + [0] * (80 - late)
    neighbour_2 = [1] * early + [0] * (80 - early)
    height, centre = model.eye_height(ideal(corner, xtalk=(10e-3, 4e-3)), 0, False, victim, [neighbour_1, neighbour_2], first=4)
    assert height == pytest.approx(0.19, abs=1e-9)
    assert centre == pytest.approx(-0.005, abs=1e-9)


@pytest.mark.parametrize("first, stop, neighbours", [(4, 81, None), (-1, 80, None), (40, 40, None), (0, 80, [[0] * 80]),
                                                     (0, 80, [[0] * 80, [0] * 79]), (0, 80, [[0] * 80, [2] * 80])])
def test_eye_height_rejects_bad_spans_and_neighbours(corner, first, stop, neighbours):
    victim = [0, 1] * 40
    with pytest.raises(ValueError):
        model.eye_height(corner, 10, False, victim, neighbours or [[0] * 80] * 2, first=first, stop=stop)


def test_eye_height_of_the_synthetic_corner_by_hand(corner):
    # Code 10 puts SA a at 350 ps and SA b at 370 ps into each bit.
    victim = [0] * 20 + [1] + [0] * 20 + [1] * 20 + [0] + [1] * 20
    quiet = [0] * len(victim)
    height, _ = model.eye_height(corner, 10, False, victim, [quiet, quiet], first=4)
    lowest_one = -0.1 + 0.2 * (1 - math.exp(-1.75))
    highest_zero = -0.1 + 0.2 * math.exp(-3.7)
    assert height == pytest.approx(lowest_one - highest_zero, abs=1e-6)


# ISOLATED BIT
def test_isolated_bit_on_the_synthetic_corner(corner):
    quiet = silent(corner)
    result = model.isolated_bit(quiet, {"code": 10})
    assert result["errors"] == 0
    assert result["worst_margin"] == pytest.approx(-0.1 + 0.2 * (1 - math.exp(-1.75)), abs=1e-6)
    assert sorted(case["side"] for case in result["cases"]) == ["a", "a", "b", "b"]
    assert result["noise_rms"] == 0 and result["jitter_rms"] == 0

    # A low threshold on SA a makes the isolated zero the worst case instead
    low = model.isolated_bit(quiet, model.Codes(10, trim_a=4))
    worst = min(low["cases"], key=lambda case: case["margin"])
    assert (worst["polarity"], worst["side"]) == (0, "a")
    assert low["worst_margin"] == pytest.approx(-0.06 - (0.1 - 0.2 * (1 - math.exp(-3.5))), abs=1e-6)

    # A threshold that leaves less than sa_min_input counts, decided right or not
    near = model.isolated_bit(quiet, model.Codes(10, trim_a=29))
    assert near["errors"] == 1 and 0 < near["worst_margin"] < quiet.sa_min_input
    wrong = model.isolated_bit(quiet, model.Codes(10, trim_b=28))
    assert wrong["errors"] == 1 and wrong["worst_margin"] < 0


def test_isolated_bit_counts_errors_when_the_eye_closes(corner):
    # A slow tail on the rising step keeps a lone one below the threshold after a long run of zeros.
    t = np.arange(SAMPLES) * DT
    slow = dataclasses.replace(corner, step_rise=0.2 * (0.2 * (1 - np.exp(-t / 100e-12)) + 0.8 * (1 - np.exp(-t / 1e-9))))
    result = model.isolated_bit(slow, {"code": 10})
    assert result["errors"] >= 1
    assert min(case["margin"] for case in result["cases"] if case["polarity"] == 1) < slow.sa_min_input


# MARGINS AND EYE WIDTH
@pytest.mark.parametrize("trims, worst", [((20, 16), "margin_a"), ((16, 20), "margin_b")])
def test_margin_scan_keeps_the_worse_side_in_either_order(corner, trims, worst):
    scan = model.margin_scan(ideal(corner), model.Codes(0, trim_a=trims[0], trim_b=trims[1]), phases=[0.0])
    assert scan["margin"][0] == pytest.approx(0.1 - 0.02 if worst == "margin_a" else 0.1 - 0.024)
    assert scan[worst][0] == scan["margin"][0]


@pytest.mark.parametrize("fall_skew", [20e-12, -20e-12])
def test_eye_width_of_an_ideal_eye(corner, fall_skew):
    result = model.eye_width(ideal(corner, fall_skew), {"code": 0}, phases=np.arange(-500e-12, 500e-12 + 1e-15, 2e-12))
    jitter = math.hypot(0.5e-9 * 10e-3, 5e-12)
    assert result["jitter_rms"] == pytest.approx(jitter)
    assert result["open_ui"] == pytest.approx(1 - 20e-12 / 500e-12, abs=0.01)
    assert result["width_ui"] == pytest.approx(result["open_ui"] - 2 * 7 * jitter / 500e-12)
    assert result["required_margin"] == pytest.approx(2e-3 + 7 * 1e-3)
    assert not result["clipped"]


def test_eye_width_of_the_synthetic_corner(corner):
    result = model.eye_width(corner, {"code": 9})
    assert 0.3 < result["open_ui"] < 0.95
    assert result["margin_at_code"] > result["required_margin"]

    closed = model.eye_width(corner, model.Codes(9, trim_a=31, trim_b=31))
    assert closed["width_ui"] == 0 and closed["open_ui"] == 0


@pytest.mark.parametrize("shift, trim_a, trim_b", [(20e-3, 20, 19), (-20e-3, 12, 13)])
def test_centred_codes_follow_the_eye_centre(corner, shift, trim_a, trim_b):
    moved = dataclasses.replace(ideal(corner), level_low=-0.1 + shift, level_high=0.1 + shift)
    codes = model.centred_codes(moved)
    assert (codes.trim_a, codes.trim_b) == (trim_a, trim_b)


def test_centred_codes_take_the_middle_of_the_widest_open_run(corner):
    # With steps that ramp over 100 ps a bit keeps the required 9 mV from 54.5 ps after its own edge to 45.5 ps
    # after the next. SA a samples 250 + 10c ps and SA b 270 + 10c ps into their bits, one bit later from code 30
    # on, so codes 0 to 27 and 31 to 63 are open.
    ramp = 0.2 * np.clip(np.arange(SAMPLES) * DT / 100e-12, 0, 1)
    ramped = dataclasses.replace(silent(corner), step_rise=ramp, step_fall=-ramp)
    assert model.centred_codes(ramped) == model.Codes(47, False, 16, 16)

    # 160 ps more delay closes codes 12 to 14 and 62 to 63, which leaves 15 to 61 as the widest run.
    later = dataclasses.replace(ramped, delay_rise_normal=ramped.delay_rise_normal + 160e-12,
                                delay_fall_normal=ramped.delay_fall_normal + 160e-12)
    assert model.centred_codes(later).code == 38

    # 100 ps less delay closes codes 38 to 40, and the wider run now comes first.
    earlier = dataclasses.replace(ramped, delay_rise_normal=ramped.delay_rise_normal - 100e-12,
                                  delay_fall_normal=ramped.delay_fall_normal - 100e-12)
    assert model.centred_codes(earlier).code == 18


def test_drift_margin_uses_the_temperature_sensitivity(corner):
    result = model.drift_margin(ideal(corner), {"code": 0}, kelvin=20)
    assert result["shift_s"] == pytest.approx(20e-12)
    assert result["margin"] == pytest.approx(0.1)


# RUNS
def test_run_bits_error_free_on_an_open_eye(corner):
    errors, bits = model.run_bits(corner, {"code": 9}, 20000, 500e-12)
    assert (errors, bits) == (0, 20000)


def test_run_bits_counts_half_the_ones_at_a_threshold_on_the_level(corner):
    # SA a's threshold sits exactly on the one level, so noise flips about half of the ones it samples.
    on_level = dataclasses.replace(ideal(corner), threshold_a=corner.threshold_a + 0.1 - corner.threshold_a[16])
    errors, bits = model.run_bits(on_level, {"code": 0}, 20000, 500e-12)
    ones_at_a = bits / 2 * 64 / 127
    assert errors == pytest.approx(ones_at_a / 2, rel=0.1)


def test_run_bits_at_half_rate_uses_the_half_delays(corner):
    # With half set, code 3 moves both edges 120 ps from the centre of a 1 ns eye.
    errors, bits = model.run_bits(ideal(corner), {"code": 3, "half": True}, 50000, 1e-9)
    assert (errors, bits) == (0, 50000)


def test_strobe_jitter_interpolates_the_supply_sensitivity(corner):
    assert model.strobe_jitter_rms(corner, 0) == pytest.approx(math.hypot(5e-12, 5e-12))
    assert model.strobe_jitter_rms(corner, 63) == pytest.approx(math.hypot(9e-12, 5e-12))
    assert model.strobe_jitter_rms(corner, 63, 0.0, 0.0) == 0
    assert model.assumptions(corner, 63)["supply_noise_rms"] == 10e-3


def test_estimates_of_an_ideal_eye(corner):
    shifted = dataclasses.replace(ideal(corner), level_low=-0.09, level_high=0.11)
    figures = model.estimates(shifted, {"code": 0, "trim_a": 18}, {"code": 0, "half": True, "trim_a": 18}, half_bits=20000)
    assert figures["isolated_bit_errors"] == 0 and figures["half_rate_errors"] == 0 and figures["half_rate_bits"] == 20000
    assert figures["eye_height_mv"] == pytest.approx(200) and figures["eye_centre_offset_mv"] == pytest.approx(10)

    # SA a is trimmed to the 10 mV centre, so the zero at SA b, 90 mV under ref, is the worst isolated bit
    assert figures["isolated_bit_margin_mv"] == pytest.approx(90)
    assert figures["strobe_jitter_ps_rms"] == pytest.approx(math.hypot(5, 5))
    assert figures["noise_mv_rms"] == 1 and figures["supply_noise_mv_rms"] == 10 and figures["q"] == 7


def test_command_prints_figures_and_fails_without_a_corner(tmp_path, capsys):
    assert model.main([str(SYNTHETIC), "--codes", "9", "0", "16", "16", "--half-codes", "27", "1", "15", "15",
                       "--plot", str(tmp_path / "scan.png")]) == 0
    printed = capsys.readouterr().out
    assert "isolated_bit_errors = 0" in printed and "half_rate_bits = 1000000" in printed
    assert (tmp_path / "scan.png").exists()
    assert model.main([str(tmp_path / "missing.json")]) == 1
    assert "missing.json" in capsys.readouterr().err


def test_margin_plot_is_written(corner, tmp_path):
    scan = model.margin_scan(corner, {"code": 9}, phases=np.linspace(-250e-12, 250e-12, 21))
    model.plot_margin_scan(scan, tmp_path / "margin.png", "synthetic corner, model", required=9e-3)
    assert (tmp_path / "margin.png").stat().st_size > 1000


if __name__ == "__main__":
    write_synthetic(Path(sys.argv[1]) if len(sys.argv) > 1 else SYNTHETIC)
