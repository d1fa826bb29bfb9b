import numpy as np
import pytest

from batwire import calibration, satrim, satrimrun
from batwire.lane import CircuitFailure, Setup, SimulationError

VDD = 1.8


def square(high_time, period=1e-9, cycles=12, step=1e-12, first=0.2e-9):
    times = np.arange(0, cycles * period, step)
    phase = (times - first) % period
    return times, np.where((times >= first) & (phase < high_time), VDD, 0.0)


def pad_at(points, instants):
    times, values = zip(*points)
    return np.interp(instants, times, values)


# DUTY CYCLE
def test_duty_error_known_answer_and_sign():
    times, wave = square(0.55e-9)
    assert satrim.duty_error(times, wave, VDD / 2, (1e-9, 10e-9)) == pytest.approx(50e-12, abs=2e-12)
    times, wave = square(0.45e-9)
    assert satrim.duty_error(times, wave, VDD / 2, (1e-9, 10e-9)) == pytest.approx(-50e-12, abs=2e-12)


def test_duty_error_needs_three_edges_in_the_window():
    times, wave = square(0.5e-9)
    with pytest.raises(CircuitFailure):
        satrim.duty_error(times, wave, VDD / 2, (1e-9, 2.5e-9))


def test_duty_error_of_a_flat_pin_fails():
    times = np.linspace(0, 10e-9, 1000)
    with pytest.raises(CircuitFailure):
        satrim.duty_error(times, np.zeros_like(times), VDD / 2, (0, 10e-9))


def clock_of(errors, period=1e-9, first=0.45e-9, edge=40e-12, stop=None):
    """A clock whose cycle k is high for half a period plus errors[k]."""
    corners = [(0.0, 0.0)]
    for cycle, error in enumerate(errors):
        rise = first + cycle * period
        fall = rise + period / 2 + error
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    times = np.arange(0, stop or first + len(errors) * period, 1e-12)
    return times, np.interp(times, *zip(*corners))


def decaying_clock(settled, amplitude, ratio, cycles=16, **timing):
    return clock_of(settled + amplitude * ratio ** np.arange(cycles), **timing)


@pytest.mark.parametrize("settled, amplitude", [(6.9e-12, -110e-12), (-10.4e-12, 40e-12), (26.8e-12, 60e-12)])
def test_settled_duty_known_answer(settled, amplitude):
    times, wave = decaying_clock(settled, amplitude, 0.68)
    cycles = satrim.cycle_duty_errors(times, wave, VDD / 2, satrim.FIT_WINDOW)
    assert len(cycles) == 6
    assert cycles[:, 1] == pytest.approx(settled + amplitude * 0.68 ** np.arange(9, 15), abs=0.01e-12)
    value, ratio, misfit = satrim.settled_duty(cycles[:, 1])
    assert value == pytest.approx(settled, abs=0.02e-12)
    assert ratio == pytest.approx(0.68, abs=1e-3)
    assert misfit < satrim.FIT_RMS


def test_settled_duty_of_a_flat_sequence_is_its_value():
    assert satrim.settled_duty([5e-12] * 6) == (pytest.approx(5e-12), 0.0, pytest.approx(0.0, abs=1e-18))


def test_settled_duty_shows_a_second_decay_as_misfit():
    cycles = np.arange(6)
    errors = 10e-12 + 40e-12 * 0.68 ** (cycles + 9) + 30e-12 * 0.3 ** cycles
    assert satrim.settled_duty(errors)[2] > satrim.FIT_RMS


def test_cycle_duty_errors_need_five_cycles():
    times, wave = decaying_clock(0.0, 0.0, 0.5, cycles=12)
    with pytest.raises(CircuitFailure):
        satrim.cycle_duty_errors(times, wave, VDD / 2, (9e-9, 13e-9))
    with pytest.raises(CircuitFailure):
        satrim.cycle_duty_errors(times, np.zeros_like(times), VDD / 2, satrim.FIT_WINDOW)


def test_larger_magnitude_in_both_orders_keeps_the_sign():
    assert satrim.larger_magnitude(8e-12, -23e-12) == -23e-12
    assert satrim.larger_magnitude(-23e-12, 8e-12) == -23e-12
    assert satrim.larger_magnitude(-9e-12, 24e-12) == 24e-12
    assert satrim.larger_magnitude(24e-12, -9e-12) == 24e-12


# DECISIONS
def test_count_ones_reads_q_after_each_edge():
    times = np.linspace(0, 4e-9, 4001)
    q = np.where((times > 1.2e-9) & (times < 2.1e-9), VDD, 0.0)
    assert satrim.count_ones(times, q, [0.5e-9, 1.5e-9, 2.5e-9], VDD / 2, delay=0.3e-9) == 1
    assert satrim.count_ones(times, q, [1.0e-9, 1.5e-9], VDD / 2, delay=0.3e-9) == 2


def test_clock_edges_rising_only_and_too_few_fail():
    times, wave = square(0.5e-9, cycles=4)
    edges = satrim.clock_edges(times, wave, VDD / 2, 3)
    assert edges == pytest.approx([0.2e-9, 1.2e-9, 2.2e-9], abs=2e-12)
    with pytest.raises(CircuitFailure):
        satrim.clock_edges(times, wave, VDD / 2, 5)


