import json
import math
import os
from dataclasses import dataclass, field

import numpy as np

# TIMING
FULL_UI = 0.5e-9            # 2 Gb/s
HALF_RATE_UI = 1.0e-9       # 1 Gb/s
WORD_UI = 8
TX_LATENCY_UI = 7           # a word read at a tx_clk edge starts at the mux8 output this much later
RELEASE_WAIT = 1.0e-9       # rx_div counts only strobe edges this long after div_rst falls
SWITCH_GAP_WORDS = 8        # clocks stopped for the rate change between trainings, in word clocks of the new rate
STOP_GAP_WORDS = 2          # clocks stopped in a switch on stored codes, in word clocks of the new rate
BITS = 16
SLOTS = 2                   # wclk edges a bit can take in one batch

# REGISTERS
CTRL = 0x00
STATUS = 0x01
CODES = 0x20
ERRORS = 0x40
CTRL_START = 1 << 0
CTRL_RATE = 1 << 1
CTRL_IDLE = 1 << 2
CTRL_WAKE = 1 << 3
CTRL_OVERRIDE = 1 << 4
CTRL_CHECK = 1 << 5

STEPS = {0: "idle", 1: "start", 2: "calibration", 3: "coarse", 4: "vertical", 5: "fine",
         6: "rescan", 7: "framing", 8: "store", 9: "done", 10: "postamble", 11: "parked", 12: "wake"}
FAIL_CODES = {1: "offset beyond trim range", 2: "no strobe", 3: "no bounded window",
              4: "starting trim errs", 5: "framing", 6: "time-out"}

CONTROLS = ("dly_code", "dly_half", "trim_a", "trim_b", "cal", "fe_en", "div_rst", "hold")


class HarnessError(RuntimeError):
    """The bench could not do what a case asked, so the case has no result."""


# REGISTER FIELDS

def decode_status(value):
    return {
        "done": value & 1,
        "fail": value >> 1 & 1,
        "step": value >> 4 & 0xF,
        "fail_code": value >> 8 & 0xF,
        "failing_bit": value >> 12 & 0xF,
        "side": value >> 16 & 1,
        "clipped": value >> 17 & 1,
    }


def decode_codes(value):
    return {
        "code": value & 0x3F,
        "half": value >> 6 & 1,
        "trim_a": value >> 7 & 0x1F,
        "trim_b": value >> 12 & 0x1F,
        "slip": value >> 17 & 0x7,
        "fifo_offset": value >> 20 & 0x3,
        "clipped": value >> 22 & 1,
    }


def field_of(vector, bit, width):
    return vector >> (width * bit) & ((1 << width) - 1)


# WORDS

def word_bits(vector, bits=BITS):
    """(bits, 8) array of 0/1 from a packed vector, bit i at [8i+7:8i] with [8i] first."""
    raw = np.frombuffer(int(vector).to_bytes(bits, "little"), dtype=np.uint8)
    return np.unpackbits(raw, bitorder="little").reshape(bits, 8)


def pack_word(decisions_a, decisions_b):
    """An 8-bit word from four SA a and four SA b decisions, d0 the first SA a decision."""
    value = 0
    for k in range(4):
        value |= (int(decisions_a[k]) & 1) << (2 * k)
        value |= (int(decisions_b[k]) & 1) << (2 * k + 1)
    return value


class History:
    """Values of one control, decoded per bit, with the times at which they took effect."""

    def __init__(self, value):
        value = np.asarray(value)
        self.count = 1
        self.times = np.full(64, np.inf)
        self.times[0] = -np.inf
        self.values = np.zeros((64,) + value.shape, dtype=np.int64)
        self.values[0] = value

    def set(self, time, value):
        """Record a value from `time` on. Several changes in one time step leave the last."""
        value = np.asarray(value)
        last = self.count - 1
        if time < self.times[last]:
            raise HarnessError("control changes must come in time order")
        if time == self.times[last]:
            self.values[last] = value
            return
        if np.array_equal(value, self.values[last]):
            return
        if self.count == self.times.size:
            self.times = np.concatenate([self.times, np.full(self.times.size, np.inf)])
            self.values = np.concatenate([self.values, np.zeros_like(self.values)])
        self.times[self.count] = time
        self.values[self.count] = value
        self.count += 1

    def at(self, time):
        return self.values[np.searchsorted(self.times[:self.count], time, side="right") - 1]

    def at_many(self, times):
        """Values in force at each time, stacked along a new last axis when the values are per bit."""
        index = np.searchsorted(self.times[:self.count], np.asarray(times), side="right") - 1
        return self.values[index]

    def changed(self, start, stop):
        """Whether the value changed in (start, stop], elementwise."""
        times = self.times[:self.count]
        return np.searchsorted(times, stop, side="right") > np.searchsorted(times, start, side="right")

    @property
    def last(self):
        return self.values[self.count - 1]


