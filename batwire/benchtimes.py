import re
import sys
from pathlib import Path


def bench_times(out):
    """(bench, corner, wall seconds, CPU seconds) for every run under a signoff output folder."""
    rows = []
    for run in sorted(Path(out).glob("*/spec/*/*")):
        if not run.is_dir():
            continue
        start = (run / "cells.spice").stat().st_mtime if (run / "cells.spice").exists() else None
        log = next((run / name for name in ("command.log", "run.log") if (run / name).exists()), None)
        if start is None or log is None:
            rows.append((run.parent.name, run.name, None, None))
            continue
        text = log.read_text(errors="replace")
        cpu = re.findall(r"(?m)^cpu_seconds = (\S+)", text) or re.findall(r"Total elapsed time \(seconds\) = (\S+)", text)
        rows.append((run.parent.name, run.name, log.stat().st_mtime - start, float(cpu[-1]) if cpu else None))
    return rows


def main(argv):
    out = Path(argv[0] if argv else "build/signoff")
    rows = bench_times(out)
    if not rows:
        print(f"bench times: no runs under {out}")
        return 1
    print("bench times: wall from the run folder's file times; cpu is the command's own cpu_seconds, or a deck's ngspice elapsed time on one thread, which ngspice does not print for a deck with a .control block")
    for bench, corner, wall, cpu in rows:
        shown = [f"{value:8.1f} s" if value is not None else "     none" for value in (wall, cpu)]
        print(f"  {bench:10s} {corner:40s} wall {shown[0]}  cpu {shown[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
