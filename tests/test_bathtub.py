import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from batwire import bathtub, model

SYNTHETIC = Path(__file__).resolve().parent / "cases" / "model_synthetic.json"
SAMPLES = 401
DT = 10e-12
UI = 500e-12
NOISE = 1e-3                                  # noise_rms of the synthetic corner
SA_MIN = 2e-3                                 # sa_min_input of the synthetic corner
JITTER = math.hypot(0.5e-9 * 10e-3, 5e-12)    # strobe jitter that the model assumes at code 0


@pytest.fixture(scope="module")
def corner():
    return model.load_corner(SYNTHETIC)


def ideal(corner, fall_skew=20e-12, shift=0.0):
    """The synthetic corner with ideal steps, no crosstalk and the levels moved by shift, so every level is exact."""
    step = np.full(SAMPLES, 0.2)
    zero = np.zeros(SAMPLES)
    return dataclasses.replace(
        corner,
        level_low=-0.1 + shift, level_high=0.1 + shift,
        step_rise=step, step_fall=-step,
        xtalk_rise=(zero, zero), xtalk_fall=(zero, zero),
        delay_fall_normal=corner.delay_rise_normal + fall_skew,
    )


def q_inverse(probability):
    """Gaussian tail Q^-1 by bisection."""
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ERROR PROBABILITY
def test_error_probability_of_known_margins():
    assert bathtub.error_probability([0.0], 1e-3)[0] == pytest.approx(0.5)
    assert bathtub.error_probability([1e-3], 1e-3)[0] == pytest.approx(0.158655, rel=1e-4)
    assert bathtub.error_probability([-1e-3], 1e-3)[0] == pytest.approx(1 - 0.158655, rel=1e-4)
    assert list(bathtub.error_probability([-1e-6, 0.0, 1e-6], 0.0)) == [1.0, 1.0, 0.0]