def test_values_outside_the_run_fail():
    times = np.linspace(0, 1e-9, 11)
    assert satrim.values_at(times, times * 2, [0.5e-9])[0] == pytest.approx(1e-9)
    with pytest.raises(SimulationError):
        satrim.values_at(times, times, [1.5e-9])


# FLIP SEARCH
def test_flip_plan_order_edges_and_levels():
    tried = [0.9, 1.0, 0.5, 1.7]
    points, tests = satrim.flip_plan(tried, VDD)
    assert [test[:2] for test in tests] == [("a", "low"), ("a", "high"), ("b", "low"), ("b", "high")]
    times = [time for time, _ in points]
    assert times == sorted(times)
    for index, (side, sign, edge) in enumerate(tests):
        clock = satrim.FIRST_EDGE + (satrim.PERIOD / 2 if side == "b" else 0.0)
        tried_at, before_at = clock + edge * satrim.PERIOD, clock + (edge - 1) * satrim.PERIOD
        strong = min(VDD, tried[index] + satrim.STRONG) if sign == "high" else max(0.0, tried[index] - satrim.STRONG)
        assert pad_at(points, [tried_at])[0] == pytest.approx(tried[index])
        assert pad_at(points, [before_at])[0] == pytest.approx(strong)
    # the run starts at the first try's strong level, and the last try's is clamped to the supply
    assert tests[0][2] == 1 and points[0] == (0.0, pytest.approx(0.6))
    assert pad_at(points, [satrim.FIRST_EDGE + 6.5 * satrim.PERIOD])[0] == pytest.approx(VDD)


def test_flip_plan_holds_a_leading_part_of_the_tries():
    full, tests = satrim.flip_plan([0.9, 1.0, 0.5, 1.7], VDD)
    part, first = satrim.flip_plan([0.9, 1.0], VDD)
    assert first == tests[:2]
    assert part == full[:len(part)]
    for count in (0, 5):
        with pytest.raises(ValueError):
            satrim.flip_plan([0.9] * count, VDD)


def test_flip_plan_settles_before_each_decision():
    points, tests = satrim.flip_plan([0.9] * 4, VDD)
    clock_edges = [satrim.FIRST_EDGE + (satrim.PERIOD / 2 if side == "b" else 0.0) + edge * satrim.PERIOD
                   for side, _, edge in tests]
    changes = [time for time, _ in points[1:]]
    for edge in clock_edges:
        nearest = min(abs(edge - change) for change in changes)
        assert nearest >= satrim.SWITCH_AFTER - 1e-15


TESTS = [("a", "low"), ("a", "high"), ("b", "low"), ("b", "high")]


def test_flip_inputs_average_both_sides_of_each_bracket():
    at_one = [(-0.010, 0), (-0.008, 1), (0.004, 0), (0.0061, 1)]
    at_zero = [(-0.012, 0), (-0.009, 1), (0.002, 0), (0.0059, 1)]
    flips = satrim.flip_inputs(at_one, at_zero, TESTS)
    assert flips["a", "low"] == pytest.approx(-0.011)
    assert flips["a", "high"] == pytest.approx(-0.0085)
    assert flips["b", "low"] == pytest.approx(0.003)
    assert flips["b", "high"] == pytest.approx(0.006)


def test_offsets_average_both_signs_and_hysteresis_is_high_less_low():
    found = satrim.offsets_of({("a", "low"): -0.011, ("a", "high"): -0.0085, ("b", "low"): 0.003, ("b", "high"): 0.006})
    assert found["a"] == pytest.approx((-0.00975, 0.0025))
    assert found["b"] == pytest.approx((0.0045, 0.003))


def test_pad_gain_from_the_levels_either_side_of_zero_input():
    levels = np.linspace(0, 1.8, 7)
    gain, centre = satrim.pad_gain(levels, 0.25 * (levels - 0.7))
    assert gain == pytest.approx(0.25)
    assert centre == pytest.approx(0.7)
    falling = satrim.pad_gain(levels, -0.25 * (levels - 0.7))
    assert falling == (pytest.approx(-0.25), pytest.approx(0.7))


def test_pad_gain_is_local_to_the_first_zero_input():
    # the slope is 0.2 between 0.3 V and 0.6 V and steeper beyond, and a second crossing near 1.5 V is ignored
    levels = np.linspace(0, 1.8, 7)
    seen = np.array([-0.24, -0.03, 0.03, 0.21, 0.39, -0.01, -0.2])
    gain, centre = satrim.pad_gain(levels, seen)
    assert gain == pytest.approx(0.2)
    assert centre == pytest.approx(0.45)


def test_pad_gain_without_zero_input_gives_no_window():
    levels = np.linspace(0, 1.8, 7)
    assert satrim.pad_gain(levels, 0.25 * levels + 0.01) == (None, None)


@pytest.mark.parametrize("levels, seen", [([0.9], [0.0]), ([0.0, 0.3, 0.3], [-0.1, 0.0, 0.1]),
                                          ([0.0, 0.3, 0.6], [-0.1, 0.1])])
def test_pad_gain_of_garbled_levels_fails(levels, seen):
    with pytest.raises(CircuitFailure, match="garbled"):
        satrim.pad_gain(levels, seen)


