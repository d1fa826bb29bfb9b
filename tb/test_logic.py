import dataclasses
import json
import os

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles

from batwire import calibration, harness, logicbench, model, survival

# BENCH SETTINGS
SKEW_SEED = 5
OFFSET_SEED = 9
OFFSET_SIGMA = 15e-3        # SA input offset spread assumed before trim
LINK_SEED = 3
CHECK_WORDS = 400           # rclk cycles of PRBS counted with CTRL.check
COMPARE_WORDS = 48          # rclk cycles of user data compared after framing
BAD_BIT = 9                 # the SA with an offset beyond the trim range
BAD_SIDE = 1
BAD_MARGIN = 0.1            # how far the planted offset lies beyond the corner's trim reach
NOISE_MARGIN = 2            # noise sigmas within which a majority of 16 calibration decisions may go either way
STUCK = {3: 0, 12: 1}
BAND = 150e-12
SMALL_STEP = 6.4e-12
TALL_EYE = 0.2
SHORT_REACH = 0.09
TRAINING_LIMIT = 60e-6


# SETTING
def environment():
    """The corner that the settings name, else the bench's, with the strobe survival of another condition where the settings name one."""
    settings = json.loads(os.environ.get("BATWIRE_SETTINGS", "{}"))
    if "corner" in settings:
        corner = model.load_corner(logicbench.DATA / f"{settings['corner']}.json")
    else:
        corner = model.load_corner(os.environ["BATWIRE_CORNER"])
    if "survival" in settings:
        lost = np.asarray(survival.load_table(settings["survival"]), dtype=float)
        corner = dataclasses.replace(corner, half_fast_lost=lost)
    return corner, settings


def spreads(settings=None, bits=harness.BITS):
    """The bench's skews and SA offsets, or Gaussian skews and offsets of the sigmas that the settings name."""
    settings = settings or {}
    if "skew_sigma_ps" in settings:
        skews = np.random.default_rng(SKEW_SEED).normal(0.0, settings["skew_sigma_ps"] * 1e-12, bits)
        skews[0] = 0.0
    else:
        skews = model.draw_skews(SKEW_SEED, bits)
    sigma = settings["offset_sigma_mv"] * 1e-3 if "offset_sigma_mv" in settings else OFFSET_SIGMA
    offsets_a, offsets_b = model.draw_offsets(OFFSET_SEED, bits, sigma=sigma)
    return skews, offsets_a, offsets_b


def link_maker(corner, skews, offsets_a, offsets_b, noise=True, jitter_rms=None, seed=LINK_SEED):
    """Links at the corner's noise and the assumed strobe jitter, or at the jitter given."""
    if jitter_rms is None:
        jitter_rms = model.strobe_jitter_rms(corner, 32)
    jitter = jitter_rms if noise else 0.0
    noise_rms = corner.noise_rms if noise else 0.0

    def make(ui):
        return model.Link(corner, ui, skews, offsets_a, offsets_b, noise_rms=noise_rms, jitter_rms=jitter, seed=seed)
    return make


class Record:
    def __init__(self, case):
        self.case = case
        self.checks = []
        self.data = {}

    def check(self, name, passed, value=None, expect=None):
        self.checks.append({"name": name, "passed": bool(passed), "value": value, "expect": expect})
        return bool(passed)

    def write(self, trace=None):
        record = {"case": self.case, "passed": bool(self.checks) and all(c["passed"] for c in self.checks),
                  "checks": self.checks, "data": self.data}
        if trace is not None:
            record["trace"] = trace
        harness.write_result(os.environ.get("BATWIRE_RESULT"), record)


async def bring_up(dut, corner, offsets=None, jitter_rms=None, link_seed=LINK_SEED, spread=None, **options):
    skews, offsets_a, offsets_b = spreads(spread)
    if offsets is not None:
        offsets_a, offsets_b = offsets(offsets_a, offsets_b)
    make = link_maker(corner, skews, offsets_a, offsets_b, jitter_rms=jitter_rms, seed=link_seed)
    bench = harness.Harness(dut, make, **options)
    await bench.start()
    return bench, skews, offsets_a, offsets_b


