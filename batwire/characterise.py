import json
import re
import resource
import sys
from dataclasses import dataclass, field

import numpy as np

from batwire import lane, measure, model
from batwire.lane import (EDGE, MAX_STEP, ROOT, SOURCE_OHMS, UI, CircuitFailure, SimulationError, clock, code_ties,
                          crossings, pwl, read_columns, setup_from_environment, simulate, tie)

# SAMPLING
DT = 5e-12                  # step and crosstalk samples
STEP_TIME = 12e-9           # length of every step response
SPACING = 28                # UI between events, settled step plus margin
START = SPACING             # UI of steady low before the first event, after mux8 has sent its first word
NEIGHBOUR_START = lane.FIRST_EDGE + lane.LAUNCH + 3.5e-9   # neighbour bit 0, near the victim's first bit out of mux8
SETTLE_WINDOW = 1e-9        # drift of a step over its last ns, printed as settling

# PRBS CHECK
PRBS_BITS = 48
PRBS_SEED = 0x5A

# STROBE PATH
NORMAL_PERIOD = 2 * UI      # DQS at 2 Gb/s
HALF_PERIOD = 4 * UI        # DQS at 1 Gb/s
STROBE_FIRST_EDGE = lane.FIRST_EDGE + UI / 2   # first ckq rising edge, as in the lane
MARKER_AFTER = 6e-9         # one DQS pulse left out this long after a section starts
SHORTEST_PATH = 1e-9        # no cka edge answers the marker sooner
LONGEST_PATH = 10e-9        # nor later, at the codes next to a marker
NORMAL_WARM_UP = 20e-9      # the limiter settles within about 1 ps of its delay
HALF_WARM_UP = 12e-9
RAMP_STEP = 1e-9
RAMP_CODES = 4              # a larger jump swallows the strobe pulses in flight
NORMAL_DWELL = 7e-9         # longer than the slow corner's longest delay plus one period
HALF_DWELL = 12e-9
DLINE_CODES = list(range(0, 64, 4)) + [63]   # characterised codes, the rest interpolated
HALF_CODES = list(range(0, 64, 16)) + [63]
SENSITIVITY_CODES = (0, 63)
DATA_WORD = (0, 1, 0, 1, 0, 1, 0, 1)   # mux8 toggles every UI, so every bit boundary gives a grid edge
LAUNCH_MODES = ((0, [0], 6e-9), (1, [0], 8e-9))   # one slot in each mode, after the mux8 pipeline has filled
LAUNCH_DWELL = 8e-9
LOAD_FIRST_EDGE = 1e-9
LOAD_RELEASE = 2e-9         # rx_div starts early, so that ck2 and ck4 load the window
LOAD_STOP = 8e-9
LOAD_SOURCE_OHMS = 50
SUPPLY_STEP = 25e-3         # on the receiver's strobe supply
TEMPERATURE_STEP = 10.0

# SENSE AMPLIFIER
TRIM_CODES = (0, 8, 16, 24, 31)
MID_CODE = 16
SIDES = ("low", "high")     # sign of the decision before the one searched
SEARCH_SPAN = 0.5           # +- volts of the bisection
SEARCH_STEPS = 14
SA_MIN_INPUT = 1e-3
CLOCK_OHMS = 2 * SOURCE_OHMS   # five SAs a source


@dataclass(frozen=True)
class SaMode:
    name: str               # suffix of the instance and clock names
    pin: str                # net on the cal pin
    sides: tuple


IN_USE = SaMode("", "0", SIDES)
# The calibration-mode shift is measured at TRIM_CODES and interpolated, because five more SAs
# already cost 37 CPU s at tt and every code would cost several times that.
CAL_MODE = SaMode("cal", "vdd", ("low",))
MODES = (IN_USE, CAL_MODE)

# WAKE
WAKE_START = 1e-9           # en rises
WAKE_STOP = 20e-9
WAKE_STEP = 100e-12         # nothing switches after en, so a long step keeps the run to seconds
# The TIA output and ref each settle within 2 mV, under a third of the smallest trim step and about
# 1 % of the slow corner's eye, so the thresholds that training stored still hold at the first word.
WAKE_TOLERANCE = 2e-3
WAKE_FINAL = 2e-9           # the mean over the run's last 2 ns is the final value
WAKE_OHMS = 100             # en comes from a register through its own buffer

# NOISE
NOISE_START = 1e6
NOISE_STOP = 10e9
NOISE_POINTS = 20           # per decade

SA_PROBES = tuple(f"v({node})" for node in lane.SA_INPUT)
STROBE_PROBES = ("v(dqsser)", "v(cka)")
DECK_FILES = ("mux8", "channel", "byte_load")


# WAVEFORM MEASURES

def checked_wave(waves, names):
    missing = [name for name in ("time", *names) if name not in waves]
    if missing:
        raise SimulationError(f"waveform lacks {', '.join(missing)}")
    times = np.asarray(waves["time"], dtype=float)
    if len(times) < 10 or np.any(np.diff(times) <= 0):
        raise SimulationError("waveform time is short or not increasing")
    for name in names:
        if len(waves[name]) != len(times) or not np.all(np.isfinite(waves[name])):
            raise SimulationError(f"waveform {name} is garbled")
    return times


def edge_near(times, values, level, rising, expected, window=0.2e-9):
    """The single crossing of level in one direction within window of the expected time."""
    found = crossings(times, values, level, rising)
    near = found[np.abs(found - expected) < window]
    if len(near) != 1:
        raise CircuitFailure(f"{len(near)} {'rising' if rising else 'falling'} crossings near {expected * 1e9:.3f} ns, expected one")
    return float(near[0])


def level_before(times, values, origin, span=0.5e-9):
    """Mean of the waveform over span before origin, taken as the long-run level."""
    inside = (times >= origin - span) & (times < origin)
    if origin - span < times[0] or np.count_nonzero(inside) < 2:
        raise SimulationError(f"no settled samples before {origin * 1e9:.3f} ns")
    return float(np.mean(values[inside]))


def response(times, values, origin, before, length=STEP_TIME, dt=DT):
    """Change from the level before, sampled every dt from the origin for length."""
    count = int(round(length / dt))
    at = origin + np.arange(count) * dt
    if at[-1] > times[-1]:
        raise SimulationError(f"waveform ends at {times[-1] * 1e9:.2f} ns, before the response ends at {at[-1] * 1e9:.2f} ns")
    return np.interp(at, times, values) - before


def drift(step, dt=DT, window=SETTLE_WINDOW):
    """How far a response still moves over its last window."""
    count = int(round(window / dt))
    return float(step[-1] - step[-1 - count])


def superpose(origins, rising, step_rise, step_fall, base, at, dt=DT):
    """A level plus the rising or falling step of every transition, each step held at its last value."""
    total = np.full(len(at), float(base))
    for origin, up in zip(origins, rising):
        step = step_rise if up else step_fall
        offset = (np.asarray(at) - origin) / dt
        after = offset >= 0
        index = np.clip(offset[after], 0, len(step) - 1)
        total[after] += np.interp(index, np.arange(len(step)), step)
    return total


def cursor(step_rise, step_fall, dt=DT, ui=UI):
    """Time after a leading edge at which an isolated one peaks."""
    shift = int(round(ui / dt))
    pulse = step_rise.copy()
    pulse[shift:] += step_fall[:-shift]
    return float(np.argmax(pulse) * dt)


