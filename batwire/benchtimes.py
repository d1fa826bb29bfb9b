import re
import sys
from dataclasses import dataclass
from pathlib import Path

CPU_PRINTED = re.compile(r"(?m)^cpu_seconds = (.*)$")
NGSPICE_ELAPSED = re.compile(r"(?m)^Total elapsed time \(seconds\) = (.*)$")


@dataclass
class Run:
    config: str
    stage: str          # "spec", or the fault whose rerun it is
    bench: str
    point: str
    wall: float = None
    cpu: float = None
    source: str = ""    # where cpu comes from: "printed", "ngspice" or "" when nothing gave it
    problem: str = ""

    @property
    def charged(self):
        """CPU seconds counted in the sums: the run's own figure, else its wall time; None for a run not read."""
        if self.problem:
            return None
        return self.cpu if self.cpu is not None else self.wall


def read_run(folder, config, stage):
    bench, point = folder.parent.name, folder.name
    run = Run(config, stage, bench, point)
    cells = folder / "cells.spice"
    log = next((folder / name for name in ("command.log", "run.log") if (folder / name).exists()), None)
    if not cells.exists() or log is None:
        run.problem = "no cells.spice" if not cells.exists() else "no command.log or run.log"
        return run
    run.wall = log.stat().st_mtime - cells.stat().st_mtime
    text = log.read_text(errors="replace")
    found = (CPU_PRINTED if log.name == "command.log" else NGSPICE_ELAPSED).findall(text)
    if found:
        try:
            run.cpu = float(found[-1].strip())
        except ValueError:
            run.problem = f"cpu figure {found[-1].strip()!r} is not a number"
            return run
        if not 0 <= run.cpu < 1e7:
            run.problem, run.cpu = f"cpu figure {run.cpu:g} s is out of range", None
            return run
        run.source = "printed" if log.name == "command.log" else "ngspice"
    return run


def bench_times(out):
    """Every bench run under one configuration's signoff folder (build/signoff/NAME), the faults' reruns too.

    signoff keeps a fault's rerun in faults/FAULT/run/, which holds spec/BENCH/POINT/ like the main run.
    """
    out = Path(out)
    if not out.is_dir():
        raise FileNotFoundError(f"{out} is not a folder")
    config = out.name
    runs = [read_run(folder, config, "spec") for folder in sorted(out.glob("spec/*/*")) if folder.is_dir()]
    for fault in sorted(path for path in out.glob("faults/*") if path.is_dir()):
        runs += [read_run(folder, config, fault.name) for folder in sorted(fault.glob("run/spec/*/*")) if folder.is_dir()]
    return runs


def bench_sums(runs):
    """{(config, stage, bench): (count, least charged, most charged, total charged)} over readable runs."""
    sums = {}
    for run in runs:
        if run.charged is None:
            continue
        key = (run.config, run.stage, run.bench)
        count, least, most, total = sums.get(key, (0, run.charged, run.charged, 0.0))
        sums[key] = (count + 1, min(least, run.charged), max(most, run.charged), total + run.charged)
    return sums


def totals(runs):
    """(spec seconds, fault seconds, unread runs, runs charged at wall time)."""
    spec = sum(run.charged for run in runs if run.stage == "spec" and run.charged is not None)
    faults = sum(run.charged for run in runs if run.stage != "spec" and run.charged is not None)
    unread = sum(run.charged is None for run in runs)
    walled = sum(run.cpu is None and run.wall is not None for run in runs)
    return spec, faults, unread, walled


def seconds(value):
    return f"{value:8.1f} s" if value is not None else "     none"


def main(argv):
    folders = [Path(name) for name in argv] or [Path("build/signoff")]
    runs = []
    try:
        for folder in folders:
            found = bench_times(folder)
            if not found:
                print(f"bench times: no runs under {folder}")
                return 1
            runs += found
    except FileNotFoundError as error:
        print(f"bench times: {error}")
        return 1

    print("bench times: wall from the run folder's file times; cpu is the command's own cpu_seconds, or for a deck "
          "ngspice's elapsed time, which it prints only for a deck without a .control block. A run with no cpu figure "
          "is charged its wall time in the sums, which is close to its CPU on one thread when no run waits for a core.")
    for run in runs:
        where = "" if run.stage == "spec" else f" (fault {run.stage})"
        print(f"  {run.config:12s} {run.bench:12s} {run.point + where:52s} wall {seconds(run.wall)}  cpu {seconds(run.cpu)}")

    print("bench cpu: runs, least and most a run, and the total, in seconds")
    for (config, stage, bench), (count, least, most, total) in bench_sums(runs).items():
        label = bench if stage == "spec" else f"{bench} (fault {stage})"
        print(f"  {config:12s} {label:40s} {count:3d} runs  {least:8.1f} to {most:8.1f} s a run  {total:9.1f} s")

    spec, faults, unread, walled = totals(runs)
    print(f"bench cpu_total = {spec + faults:.1f} s ({(spec + faults) / 60:.1f} min): benches {spec:.1f} s, "
          f"fault reruns {faults:.1f} s, over {len(runs)} runs, {walled} of them charged at wall time")
    if unread:
        for run in runs:
            if run.problem:
                print(f"bench times: {run.config} {run.bench} {run.point} ({run.stage}) not read: {run.problem}")
        print(f"bench times: the sum lacks {unread} runs that could not be read")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
