import argparse
import ctypes
import os
import re
import resource
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from batwire import calibration, lane
from batwire.characterise import merge_devices
from batwire.lane import EDGE, ROOT, CircuitFailure, SimulationError, clock, code_ties, crossings, setup_from_environment, tie

# CLOCKS AND SOURCES
PERIOD = 1e-9               # cka and ckb at 1 GHz
FIRST_EDGE = 0.2e-9         # first cka rising edge at its source
CLOCK_OHMS = 50
CONTROL_OHMS = 1000         # trim, cal and en sources, as logic outputs
PAD_OHMS = 1050             # the DQ driver's series resistor, so the pad source acts as its DC path
MAX_STEP = 20e-12           # as in the lane, since 40 ps moved the duty-cycle error by 4 ps
DECISION_DELAY = 0.75e-9    # q is read this long after its clock edge, before the next one
READ_MARGIN = 0.05e-9       # simulated beyond the last read of q

# CALIBRATION
SETTLE_CYCLES = 2           # decisions left out after each trim change, while the latches leave their start state

# FLIP SEARCH
RESOLUTION = 0.5e-3         # widest flip bracket at the SA inputs
PAD_RESOLUTION = 20e-6      # a pad bracket this narrow is closed, whatever the SA inputs read
FLIP_WINDOW = 26e-3         # SA input each side of zero searched first, 7 steps to 0.41 mV
PAD_LEVELS = 7              # operating points across the pad range, 0.3 V apart, that place the window
FLIP_STEP_LIMIT = 18
STRONG = 0.3                # pad volts beyond the tried level for the decision before it
SWITCH_AFTER = 50e-12       # the pad moves this long after a clock edge
SIDES = ("a", "b")
SIGNS = ("low", "high")     # the decision before the searched one

# STROBE PATH
STROBE_CODE = 32
STROBE_EDGE = 0.25e-9       # first ckq edge, a quarter period into the run
STROBE_SETTLE = 17e-9       # each pin's duty cycle is then within 0.5 ps of its value at 30 ns
STROBE_CYCLES = 4
FIT_WINDOW = (9e-9, 15e-9)  # cycles fitted with one geometric decay, once the TIA's own settling is over
FIT_RMS = 0.02e-12          # largest misfit of an accepted decay
FIT_RATIO = 0.85            # largest accepted decay ratio a cycle
CKA_OTHER_LOAD = 4.5e-15    # rx_div and rx_demux on cka, the characterised cka load less ckb's at tt
STROBE_FILES = ("channel", "byte_load")

SA_INPUT = lane.SA_INPUT
STOP_LINE = re.compile(r"^\s*(\d+)\s+stop when")
ERROR_WORDS = ("Error", "ERROR", "Fatal", "fatal", "Timestep too small", "aborted", "could not find a valid modelname",
               "no such command", "no such vector", "Unable to open", "Too few parameters", "Too many parameters",
               "undefined parameter", "Undefined parameter")


# LIBNGSPICE SESSION

class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def error_lines(lines):
    return [line for line in lines if any(word in line for word in ERROR_WORDS)]