def test_kernel_is_normalised_and_as_wide_as_its_sigma():
    kernel = bathtub.gaussian_kernel(10e-12, 1e-12)
    offsets = (np.arange(kernel.size) - kernel.size // 2) * 1e-12
    assert kernel.sum() == pytest.approx(1.0)
    assert math.sqrt(np.sum(kernel * offsets ** 2)) == pytest.approx(10e-12, rel=0.01)
    assert list(bathtub.gaussian_kernel(0.0, 1e-12)) == [1.0]


@pytest.mark.parametrize("ber, expected", [
    ([1.0, 1e-3, 1e-20, 1e-20, 1e-3, 1.0], (1 + 9 / 17, 4 - 9 / 17)),
    ([1e-20, 1e-20, 1e-3], (0.0, 2 - 9 / 17)),
])
def test_open_span_interpolates_its_ends_in_log_ber(ber, expected):
    span = bathtub.open_span(np.arange(len(ber), dtype=float), ber, 1e-12)
    assert (span.low, span.high) == pytest.approx(expected)


@pytest.mark.parametrize("ber, expected", [
    ([1.0, 1e-14, 1.0, 1e-20, 1e-20, 1.0], 3.5),
    ([1.0, 1e-20, 1e-20, 1.0, 1e-14, 1.0], 1.5),
])
def test_open_span_takes_the_deeper_of_two_valleys_in_either_order(ber, expected):
    assert bathtub.open_span(np.arange(len(ber), dtype=float), ber, 1e-12).centre == pytest.approx(expected)


def test_open_span_of_a_closed_scan_is_none():
    assert bathtub.open_span([0.0, 1.0, 2.0], [0.1, 1e-9, 0.1], 1e-12) is None


# TIMING BATHTUB
@pytest.mark.parametrize("fall_skew, centre", [(20e-12, -10e-12), (-20e-12, 10e-12)])
def test_timing_bathtub_of_an_ideal_eye(corner, fall_skew, centre):
    result = bathtub.timing_bathtub(ideal(corner, fall_skew), model.Codes(0))
    span = result["span"]

    # SA a is open for +-250 ps and SA b 20 ps off that, so about a quarter of the bits err just outside
    # the common window, and the jitter then takes Q^-1(4e-12) sigmas off each end.
    expected = (2 * UI / 2 - abs(fall_skew) - 2 * q_inverse(4e-12) * JITTER) / UI
    assert result["jitter_rms"] == pytest.approx(JITTER)
    assert span.width / UI == pytest.approx(expected, abs=0.01)
    assert span.centre == pytest.approx(centre, abs=1.5e-12)
    assert result["ber"].min() < 1e-20
    assert result["ber"][0] > 0.3 and result["ber"][-1] > 0.3


def test_timing_bathtub_without_jitter_is_the_noise_limited_eye(corner):
    result = bathtub.timing_bathtub(ideal(corner), model.Codes(0), jitter_rms=0.0)
    assert result["span"].width == pytest.approx(UI - 20e-12, abs=2.5e-12)


def test_timing_bathtub_at_half_rate_uses_the_half_delays(corner):
    # Code 5 delays the edges 200 ps with half set and 50 ps without.
    result = bathtub.timing_bathtub(ideal(corner), model.Codes(5, half=True), ui=1e-9, jitter_rms=0.0)
    assert result["span"].width == pytest.approx(1e-9 - 20e-12, abs=2.5e-12)
    assert result["span"].centre == pytest.approx(-210e-12, abs=1.5e-12)


def test_timing_bathtub_agrees_with_the_models_eye_width_on_an_ideal_eye(corner):
    moved = ideal(corner)
    width = model.eye_width(moved, model.Codes(0), phases=np.arange(-500e-12, 500e-12 + 1e-15, 2e-12))["width_ui"]
    assert bathtub.timing_bathtub(moved, model.Codes(0))["span"].width / UI == pytest.approx(width, abs=0.015)


def test_timing_bathtub_of_the_synthetic_corner(corner):
    result = bathtub.timing_bathtub(corner, model.Codes(9))
    quiet = bathtub.timing_bathtub(corner, model.Codes(9), jitter_rms=0.0)
    assert 0 < result["span"].width < quiet["span"].width < UI
    assert result["bits"] == 2 * 127


def test_closed_eye_has_no_span(corner):
    result = bathtub.timing_bathtub(corner, model.Codes(9, trim_a=31, trim_b=31))
    assert result["span"] is None


# THRESHOLD BATHTUB
@pytest.mark.parametrize("shift, codes_a, codes_b", [(50e-3, (8, 31), (10, 31)), (-50e-3, (0, 24), (0, 22))])
def test_threshold_bathtub_of_an_ideal_eye(corner, shift, codes_a, codes_b):
    result = bathtub.threshold_bathtub(ideal(corner, shift=shift), model.Codes(0))

    # Only the zeros (or only the ones), half the bits of a side, err just past each end of the eye.
    inside = SA_MIN + q_inverse(2e-12) * NOISE
    for side, codes in (("a", codes_a), ("b", codes_b)):
        span = result[side]["span"]
        assert span.low == pytest.approx(-0.1 + shift + inside, abs=0.3e-3)
        assert span.high == pytest.approx(0.1 + shift - inside, abs=0.3e-3)
        assert (result[side]["codes"][0], result[side]["codes"][-1]) == codes
    assert result["a"]["stored"] == pytest.approx(0.0) and result["b"]["stored"] == pytest.approx(0.0)


def test_threshold_bathtub_keeps_each_sides_own_table(corner):
    result = bathtub.threshold_bathtub(ideal(corner), model.Codes(0, trim_a=20, trim_b=12))
    assert result["a"]["stored"] == pytest.approx(0.02)
    assert result["b"]["stored"] == pytest.approx(-0.024)


# STORED CODES
LOG = """char_cpu_seconds = 426.2
training_us = 19.994
bit0_code = 15
bit0_half = 1
bit0_trim_a = 17
bit0_trim_b = 16
bit0_code_1g = 25
bit0_half_1g = 1
bit0_trim_a_1g = 14
bit0_trim_b_1g = 18
"""


def test_codes_are_read_for_each_rate(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    assert bathtub.read_codes(log) == model.Codes(15, True, 17, 16)
    assert bathtub.read_codes(log, "half") == model.Codes(25, True, 14, 18)


@pytest.mark.parametrize("text", [
    LOG.replace("bit0_trim_b = 16\n", ""),
    LOG.replace("bit0_code = 15", "bit0_code = x"),
    LOG.replace("bit0_code = 15", "bit0_code = 64"),
    LOG + "bit0_code = 16\n",
    "",
])
def test_missing_or_garbled_codes_fail(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        bathtub.read_codes(log)


# COMMAND
def test_command_prints_and_plots(tmp_path, capsys):
    log = tmp_path / "command.log"
    log.write_text(LOG.replace("bit0_code = 15", "bit0_code = 9").replace("bit0_half = 1", "bit0_half = 0"))
    png = tmp_path / "bathtub.png"
    assert bathtub.main([str(SYNTHETIC), "--model-log", str(log), "--plot", str(png), "--source", "synthetic"]) == 0
    printed = capsys.readouterr().out
    assert "codes = 9, half 0, trims 17 and 16" in printed
    assert "timing_ber_at_code = 1e-30" in printed
    assert "timing_open_ui = " in printed and "trim_open_a = " in printed and "drift_margin_mv = " in printed
    assert png.stat().st_size > 10_000


@pytest.mark.parametrize("corner_text", [None, "{", '{"corner": "synthetic"}'])
def test_command_fails_on_a_missing_or_garbled_corner(tmp_path, capsys, corner_text):
    path = tmp_path / "corner.json"
    if corner_text is not None:
        path.write_text(corner_text)
    assert bathtub.main([str(path), "--codes", "9", "0", "16", "16"]) == 1
    assert "bathtub failed" in capsys.readouterr().err


def test_command_fails_on_codes_out_of_range(capsys):
    assert bathtub.main([str(SYNTHETIC), "--codes", "9", "0", "32", "16"]) == 1
    assert "bathtub failed" in capsys.readouterr().err
