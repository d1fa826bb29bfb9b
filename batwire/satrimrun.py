import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/batwire.toml"
CORNER = "tt_25C_1v80"
SAMPLES = 100
OUT = ROOT / "runs" / "satrim"
WORK = ROOT / "build" / "satrimrun"
ROW = "sa_offset_trimmed"
LAYOUT_KEYS = ("layout", "extracted", "parasitics", "netlist")

# FIGURES OF ONE SAMPLE
CODES = ("trim_a", "trim_b", "cal_fail")
MILLIVOLTS = ("residual_mv", "residual_a_mv", "residual_b_mv", "hysteresis_a_mv", "hysteresis_b_mv")
PICOSECONDS = ("duty_error_ps", "duty_error_a_ps", "duty_error_b_ps")
FIGURES = CODES + MILLIVOLTS + PICOSECONDS + ("cpu_seconds",)
VALUE = re.compile(r"^(\w+) = (\S+)\s*$")


class RunError(RuntimeError):
    """The run or its records cannot be read, so no table can stand for it."""


def figures_of(text):
    """Every 'name = number' line of a command log. A figure printed twice or not as a number is an error."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise RunError(f"{name} is printed as {word!r}, not a number") from None
        if not np.isfinite(value):
            raise RunError(f"{name} is printed as {word}")
        if name in found:
            raise RunError(f"{name} is printed twice")
        found[name] = value
    return found


def seed_of(header_text):
    seeds = re.findall(r"(?im)^\.option\s+seed\s*=\s*(\d+)", header_text)
    if len(seeds) != 1:
        raise RunError(f"the header sets {len(seeds)} seeds, not one")
    return int(seeds[0])


def failure_of(text):
    lines = [line.strip() for line in text.splitlines() if "satrim failed" in line]
    return lines[-1] if lines else None


def read_sample(folder):
    """One sample's row: seed and figures, or seed and the reason it has none."""
    folder = Path(folder)
    row = {"sample": sample_number(folder), "seed": None}
    try:
        row["seed"] = seed_of((folder / "header.spice").read_text())
    except (OSError, RunError) as error:
        return row | {"failure": f"no seed: {error}"}
    try:
        text = (folder / "command.log").read_text()
    except OSError:
        return row | {"failure": "no command log"}
    try:
        found = figures_of(text)
    except RunError as error:
        return row | {"failure": str(error)}
    missing = [name for name in FIGURES if name not in found]
    if missing:
        return row | {"failure": failure_of(text) or f"no {', '.join(missing)}"}
    return row | {name: found[name] for name in FIGURES}


def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", Path(folder).name)
    if not match:
        raise RunError(f"{folder} is not a sample folder")
    return int(match.group(1))


def sample_rows(runs, samples, corner=CORNER):
    """A row for each of the samples asked for. A sample with no folder is a failure."""
    folders = {sample_number(path): path for path in Path(runs).glob(f"{corner}_sample_*") if path.is_dir()}
    rows = []
    for sample in range(1, samples + 1):
        if sample in folders:
            rows.append(read_sample(folders[sample]))
        else:
            rows.append({"sample": sample, "seed": None, "failure": "no run folder"})
    return rows


def statistics(values):
    """(worst by magnitude, mean, sigma) of a figure over the samples that gave it."""
    values = np.asarray([value for value in values if value is not None], dtype=float)
    if not len(values):
        raise RunError("no sample gave this figure")
    worst = values[np.argmax(np.abs(values))]
    return float(worst), float(np.mean(values)), float(np.std(values, ddof=1)) if len(values) > 1 else 0.0


def row_limit(config):
    """The row's maximum, from the limits file that the configuration includes."""
    data = tomllib.loads((ROOT / config).read_text())
    included = data.get("include")
    sources = [data] + ([tomllib.loads((ROOT / included).read_text())] if included else [])
    for source in sources:
        for spec in source.get("spec", []):
            if spec.get("name") == ROW:
                if "max" not in spec:
                    raise RunError(f"row {ROW} has no max")
                return float(spec["max"])
    raise RunError(f"{config} holds no row {ROW}")


def netlist_of(config, cell="rx_frontend"):
    data = tomllib.loads((ROOT / config).read_text())
    settings = [data.get("library", {})] + [entry for entry in data.get("cell", []) if entry.get("name") == cell]
    return "extracted" if any(key in entry for entry in settings for key in LAYOUT_KEYS) else "schematic"