def test_flip_inputs_without_a_bracket_fail():
    at_one = [(-0.010, 0), None, (0.004, 0), (0.006, 1)]
    at_zero = [(-0.012, 0), (-0.009, 1), (0.002, 0), (0.006, 1)]
    with pytest.raises(CircuitFailure, match="never flipped"):
        satrim.flip_inputs(at_one, at_zero, TESTS)


def test_flip_inputs_with_the_wrong_decision_before_fail():
    at_one = [(-0.010, 1), (-0.008, 1), (0.004, 0), (0.006, 1)]
    at_zero = [(-0.012, 0), (-0.009, 1), (0.002, 0), (0.006, 1)]
    with pytest.raises(CircuitFailure, match="decision before"):
        satrim.flip_inputs(at_one, at_zero, TESTS)


# SEARCH ON A STAND-IN FRONT END
class FakeFrontEnd:
    """Stands for libngspice holding rx_frontend: two ideal SAs with known thresholds and a linear pad."""

    GAIN = 0.25             # SA input per pad volt
    CENTRE = 0.9            # pad level at zero input
    DT = 5e-12
    DELAY = 100e-12         # clock edge to q
    STEP = 5e-3             # trim step in calibration

    def __init__(self, flips, offsets=(0.0, 0.0)):
        self.flips, self.offsets = flips, offsets
        self.levels, self.pad, self.waves = {"cal": VDD}, [(0.0, 0.0), (1e-6, 0.0)], {}
        self.stop, self.pause, self.halts = None, None, []

    def command(self, text):
        words = text.split()
        if words[0] == "alter" and words[1].startswith("v"):
            self.levels[words[1][1:]] = float(words[-1])
        elif words[0] == "op":
            self.operating_point()
        elif words[0] == "compose":
            values = [float(word) for word in words[3:]]
            self.pad = list(zip(values[::2], values[1::2]))
        elif words[0] == "tran":
            self.stop = float(words[2])
            self.advance()
        elif words[0] == "resume":
            self.advance()
        elif words[0] == "delete":
            self.pause = None

    def pause_at(self, instant):
        self.pause = instant
        return "1"

    def advance(self):
        """Runs to the stop, or halts two points past a pause as ngspice halts at the first one."""
        if self.pause is not None and self.pause < self.stop:
            self.halts.append(self.pause)
            self.run(self.pause + 2 * self.DT)
        else:
            self.run(self.stop)

    def operating_point(self):
        level = self.pad[0][1]
        difference = 0.0 if self.levels["cal"] > VDD / 2 else self.GAIN * (level - self.CENTRE)
        ref, tia = satrim.SA_INPUT
        self.waves = {ref: np.array([0.9 + difference / 2]), tia: np.array([0.9 - difference / 2])}

    def trim(self, side):
        return sum(1 << bit for bit in range(5) if self.levels.get(f"t{side}{bit}", 0.0) > VDD / 2)

    def run(self, stop):
        times = np.arange(0, stop, self.DT)
        cal = self.levels["cal"] > VDD / 2
        pad = np.interp(times, *zip(*self.pad))
        difference = np.zeros_like(times) if cal else self.GAIN * (pad - self.CENTRE)
        ref, tia = satrim.SA_INPUT
        self.waves = {"time": times, ref: 0.9 + difference / 2, tia: 0.9 - difference / 2}
        for index, side in enumerate("ab"):
            first = satrim.FIRST_EDGE + (satrim.PERIOD / 2 if side == "b" else 0.0)
            self.waves[f"ck{side}"] = np.where((times >= first) & ((times - first) % satrim.PERIOD < satrim.PERIOD / 2), VDD, 0.0)
            q, state = np.zeros_like(times), 0
            for edge in np.arange(first, stop, satrim.PERIOD):
                if cal:
                    threshold = self.cal_threshold(side, state)
                else:
                    threshold = self.flips[side, "high" if state else "low"]
                state = int(np.interp(edge, times, difference) > threshold)
                q[times >= edge + self.DELAY] = VDD * state
            self.waves[f"q{side}"] = q

    def cal_threshold(self, side, state):
        return (self.trim(side) - 16) * self.STEP + self.offsets["ab".index(side)]

    def vector(self, name, least=2):
        assert len(self.waves[name]) >= least
        return self.waves[name]


class TogglingFrontEnd(FakeFrontEnd):
    """The stand-in, with SA a in calibration deciding the opposite of its last decision."""

    def cal_threshold(self, side, state):
        return 1.0 if side == "a" and state else -1.0 if side == "a" else super().cal_threshold(side, state)


FLIPS = {("a", "low"): 3e-3, ("a", "high"): 4e-3, ("b", "low"): -7e-3, ("b", "high"): -6e-3}


def test_search_on_a_stand_in_finds_known_codes_and_flips():
    bench = satrim.Bench(FakeFrontEnd(FLIPS, offsets=(12.3e-3, -31e-3)), VDD)
    bench.set_level("cal", True)
    result = calibration.search(bench.decide)
    assert (result.trim_a, result.trim_b, result.failed) == (13, 22, False)

    bench.set_trims(result.trim_a, result.trim_b)
    bench.set_level("cal", False)
    flips, history, tests, spreads = satrim.flip_search(bench)
    offsets = satrim.offsets_of(flips)
    assert offsets["a"][0] == pytest.approx(3.5e-3, abs=0.25e-3)
    assert offsets["b"][0] == pytest.approx(-6.5e-3, abs=0.25e-3)
    assert offsets["a"][1] == pytest.approx(1e-3, abs=0.5e-3)
    assert offsets["b"][1] == pytest.approx(1e-3, abs=0.5e-3)
    # the window of 52 mV closes to 0.41 mV in 7 steps, the first at zero input
    assert len(history[0]) == 7 and history[0][0].level == pytest.approx(FakeFrontEnd.CENTRE)
    assert bench.runs == 6 + 7