def worst_fit(simulated, superposed):
    error = np.abs(np.asarray(simulated) - np.asarray(superposed))
    if not len(error):
        raise SimulationError("no bit centre to compare")
    return float(np.max(error))


def every_code(codes, values, count=64):
    codes, values = np.asarray(codes), np.asarray(values, dtype=float)
    if len(codes) != len(values) or len(codes) < 2:
        raise ValueError("codes and values must pair up, at least two of them")
    if codes[0] != 0 or codes[-1] != count - 1 or np.any(np.diff(codes) <= 0):
        raise ValueError(f"codes must rise from 0 to {count - 1}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a characterised value is not finite")
    return np.interp(np.arange(count), codes, values)


def rises_with_code(values):
    return bool(np.all(np.diff(values) > 0))


def results(text):
    """name = value pairs from RESULT lines of an ngspice log, each name once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise SimulationError(f"unparsed result line: {line!r}")
        try:
            value = float(parts[2])
        except ValueError:
            raise SimulationError(f"unparsed result line: {line!r}") from None
        if not np.isfinite(value) or parts[1] in found:
            raise SimulationError(f"bad or repeated result: {line!r}")
        found[parts[1]] = value
    return found


def integrated_noise(frequency, density, start=NOISE_START, stop=NOISE_STOP):
    """rms of a noise density in V/sqrt(Hz), integrated over frequency from start to stop."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density) or np.any(np.diff(frequency) <= 0):
        raise SimulationError("noise spectrum is garbled")
    if frequency[0] > start * 1.001 or frequency[-1] < stop * 0.999:
        raise SimulationError(f"noise spectrum spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz only")
    inside = (frequency >= start * 0.999) & (frequency <= stop * 1.001)
    power = density[inside] ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency[inside]))))


def corner_temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", header.read_text(), re.MULTILINE)
    if not match:
        raise SimulationError(f"{header} sets no .temp")
    return float(match.group(1))


# DECK PIECES

def deck_start(setup, title):
    return [f"* batwire {title} at {setup.corner}", f'.include "{setup.header}"', f'.include "{setup.netlist}"',
            *(f'.include "{ROOT / "spice" / name}.sp"' for name in DECK_FILES), ""]


def transient(stop, probes, output, klu=True, step=MAX_STEP):
    return ["", ".control", "set num_threads=1", *(["option klu"] if klu else []), "set wr_singlescale", "set wr_vecnames",
            "option numdgt=7", f"tran 2p {stop:.4e} 0 {step:.0e}", f"wrdata {output} {' '.join(probes)}", ".endc", ".end"]


def victim_source(text):
    return [f"vv v_src 0 {text}", f"rv v_src vin {SOURCE_OHMS}"]


def victim_mux(stream, vdd):
    """The victim's bits through mux8 from words and clocks as the lane launches them."""
    lines = []
    for name, period in (("ck250", 4e-9), ("ck500", 2e-9), ("ck1g", 1e-9)):
        lines += [f"v{name} {name}_src 0 {clock(period, lane.FIRST_EDGE, vdd)}", f"r{name} {name}_src {name} 50"]
    columns = list(zip(*lane.words_of(stream)))
    for bit in range(8):
        lines += [f"vw{bit} w{bit}_src 0 {pwl(list(columns[bit]), lane.FIRST_EDGE + lane.LAUNCH, lane.WORD, vdd)}",
                  f"rw{bit} w{bit}_src w{bit} {SOURCE_OHMS}"]
    return lines + ["xmux w0 w1 w2 w3 w4 w5 w6 w7 ck250 ck500 ck1g vin vdd 0 mux8"]


def data_lane(lines, victim, neighbours, vdd):
    """Victim and neighbour drivers, the DQ channel, parked blocks and the victim's front end.
    The victim lines drive the tx_driver input vin."""
    lines += ["* SUPPLIES", "vmain vdd 0 {vdd}", "vtxdq txdq 0 {vdd}", "vrxdq rxdq 0 {vdd}", "",
              "* DRIVERS", *victim, "xtxdq vin txon dqtx txdq 0 tx_driver"]
    for n, source in enumerate(neighbours, 1):
        lines += [f"vn{n} n{n}_src 0 {source}", f"rn{n} n{n}_src n{n}in {SOURCE_OHMS}",
                  f"xtxn{n} n{n}in txon n{n}tx vdd 0 tx_driver",
                  f"xrxn{n} n{n}rx n{n}out rxon vdd 0 rx_tia", f"cn{n}load n{n}out 0 140f"]
    lines += [tie("txon", 1), tie("rxon", 1), tie("rxoff", 0), tie("txoff", 0), "",
              "* CHANNEL AND PARKED BLOCKS",
              "xchdq dqtx dqrx n1tx n1rx n2tx n2rx channel rscale={route_rscale} cscale={route_cscale}"]
    lines += [f"xpark{pad} {pad} park{pad} rxoff vdd 0 rx_tia" for pad in ("dqtx", "n1tx", "n2tx")]
    lines += [f"xpark{pad} 0 txoff {pad} vdd 0 tx_driver" for pad in ("dqrx", "n1rx", "n2rx")]
    # Hold the SA clocks low so that no kickback lands in the responses. The model picks
    # the sampling instants.
    lines += ["", "* RECEIVER",
              "xfe dqrx cal rxon cka ckb ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 qa qb rxdq 0 rx_frontend",
              tie("cal", 0), tie("cka", 0), tie("ckb", 0),
              *code_ties("ta", model.MID_TRIM, 5), *code_ties("tb", model.MID_TRIM, 5),
              "cqa qa 0 5f", "cqb qb 0 5f"]
    return lines


def strobe_path(lines, sections, vdd, loads):
    """DQS from mux2 as the lane sends it, the strobe path and the given cka and ckb loads, with the codes stepped."""
    lines += ["* SUPPLIES", "vmain vdd 0 {vdd}", *(f"v{part} {part} 0 {{vdd}}" for part in ("txdqs", "rxdqs")),
              "vbyte bytevdd 0 {vdd}", "",
              "* STROBE", f"vckq ckq_src 0 {clock_sources(sections, vdd)['ckq']}", "rckq ckq_src ckq 50"]

    # The marker pulse is left out by pulling d1 of mux2 low while its latch is opaque.
    lines += [f"vdqshi dqshi_src 0 {marker_source(sections, vdd)}", "rdqshi dqshi_src dqshi 1k",
              tie("dqslo", 0), "xdqsmux dqslo dqshi ckq dqsser vdd 0 mux2",
              "xtxdqs dqsser txon dqstx txdqs 0 tx_driver",
              "xchdqs dqstx dqsrx 0 0 0 0 channel rscale={route_rscale} cscale={route_cscale}",
              "xparkdqstx dqstx parkdqstx rxoff vdd 0 rx_tia", "xparkdqsrx 0 txoff dqsrx vdd 0 tx_driver",
              "xrxdqs dqsrx dqstia rxon rxdqs 0 rx_tia",
              "xlim dqstia rxon 0 dqslim rxdqs 0 rx_limiter",
              "xbyte dqslim bytevdd 0 byte_load",
              "xdline dqslim code0 code1 code2 code3 code4 code5 half cka ckb rxdqs 0 rx_dline",
              *code_sources(sections, vdd),
              tie("txon", 1), tie("rxon", 1), tie("rxoff", 0), tie("txoff", 0)]

    return lines + ["", "* CKA AND CKB LOADS", f"ccka cka 0 {loads['cka']:.4e}", f"cckb ckb 0 {loads['ckb']:.4e}", ""]


