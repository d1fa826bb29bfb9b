import argparse
import csv
import datetime
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from batwire import measure

ROOT = Path(__file__).resolve().parent.parent
# ngspice expands $PDK_ROOT itself, so no path of one machine is written into a deck
LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

UI = 500e-12
EDGE = 40e-12
STEP = 5e-12
RUN = 40  # bits in each long run
SETTLE = 8  # bits after an isolated bit

# Typical MIM density and perimeter term of the kit's cap_mim_m3_1
MIM_AREA_FF = 2.0
MIM_PERIMETER_FF = 0.19

RS_WIDTHS = [2.5, 3.0, 3.5, 4.0]
CC_SIDES = [6.0, 9.0, 12.0, 15.0]
EYE_WINDOW_MV = (150.0, 250.0)


class SweepError(RuntimeError):
    pass


# PATTERN

def pattern():
    """Long runs with an isolated bit after the first two, then two PRBS7 periods."""
    return ([0] * RUN + [1] + [0] * SETTLE + [1] * RUN + [0] + [1] * SETTLE + [0] * RUN
            + measure.prbs7(127) * 2)


def prbs_start():
    return 3 * RUN + 2 * SETTLE + 2 + 127


def rising_step_bit():
    return RUN + 1 + SETTLE


def falling_step_bit():
    return 2 * RUN + 2 * SETTLE + 2


def pwl_text(bits):
    # The source is inverted because a kit inverter sits between it and the driver.
    points = []
    previous = None
    for index, bit in enumerate(bits):
        level = 1 - bit
        if previous is None:
            points.append((0.0, level))
        elif level != previous:
            points.append((index * UI, previous))
            points.append((index * UI + EDGE, level))
        previous = level
    return " ".join(f"{time * 1e9:.4f}n {{{level}*vdd}}" for time, level in points)


# MEASUREMENTS

def eye_height(time, signal, bits, first_bit, ui=UI, search_ui=2.0):
    """Eye height of signal (positive for a one) at the best sampling phase.

    Returns (height, phase), where phase is measured from the start of each bit
    and may exceed one UI to absorb the path's latency.
    """
    bits = np.asarray(bits)
    index = np.arange(first_bit, len(bits))
    if len(index) == 0 or not (bits[index] == 1).any() or not (bits[index] == 0).any():
        raise SweepError("eye window holds no bits of both values")
    if time[-1] < (len(bits) - 1) * ui:
        raise SweepError("waveform ends before the pattern")
    best = (-np.inf, 0.0)
    for phase in np.arange(0.0, search_ui * ui, STEP):
        sample_times = index * ui + phase
        if sample_times[-1] > time[-1]:
            continue
        height = measure.eye_height(np.interp(sample_times, time, signal), bits[index])[0]
        if height > best[0]:
            best = (height, phase)
    if not np.isfinite(best[0]):
        raise SweepError("no sampling phase fits in the waveform")
    return best


def step_bandwidth(time, stimulus, response, step_time, window, fmax=5e9):
    """3 dB bandwidth from one step, as the ratio of the spectra of the derivatives.

    Dividing by the stimulus spectrum removes the source's own edge. The
    magnitude is normalised to its value at DC and the first frequency where it
    falls below 1/sqrt(2) is returned, or inf if it never does below fmax.
    """
    keep = (time >= step_time - 1e-9) & (time <= step_time + window)
    if keep.sum() < 10:
        raise SweepError("step window holds no samples")
    t = time[keep]
    dx = np.diff(stimulus[keep])
    dy = np.diff(response[keep])
    middle = 0.5 * (t[1:] + t[:-1])
    if abs(dx.sum()) < 1e-3:
        raise SweepError("stimulus has no step in the window")
    dc = dy.sum() / dx.sum()
    if abs(dc) < 1e-9:
        raise SweepError("response has no step in the window")
    frequencies = np.arange(10e6, fmax, 10e6)
    kernel = np.exp(-2j * np.pi * np.outer(frequencies, middle))
    ratio = np.abs((kernel @ dy) / (kernel @ dx)) / abs(dc)
    below = np.nonzero(ratio < 2 ** -0.5)[0]
    if len(below) == 0:
        return np.inf
    k = below[0]
    if k == 0:
        return frequencies[0]
    f0, f1 = frequencies[k - 1], frequencies[k]
    r0, r1 = ratio[k - 1], ratio[k]
    return f0 + (r0 - 2 ** -0.5) * (f1 - f0) / (r0 - r1)