def ok(status):
    return bool(status) and bool(status.get("done")) and not status.get("fail") and not status.get("timed_out")


def describe(status):
    if not status:
        return "no status"
    if status.get("timed_out"):
        return f"no done or fail within the bench limit, step {status.get('step')}"
    if status.get("fail"):
        return (f"fail code {status['fail_code']} ({harness.FAIL_CODES.get(status['fail_code'], '?')}), "
                f"bit {status['failing_bit']}, side {status['side']}")
    return "done"


async def compare_user_data(bench, record, label):
    received = await bench.capture(COMPARE_WORDS)
    lag = harness.aligned_lag(bench.user_bytes, received)
    counted = min(len(stream) for stream in received)
    value = {"words": counted, "lag": lag}
    if lag is None:
        lags = harness.bit_lags(bench.user_bytes, received)
        value["bit_lags"] = lags
        common = max(set(lags) - {None}, key=lags.count, default=None)
        if common is not None:
            value["bit_errors"] = harness.bit_errors(bench.user_bytes, received, common)
    record.check(f"{label}: user words of all 16 bits whole and aligned", lag is not None and counted >= 32,
                 value=value, expect="one lag for every bit, at least 32 words")


# CASE 1
@cocotb.test()
async def train_insertion_delay(dut):
    corner, settings = environment()
    step = int(settings.get("step", 0))
    condition = settings.get("survival")
    jitter = settings.get("jitter_ps")
    seed = int(settings.get("link_seed", LINK_SEED))
    phase = float(settings.get("rclk_phase", 0.0))
    name = f"insertion delay {step}/8 UI"
    if "corner" in settings:
        name += f" on {settings['corner']}"
    if condition:
        name += f", strobe survival of {condition}"
    if jitter is not None:
        name += f", strobe jitter {jitter} ps rms, link seed {seed}"
    if "skew_sigma_ps" in settings:
        name += f", skews of {settings['skew_sigma_ps']} ps and SA offsets of {settings['offset_sigma_mv']} mV sigma"
    if phase:
        name += f", rclk at {phase:.3f} of a word clock"
    record = Record(name)
    bench, *_ = await bring_up(dut, corner, jitter_rms=None if jitter is None else jitter * 1e-12, link_seed=seed,
                               spread=settings, extra_delay=step * harness.FULL_UI / 8, rclk_phase=phase)

    first = await bench.train(0, TRAINING_LIMIT)
    record.check("2 Gb/s training done", ok(first), describe(first))
    if ok(first):
        await compare_user_data(bench, record, "2 Gb/s")
        record.data["codes_2g"] = await bench.read_codes(0)
        await bench.switch_rate()
        second = await bench.train(1, TRAINING_LIMIT)
        record.check("1 Gb/s training done", ok(second), describe(second))
        if ok(second):
            await compare_user_data(bench, record, "1 Gb/s")
            record.data["codes_1g"] = await bench.read_codes(1)
    record.data["decisions"] = bench.receiver.decisions
    record.write(bench.trace)


