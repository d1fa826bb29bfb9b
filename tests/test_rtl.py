import os
import random
import re
import shutil
import subprocess
from collections import deque
from pathlib import Path

import pytest

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from batwire import measure, rtl

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent


# SYNTHESIS IN THE BACKGROUND
# Yosys takes most of this file's time on bw_rx, so both tops are started
# when the module's first test runs and checked by the last tests.
SYNTHESIS_SECONDS = 300


@pytest.fixture(scope="module", autouse=True)
def synthesis(request, tmp_path_factory):
    wanted = any("synthesis" in item.name for item in request.session.items)
    runs = {}
    if wanted and shutil.which("yosys") is not None:
        sources = " ".join(str(path) for path in rtl.rtl_paths())
        for top in ("bw_tx", "bw_rx"):
            folder = tmp_path_factory.mktemp(f"synth_{top}")
            env = dict(os.environ, TMPDIR=str(folder))
            script = (f"read_slang {sources}; synth -top {top}; "
                      "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*; "
                      f"tee -q -o {folder / 'stat.txt'} stat")
            process = subprocess.Popen(["yosys", "-q", "-p", script], cwd=folder, env=env,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            runs[top] = (process, folder)
    yield runs
    for process, _ in runs.values():
        if process.poll() is None:
            process.kill()
            process.wait()


# SIMULATION HELPERS
@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """Icarus builds of each toplevel, made once for this module."""
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    made = {}

    def build(toplevel):
        if toplevel not in made:
            build_dir = tmp_path_factory.mktemp(toplevel)
            runner = get_runner("icarus")
            runner.build(
                sources=[str(path) for path in rtl.rtl_paths()],
                hdl_toplevel=toplevel,
                build_args=["-g2012"],
                build_dir=str(build_dir),
                always=True,
            )
            made[toplevel] = runner, build_dir
        return made[toplevel]

    return build


def run_cocotb(builds, toplevel, testcase, results_dir):
    """Run one cocotb test of this file on a built toplevel; fails on any failed test."""
    from cocotb_tools.runner import get_results

    runner, build_dir = builds(toplevel)
    results = runner.test(
        test_module="test_rtl",
        hdl_toplevel=toplevel,
        testcase=testcase,
        build_dir=str(build_dir),
        test_dir=str(TESTS),
        results_xml=str(Path(results_dir).resolve() / "results.xml"),
        extra_env={"PYTHONPATH": os.pathsep.join([str(ROOT), str(TESTS)])},
        seed=1,
    )
    total, failed = get_results(results)
    assert total == 1, f"{testcase} ran {total} tests"
    assert failed == 0, f"{testcase} failed"


def word_bits(value, bit):
    return [(value >> (8 * bit + j)) & 1 for j in range(8)]


# RESET TEST
def test_reset_leaves_no_unknown_output(tmp_path):
    assert rtl.reset_unknown_outputs(tmp_path) == 0


@pytest.mark.parametrize("line, replacement, least", [
    # Unknown words reach rx_data once training releases the FIFOs
    ("assign rx_word   = {16{8'h5C}};", "assign rx_word   = 'x;", 128 * 100),
    # Unknown user data reaches tx_word through the gearbox
    ("assign user_data = {16{16'hA55A}};", "assign user_data = 'x;", 128 * 500),
])
def test_reset_test_counts_unknown_inputs(tmp_path, line, replacement, least):
    text = (ROOT / rtl.RESET_TEST).read_text()
    assert line in text
    testbench = tmp_path / "reset_unknown.sv"
    testbench.write_text(text.replace(line, replacement))
    assert rtl.reset_unknown_outputs(tmp_path / "build", testbench=testbench) >= least


def test_reset_result_parser_rejects_missing_and_garbled_lines():
    assert rtl.parse_reset_result("noise\nreset_unknown_outputs = 12\n") == 12
    with pytest.raises(RuntimeError, match="no reset_unknown_outputs"):
        rtl.parse_reset_result("")
    with pytest.raises(RuntimeError, match="garbled"):
        rtl.parse_reset_result("reset_unknown_outputs = twelve")
    with pytest.raises(RuntimeError, match="2 reset_unknown_outputs"):
        rtl.parse_reset_result("reset_unknown_outputs = 1\nreset_unknown_outputs = 0")


def test_reset_test_fails_when_a_source_is_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl, "RTL_FILES", rtl.RTL_FILES + ["rtl/bw_missing.sv"])
    with pytest.raises(RuntimeError, match="missing"):
        rtl.reset_unknown_outputs(tmp_path)


