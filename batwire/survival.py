import argparse
import datetime
import json
import resource
import subprocess
import sys
from pathlib import Path

from batwire import characterise, model
from batwire.lane import ROOT, CircuitFailure, SimulationError, setup_from_environment

CONFIG = "signoff/batwire.toml"
CORNERS = ("tt_25C_1v80", "ss_105C_1v71", "ff_m10C_1v89")
TABLE = ROOT / "batwire" / "data" / "survival.json"
BUILD = ROOT / "build" / "survival"


class CollectError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# BENCH
def bench():
    try:
        setup = setup_from_environment()
        setup, _, _ = characterise.merged_netlist(setup)
        loads = characterise.characterise_loads(setup)
        counts = characterise.characterise_survival(setup, loads)
        share = characterise.lost_share(counts)
    except (CircuitFailure, SimulationError, ValueError) as error:
        print(f"survival: {error}", file=sys.stderr)
        return 1

    figures, lost = characterise.survival_report(counts)
    (setup.folder / "survival.json").write_text(json.dumps({"condition": setup.folder.name, "lost_share": share}) + "\n")
    for name, farads in loads.items():
        print(f"{name}_load_ff = {1e15 * farads:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print("lost at codes: " + (", ".join(f"{code} ({edges} of {counts[code][0]})" for code, edges in lost.items()) or "none"))
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


# TABLES FOR THE LOGIC BENCH
def read_tables(folder):
    """Each condition's lost share from the survival runs under a signoff output folder."""
    tables = {}
    for path in sorted(Path(folder).glob("*/spec/survival/*/survival.json")):
        try:
            found = json.loads(path.read_text())
            share = [float(value) for value in found["lost_share"]]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise CollectError(f"{path}: unreadable ({error})") from None
        if len(share) != model.CODES or not all(0 <= value <= 1 for value in share):
            raise CollectError(f"{path}: lost_share is not {model.CODES} shares from 0 to 1")
        tables[path.parent.name] = share
    return tables


def collect(out, corners=CORNERS):
    """Runs the survival bench at each corner, and at each with the low supply of its crossed row, and
    writes every condition's lost share to out."""
    processes = []
    for corner in corners:
        folder = BUILD / corner
        command = ["signoff", "sim", CONFIG, "survival", "--corner", corner, "--out", str(folder)]
        log = open(BUILD / f"{corner}.log", "w")
        processes.append((corner, subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log))
    for corner, process, log in processes:
        process.wait()
        log.close()
    tables = read_tables(BUILD)
    wanted = [name for corner in corners for name in (corner, f"{corner}_vdd_1.71")]
    missing = [name for name in wanted if name not in tables]
    if missing:
        raise CollectError(f"no survival table for {', '.join(missing)}; see {BUILD}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    data = {
        "generator": f"python3 -m batwire.survival --collect, {CONFIG} survival bench through signoff sim on the tree of {commit}",
        "made": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "lost_share": {name: tables[name] for name in wanted},
    }
    Path(out).write_text(json.dumps(data, indent=1) + "\n")
    return data


def load_table(name, path=TABLE):
    """One condition's lost share from the committed table."""
    try:
        tables = json.loads(Path(path).read_text())["lost_share"]
    except (OSError, ValueError, KeyError) as error:
        raise CollectError(f"{path}: unreadable ({error})") from None
    if name not in tables:
        raise CollectError(f"{path}: no condition {name}")
    return tables[name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batwire.survival")
    parser.add_argument("--collect", nargs="?", const=str(TABLE), metavar="OUT",
                        help="run the bench at every corner and write the tables (default batwire/data/survival.json)")
    args = parser.parse_args(argv)
    if args.collect is None:
        return bench()
    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        data = collect(args.collect)
    except CollectError as error:
        print(f"survival: {error}")
        return 1
    for name, share in data["lost_share"].items():
        lost = [code for code, value in enumerate(share) if value]
        print(f"{name}: {len(lost)} codes lose edges, first {min(lost, default=model.CODES)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
