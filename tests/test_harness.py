import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from batwire import harness

ROOT = Path(__file__).resolve().parent.parent
SYNTHETIC = ROOT / "tests" / "cases" / "model_synthetic.json"
UI = harness.FULL_UI
WORD = harness.WORD_UI * UI
PATH_DELAY = 2.0e-9         # fake strobe path at code 0
CODE_STEP = 10e-12


def packed(value, width):
    return sum(value << (width * bit) for bit in range(harness.BITS))


class FakeSampler:
    """cka rises at (2p + 0.5) UI + 2 ns + 10 ps a code, and decisions from a table of periods."""

    def __init__(self, decide_a=lambda period: 0, decide_b=lambda period: 0):
        self.decide_a = decide_a
        self.decide_b = decide_b

    def entries(self, bits, periods, side):
        return (2 * np.asarray(periods) + 0.5 + side) * UI

    def edges(self, bits, periods, codes, halves, side):
        return (2 * np.asarray(periods) + 0.5 + side) * UI + PATH_DELAY + CODE_STEP * np.asarray(codes)

    def edges_both(self, bits, periods, codes, halves):
        return self.edges(bits, periods, codes, halves, 0), self.edges(bits, periods, codes, halves, 1)

    def decide(self, bits, times, sides, trims, cals):
        out = []
        for time, side in zip(times, sides):
            period = int(round((time - PATH_DELAY - (0.5 + side) * UI) / (2 * UI)))
            out.append(self.decide_b(period) if side else self.decide_a(period))
        return np.array(out)


class FakeLink:
    """A strobe that toggles from `start` on, a front end that settles in `settle`, and a delay line
    that loses the given share of the edges at each code with half set at 2 Gb/s."""

    def __init__(self, start=-np.inf, settle=0.0, lost=None):
        self.start = start
        self.corner = SimpleNamespace(wake_settle=settle, half_fast_lost=np.zeros(64) if lost is None else np.asarray(lost))

    def strobe_at(self, times):
        return np.asarray(times) >= self.start


def receiver(sampler, release=0.0, rule=None, link=None):
    rx = harness.Receiver(rule=rule)
    rx.control(-1.0, "fe_en", 1)
    rx.control(-1.0, "div_rst", 1)
    rx.start_link(link or FakeLink(), 0.0, UI, sampler=sampler)
    rx.control(release, "div_rst", 0)
    return rx


def run(rx, batches, start=0.0):
    """Absolute times of every wclk rise and fall, and (write time, word) of bit 0."""
    rises, falls, words = [], [], []
    now = start
    for _ in range(batches):
        batch = rx.batch(now, WORD)
        rises += [now + delay for delay in batch.rises[0]]
        falls += [now + delay for delay in batch.falls[0]]
        words += [(now + delay, word) for delay, word in batch.words[0]]
        now += WORD
    return rises, falls, words


# WORD PACKING
def test_pack_word_puts_the_first_sa_a_decision_in_d0():
    assert harness.pack_word([1, 0, 0, 0], [0, 0, 0, 0]) == 0x01
    assert harness.pack_word([0, 0, 0, 0], [1, 0, 0, 0]) == 0x02
    assert harness.pack_word([0, 0, 0, 1], [0, 0, 0, 0]) == 0x40
    assert harness.pack_word([0, 0, 0, 0], [0, 0, 0, 1]) == 0x80


def test_word_bits_unpacks_each_bit_with_its_first_bit_low():
    vector = (0x81 << 8 * 3) | 0x02
    bits = harness.word_bits(vector)
    assert bits.shape == (16, 8)
    assert list(bits[0]) == [0, 1, 0, 0, 0, 0, 0, 0]
    assert list(bits[3]) == [1, 0, 0, 0, 0, 0, 0, 1]
    assert bits[1].sum() == 0