def test_reset_test_fails_when_the_compile_fails(tmp_path):
    testbench = tmp_path / "broken.sv"
    testbench.write_text("module broken; initial begin $display(\"reset_unknown_outputs = 0\") end endmodule\n")
    with pytest.raises(RuntimeError, match="iverilog failed"):
        rtl.reset_unknown_outputs(tmp_path / "build", testbench=testbench)


# TX WORDS
@cocotb.test()
async def tx_words(dut):
    cocotb.start_soon(Clock(dut.tx_clk, 4, unit="ns").start())
    dut.rst_n.value = 0
    dut.sb_mode.value = 1
    dut.user_data.value = 0
    dut.tx_uclk.value = 0

    async def user_clock():
        while True:
            await RisingEdge(dut.tx_clk)
            dut.tx_uclk.value = 1
            await RisingEdge(dut.tx_clk)
            dut.tx_uclk.value = 0

    cocotb.start_soon(user_clock())
    await ClockCycles(dut.tx_clk, 4)
    await FallingEdge(dut.tx_clk)
    dut.rst_n.value = 1

    # PRBS7 from each bit's own seed, from the second word after release
    words = []
    for _ in range(40):
        await FallingEdge(dut.tx_clk)
        words.append(int(dut.tx_word.value))
    for bit, seed in enumerate(rtl.PRBS_SEEDS):
        stream = [value for word in words[1:] for value in word_bits(word, bit)]
        assert stream == measure.prbs7(len(stream), seed), f"DQ bit {bit}"
    assert len(set(rtl.PRBS_SEEDS)) == 16

    # Gearbox: low byte first, user words in order
    user_words = []
    sent = []
    rng = random.Random(3)
    dut.sb_mode.value = 0
    for _ in range(24):
        await RisingEdge(dut.tx_clk)
        if int(dut.tx_uclk.value) == 0:
            word = rng.getrandbits(256)
            dut.user_data.value = word
            user_words.append(word)
        await FallingEdge(dut.tx_clk)
        sent.append((int(dut.tx_uclk.value), int(dut.tx_word.value)))

    expected = []
    for word in user_words:
        expected.append([(word >> (16 * bit)) & 0xFF for bit in range(16)])
        expected.append([(word >> (16 * bit + 8)) & 0xFF for bit in range(16)])
    received = [[(value >> (8 * bit)) & 0xFF for bit in range(16)] for _, value in sent]
    start = received.index(expected[2])
    assert received[start:start + 20] == expected[2:22]
    low_phase = sent[start][0]

    # Framing: four words in order, word 0 where a user word's low byte goes
    dut.sb_mode.value = 2
    await ClockCycles(dut.tx_clk, 3)
    frames = []
    for _ in range(16):
        await FallingEdge(dut.tx_clk)
        frames.append((int(dut.tx_uclk.value), int(dut.tx_word.value)))
    pattern = [(rtl.FRAME_PATTERN >> (8 * k)) & 0xFF for k in range(4)]
    for _, value in frames:
        assert all((value >> (8 * bit)) & 0xFF == value & 0xFF for bit in range(16))
    first = [value & 0xFF for _, value in frames].index(pattern[0])
    assert [value & 0xFF for _, value in frames[first:first + 12]] == pattern * 3
    assert frames[first][0] == low_phase

    dut.sb_mode.value = 3
    await ClockCycles(dut.tx_clk, 3)
    await FallingEdge(dut.tx_clk)
    assert int(dut.tx_word.value) == 0


def test_tx_prbs_gearbox_and_framing(builds, tmp_path):
    run_cocotb(builds, "bw_tx", "tx_words", tmp_path)


# TX PARK AND PREAMBLE
async def tx_states(dut, mode, count):
    """(word, dqs_en, user_valid, parked) of every DQ bit's word 0 byte over count words after a mode change."""
    dut.sb_mode.value = mode
    states = []
    for _ in range(count):
        await FallingEdge(dut.tx_clk)
        word = int(dut.tx_word.value)
        assert all((word >> (8 * bit)) & 0xFF == word & 0xFF for bit in range(16)) or int(dut.user_valid.value)
        states.append((word & 0xFF, int(dut.dqs_en.value), int(dut.user_valid.value), int(dut.parked.value)))
    return states