def mim_ff(side):
    return MIM_AREA_FF * side * side + MIM_PERIMETER_FF * 4 * side


# NETLISTS

RS_LINE = re.compile(r"^(xrs\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__nfet_01v8_lvt)\s+.*$", re.M)
CC_LINE = re.compile(r"^(xcc\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1)\s+.*$", re.M)
GEOMETRY = "w={rs_w} l={rs_l} ad={rs_w*0.29} as={rs_w*0.29} pd={2*(rs_w+0.29)} ps={2*(rs_w+0.29)}"


def rs_geometry():
    text = (ROOT / "spice" / "tx_driver.sp").read_text()
    match = re.search(r"^xrs\s.*\bw=([0-9.]+)\s+l=([0-9.]+)", text, re.M)
    if not match:
        raise SweepError("no Rs device (xrs) in spice/tx_driver.sp")
    return match.group(1), match.group(2)


def rs_length():
    return float(rs_geometry()[1])


def parametric_blocks(folder):
    """Copies of tx_driver and rx_ref with Rs and Cc set by deck parameters."""
    driver = (ROOT / "spice" / "tx_driver.sp").read_text()
    driver, rs_count = RS_LINE.subn(lambda m: f"{m.group(1)} {GEOMETRY}", driver)
    driver, cc_count = CC_LINE.subn(lambda m: f"{m.group(1)} w={{cc_side}} l={{cc_side}}", driver)
    # Only the reference's lvt devices of exactly the driver's Rs size are its copies.
    width, length = rs_geometry()
    unit = re.compile(r"^(x\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__nfet_01v8_lvt)\s+"
                      rf"w={re.escape(width)}\s+l={re.escape(length)}\s.*$", re.M)
    reference = (ROOT / "spice" / "rx_ref.sp").read_text()
    reference, unit_count = unit.subn(lambda m: f"{m.group(1)} {GEOMETRY}", reference)
    if rs_count != 1 or cc_count != 1 or unit_count != 16:
        raise SweepError("Rs, Cc or the reference's 16 Rs copies not found in the block files")
    (folder / "tx_driver.sp").write_text(driver)
    (folder / "rx_ref.sp").write_text(reference)