def test_pad_line_reads_each_operating_point():
    fake = FakeFrontEnd(FLIPS)
    bench = satrim.Bench(fake, VDD)
    bench.set_level("cal", False)
    assert bench.pad_line([0.5, 0.9, 1.3]) == pytest.approx([-0.1, 0.0, 0.1])
    bench.set_level("cal", True)
    assert bench.pad_line([0.5, 1.3]) == pytest.approx([0.0, 0.0])
    assert bench.runs == 0


def test_search_window_is_placed_at_zero_input_off_mid_supply():
    fake = FakeFrontEnd(FLIPS)
    fake.CENTRE = 0.62
    bench = satrim.Bench(fake, VDD)
    bench.set_level("cal", False)
    flips, history, _, _ = satrim.flip_search(bench)
    assert [one[0].level for one in history] == pytest.approx([0.62] * 4)
    assert len(history[0]) == 7
    assert flips["b", "high"] == pytest.approx(FLIPS["b", "high"], abs=0.25e-3)


def test_search_without_zero_input_at_the_operating_point_bisects_the_whole_range():
    class Unplaced(FakeFrontEnd):
        def operating_point(self):
            ref, tia = satrim.SA_INPUT
            self.waves = {ref: np.array([0.95]), tia: np.array([0.9])}
    bench = satrim.Bench(Unplaced(FLIPS), VDD)
    bench.set_level("cal", False)
    flips, history, _, _ = satrim.flip_search(bench)
    assert [one[0].level for one in history] == pytest.approx([VDD / 2] * 4)
    assert len(history[0]) > 7
    for key, flip in FLIPS.items():
        assert flips[key] == pytest.approx(flip, abs=0.25e-3)


@pytest.mark.parametrize("flip", [45e-3, -45e-3, 0.15, -0.2])
def test_a_flip_outside_the_window_is_still_found(flip):
    # 0.15 and -0.2 also lie outside the first step's strong levels
    bench = satrim.Bench(FakeFrontEnd({**FLIPS, ("a", "low"): flip - 0.5e-3, ("a", "high"): flip + 0.5e-3}), VDD)
    bench.set_level("cal", False)
    flips, history, _, _ = satrim.flip_search(bench)
    assert flips["a", "low"] == pytest.approx(flip - 0.5e-3, abs=0.25e-3)
    assert flips["a", "high"] == pytest.approx(flip + 0.5e-3, abs=0.25e-3)
    assert flips["b", "low"] == pytest.approx(FLIPS["b", "low"], abs=0.25e-3)
    assert len(history[0]) <= satrim.FLIP_STEP_LIMIT
    # SA b closes first, so the last runs leave out its tries
    assert len(history[2]) == len(history[3]) < len(history[0])


class KickedFrontEnd(FakeFrontEnd):
    """The stand-in, with the inputs read at each edge moved by the other SA's last decision."""

    KICK = 1e-3

    def run(self, stop):
        super().run(stop)
        times = self.waves["time"]
        if self.levels["cal"] > VDD / 2:
            return
        shift = np.zeros_like(times)
        for side, other in (("a", "b"), ("b", "a")):
            first = satrim.FIRST_EDGE + (satrim.PERIOD / 2 if side == "b" else 0.0)
            for edge in np.arange(first, stop, satrim.PERIOD):
                window = (times > edge - satrim.PERIOD / 2) & (times <= edge)
                state = np.interp(edge - satrim.PERIOD / 2 + self.DELAY + self.DT, times, self.waves[f"q{other}"]) > VDD / 2
                shift[window] = self.KICK * (1 if state else -1)
        ref, tia = satrim.SA_INPUT
        self.waves[ref] = self.waves[ref] + shift / 2
        self.waves[tia] = self.waves[tia] - shift / 2


def test_a_closed_pad_bracket_with_kicked_inputs_counts_its_spread():
    bench = satrim.Bench(KickedFrontEnd(FLIPS), VDD)
    bench.set_level("cal", False)
    flips, history, _, spreads = satrim.flip_search(bench)
    for side in "ab":
        assert satrim.RESOLUTION <= spreads[side] <= 2 * KickedFrontEnd.KICK + satrim.RESOLUTION
    assert max(spreads.values()) > satrim.RESOLUTION
    assert len(history[0]) < satrim.FLIP_STEP_LIMIT
    assert flips["a", "low"] == pytest.approx(FLIPS["a", "low"], abs=KickedFrontEnd.KICK + 0.25e-3)


def test_flip_search_stops_at_its_step_limit():
    bench = satrim.Bench(FakeFrontEnd(FLIPS), VDD)
    bench.set_level("cal", False)
    with pytest.raises(CircuitFailure, match="wider than"):
        satrim.flip_search(bench, step_limit=5)
    assert bench.runs == 5