# DIVIDER AND WORDS
def test_first_wclk_edge_is_the_first_cka_rise_a_nanosecond_after_release():
    # cka rises at p + 2.25 ns; release at 2.5 ns leaves 3.25 ns too early and 4.25 ns the first edge
    rx = receiver(FakeSampler(), release=2.5e-9)
    rises, falls, _ = run(rx, 8)
    assert rises[0] == pytest.approx(4.25e-9)
    assert np.diff(rises) == pytest.approx(np.full(len(rises) - 1, 4e-9))
    assert np.array(falls) - np.array(rises) == pytest.approx(np.full(len(rises), 4 * UI))


def test_word_holds_the_four_periods_before_its_edge():
    # Decisions: SA a is 1 in periods divisible by 3, SA b in periods divisible by 5.
    sampler = FakeSampler(lambda p: int(p % 3 == 0), lambda p: int(p % 5 == 0))
    rx = receiver(sampler, release=0.0)
    rises, _, words = run(rx, 8)
    # Edges at periods 0, 4, 8, 12; the word of edge 12 (rise 14.25 ns) holds periods 8 to 11:
    # SA a 1 at period 9 (d2), SA b 1 at period 10 (d5).
    assert rises[3] == pytest.approx(14.25e-9)
    assert words[3][1] == (1 << 2) | (1 << 5)
    # periods 12 to 15: SA a at 12 and 15 (d0, d6), SA b at 15 (d7)
    assert words[4][1] == (1 << 0) | (1 << 6) | (1 << 7)


def test_word_changes_between_its_edge_and_the_next():
    rx = receiver(FakeSampler(), release=0.0)
    rises, _, words = run(rx, 12)
    for k, (time, _) in enumerate(words[:-1]):
        assert rises[k] + 2 * UI <= time + 1e-15
        assert time < rises[k + 1]


def test_divider_held_while_div_rst_is_high():
    rx = receiver(FakeSampler(), release=100e-9)
    rises, _, words = run(rx, 40)
    assert rises and min(rises) > 101e-9
    assert all(time > 101e-9 for time, _ in words)


def test_no_strobe_stops_every_wclk():
    rx = receiver(FakeSampler())
    rx.strobe = False
    batch_rises = [rx.batch(k * WORD, WORD).rises for k in range(10)]
    assert not any(any(rises) for rises in batch_rises)


def counted_edges(share, code=10, half=1):
    lost = np.zeros(64)
    lost[10] = share
    rx = receiver(FakeSampler(), link=FakeLink(lost=lost))
    rx.control(0.0, "dly_code", packed(code, 6))
    rx.control(0.0, "dly_half", packed(half, 1))
    run(rx, 10)
    return rx.state[0].count


@pytest.mark.parametrize("share", [1.0, 0.5, 0.25])
def test_half_at_2g_loses_the_share_of_edges_at_its_code(share):
    every = counted_edges(0.0)
    assert every > 30
    assert counted_edges(share) == pytest.approx((1 - share) * every, abs=1)
    assert counted_edges(share, half=0) == every
    assert counted_edges(share, code=11) == every


def test_half_passes_every_edge_at_1g():
    lost = np.ones(64)
    rx = harness.Receiver()
    rx.control(-1.0, "fe_en", 1)
    rx.control(-1.0, "div_rst", 1)
    rx.start_link(FakeLink(lost=lost), 0.0, 2 * UI, sampler=FakeSampler())
    rx.control(0.0, "div_rst", 0)
    rx.control(0.0, "dly_code", packed(20, 6))
    rx.control(0.0, "dly_half", packed(1, 1))
    run(rx, 10)
    assert rx.state[0].count > 10