# CASE 2
@cocotb.test()
async def offset_beyond_trim(dut):
    corner, _ = environment()
    record = Record("offset beyond trim range on one SA")

    # Past the lowest calibration-mode threshold that the trim reaches, so that no code cancels it.
    reach = float(-np.min(corner.thresholds("ab"[BAD_SIDE], cal=True)))

    def plant(offsets_a, offsets_b):
        offsets = [offsets_a.copy(), offsets_b.copy()]
        offsets[BAD_SIDE][BAD_BIT] = reach + BAD_MARGIN
        return offsets
    bench, _, offsets_a, offsets_b = await bring_up(dut, corner, offsets=plant)

    status = await bench.train(0, TRAINING_LIMIT)
    record.check("training fails with fail code 1", status.get("fail") and status.get("fail_code") == 1,
                 describe(status), "fail code 1")
    record.check("failing bit and side reported", status.get("failing_bit") == BAD_BIT and status.get("side") == BAD_SIDE,
                 {"bit": status.get("failing_bit"), "side": status.get("side")}, {"bit": BAD_BIT, "side": BAD_SIDE})

    # The RTL's trims must be those that calibration.search finds on the same SA offsets and
    # the calibration-mode thresholds. The search's decisions are noiseless, so an SA whose
    # search passed a threshold within NOISE_MARGIN noise sigmas of zero input may end one
    # code apart. The residual is the in-use threshold at the code found.
    trims = bench.receiver.controls
    searched = (corner.thresholds("a", cal=True), corner.thresholds("b", cal=True))
    in_use = (corner.threshold_a, corner.threshold_b)
    offsets = (offsets_a, offsets_b)
    differing, failing, residual, marginal = [], [], [], 0
    for bit in range(harness.BITS):
        expected = calibration.search(calibration.threshold_source(*searched, offsets_a[bit], offsets_b[bit]))
        for side, name in enumerate(("trim_a", "trim_b")):
            found = int(trims[name].last[bit])
            wanted = (expected.trim_a, expected.trim_b)[side]
            if (expected.failed_a, expected.failed_b)[side]:
                failing.append((bit, side))
            closest = min(abs(searched[side][(step.trim_a, step.trim_b)[side]] + offsets[side][bit]) for step in expected.steps)
            allowed = 1 if closest < NOISE_MARGIN * corner.noise_rms else 0
            marginal += allowed
            if abs(found - wanted) > allowed:
                differing.append({"bit": bit, "side": side, "rtl": found, "search": wanted})
            if (bit, side) != (BAD_BIT, BAD_SIDE):
                residual.append(in_use[side][found] + offsets[side][bit])
    record.check("calibration.search fails the planted SA alone", failing == [(BAD_BIT, BAD_SIDE)], failing,
                 [(BAD_BIT, BAD_SIDE)])
    record.check("RTL trims equal calibration.search on the model's decisions", not differing, differing, [])
    record.data["worst_residual_mv"] = round(max(np.abs(residual)) * 1e3, 2)
    record.data["residual_range_mv"] = [round(min(residual) * 1e3, 2), round(max(residual) * 1e3, 2)]
    record.data["marginal_sas"] = marginal
    record.data["reported"] = bool(status.get("fail") and status.get("fail_code") == 1
                                   and status.get("failing_bit") == BAD_BIT and status.get("side") == BAD_SIDE)
    record.write(bench.trace)


# CASE 3
@cocotb.test()
async def no_strobe(dut):
    corner, _ = environment()
    record = Record("no strobe")
    bench, *_ = await bring_up(dut, corner, strobe=False)
    status = await bench.train(0, TRAINING_LIMIT)
    record.check("training ends, no hang", not status.get("timed_out"), describe(status))
    record.check("fail code 2", status.get("fail") and status.get("fail_code") == 2, describe(status), "fail code 2")
    record.write(bench.trace)


# EYE GEOMETRY
def lane_pattern(count=400):
    victim = model._prbs(count)
    neighbours = [model._prbs(count, seed) for seed in model.NEIGHBOUR_SEEDS]
    return victim, neighbours


def tallest_eye(corner):
    """(height, centre, code) of the tallest eye over every fourth code at 2 Gb/s, bit 0's geometry."""
    victim, neighbours = lane_pattern()
    best = None
    for code in range(0, model.CODES, 4):
        height, centre = model.eye_height(corner, code, False, victim, neighbours, first=40, stop=360)
        if best is None or height > best[0]:
            best = (height, centre, code)
    return best


