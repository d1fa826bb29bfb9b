import argparse
import json
import os
import resource
import sys
from pathlib import Path

from batwire import harness

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
TB_FILES = ["bw_bench.sv", "bw_player.sv", "bw_top.sv"]
TOP = "bw_top"
DATA = ROOT / "batwire" / "data"
TYPICAL_DATA = DATA / "tt_25C_1v80.json"
SYNTHETIC_DATA = ROOT / "tests" / "cases" / "model_synthetic.json"
TRACE_RUN = "delay_0"
RCLK_PHASES = (0.0, 0.25, 0.5, 0.75)
LOW_SUPPLY = "tt_25C_1v80_vdd_1.71"   # strobe survival of the typical transistors at 1.71 V
RESCAN_STEPS = (0, 1, 6, 7)  # insertion delays at which bits of the typical corner go to the 2 Gb/s rescan
QUIET_CORNER = "ff_105C_1v89"  # fast transistors at 105 C, where a half-mode code can step over the band between eyes
QUIET_JITTER_PS = 5          # a strobe with no supply noise on it
QUIET_STEP = 7               # every bit of that corner trains in the 2 Gb/s rescan at this insertion delay
QUIET_SEEDS = (1, 2, 3)
STILL_STEP = 5               # with no jitter, windows of that corner span two eyes at this insertion delay
FAR_STEP = 8                 # one UI: bits of that corner store codes 13 or 14, and 41 and 54, two and three eyes on
FAR_PHASE = 0.131            # rclk phase at which those bits' FIFO read offsets split between 0 and 1
FAR_SETTINGS = {"skew_sigma_ps": 10, "offset_sigma_mv": 10, "link_seed": 6}
WORKERS = 4                 # cases at once; the faults stage reruns this bench alone, so its wall time counts

# CASES
# Each run is (name, cocotb test, settings). A case that fails stays listed.
RUNS = [
    *((f"delay_{step}", "train_insertion_delay", {"step": step}) for step in range(8)),
    *((f"low_supply_delay_{step}", "train_insertion_delay", {"step": step, "survival": LOW_SUPPLY})
      for step in RESCAN_STEPS),
    *((f"quiet_strobe_{seed}", "train_insertion_delay",
       {"step": QUIET_STEP, "corner": QUIET_CORNER, "jitter_ps": QUIET_JITTER_PS, "link_seed": seed}) for seed in QUIET_SEEDS),
    ("no_jitter", "train_insertion_delay", {"step": STILL_STEP, "corner": QUIET_CORNER, "jitter_ps": 0}),
    ("far_eye", "train_insertion_delay", {"step": FAR_STEP, "corner": QUIET_CORNER, "jitter_ps": QUIET_JITTER_PS,
                                          "rclk_phase": FAR_PHASE, **FAR_SETTINGS}),
    ("offset_beyond_trim", "offset_beyond_trim", {}),
    ("no_strobe", "no_strobe", {}),
    ("eye_centre_offset", "eye_centre_offset", {}),
    ("tall_eye", "tall_eye", {}),
    ("split_eye", "split_eye", {}),
    ("stuck_bits", "stuck_bits", {}),
    *((f"rclk_phase_{int(phase * 100):02d}", "rclk_phase", {"phase": phase}) for phase in RCLK_PHASES),
    ("smallest_step", "smallest_step", {}),
    ("idle_wake", "idle_wake", {}),
    ("rate_switch", "rate_switch", {}),
    ("rate_switch_90", "rate_switch", {"phase": 0.9}),
]


class BenchError(RuntimeError):
    """A case could not run: a build error, a crash or a missing result."""


def corner_data():
    if TYPICAL_DATA.exists():
        return TYPICAL_DATA
    if SYNTHETIC_DATA.exists():
        return SYNTHETIC_DATA
    raise BenchError(f"no corner data: neither {TYPICAL_DATA.relative_to(ROOT)} nor {SYNTHETIC_DATA.relative_to(ROOT)}")


def check_corner(path):
    """The corner data must load before any case runs, so that a bad key is named here and not in a case's log."""
    from batwire import model
    try:
        model.load_corner(path)
    except model.ModelDataError as error:
        raise BenchError(f"corner data: {error}") from None


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


# BUILD AND RUN
def build(folder):
    from cocotb_tools.runner import get_runner
    from batwire import rtl

    runner = get_runner("icarus")
    sources = [Path(path) if Path(path).is_absolute() else ROOT / path for path in rtl.RTL_FILES]
    sources += [TB / name for name in TB_FILES]
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_args=["-g2012"], build_dir=folder / "build",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    except Exception as error:
        raise BenchError(f"build failed ({error}); see {folder / 'build.log'}") from None
    return runner


def run_case(runner, folder, name, test, settings, data, module="test_logic"):
    """One cocotb run; returns its record and its CPU seconds."""
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    result = run_folder / "result.json"
    if result.exists():
        result.unlink()
    environment = {
        "BATWIRE_CORNER": str(data),
        "BATWIRE_SETTINGS": json.dumps(settings),
        "BATWIRE_RESULT": str(result),
    }
    # The runner builds the simulator's PYTHONPATH from this process's own, not from extra_env.
    paths = [str(TB), str(ROOT)]
    if not all(path in sys.path for path in paths):
        sys.path[:0] = [path for path in paths if path not in sys.path]
        os.environ["PYTHONPATH"] = os.pathsep.join(paths + [os.environ.get("PYTHONPATH", "")])
    before = children_cpu()
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, testcase=test, extra_env=environment,
                    build_dir=folder / "build", test_dir=run_folder, results_xml="results.xml",
                    log_file=run_folder / "sim.log", seed=1)
    except Exception as error:
        raise BenchError(f"{name}: simulation did not finish ({error}); see {run_folder / 'sim.log'}") from None
    cpu = children_cpu() - before
    try:
        record = harness.read_result(result)
    except harness.HarnessError as error:
        raise BenchError(f"{name}: {error}; see {run_folder / 'sim.log'}") from None
    return record, cpu


