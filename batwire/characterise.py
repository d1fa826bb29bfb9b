import json
import multiprocessing
import os
import re
import resource
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from batwire import lane, measure, model
from batwire.lane import (EDGE, MAX_STEP, ROOT, SOURCE_OHMS, UI, CircuitFailure, SimulationError, clock, code_ties,
                          crossings, pwl, read_columns, setup_from_environment, simulate, tie)

# SAMPLING
DT = 5e-12                  # step and crosstalk samples
STEP_TIME = 5e-9            # length of every step response, settled within 10 uV after 2.1 ns at tt
SPACING = 12                # UI between events, settled step plus margin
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
DLINE_CODES = list(range(0, 64, 8)) + [63]   # characterised codes, the rest interpolated
HALF_CODES = [0, 32, 63]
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

# SENSE AMPLIFIERS
TRIM_CODES = tuple(range(0, 32, 4)) + (31,)   # measured, the rest interpolated
CHECK_CODES = (2, 14, 18, 30)   # measured only to show the interpolation's error
# With cal high the equaliser joins the inputs, so the source must move about ten times as far as
# the amplifier's input, and at ff every multiple of 4 put the threshold beyond the window. Code 18
# lies where the threshold with cal high crosses zero.
CAL_CODES = tuple(sorted(TRIM_CODES + (18,)))
INTERPOLATION_TOLERANCE = 2e-3
SIDES = ("low", "high")     # sign of the decision before the one searched
AMPLIFIERS = ("a", "b")
# The drawn amplifier decides high for any input below about -0.22 V at tt (inn above 1.15 V),
# where its preamp outputs both fall before the latch has started, so the search stays within a
# window that holds the lane's levels with margin.
SEARCH_WINDOW = (-0.15, 0.25)
# A bracket this narrow is closed. The drawn amplifier's threshold moves by about 1 mV with the
# decisions before the last, so a finer search would not repeat.
RESOLUTION = 1e-3
PRIME = 0.1                 # the decision before each try lies this far the other way, as a data level does
FIRST_STEP = 64e-3          # first step of the galloping search at the first code
NEXT_STEP = 8e-3            # and from the prediction at every later code and mode
OTHER_STEP = 4e-3           # and for one sign of the decision before, from the other sign's estimate
DECISION_LIMIT = 80         # decisions of one amplifier at one code and mode
OUTSIDE_STEP = 1e-3         # least step a code given to thresholds beyond the window
SA_MIN_INPUT = 1e-3
# The threshold moves by about a millivolt with the decisions before the last, so the decision time
# is taken at the least of this many multiples of SA_MIN_INPUT beyond the bracket that decides.
DECISION_TRIES = 3
SA_PERIOD = 1e-9            # cka and ckb at 1 GHz, ckb half a period later
SA_FIRST_EDGE = 0.5e-9
SA_CLOCK_OHMS = 50
CONTROL_OHMS = 1000         # trim and cal sources, as logic outputs
READ_BEFORE = 40e-12        # input read this long before the clock source's mid-swing
MOVE_BEFORE = 0.25e-9       # the input moves to an amplifier's next decision this long before its edge
# A try that follows the other amplifier's prime gets its input this long before its edge, 0.1 ns
# after that prime, because the parked TIA's output still moved by 1 % of the step 0.25 ns after it.
SETTLE_BEFORE = 0.4e-9
# The amplifier inputs are driven through about the TIA's and ref's own output impedance near
# 1 GHz at tt (160 to 180 ohm and 320 ohm), so that kickback sees a source like the lane's.
DRIVE_OHMS = {"tia": 150, "ref": 300}
PAD_OHMS = 1050             # DQ held low through the driver's series resistor
SA_READ = tuple(node.split(".", 1)[1] for node in lane.SA_INPUT)   # the amplifiers' inp and inn nets
# Where the amplifier inputs sit behind series switches, the TIA output and ref are driven as well,
# because the parked TIA's output charging through a switch left the input 20 mV short 0.25 ns after a step.
SA_DRIVE = {"ref": tuple(dict.fromkeys((SA_READ[0], "ref"))), "tia": tuple(dict.fromkeys((SA_READ[1], "tia")))}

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


def run_settings(header):
    """The `--at` options of the run, from the settings that follow the corner on the header's title line."""
    title = header.read_text().partition("\n")[0]
    return "".join(f" --at {token}" for token in title.lstrip("* ").split()[1:] if "=" in token)


# NETLIST

def mos_key(tokens):
    """What two MOS device lines must share to stand in parallel as one device, or None for any other line.
    Drain and source may be either way round, each with its own area and perimeter."""
    params = dict(token.split("=", 1) for token in tokens[6:] if "=" in token)
    if (not tokens[0][:1] in "Xx" or len(tokens) < 7 or "=" in tokens[5] or len(params) != len(tokens) - 6
            or not {"w", "l"} <= set(params) or {"m", "mult"} & set(params)):
        return None
    drain, gate, source, body, model = tokens[1:6]
    ends = sorted([(drain, params.get("ad"), params.get("pd")), (source, params.get("as"), params.get("ps"))],
                  key=lambda end: tuple(str(part) for part in end))
    rest = tuple(sorted((name, value) for name, value in params.items() if name not in ("ad", "pd", "as", "ps")))
    return tuple(ends), gate, body, model, rest