def test_trims_already_run_are_not_run_again():
    fake = FakeFrontEnd(FLIPS, offsets=(12.3e-3, -31e-3))
    bench = satrim.Bench(fake, VDD)
    first = bench.decide(13, 22)
    fake.offsets = (-50e-3, 50e-3)
    assert bench.decide(13, 22) == first
    assert bench.runs == 1
    assert bench.decide(22, 13) != first
    assert bench.runs == 2


def test_trims_reach_the_sources_bit_by_bit():
    fake = FakeFrontEnd(FLIPS)
    satrim.Bench(fake, VDD).set_trims(13, 22)
    assert [fake.levels[f"ta{bit}"] for bit in range(5)] == [VDD, 0.0, VDD, VDD, 0.0]
    assert [fake.levels[f"tb{bit}"] for bit in range(5)] == [0.0, VDD, VDD, 0.0, VDD]


# EARLY END OF A CALIBRATION RUN
def test_majority_settles_only_when_later_decisions_cannot_turn_it():
    assert satrim.majority_settled(9, 9) and satrim.majority_settled(0, 8) and satrim.majority_settled(1, 9)
    assert not satrim.majority_settled(8, 8) and not satrim.majority_settled(0, 7) and not satrim.majority_settled(8, 15)
    assert satrim.majority_settled(8, 16) and satrim.majority_settled(9, 16)


@pytest.mark.parametrize("offsets, reads", [((-0.2, -0.2), (9, 9)), ((0.2, 0.2), (8, 8)), ((-0.2, 0.2), (9, 9)),
                                            ((0.2, -0.2), (9, 9))])
def test_calibration_run_ends_once_both_majorities_settle(offsets, reads):
    fake = FakeFrontEnd(FLIPS, offsets=offsets)
    bench = satrim.Bench(fake, VDD)
    ones = bench.decide(16, 16)
    assert bench.read[16, 16] == reads
    assert ones == tuple(read if offset < 0 else 0 for read, offset in zip(reads, offsets))
    assert fake.waves["time"][-1] < fake.stop - 5 * satrim.PERIOD


def test_a_toggling_sa_is_read_over_every_decision():
    fake = TogglingFrontEnd(FLIPS, offsets=(0.0, -0.2))
    bench = satrim.Bench(fake, VDD)
    assert bench.decide(16, 16) == (8, 16)
    assert bench.read[16, 16] == (16, 16)
    assert fake.waves["time"][-1] == pytest.approx(fake.stop, abs=2 * fake.DT)


def test_early_ends_keep_every_step_of_the_search():
    class Uninterrupted(FakeFrontEnd):
        def pause_at(self, instant):
            return "1"
    for offsets in [(12.3e-3, -31e-3), (-77e-3, 2.4e-3), (0.0, 90e-3)]:
        short = calibration.search(satrim.Bench(FakeFrontEnd(FLIPS, offsets), VDD).decide)
        full = calibration.search(satrim.Bench(Uninterrupted(FLIPS, offsets), VDD).decide)
        assert (short.trim_a, short.trim_b, short.failed_a, short.failed_b) == (full.trim_a, full.trim_b, full.failed_a, full.failed_b)
        assert [(step.trim_a, step.trim_b) for step in short.steps] == [(step.trim_a, step.trim_b) for step in full.steps]
        for early, whole in zip(short.steps, full.steps):
            assert calibration.wants_higher(early.ones_a) == calibration.wants_higher(whole.ones_a)
            assert calibration.wants_higher(early.ones_b) == calibration.wants_higher(whole.ones_b)


# SA INPUTS DURING CALIBRATION
def calibration_waves(kick_a, kick_b, stop=12e-9, step=1e-12):
    """cka and ckb at 1 GHz, v(tia) at 0.93 V, and v(ref) 0.93 V plus kick_a from 0.3 ns before to 0.1 ns after each
    cka edge and kick_b around each ckb edge the same way."""
    times = np.arange(0, stop, step)
    waves = {"time": times}
    ref = np.full_like(times, 0.93)
    for side, kick in (("a", kick_a), ("b", kick_b)):
        first = satrim.FIRST_EDGE + (satrim.PERIOD / 2 if side == "b" else 0.0)
        phase = (times - first) % satrim.PERIOD
        waves[f"ck{side}"] = np.where((times >= first) & (phase < satrim.PERIOD / 2), VDD, 0.0)
        ref = ref + np.where((phase > 0.7e-9) | (phase < 0.1e-9), kick, 0.0)
    waves[satrim.SA_INPUT[0]], waves[satrim.SA_INPUT[1]] = ref, np.full_like(times, 0.93)
    return waves


def test_inputs_read_at_each_counted_edge_known_answer():
    waves = calibration_waves(2e-3, -0.5e-3)
    # 12 ns holds 12 cka and 11 ckb edges read 0.75 ns on, less the two dropped
    for side, kick, count in (("a", 2e-3, 10), ("b", -0.5e-3, 9)):
        tia, ref = satrim.inputs_read(waves, side, VDD)
        assert len(tia) == len(ref) == count
        assert tia == pytest.approx(0.93, abs=1e-9)
        assert ref - tia == pytest.approx(kick, abs=1e-6)