@cocotb.test()
async def tx_park_and_preamble(dut):
    cocotb.start_soon(Clock(dut.tx_clk, 4, unit="ns").start())
    cocotb.start_soon(Clock(dut.tx_uclk, 8, unit="ns").start())
    dut.rst_n.value = 0
    dut.sb_mode.value = 0
    dut.user_data.value = (1 << 256) - 1
    await ClockCycles(dut.tx_clk, 4)
    await FallingEdge(dut.tx_clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.tx_clk, 4)
    await FallingEdge(dut.tx_clk)

    # Idle: postamble of zeros with the strobe, then DQS parked, and parked after two words
    states = await tx_states(dut, 4, 12)
    assert states[0][:3] == (0, 1, 0), states
    assert [s[1] for s in states].index(0) == rtl.POSTAMBLE_WORDS
    assert [s[0] for s in states] == [0] * 12
    parked = [s[3] for s in states]
    assert parked.index(1) == rtl.POSTAMBLE_WORDS + 2 and all(parked[rtl.POSTAMBLE_WORDS + 2:])

    # Wake: eight words of strobe ending in the wake word, then user data
    states = await tx_states(dut, 5, 12)
    first = [s[1] for s in states].index(1)
    preamble = states[first:first + rtl.PREAMBLE_WORDS]
    assert [s[0] for s in preamble] == [0] * (rtl.PREAMBLE_WORDS - 1) + [rtl.WAKE_WORD]
    assert not any(s[2] or s[3] for s in preamble)
    assert states[first + rtl.PREAMBLE_WORDS][:3] == (0xFF, 1, 1)
    assert first == 0

    # The mode back to user data changes nothing, and a switch parks then wakes by itself
    states = await tx_states(dut, 0, 3)
    assert all(s[:3] == (0xFF, 1, 1) for s in states)
    states = await tx_states(dut, 6, 32)
    strobe = [s[1] for s in states]
    off = strobe.index(0)
    assert off == rtl.POSTAMBLE_WORDS
    back = strobe.index(1, off)
    assert back - off == rtl.SWITCH_PARK_WORDS
    assert states[back + rtl.PREAMBLE_WORDS - 1][0] == rtl.WAKE_WORD
    assert states[back + rtl.PREAMBLE_WORDS][2] == 1
    assert all(strobe[back:])

    # A training start (DQ low) during the postamble runs DQS again once parked
    await tx_states(dut, 0, 2)
    states = await tx_states(dut, 4, 2)
    states += await tx_states(dut, 3, 12)
    strobe = [s[1] for s in states]
    off = strobe.index(0)
    assert off == rtl.POSTAMBLE_WORDS and all(strobe[off + 1:])


def test_tx_parks_and_sends_the_preamble(builds, tmp_path):
    run_cocotb(builds, "bw_tx", "tx_park_and_preamble", tmp_path)


def test_frame_pattern_rotations_are_distinct():
    pattern = [(rtl.FRAME_PATTERN >> k) & 1 for k in range(32)]
    windows = {tuple((pattern * 2)[k:k + 8]) for k in range(32)}
    assert len(windows) == 32


# CHECKER
async def start_word_path(dut):
    cocotb.start_soon(Clock(dut.rclk, 4, unit="ns").start())
    await Timer(1.3, unit="ns")
    cocotb.start_soon(Clock(dut.wclk, 4, unit="ns").start())
    dut.rst_n.value = 0
    dut.fifo_rst.value = 1
    dut.rx_word.value = 0
    dut.slip.value = 0
    dut.offset.value = 0
    dut.frame_window.value = 0
    dut.count_enable.value = 0
    dut.count_clear.value = 0
    await ClockCycles(dut.rclk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.rclk, 2)
    dut.fifo_rst.value = 0


async def feed_words(dut, words):
    for word in words:
        await RisingEdge(dut.wclk)
        dut.rx_word.value = word


