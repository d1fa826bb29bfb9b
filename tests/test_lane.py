import numpy as np
import pytest

from batwire import lane, measure


def ramp_wave():
    times = np.linspace(0, 10e-9, 1001)
    values = np.where((times % 2e-9) < 1e-9, 1.8, 0.0)
    return times, values


# CROSSINGS
def test_crossings_rising_and_falling_apart():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 2.0, 0.0])
    assert lane.crossings(times, values, 0.5, rising=True) == pytest.approx([0.5, 2.25])
    assert lane.crossings(times, values, 0.5, rising=False) == pytest.approx([1.5, 3.75])


def test_crossings_level_matters():
    times = np.array([0.0, 1.0])
    values = np.array([0.0, 2.0])
    assert lane.crossings(times, values, 0.5)[0] == pytest.approx(0.25)
    assert lane.crossings(times, values, 1.5)[0] == pytest.approx(0.75)


# LATENCY
def test_find_latency_known_answer():
    plan = lane.make_plan(32, settle_bits=16)
    true_latency = 4.3e-9
    times = np.arange(0, lane.FIRST_EDGE + true_latency + (len(plan.victim) + 2) * lane.UI, 5e-12)
    position = (times - lane.FIRST_EDGE - true_latency) / lane.UI
    index = np.clip(np.floor(position + 0.5).astype(int), 0, len(plan.victim) - 1)
    # a raised-cosine-free square eye: value is the bit of the UI centred on each bit time
    values = np.where(np.array(plan.victim)[index] == 1, 0.1, -0.1)
    latency, _ = lane.find_latency(times, values, plan)
    assert latency == pytest.approx(true_latency, abs=10e-12)


def test_find_latency_inverted_data_fails():
    plan = lane.make_plan(32, settle_bits=16)
    times = np.arange(0, 80e-9, 5e-12)
    position = (times - lane.FIRST_EDGE - 4e-9) / lane.UI
    index = np.clip(np.floor(position + 0.5).astype(int), 0, len(plan.victim) - 1)
    values = np.where(np.array(plan.victim)[index] == 1, -0.1, 0.1)
    with pytest.raises(lane.CircuitFailure):
        lane.find_latency(times, values, plan)


# STREAMS
def test_plan_holds_preamble_once_and_payload():
    plan = lane.make_plan(136)
    start = measure.frame(plan.victim, lane.PREAMBLE)
    assert start == plan.payload_start
    assert plan.victim[start:start + 136] == measure.prbs7(136)
    assert len(plan.victim) % 8 == 0


def test_words_need_whole_words():
    with pytest.raises(ValueError):
        lane.words_of([0] * 12)


def test_pwl_edges_at_bit_boundaries():
    text = lane.pwl([0, 1, 1, 0], 1e-9, 0.5e-9, 1.8, edge=40e-12)
    numbers = [float(word) for word in text[4:-1].split()]
    times = numbers[0::2]
    assert times == pytest.approx([0.0, 1.48e-9, 1.52e-9, 2.48e-9, 2.52e-9])
    assert numbers[1::2] == pytest.approx([0.0, 0.0, 1.8, 1.8, 0.0])


# SETUP
def test_setup_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(lane.SimulationError):
        lane.setup_from_environment()


def test_read_columns_rejects_garbled(tmp_path):
    path = tmp_path / "lane.txt"
    path.write_text("time v(a) v(b)\n" + "\n".join("0 1" for _ in range(20)) + "\n")
    with pytest.raises((lane.SimulationError, ValueError)):
        lane.read_columns(path)


# STROBE DUTY CYCLE
def clock_wave(high, period=1e-9, cycles=20):
    times = np.arange(0, cycles * period, 1e-12)
    values = np.where((times % period) < high, 1.8, 0.0)
    return {"time": times, "v(cka)": values}


@pytest.mark.parametrize("high, error", [(380e-12, -120e-12), (560e-12, 60e-12), (500e-12, 0.0)])
def test_strobe_duty_error_sign_and_size(high, error):
    waves = clock_wave(high)
    assert lane.strobe_duty_error(waves, (2e-9, 18e-9), 1.8) == pytest.approx(error, abs=2e-12)


def test_strobe_duty_error_needs_edges():
    waves = clock_wave(500e-12)
    with pytest.raises(lane.CircuitFailure):
        lane.strobe_duty_error(waves, (2e-9, 3.5e-9), 1.8)


# COMPARISON
def test_compare_counts_errors_after_preamble():
    plan = lane.make_plan(136)
    received = [1, 0, 1] + lane.PREAMBLE + plan.payload
    received[3 + 16 + 5] ^= 1
    received[3 + 16 + 100] ^= 1
    assert lane.compare(received, plan) == (2, 136)


def test_compare_short_stream_counts_missing_bits():
    plan = lane.make_plan(136)
    received = lane.PREAMBLE + plan.payload[:100]
    assert lane.compare(received, plan) == (36, 100)


def test_compare_without_preamble_fails_every_bit():
    plan = lane.make_plan(136)
    assert lane.compare([0, 1] * 100, plan) == (136, 0)


# EYES AT BOTH AMPLIFIERS' EDGES
LATENCY = 4e-9