def load_deck(setup):
    """rx_div, rx_frontend and rx_demux on cka and ckb as the lane connects them, the clocks from sources."""
    vdd = setup.vdd
    release = LOAD_RELEASE
    lines = deck_start(setup, "cka and ckb loads")
    lines += ["* SUPPLIES", "vmain vdd 0 {vdd}", "vrxdq rxdq 0 {vdd}", "vrxdqs rxdqs 0 {vdd}", "",
              "* CLOCKS", f"vcka cka_src 0 {clock(NORMAL_PERIOD, LOAD_FIRST_EDGE, vdd)}", f"rcka cka_src cka {LOAD_SOURCE_OHMS}",
              f"vckb ckb_src 0 {clock(NORMAL_PERIOD, LOAD_FIRST_EDGE + UI, vdd)}", f"rckb ckb_src ckb {LOAD_SOURCE_OHMS}", "",
              "* LOADS", f"vrst rst_src 0 pwl(0 {vdd:.4g} {release:.4e} {vdd:.4g} {release + EDGE:.4e} 0)", "rrst rst_src rst 100",
              "xdiv cka rst ck2 ck4 rxdqs 0 rx_div",
              "xfe dqrx cal rxon cka ckb ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 qa qb rxdq 0 rx_frontend",
              "xparkdqrx 0 txoff dqrx vdd 0 tx_driver",
              tie("cal", 0), tie("rxon", 1), tie("txoff", 0), *code_ties("ta", model.MID_TRIM, 5), *code_ties("tb", model.MID_TRIM, 5),
              "xdemux qa qb cka ck2 ck4 q0 q1 q2 q3 q4 q5 q6 q7 rxdq 0 rx_demux",
              *(f"cq{bit} q{bit} 0 5f" for bit in range(8))]
    return "\n".join(lines + transient(LOAD_STOP, ["v(cka)", "v(ckb)", "i(vcka)", "i(vckb)"], "loads.txt")) + "\n"


def edge_charge(times, current, edges, span):
    """Mean magnitude of the charge that flows in the span after each edge."""
    charges = []
    for edge in edges:
        inside = (times >= edge) & (times <= edge + span)
        if np.count_nonzero(inside) < 4:
            raise SimulationError(f"too few samples after the clock edge at {edge * 1e9:.3f} ns")
        charges.append(abs(np.trapezoid(current[inside], times[inside])))
    if not charges:
        raise SimulationError("no clock edge inside the load window")
    return float(np.mean(charges))


def characterise_loads(setup):
    """Capacitance that takes the same charge per edge as the lane's loads on cka and on ckb, with ck2 and ck4 running."""
    waves = simulate(setup, "loads", load_deck(setup), "loads.txt")
    times = checked_wave(waves, ["i(vcka)", "i(vckb)"])
    loads = {}
    for name in ("cka", "ckb"):
        first = LOAD_FIRST_EDGE + (UI if name == "ckb" else 0.0)
        edges = first - EDGE / 2 + UI * np.arange(int((LOAD_STOP - first) / UI))
        edges = edges[(edges > LOAD_RELEASE + 2 * NORMAL_PERIOD) & (edges + UI < LOAD_STOP)]
        loads[name] = edge_charge(times, waves[f"i(v{name})"], edges, UI) / setup.vdd
    return loads


def launch_deck(setup, sections):
    """DQ from mux8 and DQS from mux2, each into its tx_driver and channel, clocked as in the lane."""
    vdd = setup.vdd
    lines = deck_start(setup, "DQS launch")
    lines += ["* SUPPLIES", "vmain vdd 0 {vdd}", "vtxdq txdq 0 {vdd}", "vtxdqs txdqs 0 {vdd}", "", "* CLOCKS"]
    for name, text in clock_sources(sections, vdd).items():
        lines += [f"v{name} {name}_src 0 {text}", f"r{name} {name}_src {name} 50"]
    lines += ["", "* DATA", *(tie(f"w{bit}", level) for bit, level in enumerate(DATA_WORD)),
              "xmux w0 w1 w2 w3 w4 w5 w6 w7 ck250 ck500 ck1g dqser vdd 0 mux8",
              "xtxdq dqser txon dqtx txdq 0 tx_driver",
              "xchdq dqtx dqrx 0 0 0 0 channel rscale={route_rscale} cscale={route_cscale}",
              "xparkdqtx dqtx parkdqtx rxoff vdd 0 rx_tia", "xparkdqrx 0 txoff dqrx vdd 0 tx_driver",
              "", "* STROBE", tie("dqslo", 0), tie("dqshi", 1), "xdqsmux dqslo dqshi ckq dqsser vdd 0 mux2",
              "xtxdqs dqsser txon dqstx txdqs 0 tx_driver",
              "xchdqs dqstx dqsrx 0 0 0 0 channel rscale={route_rscale} cscale={route_cscale}",
              "xparkdqstx dqstx parkdqstx rxoff vdd 0 rx_tia", "xparkdqsrx 0 txoff dqsrx vdd 0 tx_driver",
              tie("txon", 1), tie("rxoff", 0), tie("txoff", 0)]
    return "\n".join(lines + transient(sections[-1].end, ["v(dqser)", "v(dqsser)"], "launch.txt")) + "\n"


def timed_pwl(points, vdd):
    """PWL text for levels that change at the given times, with source edges."""
    previous = points[0][1]
    values = [(0.0, previous * vdd)]
    for t, level in points[1:]:
        if level != previous:
            values += [(t - EDGE / 2, previous * vdd), (t + EDGE / 2, level * vdd)]
            previous = level
    return "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in values) + ")"


# STEPS, CROSSTALK AND PRBS

def step_plan():
    """Bit levels per UI of the victim and both neighbours, and the index of every event."""
    events = {"victim_rise": START, "victim_fall": START + SPACING,
              "n1_rise": START + 2 * SPACING, "n1_fall": START + 3 * SPACING,
              "n2_rise": START + 4 * SPACING, "n2_fall": START + 5 * SPACING}
    prbs_start = START + 6 * SPACING
    length = 8 * int(np.ceil((prbs_start + PRBS_BITS + 8) / 8))
    victim, n1, n2 = np.zeros(length, int), np.zeros(length, int), np.zeros(length, int)
    victim[events["victim_rise"]:events["victim_fall"]] = 1
    n1[events["n1_rise"]:events["n1_fall"]] = 1
    n2[events["n2_rise"]:events["n2_fall"]] = 1
    prbs = measure.prbs7(PRBS_BITS, seed=PRBS_SEED)
    victim[prbs_start:prbs_start + PRBS_BITS] = prbs
    return events, prbs_start, prbs, [victim.tolist(), n1.tolist(), n2.tolist()]