def merge_devices(text):
    """The netlist with identical MOS devices in parallel written once with m, and the count of
    device lines before and after."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out, counts, groups, before = [], {}, {}, 0
    for line in lines:
        if line.lower().startswith((".subckt", ".ends")):
            groups = {}
        key = mos_key(line.split()) if line.strip() else None
        if key is None:
            out.append(line)
            continue
        before += 1
        if key in groups:
            counts[groups[key]] += 1
            continue
        groups[key] = len(out)
        counts[len(out)] = 1
        out.append(line)
    for index, count in counts.items():
        if count > 1:
            out[index] += f" m={count}"
    return "\n".join(out) + "\n", before, len(counts)


def merged_netlist(setup):
    """A copy of the setup whose netlist has identical parallel devices merged, written beside the decks."""
    try:
        text = Path(setup.netlist).read_text()
    except OSError as error:
        raise SimulationError(f"netlist {setup.netlist} cannot be read ({error.strerror})") from None
    merged, before, after = merge_devices(text)
    path = setup.folder / "netlist_merged.spice"
    path.write_text(merged)
    return replace(setup, netlist=path), before, after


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


# STROBE SURVIVAL AT 2 GB/S WITH HALF
# The 2 Gb/s rescan sets half with the 1 GHz strobe running and steps through the codes. Each
# code holds for a dwell, and the edges that enter after the settle are counted. A code change
# connects half banks that share charge with their nodes, and the glitches that this makes leave
# the line within the settle at every corner. A change that switches 8 or more units swallows
# the edges in flight, as from 15 to 16, so the code before it holds until its counted edges
# have left the line.
SURVIVAL_DWELL = 5e-9
SURVIVAL_SETTLE = 3e-9
SURVIVAL_HOLD = 8e-9        # above the longest delay of the strobe path, code 63 at ss
SURVIVAL_SWAP = 8           # units switched by a change that swallows the edges in flight
SURVIVAL_WINDOW = 0.4       # an output edge within this share of a period of the expected delay answers its input edge


def survival_section():
    """Half set at 1 GHz, code 0 through the warm-up and its marker, then every code in rising order."""
    start = STROBE_FIRST_EDGE - UI / 2 + NORMAL_PERIOD / 4
    t = start + NORMAL_WARM_UP
    slots = []
    for code in range(model.CODES):
        # code ^ next is the number of units that the change switches, each bit weighing its own count
        swap = code == model.CODES - 1 or code ^ (code + 1) >= SURVIVAL_SWAP
        dwell = SURVIVAL_DWELL + (SURVIVAL_HOLD if swap else 0.0)
        slots.append((code, t, dwell))
        t += dwell
    return Section(1, NORMAL_PERIOD, start, slots)


def survival(inputs, outputs, anchors, slots, period, settle=SURVIVAL_SETTLE, span=SURVIVAL_DWELL, window=SURVIVAL_WINDOW):
    """(counted, lost) edges at each slot's code. inputs and outputs map each output direction to the
    input edges that it answers and to its own edges, and anchors to its delay before the first slot.

    Slots come in rising code order. The delay of each direction is tracked from slot to slot, and
    across a slot whose edges are all lost it moves on by the last change seen, since the delay rises
    with the code by far less than a period."""
    counts = {}
    for rising in (True, False):
        ins, outs = np.asarray(inputs[rising], dtype=float), np.sort(np.asarray(outputs[rising], dtype=float))
        if not len(outs):
            raise CircuitFailure("no strobe edge leaves the delay line")
        expected, change = float(anchors[rising]), 0.0
        for code, start, dwell in slots:
            entering = ins[(ins >= start + settle) & (ins < start + min(dwell, span))]
            if not len(entering):
                raise SimulationError(f"no strobe edge enters the delay line at code {code}")
            index = np.clip(np.searchsorted(outs, entering + expected), 1, len(outs) - 1)
            nearest = np.where(np.abs(outs[index - 1] - entering - expected) < np.abs(outs[index] - entering - expected),
                               outs[index - 1], outs[index])
            answered = np.abs(nearest - entering - expected) <= window * period
            counted, lost = counts.get(code, (0, 0))
            counts[code] = (counted + len(entering), lost + int(np.count_nonzero(~answered)))
            if answered.any():
                delay = float(np.median(nearest[answered] - entering[answered]))
                change, expected = delay - expected, delay
            else:
                expected += change
    return counts


def characterise_survival(setup, loads):
    """(counted, lost) cka edges at each code with half set and a running 1 GHz strobe."""
    section = survival_section()
    deck = strobe_deck(setup, [section], loads, "strobe path at 1 GHz with half set",
                       transient(section.end, STROBE_PROBES, "survival.txt"))
    waves = simulate(setup, "survival", deck, "survival.txt")
    times = checked_wave(waves, list(STROBE_PROBES))
    level = setup.vdd / 2
    pairs, inverted = strobe_pairs(times, waves["v(dqsser)"], waves["v(cka)"], level, section)
    first = section.slots[0][1]
    anchors = {}
    for rising in (True, False):
        before = pairs[rising][pairs[rising][:, 1] < first]
        if not len(before):
            raise CircuitFailure("no strobe edge leaves the delay line before the codes step")
        anchors[rising] = float(before[-1, 1] - before[-1, 0])
    inputs = {rising: crossings(times, waves["v(dqsser)"], level, rising != inverted) for rising in (True, False)}
    outputs = {rising: crossings(times, waves["v(cka)"], level, rising) for rising in (True, False)}
    return survival(inputs, outputs, anchors, section.slots, NORMAL_PERIOD)


def survival_report(counts):
    """Figures of a survival run over every code, since the 2 Gb/s rescan can visit each of them, and the
    edges lost at each code that lost any."""
    lost = {code: counts[code][1] for code in range(model.CODES) if counts[code][1]}
    return {
        "counted_edges": sum(counted for counted, _ in counts.values()),
        "lost_edges": sum(lost.values()),
        "lost_codes": len(lost),
        "first_lost_code": min(lost, default=model.CODES),
    }, lost


def lost_share(counts):
    """Share of the counted edges lost at every code."""
    missing = [code for code in range(model.CODES) if code not in counts]
    if missing:
        raise ValueError(f"no edge counted at code {missing[0]}")
    return [counts[code][1] / counts[code][0] for code in range(model.CODES)]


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

@dataclass
class Bound:
    applied: float          # source differential
    read: float             # amplifier input just before the clock edge


class Bracket:
    """One threshold on the applied input: a galloping search from a guess until a decision of
    each sign is known, then bisection. A threshold outside the window is closed as below or above it."""

    def __init__(self, guess, step, resolution=RESOLUTION, window=SEARCH_WINDOW):
        self.step, self.resolution, self.window = step, resolution, window
        self.guess = min(max(guess, window[0]), window[1])
        self.low = self.high = None
        self.beyond = 0         # -1 below the window, +1 above it

    @property
    def started(self):
        return self.low is not None or self.high is not None

    @property
    def closed(self):
        if self.beyond:
            return True
        return self.low is not None and self.high is not None and self.high.applied - self.low.applied <= self.resolution

    @property
    def centre(self):
        """The applied input that best stands for the threshold so far."""
        if self.beyond:
            return self.window[0] if self.beyond < 0 else self.window[1]
        if self.low is not None and self.high is not None:
            return (self.low.applied + self.high.applied) / 2
        if self.started:
            return (self.low or self.high).applied
        return self.guess

    @property
    def threshold(self):
        """The mean of the inputs read at the two bounds, or an infinity of the sign of the side
        of the window that it lies beyond."""
        if self.beyond:
            return self.beyond * np.inf
        if not self.closed:
            raise SimulationError("a threshold search ended open")
        return (self.low.read + self.high.read) / 2

    def reseed(self, guess, step):
        if not self.started:
            self.guess, self.step = min(max(guess, self.window[0]), self.window[1]), step

    def next(self):
        if self.low is not None and self.high is not None:
            return (self.low.applied + self.high.applied) / 2
        if self.low is not None:
            value = self.low.applied + self.step
        elif self.high is not None:
            value = self.high.applied - self.step
        else:
            value = self.guess
        return min(max(value, self.window[0]), self.window[1])

    def record(self, applied, read, high):
        one_sided = self.started and (self.low is None or self.high is None)
        if high:
            if self.high is None or applied < self.high.applied:
                self.high = Bound(applied, read)
            if self.low is not None and self.low.applied >= applied:
                self.low = None
        else:
            if self.low is None or applied > self.low.applied:
                self.low = Bound(applied, read)
            if self.high is not None and self.high.applied <= applied:
                self.high = None
        if self.low is None and self.high.applied <= self.window[0]:
            self.beyond = -1
        if self.high is None and self.low.applied >= self.window[1]:
            self.beyond = 1
        if one_sided and (self.low is None or self.high is None):
            self.step *= 2


class Amplifier:
    """Both thresholds of one amplifier at one code and mode. Each try follows a prime, a decision
    PRIME the other way, and the two signs of prime take turns. A prime that does not give its sign
    is made again at the window's edge, and if it fails there too, both thresholds lie beyond that edge."""

    def __init__(self, guess, step, spread=0.0, window=SEARCH_WINDOW):
        self.brackets = {side: Bracket(guess, step, window=window) for side in SIDES}
        self.spread = spread    # expected threshold after a high decision less that after a low one
        self.window = window
        self.decisions = 0
        self.turns = 0
        self.pending = None     # (side, try, prime) after a prime

    @property
    def done(self):
        return all(bracket.closed for bracket in self.brackets.values())

    @property
    def centre(self):
        return sum(bracket.centre for bracket in self.brackets.values()) / len(SIDES)

    def plan(self, prior):
        """(input, side tried) of the next decision after one of sign prior; side is None for a prime."""
        self.decisions += 1
        if self.decisions > DECISION_LIMIT:
            raise CircuitFailure(f"a threshold search took more than {DECISION_LIMIT} decisions")
        if self.pending is not None:
            side, tried, prime = self.pending
            self.pending = None
            if prior == side:
                return tried, side
            edge = self.window[0] if side == "low" else self.window[1]
            if prime != edge:
                self.pending = side, tried, edge
                return edge, None
            for bracket in self.brackets.values():
                bracket.beyond = -1 if side == "low" else 1
        open_sides = [side for side in SIDES if not self.brackets[side].closed]
        if not open_sides:
            return self.centre, None
        side = open_sides[self.turns % len(open_sides)]
        self.turns += 1
        other = self.brackets[SIDES[1 - SIDES.index(side)]]
        if other.started:
            self.brackets[side].reseed(other.centre + (self.spread if side == "high" else -self.spread), OTHER_STEP)
        tried = self.brackets[side].next()
        prime = min(max(tried + (PRIME if side == "high" else -PRIME), self.window[0]), self.window[1])
        self.pending = side, tried, prime
        return prime, None

    def record(self, side, applied, read, high):
        self.brackets[side].record(applied, read, high)