def two_amplifier_waves(amplitude, offset, ckb_runs=True):
    """SA a's edges at the centres of even bits and SA b's at odd ones; each bit's level is its own side's.

    amplitude and offset map a side to the level of a one (offset + amplitude) and a zero (offset - amplitude)."""
    plan = lane.make_plan(32, settle_bits=16)
    start = lane.FIRST_EDGE + LATENCY
    times = np.arange(0, start + (len(plan.victim) + 4) * lane.UI, 1e-12)
    phase = (times - start) % (2 * lane.UI)
    cka = np.where(phase < lane.UI, 1.8, 0.0)
    ckb = 1.8 - cka if ckb_runs else np.zeros_like(times)
    index = np.clip(np.floor((times - start) / lane.UI + 0.5).astype(int), 0, len(plan.victim) - 1)
    side = np.where(index % 2 == 0, "a", "b")
    sign = np.where(np.array(plan.victim)[index] == 1, 1.0, -1.0)
    levels = np.array([offset[s] for s in side]) + sign * np.array([amplitude[s] for s in side])
    return plan, {"time": times, "v(cka)": cka, "v(ckb)": ckb}, levels


def test_strobe_samples_name_each_amplifier():
    plan, waves, _ = two_amplifier_waves({"a": 0.05, "b": 0.05}, {"a": 0.0, "b": 0.0})
    edges, index, phases, sides = lane.strobe_samples(waves, plan, LATENCY, 1.8)
    assert len(edges) == len(plan.payload)
    assert set(sides[index % 2 == 0]) == {"a"} and set(sides[index % 2 == 1]) == {"b"}
    assert np.all(np.diff(edges) > 0)
    assert np.max(np.abs(phases)) < 2e-12


@pytest.mark.parametrize("low, high", [("a", "b"), ("b", "a")])
def test_sa_eyes_known_heights_and_the_worse_of_two(low, high):
    amplitude = {low: 0.03, high: 0.05}
    offset = {low: 0.01, high: -0.02}
    plan, waves, levels = two_amplifier_waves(amplitude, offset)
    eyes, _ = lane.sa_eyes(waves, levels, plan, LATENCY, 1.8)
    assert eyes[low] == pytest.approx((0.06, 0.01), abs=1e-9)
    assert eyes[high] == pytest.approx((0.10, -0.02), abs=1e-9)
    assert measure.worse_eye(eyes) == pytest.approx((low, 0.06, 0.01), abs=1e-9)


def test_sa_eyes_fail_without_ckb_edges():
    plan, waves, levels = two_amplifier_waves({"a": 0.05, "b": 0.05}, {"a": 0.0, "b": 0.0}, ckb_runs=False)
    with pytest.raises(ValueError, match="side b"):
        lane.sa_eyes(waves, levels, plan, LATENCY, 1.8)


def test_sa_eyes_fail_without_strobe_edges():
    plan, waves, levels = two_amplifier_waves({"a": 0.05, "b": 0.05}, {"a": 0.0, "b": 0.0}, ckb_runs=False)
    waves["v(cka)"] = np.zeros_like(waves["time"])
    with pytest.raises(lane.CircuitFailure):
        lane.sa_eyes(waves, levels, plan, LATENCY, 1.8)


def test_sa_eyes_fail_without_a_clock_column():
    plan, waves, levels = two_amplifier_waves({"a": 0.05, "b": 0.05}, {"a": 0.0, "b": 0.0})
    del waves["v(ckb)"]
    with pytest.raises(lane.SimulationError, match="v\\(ckb\\)"):
        lane.sa_eyes(waves, levels, plan, LATENCY, 1.8)


def test_model_eyes_of_ideal_steps():
    from batwire import model
    from tests.test_model import SYNTHETIC, ideal
    corner = model.load_corner(SYNTHETIC)
    plan = lane.make_plan(lane.PAYLOAD)
    eyes = lane.model_eyes(ideal(corner), model.Codes(10), plan)
    assert eyes["a"] == pytest.approx((0.2, 0.0), abs=1e-9)
    assert eyes["b"] == pytest.approx((0.2, 0.0), abs=1e-9)

    # Each amplifier's own eye is at least the pooled one over the same bits
    eyes = lane.model_eyes(corner, model.Codes(10), plan)
    pooled, _ = model.eye_height(corner, 10, False, plan.victim, plan.neighbours, first=plan.payload_start,
                                 stop=plan.payload_start + len(plan.payload))
    assert min(eyes["a"][0], eyes["b"][0]) >= pooled - 1e-12
    assert eyes["a"][0] != pytest.approx(eyes["b"][0], abs=1e-6)


def test_neighbours_keep_their_phase_against_the_preamble():
    reference = lane.make_plan(136, settle_bits=lane.NEIGHBOUR_LEAD)
    for settle in (8, 16, 24, 30):
        plan = lane.make_plan(136, settle_bits=settle)
        assert plan.payload_start == settle + len(lane.PREAMBLE)
        for ours, theirs in zip(plan.neighbours, reference.neighbours):
            assert len(ours) == len(plan.victim)
            assert ours[settle:settle + 16 + 136] == theirs[lane.NEIGHBOUR_LEAD:lane.NEIGHBOUR_LEAD + 16 + 136]
    assert reference.neighbours[0] != reference.neighbours[1]


def test_plan_tail_and_stop():
    long, short = lane.make_plan(136, 24, 16), lane.make_plan(136, 16, 8)
    assert len(long.victim) == 24 + 16 + 136 + 16 and len(short.victim) == 16 + 16 + 136 + 8
    assert long.stop - short.stop == pytest.approx(16 * lane.UI)
    assert short.victim[short.payload_start + 136:] == [0, 1, 0, 1, 0, 1, 0, 1]
