import argparse
import os
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from batwire import measure

ROOT = Path(__file__).resolve().parent.parent

# TIMING
UI = 0.5e-9                 # 2 Gb/s
WORD = 8 * UI               # one 250 MHz word
FIRST_EDGE = 1.0e-9         # first rising edge of ck250, ck500 and ck1g
LAUNCH = 150e-12            # word launch after ck250, as a flip-flop would
EDGE = 40e-12               # source edges
SOURCE_OHMS = 100
MAX_STEP = 20e-12           # 10 ps kept every decision at tt, and 40 ps flipped two
DIVIDER_RELEASE = 12e-9     # rx_div reset falls once the strobe runs
WORD_SAMPLE = 2.0e-9        # demux words are read this long after ck4 rises

# STREAMS
SETTLE_BITS = 16            # cka's duty cycle has settled within 2 ps by the preamble
PREAMBLE = [0] * 8 + [1] * 8
TAIL_BITS = 8               # with the 12 ns after the last bit, covers the demux's 2 to 8 ns
PAYLOAD = 136               # compared bits, more than one PRBS7 period
NEIGHBOUR_LEAD = 24         # neighbour PRBS bits ahead of the preamble
PRBS_PERIOD = 127

SA_INPUT = ("xfe.ref", "xfe.tia")      # rx_sa inp and inn: the TIA inverts
SA_CLOCKS = {"a": "v(cka)", "b": "v(ckb)"}         # each rx_sa decides on its clock's rising edge
LEAF_FILES = ("mux8", "channel", "byte_load")


@dataclass
class Setup:
    corner: str
    vdd: float
    folder: Path
    header: Path
    netlist: Path
    simulations: list = field(default_factory=list)


class SimulationError(RuntimeError):
    """ngspice or the bench itself failed, so no figure can be trusted."""


class CircuitFailure(RuntimeError):
    """The circuit did not do what is measured: a closed eye, a lost strobe, a line that drops edges."""


def setup_from_environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return Setup(
        corner=os.environ.get("SIGNOFF_CORNER", "unnamed"),
        vdd=float(os.environ["SIGNOFF_VDD"]),
        folder=Path(os.environ["SIGNOFF_DIR"]),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
    )


# DECK PIECES

def pwl(levels, start, period, vdd, edge=EDGE):
    """A PWL source text for a bit stream: levels[k] holds from start + k*period."""
    points = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = start + k * period
            points += [(t - edge / 2, levels[k - 1] * vdd), (t + edge / 2, levels[k] * vdd)]
    return "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def clock(period, delay, vdd, edge=EDGE):
    return f"pulse(0 {vdd:.4g} {delay - edge / 2:.4e} {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})"


def tie(node, high):
    return f"r{node} {node} {'vdd' if high else '0'} 1k"


def code_ties(prefix, value, width):
    return [tie(f"{prefix}{bit}", value >> bit & 1) for bit in range(width)]


def words_of(bits):
    if len(bits) % 8:
        raise ValueError("the stream must fill whole words")
    return [bits[k:k + 8] for k in range(0, len(bits), 8)]


