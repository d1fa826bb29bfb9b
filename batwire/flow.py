import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "sky130hd"
VARIANT = "base"
BLOCKS = ("bw_tx", "bw_rx")
THREADS = {"bw_tx": 1, "bw_rx": 2}
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowError(RuntimeError):
    """A flow step failed, or a report is missing or cannot be read."""


def folders(work, block):
    return {kind: work / kind / PLATFORM / block / VARIANT for kind in ("logs", "reports", "results")}


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# REPORT PARSING
def corner_slack(text):
    """{(check, corner): worst slack in ns} from the final report's slack of each corner by path group."""
    slack = {}
    key = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        header = re.fullmatch(r"corner (\S+) check (\S+)", line)
        if header:
            key = (header.group(2), header.group(1))
            if key in slack:
                raise FlowError(f"corner slack: line {number} repeats {key}")
            slack[key] = None
            continue
        group = re.fullmatch(r"(\S+)\s+(-?\d+\.\d+)", line)
        if group is None or key is None:
            raise FlowError(f"corner slack: line {number} not understood: {line!r}")
        value = float(group.group(2))
        slack[key] = value if slack[key] is None else min(slack[key], value)

    for check in CHECKS:
        for corner in CORNERS:
            if slack.get((check, corner)) is None:
                raise FlowError(f"corner slack: no {check} slack at the {corner} corner")
    return slack


def derate_pct(text):
    """Smallest on-chip variation derate, in percent, among the set_timing_derate lines of the flow's SDC."""
    early = []
    late = []
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        factors = [float(word) for word in words[1:] if re.fullmatch(r"\d+(\.\d+)?", word)]
        if len(factors) != 1:
            raise FlowError(f"derate: line not understood: {line!r}")
        if "-early" in words:
            early.append(factors[0])
        elif "-late" in words:
            late.append(factors[0])
        else:
            raise FlowError(f"derate: neither early nor late: {line!r}")
    if not early or not late:
        raise FlowError("derate: the SDC has no early or no late derate")
    return round(100 * min(1 - max(early), min(late) - 1), 6)


def metric(metrics, name):
    if name not in metrics:
        raise FlowError(f"metric {name} missing")
    value = metrics[name]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"metric {name} is not a number: {value!r}")
    return value


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error


def step_times(log_dir):
    """(step, wall seconds, CPU seconds) of every finished step, from the time line that ends each log."""
    steps = []
    for log in sorted(Path(log_dir).glob("*.log")):
        found = re.search(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+)",
                          log.read_text(errors="replace"))
        if found is None:
            continue
        hours, minutes, seconds, user, system = found.groups()
        wall = 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
        steps.append((log.stem, wall, float(user) + float(system)))
    return steps


def block_figures(work, block):
    """Figures of one block, each read from the flow's own reports."""
    paths = folders(work, block)
    slack = corner_slack(read_text(paths["reports"] / "6_corner_slack.rpt"))
    route = read_metrics(paths["logs"] / "5_2_route.json")
    final = read_metrics(paths["logs"] / "6_report.json")
    return {
        "route_violations": metric(route, "detailedroute__route__drc_errors"),
        "derate_pct": derate_pct(read_text(paths["results"] / "6_final.sdc")),
        **{f"{check}_slack_{corner}_ns": slack[check, corner] for check in CHECKS for corner in CORNERS},
        "cells": metric(final, "finish__design__instance__count__stdcell"),
        "flops": metric(final, "finish__design__instance__count__class:sequential_cell"),
        "area_um2": metric(final, "finish__design__instance__area__stdcell"),
    }


WORST = {"route_violations": max, "derate_pct": min,
         **{f"{check}_slack_{corner}_ns": min for check in CHECKS for corner in CORNERS}}


def combined(figures):
    """The worse of the blocks for each judged figure."""
    return {name: pick(block[name] for block in figures.values()) for name, pick in WORST.items()}


# RUN
def start(block, work, threads):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    paths = folders(work, block)
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / block / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={threads}", "TMPDIR=/tmp",
               str(paths["logs"] / "6_report.log"), str(paths["results"] / "6_final.sdc")]
    log = open(work / "flow.log", "w")
    return subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=work), log


def run(build):
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    started = time.monotonic()
    running = {}
    for block in BLOCKS:
        process, log = start(block, build / block, THREADS[block])
        running[process.pid] = (block, process, log)

    results = {}
    while running:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        block, process, log = running.pop(pid)
        log.close()
        process.returncode = os.waitstatus_to_exitcode(status)
        results[block] = (process.returncode, usage.ru_utime + usage.ru_stime, time.monotonic() - started)
    return results


def report(build, results):
    lines = []
    failed = []
    for block in BLOCKS:
        code, cpu, wall = results[block]
        lines.append(f"  {block}: exit {code}, wall {wall:.0f} s, cpu {cpu:.0f} s")
        for step, step_wall, step_cpu in step_times(folders(build / block, block)["logs"]):
            lines.append(f"    {step:28s} wall {step_wall:7.1f} s  cpu {step_cpu:7.1f} s")
        if code != 0:
            failed.append(block)
    if failed:
        raise FlowError(f"flow failed on {', '.join(failed)} (see flow.log in each block's folder)\n" + "\n".join(lines))

    figures = {block: block_figures(build / block, block) for block in BLOCKS}
    for name, value in combined(figures).items():
        lines.append(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for block in BLOCKS:
        lines.append(f"cells_{block} = {figures[block]['cells']}")
        lines.append(f"flops_{block} = {figures[block]['flops']}")
        lines.append(f"area_{block}_um2 = {figures[block]['area_um2']:.1f}")
        lines.append(f"cpu_{block}_s = {results[block][1]:.1f}")
    return lines


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        raise FlowError("git rev-parse failed")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "rtl", "flow"], cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() + (" with local changes in rtl/ or flow/" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batwire.flow")
    parser.add_argument("--build", type=Path, help="build folder (default: $SIGNOFF_DIR/flow)")
    parser.add_argument("--summary", type=Path, help="also write the printed lines to this file")
    args = parser.parse_args(argv)

    build = args.build or (Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else None)
    if build is None:
        print("flow: no build folder given and SIGNOFF_DIR unset")
        return 2
    build = build.resolve()

    revision = None
    try:
        revision = commit() if args.summary else None
        results = run(build)
        lines = report(build, results)
        status = 0
    except (FlowError, OSError) as error:
        lines = [f"flow: {error}"]
        status = 1

    print("\n".join(lines))
    if args.summary and revision:
        args.summary.parent.mkdir(parents=True, exist_ok=True)
        args.summary.write_text(f"Written by `make flow` (python3 -m batwire.flow) on commit {revision}.\n\n"
                                + "\n".join(lines) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