@dataclass(frozen=True)
class Try:
    edge: int
    applied: float
    side: str               # the threshold tried, None for a prime or a decision not searched
    task: tuple


def sa_edge(index):
    """Source mid-swing time of clock edge index, cka on even and ckb on odd indices."""
    return SA_FIRST_EDGE + index * SA_PERIOD / 2


def threshold_tasks():
    """(code, cal) in the order searched: each code in use, then with cal high where measured."""
    tasks = []
    for code in sorted(set(TRIM_CODES + CHECK_CODES)):
        tasks.append((code, False))
        if code in CAL_CODES:
            tasks.append((code, True))
    return tasks


def guess(found, code, cal, amplifier):
    """Starting input, step and expected spread between the two signs of a task's search, from the
    tasks already done."""
    done = [(known, amplifiers[amplifier]) for (known, high), amplifiers in found.items() if high == cal
            and not any(bracket.beyond for bracket in amplifiers[amplifier].brackets.values())]
    spread = 0.0
    if done:
        low, high = (done[-1][1].brackets[side].centre for side in SIDES)
        spread = high - low
    if cal:
        here = found[code, False][amplifier].centre
        shifts = [found[known, True][amplifier].centre - found[known, False][amplifier].centre for known, high in found if high]
        return here + (shifts[-1] if shifts else 0.0), NEXT_STEP, spread
    in_use = sorted((known, amplifier.centre) for known, amplifier in done)
    if not in_use:
        return 0.0, FIRST_STEP, spread
    if len(in_use) == 1:
        return in_use[-1][1], NEXT_STEP, spread
    (first, before), (last, after) = in_use[-2:]
    return after + (after - before) * (code - last) / (last - first), NEXT_STEP, spread