class Session:
    """One libngspice instance, so that the kit's models load once for every step of a search."""

    def __init__(self, log_path, library="libngspice.so"):
        try:
            self.library = ctypes.CDLL(library)
        except OSError as error:
            raise SimulationError(f"{library} cannot be loaded: {error}") from None
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = None

        # The callbacks are kept on the object because ctypes frees them with their last reference.
        self._print = _PRINT(self._on_print)
        self._status = _PRINT(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        self._running = _RUNNING(lambda running, ident, user: 0)
        if self.library.ngSpice_Init(self._print, self._status, self._exit, None, None, self._running, None):
            raise SimulationError("ngSpice_Init failed")

        # The start-up file's num_threads does not reach the library, which then runs two OpenMP threads.
        self.command("set num_threads=1")

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        line = line[7:] if line.startswith("stdout ") else line
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, immediate, quitting, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        mark = len(self.lines)
        code = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        bad = error_lines(self.lines[mark:])
        if code or bad or self.exited is not None:
            raise SimulationError(f"ngspice failed on '{text[:60]}' ({code}, exit {self.exited}): "
                                  f"{' | '.join(bad[:3]) or 'no message'}; see {self.log.name}")

    def pause_at(self, instant):
        """Halt the next run at the first time point past the instant, and return the stop's number."""
        self.command(f"stop when time > {instant:.6e}")
        mark = len(self.lines)
        self.command("status")
        numbers = [match.group(1) for match in (STOP_LINE.match(line) for line in self.lines[mark:]) if match]
        if not numbers:
            raise SimulationError("ngspice lists no stop after one was set")
        return numbers[-1]

    def vector(self, name, least=2):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < least:
            raise SimulationError(f"ngspice holds no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def close(self):
        self.log.close()


# DECK PIECES

def deck_start(setup, title, files=()):
    return [f"* batwire {title} at {setup.corner}", f'.include "{setup.header}"', f'.include "{setup.netlist}"',
            *(f'.include "{ROOT / "spice" / name}.sp"' for name in files), ""]


def source(name, node, value, ohms):
    return [f"v{name} {node}_src 0 dc {value:.4g}", f"r{name} {node}_src {node} {ohms}"]


def frontend_deck(setup):
    """rx_frontend alone, with every control from a source that the search can alter."""
    vdd = setup.vdd
    lines = deck_start(setup, "SA offset after trim")
    lines += ["* SUPPLIES", "vmain vdd 0 {vdd}", "vrxdq rxdq 0 {vdd}", "",
              "* CLOCKS",
              f"vcka cka_src 0 {clock(PERIOD, FIRST_EDGE, vdd)}", f"rcka cka_src cka {CLOCK_OHMS}",
              f"vckb ckb_src 0 {clock(PERIOD, FIRST_EDGE + PERIOD / 2, vdd)}", f"rckb ckb_src ckb {CLOCK_OHMS}", "",
              "* PAD",
              f"vpad pad_src 0 pwl(0 0 1e-6 0)", f"rpad pad_src dqrx {PAD_OHMS}",
              "xparkdqrx 0 txoff dqrx vdd 0 tx_driver", tie("txoff", 0), "",
              "* CONTROLS", *source("cal", "cal", vdd, CONTROL_OHMS), *source("en", "rxon", vdd, CONTROL_OHMS)]
    for side in SIDES:
        for bit in range(calibration.TRIM_BITS):
            lines += source(f"t{side}{bit}", f"t{side}{bit}", 0.0, CONTROL_OHMS)
    lines += ["", "* FRONT END",
              "xfe dqrx cal rxon cka ckb ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 qa qb rxdq 0 rx_frontend",
              "* the demultiplexer's latch inputs", "cqa qa 0 5f", "cqb qb 0 5f", ".end"]
    return "\n".join(lines) + "\n"


def strobe_deck(setup, trim_a, trim_b):
    """DQS as the lane sends it through the strobe path at a mid code, into rx_frontend's clock pins."""
    vdd = setup.vdd
    lines = deck_start(setup, "strobe duty cycle", STROBE_FILES)
    lines += ["* SUPPLIES", "vmain vdd 0 {vdd}", *(f"v{part} {part} 0 {{vdd}}" for part in ("txdqs", "rxdqs", "rxdq")),
              "vbyte bytevdd 0 {vdd}", "",
              "* STROBE", f"vckq ckq_src 0 {clock(PERIOD, STROBE_EDGE, vdd)}", "rckq ckq_src ckq 50",
              tie("dqslo", 0), tie("dqshi", 1), "xdqsmux dqslo dqshi ckq dqsser vdd 0 mux2",
              "xtxdqs dqsser txon dqstx txdqs 0 tx_driver",
              "xchdqs dqstx dqsrx 0 0 0 0 channel rscale={route_rscale} cscale={route_cscale}",
              "xparkdqstx dqstx parkdqstx rxoff vdd 0 rx_tia", "xparkdqsrx 0 txoff dqsrx vdd 0 tx_driver",
              "xrxdqs dqsrx dqstia rxon rxdqs 0 rx_tia",
              "xlim dqstia rxon 0 dqslim rxdqs 0 rx_limiter",
              "xbyte dqslim bytevdd 0 byte_load",
              "xdline dqslim code0 code1 code2 code3 code4 code5 half cka ckb rxdqs 0 rx_dline",
              *code_ties("code", STROBE_CODE, 6), tie("half", 0),
              tie("txon", 1), tie("rxon", 1), tie("rxoff", 0), tie("txoff", 0), "",
              "* SA CLOCK-PIN LOADS",
              "xfe dqrx cal rxon cka ckb ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 qa qb rxdq 0 rx_frontend",
              "xparkdqrx 0 txoff dqrx vdd 0 tx_driver", tie("cal", 0),
              *code_ties("ta", trim_a, 5), *code_ties("tb", trim_b, 5), "cqa qa 0 5f", "cqb qb 0 5f",
              "* rx_div and rx_demux stand as a capacitor on cka because as devices they doubled the run",
              f"cckaother cka 0 {CKA_OTHER_LOAD:.3g}", ".end"]
    return "\n".join(lines) + "\n"


# WAVEFORM MEASURES

def values_at(times, values, instants):
    instants = np.asarray(instants, dtype=float)
    if len(times) < 2 or np.any(instants < times[0]) or np.any(instants > times[-1]):
        raise SimulationError("an instant lies outside the simulated time")
    return np.interp(instants, times, values)


def clock_edges(times, wave, level, count):
    """The first count rising edges of a clock pin, or a failure when fewer arrive."""
    edges = crossings(times, wave, level, True)
    if len(edges) < count:
        raise CircuitFailure(f"{len(edges)} clock edges arrived where {count} were expected")
    return edges[:count]


def count_ones(times, q, edges, level, delay=DECISION_DELAY):
    return int(np.count_nonzero(values_at(times, q, np.asarray(edges) + delay) > level))


def duty_error(times, wave, level, window):
    """Mean high time less half the mean period, over the rising edges inside the window."""
    rises = crossings(times, wave, level, True)
    falls = crossings(times, wave, level, False)
    rises = rises[(rises >= window[0]) & (rises < window[1])]
    if len(rises) < 3:
        raise CircuitFailure(f"{len(rises)} rising edges in the duty window, fewer than three")
    highs = []
    for rise in rises[:-1]:
        later = falls[falls > rise]
        if not len(later):
            raise CircuitFailure("a rising edge has no falling edge after it")
        highs.append(later[0] - rise)
    return float(np.mean(highs) - np.mean(np.diff(rises)) / 2)


def cycle_duty_errors(times, wave, level, window):
    """Rise time and high time less half its own period, of every cycle that starts inside the window."""
    rises = crossings(times, wave, level, True)
    falls = crossings(times, wave, level, False)
    cycles = []
    for rise, following in zip(rises[:-1], rises[1:]):
        later = falls[(falls > rise) & (falls < following)]
        if window[0] <= rise < window[1] and len(later):
            cycles.append((rise, later[0] - rise - (following - rise) / 2))
    if len(cycles) < 5:
        raise CircuitFailure(f"{len(cycles)} whole cycles in the fit window, fewer than five")
    return np.array(cycles)


def settled_duty(errors):
    """The value that per-cycle duty errors settle to, fitted as value + amplitude * ratio**cycle.

    The ratio comes from successive differences, and the value and amplitude from a linear fit.
    Returns the value, the ratio and the rms misfit.
    """
    errors = np.asarray(errors, dtype=float)
    steps = np.diff(errors)
    spread = np.sum(steps[:-1] ** 2)
    ratio = float(np.sum(steps[1:] * steps[:-1]) / spread) if spread > 0 else 0.0
    basis = np.vstack([np.ones(len(errors)), ratio ** np.arange(len(errors))]).T
    (value, amplitude), *_ = np.linalg.lstsq(basis, errors, rcond=None)
    misfit = float(np.sqrt(np.mean((basis @ (value, amplitude) - errors) ** 2)))
    return float(value), ratio, misfit


def larger_magnitude(first, second):
    return first if abs(first) >= abs(second) else second


# CALIBRATION ON THE TRANSISTORS

@dataclass
class Bench:
    session: Session
    vdd: float
    runs: int = 0
    points: int = 0
    counted: dict = field(default_factory=dict)     # ones at trims already run
    read: dict = field(default_factory=dict)        # decisions read at those trims
    inputs: dict = field(default_factory=dict)      # SA inputs at those reads, by side

    def set_trims(self, trim_a, trim_b):
        for side, code in zip(SIDES, (trim_a, trim_b)):
            for bit in range(calibration.TRIM_BITS):
                self.session.command(f"alter vt{side}{bit} dc = {self.vdd * (code >> bit & 1):.4g}")

    def set_level(self, name, high):
        self.session.command(f"alter v{name} dc = {self.vdd if high else 0.0:.4g}")

    def set_pad(self, points):
        flat = " ".join(f"{value:.6e}" for point in points for value in point)
        self.session.command(f"compose padwave values {flat}")
        self.session.command("alter @vpad[pwl] = padwave")

    def pad_line(self, levels):
        """v(ref) - v(tia) at the operating point of each pad source level.

        A DC sweep would be cheaper, but here it follows the state that the previous analysis
        left and read up to 13 mV apart from the operating point at the same level.
        """
        seen = []
        for level in levels:
            self.set_pad([(0.0, level), (PERIOD, level)])
            self.session.command("destroy all")
            self.session.command("delete all")
            self.session.command("op")
            ref, tia = (self.session.vector(name, least=1)[0] for name in SA_INPUT)
            seen.append(ref - tia)
        return np.array(seen)

    def transient(self, stop, probes, pauses=(), settled=None):
        """One run from its own operating point, holding only the probes. The run halts at each
        pause in turn and ends there once settled(waves) holds."""
        self.session.command("destroy all")
        self.session.command("delete all")
        self.session.command("save " + " ".join(probes))
        pending = [instant for instant in pauses if instant < stop]
        number = self.session.pause_at(pending.pop(0)) if pending else None
        self.session.command(f"tran 2p {stop:.4e} 0 {MAX_STEP:.0e}")
        while True:
            waves = {name: self.session.vector(name) for name in ("time", *probes)}
            if number is None or settled(waves):
                break
            self.session.command(f"delete {number}")
            number = self.session.pause_at(pending.pop(0)) if pending else None
            self.session.command("resume")
        self.runs += 1
        self.points += len(waves["time"])
        return waves

    def decide(self, trim_a, trim_b):
        """Ones counted by SA a and SA b with cal high, over the logic's count of decisions or
        over as many as settle both majorities."""

        # Every transient starts from its own operating point, so a pair of trims already run gives the same counts again.
        if (trim_a, trim_b) in self.counted:
            return self.counted[trim_a, trim_b]

        # The run halts after each decision of SA b from the first that could settle a majority,
        # and ends once no later decision can turn either one. The counts returned then fall on
        # the same side of the majority as full counts would.
        self.set_trims(trim_a, trim_b)
        count = SETTLE_CYCLES + calibration.DECISIONS
        first_read = FIRST_EDGE + PERIOD / 2 + DECISION_DELAY + READ_MARGIN
        pauses = [first_read + (SETTLE_CYCLES + read - 1) * PERIOD for read in range(1, calibration.DECISIONS)
                  if majority_settled(0, read) or majority_settled(read, read)]
        waves = self.transient(first_read + (count - 1) * PERIOD, ("cka", "ckb", "qa", "qb", *SA_INPUT), pauses,
                               lambda waves: all(majority_settled(*ones_read(waves, side, self.vdd)) for side in SIDES))
        counts = [ones_read(waves, side, self.vdd) for side in SIDES]
        if any(read < calibration.DECISIONS and not majority_settled(ones, read) for ones, read in counts):
            raise CircuitFailure("a calibration run ended before its majorities were settled")
        self.counted[trim_a, trim_b] = tuple(ones for ones, _ in counts)
        self.read[trim_a, trim_b] = tuple(read for _, read in counts)
        self.inputs[trim_a, trim_b] = {side: inputs_read(waves, side, self.vdd) for side in SIDES}
        return self.counted[trim_a, trim_b]


def ones_read(waves, side, vdd):
    """Ones and decisions read so far from one SA after the dropped ones, at most the logic's count."""
    edges = read_edges(waves, side, vdd)
    return count_ones(waves["time"], waves[f"q{side}"], edges, vdd / 2), len(edges)


def read_edges(waves, side, vdd):
    times = waves["time"]
    edges = crossings(times, waves[f"ck{side}"], vdd / 2, True)
    return edges[edges + DECISION_DELAY <= times[-1]][SETTLE_CYCLES:SETTLE_CYCLES + calibration.DECISIONS]


def inputs_read(waves, side, vdd):
    """v(tia) and v(ref) at each counted edge of one SA, as two arrays."""
    edges = read_edges(waves, side, vdd)
    if not len(edges):
        raise CircuitFailure(f"SA {side} made no counted decision, so its inputs cannot be read")
    ref, tia = (values_at(waves["time"], waves[name], edges) for name in SA_INPUT)
    return tia, ref


def input_summary(inputs):
    """Mean v(tia) and v(ref), and the difference ref - tia of largest magnitude, over every read given."""
    tia = np.concatenate([pair[0] for pair in inputs])
    ref = np.concatenate([pair[1] for pair in inputs])
    if not len(tia):
        raise CircuitFailure("no SA input was read during calibration")
    difference = ref - tia
    return float(np.mean(tia)), float(np.mean(ref)), float(difference[np.argmax(np.abs(difference))])


def majority_settled(ones, read, decisions=calibration.DECISIONS):
    """True when the decisions still to come cannot change the logic's majority."""
    return calibration.wants_higher(ones, decisions) == calibration.wants_higher(ones + decisions - read, decisions)


def strong_level(level, sign, vdd):
    return min(vdd, level + STRONG) if sign == "high" else max(0.0, level - STRONG)


TRIES = tuple((side, sign) for side in SIDES for sign in SIGNS)


def flip_plan(tried, vdd):
    """Pad source points and the clock edge index of each try, in the order a after low,
    a after high, b after low, b after high, for as many tried levels as are given. Each try
    is one decision at a strong level of its sign, then the tried level one clock period later.
    The run starts at the first try's strong level, so its operating point sets up the first
    decision."""
    if not 1 <= len(tried) <= len(TRIES):
        raise ValueError(f"{len(tried)} tried levels, where 1 to {len(TRIES)} fit in one run")
    points, tests, at = [(0.0, strong_level(tried[0], TRIES[0][1], vdd))], [], 0.0
    for index, (level, (side, sign)) in enumerate(zip(tried, TRIES)):
        strong = strong_level(level, sign, vdd)
        edge = 2 * index + 1
        tried_at = FIRST_EDGE + (PERIOD / 2 if side == "b" else 0.0) + edge * PERIOD
        for start, value in ((tried_at - 2 * PERIOD + SWITCH_AFTER, strong), (tried_at - PERIOD + SWITCH_AFTER, level)):
            if start > at:
                points += [(start, points[-1][1]), (start + EDGE, value)]
                at = start + EDGE
        tests.append((side, sign, edge))
    return points, tests


@dataclass
class Try:
    level: float            # pad source
    seen: float             # SA input difference at the tried edge
    before: int
    decided: int
    strong: float = None    # pad source for the decision before
    seen_before: float = None


def run_tries(bench, tried):
    """One transient of the tries of flip_plan."""
    points, tests = flip_plan(tried, bench.vdd)
    bench.set_pad(points)
    last = max(edge + (0.5 if side == "b" else 0.0) for side, _, edge in tests)
    waves = bench.transient(FIRST_EDGE + last * PERIOD + DECISION_DELAY + READ_MARGIN, ("cka", "ckb", "qa", "qb", *SA_INPUT))
    times, level = waves["time"], bench.vdd / 2
    difference = waves[SA_INPUT[0]] - waves[SA_INPUT[1]]
    tries = []
    for index, (side, sign, edge) in enumerate(tests):
        q = waves[f"q{side}"]
        edges = clock_edges(times, waves[f"ck{side}"], level, edge + 1)
        before = count_ones(times, q, edges[edge - 1:edge], level)
        decided = count_ones(times, q, edges[edge:edge + 1], level)
        seen_before, seen = values_at(times, difference, edges[edge - 1:edge + 1])
        tries.append(Try(tried[index], float(seen), before, decided, strong_level(tried[index], sign, bench.vdd), float(seen_before)))
    return tries, [test[:2] for test in tests]


def pad_gain(levels, seen):
    """Slope and zero crossing of the SA input against the pad source, on the line through the
    first two levels whose inputs lie either side of zero, or (None, None) when none do."""
    levels, seen = np.asarray(levels, dtype=float), np.asarray(seen, dtype=float)
    if len(levels) < 2 or len(levels) != len(seen) or np.any(np.diff(levels) <= 0):
        raise CircuitFailure("the pad levels are garbled, so the pad's gain cannot be fitted")
    sides = np.nonzero(np.sign(seen[1:]) != np.sign(seen[:-1]))[0]
    if not len(sides):
        return None, None
    first = sides[0]
    slope = (seen[first + 1] - seen[first]) / (levels[first + 1] - levels[first])
    return float(slope), float(levels[first] - seen[first] / slope)


def flip_search(bench, step_limit=FLIP_STEP_LIMIT, resolution=RESOLUTION, window=FLIP_WINDOW):
    """Each SA's flip input and every try made, by bisection of the pad level.

    Operating points across the pad range give the pad's gain, and every bracket starts as the
    window around zero SA input. An end taken from them goes back to the end of the pad range
    when the bisection closes on it without a flip. A bracket is closed when it is within the
    resolution at the SA inputs or within PAD_RESOLUTION on the pad. The search ends when every
    bracket is closed, and a run leaves out the closed tries that would come last in it.
    """
    low, high = [0.0] * 4, [bench.vdd] * 4
    guessed = [[False, False] for _ in range(4)]
    at_one, at_zero, history = [None] * 4, [None] * 4, [[] for _ in range(4)]
    tests, span, steps = list(TRIES), None, 0

    # WINDOW FROM THE PAD GAIN
    levels = np.linspace(0.0, bench.vdd, PAD_LEVELS)
    gain, centre = pad_gain(levels, bench.pad_line(levels))
    if gain is not None and gain > 0:
        span = window / gain
        for index in range(4):
            if low[index] < centre - span < high[index]:
                low[index], guessed[index][0] = centre - span, True
            if low[index] < centre + span < high[index]:
                high[index], guessed[index][1] = centre + span, True

    def bracket(index):
        if at_one[index] is None or at_zero[index] is None:
            return None
        return abs(at_one[index][0] - at_zero[index][0])

    def closed(index):
        width = bracket(index)
        return width is not None and (width <= resolution or high[index] - low[index] <= PAD_RESOLUTION)

    for steps in range(1, step_limit + 1):
        count = 1 + max(index for index in range(4) if not closed(index))
        tries, _ = run_tries(bench, [(a + b) / 2 for a, b in zip(low[:count], high[:count])])
        for index, one in enumerate(tries):
            history[index].append(one)
            if one.decided:
                high[index], at_one[index], guessed[index][1] = one.level, (one.seen, one.before), False
            else:
                low[index], at_zero[index], guessed[index][0] = one.level, (one.seen, one.before), False

        if all(closed(index) for index in range(4)):
            break

        # REOPEN A WRONG WINDOW END
        for index in range(4):
            if span is None or high[index] - low[index] >= span / 8:
                continue
            if guessed[index][0]:
                low[index], guessed[index][0] = 0.0, False
            if guessed[index][1]:
                high[index], guessed[index][1] = bench.vdd, False

    # CLOSED PAD, OPEN INPUTS
    # The SA inputs at an edge move by a few mV with the decisions around it (kickback through
    # the calibration switches), so the two sides of a closed pad bracket can still read apart.
    # Such a bracket is accepted, and its spread is added to the residual as an uncertainty.
    found = flip_inputs(at_one, at_zero, tests)
    widths = [bracket(index) for index in range(4)]
    if not all(closed(index) for index in range(4)):
        raise CircuitFailure(f"a flip bracket is {max(widths) * 1e3:.3f} mV wide after {step_limit} steps, "
                             f"wider than {resolution * 1e3:.2f} mV")
    placed = f"pad gain {gain:.4f} at the operating point" if gain is not None else "no zero input at the operating point"
    print(f"flip search: {steps} steps, widest bracket {max(widths) * 1e3:.3f} mV, {placed}")
    spreads = {side: max(max(widths[index], resolution) for index, (name, _) in enumerate(tests) if name == side) for side in SIDES}
    return found, history, tests, spreads


def flip_inputs(at_one, at_zero, tests):
    """Each SA's flip input from the last tries on both sides, both signs averaged, and its hysteresis."""
    found = {}
    for index, (side, sign) in enumerate(tests):
        if at_one[index] is None or at_zero[index] is None:
            raise CircuitFailure(f"SA {side} after a {sign} decision never flipped over the pad source's range")
        wanted = 1 if sign == "high" else 0
        if at_one[index][1] != wanted or at_zero[index][1] != wanted:
            raise CircuitFailure(f"SA {side}: the decision before the try was not {sign}, so {STRONG} V does not reach across")
        found[side, sign] = (at_one[index][0] + at_zero[index][0]) / 2
    return found


def offsets_of(flips):
    """Each SA's offset as the mean of its two flips, and its hysteresis as their difference."""
    return {side: ((flips[side, "low"] + flips[side, "high"]) / 2, flips[side, "high"] - flips[side, "low"]) for side in SIDES}


# STROBE PATH

def merged_cell(text, cell):
    """The netlist with the identical parallel devices of one subcircuit merged, and that
    subcircuit's count of device lines before and after.

    The kit scales a device's mismatch by 1/sqrt(mult) and not by m, so every merged device
    gets mult as well as m, and its spread stays that of its fingers together.
    """
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*(\n|$)", text)
    if not match:
        raise SimulationError(f"the netlist holds no subcircuit {cell}")
    merged, before, after = merge_devices(match.group(0))
    merged = re.sub(r"\sm=(\d+)$", r" m=\1 mult=\1", merged, flags=re.MULTILINE)
    return text[:match.start()] + merged + text[match.end():], before, after


def strobe_duty(session, setup, trim_a, trim_b):
    """Duty-cycle error at cka and ckb once the limiter's input coupling has settled.

    The run halts after the fit window, and each pin's settled value is taken from the fit when
    both fits hold. Otherwise the run goes on, and the mean over the late window is taken.
    """
    stop = STROBE_SETTLE + (STROBE_CYCLES + 0.5) * PERIOD

    # MERGED CLOCK-PIN LOAD
    # The second rx_frontend is only the clock pins' load, and it is the last block in the deck
    # to draw mismatch, so merging its parallel devices leaves the strobe path's own draws as
    # they were while the deck loads and runs faster.
    try:
        text = Path(setup.netlist).read_text()
    except OSError as error:
        raise SimulationError(f"netlist {setup.netlist} cannot be read ({error.strerror})") from None
    text, before, after = merged_cell(text, "rx_frontend")
    netlist = setup.folder / "strobe_cells.spice"
    netlist.write_text(text)
    path = setup.folder / "strobe.sp"
    path.write_text(strobe_deck(replace(setup, netlist=netlist), trim_a, trim_b))
    started = cpu_seconds()
    session.command("remcirc")
    session.command("destroy all")
    session.command("delete all")
    session.command(f"source {path}")
    session.command("option klu")
    loaded = cpu_seconds()
    session.command("save cka ckb")
    number = session.pause_at(FIT_WINDOW[1] + 1.5 * PERIOD)
    session.command(f"tran 2p {stop:.4e} 0 {MAX_STEP:.0e}")

    # FIT OF THE DECAY
    times, level = session.vector("time"), setup.vdd / 2
    fits = {side: settled_duty(cycle_duty_errors(times, session.vector(f"ck{side}"), level, FIT_WINDOW)[:, 1]) for side in SIDES}
    held = all(misfit <= FIT_RMS and 0 <= ratio <= FIT_RATIO for _, ratio, misfit in fits.values())
    summary = ", ".join(f"{side} ratio {ratio:.3f} misfit {misfit * 1e12:.3f} ps" for side, (_, ratio, misfit) in fits.items())
    if held:
        print(f"strobe path: {len(times)} time points, {loaded - started:.1f} s to load, {cpu_seconds() - loaded:.1f} s to simulate, "
              f"clock-pin rx_frontend merged from {before} to {after} devices, "
              f"settled values from the fit ({summary})")
        return {side: fits[side][0] for side in SIDES}

    # LATE WINDOW
    session.command(f"delete {number}")
    session.command("resume")
    times = session.vector("time")
    print(f"strobe path: {len(times)} time points, {loaded - started:.1f} s to load, {cpu_seconds() - loaded:.1f} s to simulate, "
          f"clock-pin rx_frontend merged from {before} to {after} devices, window means, since the fit missed ({summary})")
    window = (STROBE_SETTLE, STROBE_SETTLE + STROBE_CYCLES * PERIOD)
    return {side: duty_error(times, session.vector(f"ck{side}"), level, window) for side in SIDES}


# RUN

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def run(setup):
    started = cpu_seconds()
    session = Session(setup.folder / "satrim.log")
    try:
        path = setup.folder / "frontend.sp"
        path.write_text(frontend_deck(setup))
        session.command(f"source {path}")
        session.command("option klu")
        loaded = cpu_seconds()
        bench = Bench(session, setup.vdd)

        # CALIBRATION
        bench.set_level("cal", True)
        result = calibration.search(bench.decide)
        calibrated = cpu_seconds()
        for step in result.steps:
            read_a, read_b = bench.read[step.trim_a, step.trim_b]
            print(f"calibration step: trims {step.trim_a} {step.trim_b}, ones {step.ones_a} of {read_a} and {step.ones_b} of {read_b} "
                  f"decisions read")
            for side in SIDES:
                tia, ref, difference = input_summary([bench.inputs[step.trim_a, step.trim_b][side]])
                print(f"calibration inputs at SA {side}'s edges: v(tia) {tia * 1e3:.2f} mV, v(ref) {ref * 1e3:.2f} mV, "
                      f"v(ref) - v(tia) up to {difference * 1e3:.3f} mV")
        cal_tia, cal_ref, cal_difference = input_summary([pair for inputs in bench.inputs.values() for pair in inputs.values()])

        # FLIP INPUTS AT THE CODES FOUND
        bench.set_trims(result.trim_a, result.trim_b)
        bench.set_level("cal", False)
        flips, history, tests, spreads = flip_search(bench)
        offsets = offsets_of(flips)
        searched = cpu_seconds()

        duty = strobe_duty(session, setup, result.trim_a, result.trim_b)
    finally:
        session.close()

    print(f"trim_a = {result.trim_a}")
    print(f"trim_b = {result.trim_b}")
    print(f"cal_fail = {int(result.failed)}")
    print(f"cal_tia_mv = {cal_tia * 1e3:.2f}")
    print(f"cal_ref_mv = {cal_ref * 1e3:.2f}")
    print(f"cal_difference_mv = {cal_difference * 1e3:.3f}")
    print(f"residual_a_mv = {offsets['a'][0] * 1e3:.3f}")
    print(f"residual_b_mv = {offsets['b'][0] * 1e3:.3f}")
    print(f"flip_spread_a_mv = {spreads['a'] * 1e3:.3f}")
    print(f"flip_spread_b_mv = {spreads['b'] * 1e3:.3f}")
    print(f"residual_mv = {max(abs(offsets[side][0]) + spreads[side] / 2 for side in SIDES) * 1e3:.3f}")
    print(f"hysteresis_a_mv = {offsets['a'][1] * 1e3:.3f}")
    print(f"hysteresis_b_mv = {offsets['b'][1] * 1e3:.3f}")
    print(f"duty_error_a_ps = {duty['a'] * 1e12:.2f}")
    print(f"duty_error_b_ps = {duty['b'] * 1e12:.2f}")
    print(f"duty_error_ps = {larger_magnitude(duty['a'], duty['b']) * 1e12:.2f}")
    print(f"cpu_seconds = {cpu_seconds() - started:.1f}")
    print(f"CPU: {loaded - started:.1f} s to load, {calibrated - loaded:.1f} s to calibrate, "
          f"{searched - calibrated:.1f} s to find the flips ({bench.runs} front-end transients, {bench.points} time points in all), "
          f"{cpu_seconds() - searched:.1f} s for the strobe path")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batwire.satrim")
    parser.parse_args(argv)
    try:
        setup = setup_from_environment()
        # ngspice writes its model-check file into the working folder
        os.chdir(setup.folder)
        if not os.environ.get("SIGNOFF_SEED"):
            print("satrim: no SIGNOFF_SEED, so this run draws no mismatch")
        run(setup)
    except (SimulationError, CircuitFailure, ValueError) as error:
        print(f"satrim failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
