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
