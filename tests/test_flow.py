import json
from pathlib import Path

import pytest

from batwire import flow

CASES = Path(__file__).resolve().parent / "cases"


def write_block(work, block, slack_text, sdc_text, route=None, final=None):
    paths = flow.folders(work, block)
    for path in paths.values():
        path.mkdir(parents=True, exist_ok=True)
    (paths["reports"] / "6_corner_slack.rpt").write_text(slack_text)
    (paths["results"] / "6_final.sdc").write_text(sdc_text)
    (paths["logs"] / "5_2_route.json").write_text(json.dumps(route or {"detailedroute__route__drc_errors": 0}))
    (paths["logs"] / "6_report.json").write_text(json.dumps(final or {
        "finish__design__instance__count__stdcell": 1234,
        "finish__design__instance__count__class:sequential_cell": 321,
        "finish__design__instance__area__stdcell": 5678.5}))


# CORNER SLACK
def test_known_report_gives_each_corner_and_check_its_worst_group():
    slack = flow.corner_slack((CASES / "flow_corner_slack.rpt").read_text())
    assert slack == {("setup", "slow"): -0.3614, ("hold", "slow"): 0.2266,
                     ("setup", "fast"): 1.3993, ("hold", "fast"): -0.0637}


def test_garbled_slack_line_fails():
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.corner_slack((CASES / "flow_corner_slack_garbled.rpt").read_text())


def test_missing_corner_fails():
    text = (CASES / "flow_corner_slack.rpt").read_text()
    with pytest.raises(flow.FlowError, match="no hold slack at the fast corner"):
        flow.corner_slack(text[:text.index("corner fast check hold")])


def test_empty_slack_report_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack("")


# DERATE
def test_derate_is_read_from_the_sdc():
    assert flow.derate_pct((CASES / "flow_final.sdc").read_text()) == pytest.approx(5.0)


def test_derate_takes_the_smaller_side_in_either_order():
    late_wide = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.1000\n"
    early_wide = "set_timing_derate -late 1.0500\nset_timing_derate -early 0.9000\n"
    assert flow.derate_pct(late_wide) == pytest.approx(5.0)
    assert flow.derate_pct(early_wide) == pytest.approx(5.0)
    assert flow.derate_pct("set_timing_derate -early 0.9\nset_timing_derate -late 1.1\n") == pytest.approx(10.0)


def test_missing_or_garbled_derate_fails():
    with pytest.raises(flow.FlowError, match="no early or no late"):
        flow.derate_pct("set_timing_derate -late 1.0500\n")
    with pytest.raises(flow.FlowError, match="no early or no late"):
        flow.derate_pct("create_clock -name rclk -period 4.0000 [get_ports {rclk}]\n")
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.derate_pct("set_timing_derate -early\nset_timing_derate -late 1.05\n")


# WORSE OF TWO BLOCKS
def figures(violations, derate, slack):
    return {"route_violations": violations, "derate_pct": derate,
            **{f"{check}_slack_{corner}_ns": slack + offset
               for offset, (check, corner) in enumerate((c, k) for c in flow.CHECKS for k in flow.CORNERS)}}


def test_worse_block_is_taken_in_both_orders():
    first = figures(violations=3, derate=5.0, slack=0.2)
    second = figures(violations=0, derate=7.0, slack=-0.1)
    expected = {"route_violations": 3, "derate_pct": 5.0, "setup_slack_slow_ns": -0.1, "setup_slack_fast_ns": 0.9,
                "hold_slack_slow_ns": 1.9, "hold_slack_fast_ns": 2.9}
    for order in ({"bw_tx": first, "bw_rx": second}, {"bw_rx": second, "bw_tx": first}):
        assert flow.combined(order) == pytest.approx(expected)


# WHOLE BLOCK
def test_block_figures_from_known_reports(tmp_path):
    write_block(tmp_path, "bw_tx", (CASES / "flow_corner_slack.rpt").read_text(), (CASES / "flow_final.sdc").read_text(),
                route={"detailedroute__route__drc_errors": 4})
    found = flow.block_figures(tmp_path, "bw_tx")
    assert found["route_violations"] == 4
    assert found["derate_pct"] == pytest.approx(5.0)
    assert found["setup_slack_slow_ns"] == -0.3614
    assert found["hold_slack_fast_ns"] == -0.0637
    assert (found["cells"], found["flops"], found["area_um2"]) == (1234, 321, 5678.5)


def test_missing_report_fails(tmp_path):
    write_block(tmp_path, "bw_rx", (CASES / "flow_corner_slack.rpt").read_text(), (CASES / "flow_final.sdc").read_text())
    (flow.folders(tmp_path, "bw_rx")["results"] / "6_final.sdc").unlink()
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.block_figures(tmp_path, "bw_rx")


def test_missing_or_garbled_metric_fails(tmp_path):
    text = (CASES / "flow_corner_slack.rpt").read_text()
    sdc = (CASES / "flow_final.sdc").read_text()
    write_block(tmp_path, "bw_rx", text, sdc, route={"detailedroute__route__wirelength": 10})
    with pytest.raises(flow.FlowError, match="drc_errors missing"):
        flow.block_figures(tmp_path, "bw_rx")
    write_block(tmp_path, "bw_rx", text, sdc, route={"detailedroute__route__drc_errors": "ERR"})
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.block_figures(tmp_path, "bw_rx")
    write_block(tmp_path, "bw_rx", text, sdc)
    (flow.folders(tmp_path, "bw_rx")["logs"] / "6_report.json").write_text("{\"finish__")
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.block_figures(tmp_path, "bw_rx")


# STEP TIMES
def test_step_times_read_the_closing_time_line(tmp_path):
    (tmp_path / "3_3_place_gp.log").write_text(
        "placing\nElapsed time: 1:02.50[h:]min:sec. CPU time: user 100.25 sys 4.75 (168%). Peak memory: 900000KB.\n")
    (tmp_path / "5_2_route.log").write_text(
        "Elapsed time: 1:00:03.00[h:]min:sec. CPU time: user 7000.00 sys 10.00 (194%). Peak memory: 1KB.\n")
    (tmp_path / "4_1_cts.tmp.log").write_text("still running\n")
    assert flow.step_times(tmp_path) == [("3_3_place_gp", 62.5, 105.0), ("5_2_route", 3603.0, 7010.0)]


# WHOLE RUN
def fake_flow(tmp_path, monkeypatch, recipe):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text(f"%:\n\t{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    return tmp_path / "build"


def test_failed_step_exits_non_zero_without_figures(tmp_path, monkeypatch, capsys):
    build = fake_flow(tmp_path, monkeypatch, "@exit 2")
    assert flow.main(["--build", str(build)]) == 1
    printed = capsys.readouterr().out
    assert "flow failed on bw_tx, bw_rx" in printed
    assert " = " not in printed


def test_failed_run_keeps_its_summary(tmp_path, monkeypatch):
    build = fake_flow(tmp_path, monkeypatch, "@exit 2")
    summary = tmp_path / "summary.txt"
    assert flow.main(["--build", str(build), "--summary", str(summary)]) == 1
    text = summary.read_text()
    assert "flow failed on bw_tx, bw_rx" in text
    assert " = " not in text


def test_flow_without_reports_exits_non_zero(tmp_path, monkeypatch, capsys):
    build = fake_flow(tmp_path, monkeypatch, "@true")
    assert flow.main(["--build", str(build)]) == 1
    printed = capsys.readouterr().out
    assert "missing report" in printed
    assert " = " not in printed