# CASE 4
# The shift is added to the data at the SA input, not to the SA offsets, because calibration ties
# both inputs to ref and would cancel an SA offset before the vertical step could see it.
@cocotb.test()
async def eye_centre_offset(dut):
    corner, _ = environment()
    height, centre, _ = tallest_eye(corner)
    shift = height / 2
    shifted = dataclasses.replace(corner, level_low=corner.level_low + shift, level_high=corner.level_high + shift)
    record = Record("eye centre offset by half its height")
    bench, _, offsets_a, offsets_b = await bring_up(dut, shifted)

    status = await bench.train(0, TRAINING_LIMIT)
    record.check("2 Gb/s training done", ok(status), describe(status))
    if ok(status):
        codes = await bench.read_codes(0)
        sides = (("trim_a", corner.threshold_a, offsets_a), ("trim_b", corner.threshold_b, offsets_b))
        errors = [abs(threshold[c[name]] + offsets[bit] - (centre + shift)) for bit, c in enumerate(codes)
                  for name, threshold, offsets in sides]
        worst = max(errors)
        record.check("every SA slices within a quarter of the eye height of the shifted centre", worst <= height / 4,
                     round(worst * 1e3, 2), f"<= {height / 4 * 1e3:.1f} mV")
        record.data["codes_2g"] = codes
    record.data.update(eye_height_mv=height * 1e3, shift_mv=shift * 1e3)
    record.write(bench.trace)


# CASE 5
def tall_eye_corner(corner, height):
    """The corner with its responses scaled to a TALL_EYE eye and its trim reach cut to SHORT_REACH."""
    scale = TALL_EYE / height
    thresholds = {}
    for side in ("a", "b"):
        curve = corner.thresholds(side)
        middle = (curve[0] + curve[-1]) / 2
        gain = SHORT_REACH / ((curve[-1] - curve[0]) / 2)
        thresholds[f"threshold_{side}"] = (curve - middle) * gain
        thresholds[f"threshold_cal_{side}"] = (corner.thresholds(side, cal=True) - middle) * gain
    return dataclasses.replace(
        corner,
        level_low=corner.level_low * scale, level_high=corner.level_high * scale,
        step_rise=corner.step_rise * scale, step_fall=corner.step_fall * scale,
        xtalk_rise=tuple(r * scale for r in corner.xtalk_rise), xtalk_fall=tuple(r * scale for r in corner.xtalk_fall),
        **thresholds)


@cocotb.test()
async def tall_eye(dut):
    corner, _ = environment()
    height, _, _ = tallest_eye(corner)
    tall = tall_eye_corner(corner, height)
    record = Record("200 mV eye against a 90 mV trim reach")
    bench, *_ = await bring_up(dut, tall)

    status = await bench.train(0, TRAINING_LIMIT)
    record.check("2 Gb/s training done", ok(status), describe(status))
    if ok(status):
        codes = await bench.read_codes(0)
        clipped = sum(c["clipped"] for c in codes)
        record.check("clipped limits flagged", status.get("clipped") == 1 and clipped > 0,
                     {"status_clipped": status.get("clipped"), "bits_clipped": clipped}, "STATUS and CODES flag it")
        record.data["codes_2g"] = codes
    record.data["scaled_eye_mv"] = tallest_eye(tall)[0] * 1e3
    record.write(bench.trace)


# CASE 6
def band_offset(times, corner, ui):
    """Distance of each sampling instant from the nearest eye centre at the SA input."""
    centre = model.data_latency(corner) + ui / 2
    return (times - centre + ui / 2) % ui - ui / 2