def decode_control(name, value, bits=BITS):
    """A control's packed vector as one value per bit, or a plain level."""
    widths = {"dly_code": 6, "dly_half": 1, "trim_a": 5, "trim_b": 5}
    if name not in widths:
        return np.int64(value)
    return np.array([field_of(value, bit, widths[name]) for bit in range(bits)], dtype=np.int64)


class Sampler:
    """Strobe edges and SA decisions of every bit of one link, through its whole-word calls."""

    def __init__(self, link):
        self.link = link
        self.ui = link.ui

    def entries(self, bits, periods, side):
        """Times at which the edges enter rx_dline: the DQS driver edge plus the bit's own skew."""
        return (2 * np.asarray(periods) + 0.5 + side) * self.ui + self.link.skews[np.asarray(bits)]

    def edges(self, bits, periods, codes, halves, side):
        """cka times in link time of one edge of each (bit, period), elementwise, side 0 rising and 1 falling."""
        bits = np.ravel(bits)
        periods = np.ravel(periods)
        first = int(periods.min())
        count = int(periods.max()) - first + 1
        grid_codes = np.zeros((self.link.bits, count), dtype=np.int64)
        grid_halves = np.zeros((self.link.bits, count), dtype=np.int64)
        grid_codes[bits, periods - first] = np.ravel(codes)
        grid_halves[bits, periods - first] = np.ravel(halves)
        edges = self.link.cka_edges_all(first, count, grid_codes, grid_halves)[side]
        return edges[bits, periods - first]

    def edges_both(self, bits, periods, codes, halves):
        """Rising and falling cka times in link time, both edges of a period with the same code."""
        bits = np.ravel(bits)
        periods = np.ravel(periods)
        first = int(periods.min())
        count = int(periods.max()) - first + 1
        grid_codes = np.zeros((self.link.bits, count), dtype=np.int64)
        grid_halves = np.zeros((self.link.bits, count), dtype=np.int64)
        grid_codes[bits, periods - first] = np.ravel(codes)
        grid_halves[bits, periods - first] = np.ravel(halves)
        rise, fall = self.link.cka_edges_all(first, count, grid_codes, grid_halves)
        return rise[bits, periods - first], fall[bits, periods - first]

    def decide(self, bits, times, sides, trims, cals):
        """Decisions of each (bit, time), side 0 for SA a and 1 for SA b, in two whole-word calls."""
        bits = np.asarray(bits)
        times = np.asarray(times, dtype=float)
        out = np.zeros(times.size, dtype=np.int64)
        for side, name in ((0, "a"), (1, "b")):
            chosen = np.nonzero(np.asarray(sides) == side)[0]
            if chosen.size == 0:
                continue
            rows = bits[chosen]
            order = np.argsort(rows, kind="stable")
            chosen = chosen[order]
            rows = rows[order]
            counts = np.bincount(rows, minlength=self.link.bits)
            width = int(counts.max())
            column = np.arange(chosen.size) - np.repeat(np.cumsum(counts) - counts, counts)
            # Padding takes the earliest instant of the batch, which every bit has been sent for.
            grid_times = np.full((self.link.bits, width), times[chosen].min())
            grid_trims = np.zeros((self.link.bits, width), dtype=np.int64)
            grid_cals = np.ones((self.link.bits, width), dtype=bool)
            grid_times[rows, column] = times[chosen]
            grid_trims[rows, column] = np.asarray(trims)[chosen]
            grid_cals[rows, column] = np.asarray(cals, dtype=bool)[chosen]
            decided = self.link.decide_all(grid_times, name, grid_trims, grid_cals)
            out[chosen] = decided[rows, column]
        return out


@dataclass
class BitState:
    period: int = 0             # next strobe period not yet counted by the divider
    count: int = -1             # rising cka edges since release, -1 while held
    release: float = None       # div_rst fall still waiting for its first edge
    recent: list = field(default_factory=list)   # periods of the last four rising edges
    pending: list = field(default_factory=list)  # (wclk edge time, periods) waiting for their decisions
    edges: dict = field(default_factory=dict)    # period -> (rise, fall, code, half, time the code was taken)


@dataclass
class Batch:
    """Events for the player, as delays from the batch time in seconds."""
    rises: list = field(default_factory=lambda: [[] for _ in range(BITS)])
    falls: list = field(default_factory=lambda: [[] for _ in range(BITS)])
    words: list = field(default_factory=lambda: [[] for _ in range(BITS)])   # (delay, word)

    def empty(self):
        return not any(self.rises) and not any(self.words)


LOOKAHEAD = 8               # strobe periods examined per bit and batch


