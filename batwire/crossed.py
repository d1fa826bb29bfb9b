import argparse
import csv
import datetime
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from batwire import sweep

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "crossed"
OUT = ROOT / "runs" / "crossed"
WORKERS = 2
SIM_MINUTES = 30  # signoff's own time-out for one run


class CrossedError(RuntimeError):
    pass


# CROSSINGS

@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float
    rescap: str  # res and cap together, as the kit pairs them
    about: str

    @property
    def route_scale(self):
        return 1.1 if self.rescap == "high" else 0.9


CROSSINGS = [
    Crossing("ss_m10C_1v71", "ss", -10, 1.71, "high", "slow and cold"),
    Crossing("ff_105C_1v71", "ff", 105, 1.71, "low", "fast and hot at low supply"),
    Crossing("ss_105C_1v71_rclow", "ss", 105, 1.71, "low", "slow transistors, low res and cap"),
    Crossing("ff_m10C_1v89_rchigh", "ff", -10, 1.89, "high", "fast transistors, high res and cap"),
]


# BUDGETS

@dataclass(frozen=True)
class Figure:
    name: str
    label: str
    unit: str
    low: float = None
    high: float = None
    magnitude: bool = False  # judge the absolute value
    target: str = ""  # a budget in words, printed and not judged

    def budget(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"{'magnitude ' if self.magnitude else ''}at most {self.high:g}"
        return self.target

    def judge(self, value):
        """'pass', 'fail', or '' for a figure with no budget. A missing value fails."""
        if self.low is None and self.high is None:
            return ""
        if value is None or math.isnan(value):
            return "fail"
        checked = abs(value) if self.magnitude else value
        if self.low is not None and checked < self.low:
            return "fail"
        if self.high is not None and checked > self.high:
            return "fail"
        return "pass"


# LOG PARSERS
# Each returns {figure name: value}, and raises CrossedError when the log lacks what it needs.

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([\w()]+)\s*=\s*({NUMBER})(?=\s|$)", re.M)


def printed_values(text):
    """Every value printed as 'name = number', listed under its name in the order printed."""
    values = {}
    for name, number in PRINTED.findall(text):
        values.setdefault(name, []).append(float(number))
    return values


def pick(values, names, scale=1.0, occurrence=-1):
    figures = {}
    for name in names:
        if name not in values:
            raise CrossedError(f"no value printed for {name}")
        figures[name] = values[name][occurrence] * scale
    return figures


def parse_mux2(text):
    values = printed_values(text)
    figures = pick(values, ["n", "errors", "worst", "dcd_clock", "dcd_inverse"])
    figures.update(pick(values, ["out_rise", "out_fall"], 1e12))
    return figures


def parse_mux8(text):
    values = printed_values(text)
    figures = pick(values, ["bits", "errors"])
    figures.update(pick(values, ["out_rise", "out_fall", "hold_margin1", "hold_margin2", "hold_margin3"], 1e12))
    figures.update(pick(values, ["latency"], 1e9))
    return figures


def parse_sa(text):
    values = {name: float(number) for name, number in re.findall(rf"^RESULT (\w+) ({NUMBER})\s*$", text, re.M)}
    names = ["step_avg_mv", "step_min_mv", "step_max_mv", "range_low_mv", "range_high_mv", "offset_t16_mv",
             "decide_rise_ps", "decide_fall_ps", "decide_rise_500m_ps", "decide_fall_500m_ps"]
    missing = [name for name in names if name not in values]
    if missing:
        raise CrossedError(f"no RESULT line for {', '.join(missing)}")
    figures = {name: values[name] for name in names}
    hysteresis = [float(number) for number in
                  re.findall(rf"^code \d+ threshold_mv {NUMBER} hysteresis_mv ({NUMBER})\s*$", text, re.M)]
    if len(hysteresis) != 32:
        raise CrossedError(f"expected 32 trim codes, found {len(hysteresis)}")
    figures["hysteresis_max_mv"] = max(hysteresis, key=abs)
    return figures


STROBE_LINE = re.compile(
    rf"^strobe (\S+) after ({NUMBER}) s: (?:period {NUMBER} ps, )?duty-cycle error ({NUMBER}) ps\s*$", re.M)


def strobe_windows(text, tags, required):
    """Duty-cycle error of each node in its first and its last window, as duty_TAG_first_ps and duty_TAG_ps."""
    windows = {}
    for node, start, error in STROBE_LINE.findall(text):
        windows.setdefault(node, []).append((float(start), float(error)))
    if re.search(r"^strobe \S+ after \S+ s: no complete output period", text, re.M):
        raise CrossedError("a strobe node has no complete output period")
    figures = {}
    for node, tag in tags.items():
        found = sorted(windows.get(node, []))
        if len(found) < 2:
            if node in required:
                raise CrossedError(f"expected at least two duty-cycle windows for {node}")
            continue
        figures[f"duty_{tag}_first_ps"] = found[0][1]
        figures[f"duty_{tag}_ps"] = found[-1][1]
    return figures


def parse_limiter(text):
    tags = {"limf": "1g", "lims": "500m", "xbytef.far": "1g_far", "xbytes.far": "500m_far"}
    return strobe_windows(text, tags, required={"limf", "lims"})


def parse_strobe(text):
    tags = {"ckaf": "1g_cka", "ckbf": "1g_ckb", "ckas": "500m_cka", "ckbs": "500m_ckb", "limf": "1g", "lims": "500m"}
    return strobe_windows(text, tags, required=set(tags))


DLINE_OPTIONAL = ["half_range_ps", "half_max_rise_fall_ps", "sens_supply_code0_ps_per_10mv",
                  "sens_supply_code63_ps_per_10mv", "sens_temp_code0_ps_per_10c", "sens_temp_code63_ps_per_10c"]


def parse_dline(text):
    """The figures of the dline testbench.

    The testbench leaves out its half-mode figures once a half code is lost, and its earlier version
    prints no sensitivities, so those are taken where present. A judged figure that is missing fails
    in the table.
    """
    values = printed_values(text)
    figures = pick(values, ["max_step_ps", "min_step_ps", "range_ps", "max_rise_fall_ps", "half_lost_codes",
                            "rise_delay0_ps", "rise_delay63_ps"])
    figures.update(pick(values, [name for name in DLINE_OPTIONAL if name in values]))
    return figures


def parse_div(text):
    values = printed_values(text)
    figures = pick(values, ["held"])
    figures.update(pick(values, ["start_ck2", "start_ck4", "restart_ck2", "restart_ck4"], 1e12))
    figures.update(pick(values, ["ck2_period", "ck4_period"], 1e9))
    return figures


def parse_demux(text):
    values = printed_values(text)
    figures = {}
    for occurrence, tag in ((0, "early"), (1, "late")):
        if any(len(values.get(name, [])) < 2 for name in ("bit_errors", "bits_compared", "unstable", "settle")):
            raise CrossedError("expected the word check at both decision times")
        for name, scale in (("bit_errors", 1), ("bits_compared", 1), ("unstable", 1), ("settle", 1e12)):
            figures[f"{name}_{tag}"] = values[name][occurrence] * scale
    return figures


def parse_tia(text):
    currents = re.search(rf"DC current into the parked rx_tia ({NUMBER}) A, into the parked tx_driver ({NUMBER}) A", text)
    level = re.search(rf"enabled rx_tia input level ({NUMBER}) V", text)
    if not currents or not level:
        raise CrossedError("no operating-point lines from pair_parked")
    figures = {"input_level_v": float(level.group(1)), "parked_tia_na": float(currents.group(1)) * 1e9,
               "parked_driver_na": float(currents.group(2)) * 1e9}

    # one line for each of 0.5, 1.25 and 2 GHz
    rows = re.findall(rf"^at ({NUMBER}) Hz: .*enabled rx_tia input ({NUMBER}) ohm\s*$", text, re.M)
    by_frequency = {round(float(frequency) / 1e6): float(ohms) for frequency, ohms in rows}
    if 1250 not in by_frequency:
        raise CrossedError("no input impedance at 1.25 GHz")
    figures["zin_ohm"] = by_frequency[1250]
    return figures


def parse_sa_decision(text):
    return pick(printed_values(text), ["decision_ps", "decision_rise_ps", "decision_fall_ps", "range_neg_mv",
                                       "range_pos_mv", "offset_mv", "hysteresis_mv", "energy_fj"])


def parse_channel(text):
    return pick(printed_values(text), ["il_db"])


LANE_OPTIONAL = ["neighbour_transitions", "eye_height_a_mv", "eye_height_b_mv", "eye_height_mv", "model_eye_height_mv",
                 "model_eye_error_pct", "energy_pj_per_bit", "strobe_duty_error_ps", "cpu_transient_seconds"]


def parse_lane(text):
    """The lane's figures. It prints its eye and energy only where it found the payload at the SA input, so
    those are taken where present, and a judged figure that is missing fails in the table."""
    values = printed_values(text)
    figures = pick(values, ["bit_errors", "bits_compared", "delay_code", "half", "trim_a_code", "trim_b_code"])
    figures.update(pick(values, [name for name in LANE_OPTIONAL if name in values]))
    return figures


PAIR_PATTERNS = {
    "zeros_mv": rf"zeros ({NUMBER}) mV",
    "ones_mv": rf"ones ({NUMBER}) mV",
    "midpoint_mv": rf"midpoint ({NUMBER}) mV",
    "ref_mv": rf"^ref ({NUMBER}) mV",
    "ref_error_mv": rf"ref - midpoint ({NUMBER}) mV",
    "eye_mv": rf"eye height ({NUMBER}) mV",
    "eye_centre_mv": rf"eye centre ({NUMBER}) mV from ref",
    "isolated_one_mv": rf"isolated one after \d+ zeros ({NUMBER}) mV",
    "isolated_zero_mv": rf"isolated zero after \d+ ones ({NUMBER}) mV",
    "tia_ma": rf"rx_tia supply ({NUMBER}) mA",
}


def parse_pair(text):
    figures = {}
    for name, pattern in PAIR_PATTERNS.items():
        found = re.search(pattern, text, re.M)
        if not found:
            raise CrossedError(f"pair report lacks {name}")
        figures[name] = float(found.group(1))
    return figures


# BENCHES

@dataclass
class Bench:
    name: str
    deck: str
    block: str
    parse: object
    figures: list
    edits: list = field(default_factory=list)  # (pattern, replacement) on the deck copy
    needs: str = None
    note: str = ""
    may_fail: list = field(default_factory=list)  # measures that the deck itself expects to miss
    lane: bool = False  # the project's lane bench through its own configuration, not a deck copy


ROUTE_SCALES = "rscale={route_rscale} cscale={route_cscale}"

SA_TRIM = Bench("sa", "benches/sa_trim.sp", "rx_sa", parse_sa, [
    Figure("decide_rise_ps", "1 mV decision, q rising", "ps", high=400),
    Figure("decide_fall_ps", "1 mV decision, q falling", "ps", high=400),
    Figure("range_low_mv", "trim range, low end", "mV", high=-90),
    Figure("range_high_mv", "trim range, high end", "mV", low=90),
    Figure("step_min_mv", "trim step, least", "mV"),
    Figure("step_max_mv", "trim step, largest", "mV"),
    Figure("offset_t16_mv", "threshold at T = 16", "mV"),
    Figure("hysteresis_max_mv", "hysteresis, largest over the codes", "mV"),
    Figure("decide_rise_500m_ps", "1 mV decision at 500 MHz, rising", "ps"),
    Figure("decide_fall_500m_ps", "1 mV decision at 500 MHz, falling", "ps"),
], needs="pair", note="The copy holds inp at the rx_ref level that the pair bench gives at the same crossing.")

SA_DECISION = Bench("sa", "benches/sa_decision.sp", "rx_sa", parse_sa_decision, [
    Figure("decision_ps", "1 mV decision, slower edge, q held", "ps", high=400),
    Figure("range_neg_mv", "trim range, low end", "mV", high=-90),
    Figure("range_pos_mv", "trim range, high end", "mV", low=90),
    Figure("decision_rise_ps", "1 mV decision, q rising", "ps"),
    Figure("decision_fall_ps", "1 mV decision, q falling", "ps"),
    Figure("offset_mv", "threshold at T = 16", "mV"),
    Figure("hysteresis_mv", "hysteresis at T = 16", "mV"),
    Figure("energy_fj", "energy a decision", "fJ"),
], needs="pair", note="The copy holds inp at the rx_ref level that the pair bench gives at the same crossing.")

# The decision bench replaces the full trim sweep where it exists.
SA_BENCH = SA_DECISION if (ROOT / SA_DECISION.deck).exists() else SA_TRIM


# The lane reaches only the crossings that keep a locked corner's transistors and passives.
LANE_CROSSINGS = ("ss_m10C_1v71", "ff_105C_1v71")
LANE_CONFIG = "signoff/batwire.toml"
FRONTEND_GDS = "build/layout/rx_frontend.gds"

LANE = Bench("lane", "batwire/lane.py", "the transistor lane", parse_lane, [
    Figure("bit_errors", "PRBS7 bit errors", "bits", high=0),
    Figure("bits_compared", "bits compared", "bits", low=127),
    Figure("neighbour_transitions", "neighbour transitions in the payload", "transitions", low=100),
    Figure("eye_height_mv", "eye at the trained strobe, worse amplifier, held to the eye row", "mV", low=80),
    Figure("eye_height_a_mv", "eye at cka's edges (SA a)", "mV"),
    Figure("eye_height_b_mv", "eye at ckb's edges (SA b)", "mV"),
    Figure("model_eye_error_pct", "model eye against the transistors', worse amplifier", "%", high=20),
    Figure("model_eye_height_mv", "model eye, worse amplifier", "mV"),
    Figure("strobe_duty_error_ps", "duty-cycle error at cka", "ps", high=20, magnitude=True),
    Figure("energy_pj_per_bit", "energy of the bit with its strobe path", "pJ/bit"),
    Figure("delay_code", "delay code trained on the model", "code"),
    Figure("half", "half trained on the model", "bit"),
    Figure("trim_a_code", "trim a trained on the model", "code"),
    Figure("trim_b_code", "trim b trained on the model", "code"),
], lane=True, note="The lane bench of signoff/batwire.toml, run by `signoff sim` from the locked corner with the same "
                   "transistors and passives and changed to the crossing's temperature and supply with `--at`. It "
                   "characterises the blocks and trains the logic on the model at the crossing, then runs the "
                   "transistor lane on bit 0's codes with the extracted rx_frontend and every other block as a "
                   "schematic. The eye is held to the 80 mV of the specification's eye row, which is set at the slow "
                   "corner, the model's error to the 20 % of the agreement row, and the duty-cycle error at cka to the "
                   "limiter's budget.")

BENCHES = [
    LANE,
    Bench("mux2", "benches/mux_mux2.sp", "mux2", parse_mux2, [
        Figure("errors", "wrong or glitching half bits", "bits", high=0),
        Figure("n", "half bits checked", "bits", low=78),
        Figure("worst", "worst level margin", "of vdd"),
        Figure("dcd_clock", "duty-cycle error, clock pattern", "ps"),
        Figure("out_rise", "out rise 20 to 80 %", "ps"),
        Figure("out_fall", "out fall 80 to 20 %", "ps"),
    ]),
    Bench("mux8", "benches/mux_mux8.sp", "mux8", parse_mux8, [
        Figure("out_rise", "out rise 20 to 80 %", "ps", high=80),
        Figure("out_fall", "out fall 80 to 20 %", "ps", high=80),
        Figure("errors", "wrong bits", "bits", high=0),
        Figure("bits", "bits checked", "bits", low=104),
        Figure("hold_margin1", "hold margin, stage 1", "ps", low=0),
        Figure("hold_margin2", "hold margin, stage 2", "ps", low=0),
        Figure("hold_margin3", "hold margin, stage 3", "ps", low=0),
        Figure("latency", "latency, ck250 pin to middle of d0", "ns"),
    ]),
    Bench("pair", "benches/pair_prbs.sp", "tx_driver, rx_tia, rx_ref", parse_pair, [
        Figure("midpoint_mv", "rx_tia long-run midpoint", "mV", low=800, high=950),
        Figure("ref_error_mv", "rx_ref against the midpoint", "mV", high=90, magnitude=True),
        Figure("ref_mv", "rx_ref level", "mV"),
        Figure("zeros_mv", "long-run level after zeros", "mV"),
        Figure("ones_mv", "long-run level after ones", "mV"),
        Figure("eye_mv", "eye height over 254 PRBS7 bits, held to the eye row", "mV", low=80),
        Figure("eye_centre_mv", "eye centre from ref", "mV"),
        Figure("isolated_one_mv", "isolated one after 256 zeros, ref - out (right when positive)", "mV"),
        Figure("isolated_zero_mv", "isolated zero after 256 ones, ref - out (right when negative)", "mV"),
        Figure("tia_ma", "rx_tia supply", "mA"),
    ], edits=[
        # the deck's own route scales would override the crossing's
        (r"(?m)^\.param route_rscale=1 route_cscale=1\s*\n", ""),
        (r"(?m)^shell mkdir -p \.\./build\s*\n", ""),
        (r"\.\./build/pair_prbs\.txt", "pair_prbs.txt"),
        (r"(?m)^(wrdata .*)$", r'\1\necho "pair_written = 1"'),
    ], note="The figures come from the wrdata file through batwire.sweep's pair report. No block budget covers "
            "the pair's eye, so it is held to the 80 mV of the specification's eye row, which is set at the slow "
            "corner for the trained lane."),
    Bench("tia", "benches/pair_parked.sp", "rx_tia", parse_tia, [
        Figure("zin_ohm", "enabled input impedance at 1.25 GHz", "ohm", target="near 75, not judged"),
        Figure("input_level_v", "enabled input level", "V"),
        Figure("parked_tia_na", "DC current into the parked rx_tia at 0.8 V", "nA"),
        Figure("parked_driver_na", "DC current into the parked tx_driver at 0.8 V", "nA"),
    ]),
    SA_BENCH,
    Bench("limiter", "benches/limiter_strobe.sp", "rx_limiter", parse_limiter, [
        Figure("duty_1g_far_ps", "far end of the byte wire at 1 GHz, last window", "ps", high=20, magnitude=True),
        Figure("duty_500m_far_ps", "far end of the byte wire at 500 MHz, last window", "ps", high=20,
               magnitude=True),
        Figure("duty_1g_ps", "limiter out at 1 GHz, last window", "ps", high=20, magnitude=True),
        Figure("duty_500m_ps", "limiter out at 500 MHz, last window", "ps", high=20, magnitude=True),
        Figure("duty_1g_first_ps", "limiter out at 1 GHz, first window", "ps"),
        Figure("duty_500m_first_ps", "limiter out at 500 MHz, first window", "ps"),
    ], edits=[
        (r"(?m)^\.param route=1\s*\n", ""),
        (r"rscale=\{route\} cscale=\{route\}", ROUTE_SCALES),
    ], note="The duty-cycle error is measured at the limiter output and at the far end of the byte wire. The "
            "budget stands at the SA clock pins, which the strobe bench below reaches."),
    Bench("strobe", "benches/dline_strobe.sp", "rx_limiter with rx_dline", parse_strobe, [
        Figure("duty_1g_cka_ps", "cka at 1 GHz, code 32, last window", "ps", high=20, magnitude=True),
        Figure("duty_1g_ckb_ps", "ckb at 1 GHz, code 32, last window", "ps", high=20, magnitude=True),
        Figure("duty_500m_cka_ps", "cka at 500 MHz with half, code 32, last window", "ps", high=20,
               magnitude=True),
        Figure("duty_500m_ckb_ps", "ckb at 500 MHz with half, code 32, last window", "ps", high=20,
               magnitude=True),
        Figure("duty_1g_ps", "limiter out at 1 GHz, last window", "ps"),
        Figure("duty_500m_ps", "limiter out at 500 MHz, last window", "ps"),
    ], edits=[
        (r"(?m)^\.param route=1\s*\n", ""),
        (r"rscale=\{route\} cscale=\{route\}", ROUTE_SCALES),
    ], note="The strobe runs through mux2, tx_driver, the channel, rx_tia, rx_limiter with the byte load and "
            "rx_dline at code 32 to the SA clock pins."),
    Bench("dline", "benches/dline.sp", "rx_dline", parse_dline, [
        Figure("max_step_ps", "largest step", "ps", high=30),
        Figure("min_step_ps", "smallest step", "ps", low=0),
        Figure("range_ps", "range, code 0 to 63", "ps", low=500),
        Figure("max_rise_fall_ps", "rise - fall, largest", "ps", high=20, magnitude=True),
        Figure("half_range_ps", "range with half", "ps", low=2000),
        Figure("half_lost_codes", "codes losing a 500 MHz strobe with half", "codes", high=0),
        Figure("half_max_rise_fall_ps", "rise - fall with half, largest", "ps", high=20, magnitude=True),
        Figure("rise_delay0_ps", "code 0 rising delay", "ps"),
        Figure("rise_delay63_ps", "code 63 rising delay", "ps"),
        Figure("sens_supply_code0_ps_per_10mv", "supply sensitivity, code 0", "ps/10 mV"),
        Figure("sens_supply_code63_ps_per_10mv", "supply sensitivity, code 63", "ps/10 mV"),
        Figure("sens_temp_code0_ps_per_10c", "temperature sensitivity, code 0", "ps/10 C"),
        Figure("sens_temp_code63_ps_per_10c", "temperature sensitivity, code 63", "ps/10 C"),
    ]),
    Bench("div", "benches/demux_div.sp", "rx_div", parse_div, [
        Figure("held", "ck2 and ck4 held low in reset", "flag", low=1),
        Figure("start_ck2", "first ck2 after release in the low half", "ps", low=0, high=1000),
        Figure("restart_ck2", "first ck2 after release in the high half", "ps", low=0, high=1000),
        Figure("start_ck4", "first ck4 after release in the low half", "ps"),
        Figure("ck2_period", "three ck2 periods", "ns", low=5.99, high=6.01),
        Figure("ck4_period", "two ck4 periods", "ns", low=7.99, high=8.01),
    ]),
    Bench("demux", "benches/demux_timing.sp", "rx_demux", parse_demux, [
        Figure("bit_errors_early", "bit errors, decisions at 100 ps", "bits", high=0),
        Figure("unstable_early", "unstable bits, decisions at 100 ps", "bits", high=0),
        Figure("bits_compared_early", "bits compared, decisions at 100 ps", "bits", low=40),
        Figure("bit_errors_late", "bit errors, decisions at 400 ps", "bits", high=0),
        Figure("unstable_late", "unstable bits, decisions at 400 ps", "bits", high=0),
        Figure("bits_compared_late", "bits compared, decisions at 400 ps", "bits", low=40),
        Figure("settle_late", "last output change after ck4, at 400 ps", "ps"),
    ], may_fail=["t_cross"]),
    Bench("channel", "benches/channel.sp", "channel", parse_channel, [
        Figure("il_db", "insertion loss at 1 GHz", "dB"),
    ], note="The fit to 2.45 to 2.55 dB holds at tt only, so the crossings print the spread."),
]


def bench_by_name(name):
    for bench in BENCHES:
        if bench.name == name:
            return bench
    raise CrossedError(f"no bench {name}")


# DECK COPIES

def deck_copy(bench, text, common_mode=None):
    """The deck with its own temperature and supply taken out, so that signoff sets them."""
    text = re.sub(r"(?m)^\.temp\s.*\n", "", text)
    text = re.sub(r"(?m)^\.param vdd\s*=\s*\S+\s*\n", "", text)
    text = re.sub(r"(?m)^(\.include\s+)\.\./spice/", r"\1spice/", text)
    for pattern, replacement in bench.edits:
        text, count = re.subn(pattern, replacement, text)
        if count == 0:
            raise CrossedError(f"{bench.deck}: no line matches {pattern!r}")
    if bench.name == "sa":
        if common_mode is None:
            raise CrossedError("sa_trim needs the rx_ref level of the crossing")
        text, count = re.subn(r"(?m)^\.param cm=\S+\s*$", f".param cm={common_mode:.3f}", text)
        if count != 1:
            raise CrossedError(f"{bench.deck}: no .param cm line")
    if re.search(r"(?m)^\.temp\s", text) or re.search(r"(?m)^\.param vdd\s*=", text):
        raise CrossedError(f"{bench.deck}: temperature or supply still set in the copy")
    return text


def config_text(benches):
    """A signoff configuration with the crossings as corners, for (bench, deck copy) pairs.

    The library and the simulator options are those of the project's configuration.
    """
    with (ROOT / "signoff" / "batwire.toml").open("rb") as handle:
        project = tomllib.load(handle)
    cells = ", ".join(f'"{cell}"' for cell in project["library"]["cells"])
    lines = [
        'name = "crossed"',
        'kind = "models"',
        'kit = "sky130"',
        "",
        "[models]",
        'no_liberty = "block benches at the crossed corners, judged by batwire.crossed"',
        "",
        "[library]",
        f"cells = [{cells}]",
        f'schematic = "{project["library"]["schematic"]}"',
        "",
        "[spice]",
        f'options = "{project["spice"]["options"]}"',
    ]
    for crossing in CROSSINGS:
        scale = crossing.route_scale
        lines += [
            "", "[[corner]]",
            f'name = "{crossing.name}"',
            f'process = "{crossing.process}"',
            f"vdd = {crossing.vdd}",
            f"temp = {crossing.temp}",
            f'res = "{crossing.rescap}"',
            f'cap = "{crossing.rescap}"',
            f"params = {{ route_rscale = {scale}, route_cscale = {scale} }}",
        ]
    for bench, deck in benches:
        lines += ["", "[[bench]]", f'name = "{bench.name}"', f'deck = "{deck}"', f"minutes = {SIM_MINUTES}"]
        if bench.may_fail:
            lines.append("may_fail = [" + ", ".join(f'"{name}"' for name in bench.may_fail) + "]")
    return "\n".join(lines) + "\n"


# VERSIONS

def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossedError(f"git {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout.strip()


def bench_files(bench):
    """The deck and every subcircuit file that it includes; for the lane, everything that it runs."""
    if bench.lane:
        return [LANE_CONFIG, "batwire", "spice", "layout", "rtl", "tb"]
    text = (ROOT / bench.deck).read_text()
    return [bench.deck] + [f"spice/{name}" for name in re.findall(r"(?m)^\.include\s+\.\./spice/(\S+)", text)]


def bench_version(bench):
    """Last commit that touched the bench's deck or blocks, marked when the worktree differs."""
    files = bench_files(bench)
    commit = git("log", "-1", "--no-merges", "--format=%h", "--", *files)
    if not commit:
        raise CrossedError(f"{bench.name}: none of {files} is committed")
    if git("status", "--porcelain", "--", *files):
        commit += "+edited"
    return commit


# RUNS

@dataclass
class Result:
    bench: str
    crossing: str
    commit: str
    figures: dict
    cpu_seconds: float
    error: str = ""
    finished: str = ""


def run_folder(bench_name, crossing_name):
    return BUILD / crossing_name / bench_name


def locked_corners():
    with (ROOT / "signoff" / "batwire.limits.toml").open("rb") as handle:
        return tomllib.load(handle)["corner"]


def lane_base(crossing, corners=None):
    """(locked corner, [(setting, value)]) from which `signoff sim --at` reaches the crossing.

    --at changes only the temperature and the supply, so the corner must have the crossing's transistors,
    passives and route scales."""
    if crossing.name not in LANE_CROSSINGS:
        raise CrossedError(f"the lane is not run at {crossing.name}")
    scale = crossing.route_scale
    bases = [corner for corner in (corners or locked_corners())
             if corner["process"] == crossing.process and corner.get("res", "typical") == crossing.rescap
             and corner.get("cap", "typical") == crossing.rescap
             and all(abs(value - scale) < 1e-9 for value in corner.get("params", {}).values())]
    if len(bases) != 1:
        raise CrossedError(f"{len(bases)} locked corners have the transistors and passives of {crossing.name}, not one")
    base = bases[0]
    changes = [(name, value) for name, value in (("temp", crossing.temp), ("vdd", crossing.vdd))
               if abs(float(base[name]) - value) > 1e-9]
    if not changes:
        raise CrossedError(f"{crossing.name} is the locked corner {base['name']}, not a crossing")
    return base["name"], changes


def command_for(bench, crossing, corners=None):
    folder = run_folder(bench.name, crossing.name)
    out = ["-j", "1", "--out", str((folder / "signoff").relative_to(ROOT))]
    if bench.lane:
        base, changes = lane_base(crossing, corners)
        settings = [word for name, value in changes for word in ("--at", f"{name}={value:g}")]
        return ["signoff", "sim", LANE_CONFIG, bench.name, "--corner", base, *settings, *out]
    config = BUILD / "decks" / crossing.name / f"{bench.name}.toml"
    return ["signoff", "sim", str(config.relative_to(ROOT)), bench.name, "--corner", crossing.name, *out]


def start_run(bench, crossing, common_mode=None):
    if bench.lane and not (ROOT / FRONTEND_GDS).exists():
        raise CrossedError(f"not run, {FRONTEND_GDS} is missing (make layout)")
    folder = run_folder(bench.name, crossing.name)
    command = command_for(bench, crossing)
    folder.mkdir(parents=True, exist_ok=True)
    if not bench.lane:
        deck_dir = BUILD / "decks" / crossing.name
        deck_dir.mkdir(parents=True, exist_ok=True)
        deck = deck_dir / f"{bench.name}.sp"
        deck.write_text(deck_copy(bench, (ROOT / bench.deck).read_text(), common_mode))
        (deck_dir / f"{bench.name}.toml").write_text(config_text([(bench, str(deck.relative_to(ROOT)))]))
    log = (folder / "sim.out").open("w")
    log.write(" ".join(command) + "\n")
    log.flush()
    process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def run_log(bench, crossing):
    runs = run_folder(bench.name, crossing.name) / "signoff" / "spec" / bench.name
    if not bench.lane:
        return runs / crossing.name / "run.log"
    # signoff names the folder after the corner and the settings that --at changed
    found = sorted(runs.glob("*/command.log"))
    if len(found) > 1:
        raise CrossedError(f"{len(found)} lane runs under {runs}, not one")
    return found[0] if found else runs / "command.log"


def collect(bench, crossing, status, cpu_seconds, commit):
    result = Result(bench.name, crossing.name, commit, {}, cpu_seconds,
                    finished=datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M"))
    try:
        log = run_log(bench, crossing)
        if not log.exists():
            raise CrossedError(f"no run log (signoff exit {status})")
        if bench.name == "pair":
            data = log.parent / "pair_prbs.txt"
            if not data.exists():
                raise CrossedError("no wrdata file")
            text = "\n".join(sweep.pair_report(data, crossing.vdd))
        else:
            text = log.read_text(errors="replace")
        result.figures = bench.parse(text)
        if status != 0:
            raise CrossedError(f"signoff exit {status}, {sim_fault(bench, crossing)}")
    except (CrossedError, sweep.SweepError, ValueError, OSError) as error:
        result.error = str(error)
    return result


def sim_fault(bench, crossing):
    """signoff's summary line of the run, which names a fault when there was one."""
    path = run_folder(bench.name, crossing.name) / "sim.out"
    text = path.read_text(errors="replace") if path.exists() else ""
    for line in text.splitlines():
        if line.startswith(f"{bench.name} {crossing.name}:") or bench.lane and re.match(r"lane \S+ [^:]*=[^:]*:", line):
            return line.split(":", 1)[1].split("; see ")[0].strip()[:160]
    return "no summary line"


def common_mode_for(bench, crossing, results, previous):
    """rx_ref level of the pair bench at the same crossing, from this run or the table before it."""
    source = results.get((bench.needs, crossing.name)) or previous.get((bench.needs, crossing.name))
    if source is None or source.error or "ref_mv" not in source.figures:
        raise CrossedError(f"not run, the {bench.needs} bench gave no rx_ref level at this crossing")
    return source.figures["ref_mv"] / 1000


def run_all(jobs, commits, previous):
    """Run (bench, crossing) jobs, at most WORKERS at a time. A job that needs another waits for it."""
    pending = list(jobs)
    running = {}
    results = {}

    # Every pass starts or settles at least one job, so twice the job count bounds the loop.
    for _ in range(2 * len(jobs) + 1):
        if not pending and not running:
            break
        for bench, crossing in list(pending):
            if len(running) >= WORKERS:
                break
            waiting = bench.needs and any(
                (other.name, where.name) == (bench.needs, crossing.name)
                for other, where in pending + [entry[:2] for entry in running.values()])
            if waiting:
                continue
            pending.remove((bench, crossing))
            try:
                common_mode = common_mode_for(bench, crossing, results, previous) if bench.needs else None
                process, log = start_run(bench, crossing, common_mode)
            except CrossedError as error:
                results[(bench.name, crossing.name)] = Result(bench.name, crossing.name, commits[bench.name],
                                                              {}, 0.0, error=str(error))
                continue
            running[process.pid] = (bench, crossing, log, process)
            print(f"started {bench.name} at {crossing.name}", flush=True)
        if not running:
            continue

        # The Popen objects stay referenced in running, so that subprocess never reaps
        # one of them itself and wait4 sees every exit with its CPU time.
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        bench, crossing, log, process = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        cpu = usage.ru_utime + usage.ru_stime
        result = collect(bench, crossing, process.returncode, cpu, commits[bench.name])
        results[(bench.name, crossing.name)] = result
        verdict = result.error or ", ".join(f"{name} {value:g}" for name, value in result.figures.items())
        print(f"finished {bench.name} at {crossing.name} in {cpu:.0f} s CPU: {verdict}", flush=True)

    if pending or running:
        raise CrossedError(f"jobs left after the loop: {len(pending)} waiting, {len(running)} running")
    return results


# TABLE

CSV_FIELDS = ["block", "bench", "deck", "commit", "crossing", "figure", "value", "unit", "budget", "status",
              "cpu_s", "finished", "error"]


def result_rows(result):
    bench = bench_by_name(result.bench)
    base = {"block": bench.block, "bench": bench.name, "deck": bench.deck,
            "commit": result.commit, "crossing": result.crossing, "cpu_s": f"{result.cpu_seconds:.1f}",
            "finished": result.finished, "error": result.error}
    rows = []
    for figure in bench.figures:
        value = result.figures.get(figure.name)
        status = figure.judge(value)
        if result.error:
            status = "fail"
        rows.append(dict(base, figure=figure.name, value="" if value is None else f"{value:.6g}",
                         unit=figure.unit, budget=figure.budget(), status=status))
    return rows


def read_csv(path):
    """Results from an earlier table, so a partial rerun keeps the rows it did not run."""
    results = {}
    if not path.exists():
        return results
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != CSV_FIELDS:
            raise CrossedError(f"{path}: unexpected columns {reader.fieldnames}")
        for row in reader:
            bench = bench_by_name(row["bench"])
            if row["deck"] != bench.deck:
                continue  # made by a bench that another deck has replaced since
            key = (row["bench"], row["crossing"])
            result = results.get(key)
            if result is None:
                result = Result(row["bench"], row["crossing"], row["commit"], {}, float(row["cpu_s"]),
                                error=row["error"], finished=row["finished"])
                results[key] = result
            if row["value"] != "":
                result.figures[row["figure"]] = float(row["value"])
            if row["figure"] not in {figure.name for figure in bench.figures}:
                raise CrossedError(f"{path}: {row['bench']} has no figure {row['figure']}")
    return results


def write_csv(results, path):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CSV_FIELDS, lineterminator="\n")
        writer.writeheader()
        for bench in BENCHES:
            for crossing in CROSSINGS:
                result = results.get((bench.name, crossing.name))
                if result is not None:
                    writer.writerows(result_rows(result))


def shown(value, status):
    if value is None:
        return "none"
    text = f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"
    return f"**{text} fail**" if status == "fail" else text


def bench_verdict(result):
    if result is None:
        return "not run"
    if result.error:
        return "fail"
    bench = bench_by_name(result.bench)
    statuses = [figure.judge(result.figures.get(figure.name)) for figure in bench.figures]
    if "fail" in statuses:
        return "fail"
    return "pass" if "pass" in statuses else "printed"


def table_text(results, header):
    names = [crossing.name for crossing in CROSSINGS]
    lines = [header, ""]

    lines += ["## Crossings", "",
              "| Crossing | Transistors | Temperature (C) | Supply (V) | Res and cap | Route R and C scale | Meaning |",
              "|---|---|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.temp:g} | {crossing.vdd:.2f} | "
                     f"{crossing.rescap} | {crossing.route_scale} | {crossing.about} |")

    lines += ["", "## Summary", "",
              "| Block | Bench | " + " | ".join(names) + " |",
              "|---|---|" + "---|" * len(names)]
    for bench in BENCHES:
        cells = []
        for name in names:
            result = results.get((bench.name, name))
            verdict = bench_verdict(result)
            cells.append(f"**{verdict}**" if verdict == "fail" else verdict)
        lines.append(f"| {bench.block} | {bench.deck} | " + " | ".join(cells) + " |")

    for bench in BENCHES:
        lines += ["", f"## {bench.block} ({bench.deck})", ""]
        if bench.note:
            lines += [bench.note, ""]
        lines += ["| Figure | Unit | Budget | " + " | ".join(names) + " |",
                  "|---|---|---|" + "---|" * len(names)]
        for figure in bench.figures:
            cells = []
            for name in names:
                result = results.get((bench.name, name))
                value = None if result is None else result.figures.get(figure.name)
                status = "" if result is None else figure.judge(value)
                cells.append("not run" if result is None else shown(value, status))
            lines.append(f"| {figure.label} | {figure.unit} | {figure.budget()} | " + " | ".join(cells) + " |")
        extra = {"Result": [], "CPU (s)": [], "Commit": [], "Finished (UTC)": []}
        for name in names:
            result = results.get((bench.name, name))
            verdict = bench_verdict(result)
            if result is not None and result.error:
                verdict = "fail: " + result.error.split("; see ")[0]
            extra["Result"].append(f"**{verdict}**" if verdict.startswith("fail") else verdict)
            extra["CPU (s)"].append("" if result is None else f"{result.cpu_seconds:.0f}")
            extra["Commit"].append("" if result is None else result.commit)
            extra["Finished (UTC)"].append("" if result is None else result.finished)
        for label, cells in extra.items():
            lines.append(f"| {label} | | | " + " | ".join(cells) + " |")
    lines.append("")
    return "\n".join(lines)


def header_text(command, ran, results):
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    found = re.search(r"ngspice-(\S+)", version)
    head = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--", "benches", "spice"):
        head += " with edits to benches or spice"
    finished = sorted(result.finished for result in results.values() if result.finished)
    cpu = sum(result.cpu_seconds for result in results.values()) / 60
    span = f"finished between {finished[0]} and {finished[-1]} UTC" if finished else "not finished"
    return "\n".join([
        "# Crossed corners",
        "",
        f"Generated by `python3 -m batwire.crossed`. The table holds {len(results)} runs, {span}, which took "
        f"{cpu:.1f} CPU minutes in all. The last command was `{command}` at {ran} UTC on the tree of {head}. "
        "Rows that it did not run keep the figures, commit and finish time of the run that made them.",
        "",
        "Every block figure comes from a schematic simulation (ngspice "
        f"{found.group(1) if found else 'version unknown'}, kit models) of one block bench from benches/ at one "
        "crossed corner. Each deck was copied without its own temperature and supply and run with "
        "`signoff sim` on a configuration whose corners are the crossings, at most two runs at a time on one "
        "thread each. The lane's figures come from the project's lane bench on the extracted rx_frontend, "
        "reached from a locked corner with `--at`. The CPU time of a run includes signoff's own start. The "
        "budgets are the block budgets "
        "of the architecture. A figure without a budget is printed for information, and a bench whose log "
        "lacks a figure, or whose run signoff calls failed, fails. The commit of a row is the last one that "
        "changed the bench's deck or a subcircuit file that it includes, and `--changed` reruns a bench when "
        "that commit moves.",
    ])


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench once at the crossed corners.")
    parser.add_argument("--bench", nargs="+", choices=[bench.name for bench in BENCHES],
                        help="run these benches only and keep the other rows of the committed table")
    parser.add_argument("--changed", action="store_true",
                        help="run only the benches whose deck or blocks changed since the committed table")
    parser.add_argument("--crossing", nargs="+", choices=[crossing.name for crossing in CROSSINGS])
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the committed .csv")
    parser.add_argument("--dry-run", action="store_true", help="print the signoff command of each chosen run, and run none")
    args = parser.parse_args(argv)

    try:
        previous = read_csv(args.out / "table.csv")
        commits = {bench.name: bench_version(bench) for bench in BENCHES}
        chosen = [bench for bench in BENCHES if not args.bench or bench.name in args.bench]
        if args.changed:
            chosen = [bench for bench in chosen
                      if any(previous.get((bench.name, crossing.name)) is None
                             or previous[(bench.name, crossing.name)].commit != commits[bench.name]
                             for crossing in CROSSINGS)]
        crossings = [crossing for crossing in CROSSINGS if not args.crossing or crossing.name in args.crossing]
        if args.table_only:
            chosen = []
    except CrossedError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 2

    # Longest benches first, so the two workers end together.
    order = ["lane", "dline", "strobe", "pair", "limiter", "sa", "demux", "mux8", "div", "mux2", "tia", "channel"]
    jobs = [(bench, crossing) for bench in sorted(chosen, key=lambda b: order.index(b.name))
            for crossing in crossings if not bench.lane or crossing.name in LANE_CROSSINGS]
    if args.dry_run:
        try:
            for bench, crossing in jobs:
                print(" ".join(command_for(bench, crossing)))
        except CrossedError as error:
            print(f"crossed: {error}", file=sys.stderr)
            return 2
        return 0
    BUILD.mkdir(parents=True, exist_ok=True)
    started = time.time()
    results = dict(previous)
    new = run_all(jobs, commits, previous) if jobs else {}
    results.update(new)

    args.out.mkdir(parents=True, exist_ok=True)
    options = " ".join(sys.argv[1:] if argv is None else argv)
    command = f"python3 -m batwire.crossed {options}".strip()
    ran = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    write_csv(results, args.out / "table.csv")
    (args.out / "table.md").write_text(table_text(results, header_text(command, ran, results)))
    print(f"wrote {args.out / 'table.md'} after {time.time() - started:.0f} s")

    failed_runs = [key for key, result in new.items() if result.error]
    for key in failed_runs:
        print(f"crossed: {key[0]} at {key[1]} did not give its figures: {new[key].error}", file=sys.stderr)
    return 1 if failed_runs else 0


if __name__ == "__main__":
    sys.exit(main())