@cocotb.test()
async def split_eye(dut):
    corner, _ = environment()
    record = Record("two eyes split by a 150 ps closed band")
    generator = np.random.default_rng(17)

    def rule(bits, sides, times, codes, decisions):
        inside = np.abs(band_offset(times, corner, harness.FULL_UI)) < BAND / 2
        return np.where(inside, generator.integers(0, 2, decisions.size), decisions)
    bench, skews, *_ = await bring_up(dut, corner, rule=rule)

    status = await bench.train(0, TRAINING_LIMIT)
    record.check("2 Gb/s training done", ok(status), describe(status))
    if ok(status):
        codes = await bench.read_codes(0)
        link = bench.receiver.link
        sampler = harness.Sampler(link)
        bits = np.arange(harness.BITS)
        rise, fall = sampler.edges_both(bits, np.zeros(harness.BITS, dtype=int),
                                        np.array([c["code"] for c in codes]), np.array([c["half"] for c in codes]))
        distance = np.minimum(np.abs(band_offset(rise + bench.receiver.extra_delay, corner, harness.FULL_UI)),
                              np.abs(band_offset(fall + bench.receiver.extra_delay, corner, harness.FULL_UI)))
        inside = [int(bit) for bit in bits if distance[bit] < BAND / 2]
        record.check("no stored centre inside the band", not inside, inside, "none")
        record.data["distance_ps"] = (distance * 1e12).round(1).tolist()
        record.data["codes_2g"] = codes
    record.write(bench.trace)


# CASE 7
@cocotb.test()
async def stuck_bits(dut):
    corner, _ = environment()
    record = Record("one DQ bit stuck low and one stuck high")
    bench, *_ = await bring_up(dut, corner)

    status = await bench.train(0, TRAINING_LIMIT)
    record.check("2 Gb/s training done", ok(status), describe(status))
    if ok(status):
        bench.stuck.update(STUCK)
        await bench.write_register(harness.CTRL, harness.CTRL_CHECK)
        await ClockCycles(dut.rclk, 64)
        for bit in range(harness.BITS):
            await bench.write_register(harness.ERRORS + bit, 0)
        await ClockCycles(dut.rclk, CHECK_WORDS)
        errors = await bench.read_errors()
        record.data["errors"] = errors
        for bit, level in STUCK.items():
            record.check(f"bit {bit} stuck {'high' if level else 'low'} counts errors", errors[bit] > 0, errors[bit], "> 0")
        clean = {bit: errors[bit] for bit in range(harness.BITS) if bit not in STUCK and errors[bit]}
        record.check("the other 14 bits count none", not clean, clean, "none")
    record.write(bench.trace)


# CASE 8
@cocotb.test()
async def rclk_phase(dut):
    corner, settings = environment()
    phase = float(settings.get("phase", 0.0))
    record = Record(f"rclk at {phase:.2f} of a word clock")
    bench, *_ = await bring_up(dut, corner, rclk_phase=phase)

    first = await bench.train(0, TRAINING_LIMIT)
    record.check("2 Gb/s training done", ok(first), describe(first))
    if ok(first):
        await compare_user_data(bench, record, "2 Gb/s")
        await bench.switch_rate()
        second = await bench.train(1, TRAINING_LIMIT)
        record.check("1 Gb/s training done", ok(second), describe(second))
        if ok(second):
            await compare_user_data(bench, record, "1 Gb/s")
    record.write(bench.trace)


# CASE 9
def small_step_corner(corner):
    """The corner with every normal-mode delay step cut to SMALL_STEP; the half-mode curve keeps its own."""
    codes = np.arange(model.CODES)
    curves = {name: getattr(corner, name)[0] + SMALL_STEP * codes for name in ("delay_rise_normal", "delay_fall_normal")}
    return dataclasses.replace(corner, **curves)


@cocotb.test()
async def smallest_step(dut):
    corner, _ = environment()
    record = Record("smallest delay step on every code")
    bench, *_ = await bring_up(dut, small_step_corner(corner))

    first = await bench.train(0, TRAINING_LIMIT)
    record.check("2 Gb/s training ends without a time-out", ok(first) or first.get("fail_code") != 6, describe(first))
    record.check("2 Gb/s training done", ok(first), describe(first))
    if ok(first):
        await bench.switch_rate()
        second = await bench.train(1, TRAINING_LIMIT)
        record.check("1 Gb/s training done, no time-out", ok(second), describe(second))
    record.write(bench.trace)


