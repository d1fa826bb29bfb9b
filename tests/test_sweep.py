import numpy as np
import pytest

from batwire import measure, sweep


def first_order_step(tau, step_time=2e-9, stop=20e-9):
    time = np.arange(0, stop, 1e-12)
    stimulus = np.where(time >= step_time, 1.0, 0.0)
    response = np.where(time >= step_time, 1 - np.exp(-(time - step_time) / tau), 0.0)
    return time, stimulus, response


# BANDWIDTH
@pytest.mark.parametrize("tau", [100e-12, 200e-12])
def test_step_bandwidth_of_first_order(tau):
    time, stimulus, response = first_order_step(tau)
    bandwidth = sweep.step_bandwidth(time, stimulus, response, 2e-9, 15e-9)
    assert bandwidth == pytest.approx(1 / (2 * np.pi * tau), rel=0.03)


def test_step_bandwidth_ignores_sign_and_gain():
    time, stimulus, response = first_order_step(150e-12)
    inverted = sweep.step_bandwidth(time, stimulus, -0.3 * response, 2e-9, 15e-9)
    assert inverted == pytest.approx(1 / (2 * np.pi * 150e-12), rel=0.03)


def test_step_bandwidth_needs_a_step():
    time, stimulus, response = first_order_step(150e-12)
    with pytest.raises(sweep.SweepError):
        sweep.step_bandwidth(time, np.zeros_like(stimulus), response, 2e-9, 15e-9)
    with pytest.raises(sweep.SweepError):
        sweep.step_bandwidth(time, stimulus, np.zeros_like(response), 2e-9, 15e-9)


# EYE
def square_eye(bits, high, low, delay):
    time = np.arange(0, (len(bits) + 3) * sweep.UI, 5e-12)
    index = np.clip(((time - delay) // sweep.UI).astype(int), 0, len(bits) - 1)
    levels = np.where(np.array(bits)[index] == 1, high, low)
    return time, levels


def test_eye_height_known_answer():
    bits = measure.prbs7(127)
    time, signal = square_eye(bits, 0.12, -0.05, 130e-12)
    height, phase = sweep.eye_height(time, signal, bits, 0)
    assert height == pytest.approx(0.17, abs=1e-9)
    assert 130e-12 <= phase <= 130e-12 + sweep.UI


def test_eye_height_closed_is_negative():
    bits = measure.prbs7(127)
    time, signal = square_eye(bits, -0.05, 0.12, 0.0)
    height, _ = sweep.eye_height(time, signal, bits, 0)
    assert height == pytest.approx(-0.17, abs=1e-9)


def test_eye_height_needs_both_values():
    time, signal = square_eye([1] * 20, 0.1, -0.1, 0.0)
    with pytest.raises(sweep.SweepError):
        sweep.eye_height(time, signal, [1] * 20, 0)


# CHOICE
def test_choose_most_bandwidth_inside_window_both_orders():
    rows = [{"eye_mv": 160.0, "bw_ghz": 2.0}, {"eye_mv": 200.0, "bw_ghz": 3.0}, {"eye_mv": 300.0, "bw_ghz": 9.0}]
    assert sweep.choose(rows)["bw_ghz"] == 3.0
    assert sweep.choose(rows[::-1])["bw_ghz"] == 3.0


def test_choose_none_inside_window():
    assert sweep.choose([{"eye_mv": 50.0, "bw_ghz": 5.0}]) is None


def test_mim_capacitance():
    assert sweep.mim_ff(9.0) == pytest.approx(2.0 * 81 + 0.19 * 36)
    assert sweep.mim_ff(18.0) > 3.9 * sweep.mim_ff(9.0) - 1