def steps_deck(setup, streams):
    vdd = setup.vdd
    victim = victim_mux(streams[0], vdd)
    neighbours = [pwl(stream, NEIGHBOUR_START, UI, vdd) for stream in streams[1:]]
    lines = data_lane(deck_start(setup, "step characterisation"), victim, neighbours, vdd)
    stop = NEIGHBOUR_START + len(streams[0]) * UI + 2e-9
    probes = ["v(vin)", "v(n1in)", "v(n2in)", *SA_PROBES, "v(xfe.ref)"]
    return "\n".join(lines + transient(stop, probes, "steps.txt")) + "\n"


def characterise_steps(setup):
    events, prbs_start, prbs, streams = step_plan()
    waves = simulate(setup, "steps", steps_deck(setup, streams), "steps.txt")
    times = checked_wave(waves, ["v(vin)", "v(n1in)", "v(n2in)", *SA_PROBES, "v(xfe.ref)"])
    half = setup.vdd / 2
    v = waves[SA_PROBES[0]] - waves[SA_PROBES[1]]

    # The victim's first rising edge at the mux8 output sets its grid.
    first = edge_near(times, waves["v(vin)"], half, True, NEIGHBOUR_START + events["victim_rise"] * UI, UI / 2)
    victim_start = first - events["victim_rise"] * UI

    def origin(name, rising):
        if name.startswith("victim"):
            return edge_near(times, waves["v(vin)"], half, rising, victim_start + events[name] * UI)
        return edge_near(times, waves[f"v({name.split('_')[0]}in)"], half, rising, NEIGHBOUR_START + events[name] * UI)

    rise, fall = origin("victim_rise", True), origin("victim_fall", False)
    level_low = level_before(times, v, rise)
    level_high = level_before(times, v, fall)
    step_rise = response(times, v, rise, level_low)
    step_fall = response(times, v, fall, level_high)
    xtalk = {}
    for direction, rising in (("rise", True), ("fall", False)):
        xtalk[direction] = []
        for n in (1, 2):
            start = origin(f"n{n}_{direction}", rising)
            xtalk[direction].append(response(times, v, start, level_before(times, v, start)))

    # superposition at the bit centres of the PRBS segment
    bits = [0] + list(prbs) + [0]
    origins, rising = [], []
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            origins.append(edge_near(times, waves["v(vin)"], half, bool(bits[k]), victim_start + (prbs_start + k - 1) * UI))
            rising.append(bool(bits[k]))
    peak = cursor(step_rise, step_fall)
    centres = victim_start + (prbs_start + np.arange(PRBS_BITS)) * UI + peak
    superposed = superpose(origins, rising, step_rise, step_fall, level_low, centres)
    simulated = np.interp(centres, times, v)
    prbs_height, _ = measure.eye_height(simulated, prbs)
    superposed_height, _ = measure.eye_height(superposed, prbs)

    return {
        "level_low": level_low, "level_high": level_high, "step_rise": step_rise, "step_fall": step_fall,
        "xtalk_rise": xtalk["rise"], "xtalk_fall": xtalk["fall"],
        "ref": level_before(times, waves["v(xfe.ref)"], rise),
        "settle": max(abs(drift(step_rise)), abs(drift(step_fall))),
        "prbs_fit": worst_fit(simulated, superposed), "prbs_height": prbs_height,
        "prbs_superposed_height": superposed_height, "cursor": peak,
    }


# STROBE PATH DELAYS

@dataclass
class Section:
    """One stretch of the strobe transient: a warm-up that holds the marker, then one slot a code."""
    half: int
    period: float
    start: float            # first DQS edge, rising
    slots: list             # (code, start, dwell)
    ramps: list = field(default_factory=list)   # (code, start) of unmeasured codes between slots

    @property
    def marker(self):
        return self.start + np.ceil(MARKER_AFTER / self.period - 1e-9) * self.period

    @property
    def end(self):
        return self.slots[-1][1] + self.slots[-1][2]


def strobe_sections(modes, dwell=None):
    """Sections in order from (half, codes, warm-up) entries. Each section starts a UI/2 after a
    common rising edge of ck250, ck500 and ck1g and lasts whole ck250 periods."""
    sections, base = [], STROBE_FIRST_EDGE - UI / 2
    for half, codes, warm_up in modes:
        period = HALF_PERIOD if half else NORMAL_PERIOD
        slot = dwell or (HALF_DWELL if half else NORMAL_DWELL)
        start = base + period / 4
        slots, ramps, t = [], [], start + warm_up
        for k, code in enumerate(codes):
            if k:
                for step in range(codes[k - 1] + RAMP_CODES, code, RAMP_CODES):
                    ramps.append((step, t))
                    t += RAMP_STEP
            slots.append((code, t, slot))
            t += slot
        sections.append(Section(half, period, start, slots, ramps))
        base = clock_end(sections[-1])
    return sections


def clock_base(section):
    return section.start - section.period / 4


def clock_end(section):
    """The first common rising edge of the word clocks at or after the section's end."""
    word = 4 * section.period
    base = clock_base(section)
    return base + np.ceil((section.end - base) / word - 1e-9) * word


def clock_sources(sections, vdd):
    """ck250, ck500, ck1g and ckq at each section's rate, low at every section boundary."""
    toggles = {"ck250": [], "ck500": [], "ck1g": [], "ckq": []}
    for section in sections:
        ui = section.period / 2
        base, end = clock_base(section), clock_end(section)
        for name, half_period, delay in (("ck250", 4 * ui, 0.0), ("ck500", 2 * ui, 0.0), ("ck1g", ui, 0.0), ("ckq", ui, ui / 2)):
            count = int(round((end - base) / half_period))
            toggles[name] += [(base + delay + k * half_period, 1 - k % 2) for k in range(count)]
    return {name: timed_pwl([(0.0, 0)] + points, vdd) for name, points in toggles.items()}


def marker_source(sections, vdd):
    """d1 of the DQS mux, low across the ckq rising edge at each section's marker."""
    points = [(0.0, 1)]
    for section in sections:
        points += [(section.marker - 0.75 * section.period, 0), (section.marker + 0.25 * section.period, 1)]
    return timed_pwl(points, vdd)


def code_sources(sections, vdd):
    settings = [(0.0, 0, 0)]
    for section in sections:
        settings.append((section.start, 0, section.half))
        settings += sorted([(start, code, section.half) for code, start, dwell in section.slots]
                           + [(start, code, section.half) for code, start in section.ramps])
    lines = []
    for bit in range(6):
        points = [(t, code >> bit & 1) for t, code, half in settings]
        lines += [f"vcode{bit} code{bit}_src 0 {timed_pwl(points, vdd)}", f"rcode{bit} code{bit}_src code{bit} 1k"]
    points = [(t, half) for t, code, half in settings]
    return lines + [f"vhalf half_src 0 {timed_pwl(points, vdd)}", "rhalf half_src half 1k"]


def strobe_deck(setup, sections, loads, title="strobe path characterisation", control=None):
    lines = strobe_path(deck_start(setup, title), sections, setup.vdd, loads)
    return "\n".join(lines + (control or transient(sections[-1].end, STROBE_PROBES, "strobe.txt"))) + "\n"


def marker_index(edges, after, before):
    """Index of the edge that ends the widest gap between edges within (after, before)."""
    edges = np.asarray(edges)
    inside = np.nonzero((edges > after) & (edges < before))[0]
    if len(inside) < 3:
        raise CircuitFailure(f"{len(inside)} strobe edges between {after * 1e9:.1f} and {before * 1e9:.1f} ns, too few to find the marker")
    return int(inside[np.argmax(np.diff(edges[inside])) + 1])


