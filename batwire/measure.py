import math
import numbers

import numpy as np


# INPUT CHECKS
def _bits(name, sequence):
    if sequence is None:
        raise ValueError(f"{name} is missing")
    if isinstance(sequence, (str, bytes)):
        raise ValueError(f"{name} must be a sequence of 0 and 1, not text")
    values = list(sequence)
    if not values:
        raise ValueError(f"{name} is empty")
    for index, value in enumerate(values):
        numeric = isinstance(value, (numbers.Number, np.bool_)) and not isinstance(value, (str, bytes))
        if not numeric or value not in (0, 1):
            raise ValueError(f"{name}[{index}] is {value!r}, not 0 or 1")
    return [int(value) for value in values]


def _numbers(name, sequence):
    if sequence is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(sequence, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        first = int(np.argmin(np.isfinite(array)))
        raise ValueError(f"{name} holds a NaN or infinite value at index {first}")
    return array


def _number(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (str, bytes, bool)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return float(value)


def _waveform(times, values, values_name="values"):
    times = _numbers("times", times)
    values = _numbers(values_name, values)
    if times.size != values.size:
        raise ValueError(f"times has {times.size} points but {values_name} has {values.size}")
    if times.size < 2:
        raise ValueError("a waveform needs at least two points")
    steps = np.diff(times)
    if np.any(steps <= 0):
        raise ValueError(f"times is not strictly increasing at index {int(np.argmax(steps <= 0)) + 1}")
    return times, values


# BIT SEQUENCES
def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as count bits, each the feedback bit shifted into the register."""
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count <= 0:
        raise ValueError(f"count is {count!r}, not a positive integer")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or not 0 < seed < 128:
        raise ValueError(f"seed is {seed!r}, not a non-zero 7-bit integer")

    state = int(seed)
    bits = []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(feedback)
    return bits


def frame(received, preamble):
    """Index just after the one exact occurrence of preamble in received."""
    received = _bits("received", received)
    preamble = _bits("preamble", preamble)
    if len(preamble) > len(received):
        raise ValueError(f"preamble ({len(preamble)} bits) is longer than received ({len(received)} bits)")

    found = [start for start in range(len(received) - len(preamble) + 1)
             if received[start:start + len(preamble)] == preamble]
    if not found:
        raise ValueError("preamble does not occur in received")
    if len(found) > 1:
        raise ValueError(f"preamble occurs {len(found)} times in received, at {found}")
    return found[0] + len(preamble)


def compare_bits(sent, received):
    """(errors, compared) over two sequences of equal length."""
    sent = _bits("sent", sent)
    received = _bits("received", received)
    if len(sent) != len(received):
        raise ValueError(f"sent has {len(sent)} bits but received has {len(received)}")
    errors = sum(1 for a, b in zip(sent, received) if a != b)
    return errors, len(sent)


# WAVEFORMS
def sample(times, values, at):
    """Linear interpolation of the waveform at one instant (float) or several (array)."""
    times, values = _waveform(times, values)
    scalar = np.ndim(at) == 0
    instants = _numbers("at", np.atleast_1d(at) if at is not None else None)
    outside = (instants < times[0]) | (instants > times[-1])
    if np.any(outside):
        first = float(instants[np.argmax(outside)])
        raise ValueError(f"instant {first:g} lies outside the waveform ({times[0]:g} to {times[-1]:g})")
    result = np.interp(instants, times, values)
    return float(result[0]) if scalar else result


def eye_height(samples, bits):
    """(height, centre): the lowest sample of a 1 less the highest of a 0, and their midpoint."""
    samples = _numbers("samples", samples)
    bits = np.asarray(_bits("bits", bits))
    if samples.size != bits.size:
        raise ValueError(f"samples has {samples.size} values but bits has {bits.size}")
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise ValueError("an eye needs both 0 and 1 bits")
    lowest_one = float(np.min(samples[bits == 1]))
    highest_zero = float(np.max(samples[bits == 0]))
    return lowest_one - highest_zero, (lowest_one + highest_zero) / 2


def side_eyes(samples, bits, sides, names=("a", "b")):
    """{side: (height, centre)} of the samples that each named side's strobe edges took.

    Every sample names its side, and every named side must have samples with both bit values, so
    an amplifier whose clock never reached the payload fails rather than leaving the other's eye.
    """
    samples = _numbers("samples", samples)
    bits = np.asarray(_bits("bits", bits))
    if sides is None or isinstance(sides, (str, bytes)):
        raise ValueError("sides must be a sequence with one side name a sample")
    sides = np.asarray(list(sides), dtype=object)
    if not samples.size == bits.size == sides.size:
        raise ValueError(f"samples, bits and sides hold {samples.size}, {bits.size} and {sides.size} values")
    if not names:
        raise ValueError("no side is named")
    unknown = sorted({str(side) for side in sides} - set(names))
    if unknown:
        raise ValueError(f"samples of unknown sides {', '.join(unknown)}")
    eyes = {}
    for name in names:
        taken = sides == name
        if not np.any(taken):
            raise ValueError(f"no sample at side {name}'s edges")
        eyes[name] = eye_height(samples[taken], bits[taken])
    return eyes


def worse_eye(eyes):
    """(side, height, centre) of the lower eye among {side: (height, centre)}; the first listed on a tie."""
    if not eyes:
        raise ValueError("no eye to compare")
    checked = {side: (_number(f"height of {side}", pair[0]), _number(f"centre of {side}", pair[1]))
               for side, pair in eyes.items()}
    side = min(checked, key=lambda name: checked[name][0])
    return side, *checked[side]


def eye_scan(times, values, bits, first_centre, ui, phases):
    """Eye height at each phase offset from the centres first_centre + k * ui, one per bit."""
    times, values = _waveform(times, values)
    bits = _bits("bits", bits)
    first_centre = _number("first_centre", first_centre)
    ui = _number("ui", ui)
    if ui <= 0:
        raise ValueError(f"ui is {ui:g}, not positive")
    phases = _numbers("phases", phases)

    centres = first_centre + ui * np.arange(len(bits))
    return [eye_height(sample(times, values, centres + phase), bits)[0] for phase in phases]


def eye_width(phases, heights, ui):
    """(width in UI, clipped) of the open span of phases around the best phase.

    The span holds the phases with a positive height that are contiguous with the best one, and its
    ends are found by linear interpolation of the zero crossings. clipped is True when the span
    reaches either end of the scan, and the width is then only a lower bound. A scan with no
    positive height raises ValueError, because the eye has no width to measure.
    """
    phases = _numbers("phases", phases)
    heights = _numbers("heights", heights)
    ui = _number("ui", ui)
    if ui <= 0:
        raise ValueError(f"ui is {ui:g}, not positive")
    if phases.size != heights.size:
        raise ValueError(f"phases has {phases.size} values but heights has {heights.size}")
    if phases.size < 2:
        raise ValueError("an eye scan needs at least two phases")
    if np.any(np.diff(phases) <= 0):
        raise ValueError("phases are not strictly increasing")

    best = int(np.argmax(heights))
    if heights[best] <= 0:
        raise ValueError(f"the eye is closed at every phase scanned (best height {heights[best]:g})")

    # Walk out to the last open phase on each side
    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < phases.size - 1 and heights[right + 1] > 0:
        right += 1

    def crossing(outside, inside):
        fraction = heights[outside] / (heights[outside] - heights[inside])
        return phases[outside] + fraction * (phases[inside] - phases[outside])

    clipped = left == 0 or right == phases.size - 1
    start = phases[0] if left == 0 else crossing(left - 1, left)
    stop = phases[-1] if right == phases.size - 1 else crossing(right + 1, right)
    return float((stop - start) / ui), clipped


# SUPPLY ENERGY
def energy(times, current, volts, start, stop):
    """Energy in joules drawn from a supply between start and stop.

    current is positive when drawn from the supply (the negative of ngspice's i(vsource)). volts is
    the supply voltage, either one number or a waveform on the same time points.
    """
    times, current = _waveform(times, current, "current")
    if np.ndim(volts) == 0:
        volts = np.full(times.size, _number("volts", volts))
    else:
        volts = _numbers("volts", volts)
        if volts.size != times.size:
            raise ValueError(f"volts has {volts.size} points but times has {times.size}")
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise ValueError(f"the window from {start:g} to {stop:g} is empty")
    if start < times[0] or stop > times[-1]:
        raise ValueError(f"the window from {start:g} to {stop:g} lies outside the waveform "
                         f"({times[0]:g} to {times[-1]:g})")

    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    power = np.interp(grid, times, volts * current)
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)))


def energy_per_bit(energy_joules, bits):
    """Energy per bit in pJ."""
    energy_joules = _number("energy_joules", energy_joules)
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral) or bits <= 0:
        raise ValueError(f"bits is {bits!r}, not a positive integer")
    if energy_joules <= 0:
        raise ValueError(f"energy is {energy_joules:g} J; a supply that delivers no energy points to a "
                         "wrong probe or sign")
    return energy_joules / bits * 1e12