# IDLE, WAKE AND SWITCH
LEAD_WORDS = 16             # user words sent before each command
PARKED_WORDS = 40           # rclk cycles parked before the wake
AFTER_WORDS = 48            # rclk cycles logged after a wake or a switch
PIN_FIELDS = (("dly_code", "code"), ("dly_half", "half"), ("trim_a", "trim_a"), ("trim_b", "trim_b"))


def pins(bench):
    """The code, half and trims that the RX drives now, per bit."""
    controls = bench.receiver.controls
    return {name: controls[name].last.tolist() for name, _ in PIN_FIELDS}


def pins_match(before, codes):
    return all(before[name][bit] == codes[bit][field] for name, field in PIN_FIELDS for bit in range(harness.BITS))


async def park_and_wake(bench, record, label):
    """Idle entry and wake at the present rate; returns the wake's figures, checked into the record."""
    dut = bench.dut
    codes = await bench.read_codes(bench.rate)
    bench.start_logs()
    await ClockCycles(dut.rclk, LEAD_WORDS)
    idle_at = await bench.idle()
    await ClockCycles(dut.rclk, PARKED_WORDS)
    parked = await bench.read_register(harness.STATUS)
    held = pins(bench)
    wake_at = await bench.wake()
    await ClockCycles(dut.rclk, AFTER_WORDS)
    logs = bench.stop_logs()
    status = harness.decode_status(await bench.read_register(harness.STATUS))

    lost = harness.words_lost(logs["tx"], logs["rx"], idle_at)
    count = harness.wake_count(logs["tx"], logs["rx"], wake_at, harness.WORD_UI * bench.ui)
    record.check(f"{label}: link parked after idle", harness.decode_status(parked)["step"] == 11,
                 harness.decode_status(parked)["step"], "step 11 (parked)")
    record.check(f"{label}: codes held through idle", pins_match(held, codes), held["dly_code"], "CODES of the rate")
    record.check(f"{label}: codes after wake", pins_match(pins(bench), codes), pins(bench)["dly_code"], "CODES of the rate")
    record.check(f"{label}: words lost at idle", lost == 0, lost, 0)
    sent = {word for _, word, _, _ in logs["tx"]}
    stray = [round((time - idle_at) / (harness.WORD_UI * bench.ui), 2) for time, valid, word in logs["rx"]
             if valid and idle_at < time < wake_at and word not in sent]
    record.check(f"{label}: no stray word after idle", not stray, stray, "none")
    repeated = harness.repeated_words(logs["tx"], logs["rx"])
    record.check(f"{label}: no user word delivered twice", repeated == 0, repeated, 0)
    record.check(f"{label}: wake done", status["step"] == 9 and not status["fail"], describe(status) + f", step {status['step']}")
    record.check(f"{label}: user words after wake whole and in order", count is not None, count, "a run of 8")
    if count is not None:
        record.check(f"{label}: no user word skipped or stray word after wake", count["skipped"] == 0 and count["stray"] == 0,
                     count, "0 and 0")
    advance = bench.hold_lead()
    record.check(f"{label}: hold falls 1 to 2 word clocks before the preamble", 1.0 <= advance <= 2.0, round(advance, 3), "1 to 2")
    return {"lost": lost, "count": count, "hold_lead": advance}