def search_thresholds(front_end, tasks):
    """Both amplifiers' thresholds after each sign of decision at every task, in one run that halts
    before every clock edge. The input moves to each amplifier's next try MOVE_BEFORE its edge,
    and each decision is read at the next halt before that amplifier's following edge."""
    found, index = {}, 0
    last = {amplifier: None for amplifier in AMPLIFIERS}
    for task in tasks:
        amplifiers = {amplifier: Amplifier(*guess(found, *task, amplifier)) for amplifier in AMPLIFIERS}
        # The first decision of each amplifier after a change of code or mode is left out.
        fresh = set(AMPLIFIERS)
        while not all(amplifier.done for amplifier in amplifiers.values()):
            name = AMPLIFIERS[index % 2]
            before = last[AMPLIFIERS[(index + 1) % 2]]
            early = amplifiers[name].pending is not None and before is not None and before.side is None
            front_end.pause(sa_edge(index) - (SETTLE_BEFORE if early else MOVE_BEFORE))
            if len(fresh) == len(AMPLIFIERS):
                front_end.set_task(*task)
            prior = "high" if front_end.q(name) > front_end.vdd / 2 else "low"
            tried = last[name]
            if tried is not None and tried.task == task and tried.side is not None:
                amplifiers[name].record(tried.side, tried.applied, front_end.read(sa_edge(tried.edge) - READ_BEFORE), prior == "high")
            if name in fresh:
                fresh.discard(name)
                value, side = amplifiers[name].centre, None
            else:
                value, side = amplifiers[name].plan(prior)
            front_end.set_input(value)
            last[name] = Try(index, value, side, task)
            index += 1
        found[task] = amplifiers
    return found, index


def decision_code(found):
    """The in-use code whose thresholds lie nearest zero, of those with every threshold inside the window."""
    inside = {code: np.mean([amplifier.centre for amplifier in amplifiers.values()]) for (code, cal), amplifiers in found.items()
              if not cal and not any(bracket.beyond for amplifier in amplifiers.values() for bracket in amplifier.brackets.values())}
    if not inside:
        raise CircuitFailure("no code has both amplifiers' thresholds inside the search window")
    return min(inside, key=lambda code: abs(inside[code]))