# LATENCY OF A CODE CHANGE
def test_code_change_reaches_the_first_word_after_its_entry():
    rule = lambda bits, sides, times, codes, decisions: (codes == 10).astype(int)
    rx = receiver(FakeSampler(), release=0.0, rule=rule)
    change = 20.1e-9            # DQS driver edges at p + 0.25 ns, so period 20 is the first new one
    rx.control(change, "dly_code", packed(10, 6))
    rises, _, words = run(rx, 12)
    # wclk edges at periods 0, 4, ...: the word of the edge at period 24 holds periods 20 to 23
    assert words[5][1] == 0x00              # periods 16 to 19
    assert words[6][1] == 0xFF
    assert rises[6] == pytest.approx(26.25e-9 + 10 * CODE_STEP)
    # captured at the next wclk edge, 2.5 word clocks and 250 ps after the change
    capture = rises[7]
    assert (capture - change) / WORD == pytest.approx(2.5 + (0.15e-9 + 10 * CODE_STEP) / WORD)


def test_trim_change_acts_on_decisions_after_it():
    seen = []

    class TrimSampler(FakeSampler):
        def decide(self, bits, times, sides, trims, cals):
            seen.extend(zip(times, sides, trims))
            return np.zeros(len(times), dtype=int)
    rx = receiver(TrimSampler(), release=0.0)
    rx.control(10.0e-9, "trim_a", packed(20, 5))
    run(rx, 8)
    for time, side, trim in seen:
        if side == 0:
            assert trim == (20 if time >= 10.0e-9 else 0)


# TRAINING TIME
def test_training_time_counts_from_reset_release_to_the_second_done():
    assert harness.training_time(0.5e-6, [8.0e-6, 21.0e-6]) == pytest.approx(20.5)


@pytest.mark.parametrize("done", [[8e-6], [21e-6, 8e-6], [8e-6, None], [0.1e-6, 5e-6]])
def test_training_time_refuses_missing_or_disordered_times(done):
    with pytest.raises(harness.HarnessError):
        harness.training_time(0.5e-6, done)


# REGISTER FIELDS
def test_status_fields():
    value = 1 | (0 << 1) | (7 << 4) | (5 << 8) | (12 << 12) | (1 << 16) | (1 << 17)
    status = harness.decode_status(value)
    assert status == {"done": 1, "fail": 0, "step": 7, "fail_code": 5, "failing_bit": 12, "side": 1, "clipped": 1}


def test_codes_fields():
    value = 37 | (1 << 6) | (3 << 7) | (29 << 12) | (5 << 17) | (2 << 20) | (1 << 22)
    assert harness.decode_codes(value) == {"code": 37, "half": 1, "trim_a": 3, "trim_b": 29, "slip": 5,
                                           "fifo_offset": 2, "clipped": 1}


# PLAYER VECTORS
def test_player_vectors_place_each_event_in_its_bit_and_slot():
    batch = harness.Batch()
    batch.rises[3] = [1.0e-9, 3.5e-9]
    batch.falls[3] = [3.0e-9, 5.5e-9]
    batch.words[15] = [(1.234e-9, 0xA5)]
    vectors = harness.player_vectors(batch)
    assert vectors["rise_en"] == (1 << 6) | (1 << 7)
    assert vectors["rise_ps"] >> (16 * 7) & 0xFFFF == 3500
    assert vectors["fall_ps"] >> (16 * 6) & 0xFFFF == 3000
    assert vectors["word_en"] == 1 << 30
    assert vectors["word_ps"] >> (16 * 30) & 0xFFFF == 1234
    assert vectors["words"] >> (8 * 30) & 0xFF == 0xA5


def test_player_vectors_refuse_a_third_edge_or_a_negative_delay():
    batch = harness.Batch()
    batch.rises[0] = [1e-9, 2e-9, 3e-9]
    with pytest.raises(harness.HarnessError):
        harness.player_vectors(batch)
    batch = harness.Batch()
    batch.words[0] = [(-1e-12, 1)]
    with pytest.raises(harness.HarnessError):
        harness.player_vectors(batch)


# CONTROL HISTORY
def test_history_takes_a_change_at_its_own_time():
    history = harness.History(np.array([0, 0]))
    history.set(5e-9, np.array([3, 4]))
    assert list(history.at(4.999e-9)) == [0, 0]
    assert list(history.at(5e-9)) == [3, 4]
    assert history.at_many([1e-9, 6e-9]).tolist() == [[0, 0], [3, 4]]
    with pytest.raises(harness.HarnessError):
        history.set(4e-9, np.array([1, 1]))


