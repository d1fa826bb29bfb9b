import os

import pytest

from batwire import benchtimes


def make_run(folder, log_name, text, seconds):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / log_name).write_text(text)
    start = (folder / "cells.spice").stat().st_mtime
    os.utime(folder / log_name, (start + seconds, start + seconds))


def spec_run(root, bench, point, log_name, text, seconds):
    make_run(root / "spec" / bench / point, log_name, text, seconds)


def fault_run(root, fault, bench, point, log_name, text, seconds):
    make_run(root / "faults" / fault / "run" / "spec" / bench / point, log_name, text, seconds)


def by_place(runs):
    return {(run.stage, run.bench, run.point): run for run in runs}


# ONE RUN
def test_command_and_deck_runs(tmp_path):
    spec_run(tmp_path, "lane", "tt", "command.log", "bit_errors = 0\ncpu_seconds = 612.5\n", 300)
    spec_run(tmp_path, "dline", "ss", "run.log", "Total elapsed time (seconds) = 41.2 \n", 45)
    runs = by_place(benchtimes.bench_times(tmp_path))
    lane, dline = runs[("spec", "lane", "tt")], runs[("spec", "dline", "ss")]
    assert (lane.wall, lane.cpu, lane.source) == (300, 612.5, "printed")
    assert (dline.wall, dline.cpu, dline.source) == (45, 41.2, "ngspice")
    assert lane.charged == 612.5 and dline.charged == 41.2


def test_last_printed_cpu_is_taken(tmp_path):
    spec_run(tmp_path, "lane", "tt", "command.log", "cpu_seconds = 10.0\nmore\ncpu_seconds = 20.0\n", 30)
    assert benchtimes.bench_times(tmp_path)[0].cpu == 20.0


def test_deck_with_control_block_is_charged_its_wall_time(tmp_path):
    spec_run(tmp_path, "strobe_park", "ff", "run.log", "park_edges = 0\n", 330)
    run = benchtimes.bench_times(tmp_path)[0]
    assert run.cpu is None and run.source == ""
    assert run.charged == 330


def test_run_without_log_is_unread(tmp_path):
    folder = tmp_path / "spec" / "lane" / "ff"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    run = benchtimes.bench_times(tmp_path)[0]
    assert (run.bench, run.point, run.wall, run.cpu, run.charged) == ("lane", "ff", None, None, None)
    assert run.problem


@pytest.mark.parametrize("text", ["cpu_seconds = fast\n", "cpu_seconds = 1.2.3\n", "cpu_seconds = nan\n",
                                  "cpu_seconds = -4\n"])
def test_garbled_cpu_figure_is_unread(tmp_path, text):
    spec_run(tmp_path, "model", "tt", "command.log", text, 100)
    run = benchtimes.bench_times(tmp_path)[0]
    assert run.charged is None and run.problem


# FAULT RERUNS
def test_fault_reruns_are_counted_under_their_fault(tmp_path):
    spec_run(tmp_path, "dline", "ss", "run.log", "Total elapsed time (seconds) = 400.0\n", 410)
    fault_run(tmp_path, "dline_bank_swap", "dline", "ss", "run.log", "Total elapsed time (seconds) = 380.0\n", 390)
    fault_run(tmp_path, "txdriver_rs_swap", "model", "ss", "command.log", "cpu_seconds = 530.0\n", 560)
    runs = by_place(benchtimes.bench_times(tmp_path))
    assert runs[("dline_bank_swap", "dline", "ss")].cpu == 380.0
    assert runs[("txdriver_rs_swap", "model", "ss")].cpu == 530.0
    spec, faults, unread, walled = benchtimes.totals(list(runs.values()))
    assert (spec, faults, unread, walled) == (400.0, 910.0, 0, 0)


# SUMS
def test_bench_sums_pick_least_and_most_in_either_order(tmp_path):
    for first, second in ((100.0, 300.0), (300.0, 100.0)):
        root = tmp_path / f"{first:g}"
        spec_run(root, "lane", "a_corner", "command.log", f"cpu_seconds = {first}\n", 10)
        spec_run(root, "lane", "b_corner", "command.log", f"cpu_seconds = {second}\n", 10)
        sums = benchtimes.bench_sums(benchtimes.bench_times(root))
        assert sums[(root.name, "spec", "lane")] == (2, 100.0, 300.0, 400.0)


def test_whole_sum_over_benches_faults_and_walled_runs(tmp_path, capsys):
    root = tmp_path / "batwire"
    spec_run(root, "lane", "tt", "command.log", "cpu_seconds = 600.0\n", 700)
    spec_run(root, "sa", "tt", "run.log", "decision_ps = 300\n", 30)
    fault_run(root, "logic_cal_range", "logic", "none", "command.log", "cpu_seconds = 500.0\n", 200)
    other = tmp_path / "rx_frontend"
    spec_run(other, "fe_decision", "tt", "run.log", "decision_ps = 350\n", 90)
    assert benchtimes.main([str(root), str(other)]) == 0
    printed = capsys.readouterr().out
    assert "bench cpu_total = 1220.0 s" in printed
    assert "benches 720.0 s, fault reruns 500.0 s, over 4 runs, 2 of them charged at wall time" in printed


def test_unread_run_fails_the_report(tmp_path, capsys):
    spec_run(tmp_path, "lane", "tt", "command.log", "cpu_seconds = 600.0\n", 700)
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    assert benchtimes.main([str(tmp_path)]) == 1
    assert "not read" in capsys.readouterr().out


def test_empty_or_missing_folder_fails(tmp_path):
    assert benchtimes.main([str(tmp_path)]) == 1
    assert benchtimes.main([str(tmp_path / "absent")]) == 1
