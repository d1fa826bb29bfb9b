import json

import pytest

from batwire import harness, logicbench


def record(case, passed_checks, reported=False):
    checks = [{"name": f"check {k}", "passed": passed, "value": k, "expect": None}
              for k, passed in enumerate(passed_checks)]
    return {"case": case, "passed": bool(checks) and all(passed_checks), "checks": checks,
            "data": {"reported": reported}}


class FakeRunner:
    """Stands for the cocotb runner: writes a given text as the run's result, or raises."""

    def __init__(self, text=None, error=None):
        self.text = text
        self.error = error

    def test(self, **options):
        if self.error:
            raise self.error
        if self.text is not None:
            result = options["test_dir"] / "result.json"
            result.write_text(self.text)


# FIGURES
def test_failures_count_every_failed_run_in_either_order():
    runs = {"a": record("a", [True, True]), "b": record("b", [True, False]), "c": record("c", [False])}
    assert logicbench.figures(runs) == (2, 0)
    assert logicbench.figures(dict(reversed(list(runs.items())))) == (2, 0)


def test_reported_counts_only_runs_that_say_so():
    runs = {"bad": record("bad", [True], reported=True), "good": record("good", [True])}
    assert logicbench.figures(runs) == (0, 1)


def test_summary_names_the_failed_checks_only():
    text = logicbench.summary(record("x", [True, False, False]))
    assert text.startswith("MISS")
    assert "check 1" in text and "check 2" in text and "check 0" not in text
    assert logicbench.summary(record("x", [True])) == "pass"


# RUNS
def test_run_case_returns_the_written_record(tmp_path):
    good = json.dumps(record("delay 0", [True]))
    result, cpu = logicbench.run_case(FakeRunner(good), tmp_path, "delay_0", "train_insertion_delay", {}, "corner.json")
    assert result["case"] == "delay 0"
    assert cpu >= 0


@pytest.mark.parametrize("runner", [
    FakeRunner(),                                     # the run wrote nothing
    FakeRunner("{\"case\": \"x\", \"passed\""),       # garbled
    FakeRunner(json.dumps({"case": "x", "passed": True, "checks": []})),   # a pass with no check
    FakeRunner(error=RuntimeError("vvp crashed")),
])
def test_run_case_without_a_sound_result_cannot_run(tmp_path, runner):
    with pytest.raises(logicbench.BenchError):
        logicbench.run_case(runner, tmp_path, "delay_0", "train_insertion_delay", {}, "corner.json")


def test_stale_result_is_not_taken(tmp_path):
    (tmp_path / "delay_0").mkdir()
    (tmp_path / "delay_0" / "result.json").write_text(json.dumps(record("old", [True])))
    with pytest.raises(logicbench.BenchError):
        logicbench.run_case(FakeRunner(), tmp_path, "delay_0", "train_insertion_delay", {}, "corner.json")


# CORNER DATA
def test_corner_data_falls_back_to_the_synthetic_corner(tmp_path, monkeypatch):
    synthetic = tmp_path / "synthetic.json"
    synthetic.write_text("{}")
    monkeypatch.setattr(logicbench, "TYPICAL_DATA", tmp_path / "missing.json")
    monkeypatch.setattr(logicbench, "SYNTHETIC_DATA", synthetic)
    assert logicbench.corner_data() == synthetic


def test_no_corner_data_cannot_run(tmp_path, monkeypatch):
    monkeypatch.setattr(logicbench, "TYPICAL_DATA", tmp_path / "missing.json")
    monkeypatch.setattr(logicbench, "SYNTHETIC_DATA", tmp_path / "missing too.json")
    monkeypatch.setattr(logicbench, "ROOT", tmp_path)
    with pytest.raises(logicbench.BenchError):
        logicbench.corner_data()