# USER DATA ALIGNMENT
def test_aligned_lag_finds_one_lag_for_every_bit():
    rng = np.random.default_rng(1)
    sent = [list(rng.integers(0, 256, 200)) for _ in range(16)]
    received = [stream[37:37 + 40] for stream in sent]
    assert harness.aligned_lag(sent, received) == 37


def test_aligned_lag_refuses_one_bit_a_word_late():
    rng = np.random.default_rng(2)
    sent = [list(rng.integers(0, 256, 200)) for _ in range(16)]
    received = [stream[37:37 + 40] for stream in sent]
    received[6] = sent[6][38:38 + 40]
    assert harness.aligned_lag(sent, received) is None
    assert harness.aligned_lag(sent, [[] for _ in range(16)]) is None


# RESULTS FILE
def test_result_round_trip(tmp_path):
    path = tmp_path / "result.json"
    record = {"case": "x", "passed": False, "checks": [{"name": "a", "passed": True}, {"name": "b", "passed": False}]}
    harness.write_result(path, record)
    assert harness.read_result(path)["checks"][1]["name"] == "b"


@pytest.mark.parametrize("text", [
    "",
    "{\"case\": \"x\", \"passed\": tru",
    json.dumps({"case": "x", "checks": []}),
    json.dumps({"case": "x", "passed": True, "checks": [{"name": "a", "passed": False}]}),
    json.dumps({"case": "x", "passed": True, "checks": []}),
    json.dumps({"case": "x", "passed": True, "checks": [{"passed": True}]}),
])
def test_result_garbled_or_inconsistent_fails(tmp_path, text):
    path = tmp_path / "result.json"
    path.write_text(text)
    with pytest.raises(harness.HarnessError):
        harness.read_result(path)


def test_result_missing_fails(tmp_path):
    with pytest.raises(harness.HarnessError):
        harness.read_result(tmp_path / "none.json")


# SAMPLER AGAINST THE MODEL
@pytest.fixture(scope="module")
def link():
    model = pytest.importorskip("batwire.model")
    corner = model.load_corner(SYNTHETIC)
    skews = model.draw_skews(4)
    offsets_a, offsets_b = model.draw_offsets(6, sigma=10e-3)
    link = model.Link(corner, UI, skews, offsets_a, offsets_b, seed=1)
    link.append_bits(np.random.default_rng(3).integers(0, 2, (16, 2000)))
    return link


def test_sampler_edges_and_entries_follow_the_model(link):
    sampler = harness.Sampler(link)
    bits, periods = np.array([2, 7, 7]), np.array([30, 31, 36])
    codes, halves = np.array([5, 60, 12]), np.array([0, 1, 0])
    for side in (0, 1):
        ours = sampler.edges(bits, periods, codes, halves, side)
        entries = sampler.entries(bits, periods, side)
        for k in range(3):
            theirs = link.cka_edges(int(bits[k]), int(periods[k]), 1, int(codes[k]), int(halves[k]))[side][0]
            assert ours[k] == pytest.approx(theirs, abs=1e-15)
            assert entries[k] == pytest.approx(link.dline_entry(int(bits[k]), int(periods[k]), 1)[side][0], abs=1e-15)


def test_sampler_decisions_follow_the_model_bit_by_bit(link):
    rng = np.random.default_rng(8)
    count = 300
    bits = rng.integers(0, 16, count)
    times = rng.uniform(20e-9, 900e-9, count)
    sides = rng.integers(0, 2, count)
    trims = rng.integers(0, 32, count)
    cals = rng.random(count) < 0.2
    ours = harness.Sampler(link).decide(bits, times, sides, trims, cals)
    theirs = [link.decide(int(b), [t], "ab"[s], int(trim), cal=bool(c))[0]
              for b, t, s, trim, c in zip(bits, times, sides, trims, cals)]
    assert ours.tolist() == [int(x) for x in theirs]
    assert 0.2 < ours.mean() < 0.8


