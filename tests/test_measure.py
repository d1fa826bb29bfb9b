import math
from pathlib import Path

import numpy as np
import pytest

from batwire import measure

CASES = Path(__file__).resolve().parent / "cases"
NAN = float("nan")


def read_case(name):
    return np.loadtxt(CASES / name, delimiter=",", skiprows=1, ndmin=2)


# PRBS7
def test_prbs7_first_bits_from_all_ones():
    # Shifting 1111111 left with feedback bit6 ^ bit5 gives six zeros before the first one.
    assert measure.prbs7(16) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def test_prbs7_period_balance_and_recurrence():
    bits = measure.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))

    # Period is exactly 127, with no shorter repeat
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))


def test_prbs7_runs():
    text = "".join(map(str, measure.prbs7(254)))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_prbs7_seed_shifts_the_sequence():
    reference = measure.prbs7(254)
    other = measure.prbs7(127, seed=0x01)
    assert other != reference[:127]
    assert any(reference[shift:shift + 127] == other for shift in range(127))


@pytest.mark.parametrize("count, seed", [(0, 0x7F), (-5, 0x7F), (2.5, 0x7F), (None, 0x7F), ("8", 0x7F),
                                         (8, 0), (8, 128), (8, -1), (8, None), (8, 1.0)])
def test_prbs7_rejects(count, seed):
    with pytest.raises(ValueError):
        measure.prbs7(count, seed)


# FRAMING
def test_frame_returns_index_after_preamble():
    received = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0]
    assert measure.frame(received, [1, 0, 0, 1]) == 8
    assert measure.frame(received, [0, 1, 1, 0]) == 4


def test_frame_at_both_ends():
    assert measure.frame([1, 1, 0, 1, 0], [1, 1]) == 2
    assert measure.frame([0, 0, 1, 0, 1, 1], [1, 1]) == 6


def test_frame_of_prbs7_slice():
    bits = measure.prbs7(127)
    preamble = bits[40:50]
    assert measure.frame(bits, preamble) == 50


@pytest.mark.parametrize("received, preamble", [
    ([0, 1, 1, 0, 1, 1], [1, 1]),              # occurs twice
    ([1, 1, 1], [1, 1]),                       # overlapping occurrences
    ([0, 0, 0, 0], [1]),                       # absent
    ([1, 0], [1, 0, 1]),                       # longer than received
    ([], [1]),
    ([0, 1], []),
    (None, [1]),
    ([0, 1, 2], [1]),
    ([0, 1, NAN], [1]),
    ("0110", [1]),
])
def test_frame_rejects(received, preamble):
    with pytest.raises(ValueError):
        measure.frame(received, preamble)


# BIT COMPARISON
def test_compare_bits_counts_errors():
    sent = [1, 0, 1, 1, 0, 0, 1, 0]
    assert measure.compare_bits(sent, sent) == (0, 8)
    assert measure.compare_bits(sent, [1, 1, 1, 1, 0, 0, 0, 0]) == (2, 8)
    assert measure.compare_bits(sent, [1 - bit for bit in sent]) == (8, 8)


def test_compare_bits_accepts_numpy():
    sent = np.array([1, 0, 1, 1])
    assert measure.compare_bits(sent, np.array([1, 0, 0, 1])) == (1, 4)


@pytest.mark.parametrize("sent, received", [
    ([1, 0, 1], [1, 0]),
    ([1, 0], [1, 0, 1]),
    ([], []),
    (None, [1]),
    ([1, 0], None),
    ([1, 2], [1, 0]),
    ([1, 0], [1, -1]),
    ([1, 0.5], [1, 0]),
    ([1, NAN], [1, 0]),
    (["1", "0"], [1, 0]),
])
def test_compare_bits_rejects(sent, received):
    with pytest.raises(ValueError):
        measure.compare_bits(sent, received)


def test_compare_bits_rejects_garbled_case():
    data = read_case("eye_levels_garbled.csv")
    with pytest.raises(ValueError):
        measure.compare_bits(data[:, 0], [1, 0, 0, 1])


# SAMPLING
def test_sample_interpolates():
    times = [0.0, 1e-9, 2e-9, 4e-9]
    values = [0.0, 1.0, -1.0, 0.5]
    assert measure.sample(times, values, 0.25e-9) == pytest.approx(0.25)
    assert measure.sample(times, values, 1.5e-9) == pytest.approx(0.0)
    assert measure.sample(times, values, 1.75e-9) == pytest.approx(-0.5)
    assert measure.sample(times, values, 3e-9) == pytest.approx(-0.25)
    assert measure.sample(times, values, 4e-9) == pytest.approx(0.5)
    assert list(measure.sample(times, values, [0.0, 2e-9, 3.5e-9])) == pytest.approx([0.0, -1.0, 0.125])


