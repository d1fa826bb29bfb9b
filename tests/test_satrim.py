import numpy as np
import pytest

from batwire import satrim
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
    # the last try's strong level is clamped to the supply
    assert pad_at(points, [satrim.FIRST_EDGE + 7.5 * satrim.PERIOD])[0] == pytest.approx(VDD)


def test_flip_plan_settles_before_each_decision():
    points, tests = satrim.flip_plan([0.9] * 4, VDD)
    clock_edges = [satrim.FIRST_EDGE + (satrim.PERIOD / 2 if side == "b" else 0.0) + edge * satrim.PERIOD
                   for side, _, edge in tests]
    changes = [time for time, _ in points[1:]]
    for edge in clock_edges:
        nearest = min(abs(edge - change) for change in changes)
        assert nearest >= satrim.SWITCH_AFTER - 1e-15


TESTS = [("a", "low"), ("a", "high"), ("b", "low"), ("b", "high")]


def test_flip_inputs_average_both_signs():
    at_one = [(-0.010, 0), (-0.008, 1), (0.004, 0), (0.0061, 1)]
    at_zero = [(-0.012, 0), (-0.009, 1), (0.002, 0), (0.0059, 1)]
    found = satrim.flip_inputs(at_one, at_zero, TESTS)
    assert found["a"][0] == pytest.approx((-0.011 - 0.0085) / 2)
    assert found["a"][1] == pytest.approx(-0.0085 + 0.011)
    assert found["b"][0] == pytest.approx((0.003 + 0.006) / 2)
    assert found["b"][1] == pytest.approx(0.003)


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


# DECKS
def setup(tmp_path):
    return Setup("tt_25C_1v80", VDD, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_frontend_deck_drives_every_control_from_a_source(tmp_path):
    deck = satrim.frontend_deck(setup(tmp_path))
    assert "xfe dqrx cal rxon cka ckb ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 qa qb rxdq 0 rx_frontend" in deck
    for name in ["cal", "en", *(f"t{side}{bit}" for side in "ab" for bit in range(5))]:
        assert f"\nv{name} " in deck and f"\nr{name} " in deck
    assert f"rpad pad_src dqrx {satrim.PAD_OHMS}" in deck
    assert "rcka cka_src cka 50" in deck and "rckb ckb_src ckb 50" in deck


def test_strobe_deck_holds_the_mid_code_and_the_lane_loads(tmp_path):
    deck = satrim.strobe_deck(setup(tmp_path), 13, 22, 30e-9)
    lines = deck.splitlines()
    # code 32 is code5 high and the others low
    assert "rcode5 code5 vdd 1k" in lines and "rcode0 code0 0 1k" in lines
    assert "rta0 ta0 vdd 1k" in lines and "rta1 ta1 0 1k" in lines and "rtb1 tb1 vdd 1k" in lines
    for block in ("rx_limiter", "rx_dline", "byte_load", "rx_div", "rx_frontend", "rx_demux"):
        assert any(line.endswith(block) for line in lines)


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