def test_bit_lags_and_errors_name_the_bit_that_is_off():
    rng = np.random.default_rng(4)
    sent = [list(rng.integers(0, 256, 100)) for _ in range(16)]
    received = [stream[20:40] for stream in sent]
    received[3] = sent[3][21:41]
    received[9] = list(received[9])
    received[9][5] ^= 0x81
    lags = harness.bit_lags(sent, received)
    assert lags[3] == 21 and lags[0] == 20 and lags[9] is None
    errors = harness.bit_errors(sent, received, 20)
    assert errors[9] == 2 and errors[0] == 0 and errors[3] > 0


def test_front_end_off_stops_wclk_until_it_is_on_again():
    rx = receiver(FakeSampler(), release=0.0)
    rx.control(40e-9, "fe_en", 0)
    rx.control(80e-9, "fe_en", 1)
    rises, _, _ = run(rx, 30)
    # a batch at or after 40 ns schedules nothing until the batch at 80 ns
    assert not [t for t in rises if 45e-9 < t < 80e-9]
    assert [t for t in rises if t > 80e-9]


# IDLE, WAKE AND SWITCH
COMMAND = 100e-9


def wake_logs(first_user=0, stray=0, order=None):
    """TX words: user words 1 to 4, two parked words, a preamble of 8, then user words 101 to 112 every 4 ns.
    rx_data: user words 1 to 4 before the command, and from 180 ns on the stray words then user words from
    first_user on, in `order` if given."""
    tx = [(4e-9 * k, word, True, True) for k, word in enumerate(range(1, 5))]
    tx += [(20e-9, 0, False, False), (24e-9, 0, False, False)]
    tx += [(28e-9 + 4e-9 * k, 0, False, True) for k in range(8)]
    after = list(range(101, 113))
    tx += [(60e-9 + 4e-9 * k, word, True, True) for k, word in enumerate(after)]
    rx = [(40e-9 + 4e-9 * k, True, word) for k, word in enumerate(range(1, 5))]
    rx += [(COMMAND + 4e-9 * k, False, 0) for k in range(20)]
    shown = [0xDEAD] * stray + (order or after[first_user:])
    rx += [(180e-9 + 4e-9 * k, True, word) for k, word in enumerate(shown)]
    return tx, rx


def test_wake_count_is_in_word_clocks_from_the_command():
    tx, rx = wake_logs()
    count = harness.wake_count(tx, rx, COMMAND, 4e-9)
    assert count == {"word_clocks": pytest.approx(20.0), "skipped": 0, "stray": 0, "stray_at": []}
    assert harness.wake_count(tx, rx, COMMAND, 8e-9)["word_clocks"] == pytest.approx(10.0)


def test_wake_count_names_skipped_and_stray_words():
    tx, rx = wake_logs(first_user=2, stray=1)
    count = harness.wake_count(tx, rx, COMMAND, 4e-9)
    assert count["skipped"] == 2 and count["stray"] == 1
    assert count["word_clocks"] == pytest.approx(21.0)


def test_wake_count_needs_the_words_in_the_order_sent():
    swapped = list(range(101, 113))
    swapped[3], swapped[4] = swapped[4], swapped[3]
    tx, rx = wake_logs(order=swapped)
    assert harness.wake_count(tx, rx, COMMAND, 4e-9) is None
    tx, rx = wake_logs(order=[101, 102, 103])
    assert harness.wake_count(tx, rx, COMMAND, 4e-9) is None