def test_sample_returns_float_for_one_instant():
    assert isinstance(measure.sample([0, 1], [0, 2], 0.5), float)


@pytest.mark.parametrize("times, values, at", [
    ([0, 2, 1], [0, 1, 2], 0.5),               # unsorted
    ([0, 1, 1], [0, 1, 2], 0.5),               # repeated instant
    ([0, 1, 2], [0, 1], 0.5),                  # unequal lengths
    ([0, 1, 2], [0, NAN, 2], 0.5),
    ([0, NAN, 2], [0, 1, 2], 0.5),
    ([0, 1, 2], [0, 1, 2], NAN),
    ([0, 1, 2], [0, 1, 2], -0.1),              # before the waveform
    ([0, 1, 2], [0, 1, 2], [1.0, 2.1]),        # after the waveform
    ([], [], 0.0),
    ([0], [1], 0.0),
    (None, [0, 1], 0.5),
    ([0, 1], None, 0.5),
    ([0, 1], [0, 1], None),
    ([0, 1], [0, 1], []),
    ([0, 1], ["a", "b"], 0.5),
])
def test_sample_rejects(times, values, at):
    with pytest.raises(ValueError):
        measure.sample(times, values, at)


# EYE HEIGHT
def test_eye_height_of_case():
    data = read_case("eye_levels.csv")
    bits, volts = data[:, 0], data[:, 1]
    height, centre = measure.eye_height(volts, bits)
    assert height == pytest.approx(0.71 - 0.35)
    assert centre == pytest.approx((0.71 + 0.35) / 2)

    # Same answer with the worst values met in the other order
    height, centre = measure.eye_height(volts[::-1], bits[::-1])
    assert height == pytest.approx(0.36)
    assert centre == pytest.approx(0.53)


def test_eye_height_closed_is_negative():
    data = read_case("eye_levels.csv")
    bits, volts = data[:, 0], data[:, 1]
    height, centre = measure.eye_height(volts, 1 - bits)
    assert height == pytest.approx(0.18 - 0.95)
    assert centre == pytest.approx((0.18 + 0.95) / 2)


def test_eye_height_one_overlapping_sample():
    assert measure.eye_height([0.9, 0.1, 0.4, 0.45], [1, 0, 1, 0]) == pytest.approx((-0.05, 0.425))
    assert measure.eye_height([0.45, 0.4, 0.1, 0.9], [0, 1, 0, 1]) == pytest.approx((-0.05, 0.425))


@pytest.mark.parametrize("samples, bits", [
    ([0.9, 0.8], [1, 1]),                      # no zero
    ([0.1, 0.2], [0, 0]),                      # no one
    ([0.9, 0.1, 0.5], [1, 0]),
    ([], []),
    (None, [1, 0]),
    ([0.9, NAN], [1, 0]),
    ([0.9, 0.1], [1, 3]),
    ([0.9, 0.1], None),
])
def test_eye_height_rejects(samples, bits):
    with pytest.raises(ValueError):
        measure.eye_height(samples, bits)


def test_eye_height_rejects_garbled_case():
    data = read_case("eye_levels_garbled.csv")
    with pytest.raises(ValueError):
        measure.eye_height(data[:, 1], data[:, 0])


# EYES OF THE TWO AMPLIFIERS
def read_side_case(name):
    import csv
    with open(CASES / name, newline="") as stream:
        rows = list(csv.DictReader(stream))
    return [row["side"] for row in rows], [int(row["bit"]) for row in rows], [float(row["volts"]) for row in rows]


def test_side_eyes_of_case():
    sides, bits, volts = read_side_case("side_eye_samples.csv")
    eyes = measure.side_eyes(volts, bits, sides)
    assert eyes["a"] == pytest.approx((0.75 - 0.60, (0.75 + 0.60) / 2))
    assert eyes["b"] == pytest.approx((0.58 - 0.38, (0.58 + 0.38) / 2))
    # Pooled, the two amplifiers' samples would close the eye that each of them sees open
    assert measure.eye_height(volts, bits)[0] == pytest.approx(0.58 - 0.60)