class Receiver:
    """The RX strobe side of every DQ bit: cka edges, rx_div, decisions and rx_demux words.

    Times are simulation seconds, and the link's own times start at `base`. An edge takes the code in
    force when it enters rx_dline, at its DQS driver edge plus the bit's skew.
    """

    def __init__(self, bits=BITS, extra_delay=0.0, strobe=True, rule=None, seed=29):
        self.bits = bits
        self.extra_delay = extra_delay
        self.strobe = strobe
        self.rule = rule
        self.controls = {name: History(decode_control(name, 0, bits)) for name in CONTROLS}
        self.state = [BitState() for _ in range(bits)]
        self.link = None
        self.sampler = None
        self.base = 0.0
        self.ui = FULL_UI
        self.decisions = 0
        self.front_end_on = -np.inf      # the last rise of fe_en
        self.unsettled = np.random.default_rng(seed)
        self.unsettled_decisions = 0

    # LINK
    def start_link(self, link, base, ui, sampler=None):
        """Hand the strobe side a new link, as at reset or a rate switch. The dividers keep their count."""
        self.link = link
        self.sampler = sampler or Sampler(link)
        self.base = base
        self.ui = ui
        for state in self.state:
            state.period = 0
            state.recent = []
            state.pending = []
            state.edges = {}

    # CONTROLS
    def control(self, time, name, value):
        """Record a control's packed value as the RTL drives it at `time`."""
        self.controls[name].set(time, decode_control(name, value, self.bits))
        if name == "fe_en" and value:
            self.front_end_on = time
        if name == "div_rst":
            for state in self.state:
                if value:
                    state.count = -1
                    state.release = None
                    state.pending = []
                else:
                    state.release = time

    def edges(self, bits, periods, side):
        """cka times in simulation seconds of one edge of each (bit, period), with the code in force at its entry."""
        bits = np.asarray(bits, dtype=np.int64)
        periods = np.asarray(periods, dtype=np.int64)
        entries = self.base + self.sampler.entries(bits, periods, side)
        codes = self.per_bit("dly_code", entries, bits)
        halves = self.per_bit("dly_half", entries, bits)
        times = self.sampler.edges(bits, periods, codes, halves, side).reshape(periods.shape)
        return times + self.base + self.extra_delay, codes

    def per_bit(self, name, times, bits):
        """Each bit's own field of a control at each time."""
        values = self.controls[name].at_many(np.ravel(times))
        picked = values[np.arange(values.shape[0]), np.ravel(bits)]
        return picked.reshape(np.shape(times))

    def running(self, time):
        return self.strobe and self.link is not None and int(self.controls["fe_en"].at(time)) == 1

    def first_period_after(self, time):
        periods = (time - self.base) / (2 * self.ui) - 0.25
        return max(0, int(np.floor(periods)) + 1)

    # BATCH
    def batch(self, now, word_time):
        """Advance every bit to now + word_time, and decide the words whose wclk edge has passed."""
        batch = Batch()
        if self.link is None:
            return batch
        words = []
        for bit, state in enumerate(self.state):
            words += [(bit, periods) for edge, periods in state.pending if edge <= now]
            words_times = [edge for edge, _ in state.pending if edge <= now]
            state.pending = [item for item in state.pending if item[0] > now]
            for edge in words_times:
                batch.words[bit].append([max(0.0, edge + word_time / 4 - now), 0])
        if words:
            values = self.decide_words(words)
            index = 0
            for bit in range(self.bits):
                for item in batch.words[bit]:
                    item[1] = values[index]
                    index += 1
        if self.running(now):
            self.advance(now, now + word_time, word_time / 2, batch)
        else:
            for state in self.state:
                state.period = max(state.period, self.first_period_after(now))
        return batch

    def advance(self, now, horizon, half_word, batch):
        bits = np.repeat(np.arange(self.bits)[:, None], LOOKAHEAD, axis=1)
        offset = self.base + self.extra_delay
        for _ in range(16):
            first = np.array([state.period for state in self.state])
            periods = first[:, None] + np.arange(LOOKAHEAD)[None, :]
            entries = self.base + self.sampler.entries(bits, periods, 0)
            codes = self.per_bit("dly_code", entries, bits)
            halves = self.per_bit("dly_half", entries, bits)
            rise, fall = self.sampler.edges_both(bits, periods, codes, halves)
            rise = rise.reshape(periods.shape) + offset
            fall = fall.reshape(periods.shape) + offset
            present = self.present(periods, rise, codes, halves)
            counted = np.cumprod(rise <= horizon, axis=1).sum(axis=1)
            rows = [array.tolist() for array in (rise, fall, codes, halves, np.minimum(entries, now))]
            for bit in np.flatnonzero(counted).tolist():
                state = self.state[bit]
                for k in range(int(counted[bit])):
                    period = int(first[bit]) + k
                    if not present[bit, k]:
                        state.period = period + 1
                        continue
                    edge = tuple(row[bit][k] for row in rows)
                    state.edges[period] = edge
                    self.count_edge(bit, state, period, edge[0], now, half_word, batch)
            if not (counted == LOOKAHEAD).any():
                return
        raise HarnessError("strobe edges do not advance")

    def present(self, periods, rise, codes, halves):
        """Whether each strobe period makes a cka edge: DQS sent toggling, the front end on, `hold` low at
        cka, and rx_dline passing the strobe at its code."""
        sent = self.link.strobe_at((2 * periods + 0.5) * self.ui)
        on = self.controls["fe_en"].at_many(rise.ravel()).reshape(rise.shape) == 1
        held = self.controls["hold"].at_many(rise.ravel()).reshape(rise.shape) == 1
        return sent & on & ~held & self.passes(periods, codes, halves)

    def passes(self, periods, codes, halves):
        """Whether rx_dline passes each strobe period. With half set at 2 Gb/s it loses the characterised
        share of the edges at each code, spread evenly over the periods."""
        if self.ui != FULL_UI:
            return np.ones(np.shape(periods), dtype=bool)
        share = self.link.corner.half_fast_lost[np.asarray(codes, dtype=np.int64)]
        dropped = np.floor((np.asarray(periods) + 1) * share) > np.floor(np.asarray(periods) * share)
        return ~(dropped & (np.asarray(halves) == 1))

    def count_edge(self, bit, state, period, rise, now, half_word, batch):
        state.period = period + 1
        if state.count < 0:
            if state.release is not None and rise > state.release + RELEASE_WAIT:
                state.release = None
                state.count = 0
        else:
            state.count += 1
        if state.count >= 0 and state.count % 4 == 0:
            # an edge that a code change pulled before the batch still clocks the divider
            delay = max(0.0, rise - now)
            batch.rises[bit].append(delay)
            batch.falls[bit].append(delay + half_word)
            state.pending.append((max(rise, now), list(state.recent)))
        state.recent = (state.recent + [period])[-4:]
        state.edges.pop(period - 16, None)

    def stored_edges(self, bits, periods):
        """Edges kept from the batch that counted them, recomputed where a code or half changed since."""
        missing = (np.inf, np.inf, 0, 0, np.inf)
        stored = [self.state[bit].edges.get(period, missing) for bit, period in zip(bits.tolist(), periods.tolist())]
        rise, fall, rise_codes, _, taken = (np.array(column) for column in zip(*stored))
        rise_codes = rise_codes.astype(np.int64)
        fall_entries = self.base + self.sampler.entries(bits, periods, 1)
        stale = ~np.isfinite(taken)
        stale |= self.controls["dly_code"].changed(np.where(stale, 0.0, taken), fall_entries)
        stale |= self.controls["dly_half"].changed(np.where(stale, 0.0, taken), fall_entries)
        fall_codes = rise_codes.copy()
        if stale.any():
            rise[stale], rise_codes[stale] = self.edges(bits[stale], periods[stale], 0)
            fall[stale], fall_codes[stale] = self.edges(bits[stale], periods[stale], 1)
        return rise, fall, rise_codes, fall_codes

    def decide_words(self, words):
        """One 8-bit word for each (bit, periods) pair, all bits decided in one call."""
        bits = np.array([bit for bit, periods in words for _ in periods], dtype=np.int64)
        periods = np.array([period for _, periods in words for period in periods], dtype=np.int64)
        words_out = []
        if bits.size == 0:
            return [0] * len(words)
        rise, fall, rise_codes, fall_codes = self.stored_edges(bits, periods)
        times = np.concatenate([rise, fall])
        every_bit = np.concatenate([bits, bits])
        sides = np.concatenate([np.zeros(bits.size, dtype=np.int64), np.ones(bits.size, dtype=np.int64)])
        trims = np.where(sides == 0, self.per_bit("trim_a", times, every_bit), self.per_bit("trim_b", times, every_bit))
        cals = self.controls["cal"].at_many(times)
        decisions = self.sampler.decide(every_bit, times - self.base, sides, trims, cals)
        # A decision before the front end has settled from its last turn-on carries no information.
        early = times < self.front_end_on + self.link.corner.wake_settle
        if early.any():
            decisions[early] = self.unsettled.integers(0, 2, int(early.sum()))
            self.unsettled_decisions += int(early.sum())
        live = np.asarray(cals) == 0
        if self.rule is not None and live.any():
            decisions[live] = self.rule(every_bit[live], sides[live], (times - self.base)[live],
                                        np.concatenate([rise_codes, fall_codes])[live], decisions[live])
        self.decisions += decisions.size
        a = decisions[:bits.size]
        b = decisions[bits.size:]
        start = 0
        for _, word_periods in words:
            count = len(word_periods)
            pad = [0] * (4 - count)
            words_out.append(pack_word(pad + list(a[start:start + count]), pad + list(b[start:start + count])))
            start += count
        return words_out