def deck(points, rs_l):
    bits = pattern()
    stop = len(bits) * UI
    lines = [
        "Cc and Rs sweep",
        f".lib {LIB} tt",
        f".include {CELLS}",
        ".include tx_driver.sp",
        f".include {ROOT / 'spice' / 'rx_tia.sp'}",
        ".include rx_ref.sp",
        f".include {ROOT / 'spice' / 'channel.sp'}",
        ".param vdd=1.8",
        ".temp 25",
        f".param rs_w={points[0][0]} rs_l={rs_l} cc_side={points[0][1]}",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* DATA SOURCE",
        f"vsrc src 0 pwl({pwl_text(bits)})",
        "rsrc src srcin 150",
        "xinv srcin 0 0 vdd vdd din sky130_fd_sc_hd__inv_2",
        "",
        "* LINK",
        "xdrv din vdd padtx vdd 0 tx_driver",
        "xtiapark padtx outpark 0 vdd 0 rx_tia",
        "xch padtx padrx ntx1 nrx1 ntx2 nrx2 channel rscale=1 cscale=1",
        "xdrvpark 0 0 padrx vdd 0 tx_driver",
        "xtia padrx out vdd vdd 0 rx_tia",
        "xref ref vdd vdd 0 rx_ref",
        "* two sense amplifier inputs on each",
        "cout out 0 140f",
        "cref ref 0 140f",
        "",
        "* NEIGHBOURS HELD LOW",
        "xn1drv 0 vdd ntx1 vdd 0 tx_driver",
        "xn1tia nrx1 n1out vdd vdd 0 rx_tia",
        "cn1 n1out 0 140f",
        "xn2drv 0 vdd ntx2 vdd 0 tx_driver",
        "xn2tia nrx2 n2out vdd vdd 0 rx_tia",
        "cn2 n2out 0 140f",
        "",
        "* RS AT THE LINE LEVEL",
        "* An idle rx_tia gives the line level, which a copy of Rs sees from ground.",
        "xtrip trip tripout vdd vdd 0 rx_tia",
        "etrip rsdrive 0 trip 0 1",
        "vrs rsdrive rsdrain 0",
        "xrstest rsdrain vdd 0 0 sky130_fd_pr__nfet_01v8_lvt " + GEOMETRY,
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, (width, side) in enumerate(points):
        lines += [
            f"alterparam rs_w={width}",
            f"alterparam cc_side={side}",
            "reset",
            f"tran 5p {stop * 1e9:.3f}n 0 10p",
            "linearize din out ref trip i(vrs)",
            f"wrdata point{index}.txt din out ref trip i(vrs)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_table(path):
    if not path.exists():
        raise SweepError(f"{path.name} was not written")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != len(names):
        raise SweepError(f"{path.name} is incomplete")
    return {name: data[:, k] for k, name in enumerate(names)}


def point_figures(table):
    bits = pattern()
    time = table["time"]
    if time[-1] < len(bits) * UI * 0.999:
        raise SweepError("transient stopped early")
    out, ref, din = table["out"], table["ref"], table["din"]
    zero_level = np.interp((RUN - 0.5) * UI, time, out)
    one_level = np.interp((rising_step_bit() + RUN - 0.5) * UI, time, out)
    ref_level = np.interp((RUN - 0.5) * UI, time, ref)
    current = abs(np.median(table["i(vrs)"]))
    if current <= 0:
        raise SweepError("no current in the Rs copy")
    resistance = np.median(table["trip"]) / current
    # The TIA inverts, so a one leaves out below ref.
    eye, phase = eye_height(time, ref - out, bits, prbs_start())
    window = (RUN - 1) * UI
    rise = step_bandwidth(time, din, out, rising_step_bit() * UI, window)
    fall = step_bandwidth(time, din, out, falling_step_bit() * UI, window)
    return {
        "rs_ohm": resistance,
        "bw_rise_ghz": rise / 1e9,
        "bw_fall_ghz": fall / 1e9,
        "bw_ghz": min(rise, fall) / 1e9,
        "eye_mv": eye * 1e3,
        "phase_ps": phase * 1e12,
        "swing_mv": (zero_level - one_level) * 1e3,
        "ref_error_mv": (ref_level - 0.5 * (zero_level + one_level)) * 1e3,
    }


def choose(rows):
    low, high = EYE_WINDOW_MV
    fitting = [row for row in rows if low <= row["eye_mv"] <= high]
    if not fitting:
        return None
    return max(fitting, key=lambda row: (row["bw_ghz"], -row["eye_mv"]))


# REPORT

def number(value, digits):
    return "> 5" if np.isinf(value) else f"{value:.{digits}f}"


def write_results(rows, chosen, out_folder, command, rs_l, cpu_seconds):
    out_folder.mkdir(parents=True, exist_ok=True)
    fields = ["rs_w_um", "rs_l_um", "cc_side_um", "cc_ff", "rs_ohm", "bw_rise_ghz",
              "bw_fall_ghz", "bw_ghz", "eye_mv", "phase_ps", "swing_mv", "ref_error_mv", "chosen"]
    with (out_folder / "table.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        for row in rows:
            writer.writerow([row["rs_w"], rs_l, row["cc_side"], f"{row['cc_ff']:.1f}",
                             f"{row['rs_ohm']:.0f}", f"{row['bw_rise_ghz']:.3f}",
                             f"{row['bw_fall_ghz']:.3f}", f"{row['bw_ghz']:.3f}",
                             f"{row['eye_mv']:.1f}", f"{row['phase_ps']:.0f}",
                             f"{row['swing_mv']:.1f}", f"{row['ref_error_mv']:.1f}",
                             int(row is chosen)])

    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    low, high = EYE_WINDOW_MV
    text = [
        "# Cc and Rs sweep",
        "",
        f"Run on {today} with `{command}`, {len(rows)} points in {cpu_seconds / 60:.1f} CPU minutes, "
        "schematic, typical corner (tt, 1.80 V, 25 C).",
        "",
        "Each point is one transient of the pair: a kit inverter into tx_driver, the channel "
        "(rscale=1, cscale=1) with both neighbours held low by their own drivers, rx_tia with a "
        "parked tx_driver on its pad, a parked rx_tia on the driver's pad, and rx_ref. The outputs "
        "carry 140 fF each, the gates of two sense amplifiers.",
        "",
        f"- Cc is the MIM capacitor (w = l = side) at the typical {MIM_AREA_FF} fF/um2 and "
        f"{MIM_PERIMETER_FF} fF/um of perimeter.",
        f"- Rs is the nfet_01v8_lvt resistor (l = {rs_l} um, gate at vdd), given as the line level "
        "over its current with its source grounded, which is the triode resistance that carries a "
        "long run of zeros. The line level is that of an idle rx_tia.",
        "- The bandwidth is taken from the two long-run steps of the driver input (din) to the TIA "
        "output. The spectrum of the output's derivative is divided by that of the input's, "
        "normalised to its DC value, and the first frequency below -3 dB is given. The worse of "
        "the rising and falling steps is the one that counts. A value of \"> 5\" never falls "
        "below -3 dB under 5 GHz.",
        "- The eye height is ref minus out (a one drives out below ref) over one PRBS7 period at "
        "2 Gb/s after a settling period, at the best sampling phase. The long-run swing and the "
        f"offset of ref from the midpoint of the long-run levels are taken after {RUN} identical bits.",
        f"- The chosen pair has the most bandwidth among the pairs whose eye lies within {low:.0f} to "
        f"{high:.0f} mV at this corner, which leaves room for the 80 mV needed at the slow corner.",
        "",
        "| Rs w (um) | Rs (ohm) | Cc side (um) | Cc (fF) | BW rise (GHz) | BW fall (GHz) | "
        "Eye (mV) | Long-run swing (mV) | ref offset (mV) | |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        mark = "chosen" if row is chosen else ""
        text.append(
            f"| {row['rs_w']} | {row['rs_ohm']:.0f} | {row['cc_side']} | {row['cc_ff']:.0f} | "
            f"{number(row['bw_rise_ghz'], 2)} | {number(row['bw_fall_ghz'], 2)} | "
            f"{row['eye_mv']:.0f} | {row['swing_mv']:.0f} | {row['ref_error_mv']:.1f} | {mark} |")
    text.append("")
    if chosen is None:
        text.append(f"No pair has an eye within {low:.0f} to {high:.0f} mV, so none is chosen.")
    else:
        text.append(
            f"The chosen pair is Rs w = {chosen['rs_w']} um (about {chosen['rs_ohm']:.0f} ohm) with "
            f"Cc side = {chosen['cc_side']} um (about {chosen['cc_ff']:.0f} fF).")
    text.append("")
    (out_folder / "table.md").write_text("\n".join(text))


# PAIR BENCH

PAIR_RUN = 256  # layout of the data in benches/pair_prbs.sp
PAIR_PRBS_START = 2 * PAIR_RUN + 18
PAIR_PERIODS = 3


def pair_report(path, vdd):
    """Figures of one run of benches/pair_prbs.sp, read from its wrdata file."""
    table = read_table(Path(path))
    time = table["time"]
    count = PAIR_PRBS_START + 127 * PAIR_PERIODS
    if time[-1] < (count - 1) * UI:
        raise SweepError("transient stopped early")
    # The data is read back from the driver input, so the bench and this
    # report cannot disagree on the pattern.
    bits = (np.interp((np.arange(count) + 0.5) * UI, time, table["din"]) > vdd / 2).astype(int)
    expected_runs = (bits[:PAIR_RUN] == 0).all() and (bits[PAIR_RUN + 9:2 * PAIR_RUN + 9] == 1).all()
    if not expected_runs or bits[PAIR_RUN] != 1 or bits[2 * PAIR_RUN + 9] != 0:
        raise SweepError("driver input does not carry the long runs of the pair bench")

    # Long-run levels are averaged over the last 32 bits of each run, because
    # the neighbours' edges ride on them.
    out, ref = table["out"], table["ref"]
    def level(signal, end_bit):
        keep = (time >= (end_bit - 32) * UI) & (time < end_bit * UI)
        return signal[keep].mean()
    zero_level = level(out, PAIR_RUN)
    one_level = level(out, 2 * PAIR_RUN + 9)
    ref_level = 0.5 * (level(ref, PAIR_RUN) + level(ref, 2 * PAIR_RUN + 9))
    middle = 0.5 * (zero_level + one_level)
    eye, phase = eye_height(time, ref - out, bits, PAIR_PRBS_START + 127)
    samples = np.interp(np.arange(PAIR_PRBS_START + 127, count) * UI + phase, time, ref - out)
    ones = bits[PAIR_PRBS_START + 127:] == 1
    centre = 0.5 * (samples[ones].min() + samples[~ones].max())
    isolated_one = np.interp(PAIR_RUN * UI + phase, time, ref - out)
    isolated_zero = np.interp((2 * PAIR_RUN + 9) * UI + phase, time, ref - out)

    window = time >= (PAIR_PRBS_START + 127) * UI
    span = time[window][-1] - time[window][0]
    def average(name):
        return -np.trapezoid(table[name][window], time[window]) / span
    lines = [
        f"long-run out, zeros {zero_level * 1e3:.1f} mV, ones {one_level * 1e3:.1f} mV, "
        f"midpoint {middle * 1e3:.1f} mV",
        f"ref {ref_level * 1e3:.1f} mV, ref - midpoint {(ref_level - middle) * 1e3:.1f} mV "
        f"({100 * (ref_level - middle) / abs(zero_level - one_level):.1f} % of the long-run swing "
        f"{abs(zero_level - one_level) * 1e3:.1f} mV)",
        f"eye height {eye * 1e3:.1f} mV over {127 * (PAIR_PERIODS - 1)} bits at {phase * 1e12:.0f} ps "
        f"after the bit starts at the driver input, eye centre {centre * 1e3:.1f} mV from ref",
        f"isolated one after {PAIR_RUN} zeros {isolated_one * 1e3:.1f} mV, isolated zero after "
        f"{PAIR_RUN} ones {isolated_zero * 1e3:.1f} mV (ref - out, a one is positive)",
        f"rx_tia supply {average('i(vtia)') * 1e3:.3f} mA, rx_ref supply {average('i(vref)') * 1e3:.3f} mA",
        f"tx_driver {average('i(vdrv)') * vdd * UI * 1e12:.3f} pJ/bit",
    ]
    return lines


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep Cc and Rs of the signalling pair at tt.")
    parser.add_argument("--rs-widths", type=float, nargs="+", default=RS_WIDTHS)
    parser.add_argument("--cc-sides", type=float, nargs="+", default=CC_SIDES)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "sweep")
    parser.add_argument("--out", type=Path, default=ROOT / "runs" / "sweep")
    parser.add_argument("--pair", type=Path, help="report a wrdata file of benches/pair_prbs.sp instead")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)

    if args.pair:
        try:
            print("\n".join(pair_report(args.pair, args.vdd)))
        except (SweepError, ValueError, OSError) as error:
            print(f"{args.pair}: {error}", file=sys.stderr)
            return 1
        return 0

    build = args.build.resolve()
    build.mkdir(parents=True, exist_ok=True)
    for stale in build.glob("point*.txt"):
        stale.unlink()
    (build / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    parametric_blocks(build)
    rs_l = rs_length()
    points = [(width, side) for width in args.rs_widths for side in args.cc_sides]
    (build / "sweep.sp").write_text(deck(points, rs_l))

    started = _cpu_children()
    with (build / "sweep.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=build, stdout=log,
                                stderr=subprocess.STDOUT)
    cpu_seconds = _cpu_children() - started
    if result.returncode != 0:
        print(f"ngspice exited with {result.returncode}, see {build / 'sweep.log'}", file=sys.stderr)
        return 1

    rows = []
    failed = False
    for index, (width, side) in enumerate(points):
        try:
            row = point_figures(read_table(build / f"point{index}.txt"))
        except (SweepError, ValueError) as error:
            print(f"point {index} (Rs w={width}, Cc side={side}) failed: {error}", file=sys.stderr)
            failed = True
            continue
        row.update(rs_w=width, cc_side=side, cc_ff=mim_ff(side))
        rows.append(row)
        print(f"Rs w={width} ({row['rs_ohm']:.0f} ohm) Cc side={side} ({row['cc_ff']:.0f} fF): "
              f"bw {row['bw_ghz']:.2f} GHz, eye {row['eye_mv']:.0f} mV")
    if failed:
        return 1

    chosen = choose(rows)
    command = "python3 -m batwire.sweep" + ("" if argv is None and len(sys.argv) == 1
                                            else " " + " ".join(sys.argv[1:] if argv is None else argv))
    write_results(rows, chosen, args.out, command, rs_l, cpu_seconds)
    return 0 if chosen is not None else 1


def _cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
