import re
from pathlib import Path

import numpy as np
import pytest

from batwire import calibration

ROOT = Path(__file__).resolve().parent.parent
STEP = 5e-3
LINEAR = (np.arange(calibration.TRIMS) - 16) * STEP     # threshold of code k, in V


def linear_search(offset_a, offset_b=0.0):
    return calibration.search(calibration.threshold_source(LINEAR, LINEAR, offset_a, offset_b))


# KNOWN THRESHOLDS
def test_known_offset_gives_known_code_and_order_of_trials():
    # A one while the threshold plus 12.3 mV lies below zero, so code 13 is the last that decides 1.
    result = linear_search(12.3e-3)
    assert result.trim_a == 13
    assert [step.trim_a for step in result.steps] == [16, 8, 12, 14, 13, 13]
    assert [step.ones_a for step in result.steps] == [0, 16, 16, 0, 16, 16]
    assert not result.failed


def test_sign_of_offset_moves_the_code_the_other_way():
    assert linear_search(-12.3e-3).trim_a == 18
    assert linear_search(12.3e-3).trim_a == 13


def test_sides_are_searched_apart():
    result = linear_search(12.3e-3, -31e-3)
    assert (result.trim_a, result.trim_b) == (13, 22)
    result = linear_search(-31e-3, 12.3e-3)
    assert (result.trim_a, result.trim_b) == (22, 13)


def test_residual_is_the_last_step_below_zero():
    for offset in np.linspace(-0.07, 0.07, 57):
        result = linear_search(offset)
        assert -STEP - 1e-12 <= LINEAR[result.trim_a] + offset < 0
        assert not result.failed


def residuals(in_use, cal, offsets):
    """In-use threshold plus offset at the code that the search finds on the calibration table."""
    found = []
    for offset in offsets:
        result = calibration.search(calibration.threshold_source(cal, cal, offset, offset))
        assert not result.failed
        found.append(in_use[result.trim_a] + offset)
    return np.array(found)


def test_half_step_in_use_centres_the_residual():
    # rx_sa's half unit is off while cal is high, so the search runs on a table half a step
    # below the one in use.
    offsets = np.linspace(-40e-3, 40e-3, 161)
    centred = residuals(LINEAR + STEP / 2, LINEAR, offsets)
    assert centred.min() > -STEP / 2 - 1e-9 and centred.max() <= STEP / 2 + 1e-9
    assert centred.min() < -0.4 * STEP and centred.max() > 0.4 * STEP
    below = residuals(LINEAR, LINEAR, offsets)
    assert below.min() > -STEP - 1e-9 and below.max() <= 1e-9
    swapped = residuals(LINEAR, LINEAR + STEP / 2, offsets)
    assert swapped.min() < -STEP


def test_start_code_and_six_measurements():
    steps = linear_search(0.0).steps
    assert len(steps) == 6
    assert (steps[0].trim_a, steps[0].trim_b) == (16, 16)


# MAJORITY AND TIES
def test_tie_clears_the_bit_under_test():
    counts = iter([(8, 9), (16, 16), (16, 16), (16, 16), (16, 16), (16, 16)])
    result = calibration.search(lambda a, b: next(counts))
    assert result.steps[1].trim_a == 8
    assert result.steps[1].trim_b == 24


def test_majority_is_strict_at_every_count():
    assert not calibration.wants_higher(8, 16)
    assert calibration.wants_higher(9, 16)
    assert not calibration.wants_higher(7, 16)
    assert not calibration.wants_higher(2, 4)
    assert calibration.wants_higher(3, 4)


def test_sense_of_the_trim_reverses_the_search():
    source = calibration.threshold_source(LINEAR, LINEAR, 12.3e-3)
    assert calibration.search(source).trim_a == 13
    assert calibration.search(source, raises=False).trim_a != 13


# RANGE ENDS
def test_offset_beyond_the_low_end_fails_at_code_0():
    result = linear_search(0.2)
    assert (result.trim_a, result.failed_a, result.failed_b) == (0, True, False)
    assert result.failed


def test_offset_beyond_the_high_end_fails_at_code_31():
    result = linear_search(0.0, -0.2)
    assert (result.trim_b, result.failed_b, result.failed_a) == (31, True, False)


def test_end_codes_that_cancel_do_not_fail():
    # Code 0 decides 1 only just, and code 31 decides 0 only just.
    low = linear_search(0.0799)
    assert (low.trim_a, low.failed_a) == (0, False)
    high = linear_search(-0.0749)
    assert (high.trim_a, high.failed_a) == (30, False)
    top = linear_search(-0.0751)
    assert (top.trim_a, top.failed_a) == (31, True)


def test_tie_everywhere_fails_at_code_0():
    result = calibration.search(lambda a, b: (8, 8))
    assert (result.trim_a, result.trim_b, result.failed_a, result.failed_b) == (0, 0, True, True)


# GARBLED SOURCES
@pytest.mark.parametrize("answer", [(17, 0), (-1, 0), (1.5, 0), (None, 0), (True, 0), (3,), (1, 2, 3), 5, "16 0"])
def test_garbled_counts_fail(answer):
    with pytest.raises(ValueError):
        calibration.search(lambda a, b: answer)


def test_decisions_must_be_a_count():
    with pytest.raises(ValueError):
        calibration.search(lambda a, b: (0, 0), decisions=0)


# AGREEMENT WITH THE RTL
def test_constants_match_the_rtl():
    text = (ROOT / "rtl" / "bw_train.sv").read_text()
    assert re.search(r"localparam int\s+CAL_COUNT\s*=\s*4\b", text)
    assert re.search(r"TRIM_RAISES_THRESHOLD\s*=\s*1'b1", text)
    assert re.search(r"TRIM_MID:\s*trim\[i\]\[s\] <= 5'd16;", text)
    assert re.search(r"index\s*<= 7'd5;", text)