def test_input_summary_keeps_the_sign_of_the_largest_difference_in_both_orders():
    small, large = (np.array([0.93, 0.93]), np.array([0.931, 0.929])), (np.array([0.92, 0.94]), np.array([0.917, 0.94]))
    for order in ([small, large], [large, small]):
        tia, ref, difference = satrim.input_summary(order)
        assert tia == pytest.approx(0.93)
        assert ref == pytest.approx(0.92925)
        assert difference == pytest.approx(-3e-3)


def test_no_input_read_during_calibration_fails():
    with pytest.raises(CircuitFailure):
        satrim.input_summary([(np.array([]), np.array([]))])
    waves = calibration_waves(0.0, 0.0, stop=2e-9)
    with pytest.raises(CircuitFailure):
        satrim.inputs_read(waves, "b", VDD)
    waves = calibration_waves(0.0, 0.0)
    del waves[satrim.SA_INPUT[1]]
    with pytest.raises(KeyError):
        satrim.inputs_read(waves, "a", VDD)


def test_calibration_keeps_the_inputs_of_each_run():
    bench = satrim.Bench(FakeFrontEnd(FLIPS, offsets=(12.3e-3, -31e-3)), VDD)
    bench.set_level("cal", True)
    result = calibration.search(bench.decide)
    assert set(bench.inputs) == {(step.trim_a, step.trim_b) for step in result.steps}
    for inputs in bench.inputs.values():
        for side in "ab":
            tia, ref = inputs[side]
            assert tia == pytest.approx(0.9) and ref == pytest.approx(0.9)


def test_an_sa_that_never_flips_fails():
    bench = satrim.Bench(FakeFrontEnd({**FLIPS, ("b", "low"): 0.5}), VDD)
    bench.set_level("cal", False)
    with pytest.raises(CircuitFailure, match="SA b after a low decision never flipped"):
        satrim.flip_search(bench)


def test_a_stopped_clock_fails_calibration():
    fake = FakeFrontEnd(FLIPS)
    bench = satrim.Bench(fake, VDD)
    original = fake.run

    def stopped(stop):
        original(stop)
        fake.waves["ckb"] = np.zeros_like(fake.waves["time"])
    fake.run = stopped
    with pytest.raises(CircuitFailure):
        calibration.search(bench.decide)


# DECKS
FINGER = "sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15"
NETLIST = "\n".join([
    ".subckt rx_limiter in en hold out vdd vss", f"X0 out in vss vss {FINGER}", f"X1 out in vss vss {FINGER}", ".ends rx_limiter",
    ".subckt rx_frontend pad cal en cka ckb vdd vss", f"X0 q cka vss vss {FINGER}", f"X1 vss cka q vss {FINGER}",
    f"X2 q cka vss vss {FINGER}", f"X3 q ckb vss vss {FINGER}", "C0 q vss 1f", ".ends rx_frontend", ""])