def test_worse_eye_is_picked_in_either_order():
    sides, bits, volts = read_side_case("side_eye_samples.csv")
    assert measure.worse_eye(measure.side_eyes(volts, bits, sides)) == pytest.approx(("a", 0.15, 0.675))
    swapped = ["b" if side == "a" else "a" for side in sides]
    assert measure.worse_eye(measure.side_eyes(volts, bits, swapped)) == pytest.approx(("b", 0.15, 0.675))
    assert measure.worse_eye({"b": (0.2, 0.0), "a": (0.1, 0.01)}) == ("a", 0.1, 0.01)
    assert measure.worse_eye({"a": (0.2, 0.0), "b": (0.1, 0.01)}) == ("b", 0.1, 0.01)
    assert measure.worse_eye({"a": (-0.02, 0.0), "b": (0.1, 0.01)})[0] == "a"


def test_side_eyes_need_every_side():
    sides, bits, volts = read_side_case("side_eye_samples.csv")
    only_a = [k for k, side in enumerate(sides) if side == "a"]
    with pytest.raises(ValueError, match="side b"):
        measure.side_eyes([volts[k] for k in only_a], [bits[k] for k in only_a], ["a"] * len(only_a))


@pytest.mark.parametrize("samples, bits, sides", [
    ([0.8, 0.2, 0.7], [1, 0, 1], ["a", "b", "b"]),           # side a has no zero
    ([0.8, 0.2, 0.7, 0.1], [1, 0, 1, 0], ["a", "a", "b"]),   # one side too few
    ([0.8, 0.2, 0.7, 0.1], [1, 0, 1, 0], ["a", "a", "b", "c"]),
    ([0.8, 0.2, 0.7, 0.1], [1, 0, 1, 0], "aabb"),
    ([0.8, 0.2, 0.7, 0.1], [1, 0, 1, 0], None),
    ([0.8, NAN, 0.7, 0.1], [1, 0, 1, 0], ["a", "a", "b", "b"]),
    ([], [], []),
])
def test_side_eyes_reject(samples, bits, sides):
    with pytest.raises(ValueError):
        measure.side_eyes(samples, bits, sides)


def test_side_eyes_reject_garbled_case():
    with pytest.raises(ValueError):
        sides, bits, volts = read_side_case("side_eye_samples_garbled.csv")
        measure.side_eyes(volts, bits, sides)


@pytest.mark.parametrize("eyes", [{}, {"a": (NAN, 0.0), "b": (0.1, 0.0)}, {"a": ("tall", 0.0)}])
def test_worse_eye_rejects(eyes):
    with pytest.raises(ValueError):
        measure.worse_eye(eyes)


# EYE SCAN AND WIDTH
UI = 500e-12
EDGE = 200e-12
BITS = [0, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1]