def decision_times(front_end, found, index, code):
    """The edges of each amplifier's decision tries at the code in use, keyed by amplifier, direction
    and overdrive: SA_MIN_INPUT and its next multiples above the upper bound of the threshold after
    a low decision (rising) and below the lower bound of the threshold after a high one (falling),
    each after a prime the other way."""
    queue = {}
    for name, amplifier in found[code, False].items():
        low, high = (amplifier.brackets[side] for side in SIDES)
        queue[name] = [(low.centre, None)]
        for rising, bound in ((True, low.high.applied), (False, high.low.applied)):
            for multiple in range(1, DECISION_TRIES + 1):
                overdrive = multiple * SA_MIN_INPUT
                value = bound + overdrive if rising else bound - overdrive
                prime = min(max(value - PRIME if rising else value + PRIME, SEARCH_WINDOW[0]), SEARCH_WINDOW[1])
                queue[name] += [(prime, None), (value, (rising, overdrive))]
    timed, changed, primed = {}, False, False
    while any(queue.values()):
        name = AMPLIFIERS[index % 2]
        early = primed and queue[name] and queue[name][0][1] is not None
        front_end.pause(sa_edge(index) - (SETTLE_BEFORE if early else MOVE_BEFORE))
        if not changed:
            front_end.set_task(code, False)
            changed = True
        primed = False
        if queue[name]:
            value, tried = queue[name].pop(0)
            front_end.set_input(value)
            if tried is not None:
                timed[(name, *tried)] = index
            primed = tried is None
        index += 1
    front_end.pause(sa_edge(index - 1) + SA_PERIOD)
    return timed


def first_decisions(waves, timed, vdd):
    """Each amplifier's decision time in each direction at the least overdrive tried that gave a
    decision that way, with that overdrive."""
    chosen = {}
    for (name, rising, overdrive), edge in sorted(timed.items(), key=lambda item: item[0][2]):
        if (name, rising) in chosen:
            continue
        try:
            seconds = decision_after(waves["time"], waves[f"ck{name}"], waves[f"q{name}"], vdd / 2, rising, sa_edge(edge))
        except CircuitFailure:
            continue
        chosen[name, rising] = seconds, overdrive
    missing = [f"SA {name} {'rising' if rising else 'falling'}" for name in AMPLIFIERS for rising in (True, False)
               if (name, rising) not in chosen]
    if missing:
        raise CircuitFailure(f"no decision within {DECISION_TRIES * SA_MIN_INPUT * 1e3:.0f} mV of the threshold: {', '.join(missing)}")
    return chosen


def decision_after(times, ck, q, level, rising, edge, period=SA_PERIOD):
    """From the clock's rising crossing nearest the source edge to q's first crossing after it,
    within one clock period."""
    starts = crossings(times, ck, level, True)
    starts = starts[np.abs(starts - edge) < period / 4]
    if len(starts) != 1:
        raise SimulationError(f"{len(starts)} clock edges near {edge * 1e9:.3f} ns")
    after = crossings(times, q, level, rising)
    after = after[(after > starts[0]) & (after < starts[0] + period)]
    if not len(after):
        raise CircuitFailure(f"the SA made no {'high' if rising else 'low'} decision after the edge at {edge * 1e9:.3f} ns")
    return float(after[0] - starts[0])


def calibration_table(in_use, codes, shifts, count=32):
    """Threshold with cal high at every code: the in-use table plus the shift measured at codes,
    interpolated between them and held beyond them."""
    codes, shifts = np.asarray(codes), np.asarray(shifts, dtype=float)
    if not len(codes) or len(codes) != len(shifts) or np.any(np.diff(codes) <= 0) or not np.all(np.isfinite(shifts)):
        raise ValueError("calibration shifts must pair up with rising codes, at least one of them")
    return np.asarray(in_use, dtype=float) + np.interp(np.arange(count), codes, shifts)


def fill_outside(codes, values, window=SEARCH_WINDOW, step=OUTSIDE_STEP):
    """Thresholds at codes with those beyond the window (minus or plus infinity) continued along
    the two nearest inside it, and kept at least step a code beyond the window's edge."""
    codes, values = np.asarray(codes), np.asarray(values, dtype=float)
    inside = np.flatnonzero(np.isfinite(values))
    if len(inside) < 2:
        raise CircuitFailure("fewer than two codes have a threshold inside the search window")
    first, last = inside[0], inside[-1]
    if len(inside) != last - first + 1 or np.any(values[:first] != -np.inf) or np.any(values[last + 1:] != np.inf):
        raise CircuitFailure("the thresholds beyond the search window do not lie below the lowest codes and above the highest")
    filled = values.copy()
    for index in range(first):
        slope = (values[first + 1] - values[first]) / (codes[first + 1] - codes[first])
        distance = codes[first] - codes[index]
        filled[index] = min(values[first] - slope * distance, window[0] - step * distance)
    for index in range(last + 1, len(codes)):
        slope = (values[last] - values[last - 1]) / (codes[last] - codes[last - 1])
        distance = codes[index] - codes[last]
        filled[index] = max(values[last] + slope * distance, window[1] + step * distance)
    return filled


