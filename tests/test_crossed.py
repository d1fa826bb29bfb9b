import numpy as np
import pytest

from batwire import crossed, measure, sweep

DLINE_LOG = """\
Note: Simulation executed from .control section
max_step_ps = 31.2
min_step_ps = 9.8
range_ps = 1402.5
half_max_step_ps = 101.0
half_min_step_ps = 7.5
half_range_ps = 1290.0
half_lost_codes = 21
rise_delay0_ps = 1930.4
fall_delay0_ps = 1921.0
rise_delay63_ps = 3333.0
fall_delay63_ps = 3280.1
max_rise_fall_ps = -53.1
half_max_rise_fall_ps = 12.5
dline: normal mode lost codes 0
"""

LIMITER_LOG = """\
strobe limf after 80e-9 s: period 1000.0 ps, duty-cycle error -3.5 ps
strobe limf after 40e-9 s: period 1000.1 ps, duty-cycle error -30.0 ps
strobe limf after 60e-9 s: period 999.9 ps, duty-cycle error -8.0 ps
strobe xbytef.far after 40e-9 s: period 1000.0 ps, duty-cycle error 6.0 ps
strobe xbytef.far after 80e-9 s: period 1000.0 ps, duty-cycle error -26.0 ps
strobe lims after 40e-9 s: period 2000.0 ps, duty-cycle error 44.0 ps
strobe lims after 80e-9 s: period 2000.0 ps, duty-cycle error 22.5 ps
strobe lims after 60e-9 s: period 2000.0 ps, duty-cycle error 25.0 ps
strobe xbytes.far after 40e-9 s: period 2000.0 ps, duty-cycle error 1.0 ps
strobe xbytes.far after 80e-9 s: period 2000.0 ps, duty-cycle error 2.0 ps
"""


# BUDGETS
def test_upper_budget_in_both_senses():
    figure = crossed.Figure("max_step_ps", "largest step", "ps", high=30)
    assert figure.judge(29.9) == "pass"
    assert figure.judge(60.0) == "fail"


def test_lower_budget_in_both_senses():
    figure = crossed.Figure("range_ps", "range", "ps", low=500)
    assert figure.judge(1000.0) == "pass"
    assert figure.judge(250.0) == "fail"


def test_negative_upper_budget_is_not_a_magnitude():
    figure = crossed.Figure("range_low_mv", "trim range, low end", "mV", high=-90)
    assert figure.judge(-124.0) == "pass"
    assert figure.judge(-63.0) == "fail"
    assert figure.judge(124.0) == "fail"


def test_magnitude_budget_catches_either_sign():
    figure = crossed.Figure("duty_1g_ps", "duty", "ps", high=20, magnitude=True)
    assert figure.judge(-19.0) == "pass"
    assert figure.judge(19.0) == "pass"
    assert figure.judge(-40.0) == "fail"
    assert figure.judge(40.0) == "fail"


def test_missing_value_fails_and_information_is_not_judged():
    assert crossed.Figure("held", "held", "flag", low=1).judge(None) == "fail"
    assert crossed.Figure("held", "held", "flag", low=1).judge(float("nan")) == "fail"
    assert crossed.Figure("eye_mv", "eye", "mV").judge(120.0) == ""


# PARSERS
def test_dline_log_gives_its_figures_and_verdict():
    figures = crossed.parse_dline(DLINE_LOG)
    assert figures["max_step_ps"] == pytest.approx(31.2)
    assert figures["half_lost_codes"] == 21
    result = crossed.Result("dline", "ss_m10C_1v71", "abc1234", figures, 300.0)
    assert crossed.bench_verdict(result) == "fail"
    statuses = {row["figure"]: row["status"] for row in crossed.result_rows(result)}
    assert statuses["max_step_ps"] == "fail"
    assert statuses["range_ps"] == "pass"
    assert statuses["max_rise_fall_ps"] == "fail"


def test_printed_values_keep_the_last_of_a_repeated_name():
    values = crossed.printed_values("vmin = 0.2\nvmin = -0.5\nerrors = 0\n")
    assert values["vmin"] == [0.2, -0.5]
    assert crossed.pick(values, ["vmin"])["vmin"] == -0.5


def test_meas_lines_with_extra_fields_are_read_and_scaled():
    text = "out_rise            =  4.700000e-11 targ=  1.0e-08 trig=  9.9e-09\n"
    assert crossed.pick(crossed.printed_values(text), ["out_rise"], 1e12)["out_rise"] == pytest.approx(47.0)