def trapezoid_waveform(bits, early_edge=None, early_by=0.0, reverse=False):
    """Bits centred at k * UI with 200 ps edges at the bit boundaries.

    The edge after bit early_edge is moved early_by seconds earlier. reverse mirrors the waveform in
    time about the middle of the bits.
    """
    knots = [(-UI, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        boundary = (index - 0.5) * UI - (early_by if index - 1 == early_edge else 0.0)
        knots += [(boundary - EDGE / 2, bits[index - 1]), (boundary + EDGE / 2, bits[index])]
    knots.append((len(bits) * UI, bits[-1]))
    times = np.array([knot[0] for knot in knots])
    values = np.array([float(knot[1]) for knot in knots])
    if reverse:
        times = (len(bits) - 1) * UI - times[::-1]
        values = values[::-1]
    return times, values


def test_eye_scan_of_clean_trapezoid():
    times, values = trapezoid_waveform(BITS)
    phases = np.array([-260, -250, -200, -150, 0, 150, 200, 250, 260]) * 1e-12
    heights = measure.eye_scan(times, values, BITS, 0.0, UI, phases)
    # Flat for 150 ps each side, then both rails move 1/200 ps towards each other
    assert heights == pytest.approx([-0.1, 0.0, 0.5, 1.0, 1.0, 1.0, 0.5, 0.0, -0.1], abs=1e-9)


def test_eye_scan_follows_first_centre():
    times, values = trapezoid_waveform(BITS)
    shifted = times + 80e-12
    heights = measure.eye_scan(shifted, values, BITS, 80e-12, UI, [-200e-12, 0.0, 200e-12])
    assert heights == pytest.approx([0.5, 1.0, 0.5], abs=1e-9)
    heights = measure.eye_scan(shifted, values, BITS, 0.0, UI, [-200e-12, 0.0, 200e-12])
    assert heights == pytest.approx([-0.3, 1.0, 1.0], abs=1e-9)


def test_eye_width_with_one_early_edge():
    # The 1-to-0 edge after bit 3 comes 80 ps early, which closes the right side at +210 ps.
    times, values = trapezoid_waveform(BITS, early_edge=3, early_by=80e-12)
    phases = np.arange(-300, 301, 10) * 1e-12
    heights = measure.eye_scan(times, values, BITS, 0.0, UI, phases)
    width, clipped = measure.eye_width(phases, heights, UI)
    assert width == pytest.approx((210 + 250) / 500, abs=1e-6)
    assert not clipped

    # The mirror image puts the early edge on the left
    times, values = trapezoid_waveform(BITS, early_edge=3, early_by=80e-12, reverse=True)
    heights = measure.eye_scan(times, values, BITS[::-1], 0.0, UI, phases)
    assert heights[0] < 0 and heights[-1] < 0
    width, clipped = measure.eye_width(phases, heights, UI)
    assert width == pytest.approx(0.92, abs=1e-6)
    assert not clipped


def test_eye_width_interpolates_both_crossings():
    phases = np.arange(-250, 251, 50) * 1e-12
    # Left side falls 0.002 per ps to a crossing at -130 ps, right side 0.004 per ps to +95 ps
    heights = [min(0.3 - 0.002e12 * (20e-12 - p), 0.3 - 0.004e12 * (p - 20e-12)) for p in phases]
    width, clipped = measure.eye_width(phases, heights, UI)
    assert width == pytest.approx(225 / 500, abs=1e-9)
    assert not clipped

    mirrored = heights[::-1]
    width, clipped = measure.eye_width(phases, mirrored, UI)
    assert width == pytest.approx(225 / 500, abs=1e-9)


def test_eye_width_keeps_to_the_best_span():
    phases = np.arange(10) * 10.0
    heights = [0.2, 0.1, -0.1, 0.1, 0.3, 0.5, 0.3, 0.1, -0.3, 0.05]
    width, clipped = measure.eye_width(phases, heights, 100.0)
    # Crossings at 25 (between -0.1 and 0.1) and 72.5 (between 0.1 and -0.3)
    assert width == pytest.approx((72.5 - 25.0) / 100.0)
    assert not clipped

    width, clipped = measure.eye_width(phases, heights[::-1], 100.0)
    assert width == pytest.approx(0.475)


def test_eye_width_flags_span_at_scan_end():
    phases = [0.0, 10.0, 20.0, 30.0]
    width, clipped = measure.eye_width(phases, [0.4, 0.3, 0.1, -0.1], 100.0)
    assert clipped
    assert width == pytest.approx(0.25)

    width, clipped = measure.eye_width(phases, [-0.1, 0.1, 0.3, 0.4], 100.0)
    assert clipped
    assert width == pytest.approx(0.25)


@pytest.mark.parametrize("phases, heights, ui", [
    ([0, 10, 20], [-0.1, -0.2, 0.0], 100.0),   # closed everywhere
    ([0, 20, 10], [0.1, 0.2, 0.1], 100.0),     # phases not increasing
    ([0, 10, 10], [0.1, 0.2, 0.1], 100.0),
    ([0, 10, 20], [0.1, 0.2], 100.0),
    ([0, 10, 20], [0.1, NAN, 0.1], 100.0),
    ([0, 10, 20], [0.1, 0.2, 0.1], 0.0),
    ([0, 10, 20], [0.1, 0.2, 0.1], -100.0),
    ([0, 10, 20], [0.1, 0.2, 0.1], None),
    ([10], [0.1], 100.0),
    ([], [], 100.0),
    (None, [0.1], 100.0),
])
def test_eye_width_rejects(phases, heights, ui):
    with pytest.raises(ValueError):
        measure.eye_width(phases, heights, ui)


def test_eye_scan_rejects():
    times, values = trapezoid_waveform(BITS)
    with pytest.raises(ValueError):
        measure.eye_scan(times, values, BITS, 0.0, UI, [-600e-12])      # before the waveform
    with pytest.raises(ValueError):
        measure.eye_scan(times, values, BITS + [1], 0.0, UI, [10e-12])  # a bit past its end
    with pytest.raises(ValueError):
        measure.eye_scan(times, values, BITS, 0.0, -UI, [0.0])
    with pytest.raises(ValueError):
        measure.eye_scan(times, values, BITS, NAN, UI, [0.0])
    with pytest.raises(ValueError):
        measure.eye_scan(times, values, BITS, 0.0, UI, [])
    with pytest.raises(ValueError):
        measure.eye_scan(times[::-1], values, BITS, 0.0, UI, [0.0])
    with pytest.raises(ValueError):
        measure.eye_scan(times, values, [1] * len(BITS), 0.0, UI, [0.0])


# ENERGY
def supply_case():
    data = read_case("supply_current.csv")
    return data[:, 0] * 1e-9, data[:, 1] * 1e-3


def test_energy_of_trapezoid():
    times, current = supply_case()
    # 6 mA ns of charge at 1.8 V
    assert measure.energy(times, current, 1.8, 0.0, 6e-9) == pytest.approx(10.8e-12, rel=1e-9)
    assert measure.energy(times, current, 1.8, 0.5e-9, 3.5e-9) == pytest.approx(9.9e-12, rel=1e-9)
    assert measure.energy(times, current, 1.8, 3.5e-9, 6e-9) == pytest.approx(0.45e-12, rel=1e-9)


def test_energy_window_is_not_symmetric():
    times = np.array([0.0, 1.0, 2.0])
    current = np.array([0.0, 0.0, 2.0])
    assert measure.energy(times, current, 1.0, 0.0, 1.0) == pytest.approx(0.0)
    assert measure.energy(times, current, 1.0, 1.0, 2.0) == pytest.approx(1.0)


def test_energy_with_supply_waveform():
    times, current = supply_case()
    volts = np.array([1.8, 1.8, 1.7, 1.7, 1.8])
    # Current is 2 mA over the 1 to 3 ns stretch where the supply sags linearly to 1.7 V
    expected = 1.8 * 2e-3 * 0.5e-9 + (1.8 + 1.7) / 2 * 2e-3 * 2e-9 + 1.7 * 2e-3 * 0.5e-9
    assert measure.energy(times, current, volts, 0.0, 6e-9) == pytest.approx(expected, rel=1e-9)


def test_energy_sign_follows_current():
    times, current = supply_case()
    assert measure.energy(times, -current, 1.8, 0.0, 6e-9) == pytest.approx(-10.8e-12, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(3e-9, 3e-9), (4e-9, 2e-9), (-1e-9, 2e-9), (1e-9, 7e-9),
                                         (NAN, 2e-9), (None, 2e-9)])
def test_energy_rejects_window(start, stop):
    times, current = supply_case()
    with pytest.raises(ValueError):
        measure.energy(times, current, 1.8, start, stop)


def test_energy_rejects_garbled_waveforms():
    data = read_case("supply_current_unsorted.csv")
    with pytest.raises(ValueError):
        measure.energy(data[:, 0] * 1e-9, data[:, 1] * 1e-3, 1.8, 0.0, 4e-9)

    times, current = supply_case()
    with pytest.raises(ValueError):
        measure.energy(times, current[:-1], 1.8, 0.0, 4e-9)
    with pytest.raises(ValueError):
        measure.energy(times, np.where(times > 2e-9, NAN, current), 1.8, 0.0, 4e-9)
    with pytest.raises(ValueError):
        measure.energy(times, current, NAN, 0.0, 4e-9)
    with pytest.raises(ValueError):
        measure.energy(times, current, [1.8, 1.8], 0.0, 4e-9)
    with pytest.raises(ValueError):
        measure.energy([], [], 1.8, 0.0, 4e-9)
    with pytest.raises(ValueError):
        measure.energy(None, current, 1.8, 0.0, 4e-9)


def test_energy_per_bit():
    assert measure.energy_per_bit(10.8e-12, 8) == pytest.approx(1.35)
    assert measure.energy_per_bit(2e-12, 1) == pytest.approx(2.0)


@pytest.mark.parametrize("energy_joules, bits", [(1e-12, 0), (1e-12, -4), (1e-12, 2.5), (1e-12, None),
                                                 (NAN, 8), (math.inf, 8), (None, 8), (-1e-12, 8),
                                                 (0.0, 8), ("1e-12", 8)])
def test_energy_per_bit_rejects(energy_joules, bits):
    with pytest.raises(ValueError):
        measure.energy_per_bit(energy_joules, bits)
