import os

from batwire import benchtimes


def make_run(root, bench, corner, log_name, text, seconds):
    folder = root / "batwire" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / log_name).write_text(text)
    start = (folder / "cells.spice").stat().st_mtime
    os.utime(folder / log_name, (start + seconds, start + seconds))


def test_command_and_deck_runs(tmp_path):
    make_run(tmp_path, "lane", "tt", "command.log", "bit_errors = 0\ncpu_seconds = 612.5\n", 300)
    make_run(tmp_path, "dline", "ss", "run.log", "Total elapsed time (seconds) = 41.2\n", 45)
    rows = {(bench, corner): (wall, cpu) for bench, corner, wall, cpu in benchtimes.bench_times(tmp_path)}
    assert rows[("lane", "tt")][0] == 300
    assert rows[("lane", "tt")][1] == 612.5
    assert rows[("dline", "ss")] == (45, 41.2)


def test_run_without_log_is_unread(tmp_path):
    folder = tmp_path / "batwire" / "spec" / "lane" / "ff"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    assert benchtimes.bench_times(tmp_path) == [("lane", "ff", None, None)]


def test_empty_folder_fails(tmp_path, capsys):
    assert benchtimes.main([str(tmp_path)]) == 1