def threshold_tables(found):
    """In-use and calibration tables of each amplifier, the interpolation's largest error at the
    check codes, the largest hysteresis, the measured in-use thresholds by code, and the codes
    whose threshold lies beyond the search window.

    found maps (code, cal) to a mapping of amplifier to its thresholds after a low and after a high
    decision, infinite beyond the window. The calibration-mode shift is taken between the means of
    both signs, at the codes inside the window in both modes."""
    missing = [task for task in threshold_tasks() if task not in found]
    if missing:
        raise SimulationError(f"no thresholds found at code and cal {missing[0]}")
    codes = sorted(set(TRIM_CODES + CHECK_CODES))
    tables, measured, errors, hysteresis, outside = {}, {}, [], [], []
    for amplifier in AMPLIFIERS:
        def mean(code, cal):
            low, high = (found[code, cal][amplifier][side] for side in SIDES)
            if np.isinf(low) and np.isinf(high) and low != high:
                raise CircuitFailure(f"SA {amplifier} at code {code} has thresholds beyond both ends of the window")
            return low if np.isinf(low) else high if np.isinf(high) else (low + high) / 2

        measured[amplifier] = {code: mean(code, False) for code in codes}
        outside += [(amplifier, code) for code in codes if np.isinf(measured[amplifier][code])]
        hysteresis += [found[code, False][amplifier]["high"] - found[code, False][amplifier]["low"] for code in codes
                       if np.isfinite(measured[amplifier][code])]
        raw = [measured[amplifier][code] for code in TRIM_CODES]
        in_use = every_code(TRIM_CODES, fill_outside(TRIM_CODES, raw), 32)
        shifted = [code for code in CAL_CODES if np.isfinite(mean(code, True)) and np.isfinite(mean(code, False))]
        if not shifted:
            raise CircuitFailure(f"SA {amplifier} has no code inside the window in both modes")
        tables[amplifier] = in_use, calibration_table(in_use, shifted, [mean(code, True) - mean(code, False) for code in shifted])
        for code in CHECK_CODES:
            below = max(known for known in TRIM_CODES if known < code)
            above = min(known for known in TRIM_CODES if known > code)
            if all(np.isfinite(measured[amplifier][known]) for known in (below, code, above)):
                errors.append(abs(in_use[code] - measured[amplifier][code]))
    if not errors:
        raise CircuitFailure("no check code and its neighbours lie inside the search window")
    return tables, max(errors), max(np.abs(hysteresis)), measured, outside


def threshold_deck(setup, common_mode):
    """rx_frontend with en low, both amplifiers on one trim code from sources, and their inputs
    driven from sources that the search alters."""
    vdd = setup.vdd
    lines = deck_start(setup, "sense amplifier thresholds")
    lines += ["* SUPPLY AND CLOCKS", "vmain vdd 0 {vdd}",
              f"vcka cka_src 0 {clock(SA_PERIOD, sa_edge(0), vdd)}", f"rcka cka_src cka {SA_CLOCK_OHMS}",
              f"vckb ckb_src 0 {clock(SA_PERIOD, sa_edge(1), vdd)}", f"rckb ckb_src ckb {SA_CLOCK_OHMS}", "",
              "* CONTROLS", tie("enoff", 0), "vcal cal_src 0 dc 0", f"rcal cal_src cal {CONTROL_OHMS}",
              *(f"vt{bit} t{bit}_src 0 dc 0" for bit in range(5)), *(f"rt{bit} t{bit}_src t{bit} {CONTROL_OHMS}" for bit in range(5)),
              "",
              # With en low only the weak park devices pull on the TIA output and ref, so the
              # amplifier inputs follow the sources.
              "* AMPLIFIER INPUTS",
              f"vref ref_src 0 dc {common_mode:.5f}", f"vbase base 0 dc {common_mode:.5f}", "vtry base tia_src dc 0",
              *(f"r{side}{index} {side}_src xfe.{net} {DRIVE_OHMS[side]}" for side in ("ref", "tia")
                for index, net in enumerate(SA_DRIVE[side])),
              "", "* FRONT END", f"rpad pad 0 {PAD_OHMS}",
              "xfe pad cal enoff cka ckb t0 t1 t2 t3 t4 t0 t1 t2 t3 t4 qa qb vdd 0 rx_frontend",
              "cqa qa 0 5f", "cqb qb 0 5f", ".end"]
    return "\n".join(lines) + "\n"