def to_words(bits):
    return [sum(bit << j for j, bit in enumerate(bits[8 * k:8 * k + 8])) for k in range(len(bits) // 8)]


async def score(dut, bits, window):
    """Feed bits, count errors over window rclk cycles in their middle, and the words flagged on each side."""
    words = to_words(bits)
    feeder = cocotb.start_soon(feed_words(dut, words))
    dut.count_clear.value = 1
    await RisingEdge(dut.rclk)
    dut.count_clear.value = 0
    await ClockCycles(dut.rclk, (len(words) - window) // 2)
    flagged = [0, 0]
    checked = 0
    dut.count_enable.value = 1
    for _ in range(window):
        await RisingEdge(dut.rclk)
        if int(dut.checked.value):
            checked += 1
            flagged[0] += int(dut.err_a.value)
            flagged[1] += int(dut.err_b.value)
    dut.count_enable.value = 0
    await feeder
    await ClockCycles(dut.rclk, 2)
    return int(dut.error_count.value), flagged, checked


@cocotb.test()
async def checker_counts(dut):
    await start_word_path(dut)
    length = 8 * 160
    window = 100

    # Clean PRBS7
    clean = measure.prbs7(length, 0x2A)
    count, flagged, checked = await score(dut, clean, window)
    assert checked == window
    assert (count, flagged) == (0, [0, 0])

    # Isolated 0 to 1 flips, three parity errors each, far from the count edges
    flipped = list(clean)
    zeros = [n for n in range(length // 2 - 300, length // 2 + 300, 37) if clean[n] == 0][:9]
    for n in zeros:
        flipped[n] = 1
    count, flagged, _ = await score(dut, flipped, window)
    assert count == 3 * len(zeros)

    # Stuck low and stuck high on the whole stream: every bit errs
    for level in (0, 1):
        stuck = clean[:length // 16] + [level] * (length - length // 16)
        count, flagged, checked = await score(dut, stuck, window)
        assert count == 8 * window
        assert flagged == [window, window]

    # One side stuck at a time, in both orders
    for side, level in ((0, 0), (1, 1), (1, 0), (0, 1)):
        stuck = list(clean)
        for n in range(length // 16, length):
            if n % 2 == side:
                stuck[n] = level
        count, flagged, _ = await score(dut, stuck, window)
        assert flagged[side] == window and flagged[1 - side] == 0, (side, level, flagged)
        assert count > 0

    # The count saturates instead of wrapping
    dut.error_count.value = 0xFFF0
    stuck = [1] * length
    dut.count_enable.value = 1
    await feed_words(dut, to_words(stuck[:8 * 8]))
    dut.count_enable.value = 0
    await ClockCycles(dut.rclk, 4)
    assert int(dut.error_count.value) == 0xFFFF


@cocotb.test()
async def fifo_phases(dut):
    # Words must pass in order, none repeated or dropped, at any strobe phase
    # against rclk and after the strobe moves 0.55 word clocks later, as the
    # largest code change with half set does at 2 Gb/s.
    rng = random.Random(5)
    dut.slip.value = 0
    dut.offset.value = 0
    dut.frame_window.value = 0
    dut.count_enable.value = 0
    dut.count_clear.value = 0
    for phase in (0.0, 0.01, 1.0, 1.99, 2.0, 3.0, 3.99):
        words = [rng.getrandbits(8) for _ in range(72)]
        dut.rst_n.value = 0
        dut.fifo_rst.value = 1
        dut.wclk.value = 0
        clock = cocotb.start_soon(Clock(dut.rclk, 4, unit="ns").start())
        await ClockCycles(dut.rclk, 4)
        dut.rst_n.value = 1
        await RisingEdge(dut.rclk)
        dut.fifo_rst.value = 0

        async def strobe():
            await Timer(phase + 4 - 1, unit="ns")
            for k, word in enumerate(words):
                dut.rx_word.value = word
                await Timer(1, unit="ns")
                dut.wclk.value = 1
                await Timer(2, unit="ns")
                dut.wclk.value = 0
                await Timer(1 + (2.2 if k == 36 else 0), unit="ns")

        feeder = cocotb.start_soon(strobe())
        data = []
        for _ in range(len(words) + 8):
            await RisingEdge(dut.rclk)
            data.append(int(dut.data.value))
        await feeder
        clock.cancel()

        starts = [k for k in range(len(data) - 4) if data[k:k + 4] == words[8:12]]
        assert len(starts) == 1, f"phase {phase} ns"
        assert data[starts[0]:starts[0] + 56] == words[8:64], f"phase {phase} ns"


def test_checker_counts_planted_errors(builds, tmp_path):
    run_cocotb(builds, "bw_rx_bit", "checker_counts", tmp_path)


def test_fifo_keeps_word_order_at_any_phase(builds, tmp_path):
    run_cocotb(builds, "bw_rx_bit", "fifo_phases", tmp_path)


# WAKE MATCH
@cocotb.test()
async def wake_match(dut):
    """The preamble's last word after zeros at each of the 8 bit shifts: one hit with that shift, and with
    the slip at that shift the data out is the wake word, then the user words, from the cycle after the hit."""
    await start_word_path(dut)
    rng = random.Random(12)
    for shift in range(8):
        user = [rng.getrandbits(8) for _ in range(12)]
        bits = [0] * (48 + shift)
        bits += [(rtl.WAKE_WORD >> j) & 1 for j in range(8)]
        bits += [(word >> j) & 1 for word in user for j in range(8)]
        bits += [0] * (-len(bits) % 8)
        await FallingEdge(dut.rclk)
        dut.slip.value = shift
        feeder = cocotb.start_soon(feed_words(dut, to_words(bits) + [0] * 8))
        hits, data = [], []
        for cycle in range(len(bits) // 8 + 8):
            await RisingEdge(dut.rclk)
            await ReadOnly()
            if int(dut.wake_hit.value):
                hits.append((cycle, int(dut.wake_shift.value)))
            data.append(int(dut.data.value))
        await feeder
        assert len(hits) == 1, (shift, hits)
        cycle, found = hits[0]
        assert found == shift
        assert data[cycle + 1:cycle + 6] == [rtl.WAKE_WORD] + user[:4], (shift, cycle, [hex(x) for x in data])


def test_wake_match_finds_every_shift(builds, tmp_path):
    run_cocotb(builds, "bw_rx_bit", "wake_match", tmp_path)


# TRAINING AGAINST A WORD-LEVEL LINK
# A small stand-in for the link: each DQ bit samples its serial stream at a
# phase set by its delay code, errs at random within 0.15 UI of a crossing,
# and slices at a threshold set by its trims, its SA offsets and its eye
# centre. Codes, trims and cal reach the decisions 3 words after the logic
# changes them, which with the FIFO puts the whole latency near the 6.5 word
# clocks that the discard is sized for.
CROSSING_UI = 0.15
TRIM_MV = 7.0
EYE_MV = 60.0
NOISE_MV = 1.0
LINK_WORDS = 2
CONTROL_WORDS = 3
SIDEBAND_WORDS = 4
ST_FRAME = 7                # bw_train's state number of the framing passes


class Link:
    def __init__(self, seed, out_of_range=None, dead_bit=None, ui_ps=500):
        rng = random.Random(seed)
        self.ui_ps = ui_ps
        self.rng = rng
        self.shift = [rng.randrange(8) for _ in range(16)]
        # Code 0 samples near a crossing, so that every bit has a bounded
        # window without half, except bit 5, whose short steps reach no second crossing.
        self.start_ps = [380.0 + 10.0 * bit for bit in range(16)]
        self.step_ps = [12.0] * 16
        self.step_ps[5] = 6.0
        self.half_step_ps = 32.0
        self.offset_mv = [[rng.uniform(-40, 40) for _ in range(2)] for _ in range(16)]
        if out_of_range is not None:
            bit, side = out_of_range
            self.offset_mv[bit][side] = 150.0
        self.centre_mv = [rng.uniform(-15, 15) for _ in range(16)]
        self.eye_mv = EYE_MV
        self.crossing_ui = CROSSING_UI
        self.dead_bit = dead_bit
        self.stuck_bit = None
        self.lead = [0] * 16      # whole words by which a bit's stream runs ahead
        self.prbs = [measure.prbs7(127 * 8, seed) for seed in rtl.PRBS_SEEDS]
        self.streams = [[] for _ in range(16)]
        self.modes = deque([0] * (SIDEBAND_WORDS + 1))
        self.word = 0

    def phase(self, bit, code, half):
        step = self.half_step_ps if half else self.step_ps[bit]
        return (self.start_ps[bit] + code * step) / self.ui_ps

    def eye_codes(self, bit, half):
        return [code for code in range(64)
                if self.crossing_ui <= self.phase(bit, code, half) % 1 <= 1 - self.crossing_ui]

    def threshold_mv(self, trim):
        return (trim - 16) * TRIM_MV

    def transmit(self, mode):
        self.modes.append(mode)
        mode = self.modes.popleft()
        for bit in range(16):
            for j in range(8):
                position = 8 * self.word + j
                if mode == 1:
                    value = self.prbs[bit][position % (127 * 8)]
                elif mode in (0, 2):
                    # User data is the framing pattern too, so that the
                    # alignment can be read after training
                    value = (rtl.FRAME_PATTERN >> (position % 32)) & 1
                else:
                    value = 0
                self.streams[bit].append(value)
        self.word += 1

    def receive(self, codes, halves, trims, cal):
        words = 0
        base = 8 * (self.word - 1 - LINK_WORDS)
        for bit in range(16):
            phase = self.phase(bit, codes[bit], halves[bit])
            late = int(phase)
            crossing = not self.crossing_ui <= phase % 1 <= 1 - self.crossing_ui
            value = 0
            for j in range(8):
                side = j % 2
                offset = self.offset_mv[bit][side] + self.rng.gauss(0, NOISE_MV)
                threshold = self.threshold_mv(trims[bit][side])
                if cal:
                    decision = offset > threshold
                else:
                    position = base + self.shift[bit] + j + late + 8 * self.lead[bit]
                    sent = self.streams[bit][position] if position >= 0 else 0
                    if crossing:
                        sent = self.rng.getrandbits(1)
                    level = self.eye_mv if sent else -self.eye_mv
                    decision = level + self.centre_mv[bit] + offset > threshold
                value |= int(decision) << j
            if bit == self.stuck_bit and not cal:
                value = 0xFF
            words |= value << (8 * bit)
        return words


def fields(value, width, count):
    return [(value >> (width * k)) & ((1 << width) - 1) for k in range(count)]


async def write_register(dut, address, data):
    await FallingEdge(dut.rclk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_write.value = 1
    await FallingEdge(dut.rclk)
    dut.reg_write.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.rclk)
    dut.reg_addr.value = address
    await Timer(1, unit="ns")
    return int(dut.reg_rdata.value)


async def run_link(dut, link, period):
    dead = 0 if link.dead_bit is None else 1 << link.dead_bit
    controls = deque()
    while True:
        await Timer(period / 2, unit="ns")
        dut.wclk.value = 0xFFFF & ~dead
        link.transmit(int(dut.sb_mode.value))
        controls.append((fields(int(dut.dly_code.value), 6, 16),
                         fields(int(dut.dly_half.value), 1, 16),
                         list(zip(fields(int(dut.trim_a.value), 5, 16), fields(int(dut.trim_b.value), 5, 16))),
                         int(dut.cal.value)))
        if len(controls) > CONTROL_WORDS:
            controls.popleft()
        received = link.receive(*controls[0])
        await Timer(period / 4, unit="ns")
        dut.rx_word.value = received
        await Timer(period / 4, unit="ns")
        dut.wclk.value = 0


async def train(dut, link, rate=0, limit=12000):
    period = 8 if rate else 4
    cocotb.start_soon(Clock(dut.rclk, period, unit="ns").start())
    dut.rst_n.value = 0
    dut.wclk.value = 0
    dut.rx_word.value = 0
    dut.reg_addr.value = 0
    dut.reg_write.value = 0
    dut.reg_wdata.value = 0
    await Timer(1.1, unit="ns")
    cocotb.start_soon(run_link(dut, link, period))
    await ClockCycles(dut.rclk, 8)
    dut.rst_n.value = 1
    if rate:
        await write_register(dut, 0x00, 0x2)
    await ClockCycles(dut.rclk, 4)
    await write_register(dut, 0x00, 0x1 | (rate << 1))
    for cycle in range(limit):
        await RisingEdge(dut.rclk)
        status = int(dut.train.status.value)
        if status & 0x3:
            break
    status = await read_register(dut, 0x01)
    return status, cycle


async def check_training(dut, rate, link=None):
    link = link or Link(seed=11, ui_ps=1000 if rate else 500)
    status, cycles = await train(dut, link, rate)
    dut._log.info(f"training at rate {rate} took {cycles} rclk cycles, status 0x{status:05x}")
    assert status & 0x3 == 0x1, f"status 0x{status:05x}"
    assert (status >> 4) & 0xF == 9

    for bit in range(16):
        code_set = await read_register(dut, 0x20 + 16 * rate + bit)
        code, half = code_set & 0x3F, (code_set >> 6) & 1
        assert half == (rate == 1 or bit == 5), f"bit {bit} half {half}"
        eye = link.eye_codes(bit, half)
        run = [code in eye for code in range(code - 4, code + 5)]
        assert all(run), f"bit {bit} code {code} sits within 4 codes of a crossing"

        for side, trim in enumerate(((code_set >> 7) & 0x1F, (code_set >> 12) & 0x1F)):
            slice_mv = link.threshold_mv(trim) - link.offset_mv[bit][side] - link.centre_mv[bit]
            assert abs(slice_mv) <= TRIM_MV, f"bit {bit} side {side} slices {slice_mv:.1f} mV off centre"

    # Framed words of all sixteen bits in step, the pattern's four words in order
    assert int(dut.rx_valid.value) == 1
    pattern = [(rtl.FRAME_PATTERN >> (8 * k)) & 0xFF for k in range(4)]
    seen = []
    for _ in range(8):
        await RisingEdge(dut.rclk)
        data = fields(int(dut.rx_data.value), 8, 16)
        assert len(set(data)) == 1, [hex(value) for value in data]
        seen.append(data[0])
    first = seen.index(pattern[0])
    assert seen[first:first + 4] == pattern
    return link


async def check_errors_and_override(dut, link):
    # PRBS7 check after training: clean, then one bit stuck high
    await write_register(dut, 0x00, 0x20)
    await ClockCycles(dut.rclk, 40)
    for bit in range(16):
        await write_register(dut, 0x40 + bit, 0)
    await ClockCycles(dut.rclk, 64)
    assert [await read_register(dut, 0x40 + bit) for bit in range(16)] == [0] * 16
    link.stuck_bit = 3
    await ClockCycles(dut.rclk, 64)
    counts = [await read_register(dut, 0x40 + bit) for bit in range(16)]
    # 64 stuck words less the link and FIFO latency, plus the reads before bit 3's
    assert 8 * 56 <= counts[3] <= 8 * 72 and counts[:3] + counts[4:] == [0] * 15, counts
    await write_register(dut, 0x40 + 3, 0)
    assert await read_register(dut, 0x40 + 3) < 8 * 8

    # Override drives CODES[rate] to the pins
    await write_register(dut, 0x20 + 2, (5 << 12) | (27 << 7) | (1 << 6) | 41)
    await write_register(dut, 0x00, 0x10)
    await ClockCycles(dut.rclk, 2)
    assert fields(int(dut.dly_code.value), 6, 16)[2] == 41
    assert fields(int(dut.dly_half.value), 1, 16)[2] == 1
    assert fields(int(dut.trim_a.value), 5, 16)[2] == 27
    assert fields(int(dut.trim_b.value), 5, 16)[2] == 5


@cocotb.test()
async def training_2g(dut):
    link = await check_training(dut, 0)
    await check_errors_and_override(dut, link)


@cocotb.test()
async def training_1g(dut):
    await check_training(dut, 1)


@cocotb.test()
async def eye_off_centre(dut):
    # Every eye (10 to 90 mV) sits wholly above the calibrated threshold, so
    # the first coarse pass sees no error-free code and the trims must move
    # up. Smaller SA offsets keep the upper limit inside the trim reach.
    link = Link(seed=11)
    link.eye_mv = 40.0
    link.centre_mv = [50.0] * 16
    link.offset_mv = [[offset / 4 for offset in pair] for pair in link.offset_mv]
    await check_training(dut, 0, link)


@cocotb.test()
async def hidden_band(dut):
    # A 20 ps crossing against 32 ps half-mode codes leaves bands that no
    # code lands in, so error-free runs span two eyes. Every stored code must
    # still sample within a quarter UI of an eye centre.
    link = Link(seed=11, ui_ps=1000)
    link.crossing_ui = 0.01
    status, _ = await train(dut, link, 1)
    assert status & 0x3 == 0x1, f"status 0x{status:05x}"
    for bit in range(16):
        code = await read_register(dut, 0x20 + 16 + bit) & 0x3F
        phase = link.phase(bit, code, True) % 1
        assert 0.25 <= phase <= 0.75, f"bit {bit} code {code} samples at {phase:.2f} UI"


async def lead_after_match(dut, link, bit, words):
    # The bit's stream moves ahead by whole words once the last framing pass,
    # the one at the centres, has matched it: a word latency that the
    # framing's own measurement no longer holds.
    while True:
        await RisingEdge(dut.rclk)
        train = dut.train
        if not train.state.value.is_resolvable:
            continue
        if int(train.state.value) == ST_FRAME and int(train.probing.value) == 0 \
                and (int(train.frame_found.value) >> bit) & 1:
            link.lead[bit] = words
            return


@cocotb.test()
async def word_lead_after_framing(dut):
    # The training must deliver aligned words, so a bit that leads the
    # others by a word after its framing match, and one that lags by a word,
    # are found on rx_data and their offsets corrected before done.
    link = Link(seed=11)
    cocotb.start_soon(lead_after_match(dut, link, 9, 1))
    cocotb.start_soon(lead_after_match(dut, link, 3, -1))
    await check_training(dut, 0, link)


@cocotb.test()
async def offset_out_of_range(dut):
    link = Link(seed=11, out_of_range=(7, 1))
    status, _ = await train(dut, link)
    assert status & 0x3 == 0x2, f"status 0x{status:05x}"
    assert ((status >> 4) & 0xF, (status >> 8) & 0xF, (status >> 12) & 0xF, (status >> 16) & 1) == (2, 1, 7, 1)


@cocotb.test()
async def no_strobe(dut):
    link = Link(seed=11, dead_bit=9)
    status, _ = await train(dut, link)
    assert status & 0x3 == 0x2, f"status 0x{status:05x}"
    assert ((status >> 4) & 0xF, (status >> 8) & 0xF, (status >> 12) & 0xF) == (1, 2, 9)


@cocotb.test()
async def no_window(dut):
    link = Link(seed=11)
    link.stuck_bit = 6
    status, _ = await train(dut, link)
    assert status & 0x3 == 0x2, f"status 0x{status:05x}"
    assert ((status >> 4) & 0xF, (status >> 8) & 0xF, (status >> 12) & 0xF) == (6, 3, 6)


@pytest.mark.parametrize("case", ["training_2g", "training_1g", "eye_off_centre", "hidden_band", "word_lead_after_framing",
                                  "offset_out_of_range",
                                  "no_strobe", "no_window"])
def test_training(builds, tmp_path, case):
    run_cocotb(builds, "bw_rx", case, tmp_path)


# WINDOW TRACKER
# Each scan is a string of codes in rising order, '.' error-free and 'x'
# erroring, with the expected (low, high) of the widest window that errors
# bound on both sides and of the widest run at a scan end.
WINDOW_SCANS = [
    ("x.xx...x", (4, 6), None),
    ("x...x..x", (1, 3), None),
    ("x..x...x", (4, 6), None),
    ("x..x..x", (1, 2), None),
    ("..x.x...", (3, 3), (5, 7)),
    ("....x.x..", (5, 5), (0, 3)),
    ("..x.....", None, (3, 7)),
    ("xxxx", None, None),
    ("....", None, (0, 3)),
]


async def scan_window(dut, pattern, first=10):
    dut.clear.value = 1
    dut.sample.value = 0
    await RisingEdge(dut.clk)
    dut.clear.value = 0
    for index, mark in enumerate(pattern):
        dut.sample.value = 1
        dut.last.value = int(index == len(pattern) - 1)
        dut.ok.value = int(mark == ".")
        dut.code.value = first + index
        await RisingEdge(dut.clk)
        dut.sample.value = 0
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    found = (int(dut.best_low.value), int(dut.best_high.value)) if int(dut.found.value) else None
    edge = (int(dut.edge_low.value), int(dut.edge_high.value)) if int(dut.edge_found.value) else None
    return found, edge


@cocotb.test()
async def window_scans(dut):
    cocotb.start_soon(Clock(dut.clk, 4, unit="ns").start())
    dut.rst_n.value = 0
    dut.clear.value = 0
    dut.sample.value = 0
    dut.last.value = 0
    dut.ok.value = 0
    dut.code.value = 0
    await ClockCycles(dut.clk, 2)
    dut.rst_n.value = 1
    first = 10
    for pattern, found, edge in WINDOW_SCANS:
        shifted = [None if pair is None else (pair[0] + first, pair[1] + first) for pair in (found, edge)]
        assert await scan_window(dut, pattern, first) == tuple(shifted), pattern


def test_window_tracker(builds, tmp_path):
    run_cocotb(builds, "bw_window", "window_scans", tmp_path)


# SYNTHESIS
@pytest.mark.parametrize("top", ["bw_tx", "bw_rx"])
def test_synthesis_has_no_latch(synthesis, top):
    if top not in synthesis:
        pytest.fail("yosys is not on PATH")
    process, folder = synthesis[top]
    try:
        output, _ = process.communicate(timeout=SYNTHESIS_SECONDS)
    except subprocess.TimeoutExpired:
        process.kill()
        pytest.fail(f"yosys on {top} did not finish within {SYNTHESIS_SECONDS} s")
    assert process.returncode == 0, output
    cells = re.search(r"^\s+(\d+) cells$", (folder / "stat.txt").read_text(), re.M)
    assert cells is not None and int(cells.group(1)) > 0