# PLAYER VECTORS

def player_vectors(batch):
    """Packed values of the player's inputs for one batch; delays in picoseconds."""
    rise_en = fall_en = word_en = 0
    rise_ps = fall_ps = word_ps = words = 0
    for bit in range(BITS):
        if len(batch.rises[bit]) > SLOTS or len(batch.words[bit]) > SLOTS:
            raise HarnessError(f"bit {bit}: more than {SLOTS} wclk edges in one word clock")
        for slot, delay in enumerate(batch.rises[bit]):
            field_index = SLOTS * bit + slot
            rise_en |= 1 << field_index
            rise_ps |= delay_ps(delay) << (16 * field_index)
        for slot, delay in enumerate(batch.falls[bit]):
            field_index = SLOTS * bit + slot
            fall_en |= 1 << field_index
            fall_ps |= delay_ps(delay) << (16 * field_index)
        for slot, (delay, word) in enumerate(batch.words[bit]):
            field_index = SLOTS * bit + slot
            word_en |= 1 << field_index
            word_ps |= delay_ps(delay) << (16 * field_index)
            words |= (word & 0xFF) << (8 * field_index)
    return {"rise_en": rise_en, "fall_en": fall_en, "word_en": word_en,
            "rise_ps": rise_ps, "fall_ps": fall_ps, "word_ps": word_ps, "words": words}