def startup_commands():
    """The set commands of ngspice's start-up file, which the shared library does not read."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    path = Path(folder) / ".spiceinit" if folder else None
    if path is None or not path.exists():
        return []
    return [line.strip() for line in path.read_text().splitlines() if line.strip().startswith(("set ", "setcs "))]


class FrontEndRun:
    """The threshold deck in one libngspice transient that halts where the search asks."""

    STOP = 2e-6             # never reached, the search ends the run

    def __init__(self, session, vdd, common_mode):
        self.session, self.vdd, self.stop = session, vdd, None
        self.inputs = tuple(f"xfe.{net}" for net in SA_READ)

        # The park devices draw a nearly constant current through the sources, so each source
        # is moved once by what its node lacks at the operating point.
        session.command("op")
        for source, node in (("vref", self.inputs[0]), ("vbase", self.inputs[1])):
            session.command(f"alter {source} dc = {2 * common_mode - self.printed(f'v({node})'):.6f}")
        session.command("destroy all")
        session.command("save " + " ".join(("cka", "ckb", "qa", "qb", *self.inputs)))

    def printed(self, expression):
        mark = len(self.session.lines)
        self.session.command(f"print {expression}")
        for line in self.session.lines[mark:]:
            name, _, value = line.partition("=")
            if name.strip() == expression:
                try:
                    return float(value)
                except ValueError:
                    break
        raise SimulationError(f"ngspice printed no value of {expression}")

    def pause(self, instant):
        if self.stop is None:
            self.stop = self.session.pause_at(instant)
            self.session.command(f"tran 5p {self.STOP:.1e} 0 {MAX_STEP:.0e}")
        else:
            self.session.command(f"delete {self.stop}")
            self.stop = self.session.pause_at(instant)
            self.session.command("resume")

    def waves(self):
        return {name: self.session.vector(name) for name in ("time", "cka", "ckb", "qa", "qb", *self.inputs)}

    def q(self, amplifier):
        return float(self.session.vector(f"q{amplifier}")[-1])

    def read(self, instant):
        times = self.session.vector("time")
        if not times[0] <= instant <= times[-1]:
            raise SimulationError(f"input read at {instant * 1e9:.3f} ns, outside the run so far")
        inp, inn = (np.interp(instant, times, self.session.vector(node)) for node in self.inputs)
        return float(inp - inn)

    def set_input(self, value):
        self.session.command(f"alter vtry dc = {value:.6f}")

    def set_task(self, code, cal):
        for bit in range(5):
            self.session.command(f"alter vt{bit} dc = {self.vdd * (code >> bit & 1):.4g}")
        self.session.command(f"alter vcal dc = {self.vdd if cal else 0.0:.4g}")


def search_session(setup, common_mode):
    """The search and the decision-time run in one libngspice session: each task's thresholds by
    amplifier and sign, the decision-time edges, the waves and the count of edges."""
    from batwire.satrim import Session

    deck = setup.folder / "thresholds.sp"
    deck.write_text(threshold_deck(setup, common_mode))
    # ngspice writes its model-check file into the working folder
    os.chdir(setup.folder)
    session = Session(setup.folder / "thresholds.log")
    try:
        for command in startup_commands():
            session.command(command)
        session.command(f"source {deck}")
        session.command("option klu")
        front_end = FrontEndRun(session, setup.vdd, common_mode)
        searched, index = search_thresholds(front_end, threshold_tasks())
        code = decision_code(searched)
        timed = decision_times(front_end, searched, index, code)
        waves = front_end.waves()
    finally:
        session.close()
    found = {task: {name: {side: amplifier.brackets[side].threshold for side in SIDES} for name, amplifier in amplifiers.items()}
             for task, amplifiers in searched.items()}
    return found, timed, waves, index, code


def in_child(function, *args):
    """function(*args) in a forked process, so that its CPU counts with the other simulations' and
    the shared library's state and working folder stay out of this process."""
    context = multiprocessing.get_context("fork")
    receiver, sender = context.Pipe(duplex=False)

    def child():
        try:
            sender.send(("done", function(*args)))
        except CircuitFailure as failure:
            sender.send(("circuit", str(failure)))
        except Exception as error:
            sender.send(("simulation", f"{type(error).__name__}: {error}"))

    process = context.Process(target=child)
    process.start()
    sender.close()
    try:
        status, value = receiver.recv()
    except EOFError:
        status, value = "simulation", "the child process ended without a result"
    process.join()
    if status == "done":
        return value
    raise (CircuitFailure if status == "circuit" else SimulationError)(value)


def characterise_thresholds(setup, common_mode):
    """Threshold against trim code of both drawn amplifiers in use and with cal high, the
    interpolation's largest error, their decision time at the least input and the hysteresis."""
    started = time.time()
    try:
        found, timed, waves, index, code = in_child(search_session, setup, common_mode)
    finally:
        setup.simulations.append(("thresholds", time.time() - started))
    tables, error, hysteresis, measured, outside = threshold_tables(found)
    decisions = first_decisions(waves, timed, setup.vdd)
    return {"tables": tables, "interpolation_error": error, "decision": max(seconds for seconds, _ in decisions.values()),
            "overdrive": max(overdrive for _, overdrive in decisions.values()), "decision_code": code,
            "hysteresis": hysteresis, "measured": measured, "outside": outside, "decisions": index}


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


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(setup):
    """The corner data, also written as corner.json, and the CPU seconds of each part. A circuit
    failure is raised only after every other part has run, and carries what was measured."""
    cpu, started = {}, cpu_seconds()

    def timed(name, part, *args):
        start = cpu_seconds()
        try:
            return part(*args)
        finally:
            cpu[name] = cpu_seconds() - start

    temperature = corner_temperature(setup.header)
    setup, devices, merged = merged_netlist(setup)
    steps = timed("steps", characterise_steps, setup)
    loads = timed("loads", characterise_loads, setup)
    strobe, inverted, offsets, nominal, failures = timed("strobe", characterise_strobe, setup, loads)
    sensitivity = timed("sensitivity", characterise_sensitivity, setup, loads, nominal, inverted) if nominal else None
    try:
        survived = timed("survival", characterise_survival, setup, loads)
    except CircuitFailure as failure:
        survived = None
        failures.append(f"strobe survival at 1 GHz with half: {failure}")
    thresholds = timed("thresholds", characterise_thresholds, setup, steps["ref"])
    noise, _, _ = timed("noise", characterise_noise, setup)
    wake, wake_each = timed("wake", characterise_wake, setup)
    for name, seconds in cpu.items():
        print(f"char_cpu_{name}_seconds = {seconds:.1f}")
    print(f"char_cpu_seconds = {cpu_seconds() - started:.1f}")

    (threshold_a, threshold_cal_a), (threshold_b, threshold_cal_b) = (thresholds["tables"][side] for side in AMPLIFIERS)
    data = {
        "generator": f"signoff sim signoff/batwire.toml model --corner {setup.corner}{run_settings(setup.header)}, batwire.characterise",
        "corner": setup.corner, "vdd": setup.vdd, "temp": temperature, "dt": DT,
        "level_low": steps["level_low"], "level_high": steps["level_high"],
        "step_rise": steps["step_rise"], "step_fall": steps["step_fall"],
        "xtalk_rise": steps["xtalk_rise"], "xtalk_fall": steps["xtalk_fall"],
        **strobe,
        "threshold_a": threshold_a, "threshold_b": threshold_b,
        "threshold_cal_a": threshold_cal_a, "threshold_cal_b": threshold_cal_b,
        "sa_min_input": SA_MIN_INPUT, "sa_decision_s": thresholds["decision"], "noise_rms": noise,
        "wake_settle": wake,
    }
    if sensitivity:
        data["delay_supply_s_per_v"], data["delay_temp_s_per_k"] = sensitivity
    if survived:
        data["half_fast_lost"] = lost_share(survived)
    extras = {**steps, "inverted": inverted, "offsets": offsets, "loads": loads, "hysteresis": thresholds["hysteresis"],
              "interpolation_error": thresholds["interpolation_error"], "measured": thresholds["measured"],
              "outside": thresholds["outside"], "sa_decisions": thresholds["decisions"],
              "decision_overdrive": thresholds["overdrive"], "decision_code": thresholds["decision_code"],
              "wake_each": wake_each, "survival": survived,
              "devices": (devices, merged)}
    if failures:
        failure = CircuitFailure("; ".join(failures))
        failure.measured = data, extras
        raise failure
    data = {key: value if key in ("generator", "corner") else rounded(value, 6) for key, value in data.items()}
    (setup.folder / "corner.json").write_text(json.dumps(data, separators=(",", ":")) + "\n")
    return data, extras