# TABLE
def table(rows, limit):
    good = [row for row in rows if "failure" not in row]
    lines = ["Written by `python3 -m batwire.satrimrun` from the run that README.md describes.", "",
             "| Sample | Seed | trim_a | trim_b | cal_fail | residual_a_mv | residual_b_mv | residual_mv | duty_error_a_ps | duty_error_b_ps | CPU (s) | Result |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        seed = row["seed"] if row["seed"] is not None else "-"
        if "failure" in row:
            lines.append(f"| {row['sample']} | {seed} | | | | | | | | | | failed: {row['failure']} |")
            continue
        result = "pass" if row["residual_mv"] <= limit and not row["cal_fail"] else "miss"
        lines.append(f"| {row['sample']} | {seed} | {row['trim_a']:.0f} | {row['trim_b']:.0f} | {row['cal_fail']:.0f} | "
                     f"{row['residual_a_mv']:.2f} | {row['residual_b_mv']:.2f} | {row['residual_mv']:.2f} | "
                     f"{row['duty_error_a_ps']:.1f} | {row['duty_error_b_ps']:.1f} | "
                     f"{row['cpu_seconds']:.0f} | {result} |")
    lines += ["", "| Figure | Worst | Mean | Sigma |", "|---|---|---|---|"]
    if good:
        for name in ("residual_a_mv", "residual_b_mv", "residual_mv", "duty_error_a_ps", "duty_error_b_ps", "duty_error_ps", "cpu_seconds"):
            worst, mean, sigma = statistics([row[name] for row in good])
            lines.append(f"| {name} | {worst:.2f} | {mean:.2f} | {sigma:.2f} |")
    misses = sum(row["residual_mv"] > limit or bool(row["cal_fail"]) for row in good)
    failures = len(rows) - len(good)
    lines += ["", f"{len(good)} of {len(rows)} samples gave figures, {failures} failed to run, "
                  f"and {misses} missed the limit of {limit:g} mV or failed calibration."]
    return "\n".join(lines) + "\n", failures, misses


def readme(config, samples, netlist, commit, summary, failures, misses):
    return "\n".join([
        "# Sense-amplifier offset after trim, mismatch samples",
        "",
        f"`python3 -m batwire.satrimrun` ran `signoff sim {config} satrim --corner {CORNER} --samples {samples}` "
        f"on commit {commit} and wrote table.md from each sample's command log. rx_frontend was simulated from its "
        f"{netlist}, so every figure here is from the {netlist} with the kit's mismatch models at the typical corner.",
        "",
        "Each sample holds rx_frontend in calibration, runs the logic's binary search of both trims on the "
        "transistors, then bisects the pad level that flips each sense amplifier with `cal` low. The residual is "
        "v(xfe.ref) - v(xfe.tia) at the flip, averaged over both signs of the decision before it. "
        "The duty-cycle errors are the settled values at the SA clock pins, with the strobe path at delay code 32.",
        "",
        f"signoff printed: {summary or 'no summary line'}",
        "",
        *([f"{config} is a scratch configuration that is not committed, not the project's {CONFIG}.", ""]
          if config != CONFIG else []),
        f"{failures} samples failed to run and {misses} missed the limit or failed calibration.",
        "",
    ])


def git_commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise RunError("git cannot name the commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batwire.satrimrun")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("-j", "--jobs", type=int, help="cores for signoff (its own default when left out)")
    args = parser.parse_args(argv)
    if args.samples < 2:
        print("satrimrun: signoff draws 2 or more samples")
        return 2

    try:
        limit = row_limit(args.config)
        commit = git_commit()
        command = ["signoff", "sim", args.config, "satrim", "--corner", CORNER, "--samples", str(args.samples),
                   "--out", str(WORK.relative_to(ROOT)), *(["-j", str(args.jobs)] if args.jobs else [])]
        print(" ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(done.stdout + done.stderr)
        summary = next((line.strip() for line in done.stdout.splitlines() if line.startswith("Not a sign-off")), None)
        if done.returncode not in (0, 1) or summary is None:
            raise RunError(f"signoff sim ended with exit {done.returncode} and no summary")
        runs = WORK / "spec" / "satrim"
        rows = sample_rows(runs, args.samples)
        text, failures, misses = table(rows, limit)
    except RunError as error:
        print(f"satrimrun: {error}")
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(text)
    (out / "README.md").write_text(readme(args.config, args.samples, netlist_of(args.config), commit, summary, failures, misses))
    print(text)
    return 1 if failures or misses else 0


if __name__ == "__main__":
    sys.exit(main())