def marked_pairs(inputs, outputs, after, before, output_before):
    """Input and output edges paired by their count from the marker, the widest gap between
    input edges within (after, before). The output gap must open after the input gap opens
    and close before output_before."""
    inputs, outputs = np.asarray(inputs), np.asarray(outputs)
    marker_in = marker_index(inputs, after, before)
    marker_out = marker_index(outputs, inputs[marker_in - 1] + SHORTEST_PATH, output_before)
    offset = marker_in - marker_out
    index = np.arange(max(0, -offset), min(len(outputs), len(inputs) - offset))
    return np.column_stack([inputs[index + offset], outputs[index]])


def inverting(inputs, outputs, after, before, output_before):
    """True when the marker's stretched low phase at the input comes out as a stretched high
    phase. Each edge argument maps rising (True) and falling (False) to edge times."""
    opened = min(inputs[rising][marker_index(inputs[rising], after, before) - 1] for rising in (True, False))
    ends_in = [inputs[rising][marker_index(inputs[rising], after, before)] for rising in (True, False)]
    ends_out = [outputs[rising][marker_index(outputs[rising], opened + SHORTEST_PATH, output_before)] for rising in (True, False)]
    return bool((ends_in[0] < ends_in[1]) != (ends_out[0] < ends_out[1]))


def strobe_pairs(times, source, output, level, section):
    """Pairs of each cka edge, keyed by its direction, with the DQS edge that caused it, and
    whether the path inverts."""
    inputs = {rising: crossings(times, source, level, rising) for rising in (True, False)}
    outputs = {rising: crossings(times, output, level, rising) for rising in (True, False)}
    after, before = section.start - 1e-12, section.slots[0][1]
    output_before = section.marker + 2 * section.period + LONGEST_PATH
    try:
        inverted = inverting(inputs, outputs, after, before, output_before)
        pairs = {rising: marked_pairs(inputs[rising != inverted], outputs[rising], after, before, output_before)
                 for rising in (True, False)}
    except CircuitFailure as failure:
        mode = "half" if section.half else "normal"
        raise CircuitFailure(f"{mode} strobe section from {section.start * 1e9:.1f} ns: {failure}") from None
    return pairs, inverted


def slot_delay(pairs, start, dwell, settle=0.1e-9):
    """Delay of the last pair that entered after the code settled and left before it changed."""
    inside = pairs[(pairs[:, 0] > start + settle) & (pairs[:, 1] < start + dwell) & (pairs[:, 1] > pairs[:, 0])]
    if not len(inside):
        raise CircuitFailure(f"no edge passes within the slot at {start * 1e9:.2f} ns")
    return float(inside[-1, 1] - inside[-1, 0])


def slot_delays(pairs, section):
    """Delay of each slot of a section, keyed by the cka edge's direction, interpolated to every code."""
    codes = [code for code, start, dwell in section.slots]
    delays, lost = {}, set()
    for rising in (True, False):
        found = []
        for code, start, dwell in section.slots:
            try:
                found.append(slot_delay(pairs[rising], start, dwell))
            except CircuitFailure:
                lost.add(code)
        if not lost:
            delays[rising] = every_code(codes, found)
    if lost:
        mode = "half" if section.half else "normal"
        raise CircuitFailure(f"no strobe edge passes the delay line with {mode} codes {', '.join(map(str, sorted(lost)))}")
    return delays


def wrapped(values, ui):
    """Values folded into [-ui/2, ui/2)."""
    return (np.asarray(values, dtype=float) + ui / 2) % ui - ui / 2


def data_grid(edges, ui):
    """Time of the data grid that the given driver-input edges of both directions sit on."""
    edges = np.sort(np.asarray(edges, dtype=float))
    if len(edges) < 4:
        raise CircuitFailure(f"{len(edges)} data edges, too few for the data grid")
    spread = wrapped(edges - edges[0], ui)
    if np.ptp(spread) > ui / 4:
        raise CircuitFailure(f"data edges spread over {np.ptp(spread) * 1e12:.0f} ps, not on one grid")
    return float(edges[0] + np.mean(spread))


def launch_offset(edges, grid, ui):
    """Mean time of the given DQS edges after the data centres of the grid."""
    if not len(edges):
        raise CircuitFailure("no DQS edge to place on the data grid")
    return float(np.mean(wrapped(np.asarray(edges) - grid - ui / 2, ui)))


def launch_offsets(times, data, strobe, level, section):
    """Offsets of the rising and falling DQS driver-input edges from the data centres, over the section's slots."""
    window = (section.slots[0][1], section.end)
    ui = section.period / 2

    def inside(rising, wave):
        edges = crossings(times, wave, level, rising)
        return edges[(edges >= window[0]) & (edges < window[1])]

    grid = data_grid(np.concatenate([inside(True, data), inside(False, data)]), ui)
    return {rising: launch_offset(inside(rising, strobe), grid, ui) for rising in (True, False)}


def characterise_launch(setup):
    """Offsets of the rising and falling DQS driver-input edges from the data centres, for each mode."""
    sections = strobe_sections(LAUNCH_MODES, LAUNCH_DWELL)
    waves = simulate(setup, "launch", launch_deck(setup, sections), "launch.txt")
    times = checked_wave(waves, ["v(dqser)", "v(dqsser)"])
    return {"half" if section.half else "normal": launch_offsets(times, waves["v(dqser)"], waves["v(dqsser)"], setup.vdd / 2, section)
            for section in sections}


def characterise_strobe(setup, loads):
    """Same-direction delays of each mode, whether the path inverts, the DQS launch offsets,
    the causal normal-mode delays at the sensitivity codes, and the failures met."""
    try:
        offsets = characterise_launch(setup)
    except CircuitFailure as failure:
        return {}, None, {}, None, [f"DQS launch: {failure}"]
    sections = strobe_sections([(0, DLINE_CODES, NORMAL_WARM_UP), (1, HALF_CODES, HALF_WARM_UP)])
    waves = simulate(setup, "strobe", strobe_deck(setup, sections, loads), "strobe.txt")
    times = checked_wave(waves, list(STROBE_PROBES))
    delays, failures, inverted, nominal = {}, [], None, None

    # An inverting path answers a DQS edge with the opposite cka edge. The delay to the cka
    # edge of the same direction then runs from the DQS edge half a strobe period earlier.
    # The model places DQS edges at the data centres of the DQ driver input, so the mux2
    # launch's own offset from them is added to the delay of the edges that it causes.
    for section in sections:
        mode = "half" if section.half else "normal"
        try:
            pairs, inverted = strobe_pairs(times, waves["v(dqsser)"], waves["v(cka)"], setup.vdd / 2, section)
            found = slot_delays(pairs, section)
        except CircuitFailure as failure:
            failures.append(str(failure))
            continue
        shift = section.period / 2 if inverted else 0.0
        delays[f"delay_rise_{mode}"] = found[True] + shift + offsets[mode][not inverted]
        delays[f"delay_fall_{mode}"] = found[False] + shift + offsets[mode][inverted]
        if not section.half:
            nominal = {code: {rising: found[rising][code] for rising in (True, False)} for code in SENSITIVITY_CODES}
    return delays, inverted, offsets, nominal, failures


# STROBE PATH SENSITIVITY