def setup(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    return Setup("tt_25C_1v80", VDD, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_merged_cell_merges_that_cell_alone_with_its_mismatch_scaled():
    text, before, after = satrim.merged_cell(NETLIST, "rx_frontend")
    assert (before, after) == (4, 2)
    lines = text.splitlines()
    # drain and source swapped still stand in parallel
    assert f"X0 q cka vss vss {FINGER} m=3 mult=3" in lines
    assert f"X3 q ckb vss vss {FINGER}" in lines and "C0 q vss 1f" in lines
    assert not any(line.startswith(("X1 vss", "X2 ")) for line in lines)
    assert f"X1 out in vss vss {FINGER}" in lines and lines[:4] == NETLIST.splitlines()[:4]


def test_merged_cell_without_the_cell_fails():
    with pytest.raises(SimulationError, match="no subcircuit rx_frontend"):
        satrim.merged_cell(NETLIST.replace("rx_frontend", "rx_front"), "rx_frontend")


def test_strobe_run_without_a_netlist_fails(tmp_path):
    folder = setup(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(SimulationError, match="cannot be read"):
        satrim.strobe_duty(FakeStrobeSession(strobe_waves()), folder, 13, 22)


def test_frontend_deck_drives_every_control_from_a_source(tmp_path):
    deck = satrim.frontend_deck(setup(tmp_path))
    assert "xfe dqrx cal rxon cka ckb ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 qa qb rxdq 0 rx_frontend" in deck
    for name in ["cal", "en", *(f"t{side}{bit}" for side in "ab" for bit in range(5))]:
        assert f"\nv{name} " in deck and f"\nr{name} " in deck
    assert f"rpad pad_src dqrx {satrim.PAD_OHMS}" in deck
    assert "rcka cka_src cka 50" in deck and "rckb ckb_src ckb 50" in deck


def test_strobe_deck_holds_the_mid_code_and_the_clock_pin_loads(tmp_path):
    deck = satrim.strobe_deck(setup(tmp_path), 13, 22)
    lines = deck.splitlines()
    # code 32 is code5 high and the others low
    assert "rcode5 code5 vdd 1k" in lines and "rcode0 code0 0 1k" in lines
    assert "rta0 ta0 vdd 1k" in lines and "rta1 ta1 0 1k" in lines and "rtb1 tb1 vdd 1k" in lines
    for block in ("tx_driver", "channel", "rx_tia", "rx_limiter", "rx_dline", "byte_load", "rx_frontend"):
        assert any(block in line.split() for line in lines)
    assert f"cckaother cka 0 {satrim.CKA_OTHER_LOAD:.3g}" in lines


# STROBE RUN
class FakeStrobeSession:
    """Stands for the session on the strobe deck: serves cka and ckb up to a halt or the stop."""

    def __init__(self, waves):
        self.waves, self.pause, self.stop, self.end, self.commands = waves, None, None, None, []

    def command(self, text):
        self.commands.append(text.split()[0])
        if text.startswith("tran"):
            self.stop = float(text.split()[2])
            self.end = self.pause if self.pause is not None else self.stop
        elif text.startswith("resume"):
            self.end = self.stop
        elif text.startswith("delete"):
            self.pause = None

    def pause_at(self, instant):
        self.pause = instant
        return "1"

    def vector(self, name):
        times = self.waves["time"]
        keep = times <= self.end + 1e-12
        return (times if name == "time" else self.waves[name])[keep]


def strobe_waves(cka_errors=None):
    decay = 40e-12 * 0.68 ** np.arange(22)
    times, cka = clock_of(-10.4e-12 + decay if cka_errors is None else cka_errors, stop=23e-9)
    _, ckb = clock_of(26.8e-12 + 1.5 * decay, first=0.95e-9, stop=23e-9)
    return {"time": times, "cka": cka, "ckb": ckb}


def test_strobe_run_halts_after_the_fit_window_when_the_fits_hold(tmp_path):
    session = FakeStrobeSession(strobe_waves())
    duty = satrim.strobe_duty(session, setup(tmp_path), 13, 22)
    assert duty["a"] == pytest.approx(-10.4e-12, abs=0.02e-12)
    assert duty["b"] == pytest.approx(26.8e-12, abs=0.02e-12)
    assert "resume" not in session.commands
    assert session.end < satrim.STROBE_SETTLE
    merged = tmp_path / "strobe_cells.spice"
    assert f'.include "{merged}"' in (tmp_path / "strobe.sp").read_text()
    assert "m=3 mult=3" in merged.read_text() and (tmp_path / "cells.spice").read_text() == NETLIST


def test_strobe_run_goes_on_to_the_late_window_when_a_fit_misses(tmp_path):
    # cka's cycles alternate by 0.4 ps about the decay, which no single decay fits
    errors = -10.4e-12 + 40e-12 * 0.68 ** np.arange(22) + 0.2e-12 * (-1) ** np.arange(22)
    waves = strobe_waves(errors)
    session = FakeStrobeSession(waves)
    duty = satrim.strobe_duty(session, setup(tmp_path), 13, 22)
    assert "resume" in session.commands
    window = (satrim.STROBE_SETTLE, satrim.STROBE_SETTLE + satrim.STROBE_CYCLES * satrim.PERIOD)
    for side in "ab":
        assert duty[side] == pytest.approx(satrim.duty_error(waves["time"], waves[f"ck{side}"], VDD / 2, window))
    assert duty["a"] == pytest.approx(-10.4e-12, abs=0.25e-12)


# NGSPICE SESSION
def test_error_lines_catch_errors_and_pass_warnings():
    lines = ["stderr Warning: Cdscd = -0.0005 is negative.", "stderr Error: no such vector w",
             "doAnalyses: TRAN:  Timestep too small; time = 1e-9", "Note: Starting dynamic gmin stepping"]
    assert satrim.error_lines(lines) == lines[1:3]


def test_missing_library_fails(tmp_path):
    with pytest.raises(SimulationError):
        satrim.Session(tmp_path / "log", library="libnokit_spice.so")


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    folder = tmp_path_factory.mktemp("session")
    (folder / "rc.sp").write_text("* rc\nv1 a 0 dc 1\nr1 a b 1k\nc1 b 0 1p\n.end\n")
    one = satrim.Session(folder / "session.log")
    one.command(f"source {folder / 'rc.sp'}")
    yield one
    one.close()


def test_session_runs_alters_and_reads_vectors(session):
    session.command("tran 10p 5n")
    assert session.vector("b")[-1] == pytest.approx(1.0, rel=1e-2)
    session.command("alter v1 dc = 0.5")
    session.command("destroy all")
    session.command("tran 10p 5n")
    assert session.vector("b")[-1] == pytest.approx(0.5, rel=1e-2)
    session.command("destroy all")
    session.command("op")
    assert session.vector("b", least=1) == pytest.approx([0.5])
    with pytest.raises(SimulationError):
        session.vector("b")


def test_session_halts_and_resumes_to_the_same_run(session, tmp_path):
    (tmp_path / "pulse.sp").write_text("* pulse\nv1 a 0 pulse(0 1 1n 40p 40p 0.5n 1n)\nr1 a b 1k\nc1 b 0 0.1p\n.end\n")
    session.command(f"source {tmp_path / 'pulse.sp'}")
    session.command("tran 2p 6n 0 20p")
    times, whole = session.vector("time"), session.vector("b")
    session.command("destroy all")
    number = session.pause_at(2.5e-9)
    session.command("tran 2p 6n 0 20p")
    assert 2.5e-9 < session.vector("time")[-1] < 2.55e-9
    session.command(f"delete {number}")
    session.command("resume")
    assert session.vector("time")[-1] == pytest.approx(6e-9)
    # the halt restarts the step control, so the runs agree within the solver's tolerance only
    assert np.interp(times, session.vector("time"), session.vector("b")) == pytest.approx(whole, abs=1e-4)


def test_session_fails_on_a_bad_command_or_vector(session):
    with pytest.raises(SimulationError):
        session.command("alter vnone dc = 1")
    with pytest.raises(SimulationError):
        session.command("nosuchcommand")
    with pytest.raises(SimulationError):
        session.vector("nonode")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert satrim.main([]) == 1


# TABLE OF SAMPLES
GOOD_LOG = "\n".join(["calibration step: trims 16 16, ones 16 0 of 16", "trim_a = 17", "trim_b = 15", "cal_fail = 0",
                      "residual_a_mv = -3.250", "residual_b_mv = -14.847", "residual_mv = 14.847",
                      "hysteresis_a_mv = 0.8", "hysteresis_b_mv = 0.6", "duty_error_a_ps = -9.55",
                      "duty_error_b_ps = 23.94", "duty_error_ps = 23.94", "cpu_seconds = 41.7"]) + "\n"


def sample_folder(root, number, log=GOOD_LOG, seed=None):
    folder = root / f"tt_25C_1v80_sample_{number}"
    folder.mkdir()
    (folder / "header.spice").write_text(f"* tt\n.option seed={seed or number} reltol=1e-3\n.temp 25\n")
    if log is not None:
        (folder / "command.log").write_text(log)
    return folder


def test_sample_row_known_answer(tmp_path):
    row = satrimrun.read_sample(sample_folder(tmp_path, 7, seed=7))
    assert (row["sample"], row["seed"], row["trim_a"], row["trim_b"]) == (7, 7, 17, 15)
    assert row["residual_mv"] == pytest.approx(14.847)
    assert row["duty_error_b_ps"] == pytest.approx(23.94)


@pytest.mark.parametrize("log, reason", [
    (None, "no command log"),
    (GOOD_LOG.replace("residual_mv = 14.847\n", ""), "no residual_mv"),
    (GOOD_LOG.replace("trim_a = 17", "trim_a = seventeen"), "not a number"),
    (GOOD_LOG + "residual_mv = 1.0\n", "twice"),
    (GOOD_LOG.replace("residual_mv = 14.847", "residual_mv = nan"), "nan"),
    ("satrim failed: SA a after a low decision never flipped\n", "never flipped"),
])
def test_missing_or_garbled_sample_fails(tmp_path, log, reason):
    row = satrimrun.read_sample(sample_folder(tmp_path, 1, log))
    assert reason in row["failure"]


def test_header_without_one_seed_fails(tmp_path):
    folder = sample_folder(tmp_path, 2)
    (folder / "header.spice").write_text("* tt\n.temp 25\n")
    assert "seed" in satrimrun.read_sample(folder)["failure"]


def test_samples_without_a_folder_are_failures(tmp_path):
    sample_folder(tmp_path, 1)
    sample_folder(tmp_path, 3)
    rows = satrimrun.sample_rows(tmp_path, 3)
    assert [row["sample"] for row in rows] == [1, 2, 3]
    assert rows[1]["failure"] == "no run folder"
    assert "failure" not in rows[0] and "failure" not in rows[2]


def test_statistics_worst_by_magnitude_in_both_orders():
    assert satrimrun.statistics([3.0, -14.0, 9.0])[0] == -14.0
    assert satrimrun.statistics([9.0, -14.0, 3.0])[0] == -14.0
    worst, mean, sigma = satrimrun.statistics([2.0, 4.0])
    assert (worst, mean) == (4.0, 3.0)
    assert sigma == pytest.approx(np.sqrt(2.0))
    with pytest.raises(satrimrun.RunError):
        satrimrun.statistics([])


def test_table_counts_failures_and_misses(tmp_path):
    sample_folder(tmp_path, 1)
    sample_folder(tmp_path, 2, GOOD_LOG.replace("residual_mv = 14.847", "residual_mv = 4.0"))
    sample_folder(tmp_path, 3, None)
    text, failures, misses = satrimrun.table(satrimrun.sample_rows(tmp_path, 4), 12.0)
    assert (failures, misses) == (2, 1)
    assert "| 1 | 1 | 17 | 15 | 0 |" in text and text.count("| miss |") == 1 and text.count("| pass |") == 1
    assert "failed: no command log" in text and "failed: no run folder" in text
    assert "| residual_mv | 14.85 | 9.42 |" in text


def test_limit_comes_from_the_locked_row():
    assert satrimrun.row_limit(satrimrun.CONFIG) == 12.0


def test_netlist_follows_the_layout_key(tmp_path, monkeypatch):
    monkeypatch.setattr(satrimrun, "ROOT", tmp_path)
    (tmp_path / "plain.toml").write_text('[library]\ncells = ["rx_frontend"]\nschematic = "spice/{cell}.sp"\n')
    (tmp_path / "drawn.toml").write_text('[library]\ncells = ["rx_frontend"]\n\n[[cell]]\nname = "rx_frontend"\nlayout = "x.gds"\n')
    assert satrimrun.netlist_of("plain.toml") == "schematic"
    assert satrimrun.netlist_of("drawn.toml") == "extracted"
