import json
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import erfc

from batwire import measure

# RATES AND RANGES
UI_FULL = 500e-12           # 2 Gb/s
UI_HALF = 1e-9              # 1 Gb/s
CODES = 64
TRIMS = 32
MID_TRIM = 16

# ASSUMED NOISE AND JITTER
SUPPLY_NOISE_RMS = 10e-3    # receiver supply noise seen by the strobe path
OTHER_JITTER_RMS = 5e-12    # strobe jitter from every source but the supply
Q_BER = 7.0                 # 1e-12

# PATTERNS
NEIGHBOUR_SEEDS = (0x35, 0x4B)   # the transistor lane's neighbour PRBS7 seeds
PRBS_PERIOD = 127
ISOLATED_RUN = 256
CHUNK = 32768               # sampling instants evaluated at once


class ModelDataError(ValueError):
    """Corner data that the model cannot use, named by its key."""


# CORNER DATA
TEXT_KEYS = ("generator", "corner")
NUMBER_KEYS = ("vdd", "temp", "dt", "level_low", "level_high", "sa_min_input", "sa_decision_s", "noise_rms",
               "wake_settle")
LIST_KEYS = {
    "step_rise": None,
    "step_fall": None,
    "delay_rise_normal": CODES,
    "delay_fall_normal": CODES,
    "delay_rise_half": CODES,
    "delay_fall_half": CODES,
    "threshold_a": TRIMS,       # in use, cal low
    "threshold_b": TRIMS,
    "threshold_cal_a": TRIMS,   # calibration, cal high
    "threshold_cal_b": TRIMS,
    "delay_supply_s_per_v": 2,
    "delay_temp_s_per_k": 2,
    "half_fast_lost": CODES,    # share of the strobe edges lost at each code with half set at 2 Gb/s
}
PAIR_KEYS = ("xtalk_rise", "xtalk_fall")
FINAL_TOLERANCE = 0.2       # step finals against the long-run swing


def _text(d, key):
    value = d[key]
    if not isinstance(value, str) or not value.strip():
        raise ModelDataError(f"{key} is {value!r}, not a text")
    return value