@pytest.mark.parametrize("text", [
    DLINE_LOG.replace("range_ps = 1402.5\n", ""),
    DLINE_LOG.replace("range_ps = 1402.5", "range_ps = nan"),
    "",
])
def test_dline_log_without_a_figure_fails(text):
    with pytest.raises(crossed.CrossedError):
        crossed.parse_dline(text)


def test_limiter_takes_the_latest_window_in_any_order():
    figures = crossed.parse_limiter(LIMITER_LOG)
    assert figures["duty_1g_ps"] == pytest.approx(-3.5)
    assert figures["duty_1g_first_ps"] == pytest.approx(-30.0)
    assert figures["duty_500m_ps"] == pytest.approx(22.5)
    assert figures["duty_500m_first_ps"] == pytest.approx(44.0)
    assert figures["duty_1g_far_ps"] == pytest.approx(-26.0)
    reversed_log = "\n".join(reversed(LIMITER_LOG.splitlines()))
    assert crossed.parse_limiter(reversed_log) == figures
    bench = crossed.bench_by_name("limiter")
    statuses = {row["figure"]: row["status"] for row in
                crossed.result_rows(crossed.Result("limiter", "ss_m10C_1v71", "abc1234", figures, 20.0))}
    assert statuses["duty_1g_far_ps"] == "fail" and statuses["duty_500m_ps"] == "fail"
    assert statuses["duty_1g_ps"] == "pass" and statuses["duty_500m_far_ps"] == "pass"
    assert bench.deck == "benches/limiter_strobe.sp"


def test_limiter_reads_the_older_line_without_a_period():
    text = "strobe limf after 48e-9 s: duty-cycle error 16.18 ps\nstrobe limf after 94e-9 s: duty-cycle error 15.0 ps\n"
    text += text.replace("limf", "lims")
    figures = crossed.parse_limiter(text)
    assert figures["duty_1g_ps"] == pytest.approx(15.0)
    assert "duty_1g_far_ps" not in figures


def test_limiter_log_with_a_node_short_of_windows_fails():
    missing = "\n".join(line for line in LIMITER_LOG.splitlines()
                         if not line.startswith("strobe lims after 4") and not line.startswith("strobe lims after 6"))
    with pytest.raises(crossed.CrossedError):
        crossed.parse_limiter(missing)
    with pytest.raises(crossed.CrossedError):
        crossed.parse_limiter(LIMITER_LOG + "strobe xbytes.far after 60e-9 s: no complete output period\n")


def test_strobe_bench_needs_both_clock_pins():
    lines = []
    for node, error in (("limf", 1.0), ("ckaf", -12.0), ("ckbf", 12.5), ("lims", 2.0), ("ckas", -31.0),
                        ("ckbs", 30.0)):
        for start in ("36e-9", "50e-9"):
            lines.append(f"strobe {node} after {start} s: period 1000.0 ps, duty-cycle error {error} ps")
    figures = crossed.parse_strobe("\n".join(lines))
    assert figures["duty_500m_cka_ps"] == pytest.approx(-31.0)
    assert crossed.bench_by_name("strobe").figures[2].judge(figures["duty_500m_cka_ps"]) == "fail"
    with pytest.raises(crossed.CrossedError):
        crossed.parse_strobe("\n".join(line for line in lines if "ckbs" not in line))


def test_sa_results_need_every_line():
    names = ["step_avg_mv", "step_min_mv", "step_max_mv", "range_low_mv", "range_high_mv", "offset_t16_mv",
             "decide_rise_ps", "decide_fall_ps", "decide_rise_500m_ps", "decide_fall_500m_ps"]
    codes = "".join(f"code {code} threshold_mv {4 * code - 64} hysteresis_mv {0.1 if code != 9 else -3.2}\n"
                    for code in range(32))
    text = codes + "".join(f"RESULT {name} {index + 1}.5\n" for index, name in enumerate(names))
    figures = crossed.parse_sa(text)
    assert figures["decide_rise_ps"] == pytest.approx(7.5)
    assert figures["hysteresis_max_mv"] == pytest.approx(-3.2)
    with pytest.raises(crossed.CrossedError):
        crossed.parse_sa(text.replace("RESULT decide_fall_ps 8.5\n", ""))
    with pytest.raises(crossed.CrossedError):
        crossed.parse_sa(text.replace("code 31 threshold_mv", "code 31 threshold"))