def delay_ps(seconds):
    value = int(round(seconds * 1e12))
    if not 0 <= value < 1 << 16:
        raise HarnessError(f"player delay {value} ps out of range")
    return value


# TRAINING TIME

def training_time(reset_release, done_times):
    """Training time in microseconds, from reset release to the last done of both rates."""
    if len(done_times) != 2 or None in done_times:
        raise HarnessError("training time needs a done at both rates")
    first, second = done_times
    if not reset_release < first < second:
        raise HarnessError("done times out of order")
    return (second - reset_release) * 1e6


# WAKE AND SWITCH FIGURES

def words_lost(tx_log, rx_log, before):
    """User words sent before `before` that never reached rx_data, with all 16 bits taken as one word."""
    if not tx_log or rx_log is None:
        raise HarnessError("words lost need the TX and RX logs")
    received = {word for _, valid, word in rx_log if valid}
    return sum(1 for time, word, user, _ in tx_log if user and time < before and word not in received)


def repeated_words(tx_log, rx_log):
    """User words that rx_data held, with rx_valid, more than once."""
    if not tx_log or rx_log is None:
        raise HarnessError("repeated words need the TX and RX logs")
    sent = {word for _, word, user, _ in tx_log if user}
    seen = {}
    for _, valid, word in rx_log:
        if valid and word in sent:
            seen[word] = seen.get(word, 0) + 1
    return sum(count - 1 for count in seen.values())


def wake_count(tx_log, rx_log, command, word_time, run=8):
    """Word clocks from the command to the first rclk edge at which rx_data holds a user word sent after the
    preamble, followed by the next `run` - 1 words in the order sent; None if no such edge was logged.

    Returns the count with `skipped`, the user words after the preamble that came before that word, and
    `stray`, the words with rx_valid between the command and that word that the TX never sent."""
    if not tx_log or rx_log is None:
        raise HarnessError("the wake count needs the TX and RX logs")
    if not word_time > 0:
        raise HarnessError(f"word time {word_time!r} is not positive")
    parked = [position for position, entry in enumerate(tx_log) if not entry[3]]
    if not parked:
        raise HarnessError("the TX log holds no word with DQS parked")
    after = [word for _, word, user, _ in tx_log[parked[-1] + 1:] if user]
    index = {word: position for position, word in enumerate(after)}
    sent = {word for _, word, _, _ in tx_log}
    valid = [(time, word) for time, ok, word in rx_log if ok and time > command]
    for position, (time, word) in enumerate(valid):
        if word not in index:
            continue
        first = index[word]
        following = [later for _, later in valid[position:position + run]]
        if following != after[first:first + run]:
            return None
        stray = [round((earlier_time - command) / word_time, 3) for earlier_time, earlier in valid[:position]
                 if earlier not in sent]
        return {"word_clocks": round((time - command) / word_time, 6), "skipped": first, "stray": len(stray),
                "stray_at": stray}
    return None


# RESULTS

def write_result(path, record):
    if not path:
        raise HarnessError("no results path")
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1, default=_plain)


def _plain(value):
    if isinstance(value, np.integer):
        return int(value)
    if isinstance(value, np.floating):
        return float(value)
    if isinstance(value, np.ndarray):
        return value.tolist()
    raise TypeError(f"cannot store {type(value).__name__}")