def _float(key, value):
    if isinstance(value, (bool, str, bytes)) or not isinstance(value, numbers.Real):
        raise ModelDataError(f"{key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ModelDataError(f"{key} is {value}, not a finite number")
    return float(value)


def _array(key, value, length=None):
    if isinstance(value, (str, bytes, dict)) or not hasattr(value, "__len__"):
        raise ModelDataError(f"{key} is {type(value).__name__}, not a list of numbers")
    values = np.array([_float(f"{key}[{index}]", item) for index, item in enumerate(value)], dtype=float)
    if length is not None and values.size != length:
        raise ModelDataError(f"{key} has {values.size} values, not {length}")
    if values.size < 2:
        raise ModelDataError(f"{key} has {values.size} values, too few for a response")
    return values


@dataclass(frozen=True, eq=False)
class CornerData:
    generator: str
    corner: str
    vdd: float
    temp: float
    dt: float
    level_low: float
    level_high: float
    step_rise: np.ndarray
    step_fall: np.ndarray
    xtalk_rise: tuple       # neighbour 1 (bit - 1), neighbour 2 (bit + 1)
    xtalk_fall: tuple
    delay_rise_normal: np.ndarray
    delay_fall_normal: np.ndarray
    delay_rise_half: np.ndarray
    delay_fall_half: np.ndarray
    threshold_a: np.ndarray
    threshold_b: np.ndarray
    threshold_cal_a: np.ndarray
    threshold_cal_b: np.ndarray
    sa_min_input: float
    sa_decision_s: float
    noise_rms: float
    wake_settle: float      # front end settled after en rises, s
    delay_supply_s_per_v: np.ndarray
    delay_temp_s_per_k: np.ndarray
    half_fast_lost: np.ndarray

    @classmethod
    def from_dict(cls, d):
        if not isinstance(d, dict):
            raise ModelDataError(f"corner data is {type(d).__name__}, not a mapping of keys")
        wanted = (*TEXT_KEYS, *NUMBER_KEYS, *LIST_KEYS, *PAIR_KEYS)
        missing = [key for key in wanted if key not in d]
        if missing:
            raise ModelDataError(f"{missing[0]} is missing" + (f" (and {', '.join(missing[1:])})" if missing[1:] else ""))

        values = {key: _text(d, key) for key in TEXT_KEYS}
        values.update({key: _float(key, d[key]) for key in NUMBER_KEYS})
        values.update({key: _array(key, d[key], length) for key, length in LIST_KEYS.items()})
        for key in PAIR_KEYS:
            pair = d[key]
            if isinstance(pair, (str, bytes, dict)) or not hasattr(pair, "__len__") or len(pair) != 2:
                raise ModelDataError(f"{key} must hold two responses, one for each neighbour")
            values[key] = tuple(_array(f"{key}[{n}]", response) for n, response in enumerate(pair))

        # Physical sense
        for key in ("dt", "vdd", "sa_decision_s"):
            if values[key] <= 0:
                raise ModelDataError(f"{key} is {values[key]:g}, not positive")
        for key in ("noise_rms", "sa_min_input", "wake_settle"):
            if values[key] < 0:
                raise ModelDataError(f"{key} is {values[key]:g}, negative")
        swing = values["level_high"] - values["level_low"]
        if swing <= 0:
            raise ModelDataError(f"level_high ({values['level_high']:g}) is not above level_low ({values['level_low']:g})")
        if values["step_rise"].size != values["step_fall"].size:
            raise ModelDataError(f"step_fall has {values['step_fall'].size} values but step_rise has {values['step_rise'].size}")
        for key, sign in (("step_rise", 1), ("step_fall", -1)):
            final = values[key][-1]
            if abs(sign * final - swing) > FINAL_TOLERANCE * swing:
                raise ModelDataError(f"{key} ends at {final:g} V, not near {sign * swing:g} V (level_high - level_low)")
        for key in ("threshold_a", "threshold_b", "threshold_cal_a", "threshold_cal_b"):
            steps = np.diff(values[key])
            if np.any(steps <= 0):
                raise ModelDataError(f"{key} does not rise with the trim code at code {int(np.argmax(steps <= 0)) + 1}")
        for key in ("delay_rise_normal", "delay_fall_normal", "delay_rise_half", "delay_fall_half"):
            if np.any(values[key] <= 0):
                raise ModelDataError(f"{key} is not positive at code {int(np.argmax(values[key] <= 0))}")
        outside = (values["half_fast_lost"] < 0) | (values["half_fast_lost"] > 1)
        if outside.any():
            code = int(np.argmax(outside))
            raise ModelDataError(f"half_fast_lost is {values['half_fast_lost'][code]:g} at code {code}, not a share from 0 to 1")
        return cls(**values)

    @property
    def swing(self):
        return self.level_high - self.level_low

    def thresholds(self, side, cal=False):
        """Threshold against trim code of SA a or SA b, in use or with cal high."""
        if side not in ("a", "b"):
            raise ValueError(f"side is {side!r}, not 'a' or 'b'")
        return getattr(self, f"threshold_cal_{side}" if cal else f"threshold_{side}")

    def delays(self, half):
        """(rising, falling) delay tables of the strobe path."""
        if half:
            return self.delay_rise_half, self.delay_fall_half
        return self.delay_rise_normal, self.delay_fall_normal


def load_corner(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelDataError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        d = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelDataError(f"{path}: not JSON ({error})") from None
    try:
        return CornerData.from_dict(d)
    except ModelDataError as error:
        raise ModelDataError(f"{path}: {error}") from None


# CODE SETS
@dataclass(frozen=True)
class Codes:
    code: int
    half: bool = False
    trim_a: int = MID_TRIM
    trim_b: int = MID_TRIM

    def __post_init__(self):
        for name, top in (("code", CODES), ("trim_a", TRIMS), ("trim_b", TRIMS)):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value < top:
                raise ValueError(f"{name} is {value!r}, not a code from 0 to {top - 1}")
        if self.half not in (0, 1):
            raise ValueError(f"half is {self.half!r}, not a bit")

    def trim(self, side):
        return {"a": self.trim_a, "b": self.trim_b}[side]


def as_codes(codes):
    if isinstance(codes, Codes):
        return codes
    if isinstance(codes, dict):
        unknown = set(codes) - {"code", "half", "trim_a", "trim_b"}
        if unknown:
            raise ValueError(f"codes holds {', '.join(sorted(unknown))}, which the model does not use")
        return Codes(**codes)
    raise ValueError(f"codes is {codes!r}, not a Codes or a mapping of code, half, trim_a and trim_b")


def _code_array(name, value, shape, top):
    try:
        array = np.broadcast_to(np.asarray(value), shape)
    except ValueError:
        raise ValueError(f"{name} does not fit the shape {shape}") from None
    if array.dtype.kind not in "iub" or np.any(array < 0) or np.any(array >= top):
        raise ValueError(f"{name} must be whole codes from 0 to {top - 1}, not {value!r}")
    return array.astype(np.int64)


# SPREADS
def draw_skews(seed, bits=16, spread=100e-12):
    """Strobe-to-data skew of each bit, uniform within +-spread, with bit 0 at exactly zero."""
    skews = np.random.default_rng(seed).uniform(-spread, spread, bits)
    skews[0] = 0.0
    return skews


def draw_offsets(seed, bits=16, sigma=None):
    """Gaussian input offsets of SA a and SA b of every bit, in V."""
    if sigma is None or sigma < 0:
        raise ValueError(f"sigma is {sigma!r}, not a non-negative offset in V")
    generator = np.random.default_rng(seed)
    return generator.normal(0.0, sigma, bits), generator.normal(0.0, sigma, bits)


# LINK
def _interpolate(responses, row, low, high, fraction):
    return responses[row, low] + fraction * (responses[row, high] - responses[row, low])


class Link:
    def __init__(self, corner, ui, skews=None, offsets_a=None, offsets_b=None, noise_rms=0.0, jitter_rms=0.0, seed=1, bits=16):
        if not isinstance(corner, CornerData):
            raise ValueError("corner must be a CornerData")
        if not ui > 0:
            raise ValueError(f"ui is {ui!r}, not positive")
        if noise_rms < 0 or jitter_rms < 0:
            raise ValueError("noise_rms and jitter_rms must not be negative")
        self.corner = corner
        self.ui = float(ui)
        self.bits = int(bits)
        self.noise_rms = float(noise_rms)
        self.jitter_rms = float(jitter_rms)
        self.skews = self._per_bit("skews", skews)
        self.offsets = {"a": self._per_bit("offsets_a", offsets_a), "b": self._per_bit("offsets_b", offsets_b)}
        self.random = np.random.default_rng(seed)

        # Responses on one common length, padded with their final values
        length = max(corner.step_rise.size, *(r.size for r in corner.xtalk_rise + corner.xtalk_fall))

        def padded(response):
            return np.concatenate([response, np.full(length - response.size, response[-1])])

        self.victim_responses = np.stack([padded(corner.step_rise), padded(corner.step_fall)])
        self.neighbour_responses = [np.stack([padded(rise), padded(fall)]) for rise, fall in zip(corner.xtalk_rise, corner.xtalk_fall)]
        self.neighbour_long_run = [(rise[-1] - fall[-1]) / 2 for rise, fall in zip(corner.xtalk_rise, corner.xtalk_fall)]
        self.last = length - 1

        # Every transition older than span bits has settled to its final value.
        self.span = _span(corner, self.ui)
        self.pad = self.span + 1      # zero columns before bit 0
        self.stream = np.zeros((self.bits, self.pad + 1024), dtype=np.int8)
        self.sent = 0
        self.strobe_changes = [(-math.inf, True)]

    def _per_bit(self, name, values):
        if values is None:
            return np.zeros(self.bits)
        array = np.asarray(values, dtype=float)
        if array.shape != (self.bits,) or not np.all(np.isfinite(array)):
            raise ValueError(f"{name} must hold {self.bits} finite values")
        return array

    def _bit(self, bit):
        if isinstance(bit, bool) or not isinstance(bit, numbers.Integral) or not 0 <= bit < self.bits:
            raise ValueError(f"bit is {bit!r}, not 0 to {self.bits - 1}")
        return int(bit)

    @property
    def sent_count(self):
        return self.sent

    # STREAM
    def append_bits(self, bits):
        bits = np.asarray(bits)
        if bits.ndim != 2 or bits.shape[0] != self.bits:
            raise ValueError(f"bits must have shape ({self.bits}, n), not {bits.shape}")
        if bits.dtype.kind not in "iub" or np.any((bits != 0) & (bits != 1)):
            raise ValueError("bits must be 0 or 1")
        count = bits.shape[1]
        needed = self.pad + self.sent + count
        if needed > self.stream.shape[1]:
            grown = np.zeros((self.bits, max(needed, 2 * self.stream.shape[1])), dtype=np.int8)
            grown[:, :self.pad + self.sent] = self.stream[:, :self.pad + self.sent]
            self.stream = grown
        self.stream[:, self.pad + self.sent:needed] = bits
        self.sent += count

    # STROBE
    def cka_edges(self, bit, first_period, count, code, half):
        bit = self._bit(bit)
        rise, fall = self._edges(np.array([bit]), first_period, count, np.asarray(code)[None], np.asarray(half)[None])
        return rise[0], fall[0]

    def cka_edges_all(self, first_period, count, codes, halves):
        """(rise, fall) of every bit, each of shape (bits, count); codes and halves hold one value a bit, or one an edge."""
        codes = np.asarray(codes)
        halves = np.asarray(halves)
        if codes.ndim == 1:
            codes = codes[:, None]
        if halves.ndim == 1:
            halves = halves[:, None]
        return self._edges(np.arange(self.bits), first_period, count, codes, halves)

    def dline_entry(self, bit, first_period, count):
        """(rise, fall) times at which the edges of these strobe periods enter the bit's rx_dline: the cka time
        less the strobe path delay, the same at every code."""
        bit = self._bit(bit)
        periods = first_period + np.arange(count)
        return (2 * periods + 0.5) * self.ui + self.skews[bit], (2 * periods + 1.5) * self.ui + self.skews[bit]

    def _edges(self, rows, first_period, count, code, half):
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 0:
            raise ValueError(f"count is {count!r}, not a whole number")
        if isinstance(first_period, bool) or not isinstance(first_period, numbers.Integral):
            raise ValueError(f"first_period is {first_period!r}, not a whole number")
        shape = (rows.size, count)
        codes = _code_array("code", code, shape, CODES)
        halves = _code_array("half", half, shape, 2).astype(bool)
        periods = first_period + np.arange(count)[None, :]
        rise = np.where(halves, self.corner.delay_rise_half[codes], self.corner.delay_rise_normal[codes])
        fall = np.where(halves, self.corner.delay_fall_half[codes], self.corner.delay_fall_normal[codes])
        skew = self.skews[rows][:, None]
        return (2 * periods + 0.5) * self.ui + rise + skew, (2 * periods + 1.5) * self.ui + fall + skew

    def set_strobe(self, time, running):
        """From time on (at the DQS driver input), the strobe toggles with the front end on, or it does not."""
        if not time >= self.strobe_changes[-1][0]:
            raise ValueError(f"strobe change at {time!r} s comes before the last one")
        self.strobe_changes.append((float(time), bool(running)))

    def strobe_at(self, times):
        """Whether the strobe toggles at each DQS driver time, elementwise."""
        starts = np.array([time for time, _ in self.strobe_changes])
        states = np.array([running for _, running in self.strobe_changes])
        return states[np.searchsorted(starts, np.asarray(times, dtype=float), side="right") - 1]

    def strobe_present(self, first_period, count):
        """(rise, fall) masks of the cka edges that exist: an edge moves only if its DQS edge was sent while running."""
        periods = first_period + np.arange(count)
        starts = np.array([time for time, _ in self.strobe_changes])
        states = np.array([running for _, running in self.strobe_changes])

        def running(at):
            return states[np.searchsorted(starts, at, side="right") - 1]

        return running((2 * periods + 0.5) * self.ui), running((2 * periods + 1.5) * self.ui)

    # SA INPUT
    def voltage(self, bit, times):
        bit = self._bit(bit)
        times = np.asarray(times, dtype=float)
        return self._voltages(np.full(times.shape, bit), times)

    def _voltages(self, rows, times):
        flat = times.ravel()
        rows = rows.ravel()
        if not np.all(np.isfinite(flat)):
            raise ValueError("times must be finite")
        result = np.empty(flat.size)
        for start in range(0, flat.size, CHUNK):
            result[start:start + CHUNK] = self._voltage(rows[start:start + CHUNK], flat[start:start + CHUNK])
        return result.reshape(times.shape)

    def _voltage(self, rows, times):
        newest = np.floor(times / self.ui).astype(np.int64)
        if newest.size and newest.max() >= self.sent:
            late = float(times[np.argmax(newest >= self.sent)])
            raise ValueError(f"instant {late:g} s lies beyond the {self.sent} bits sent (up to {self.sent * self.ui:g} s)")

        # Transitions within the span, newest first
        serial = newest[:, None] - np.arange(self.span)[None, :]
        column = np.maximum(serial + self.pad, 1)
        tau = times[:, None] - serial * self.ui
        position = tau / self.corner.dt
        whole = np.floor(position).astype(np.int64)
        fraction = position - whole
        low = np.clip(whole, 0, self.last)
        high = np.clip(whole + 1, 0, self.last)
        started = tau >= 0
        base = np.maximum(newest - self.span + self.pad, 0)

        def line(lines, responses):
            change = self.stream[lines[:, None], column] - self.stream[lines[:, None], column - 1]
            value = _interpolate(responses, (change < 0).astype(np.int64), low, high, fraction)
            return np.sum(np.where(started & (change != 0), value, 0.0), axis=1)

        v = self.corner.level_low + self.corner.swing * self.stream[rows, base] + line(rows, self.victim_responses)
        for neighbour, offset in enumerate((-1, 1)):
            lines = rows + offset
            present = (lines >= 0) & (lines < self.bits)
            if np.any(present):
                lines = np.clip(lines, 0, self.bits - 1)
                coupled = self.neighbour_long_run[neighbour] * self.stream[lines, base] + line(lines, self.neighbour_responses[neighbour])
                v += np.where(present, coupled, 0.0)
        return v

    # DECISIONS
    def decide(self, bit, times, side, trim, cal=False):
        bit = self._bit(bit)
        times = np.atleast_1d(np.asarray(times, dtype=float))
        return self._decide(np.full(times.shape, bit), times, side, trim, cal)

    def decide_all(self, times, side, trims, cal=False):
        """Decisions of every bit at once: times of shape (bits, n), trims of one value a bit or one a time."""
        times = np.asarray(times, dtype=float)
        if times.ndim != 2 or times.shape[0] != self.bits:
            raise ValueError(f"times must have shape ({self.bits}, n), not {times.shape}")
        trims = np.asarray(trims)
        if trims.ndim == 1:
            trims = trims[:, None]
        rows = np.broadcast_to(np.arange(self.bits)[:, None], times.shape)
        return self._decide(rows, times, side, trims, cal)

    def _decide(self, rows, times, side, trim, cal):
        trims = _code_array("trim", trim, times.shape, TRIMS)
        cal = np.broadcast_to(np.asarray(cal, dtype=bool), times.shape)
        thresholds = np.where(cal, self.corner.thresholds(side, True)[trims], self.corner.thresholds(side)[trims])

        if self.jitter_rms > 0:
            times = times + self.random.normal(0.0, self.jitter_rms, times.shape)
        v = np.zeros(times.shape)
        live = ~cal
        if np.any(live):
            v[live] = self._voltages(rows[live], times[live])
        if self.noise_rms > 0:
            v = v + self.random.normal(0.0, self.noise_rms, times.shape)
        return (v > thresholds + self.offsets[side][rows]).astype(np.int8)


def in_force(times, change_times, values, initial):
    """The value in force at each time, from a list of changes: a change at exactly a time already applies."""
    change_times = np.asarray(change_times, dtype=float)
    if np.any(np.diff(change_times) < 0):
        raise ValueError("change times must not decrease")
    values = np.asarray([initial, *values])
    if values.size != change_times.size + 1:
        raise ValueError(f"{change_times.size} change times but {values.size - 1} values")
    return values[np.searchsorted(change_times, np.asarray(times, dtype=float), side="right")]


# SAMPLING GEOMETRY
def data_latency(corner):
    """Time from a driver-input edge to the mean of the rising and falling half-swing crossings at the SA input."""
    crossings = []
    for response in (corner.step_rise, -corner.step_fall):
        above = np.nonzero(response >= response[-1] / 2)[0]
        k = int(above[0])
        if k == 0:
            crossings.append(0.0)
            continue
        fraction = (response[-1] / 2 - response[k - 1]) / (response[k] - response[k - 1])
        crossings.append((k - 1 + fraction) * corner.dt)
    return float(np.mean(crossings))


def bit_offset(corner, codes, ui, skew=0.0):
    """Serial bit that the rising cka edge of strobe period 0 samples; the falling edge samples the next one.

    Each edge belongs to the bit whose eye centre at the SA input, half a UI after the data latency, lies
    nearest to it. The rising and falling edges are placed together, at their mean phase, so that every bit
    is sampled exactly once even when the strobe sits near a crossing."""
    codes = as_codes(codes)
    rising, falling = corner.delays(codes.half)
    centre = data_latency(corner) + ui / 2
    phase = 0.5 * ui + (rising[codes.code] + falling[codes.code]) / 2 + skew - centre
    return int(np.rint(phase / ui))


def _strobe_samples(link, corner, codes, bit, first, stop):
    """Strobe edges sampling bits first to stop - 1: (times, serial bit, side) in time order."""
    offset = bit_offset(corner, codes, link.ui, link.skews[bit])
    first_period = (first - offset) // 2 - 1
    count = (stop - first) // 2 + 3
    rise, fall = link.cka_edges(bit, first_period, count, codes.code, codes.half)
    periods = first_period + np.arange(count)
    times = np.concatenate([rise, fall])
    serial = np.concatenate([2 * periods + offset, 2 * periods + offset + 1])
    sides = np.array(["a"] * count + ["b"] * count)
    keep = (serial >= first) & (serial < stop)
    order = np.argsort(serial[keep], kind="stable")
    return times[keep][order], serial[keep][order], sides[keep][order]


def _span(corner, ui):
    length = max(corner.step_rise.size, *(r.size for r in corner.xtalk_rise + corner.xtalk_fall))
    return int(math.ceil((length - 1) * corner.dt / ui)) + 1


def _lane(corner, ui, victim, neighbours, noise_rms=0.0, jitter_rms=0.0, seed=1):
    """A three-bit link with the victim as bit 1 between its two neighbours, as in the transistor lane."""
    victim = np.asarray(victim, dtype=np.int8)
    rows = np.stack([np.asarray(neighbours[0], dtype=np.int8), victim, np.asarray(neighbours[1], dtype=np.int8)])
    link = Link(corner, ui, noise_rms=noise_rms, jitter_rms=jitter_rms, seed=seed, bits=3)
    link.append_bits(rows)
    return link


def _bit_stream(name, bits):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0 or array.dtype.kind not in "iub" or np.any((array != 0) & (array != 1)):
        raise ValueError(f"{name} must be a non-empty sequence of 0 and 1")
    return array.astype(np.int8)


def _prbs(count, seed=0x7F):
    period = np.array(measure.prbs7(PRBS_PERIOD, seed), dtype=np.int8)
    return np.tile(period, count // PRBS_PERIOD + 1)[:count]


def _margins(v, sent, thresholds):
    return np.where(sent == 1, v - thresholds, thresholds - v)


# ESTIMATES
def strobe_jitter_rms(corner, code, supply_noise_rms=SUPPLY_NOISE_RMS, other_rms=OTHER_JITTER_RMS):
    """Strobe jitter in s rms: supply noise through the strobe path's supply sensitivity, with the rest added in quadrature."""
    sensitivity = np.interp(code, [0, CODES - 1], corner.delay_supply_s_per_v)
    return float(math.hypot(sensitivity * supply_noise_rms, other_rms))


def assumptions(corner, code, supply_noise_rms=SUPPLY_NOISE_RMS, other_rms=OTHER_JITTER_RMS):
    """The noise and jitter that the noisy estimates assume, for printing beside their figures."""
    return {
        "noise_rms": corner.noise_rms,
        "supply_noise_rms": supply_noise_rms,
        "other_jitter_rms": other_rms,
        "jitter_rms": strobe_jitter_rms(corner, code, supply_noise_rms, other_rms),
    }


def eye_height(corner, code, half, victim, neighbours, ui=UI_FULL, first=0, stop=None):
    """(height, centre) at the strobe edges that sample bits first to stop - 1, noise-free."""
    victim = _bit_stream("victim", victim)
    if len(neighbours) != 2 or any(len(stream) != len(victim) for stream in neighbours):
        raise ValueError("neighbours must be two streams as long as victim")
    stop = len(victim) if stop is None else stop
    if not 0 <= first < stop <= len(victim):
        raise ValueError(f"bits {first} to {stop} do not lie within the {len(victim)} bits of victim")
    codes = Codes(code, bool(half))
    link = _lane(corner, ui, victim, neighbours)
    times, serial, _ = _strobe_samples(link, corner, codes, 1, first, stop)
    inside = times < link.sent_count * ui
    if not np.any(inside):
        raise ValueError("no strobe edge falls within the bits sent")
    return measure.eye_height(link.voltage(1, times[inside]), victim[serial[inside]])


def isolated_bit(corner, codes, ui=UI_FULL, run=ISOLATED_RUN):
    """Errors on an isolated bit after run identical bits, both polarities, each at both SAs, noise-free."""
    codes = as_codes(codes)
    tail = _span(corner, ui) + 8
    errors, worst, cases = 0, math.inf, []
    for polarity in (1, 0):
        for extra in (0, 1):
            isolated = run + extra
            victim = np.full(isolated + 1 + tail, 1 - polarity, dtype=np.int8)
            victim[isolated] = polarity
            neighbours = [_prbs(victim.size, seed) for seed in NEIGHBOUR_SEEDS]
            link = _lane(corner, ui, victim, neighbours)
            times, serial, sides = _strobe_samples(link, corner, codes, 1, isolated, isolated + 1)
            if times.size != 1:
                raise ValueError(f"{times.size} strobe edges sample the isolated bit, not one")
            threshold = corner.thresholds(sides[0])[codes.trim(sides[0])]
            margin = float(_margins(link.voltage(1, times), victim[serial], threshold)[0])
            cases.append({"polarity": polarity, "side": str(sides[0]), "margin": margin})
            worst = min(worst, margin)
            errors += margin < corner.sa_min_input
    return {"errors": errors, "cases": cases, "worst_margin": worst, "required_margin": corner.sa_min_input,
            "noise_rms": 0.0, "jitter_rms": 0.0}


def _prbs_samples(corner, codes, ui, phases):
    """SA input at every strobe edge shifted by each phase, over two PRBS7 periods with both neighbours on
    their own PRBS7: (v of shape (phases, edges), sent bits, sides). The bit that each edge samples is
    fixed at zero shift, so a scan follows one eye out to its crossings."""
    first = _span(corner, ui) + 8
    stop = first + 2 * PRBS_PERIOD
    count = stop + int(math.ceil((data_latency(corner) + np.max(np.abs(phases))) / ui)) + 4
    victim = _prbs(count)
    neighbours = [_prbs(count, seed) for seed in NEIGHBOUR_SEEDS]
    link = _lane(corner, ui, victim, neighbours)
    times, serial, sides = _strobe_samples(link, corner, codes, 1, first, stop)
    return link.voltage(1, times[None, :] + phases[:, None]), victim[serial], sides


def margin_scan(corner, codes, ui=UI_FULL, phases=None):
    """Worst margin from the threshold at each common strobe shift."""
    codes = as_codes(codes)
    phases = np.linspace(-ui, ui, 401) if phases is None else np.asarray(phases, dtype=float)
    v, sent, sides = _prbs_samples(corner, codes, ui, phases)
    thresholds = np.where(sides == "a", corner.threshold_a[codes.trim_a], corner.threshold_b[codes.trim_b])
    margins = _margins(v, sent[None, :], thresholds[None, :])
    return {
        "phases": phases,
        "margin": margins.min(axis=1),
        "margin_a": margins[:, sides == "a"].min(axis=1),
        "margin_b": margins[:, sides == "b"].min(axis=1),
        "bits": int(sent.size),
    }


def _widest_run_centre(margins, required):
    """Middle of the widest run of codes whose margin exceeds required, the smallest among equals, or None."""
    best_start, best_length, start = 0, 0, None
    for code, margin in enumerate([*margins, -math.inf]):
        if margin > required and start is None:
            start = code
        elif margin <= required and start is not None:
            if code - start > best_length:
                best_start, best_length = start, code - start
            start = None
    return best_start + (best_length - 1) // 2 if best_length else None


def centred_codes(corner, ui=UI_FULL, half=False, required=None):
    """Codes that a training on this corner should find, noise-free, in the order that training takes them.

    A code is open when the smaller margin of SA a and SA b exceeds required (sa_min_input + Q_BER * noise_rms).
    The first pass puts both trims nearest to their own SA's eye centre at every code and takes the middle of the
    widest open run. The trims of that code are kept, and the second pass takes the middle of the widest open run
    at those trims. Where no code is open, the code of the largest margin is taken."""
    required = corner.sa_min_input + Q_BER * corner.noise_rms if required is None else required
    samples = [_prbs_samples(corner, Codes(code, half), ui, np.zeros(1)) for code in range(CODES)]

    def margins_at(code, trims=None):
        v, sent, sides = samples[code]
        worst, chosen_trims = math.inf, []
        for index, side in enumerate(("a", "b")):
            chosen = sides == side
            thresholds = corner.thresholds(side)
            if trims is None:
                height, centre = measure.eye_height(v[0, chosen], sent[chosen])
                trim = int(np.argmin(np.abs(thresholds - centre)))
                worst = min(worst, height / 2 - abs(thresholds[trim] - centre))
            else:
                trim = trims[index]
                worst = min(worst, float(np.min(_margins(v[0, chosen], sent[chosen], thresholds[trim]))))
            chosen_trims.append(trim)
        return worst, chosen_trims

    # Timing at centred trims
    first = [margins_at(code) for code in range(CODES)]
    margins = [margin for margin, _ in first]
    code = _widest_run_centre(margins, required)
    if code is None:
        code = int(np.argmax(margins))
        return Codes(code, bool(half), *first[code][1])
    trims = first[code][1]

    # Timing again at the trims found
    second = [margins_at(other, trims)[0] for other in range(CODES)]
    final = _widest_run_centre(second, required)
    return Codes(code if final is None else final, bool(half), *trims)


def eye_width(corner, codes, ui=UI_FULL, supply_noise_rms=SUPPLY_NOISE_RMS, other_rms=OTHER_JITTER_RMS, q=Q_BER, phases=None):
    """Width in UI of the strobe shifts whose worst margin exceeds sa_min_input + q * noise, less 2 q jitter."""
    codes = as_codes(codes)
    assumed = assumptions(corner, codes.code, supply_noise_rms, other_rms)
    required = corner.sa_min_input + q * corner.noise_rms
    scan = margin_scan(corner, codes, ui, phases)
    try:
        span, clipped = measure.eye_width(scan["phases"], scan["margin"] - required, ui)
    except ValueError:
        span, clipped = 0.0, False
    width = max(0.0, span - 2 * q * assumed["jitter_rms"] / ui)
    at_zero = float(np.interp(0.0, scan["phases"], scan["margin"]))
    return {
        "width_ui": width,
        "open_ui": span,
        "clipped": clipped,
        "required_margin": required,
        "margin_at_code": at_zero,
        "ber_at_code": float(0.5 * erfc(at_zero / (math.sqrt(2) * corner.noise_rms))) if corner.noise_rms > 0 else float(at_zero <= 0),
        "q": q,
        "bits": scan["bits"],
        **assumed,
    }


def run_bits(corner, codes, nbits, ui, seed=1, supply_noise_rms=SUPPLY_NOISE_RMS, other_rms=OTHER_JITTER_RMS):
    """(errors, bits) over nbits of PRBS7 decided at the stored codes with Gaussian noise and strobe jitter."""
    codes = as_codes(codes)
    if isinstance(nbits, bool) or not isinstance(nbits, numbers.Integral) or nbits <= 0:
        raise ValueError(f"nbits is {nbits!r}, not a positive whole number")
    jitter = strobe_jitter_rms(corner, codes.code, supply_noise_rms, other_rms)

    first = _span(corner, ui) + 8
    count = first + nbits + int(math.ceil(data_latency(corner) / ui)) + 8
    victim = _prbs(count)
    neighbours = [_prbs(count, seed) for seed in NEIGHBOUR_SEEDS]
    link = _lane(corner, ui, victim, neighbours, corner.noise_rms, jitter, seed)
    times, serial, sides = _strobe_samples(link, corner, codes, 1, first, first + nbits)
    if serial.size != nbits or np.unique(serial).size != nbits:
        raise ValueError(f"{serial.size} strobe edges sample {np.unique(serial).size} of the {nbits} bits")

    errors = 0
    for side in ("a", "b"):
        chosen = sides == side
        decided = link.decide(1, times[chosen], side, codes.trim(side))
        errors += int(np.count_nonzero(decided != victim[serial[chosen]]))
    return errors, nbits


def drift_margin(corner, codes, kelvin=20.0, ui=UI_FULL):
    """Worst margin, noise-free, after the strobe path drifts by kelvin on stored codes, either way."""
    codes = as_codes(codes)
    shift = abs(float(np.interp(codes.code, [0, CODES - 1], corner.delay_temp_s_per_k))) * kelvin
    scan = margin_scan(corner, codes, ui, np.array([-shift, 0.0, shift]))
    return {"shift_s": shift, "margin": float(min(scan["margin"][0], scan["margin"][2])),
            "margin_at_code": float(scan["margin"][1]), "noise_rms": 0.0, "jitter_rms": 0.0}


# PLOT
def plot_margin_scan(scan, path, title, required=None):
    from batwire import plots

    series = {"SA a": scan["margin_a"] * 1e3, "SA b": scan["margin_b"] * 1e3}
    if required is not None:
        series["required"] = np.full(scan["phases"].size, required * 1e3)
    plots.table_plot(scan["phases"] * 1e12, series, "strobe shift from the stored code (ps)", "worst margin (mV)", path, title)


# FIGURES
HALF_RATE_BITS = 1_000_000
DRIFT_KELVIN = 20.0


def prbs_eye(corner, codes, ui=UI_FULL):
    """(height, centre) over PRBS7 at the stored code, noise-free: the centre is the eye's offset from ref."""
    codes = as_codes(codes)
    v, sent, _ = _prbs_samples(corner, codes, ui, np.zeros(1))
    return measure.eye_height(v[0], sent)


def estimates(corner, full_codes, half_codes, half_bits=HALF_RATE_BITS, seed=1):
    """The model's figures at one corner on stored codes, with the noise and jitter each assumes."""
    full_codes = as_codes(full_codes)
    half_codes = as_codes(half_codes)
    height, centre = prbs_eye(corner, full_codes)
    isolated = isolated_bit(corner, full_codes)
    width = eye_width(corner, full_codes)
    drift = drift_margin(corner, full_codes, DRIFT_KELVIN)
    half_errors, half_run = run_bits(corner, half_codes, half_bits, UI_HALF, seed)
    half_assumed = assumptions(corner, half_codes.code)
    return {
        "isolated_bit_errors": isolated["errors"],
        "isolated_bit_margin_mv": isolated["worst_margin"] * 1e3,
        "eye_width_ui": width["width_ui"],
        "eye_open_ui": width["open_ui"],
        "eye_height_mv": height * 1e3,
        "eye_centre_offset_mv": centre * 1e3,
        "drift_margin_mv": drift["margin"] * 1e3,
        "half_rate_errors": half_errors,
        "half_rate_bits": half_run,
        "noise_mv_rms": corner.noise_rms * 1e3,
        "supply_noise_mv_rms": width["supply_noise_rms"] * 1e3,
        "strobe_jitter_ps_rms": width["jitter_rms"] * 1e12,
        "half_rate_jitter_ps_rms": half_assumed["jitter_rms"] * 1e12,
        "q": width["q"],
    }


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="batwire.model", description="Model estimates on one characterised corner")
    parser.add_argument("corner", help="corner data (JSON)")
    parser.add_argument("--codes", nargs=4, type=int, metavar=("CODE", "HALF", "TRIM_A", "TRIM_B"), help="stored 2 Gb/s codes")
    parser.add_argument("--half-codes", nargs=4, type=int, metavar=("CODE", "HALF", "TRIM_A", "TRIM_B"), help="stored 1 Gb/s codes")
    parser.add_argument("--plot", help="write the 2 Gb/s margin scan to this PNG")
    args = parser.parse_args(argv)
    try:
        corner = load_corner(args.corner)
        full = Codes(*args.codes) if args.codes else centred_codes(corner)
        half = Codes(*args.half_codes) if args.half_codes else centred_codes(corner, UI_HALF, True)
        for name, codes, given in (("full", full, args.codes), ("half", half, args.half_codes)):
            origin = "given" if given else "centred by the model, not trained by the logic"
            print(f"{name}-rate codes {codes.code}, half {int(codes.half)}, trims {codes.trim_a} and {codes.trim_b} ({origin})")
        for name, value in estimates(corner, full, half).items():
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
        if args.plot:
            required = corner.sa_min_input + Q_BER * corner.noise_rms
            plot_margin_scan(margin_scan(corner, full), args.plot, f"margin scan, {corner.corner}, model", required)
    except ValueError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