# CASE LIST
def test_every_case_of_the_bench_is_listed_once():
    names = [name for name, _, _ in logicbench.RUNS]
    assert len(names) == len(set(names))
    tests = {test for _, test, _ in logicbench.RUNS}
    assert tests == {"train_insertion_delay", "offset_beyond_trim", "no_strobe", "eye_centre_offset", "tall_eye",
                     "split_eye", "stuck_bits", "rclk_phase", "smallest_step", "idle_wake", "rate_switch"}
    steps = sorted(settings["step"] for _, test, settings in logicbench.RUNS
                   if test == "train_insertion_delay" and "survival" not in settings and "corner" not in settings)
    assert steps == list(range(8))
    low = [settings for _, test, settings in logicbench.RUNS if settings.get("survival") == logicbench.LOW_SUPPLY]
    assert sorted(settings["step"] for settings in low) == list(logicbench.RESCAN_STEPS)
    quiet = [settings for _, _, settings in logicbench.RUNS
             if settings.get("jitter_ps") == logicbench.QUIET_JITTER_PS and settings["step"] == logicbench.QUIET_STEP]
    assert sorted(settings["link_seed"] for settings in quiet) == list(logicbench.QUIET_SEEDS)
    far = [settings for name, _, settings in logicbench.RUNS if name == "far_eye"]
    assert far and far[0]["corner"] == logicbench.QUIET_CORNER and far[0]["jitter_ps"] == logicbench.QUIET_JITTER_PS


def test_named_corner_data_is_committed():
    for _, _, settings in logicbench.RUNS:
        if "corner" in settings:
            logicbench.check_corner(logicbench.DATA / f"{settings['corner']}.json")


# TRACE
def test_trace_plot_is_a_small_png(tmp_path):
    trace = {"bits": [0, 5], "steps": [(0.1e-6, 0, 1), (0.2e-6, 0, 2), (1.5e-6, 0, 9)],
             "codes": [(0.3e-6, 0, [4, 8]), (0.4e-6, 0, [8, 12]), (1.4e-6, 0, [20, 30])]}
    path = tmp_path / "trace.png"
    logicbench.plot_trace(trace, path, "test trace")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 200_000


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logicbench.main([]) != 0


def test_results_path_missing_fails():
    with pytest.raises(harness.HarnessError):
        harness.write_result(None, {"case": "x", "passed": True, "checks": []})


# MODEL BENCH BOOKKEEPING
@pytest.fixture(scope="module")
def synthetic():
    model = pytest.importorskip("batwire.model")
    return model, model.load_corner(logicbench.SYNTHETIC_DATA)


def test_skew_folded_into_the_delay_tables_moves_edges_by_the_skew(synthetic):
    model, corner = synthetic
    from batwire import modelbench
    skew = 37e-12
    with_skew = model.Link(corner, harness.FULL_UI, skews=[skew] + [0.0] * 15)
    folded = model.Link(modelbench.skewed(corner, skew), harness.FULL_UI)
    for half in (0, 1):
        assert with_skew.cka_edges(0, 5, 3, 20, half)[0] == pytest.approx(folded.cka_edges(0, 5, 3, 20, half)[0])
        assert with_skew.cka_edges(0, 5, 3, 20, half)[1] == pytest.approx(folded.cka_edges(0, 5, 3, 20, half)[1])
    assert modelbench.skewed(corner, skew).threshold_a == pytest.approx(corner.threshold_a)


def test_stored_codes_map_field_by_field(synthetic):
    from batwire import modelbench
    codes = modelbench.as_codes({"code": 41, "half": 1, "trim_a": 3, "trim_b": 29, "slip": 5, "fifo_offset": 2,
                                 "clipped": 0})
    assert (codes.code, codes.half, codes.trim_a, codes.trim_b) == (41, True, 3, 29)


def test_half_rate_bits_are_shared_over_every_bit(synthetic):
    model, corner = synthetic
    from batwire import modelbench
    stored = [{"code": 24, "half": 1, "trim_a": 16, "trim_b": 16}] * 16
    errors, bits, assumed = modelbench.half_rate(corner, [0.0] * 16, stored, total=1600)
    assert bits == 1600
    assert errors >= 0
    assert assumed["noise_rms"] == corner.noise_rms


def test_model_bench_outside_signoff_fails(monkeypatch, capsys):
    from batwire import modelbench
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main([]) == 1
    assert "cpu_seconds = " in capsys.readouterr().out


@pytest.mark.parametrize("widths", [[0.8, 0.5, 0.9, 0.7], [0.7, 0.9, 0.5, 0.8]])
def test_eye_width_reports_the_worst_bit_in_either_order(synthetic, monkeypatch, widths):
    model, corner = synthetic
    from batwire import modelbench
    by_delay = {}

    def fake_width(skewed_corner, codes):
        return {"width_ui": by_delay[round(float(skewed_corner.delay_rise_normal[0]) * 1e15)]}
    skews = [k * 1e-12 for k in range(len(widths))]
    for skew, width in zip(skews, widths):
        by_delay[round((float(corner.delay_rise_normal[0]) + skew) * 1e15)] = width
    monkeypatch.setattr(model, "eye_width", fake_width)
    stored = [{"code": 10, "half": 0, "trim_a": 16, "trim_b": 16}] * len(widths)
    bit, worst = modelbench.eye_widths(corner, skews, stored)
    assert worst["width_ui"] == 0.5
    assert bit == widths.index(0.5)