def read_result(path):
    """One case's record, which must hold its name, a pass flag and its checks."""
    if not os.path.exists(path):
        raise HarnessError(f"no result at {path}")
    try:
        with open(path) as handle:
            record = json.load(handle)
    except json.JSONDecodeError as error:
        raise HarnessError(f"garbled result at {path}: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("case"), str) \
            or not isinstance(record.get("passed"), bool) or not isinstance(record.get("checks"), list):
        raise HarnessError(f"result at {path} lacks case, passed or checks")
    for check in record["checks"]:
        if not isinstance(check, dict) or not isinstance(check.get("passed"), bool) or "name" not in check:
            raise HarnessError(f"result at {path} has a malformed check")
    if record["passed"] != (bool(record["checks"]) and all(check["passed"] for check in record["checks"])):
        raise HarnessError(f"result at {path} disagrees with its checks")
    return record


def unsigned(handle):
    """A signal's value as an integer, or None while any of its bits is unknown."""
    value = handle.value
    text = str(value)
    if text.strip("01"):
        return None
    return int(text, 2)


# COCOTB SIDE

class Harness:
    """Clocks, TX words into the link, the link's strobe-side events into the RTL, registers and the trace."""

    def __init__(self, dut, make_link, rclk_phase=0.0, extra_delay=0.0, strobe=True, rule=None,
                 stuck=None, trace_bits=(0, 5, 10, 15), seed=11):
        self.dut = dut
        self.make_link = make_link          # ui -> a fresh Link
        self.rclk_phase = rclk_phase        # fraction of a word clock by which rclk lags tx_clk
        self.stuck = dict(stuck or {})      # bit -> level forced on the line
        self.trace_bits = list(trace_bits)
        self.receiver = Receiver(extra_delay=extra_delay, strobe=strobe, rule=rule)
        self.rng = np.random.default_rng(seed)
        self.rate = 0
        self.clocks = []
        self.link = None
        self.link_pending = True
        self.go = 0
        self.cycles = 0
        self.unknown = {}
        self.packed = {}
        self.user_bytes = [[] for _ in range(BITS)]
        self.sent_words = None
        self.received = None
        self.trace = {"bits": self.trace_bits, "steps": [], "codes": [], "ends": [], "errors": []}
        self.reset_release = None
        self.done_times = []
        self.strobe = None          # DQS gate last handed to the link
        self.tx_log = None          # (time, word, user, dqs) of every TX word while logging
        self.rx_log = None          # (time, valid, word) of every rclk edge while logging
        self.command_time = None    # rclk edge at which the RX registered the last write
        self.recording = False

    # TIME
    @property
    def ui(self):
        return HALF_RATE_UI if self.rate else FULL_UI

    @property
    def word_ps(self):
        return int(round(WORD_UI * self.ui * 1e12))

    @staticmethod
    def now():
        from cocotb.utils import get_sim_time
        return get_sim_time("ps") * 1e-12

    # CLOCKS
    async def start_clocks(self):
        import cocotb
        from cocotb.clock import Clock
        from cocotb.triggers import Timer
        dut = self.dut
        period = self.word_ps
        self.clocks = [Clock(dut.tx_clk, period, unit="ps"), Clock(dut.tx_uclk, 2 * period, unit="ps")]
        for clock in self.clocks:
            clock.start(start_high=False)
        lag = int(round(self.rclk_phase * period)) % period
        rclk = Clock(dut.rclk, period, unit="ps")
        self.clocks.append(rclk)
        if lag:
            await Timer(lag, unit="ps")
        rclk.start(start_high=False)

    def stop_clocks(self):
        for clock in self.clocks:
            clock.stop()
        for name in ("tx_clk", "tx_uclk", "rclk"):
            getattr(self.dut, name).value = 0
        self.clocks = []

    # START
    async def start(self, reset_words=8):
        import cocotb
        from cocotb.triggers import ClockCycles
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("user_data", "reg_addr", "reg_write", "reg_wdata", "go", "rise_en", "fall_en", "word_en",
                     "rise_ps", "fall_ps", "word_ps", "words", "div_hold"):
            getattr(dut, name).value = 0
        dut.div_hold.value = (1 << BITS) - 1
        await self.start_clocks()
        cocotb.start_soon(self.transmit())
        cocotb.start_soon(self.watch_controls())
        await ClockCycles(dut.rclk, reset_words)
        dut.rst_n.value = 1
        self.reset_release = self.now()

    # TX WORDS AND BATCHES
    async def transmit(self):
        from cocotb.triggers import RisingEdge
        dut = self.dut
        for _ in range(10 ** 7):
            await RisingEdge(dut.tx_clk)
            now = self.now()
            if self.link_pending:
                self.link = self.make_link(self.ui)
                self.receiver.start_link(self.link, now + TX_LATENCY_UI * self.ui, self.ui)
                self.link_pending = False
                self.strobe = None

            word = unsigned(dut.tx_word)
            if word is None:
                self.unknown["tx_word"] = self.unknown.get("tx_word", 0) + 1
                word = 0
            strobe = unsigned(dut.dqs_en)
            if strobe is None:
                self.unknown["dqs_en"] = self.unknown.get("dqs_en", 0) + 1
                strobe = 1
            if strobe != self.strobe:
                self.link.set_strobe(self.link.sent_count * self.ui, bool(strobe))
                self.strobe = strobe
            bits = word_bits(word)
            for bit, level in self.stuck.items():
                bits[bit, :] = level
            self.link.append_bits(bits)
            if self.sent_words is not None:
                self.sent_words.append(word)
            if self.tx_log is not None:
                self.tx_log.append((now, word, unsigned(dut.user_valid) == 1, strobe == 1))

            if self.cycles % 2 == 0:
                data = int.from_bytes(self.rng.bytes(32), "little")
                dut.user_data.value = data
                for bit in range(BITS):
                    chunk = field_of(data, bit, 16)
                    self.user_bytes[bit] += [chunk & 0xFF, chunk >> 8]
            self.cycles += 1

            batch = self.receiver.batch(now, WORD_UI * self.ui)
            if not batch.empty():
                for name, packed in player_vectors(batch).items():
                    getattr(dut, name).value = packed
                self.go = (self.go + 1) & 0xFFFFFFFF
                dut.go.value = self.go

    # CONTROLS
    async def watch_controls(self):
        from cocotb.triggers import First
        dut = self.dut
        signals = [getattr(dut, name) for name in CONTROLS]
        for _ in range(10 ** 7):
            await First(*(signal.value_change for signal in signals))
            now = self.now()
            for name, signal in zip(CONTROLS, signals):
                value = unsigned(signal)
                if value is None:
                    self.unknown[name] = self.unknown.get(name, 0) + 1
                    continue
                if value == self.packed.get(name):
                    continue
                self.packed[name] = value
                self.receiver.control(now, name, value)
                if name == "div_rst":
                    dut.div_hold.value = (1 << BITS) - 1 if value else 0
                if name == "dly_code":
                    codes = [field_of(value, bit, 6) for bit in self.trace_bits]
                    if self.trace["codes"] and self.trace["codes"][-1][0] == now:
                        self.trace["codes"].pop()
                    self.trace["codes"].append((now, self.rate, codes))

    # REGISTERS
    async def write_register(self, address, data):
        from cocotb.triggers import RisingEdge
        dut = self.dut
        await RisingEdge(dut.rclk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await RisingEdge(dut.rclk)
        self.command_time = self.now()
        dut.reg_write.value = 0

    async def read_register(self, address):
        from cocotb.triggers import RisingEdge
        dut = self.dut
        await RisingEdge(dut.rclk)
        dut.reg_addr.value = address
        for _ in range(3):
            await RisingEdge(dut.rclk)
        value = unsigned(dut.reg_rdata)
        if value is None:
            raise HarnessError(f"register 0x{address:02x} reads {dut.reg_rdata.value}")
        return value

    async def read_errors(self, bits=range(BITS)):
        return [await self.read_register(ERRORS + bit) for bit in bits]

    async def read_codes(self, rate):
        return [decode_codes(await self.read_register(CODES + 16 * rate + bit)) for bit in range(BITS)]

    # TRAINING
    async def wait_status(self, limit):
        """Follow STATUS until done or fail, or until `limit` seconds pass; returns the decoded status."""
        from cocotb.triggers import First, ReadOnly, RisingEdge, Timer
        dut = self.dut
        await RisingEdge(dut.rclk)
        dut.reg_addr.value = STATUS
        for _ in range(3):
            await RisingEdge(dut.rclk)
        end = self.now() + limit
        last_step = None
        for _ in range(100000):
            value = unsigned(dut.reg_rdata)
            status = decode_status(value) if value is not None else None
            now = self.now()
            if status is not None and status["step"] != last_step:
                last_step = status["step"]
                self.trace["steps"].append((now, self.rate, last_step))
            if status is not None and (status["done"] or status["fail"]):
                status["time"] = now
                return status
            remaining = int(round((end - now) * 1e12))
            if remaining <= 0:
                break
            await First(dut.reg_rdata.value_change, Timer(remaining, unit="ps"))
            # STATUS is combinational, so read it once the time step has settled
            await ReadOnly()
        status = status or {}
        status.update(time=self.now(), timed_out=True)
        return status

    async def train(self, rate, limit=60e-6):
        control = CTRL_RATE if rate else 0
        await self.write_register(CTRL, control | CTRL_START)
        await self.write_register(CTRL, control)
        status = await self.wait_status(limit)
        if status.get("done") and not status.get("timed_out"):
            self.done_times.append(status["time"])
            end = "done"
        elif status.get("fail"):
            end = f"fail code {status['fail_code']}, bit {status['failing_bit']}"
        else:
            end = "no end"
        self.trace["ends"].append((status["time"], rate, status.get("step"), end))
        errors = await self.read_errors(self.trace_bits)
        self.trace["errors"].append((self.now(), rate, errors))
        return status

    async def switch_rate(self):
        """Halve every clock, keep rclk at its phase, and hand the strobe side a link at 1 Gb/s."""
        from cocotb.triggers import RisingEdge, Timer
        await RisingEdge(self.dut.tx_uclk)
        self.stop_clocks()
        self.rate = 1
        self.link_pending = True
        await Timer(SWITCH_GAP_WORDS * self.word_ps, unit="ps")
        await self.start_clocks()

    async def train_both(self, limit=60e-6):
        first = await self.train(0, limit)
        result = {"rate0": first}
        if first.get("done") and not first.get("timed_out"):
            await self.switch_rate()
            second = await self.train(1, limit)
            result["rate1"] = second
            if second.get("done") and not second.get("timed_out"):
                result["training_us"] = training_time(self.reset_release, self.done_times)
        return result

    # IDLE, WAKE AND SWITCH
    def control_word(self, extra=0):
        return (CTRL_RATE if self.rate else 0) | extra

    async def record_rx(self):
        """rx_valid and rx_data as registered at every rclk edge, while rx_log is a list."""
        from cocotb.triggers import ReadOnly, RisingEdge
        dut = self.dut
        for _ in range(10 ** 7):
            await RisingEdge(dut.rclk)
            if self.rx_log is None:
                continue
            await ReadOnly()
            valid = unsigned(dut.rx_valid)
            data = unsigned(dut.rx_data)
            if valid is None or data is None:
                self.unknown["rx_data"] = self.unknown.get("rx_data", 0) + 1
                continue
            self.rx_log.append((self.now(), valid == 1, data))

    def start_logs(self):
        import cocotb
        self.tx_log = []
        if self.rx_log is None:
            self.rx_log = []
        if not self.recording:
            cocotb.start_soon(self.record_rx())
            self.recording = True

    def stop_logs(self):
        logs = {"tx": self.tx_log, "rx": self.rx_log}
        self.tx_log = None
        self.rx_log = None
        return logs

    def hold_lead(self):
        """Word clocks from the last fall of `hold` to the first DQS edge after it at the DQS driver input."""
        history = self.receiver.controls["hold"]
        falls = [history.times[k] for k in range(1, history.count) if history.values[k] == 0 and history.values[k - 1] == 1]
        starts = [time for time, running in self.link.strobe_changes if running and math.isfinite(time)]
        if not falls or not starts:
            raise HarnessError("no fall of hold or no strobe start to measure the advance from")
        first_edge = self.receiver.base + starts[-1] + 0.5 * self.ui
        return (first_edge - falls[-1]) / (WORD_UI * self.ui)

    async def idle(self):
        """CTRL.idle; returns the rclk edge time of the command."""
        await self.write_register(CTRL, self.control_word(CTRL_IDLE))
        return self.command_time

    async def wake(self):
        """CTRL.wake; returns the rclk edge time of the command."""
        await self.write_register(CTRL, self.control_word(CTRL_WAKE))
        return self.command_time

    async def switch(self, gap_words=STOP_GAP_WORDS, limit_words=64):
        """CTRL.rate changed while trained. The clocks stop after the first tx_clk edge that sees `parked`,
        at the rclk edge that follows it, and start again at the other rate after gap_words of that rate.
        Returns (command time, stop time, restart time)."""
        from cocotb.triggers import RisingEdge, Timer
        dut = self.dut
        await self.write_register(CTRL, (0 if self.rate else CTRL_RATE))
        command = self.command_time
        for _ in range(limit_words):
            await RisingEdge(dut.tx_clk)
            if unsigned(dut.parked) == 1:
                break
        else:
            raise HarnessError(f"the TX did not park within {limit_words} word clocks of the switch")
        await RisingEdge(dut.rclk)
        stop = self.now()
        self.stop_clocks()
        self.rate = 1 - self.rate
        self.link_pending = True
        await Timer(gap_words * self.word_ps, unit="ps")
        restart = self.now()
        await self.start_clocks()
        return command, stop, restart

    # USER DATA
    async def capture(self, words):
        """rx_data of every rclk cycle with rx_valid, for `words` cycles."""
        from cocotb.triggers import RisingEdge
        dut = self.dut
        received = [[] for _ in range(BITS)]
        for _ in range(words):
            await RisingEdge(dut.rclk)
            data = unsigned(dut.rx_data)
            if unsigned(dut.rx_valid) == 1 and data is not None:
                for bit in range(BITS):
                    received[bit].append(field_of(data, bit, 8))
        return received


def bit_lags(sent, received):
    """Each bit's own index into its sent bytes at which its received bytes start, or None."""
    lags = []
    for bit, stream in enumerate(received):
        found = None
        if stream:
            for lag in range(len(sent[bit]) - len(stream) + 1):
                if sent[bit][lag:lag + len(stream)] == stream:
                    found = lag
                    break
        lags.append(found)
    return lags


def bit_errors(sent, received, lag):
    """Differing bits of each DQ bit's received bytes against its sent bytes from `lag` on."""
    errors = []
    for bit, stream in enumerate(received):
        expected = sent[bit][lag:lag + len(stream)]
        errors.append(sum(bin(a ^ b).count("1") for a, b in zip(expected, stream)) + 8 * (len(stream) - len(expected)))
    return errors


def aligned_lag(sent, received):
    """The index into the sent bytes at which every bit's received bytes start, or None; one index for all bits."""
    if not received or min(len(stream) for stream in received) == 0:
        return None
    count = min(len(stream) for stream in received)
    first = received[0][:count]
    for lag in range(len(sent[0]) - count + 1):
        if sent[0][lag:lag + count] == first and all(
                sent[bit][lag:lag + count] == received[bit][:count] for bit in range(1, len(received))):
            return lag
    return None