def lane_deck(setup, victim, neighbours, code, half, trim_a, trim_b, stop):
    vdd = setup.vdd
    lines = [
        f"* batwire lane at {setup.corner}",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        *(f'.include "{ROOT / "spice" / name}.sp"' for name in LEAF_FILES),
        "",
        "* SUPPLIES",
        "vmain vdd 0 {vdd}",
        *(f"v{part} {part} 0 {{vdd}}" for part in ("txdq", "rxdq", "txdqs", "rxdqs")),
        "",
        "* CLOCKS",
    ]
    for name, period, delay in (("ck250", 4e-9, 0), ("ck500", 2e-9, 0), ("ck1g", 1e-9, 0), ("ckq", 1e-9, UI / 2)):
        lines += [f"v{name} {name}_src 0 {clock(period, FIRST_EDGE + delay, vdd)}", f"r{name} {name}_src {name} 50"]

    # VICTIM WORDS INTO MUX8
    lines += ["", "* VICTIM DATA"]
    columns = list(zip(*words_of(victim)))
    for bit in range(8):
        lines += [f"vw{bit} w{bit}_src 0 {pwl(list(columns[bit]), FIRST_EDGE + LAUNCH, WORD, vdd)}",
                  f"rw{bit} w{bit}_src w{bit} {SOURCE_OHMS}"]
    lines += ["xmux w0 w1 w2 w3 w4 w5 w6 w7 ck250 ck500 ck1g dqser vdd 0 mux8",
              "xtxdq dqser txon dqtx txdq 0 tx_driver", tie("txon", 1)]

    # NEIGHBOURS
    lines += ["", "* NEIGHBOURS"]
    first_bit = FIRST_EDGE + LAUNCH + 3.5e-9
    for n, stream in enumerate(neighbours, 1):
        lines += [f"vn{n} n{n}_src 0 {pwl(stream, first_bit, UI, vdd)}", f"rn{n} n{n}_src n{n}in {SOURCE_OHMS}",
                  f"xtxn{n} n{n}in txon n{n}tx vdd 0 tx_driver",
                  f"xrxn{n} n{n}rx n{n}out rxon vdd 0 rx_tia", f"cn{n}load n{n}out 0 140f"]
    lines += [tie("rxon", 1), tie("rxoff", 0), tie("txoff", 0)]

    # CHANNELS AND PARKED BLOCKS
    lines += ["", "* CHANNELS",
              "xchdq dqtx dqrx n1tx n1rx n2tx n2rx channel rscale={route_rscale} cscale={route_cscale}",
              "xchdqs dqstx dqsrx 0 0 0 0 channel rscale={route_rscale} cscale={route_cscale}"]
    for pad in ("dqtx", "dqstx", "n1tx", "n2tx"):
        lines += [f"xpark{pad} {pad} park{pad} rxoff vdd 0 rx_tia"]
    for pad in ("dqrx", "dqsrx", "n1rx", "n2rx"):
        lines += [f"xpark{pad} 0 txoff {pad} vdd 0 tx_driver"]

    # STROBE
    lines += ["", "* STROBE", "xdqsmux dqslo dqshi ckq dqsser vdd 0 mux2", tie("dqslo", 0), tie("dqshi", 1),
              "xtxdqs dqsser txon dqstx txdqs 0 tx_driver",
              "xrxdqs dqsrx dqstia rxon rxdqs 0 rx_tia",
              "xlim dqstia rxon 0 dqslim rxdqs 0 rx_limiter",
              "xdline dqslim code0 code1 code2 code3 code4 code5 half cka ckb rxdqs 0 rx_dline",
              *code_ties("code", code, 6), tie("half", int(half)),
              "* the byte's seven other delay lines and its wire, fed apart so that their energy stays out of this bit's",
              "vbyte bytevdd 0 {vdd}",
              "xbyte dqslim bytevdd 0 byte_load",
              f"vrst rst_src 0 pwl(0 {vdd:.4g} {DIVIDER_RELEASE:.4e} {vdd:.4g} {DIVIDER_RELEASE + EDGE:.4e} 0)",
              "rrst rst_src rst 100",
              "xdiv cka rst ck2 ck4 rxdqs 0 rx_div"]

    # RECEIVER
    lines += ["", "* RECEIVER",
              "xfe dqrx cal rxon cka ckb ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 qa qb rxdq 0 rx_frontend",
              tie("cal", 0), *code_ties("ta", trim_a, 5), *code_ties("tb", trim_b, 5),
              "xdemux qa qb cka ck2 ck4 q0 q1 q2 q3 q4 q5 q6 q7 rxdq 0 rx_demux",
              *(f"cq{bit} q{bit} 0 5f" for bit in range(8))]

    probes = ["v(dqser)", f"v({SA_INPUT[0]})", f"v({SA_INPUT[1]})", "v(cka)", "v(ckb)", "v(ck4)", "v(n1in)", "v(n2in)",
              *(f"v(q{bit})" for bit in range(8)), *(f"i(v{part})" for part in ("txdq", "rxdq", "txdqs", "rxdqs"))]
    lines += ["", ".control", "set num_threads=1", "option klu", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran 2p {stop:.4e} 0 {MAX_STEP:.0e}", f"wrdata lane.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# SIMULATION

def simulate(setup, name, deck, output):
    folder = setup.folder
    (folder / f"{name}.sp").write_text(deck)
    (folder / output).unlink(missing_ok=True)
    started = time.time()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    setup.simulations.append((name, time.time() - started))
    text = done.stdout + done.stderr
    bad = [line for line in text.splitlines()
           if any(word in line for word in ("Error", "ERROR", "Fatal error", "Timestep too small", "aborted", "could not find a valid modelname"))]
    if done.returncode or bad or not (folder / output).exists():
        raise SimulationError(f"{name}: ngspice failed ({done.returncode}): {' | '.join(bad[:3]) or 'no output'}; see {folder / name}.log")
    return read_columns(folder / output)


def read_columns(path):
    with open(path) as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or len(data) < 10:
        raise SimulationError(f"{path}: {data.shape} does not match its header of {len(names)} columns")
    # ngspice writes a breakpoint's time twice; keep the later point
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    return {name: data[keep, k] for k, name in enumerate(names)}


def crossings(times, values, level, rising=True):
    """Times at which a waveform crosses a level in one direction, by linear interpolation."""
    above = values > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@dataclass
class Plan:
    victim: list
    neighbours: list
    payload_start: int
    payload: list

    @property
    def stop(self):
        return FIRST_EDGE + LAUNCH + 3.5e-9 + len(self.victim) * UI + 12e-9


def make_plan(payload_bits, settle_bits=SETTLE_BITS, tail_bits=TAIL_BITS):
    payload = measure.prbs7(payload_bits)
    tail = [k % 2 for k in range(tail_bits)]
    settle = [k % 2 for k in range(settle_bits)]
    victim = settle + PREAMBLE + payload + tail
    victim += [0] * (-len(victim) % 8)
    # The neighbours' PRBS keeps its phase against the preamble whatever the settle length, so the
    # compared bits see the same crosstalk pattern as with NEIGHBOUR_LEAD settle bits.
    skip = (NEIGHBOUR_LEAD - settle_bits) % PRBS_PERIOD
    neighbours = [measure.prbs7(len(victim) + skip, seed=seed)[skip:] for seed in (0x35, 0x4B)]
    return Plan(victim, neighbours, settle_bits + len(PREAMBLE), payload)


def bit_times(plan, latency):
    """Nominal eye centres at the SA input, for a given latency from the first serial bit."""
    return FIRST_EDGE + latency + np.arange(len(plan.victim)) * UI


def find_latency(times, difference, plan):
    """The latency that opens the eye widest over the preamble and payload, in 5 ps steps."""
    chosen = slice(plan.payload_start - len(PREAMBLE), plan.payload_start + len(plan.payload))
    bits = np.array(plan.victim)[chosen]
    latest = min(14e-9, times[-1] - FIRST_EDGE - (chosen.stop - 1) * UI)
    candidates = np.arange(2e-9, latest, 5e-12)
    if not len(candidates):
        raise SimulationError("the waveform ends before the payload could have arrived")
    heights = []
    for latency in candidates:
        at = bit_times(plan, latency)[chosen]
        heights.append(measure.eye_height(measure.sample(times, difference, at), bits)[0])
    heights = np.array(heights)
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        raise CircuitFailure("no latency opens the eye at the SA input")
    left, right = best, best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    while right < len(heights) - 1 and heights[right + 1] > 0:
        right += 1
    return (candidates[left] + candidates[right]) / 2, heights


def column(waves, name):
    if name not in waves:
        raise SimulationError(f"the lane's output holds no column {name}")
    return waves[name]


def strobe_samples(waves, plan, latency, vdd):
    """Each strobe edge inside the payload in time order: (times, bit sampled, phase from that bit's eye centre, side).

    SA a samples on the rising edges of cka and SA b on those of ckb."""
    times = column(waves, "time")
    found = [(crossings(times, column(waves, clock), vdd / 2), side) for side, clock in SA_CLOCKS.items()]
    edges = np.concatenate([instants for instants, _ in found])
    sides = np.concatenate([np.full(len(instants), side, dtype=object) for instants, side in found])
    order = np.argsort(edges, kind="stable")
    edges, sides = edges[order], sides[order]
    centres = bit_times(plan, latency)
    index = np.rint((edges - centres[0]) / UI).astype(int)
    inside = (index >= plan.payload_start) & (index < plan.payload_start + len(plan.payload))
    return edges[inside], index[inside], edges[inside] - centres[index[inside]], sides[inside]


def sa_eyes(waves, difference, plan, latency, vdd):
    """{side: (height, centre)} at the SA input, each amplifier's own edges over the payload, and the edges taken."""
    edges, index, phases, sides = strobe_samples(waves, plan, latency, vdd)
    if not len(edges):
        raise CircuitFailure("no strobe edge at the SA clock pins inside the payload")
    sent = np.array(plan.victim)[index]
    samples = measure.sample(column(waves, "time"), difference, edges)
    return measure.side_eyes(samples, sent, sides, tuple(SA_CLOCKS)), (edges, sent, phases)


def model_eyes(corner, codes, plan):
    """The link model's eye at each SA's edges over the same payload bits as the transistor eye."""
    from batwire import model
    victim = np.asarray(plan.victim, dtype=np.int8)
    stop = plan.payload_start + len(plan.payload)
    link = model._lane(corner, model.UI_FULL, victim, plan.neighbours)
    times, serial, sides = model._strobe_samples(link, corner, model.as_codes(codes), 1, plan.payload_start, stop)
    inside = times < link.sent_count * model.UI_FULL
    return measure.side_eyes(link.voltage(1, times[inside]), victim[serial[inside]], sides[inside], tuple(SA_CLOCKS))


def strobe_duty_error(waves, window, vdd):
    """Mean high time of cka less half its mean period, over the window."""
    times = column(waves, "time")
    rises = crossings(times, column(waves, "v(cka)"), vdd / 2, True)
    falls = crossings(times, column(waves, "v(cka)"), vdd / 2, False)
    rises = rises[(rises >= window[0]) & (rises < window[1])]
    if len(rises) < 3:
        raise CircuitFailure("fewer than three strobe edges in the compared window")
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    return float(np.mean(highs) - np.mean(np.diff(rises)) / 2)


def received_bits(waves, vdd):
    times = column(waves, "time")
    rises = crossings(times, column(waves, "v(ck4)"), vdd / 2)
    at = rises + WORD_SAMPLE
    at = at[at < times[-1]]
    bits = []
    for instant in at:
        bits += [int(measure.sample(times, column(waves, f"v(q{bit})"), [instant])[0] > vdd / 2) for bit in range(8)]
    return bits


def transitions(waves, node, start, stop, vdd):
    times = column(waves, "time")
    edges = np.concatenate([crossings(times, column(waves, node), vdd / 2, rising) for rising in (True, False)])
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def compare(received, plan):
    """(errors, compared) after framing on the preamble; every payload bit is an error when framing fails."""
    try:
        start = measure.frame(received, PREAMBLE)
    except ValueError as error:
        print(f"framing: {error}")
        return len(plan.payload), 0
    compared = received[start:start + len(plan.payload)]
    if not compared:
        print("framing: no payload bit follows the preamble")
        return len(plan.payload), 0
    errors, count = measure.compare_bits(plan.payload[:len(compared)], compared)
    if count < len(plan.payload):
        print(f"framing: only {count} of {len(plan.payload)} payload bits were received")
        errors += len(plan.payload) - count
    return errors, count


def cpu_used():
    """CPU seconds of this process and of every simulation that it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(setup, plot=None):
    """The lane's figures. A circuit that fails still prints what can be measured, and says why."""
    # The logic trains every bit on the model at this corner, and bit 0 has this lane's routes and no added skew.
    from batwire import modelbench
    trained = modelbench.trained_bit0(setup)
    codes = trained["codes"]
    print(f"delay_code = {codes.code}")
    print(f"half = {int(codes.half)}")
    print(f"trim_a_code = {codes.trim_a}")
    print(f"trim_b_code = {codes.trim_b}")

    # The model's figure is the same as the transistors': the worse of the two amplifiers' eyes over the payload.
    plan = make_plan(PAYLOAD)
    model_eye = model_eyes(trained["corner"], codes, plan)
    for side, (model_height, _) in model_eye.items():
        print(f"model_eye_height_{side}_mv = {model_height * 1e3:.2f}")
    _, model_height, _ = measure.worse_eye(model_eye)
    print(f"model_eye_height_mv = {model_height * 1e3:.2f}")
    trained_cpu = cpu_used()
    print(f"cpu_training_seconds = {trained_cpu:.1f}")

    deck = lane_deck(setup, plan.victim, plan.neighbours, codes.code, codes.half, codes.trim_a, codes.trim_b, plan.stop)
    waves = simulate(setup, "lane", deck, "lane.txt")
    print(f"cpu_transient_seconds = {cpu_used() - trained_cpu:.1f}")
    report(waves, plan, setup.vdd, model_height, plot, f"SA input eye, {setup.corner}, transistor lane")

    print(f"cpu_seconds = {cpu_used():.1f}")
    for name, seconds in setup.simulations:
        print(f"simulation {name}: {seconds:.1f} s wall")


def report(waves, plan, vdd, model_height=None, plot=None, title=""):
    """Prints the figures that the transistor lane's waveforms give, and why any is missing."""
    times = column(waves, "time")
    difference = column(waves, f"v({SA_INPUT[0]})") - column(waves, f"v({SA_INPUT[1]})")
    errors, count = compare(received_bits(waves, vdd), plan)
    print(f"bit_errors = {errors}")
    print(f"bits_compared = {count}")

    # the payload's window at the SA input, from the data alone
    try:
        latency, _ = find_latency(times, difference, plan)
    except CircuitFailure as failure:
        print(f"eye: {failure}")
        latency = None
    if latency is not None:
        window = (FIRST_EDGE + latency + plan.payload_start * UI, FIRST_EDGE + latency + (plan.payload_start + len(plan.payload)) * UI)
        launched = (window[0] - latency + 3.5e-9, window[1] - latency + 3.5e-9)
        print(f"neighbour_transitions = {sum(transitions(waves, f'v(n{n}in)', *launched, vdd) for n in (1, 2))}")
        parts = {part: measure.energy(times, -column(waves, f"i(v{part})"), vdd, *window) for part in ("txdq", "rxdq", "txdqs", "rxdqs")}
        for part, joules in parts.items():
            print(f"energy_{part}_pj_per_bit = {measure.energy_per_bit(joules, len(plan.payload)):.3f}")
        print(f"energy_pj_per_bit = {measure.energy_per_bit(sum(parts.values()), len(plan.payload)):.3f}")

        try:
            eyes, (edges, sent, phases) = sa_eyes(waves, difference, plan, latency, vdd)
        except (CircuitFailure, ValueError) as failure:
            print(f"eye: {failure}")
            eyes = None
        if eyes:
            for side, (height, centre) in eyes.items():
                print(f"eye_height_{side}_mv = {height * 1e3:.2f}")
                print(f"eye_centre_{side}_mv = {centre * 1e3:.2f}")
            worse, height, centre = measure.worse_eye(eyes)
            print(f"eye_height_mv = {height * 1e3:.2f}")
            print(f"eye_centre_offset_mv = {centre * 1e3:.2f}")
            print(f"eye: the worse eye is SA {worse}'s")
            if model_height is not None and height > 0:
                print(f"model_eye_error_pct = {abs(model_height - height) / height * 100:.1f}")
            elif model_height is not None:
                print("model: the transistor eye is closed at the trained strobe, so the model's error has no base")
            print(f"strobe phase from the eye centre {np.mean(phases) * 1e12:.1f} ps (spread {np.ptp(phases) * 1e12:.1f} ps)")
            if plot:
                from batwire import plots
                plots.eye(times, difference, edges, sent, UI, plot, title)
        try:
            print(f"strobe_duty_error_ps = {strobe_duty_error(waves, window, vdd) * 1e12:.1f}")
        except CircuitFailure as failure:
            print(f"strobe: {failure}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="batwire.lane")
    parser.add_argument("--plot", help="write the SA-input eye to this PNG")
    args = parser.parse_args(argv)
    try:
        setup = setup_from_environment()
        run(setup, args.plot or str(setup.folder / "eye.png"))
    except (SimulationError, CircuitFailure, ValueError, RuntimeError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