def test_wake_count_fails_on_missing_or_garbled_logs():
    tx, rx = wake_logs()
    with pytest.raises(harness.HarnessError):
        harness.wake_count([], rx, COMMAND, 4e-9)
    with pytest.raises(harness.HarnessError):
        harness.wake_count(tx, None, COMMAND, 4e-9)
    with pytest.raises(harness.HarnessError):
        harness.wake_count(tx, rx, COMMAND, 0.0)
    with pytest.raises(harness.HarnessError, match="parked"):
        harness.wake_count([entry[:3] + (True,) for entry in tx], rx, COMMAND, 4e-9)


def test_words_lost_counts_user_words_sent_before_the_command_alone():
    tx = [(4e-9 * k, word, True, True) for k, word in enumerate((11, 12, 13, 14, 15, 16))]
    tx.insert(3, (11e-9, 0, False, True))
    rx = [(50e-9, True, 11), (54e-9, True, 12), (58e-9, True, 0), (62e-9, False, 13), (66e-9, True, 15)]
    assert harness.words_lost(tx, rx, 14e-9) == 2        # 13 invalid, 14 never; 15 and 16 come after
    assert harness.words_lost(tx, rx, 100e-9) == 3
    assert harness.words_lost(tx, rx, 0.0) == 0
    with pytest.raises(harness.HarnessError):
        harness.words_lost(tx, None, 14e-9)


def test_repeated_words_count_each_extra_delivery():
    tx = [(0.0, 21, True, True), (4e-9, 22, True, True), (8e-9, 0, False, True)]
    rx = [(1e-8, True, 21), (2e-8, True, 22), (3e-8, True, 22), (4e-8, True, 0), (5e-8, True, 0), (6e-8, False, 21)]
    assert harness.repeated_words(tx, rx) == 1
    with pytest.raises(harness.HarnessError):
        harness.repeated_words([], rx)


def test_hold_stops_cka_and_a_parked_strobe_makes_none():
    # The strobe runs from 60 ns at the driver (period 60, cka at 62.25 ns), and hold keeps cka
    # still until 100 ns (period 98, cka at 100.25 ns). Each first edge starts the divider.
    rx = receiver(FakeSampler(), release=0.0, link=FakeLink(start=60e-9))
    rises, _, _ = run(rx, 40)
    assert min(rises) == pytest.approx(62.25e-9, abs=1e-13)

    rx = receiver(FakeSampler(), release=0.0, link=FakeLink(start=60e-9))
    rx.control(-1.0, "hold", 1)
    rx.control(100e-9, "hold", 0)
    rises, _, _ = run(rx, 40)
    assert min(rises) == pytest.approx(100.25e-9, abs=1e-13)


def test_decisions_before_the_front_end_settles_are_random():
    rx = receiver(FakeSampler(decide_a=lambda period: 1, decide_b=lambda period: 1), release=0.0,
                  link=FakeLink(settle=60e-9))
    rx.control(0.0, "fe_en", 0)
    rx.control(1e-9, "fe_en", 1)
    _, _, words = run(rx, 40)
    early = [word for time, word in words if time < 60e-9]
    late = [word for time, word in words if time > 80e-9]
    assert late and all(word == 0xFF for word in late)
    assert early and any(word != 0xFF for word in early)
    assert rx.unsettled_decisions > 0


def test_hold_lead_is_from_the_fall_of_hold_to_the_first_dqs_edge():
    bench = harness.Harness(None, None)
    bench.receiver.control(1e-9, "hold", 1)
    bench.receiver.control(10e-9, "hold", 0)
    bench.receiver.base = 5e-9
    bench.link = SimpleNamespace(strobe_changes=[(-np.inf, True), (0.0, False), (20e-9, True)])
    assert bench.hold_lead() == pytest.approx((5e-9 + 20e-9 + 0.25e-9 - 10e-9) / 4e-9)
    bench.rate = 1
    assert bench.hold_lead() == pytest.approx((5e-9 + 20e-9 + 0.5e-9 - 10e-9) / 8e-9)
    bench.link = SimpleNamespace(strobe_changes=[(-np.inf, True)])
    with pytest.raises(harness.HarnessError):
        bench.hold_lead()