def threshold_report(data, extras):
    """Lines that give each amplifier's measured in-use thresholds and its calibration-mode shift."""
    codes = sorted(set(TRIM_CODES + CHECK_CODES))

    def shown(value):
        return "below" if value == -np.inf else "above" if value == np.inf else f"{1e3 * value:.1f}"

    lines = []
    for side in AMPLIFIERS:
        measured = extras["measured"][side]
        shift = np.subtract(data[f"threshold_cal_{side}"], data[f"threshold_{side}"])
        lines += [f"    SA {side} in use, measured at codes {' '.join(map(str, codes))} (mV): {' '.join(shown(measured[code]) for code in codes)}",
                  f"    SA {side} with cal high less in use at codes {' '.join(map(str, CAL_CODES))} (mV): "
                  f"{' '.join(f'{1e3 * shift[code]:.1f}' for code in CAL_CODES)}"]
    lines.append(f"    below and above: beyond the {1e3 * SEARCH_WINDOW[0]:.0f} to {1e3 * SEARCH_WINDOW[1]:.0f} mV search window, "
                 f"continued in the tables at least {1e3 * OUTSIDE_STEP:.0f} mV a code beyond it")
    if extras["interpolation_error"] > INTERPOLATION_TOLERANCE:
        lines.append(f"warning: the threshold tables miss a check code by {1e3 * extras['interpolation_error']:.2f} mV, "
                     f"more than {1e3 * INTERPOLATION_TOLERANCE:.0f} mV")
    return "\n".join(lines)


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
        **{f"char_threshold{side}{code}_mv": 1e3 * data[f"threshold_{side}"][code] for side in AMPLIFIERS for code in (0, 16, 31)},
        **{f"char_cal_threshold{side}16_mv": 1e3 * data[f"threshold_cal_{side}"][16] for side in AMPLIFIERS},
        "char_cal_shift_min_mv": 1e3 * min(np.min(np.subtract(data[f"threshold_cal_{side}"], data[f"threshold_{side}"])) for side in AMPLIFIERS),
        "char_cal_shift_max_mv": 1e3 * max(np.max(np.subtract(data[f"threshold_cal_{side}"], data[f"threshold_{side}"])) for side in AMPLIFIERS),
        "char_threshold_interpolation_mv": 1e3 * extras["interpolation_error"],
        "char_threshold_outside_codes": len(extras["outside"]),
        "char_sa_decisions": extras["sa_decisions"],
        "char_decision_ps": 1e12 * data["sa_decision_s"],
        "char_decision_overdrive_mv": 1e3 * extras["decision_overdrive"],
        "char_decision_code": extras["decision_code"],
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
    if extras.get("survival"):
        survived, _ = survival_report(extras["survival"])
        found["char_half_fast_lost_edges"] = survived["lost_edges"]
        found["char_half_fast_first_lost_code"] = survived["first_lost_code"]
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
    for key in ("threshold_a", "threshold_b", "threshold_cal_a", "threshold_cal_b"):
        if not rises_with_code(data[key]):
            print(f"warning: the rx_sa {key} does not rise with the trim code")
    for name, seconds in setup.simulations:
        print(f"simulation {name}: {seconds:.1f} s wall")
    return status