def test_demux_reads_both_decision_times_in_order():
    block = "decision = {d}\nsettle = {s}\nunstable = 0\nd0_parity = 1\nbits_compared = 64\nbit_errors = {e}\n"
    text = block.format(d=1e-10, s=3.5e-10, e=0) + block.format(d=4e-10, s=4.8e-10, e=2)
    figures = crossed.parse_demux(text)
    assert figures["bit_errors_early"] == 0
    assert figures["bit_errors_late"] == 2
    assert figures["settle_late"] == pytest.approx(480.0)
    with pytest.raises(crossed.CrossedError):
        crossed.parse_demux(block.format(d=1e-10, s=3.5e-10, e=0))


# PAIR REPORT
def pair_waveform(path, zero_level, one_level, ref_level):
    bits = ([0] * sweep.PAIR_RUN + [1] + [0] * 8 + [1] * sweep.PAIR_RUN + [0] + [1] * 8
            + measure.prbs7(127) * sweep.PAIR_PERIODS)
    time = np.arange(0, len(bits) * sweep.UI, 25e-12)
    index = np.minimum((time // sweep.UI).astype(int), len(bits) - 1)
    late = np.minimum(((time - 0.3 * sweep.UI) // sweep.UI).astype(int).clip(0), len(bits) - 1)
    din = 1.8 * np.array(bits)[index]
    out = np.where(np.array(bits)[late] == 1, one_level, zero_level)
    ref = np.full_like(time, ref_level)
    table = np.column_stack([time, din, din, din, out, ref, np.full_like(time, -1e-3),
                             np.full_like(time, -1.2e-3), np.full_like(time, -0.3e-3)])
    header = "time din padtx padrx out ref i(vdrv) i(vtia) i(vref)"
    np.savetxt(path, table, header=header, comments="")


@pytest.mark.parametrize("zero_level, one_level, ref_level", [(0.95, 0.80, 0.88), (0.90, 0.86, 0.85)])
def test_pair_figures_from_a_known_waveform(tmp_path, zero_level, one_level, ref_level):
    path = tmp_path / "pair_prbs.txt"
    pair_waveform(path, zero_level, one_level, ref_level)
    figures = crossed.parse_pair("\n".join(sweep.pair_report(path, 1.8)))
    middle = (zero_level + one_level) / 2
    assert figures["zeros_mv"] == pytest.approx(1000 * zero_level, abs=0.1)
    assert figures["ones_mv"] == pytest.approx(1000 * one_level, abs=0.1)
    assert figures["midpoint_mv"] == pytest.approx(1000 * middle, abs=0.1)
    assert figures["ref_error_mv"] == pytest.approx(1000 * (ref_level - middle), abs=0.1)
    assert figures["eye_mv"] == pytest.approx(1000 * (zero_level - one_level), abs=0.1)
    assert figures["eye_centre_mv"] == pytest.approx(1000 * (ref_level - middle), abs=0.1)
    assert figures["tia_ma"] == pytest.approx(1.2, abs=0.001)


def test_pair_report_with_a_line_missing_fails():
    text = "long-run out, zeros 950.0 mV, ones 800.0 mV, midpoint 875.0 mV\nref 880.0 mV, ref - midpoint 5.0 mV\n"
    with pytest.raises(crossed.CrossedError):
        crossed.parse_pair(text)


# DECK COPIES
def test_deck_copy_leaves_temperature_and_supply_to_the_corner():
    bench = crossed.bench_by_name("mux2")
    text = "title\n.param vdd=1.8\n.temp 25\n.include ../spice/mux2.sp\nVdd vdd 0 {vdd}\n.end\n"
    copy = crossed.deck_copy(bench, text)
    assert ".temp" not in copy and ".param vdd" not in copy
    assert ".include spice/mux2.sp" in copy
    assert "Vdd vdd 0 {vdd}" in copy


def test_pair_copy_takes_the_route_scales_and_fails_without_its_own():
    bench = crossed.bench_by_name("pair")
    text = ("title\n.param route_rscale=1 route_cscale=1\n"
            "xch padtx padrx ntx1 nrx1 ntx2 nrx2 channel rscale={route_rscale} cscale={route_cscale}\n.control\n"
            "shell mkdir -p ../build\nwrdata ../build/pair_prbs.txt out\n.endc\n")
    copy = crossed.deck_copy(bench, text)
    assert ".param route_rscale" not in copy
    assert "channel rscale={route_rscale} cscale={route_cscale}" in copy
    assert "wrdata pair_prbs.txt out" in copy and "mkdir" not in copy
    with pytest.raises(crossed.CrossedError):
        crossed.deck_copy(bench, text.replace(".param route_rscale=1 route_cscale=1\n", ""))


def test_sa_copy_needs_a_common_mode():
    bench = crossed.bench_by_name("sa")
    text = "title\n.param cm=0.88\n.end\n"
    assert ".param cm=0.934" in crossed.deck_copy(bench, text, 0.934)
    with pytest.raises(crossed.CrossedError):
        crossed.deck_copy(bench, text)


def test_crossings_follow_res_and_cap_with_the_route_scale():
    for crossing in crossed.CROSSINGS:
        assert crossing.route_scale == (1.1 if crossing.rescap == "high" else 0.9)
    assert {(c.process, c.rescap) for c in crossed.CROSSINGS} == {("ss", "high"), ("ff", "low"), ("ss", "low"),
                                                                   ("ff", "high")}


# TABLE
def test_table_round_trip_and_a_failed_run(tmp_path):
    figures = crossed.parse_dline(DLINE_LOG)
    results = {
        ("dline", "ss_m10C_1v71"): crossed.Result("dline", "ss_m10C_1v71", "abc1234", figures, 300.0),
        ("dline", "ff_105C_1v71"): crossed.Result("dline", "ff_105C_1v71", "abc1234", {}, 12.0,
                                                  error="no run log (signoff exit 1)"),
    }
    path = tmp_path / "table.csv"
    crossed.write_csv(results, path)
    back = crossed.read_csv(path)
    assert back[("dline", "ss_m10C_1v71")].figures == pytest.approx(figures)
    assert crossed.bench_verdict(back[("dline", "ff_105C_1v71")]) == "fail"
    text = crossed.table_text(back, "# Crossed corners")
    assert "**31.2 fail**" in text
    assert "fail: no run log" in text
    assert "not run" in text


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("bench,crossing,value\ndline,ss_m10C_1v71,3\n")
    with pytest.raises(crossed.CrossedError):
        crossed.read_csv(path)


# RUN OUTCOME
def fake_run(folder, crossing, log_text, summary):
    run = folder / crossing / "dline" / "signoff" / "spec" / "dline" / crossing
    run.mkdir(parents=True)
    if log_text is not None:
        (run / "run.log").write_text(log_text)
    (folder / crossing / "dline" / "sim.out").write_text(f"signoff sim ...\ndline {crossing}: {summary}\n")


def test_a_run_that_signoff_calls_failed_fails_even_with_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "BUILD", tmp_path)
    bench = crossed.bench_by_name("dline")
    crossing = crossed.CROSSINGS[1]
    fake_run(tmp_path, crossing.name, DLINE_LOG.replace("31.2", "21.2").replace("-53.1", "3.1")
             .replace("half_range_ps = 1290.0", "half_range_ps = 2290.0").replace("= 21", "= 0"), "max_step_ps=21.2")
    good = crossed.collect(bench, crossing, 0, 100.0, "abc1234")
    assert good.error == "" and crossed.bench_verdict(good) == "pass"
    crashed = crossed.collect(bench, crossing, 1, 100.0, "abc1234")
    assert "signoff exit 1" in crashed.error and "max_step_ps=21.2" in crashed.error
    assert crossed.bench_verdict(crashed) == "fail"


def test_a_run_without_its_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "BUILD", tmp_path)
    crossing = crossed.CROSSINGS[0]
    fake_run(tmp_path, crossing.name, None, "ngspice failed")
    result = crossed.collect(crossed.bench_by_name("dline"), crossing, 1, 3.0, "abc1234")
    assert "no run log" in result.error
    assert crossed.bench_verdict(result) == "fail"


# SCHEDULE
def test_two_runs_at_most_and_sa_after_its_pair(tmp_path, monkeypatch):
    import subprocess
    import sys

    started, live, peak = [], set(), [0]

    def fake_start(bench, crossing, common_mode=None):
        started.append((bench.name, crossing.name, common_mode))
        process = subprocess.Popen([sys.executable, "-c", "pass"])
        live.add(process.pid)
        peak[0] = max(peak[0], len(live))
        return process, (tmp_path / f"{bench.name}{crossing.name}.out").open("w")

    def fake_collect(bench, crossing, status, cpu, commit):
        live.clear()
        figures = {"ref_mv": 900.0 + crossed.CROSSINGS.index(crossing)} if bench.name == "pair" else {}
        return crossed.Result(bench.name, crossing.name, commit, figures, cpu)

    monkeypatch.setattr(crossed, "start_run", fake_start)
    monkeypatch.setattr(crossed, "collect", fake_collect)
    jobs = [(crossed.bench_by_name(name), crossing) for name in ("sa", "pair") for crossing in crossed.CROSSINGS]
    commits = {bench.name: "abc1234" for bench in crossed.BENCHES}
    results = crossed.run_all(jobs, commits, {})
    assert len(results) == 8
    assert peak[0] <= crossed.WORKERS
    for index, crossing in enumerate(crossed.CROSSINGS):
        order = [entry[:2] for entry in started]
        assert order.index(("pair", crossing.name)) < order.index(("sa", crossing.name))
        assert ("sa", crossing.name, pytest.approx((900.0 + index) / 1000)) in started


def test_sa_without_a_pair_level_is_not_run():
    bench = crossed.bench_by_name("sa")
    crossing = crossed.CROSSINGS[0]
    failed_pair = crossed.Result("pair", crossing.name, "abc1234", {}, 1.0, error="no wrdata file")
    with pytest.raises(crossed.CrossedError):
        crossed.common_mode_for(bench, crossing, {("pair", crossing.name): failed_pair}, {})
    with pytest.raises(crossed.CrossedError):
        crossed.common_mode_for(bench, crossing, {}, {})


def test_a_bench_without_budgets_is_printed_not_passed():
    result = crossed.Result("channel", "ff_105C_1v71", "abc1234", {"il_db": 2.73}, 1.0)
    assert crossed.bench_verdict(result) == "printed"
    assert crossed.bench_verdict(crossed.Result("channel", "ff_105C_1v71", "abc1234", {}, 1.0)) == "printed"


TIA_LOG = """\
DC current into the parked rx_tia 9.7E-13 A, into the parked tx_driver 8.0002E-13 A
enabled rx_tia input level 0.767304 V
at 5E+08 Hz: parked rx_tia 1.64206E-13 F 3.66042E-06 S, parked tx_driver 1.90939E-14 F 2.94951E-08 S, enabled rx_tia input 152.83 ohm
at 1.25E+09 Hz: parked rx_tia 1.63776E-13 F 2.2018E-05 S, parked tx_driver 1.90932E-14 F 1.83952E-07 S, enabled rx_tia input 156.07 ohm
at 2E+09 Hz: parked rx_tia 1.63084E-13 F 5.2896E-05 S, parked tx_driver 1.9092E-14 F 4.69197E-07 S, enabled rx_tia input 161.67 ohm
"""


def test_tia_reads_the_impedance_at_the_middle_frequency():
    figures = crossed.parse_tia(TIA_LOG)
    assert figures["zin_ohm"] == pytest.approx(156.07, abs=0.01)
    assert figures["input_level_v"] == pytest.approx(0.7673, abs=1e-4)
    assert figures["parked_tia_na"] == pytest.approx(9.7e-4)
    assert figures["parked_driver_na"] == pytest.approx(8.0002e-4)
    with pytest.raises(crossed.CrossedError):
        crossed.parse_tia(TIA_LOG.replace("at 1.25E+09 Hz", "at 1.3E+09 Hz"))
    with pytest.raises(crossed.CrossedError):
        crossed.parse_tia(TIA_LOG.replace("input level", "input"))


def test_sa_decision_figures_and_budget():
    text = ("decision_ps = 438.6\ndecision_rise_ps = 438.5\ndecision_fall_ps = 438.6\nrange_neg_mv = -95.0\n"
            "range_pos_mv = 75.7\noffset_mv = 0.2\nhysteresis_mv = 0.1\nenergy_fj = 900\n")
    figures = crossed.parse_sa_decision(text)
    statuses = {figure.name: figure.judge(figures.get(figure.name)) for figure in crossed.SA_DECISION.figures}
    assert statuses["decision_ps"] == "fail"
    assert statuses["range_neg_mv"] == "pass"
    assert statuses["range_pos_mv"] == "fail"
    with pytest.raises(crossed.CrossedError):
        crossed.parse_sa_decision(text.replace("range_pos_mv = 75.7\n", ""))


def test_rows_of_a_replaced_deck_are_dropped(tmp_path):
    bench = crossed.bench_by_name("dline")
    result = crossed.Result("dline", "ss_m10C_1v71", "abc1234", crossed.parse_dline(DLINE_LOG), 300.0)
    path = tmp_path / "table.csv"
    crossed.write_csv({("dline", "ss_m10C_1v71"): result}, path)
    assert ("dline", "ss_m10C_1v71") in crossed.read_csv(path)
    path.write_text(path.read_text().replace(bench.deck, "benches/dline_old.sp"))
    assert crossed.read_csv(path) == {}


def test_dline_without_half_figures_after_a_lost_code_fails_in_the_table():
    text = DLINE_LOG.replace("half_range_ps = 1290.0\n", "").replace("half_max_rise_fall_ps = 12.5\n", "")
    figures = crossed.parse_dline(text)
    assert "half_range_ps" not in figures
    result = crossed.Result("dline", "ss_m10C_1v71", "abc1234", figures, 300.0)
    statuses = {row["figure"]: row["status"] for row in crossed.result_rows(result)}
    assert statuses["half_range_ps"] == "fail"
    assert statuses["half_max_rise_fall_ps"] == "fail"
    assert statuses["sens_temp_code0_ps_per_10c"] == ""


# LANE AT THE CROSSINGS
LOCKED = [
    {"name": "tt_25C_1v80", "process": "tt", "vdd": 1.8, "temp": 25, "params": {"route_rscale": 1.0, "route_cscale": 1.0}},
    {"name": "ss_105C_1v71", "process": "ss", "vdd": 1.71, "temp": 105, "res": "high", "cap": "high",
     "params": {"route_rscale": 1.1, "route_cscale": 1.1}},
    {"name": "ff_m10C_1v89", "process": "ff", "vdd": 1.89, "temp": -10, "res": "low", "cap": "low",
     "params": {"route_rscale": 0.9, "route_cscale": 0.9}},
]

LANE_LOG = """\
delay_code = 23
half = 0
trim_a_code = 14
trim_b_code = 17
model_eye_height_a_mv = 150.10
model_eye_height_b_mv = 141.20
model_eye_height_mv = 141.20
bit_errors = 0
bits_compared = 136
neighbour_transitions = 131
energy_pj_per_bit = 7.291
eye_height_a_mv = 160.00
eye_height_b_mv = 152.90
eye_height_mv = 152.90
model_eye_error_pct = 7.7
strobe_duty_error_ps = -12.7
cpu_seconds = 650.0
"""


def crossing(name):
    return next(entry for entry in crossed.CROSSINGS if entry.name == name)


def test_lane_commands_reach_each_crossing_from_its_locked_corner():
    lane = crossed.bench_by_name("lane")
    slow = crossed.command_for(lane, crossing("ss_m10C_1v71"), LOCKED)
    fast = crossed.command_for(lane, crossing("ff_105C_1v71"), LOCKED)
    assert slow[:7] == ["signoff", "sim", "signoff/batwire.toml", "lane", "--corner", "ss_105C_1v71", "--at"]
    assert slow[7:8] == ["temp=-10"] and "vdd=1.71" not in slow
    assert fast[:6] == ["signoff", "sim", "signoff/batwire.toml", "lane", "--corner", "ff_m10C_1v89"]
    assert fast[6:10] == ["--at", "temp=105", "--at", "vdd=1.71"]
    for command, name in ((slow, "ss_m10C_1v71"), (fast, "ff_105C_1v71")):
        assert command[-4:] == ["-j", "1", "--out", f"build/crossed/{name}/lane/signoff"]


def test_lane_refuses_crossings_that_move_the_passives():
    lane = crossed.bench_by_name("lane")
    for name in ("ss_105C_1v71_rclow", "ff_m10C_1v89_rchigh"):
        with pytest.raises(crossed.CrossedError):
            crossed.command_for(lane, crossing(name), LOCKED)
    # a crossing whose passives no locked corner has, even if it were listed
    moved = crossed.Crossing("ss_m10C_1v71", "ss", -10, 1.71, "low", "moved")
    with pytest.raises(crossed.CrossedError, match="not one"):
        crossed.lane_base(moved, LOCKED)
    # a listed crossing that is a locked corner
    same = crossed.Crossing("ss_m10C_1v71", "ss", 105, 1.71, "high", "locked")
    with pytest.raises(crossed.CrossedError, match="not a crossing"):
        crossed.lane_base(same, LOCKED)


def test_lane_commands_from_the_locked_file():
    lane = crossed.bench_by_name("lane")
    assert crossed.command_for(lane, crossing("ss_m10C_1v71")) == crossed.command_for(lane, crossing("ss_m10C_1v71"), LOCKED)
    assert crossed.command_for(lane, crossing("ff_105C_1v71")) == crossed.command_for(lane, crossing("ff_105C_1v71"), LOCKED)


def test_lane_log_gives_its_figures_and_verdict():
    figures = crossed.parse_lane(LANE_LOG)
    assert figures["eye_height_mv"] == pytest.approx(152.9) and figures["eye_height_b_mv"] == pytest.approx(152.9)
    assert figures["bits_compared"] == 136 and figures["model_eye_error_pct"] == pytest.approx(7.7)
    result = crossed.Result("lane", "ss_m10C_1v71", "abc1234", figures, 650.0)
    assert crossed.bench_verdict(result) == "pass"
    closed = crossed.parse_lane(LANE_LOG.replace("eye_height_mv = 152.90", "eye_height_mv = 61.00")
                                .replace("strobe_duty_error_ps = -12.7", "strobe_duty_error_ps = -42.1"))
    statuses = {row["figure"]: row["status"] for row in
                crossed.result_rows(crossed.Result("lane", "ss_m10C_1v71", "abc1234", closed, 650.0))}
    assert statuses["eye_height_mv"] == "fail" and statuses["strobe_duty_error_ps"] == "fail"
    assert statuses["bit_errors"] == "pass" and statuses["eye_height_a_mv"] == ""


def test_lane_log_without_its_eye_fails_in_the_table():
    text = "\n".join(line for line in LANE_LOG.splitlines() if not line.startswith("eye_height"))
    figures = crossed.parse_lane(text)
    assert "eye_height_mv" not in figures
    result = crossed.Result("lane", "ff_105C_1v71", "abc1234", figures, 650.0)
    assert crossed.bench_verdict(result) == "fail"
    with pytest.raises(crossed.CrossedError):
        crossed.parse_lane(LANE_LOG.replace("bits_compared = 136\n", ""))


def test_lane_run_is_read_from_the_folder_that_signoff_names(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "BUILD", tmp_path)
    lane, where = crossed.bench_by_name("lane"), crossing("ff_105C_1v71")
    folder = tmp_path / where.name / "lane"
    run = folder / "signoff" / "spec" / "lane" / "ff_m10C_1v89_temp_105.0_vdd_1.71"
    run.mkdir(parents=True)
    (run / "command.log").write_text(LANE_LOG)
    (folder / "sim.out").write_text("signoff sim ...\nlane ff_m10C_1v89 temp=105.0 vdd=1.71: bit_errors=0, bits_compared=136\n")
    result = crossed.collect(lane, where, 0, 650.0, "abc1234")
    assert result.error == "" and result.figures["eye_height_mv"] == pytest.approx(152.9)
    failed = crossed.collect(lane, where, 1, 650.0, "abc1234")
    assert "signoff exit 1" in failed.error and "bits_compared=136" in failed.error

    (run.parent / "ff_m10C_1v89").mkdir()
    (run.parent / "ff_m10C_1v89" / "command.log").write_text(LANE_LOG)
    assert "not one" in crossed.collect(lane, where, 0, 650.0, "abc1234").error


def test_lane_without_its_run_or_drawn_front_end_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "BUILD", tmp_path)
    lane, where = crossed.bench_by_name("lane"), crossing("ss_m10C_1v71")
    assert "no run log" in crossed.collect(lane, where, 1, 5.0, "abc1234").error
    monkeypatch.setattr(crossed, "FRONTEND_GDS", "build/layout/absent.gds")
    with pytest.raises(crossed.CrossedError, match="make layout"):
        crossed.start_run(lane, where)


def test_dry_run_lists_the_lane_at_its_two_crossings_only(capsys):
    assert crossed.main(["--bench", "lane", "--dry-run"]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert len(lines) == 2
    assert lines[0].endswith("--corner ss_105C_1v71 --at temp=-10 -j 1 --out build/crossed/ss_m10C_1v71/lane/signoff")
    assert "--corner ff_m10C_1v89 --at temp=105 --at vdd=1.71" in lines[1]