@pytest.mark.parametrize("margins", [[0.03, 0.01, 0.05], [0.05, 0.01, 0.03]])
def test_isolated_bits_sum_errors_and_keep_the_worst_margin(synthetic, monkeypatch, margins):
    model, corner = synthetic
    from batwire import modelbench
    results = iter([{"errors": int(m < 0.02), "worst_margin": m} for m in margins])
    monkeypatch.setattr(model, "isolated_bit", lambda skewed_corner, codes: next(results))
    stored = [{"code": 10, "half": 0, "trim_a": 16, "trim_b": 16}] * len(margins)
    errors, worst, _ = modelbench.isolated_bits(corner, [0.0] * len(margins), stored)
    assert errors == 1
    assert worst == 0.01


# WAKE AND SWITCH FIGURES
def wake_data(first, second, lost=(0, 0)):
    return {"switch_2to1": {"count": {"word_clocks": first}, "lost": lost[0]},
            "switch_1to2": {"count": {"word_clocks": second}, "lost": lost[1]}}


@pytest.mark.parametrize("first, second, label", [(28.0, 45.5, "1 to 2 Gb/s"), (45.5, 28.0, "2 to 1 Gb/s")])
def test_switch_count_takes_the_worse_direction_in_either_order(first, second, label):
    from batwire import modelbench
    assert modelbench.worst_count(wake_data(first, second), modelbench.SWITCHES) == (label, 45.5)


def test_a_case_without_a_count_leaves_the_figure_unmeasured():
    from batwire import modelbench
    data = wake_data(28.0, 30.0)
    data["switch_1to2"]["count"] = None
    assert modelbench.worst_count(data, modelbench.SWITCHES) == ("1 to 2 Gb/s", None)
    del data["switch_2to1"]
    assert modelbench.worst_count(data, modelbench.SWITCHES)[1] is None
    assert modelbench.lost_words(data, modelbench.SWITCHES) is None


def test_a_count_after_skipped_or_stray_words_is_not_a_count():
    from batwire import modelbench
    for flaw in ({"skipped": 1}, {"stray": 2}):
        data = wake_data(28.0, 30.0)
        data["switch_2to1"]["count"].update(flaw)
        assert modelbench.worst_count(data, modelbench.SWITCHES) == ("2 to 1 Gb/s", None)


def test_words_lost_add_over_both_cases():
    from batwire import modelbench
    assert modelbench.lost_words(wake_data(20.0, 21.0, lost=(2, 1)), modelbench.SWITCHES) == 3


def test_wake_figures_print_and_a_missing_case_prints_none(capsys, synthetic):
    from batwire import modelbench
    _, corner = synthetic
    data = wake_data(28.0, 45.5, lost=(0, 1))
    data.update({"wake_2g": {"count": {"word_clocks": 22.0}, "lost": 0}, "wake_1g": {"count": {"word_clocks": 21.0}, "lost": 0}})
    assert modelbench.print_wake(corner, data)
    out = capsys.readouterr().out
    assert "wake_word_clocks = 22.00" in out and "switch_word_clocks = 45.50" in out
    assert "words_lost_switch = 1" in out and "words_lost_idle = 0" in out
    assert "wake_settle_ns = 4" in out
    del data["wake_1g"]
    assert not modelbench.print_wake(corner, data)
    out = capsys.readouterr().out
    assert "wake_word_clocks =" not in out and "words_lost_idle =" not in out


def test_corner_data_without_a_key_stops_the_bench_before_any_case(tmp_path, capsys):
    data = json.loads(logicbench.SYNTHETIC_DATA.read_text())
    del data["wake_settle"]
    path = tmp_path / "old.json"
    path.write_text(json.dumps(data))
    assert logicbench.main([str(tmp_path / "work"), "--corner-data", str(path)]) == 1
    out = capsys.readouterr().out
    assert "wake_settle is missing" in out and "cpu_seconds = " in out
    assert not (tmp_path / "work" / "build").exists()