_built = {}


def run_one(folder, name, test, settings, data):
    """One case in a worker process, on the runner that built the bench."""
    return run_case(_built["runner"], folder, name, test, settings, data)


def run_all(runner, folder, runs, data, workers):
    """Every run, `workers` at a time, each in its own folder; the records in the order of `runs`."""
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor

    # The runner keeps its build state in memory, so the workers are forked from this process.
    _built["runner"] = runner
    with ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("fork")) as pool:
        futures = [(name, pool.submit(run_one, folder, name, test, settings, data)) for name, test, settings in runs]
        records = {}
        for name, future in futures:
            record, cpu = future.result()
            records[name] = record
            print(f"  case {name:20s} {cpu:6.1f} s  {record['case']}: {summary(record)}")
    return records


def reset_unknown(folder):
    from batwire import rtl
    try:
        return int(rtl.reset_unknown_outputs(folder / "reset"))
    except RuntimeError as error:
        raise BenchError(f"reset test: {error}") from None


def summary(record):
    failed = [check for check in record["checks"] if not check["passed"]]
    if not failed:
        return "pass"
    return "MISS: " + "; ".join(f"{check['name']} ({check['value']})" for check in failed)


def figures(records):
    """(failed runs, runs that reported an out-of-range offset with its bit and side)."""
    failures = sum(not record["passed"] for record in records.values())
    reported = sum(bool(record["data"].get("reported")) for record in records.values())
    return failures, reported


# TRACE PLOT
def plot_trace(trace, path, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.4), sharex=True, dpi=90)
    steps = [(1e6 * t, step) for t, _, step in trace.get("steps", [])]
    ends = trace.get("ends", [])
    if steps:
        if ends:
            steps.append((1e6 * ends[-1][0], ends[-1][2] if ends[-1][2] is not None else steps[-1][1]))
        top.step([t for t, _ in steps], [s for _, s in steps], where="post", color="black")
    for time, rate, step, end in ends:
        top.annotate(f"{'1' if rate else '2'} Gb/s: {end}", (1e6 * time, step if step is not None else 0),
                     xytext=(-4, 6), textcoords="offset points", ha="right", fontsize=7)
    top.set_ylabel("step")
    top.set_yticks(range(10))
    top.set_yticklabels([harness.STEPS[k] for k in range(10)], fontsize=6)
    codes = trace.get("codes", [])
    if codes:
        times = [1e6 * t for t, _, _ in codes]
        values = list(zip(*[c for _, _, c in codes]))
        # Bits often share a code, so earlier lines are drawn wider to stay visible underneath.
        for index, (label, series) in enumerate(zip(trace.get("bits", []), values)):
            bottom.step(times, series, where="post", label=f"bit {label}", linewidth=3.0 - 0.7 * index)
        bottom.legend(fontsize=6, ncol=4, loc="upper right")
    errors = trace.get("errors", [])
    if errors:
        text = "; ".join(f"{'1' if rate else '2'} Gb/s ERRORS " + ", ".join(str(e) for e in counts)
                         for _, rate, counts in errors)
        bottom.text(0.01, 0.93, text, transform=bottom.transAxes, fontsize=6)
    bottom.set_ylabel("delay code")
    bottom.set_ylim(-4, 68)
    bottom.set_xlabel("time from start (us)")
    figure.suptitle(source, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batwire.logicbench")
    parser.add_argument("folder", nargs="?", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--trace", help="draw the training trace of the first insertion delay into this PNG")
    parser.add_argument("--only", action="append", help="run only these cases (by hand)")
    parser.add_argument("--corner-data", help="corner data to run on instead of the typical corner's file (by hand)")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"cases run at once (default {WORKERS})")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic bench: no folder given and SIGNOFF_DIR unset")
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = own_cpu()

    try:
        data = Path(args.corner_data).resolve() if args.corner_data else corner_data()
        print(f"corner data: {data.relative_to(ROOT) if data.is_relative_to(ROOT) else data.name}")
        runs = [run for run in RUNS if not args.only or run[0] in args.only]
        for path in [data] + sorted({DATA / f"{settings['corner']}.json" for _, _, settings in runs if "corner" in settings}):
            check_corner(path)
        runner = build(folder)
        records = run_all(runner, folder, runs, data, args.workers)
        unknown = reset_unknown(folder)
    except BenchError as error:
        print(f"logic bench: {error}")
        print(f"cpu_seconds = {own_cpu() - start + children_cpu():.1f}")
        return 1

    failures, reported = figures(records)
    print(f"failures = {failures}")
    print(f"cal_failures_reported = {reported}")
    for record in records.values():
        if "residual_range_mv" in record["data"]:
            low, high = record["data"]["residual_range_mv"]
            print(f"cal_residual_low_mv = {low}")
            print(f"cal_residual_high_mv = {high}")
    print(f"reset_unknown_outputs = {unknown}")

    if args.trace:
        if TRACE_RUN not in records:
            print(f"logic bench: no {TRACE_RUN} run to draw the trace from")
            return 1
        trace = records[TRACE_RUN].get("trace") or {}
        plot_trace(trace, args.trace, f"training trace, logic bench run {TRACE_RUN} ({records[TRACE_RUN]['case']}), "
                   f"RTL on the link model ({data.stem} data)")
        print(f"  trace drawn into {args.trace}")
    print(f"cpu_seconds = {own_cpu() - start + children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