def nearest_pairs(inputs, outputs, expected):
    """Each output edge with the input edge whose delay lies nearest the expected one."""
    inputs, outputs = np.asarray(inputs), np.asarray(outputs)
    index = np.clip(np.searchsorted(inputs, outputs - expected), 1, len(inputs) - 1)
    earlier, later = inputs[index - 1], inputs[index]
    chosen = np.where(np.abs(outputs - earlier - expected) < np.abs(outputs - later - expected), earlier, later)
    return np.column_stack([chosen, outputs])


def sensitivity_slots():
    """Code 0 after the warm-up, a ramp of 4 codes a ns, and code 63."""
    start = STROBE_FIRST_EDGE + NORMAL_WARM_UP
    slots = [(SENSITIVITY_CODES[0], start, NORMAL_DWELL)]
    t = start + NORMAL_DWELL
    for code in range(RAMP_CODES, SENSITIVITY_CODES[-1], RAMP_CODES):
        slots.append((code, t, RAMP_STEP))
        t += RAMP_STEP
    return slots + [(SENSITIVITY_CODES[-1], t, NORMAL_DWELL)]


def sensitivity_deck(setup, section, loads, runs):
    control = ["", ".control", "set num_threads=1", "option klu", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for name, supply, temp in runs:
        control += [f"alter vrxdqs dc={supply:.4f}", f"alter vbyte dc={supply:.4f}", f"option temp={temp:.2f}",
                    f"tran 2p {section.end:.4e} 0 {MAX_STEP:.0e}", f"wrdata {name}.txt v(dqsser) v(cka)", "destroy all"]
    return strobe_deck(setup, [section], loads, "strobe path sensitivity", control + [".endc", ".end"])


def characterise_sensitivity(setup, loads, nominal, inverted):
    """Mean of the rising and falling delays at both code ends, moved by a step of the
    receiver's strobe supply and by a step of temperature, against the nominal causal delays
    of the strobe deck (a dict of code to rising and falling delays)."""
    # The code ramps from 0 to 63 within each run, because a jump swallows the pulses in
    # flight and, at ss, code 63 from a cold start passes no strobe until the limiter has
    # settled. The warm-up and its marker are those of the strobe deck, and each edge pairs
    # with the input edge nearest the nominal delay.
    section = Section(0, NORMAL_PERIOD, STROBE_FIRST_EDGE, sensitivity_slots())
    temperature = corner_temperature(setup.header)
    runs = [("supply", setup.vdd + SUPPLY_STEP, temperature), ("temp", setup.vdd, temperature + TEMPERATURE_STEP)]
    simulate(setup, "sensitivity", sensitivity_deck(setup, section, loads, runs), f"{runs[-1][0]}.txt")
    moved = {}
    for name, _, _ in runs:
        waves = read_columns(setup.folder / f"{name}.txt")
        times = checked_wave(waves, ["v(dqsser)", "v(cka)"])
        inputs = {rising: crossings(times, waves["v(dqsser)"], setup.vdd / 2, rising) for rising in (True, False)}
        outputs = {rising: crossings(times, waves["v(cka)"], setup.vdd / 2, rising) for rising in (True, False)}
        moved[name] = []
        for code, start, dwell in (section.slots[0], section.slots[-1]):
            both = [slot_delay(nearest_pairs(inputs[rising != inverted], outputs[rising], nominal[code][rising]), start, dwell)
                    for rising in (True, False)]
            moved[name].append(float(np.mean(both)))
    mean = [float(np.mean([nominal[code][rising] for rising in (True, False)])) for code in SENSITIVITY_CODES]
    supply = [(after - before) / SUPPLY_STEP for after, before in zip(moved["supply"], mean)]
    temp = [(after - before) / TEMPERATURE_STEP for after, before in zip(moved["temp"], mean)]
    return supply, temp


# SENSE AMPLIFIER THRESHOLDS

def threshold_deck(setup, common_mode):
    vdd = setup.vdd
    lines = deck_start(setup, "sense amplifier thresholds")
    lines += ["* SUPPLY AND CLOCKS", "vmain vdd 0 {vdd}"]
    # Each group of five SAs has its own clock source through twice the source resistance, so
    # every clock pin sees the edge that one source through 100 ohm gives ten SAs. The
    # thresholds at the low codes move by tens of mV with that edge.
    groups = [f"{side}{mode.name}" for mode in MODES for side in mode.sides]
    for group in groups:
        lines += [f"vck{group} cks{group} 0 {clock(1e-9, 0.5e-9 + EDGE / 2, vdd)}", f"rck{group} cks{group} ck{group} {CLOCK_OHMS}"]
    lines += [""]

    # One rx_sa for each trim code, each sign of the decision before and each state of cal, all
    # searched in the same transients. inp holds the corner's ref level and inn moves, as the TIA
    # output does.
    names = []
    for mode in MODES:
        for code in TRIM_CODES:
            for side in mode.sides:
                name = f"{code}{side}{mode.name}"
                names.append(name)
                lines += [f"* TRIM {code} AFTER A {side.upper()} DECISION{', CAL HIGH' if mode.name else ''}",
                          f"vip{name} ip{name}_src 0 {common_mode:.5f}",
                          f"rip{name} ip{name}_src inp{name} 1k", f"vbase{name} base{name} 0 {common_mode:.5f}",
                          f"vstep{name} base{name} in{name}_src pulse(0 0 1.05n 40p 40p 10n 20n)",
                          f"rin{name} in{name}_src inn{name} 1k", *code_ties(f"t{name}_", code, 5),
                          f"xsa{name} inp{name} inn{name} ck{side}{mode.name} {mode.pin} t{name}_0 t{name}_1 t{name}_2 t{name}_3 "
                          f"t{name}_4 q{name} qb{name} vdd 0 rx_sa",
                          f"cq{name} q{name} 0 5f", f"cqb{name} qb{name} 0 5f", ""]
    control = [".control", "set num_threads=1", "option klu", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               f"let half = {vdd / 2:.5f}", "let wave = vector(7)", "let wave[2] = 1.05e-9", "let wave[3] = 40e-12",
               "let wave[4] = 40e-12", "let wave[5] = 10e-9", "let wave[6] = 20e-9"]

    # Each threshold is the second decision of a transient. The two signs of the first
    # decision are averaged, so that the latch's hysteresis drops out.
    control += [f"let low{name} = {-SEARCH_SPAN}" for name in names]
    control += [f"let high{name} = {SEARCH_SPAN}" for name in names]
    control += ["let step = 0", f"while step < {SEARCH_STEPS}"]
    for name in names:
        first = -SEARCH_SPAN if "low" in name else SEARCH_SPAN
        control += [f"let wave[0] = {first}", f"let wave[1] = (low{name} + high{name})/2", f"alter @vstep{name}[pulse] = wave"]
    control += ["tran 5p 1.98n", *(f"meas tran level{name} find v(q{name}) at=1.95n" for name in names)]
    for name in names:
        control += [f"if level{name} > half", f"let high{name} = (low{name} + high{name})/2", "else",
                    f"let low{name} = (low{name} + high{name})/2", "end"]
    control += ["destroy all", "let step = step + 1", "end"]
    for code in TRIM_CODES:
        found = " + ".join(f"low{code}{side} + high{code}{side}" for side in SIDES)
        control += [f"let threshold{code} = ({found})/4", f"echo RESULT threshold_{code} $&threshold{code}",
                    f"let hysteresis{code} = (low{code}high + high{code}high - low{code}low - high{code}low)/2",
                    f"echo RESULT hysteresis_{code} $&hysteresis{code}"]

    # The calibration-mode SA follows a low decision only. Its shift is taken against the in-use
    # SA after the same decision, so the hysteresis drops out as far as both modes share it.
    side = CAL_MODE.sides[0]
    for code in TRIM_CODES:
        control += [f"let shift{code} = (low{code}{side}cal + high{code}{side}cal - low{code}{side} - high{code}{side})/2",
                    f"echo RESULT cal_shift_{code} $&shift{code}"]

    # decision time at 1 mV each way, after a 20 mV decision the other way, at mid trim
    for name, first, second in (("rise", -0.02, SA_MIN_INPUT), ("fall", 0.02, -SA_MIN_INPUT)):
        control += [f"let wave[0] = threshold{MID_CODE} + ({first})", f"let wave[1] = threshold{MID_CODE} + ({second})",
                    f"alter @vstep{MID_CODE}low[pulse] = wave", "tran 2p 2.5n", f"wrdata decision_{name}.txt v(cklow) v(q{MID_CODE}low)",
                    "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def decision_time(times, ck, q, level, rising, clock_edge):
    """From the given rising clock edge to the first q crossing after it."""
    edges = crossings(times, ck, level, True)
    if len(edges) <= clock_edge:
        raise SimulationError(f"decision run holds {len(edges)} clock edges")
    start = edges[clock_edge]
    after = crossings(times, q, level, rising)
    after = after[after > start]
    if not len(after):
        raise CircuitFailure(f"the SA made no {'high' if rising else 'low'} decision after clock edge {clock_edge}")
    return float(after[0] - start)


def calibration_table(in_use, codes, shifts, count=32):
    """Threshold with cal high at every code: the in-use table plus the shift measured at codes,
    interpolated between them."""
    return np.asarray(in_use, dtype=float) + every_code(codes, shifts, count)


def characterise_thresholds(setup, common_mode):
    """Threshold of rx_sa against trim code in use and with cal high, and its decision time at the least input."""
    simulate(setup, "thresholds", threshold_deck(setup, common_mode), "decision_fall.txt")
    reported = results((setup.folder / "thresholds.log").read_text())
    names = [f"threshold_{code}" for code in TRIM_CODES] + [f"cal_shift_{code}" for code in TRIM_CODES]
    missing = [name for name in names if name not in reported]
    if missing:
        raise SimulationError(f"threshold search reported no {', '.join(missing)}")
    found = [reported[f"threshold_{code}"] for code in TRIM_CODES]
    shifts = [reported[f"cal_shift_{code}"] for code in TRIM_CODES]
    if np.any(np.abs(found) > SEARCH_SPAN * 0.99) or np.any(np.abs(np.add(found, shifts)) > SEARCH_SPAN * 0.99):
        raise CircuitFailure(f"a threshold lies at the edge of the +-{SEARCH_SPAN * 1e3:.0f} mV search")
    decision = []
    for name, rising in (("rise", True), ("fall", False)):
        waves = read_columns(setup.folder / f"decision_{name}.txt")
        times = checked_wave(waves, ["v(cklow)", f"v(q{MID_CODE}low)"])
        decision.append(decision_time(times, waves["v(cklow)"], waves[f"v(q{MID_CODE}low)"], setup.vdd / 2, rising, 1))
    hysteresis = max(abs(reported.get(f"hysteresis_{code}", np.nan)) for code in TRIM_CODES)
    if not np.isfinite(hysteresis):
        raise SimulationError("threshold search reported no hysteresis")
    in_use = every_code(TRIM_CODES, found, 32)
    return in_use, calibration_table(in_use, TRIM_CODES, shifts), max(decision), hysteresis


# NOISE

def noise_deck(setup):
    vdd = setup.vdd
    lines = data_lane(deck_start(setup, "receiver noise"), victim_source("dc 0 ac 1"), ["dc 0", "dc 0"], vdd)
    output = f"v({lane.SA_INPUT[0]},{lane.SA_INPUT[1]})"
    analysis = f"noise {output} vv dec {NOISE_POINTS} {NOISE_START:.0e} {NOISE_STOP:.0e}"
    # KLU breaks .noise, so this deck keeps the default solver.
    control = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               analysis, "setplot noise2", "let total = onoise_total", "echo RESULT noise_low $&total", "setplot noise1",
               "wrdata noise_low.txt onoise_spectrum",
               f"alter vv dc = {vdd:.4f}", analysis, "setplot noise4", "let total = onoise_total",
               "echo RESULT noise_high $&total", "setplot noise3", "wrdata noise_high.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def characterise_noise(setup):
    simulate(setup, "noise", noise_deck(setup), "noise_high.txt")
    reported = results((setup.folder / "noise.log").read_text())
    rms = {}
    for level in ("low", "high"):
        spectrum = read_columns(setup.folder / f"noise_{level}.txt")
        names = list(spectrum)
        if len(names) != 2:
            raise SimulationError(f"noise spectrum has columns {names}")
        rms[level] = integrated_noise(spectrum[names[0]], spectrum[names[1]])
        if f"noise_{level}" not in reported:
            raise SimulationError(f"ngspice reported no integrated noise at the {level} level")
    return max(rms.values()), rms, reported


# WAKE SETTLING

def wake_deck(setup):
    """The DQ front end with its line and both neighbours parked low through their drivers, en rising once."""
    vdd = setup.vdd
    lines = data_lane(deck_start(setup, "front-end wake"), victim_source("dc 0"), ["dc 0", "dc 0"], vdd)
    wake = [f"ven en_src 0 pwl(0 0 {WAKE_START - EDGE / 2:.4e} 0 {WAKE_START + EDGE / 2:.4e} {vdd:.4g})",
            f"rven en_src rxon {WAKE_OHMS}"]
    enable = tie("rxon", 1)
    if lines.count(enable) != 1:
        raise SimulationError("the front-end deck does not enable rxon in exactly one place")
    index = lines.index(enable)
    lines[index:index + 1] = wake
    probes = ["v(rxon)", *SA_PROBES]
    return "\n".join(lines + transient(WAKE_STOP, probes, "wake.txt", step=WAKE_STEP)) + "\n"


def settle_time(times, values, start, tolerance=WAKE_TOLERANCE, final=WAKE_FINAL):
    """Time from start until the waveform last leaves a band of +-tolerance about its mean over
    the final window, in which it must hold still."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if len(times) < 10 or len(times) != len(values) or np.any(np.diff(times) <= 0):
        raise SimulationError("wake waveform is short, garbled or not increasing in time")
    if not np.all(np.isfinite(values)) or not tolerance > 0:
        raise SimulationError("wake waveform is not finite, or the tolerance is not positive")
    if not times[0] <= start < times[-1] - final:
        raise SimulationError(f"wake start {start * 1e9:.3f} ns lies outside the run or in its final window")
    window = times >= times[-1] - final
    if np.count_nonzero(window) < 2:
        raise SimulationError("too few samples in the final window")
    settled = float(np.mean(values[window]))
    # A slow tail looks flat over a short window, so a quarter of the band is the most it may move.
    if abs(values[-1] - values[window][0]) > tolerance / 4:
        raise CircuitFailure(f"still moving by more than {tolerance / 4 * 1e3:.1f} mV over the last {final * 1e9:.1f} ns")
    after = times >= start
    outside = np.flatnonzero(after & (np.abs(values - settled) > tolerance))
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(times):
        raise CircuitFailure("outside the band at the end of the run")
    # crossing into the band between the last sample outside and the next one
    gap = abs(values[last] - settled) - tolerance
    into = gap / (gap + tolerance - abs(values[last + 1] - settled))
    return float(times[last] + into * (times[last + 1] - times[last]) - start)


def wake_settle(times, waves, start, names, tolerance=WAKE_TOLERANCE):
    """The slowest of the named waveforms to settle, with each one's own time."""
    each = {name: settle_time(times, waves[name], start, tolerance) for name in names}
    return max(each.values()), each


def characterise_wake(setup):
    """Time from en rising (its half-supply crossing) until the TIA output and ref both hold within the tolerance."""
    waves = simulate(setup, "wake", wake_deck(setup), "wake.txt")
    times = checked_wave(waves, ["v(rxon)", *SA_PROBES])
    start = edge_near(times, waves["v(rxon)"], setup.vdd / 2, True, WAKE_START)
    return wake_settle(times, waves, start, SA_PROBES)


# CORNER FILE

def rounded(value, digits):
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [rounded(item, digits) for item in value]
    if isinstance(value, str):
        return value
    return float(f"{float(value):.{digits}g}")


def run(setup):
    """The corner data, also written as corner.json. A circuit failure is raised only after
    every other part has run, and carries what was measured."""
    temperature = corner_temperature(setup.header)
    steps = characterise_steps(setup)
    loads = characterise_loads(setup)
    strobe, inverted, offsets, nominal, failures = characterise_strobe(setup, loads)
    sensitivity = characterise_sensitivity(setup, loads, nominal, inverted) if nominal else None
    threshold, threshold_cal, decision, hysteresis = characterise_thresholds(setup, steps["ref"])
    noise, _, _ = characterise_noise(setup)
    wake, wake_each = characterise_wake(setup)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"char_cpu_seconds = {cpu.ru_utime + cpu.ru_stime:.1f}")

    data = {
        "generator": f"signoff sim signoff/batwire.toml model --corner {setup.corner}, batwire.characterise",
        "corner": setup.corner, "vdd": setup.vdd, "temp": temperature, "dt": DT,
        "level_low": steps["level_low"], "level_high": steps["level_high"],
        "step_rise": steps["step_rise"], "step_fall": steps["step_fall"],
        "xtalk_rise": steps["xtalk_rise"], "xtalk_fall": steps["xtalk_fall"],
        **strobe,
        "threshold_a": threshold, "threshold_b": threshold,
        "threshold_cal_a": threshold_cal, "threshold_cal_b": threshold_cal,
        "sa_min_input": SA_MIN_INPUT, "sa_decision_s": decision, "noise_rms": noise,
        "wake_settle": wake,
    }
    if sensitivity:
        data["delay_supply_s_per_v"], data["delay_temp_s_per_k"] = sensitivity
    extras = {**steps, "inverted": inverted, "offsets": offsets, "loads": loads, "hysteresis": hysteresis,
              "wake_each": wake_each}
    if failures:
        failure = CircuitFailure("; ".join(failures))
        failure.measured = data, extras
        raise failure
    data = {key: value if key in ("generator", "corner") else rounded(value, 6) for key, value in data.items()}
    (setup.folder / "corner.json").write_text(json.dumps(data, separators=(",", ":")) + "\n")
    return data, extras


def figures(data, extras):
    """The printed figures, as far as the data reaches."""
    found = {
        "char_level_low_mv": 1e3 * data["level_low"],
        "char_level_high_mv": 1e3 * data["level_high"],
        "char_ref_v": extras["ref"],
        "char_step_settle_mv": 1e3 * extras["settle"],
        "char_prbs_fit_mv": 1e3 * extras["prbs_fit"],
        "char_prbs_eye_mv": 1e3 * extras["prbs_height"],
        "char_prbs_superposed_eye_mv": 1e3 * extras["prbs_superposed_height"],
        "char_threshold0_mv": 1e3 * data["threshold_a"][0],
        "char_threshold16_mv": 1e3 * data["threshold_a"][16],
        "char_threshold31_mv": 1e3 * data["threshold_a"][31],
        "char_cal_threshold16_mv": 1e3 * data["threshold_cal_a"][16],
        "char_cal_shift_min_mv": 1e3 * np.min(np.subtract(data["threshold_a"], data["threshold_cal_a"])),
        "char_cal_shift_max_mv": 1e3 * np.max(np.subtract(data["threshold_a"], data["threshold_cal_a"])),
        "char_decision_ps": 1e12 * data["sa_decision_s"],
        "char_hysteresis_mv": 1e3 * extras["hysteresis"],
        "char_noise_uv": 1e6 * data["noise_rms"],
        "char_wake_settle_ns": 1e9 * data["wake_settle"],
    }
    for name, seconds in extras.get("wake_each", {}).items():
        found[f"char_wake_{name[2:-1].split('.')[-1]}_ns"] = 1e9 * seconds
    if extras["inverted"] is not None:
        found["char_strobe_inverted"] = float(extras["inverted"])
    for name, farads in extras.get("loads", {}).items():
        found[f"char_{name}_load_ff"] = 1e15 * farads
    for mode, offset in extras.get("offsets", {}).items():
        found[f"char_dqs_{mode}_launch_rise_ps"] = 1e12 * offset[True]
        found[f"char_dqs_{mode}_launch_fall_ps"] = 1e12 * offset[False]
    for mode in ("normal", "half"):
        if f"delay_rise_{mode}" in data:
            rise, fall = np.asarray(data[f"delay_rise_{mode}"]), np.asarray(data[f"delay_fall_{mode}"])
            found[f"char_strobe_{mode}_delay0_ps"] = 1e12 * rise[0]
            found[f"char_strobe_{mode}_delay63_ps"] = 1e12 * rise[63]
            found[f"char_strobe_{mode}_rise_fall_ps"] = 1e12 * np.max(np.abs(rise - fall))
    if "delay_supply_s_per_v" in data:
        for index, code in enumerate(SENSITIVITY_CODES):
            found[f"char_supply_code{code}_ps_per_10mv"] = 1e12 * 0.01 * data["delay_supply_s_per_v"][index]
            found[f"char_temp_code{code}_ps_per_10k"] = 1e12 * 10 * data["delay_temp_s_per_k"][index]
    return found


def main():
    status = 0
    try:
        setup = setup_from_environment()
        data, extras = run(setup)
    except CircuitFailure as failure:
        print(f"characterisation failed: {failure}", file=sys.stderr)
        if not hasattr(failure, "measured"):
            return 1
        data, extras = failure.measured
        status = 1
    except (SimulationError, ValueError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures(data, extras).items():
        print(f"{name} = {value:.4g}")
    for key in ("threshold_a", "threshold_cal_a"):
        if not rises_with_code(data[key]):
            print(f"warning: the rx_sa {key} does not rise with the trim code")
    for name, seconds in setup.simulations:
        print(f"simulation {name}: {seconds:.1f} s wall")
    return status