async def switch_over(bench, record, label):
    """A rate switch on stored codes from the present rate; returns its figures, checked into the record."""
    dut = bench.dut
    bench.start_logs()
    await ClockCycles(dut.rclk, LEAD_WORDS)
    command, stop, restart = await bench.switch()
    await ClockCycles(dut.rclk, AFTER_WORDS)
    logs = bench.stop_logs()
    status = harness.decode_status(await bench.read_register(harness.STATUS))
    codes = await bench.read_codes(bench.rate)

    lost = harness.words_lost(logs["tx"], logs["rx"], command)
    lost_parking = harness.words_lost(logs["tx"], logs["rx"], stop)
    count = harness.wake_count(logs["tx"], logs["rx"], command, harness.WORD_UI * bench.ui)
    record.check(f"{label}: words lost at the switch", lost == 0, lost, 0)
    record.check(f"{label}: words sent up to the clock stop lost", lost_parking == 0, lost_parking, 0)
    repeated = harness.repeated_words(logs["tx"], logs["rx"])
    record.check(f"{label}: no user word delivered twice", repeated == 0, repeated, 0)
    record.check(f"{label}: switch done", status["step"] == 9 and not status["fail"], describe(status) + f", step {status['step']}")
    record.check(f"{label}: codes of the new rate", pins_match(pins(bench), codes), pins(bench)["dly_code"], "CODES of the rate")
    record.check(f"{label}: user words after the switch whole and in order", count is not None, count, "a run of 8")
    if count is not None:
        record.check(f"{label}: no user word skipped or stray word after the switch",
                     count["skipped"] == 0 and count["stray"] == 0, count, "0 and 0")
    return {"lost": lost, "count": count, "stop_ns": (restart - stop) * 1e9, "hold_lead": bench.hold_lead()}


# CASE 10
@cocotb.test()
async def idle_wake(dut):
    corner, settings = environment()
    phase = float(settings.get("phase", 0.0))
    record = Record(f"idle entry and wake at both rates, rclk at {phase:.2f}")
    bench, *_ = await bring_up(dut, corner, rclk_phase=phase)

    first = await bench.train(0, TRAINING_LIMIT)
    record.check("2 Gb/s training done", ok(first), describe(first))
    if ok(first):
        record.data["wake_2g"] = await park_and_wake(bench, record, "2 Gb/s")
        await bench.switch_rate()
        second = await bench.train(1, TRAINING_LIMIT)
        record.check("1 Gb/s training done", ok(second), describe(second))
        if ok(second):
            record.data["wake_1g"] = await park_and_wake(bench, record, "1 Gb/s")

            # A wake whose strobe never arrives must fail, not hang
            await bench.idle()
            await ClockCycles(dut.rclk, PARKED_WORDS)
            bench.receiver.strobe = False
            await bench.wake()
            await ClockCycles(dut.rclk, 2 * AFTER_WORDS)
            status = harness.decode_status(await bench.read_register(harness.STATUS))
            record.check("wake without a strobe fails with code 5 in step 12",
                         status["fail"] and status["fail_code"] == 5 and status["step"] == 12 and not status["done"],
                         describe(status) + f", step {status['step']}", "fail code 5, step 12")
            record.check("rx_valid low after the failed wake", harness.unsigned(dut.rx_valid) == 0,
                         harness.unsigned(dut.rx_valid), 0)
    record.data["unsettled_decisions"] = bench.receiver.unsettled_decisions
    record.write(bench.trace)


# CASE 11
@cocotb.test()
async def rate_switch(dut):
    corner, settings = environment()
    phase = float(settings.get("phase", 0.0))
    record = Record(f"rate switch on stored codes, both directions, rclk at {phase:.2f}")
    bench, *_ = await bring_up(dut, corner, rclk_phase=phase)

    first = await bench.train(0, TRAINING_LIMIT)
    record.check("2 Gb/s training done", ok(first), describe(first))
    if ok(first):
        await bench.switch_rate()
        second = await bench.train(1, TRAINING_LIMIT)
        record.check("1 Gb/s training done", ok(second), describe(second))
        if ok(second):
            record.data["switch_1to2"] = await switch_over(bench, record, "1 to 2 Gb/s")
            record.data["switch_2to1"] = await switch_over(bench, record, "2 to 1 Gb/s")
    record.write(bench.trace)
