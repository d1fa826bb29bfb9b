import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import erfc

from batwire import model

# SCAN SETTINGS
BER_TARGET = 1e-12
BER_FLOOR = 1e-30           # below any figure printed, so log scales stay finite
STROBE_STEP = 2e-12
THRESHOLD_STEP = 0.5e-3
KERNEL_SIGMAS = 9.0        # a 1e-12 edge lies 7 sigmas out, so a shorter kernel would cut it off
RATES = {"full": (model.UI_FULL, ""), "half": (model.UI_HALF, "_1g")}
LOG_FIELDS = ("code", "half", "trim_a", "trim_b")


@dataclass(frozen=True)
class Span:
    low: float
    high: float

    @property
    def width(self):
        return self.high - self.low

    @property
    def centre(self):
        return (self.low + self.high) / 2


# ERROR PROBABILITY
def error_probability(margins, noise_rms):
    """Chance that Gaussian input noise carries each margin (already less the SA's least input) below zero."""
    margins = np.asarray(margins, dtype=float)
    if noise_rms <= 0:
        return (margins <= 0).astype(float)
    return 0.5 * erfc(margins / (math.sqrt(2) * noise_rms))


def gaussian_kernel(sigma, step):
    """Normalised Gaussian weights on the scan grid."""
    if sigma <= 0:
        return np.ones(1)
    reach = int(math.ceil(KERNEL_SIGMAS * sigma / step))
    offsets = np.arange(-reach, reach + 1) * step
    weights = np.exp(-0.5 * (offsets / sigma) ** 2)
    return weights / weights.sum()


def open_span(positions, ber, target):
    """Span of positions around the lowest BER whose BER lies below target, with interpolated ends, or None."""
    positions = np.asarray(positions, dtype=float)
    logs = np.log10(np.maximum(np.asarray(ber, dtype=float), BER_FLOOR))
    heights = math.log10(target) - logs
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return None

    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < positions.size - 1 and heights[right + 1] > 0:
        right += 1

    def crossing(outside, inside):
        fraction = heights[outside] / (heights[outside] - heights[inside])
        return float(positions[outside] + fraction * (positions[inside] - positions[outside]))

    low = positions[0] if left == 0 else crossing(left - 1, left)
    high = positions[-1] if right == positions.size - 1 else crossing(right + 1, right)
    return Span(float(low), float(high))


# SCANS
def _samples(corner, codes, ui, jitter_rms, step):
    """SA input of every sampled bit on a strobe grid that reaches one UI plus the jitter kernel either side."""
    kernel = gaussian_kernel(jitter_rms, step)
    reach = int(round(ui / step)) + kernel.size // 2
    grid = np.arange(-reach, reach + 1) * step
    v, sent, sides = model._prbs_samples(corner, codes, ui, grid)
    return grid, kernel, v, sent, sides


def timing_bathtub(corner, codes, ui=model.UI_FULL, jitter_rms=None, step=STROBE_STEP, target=BER_TARGET):
    """BER against a common shift of both strobe edges from the stored code, at the stored trims.

    Each bit's error chance comes from its own margin and the corner's input noise, and the mean over
    the bits is then averaged over a Gaussian strobe jitter."""
    codes = model.as_codes(codes)
    jitter = model.strobe_jitter_rms(corner, codes.code) if jitter_rms is None else float(jitter_rms)
    grid, kernel, v, sent, sides = _samples(corner, codes, ui, jitter, step)
    thresholds = np.where(sides == "a", corner.threshold_a[codes.trim_a], corner.threshold_b[codes.trim_b])
    margins = np.where(sent[None, :] == 1, v - thresholds[None, :], thresholds[None, :] - v) - corner.sa_min_input
    ber = np.convolve(error_probability(margins, corner.noise_rms).mean(axis=1), kernel, mode="valid")
    shifts = grid[kernel.size // 2:grid.size - kernel.size // 2]
    span = open_span(shifts, ber, target)
    return {"shifts": shifts, "ber": ber, "span": span, "ui": ui, "jitter_rms": jitter, "bits": int(sent.size)}


def threshold_bathtub(corner, codes, ui=model.UI_FULL, jitter_rms=None, step=THRESHOLD_STEP, target=BER_TARGET,
                      strobe_step=STROBE_STEP):
    """BER of each SA against its threshold (SA input difference, V) at the stored strobe, with the strobe jitter."""
    codes = model.as_codes(codes)
    jitter = model.strobe_jitter_rms(corner, codes.code) if jitter_rms is None else float(jitter_rms)
    grid, kernel, v, sent, sides = _samples(corner, codes, ui, jitter, strobe_step)
    centre = grid.size // 2
    near = v[centre - kernel.size // 2:centre + kernel.size // 2 + 1]

    reach = corner.swing
    thresholds = np.arange(-int(round(reach / step)), int(round(reach / step)) + 1) * step
    result = {"thresholds": thresholds, "jitter_rms": jitter, "ui": ui}
    for side in ("a", "b"):
        chosen = sides == side
        levels = near[:, chosen]
        ones = sent[chosen] == 1
        ber = np.empty(thresholds.size)
        for index, threshold in enumerate(thresholds):
            margins = np.where(ones[None, :], levels - threshold, threshold - levels) - corner.sa_min_input
            ber[index] = kernel @ error_probability(margins, corner.noise_rms).mean(axis=1)
        span = open_span(thresholds, ber, target)
        table = corner.thresholds(side)
        open_codes = [] if span is None else [code for code in range(model.TRIMS) if span.low < table[code] < span.high]
        result[side] = {"ber": ber, "span": span, "stored": float(table[codes.trim(side)]), "codes": open_codes}
    return result


# STORED CODES
def read_codes(path, rate="full"):
    """Bit 0's stored codes from the lines that the model bench prints (bit0_code = 15, and _1g for 1 Gb/s)."""
    suffix = RATES[rate][1]
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None
    values = {}
    for field in LOG_FIELDS:
        found = re.findall(rf"^bit0_{field}{suffix} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{path}: bit0_{field}{suffix} is printed {len(found)} times, not once")
        if not re.fullmatch(r"\d+", found[0]):
            raise ValueError(f"{path}: bit0_{field}{suffix} is {found[0]!r}, not a whole code")
        values[field] = int(found[0])
    return model.Codes(**values)


# REPORT
def report(corner, codes, timing, quiet, threshold, drift):
    ui = timing["ui"]
    lines = [
        f"corner = {corner.corner}",
        f"codes = {codes.code}, half {int(codes.half)}, trims {codes.trim_a} and {codes.trim_b}",
        f"    assumes {corner.noise_rms * 1e3:.3g} mV rms noise and {timing['jitter_rms'] * 1e12:.3g} ps rms strobe jitter, "
        f"BER target {BER_TARGET:g}, {timing['bits']} bits of PRBS7",
    ]
    at_code = float(np.interp(0.0, timing["shifts"], timing["ber"]))
    lines.append(f"timing_ber_at_code = {max(at_code, BER_FLOOR):.2g}")
    span = timing["span"]
    if span is None:
        lines.append("timing_open_ui = 0")
    else:
        lines += [
            f"timing_open_ui = {span.width / ui:.3f}",
            f"timing_open_ps = {span.width * 1e12:.1f}",
            f"timing_low_ps = {span.low * 1e12:.1f}",
            f"timing_high_ps = {span.high * 1e12:.1f}",
            f"timing_centre_ps = {span.centre * 1e12:.1f}",
        ]
    quiet_width = 0.0 if quiet["span"] is None else quiet["span"].width / ui
    lines += [f"timing_open_without_jitter_ui = {quiet_width:.3f}", "    the same scan with the input noise alone"]
    for side in ("a", "b"):
        result = threshold[side]
        lines.append(f"threshold_stored_{side}_mv = {result['stored'] * 1e3:.1f}")
        if result["span"] is None:
            lines.append(f"threshold_open_{side}_mv = 0")
            continue
        lines += [
            f"threshold_open_{side}_mv = {result['span'].width * 1e3:.1f}",
            f"threshold_low_{side}_mv = {result['span'].low * 1e3:.1f}",
            f"threshold_high_{side}_mv = {result['span'].high * 1e3:.1f}",
        ]
        if result["codes"]:
            lines.append(f"trim_open_{side} = {result['codes'][0]} to {result['codes'][-1]}")
        else:
            lines.append(f"trim_open_{side} = none")
    lines += [
        f"drift_shift_ps = {drift['shift_s'] * 1e12:.1f}",
        f"drift_margin_at_code_mv = {drift['margin_at_code'] * 1e3:.1f}",
        f"drift_margin_mv = {drift['margin'] * 1e3:.1f}",
        f"    noise-free worst margin after {model.DRIFT_KELVIN:g} C of drift either way on the stored codes",
    ]
    return lines


def plot(corner, timing, quiet, threshold, path, source):
    from batwire import plots

    figure, (left, right) = plots.plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    floor = math.log10(BER_FLOOR)
    left.plot(timing["shifts"] * 1e12, np.log10(np.maximum(timing["ber"], BER_FLOOR)), color="tab:blue", label="with jitter")
    left.plot(quiet["shifts"] * 1e12, np.log10(np.maximum(quiet["ber"], BER_FLOOR)), color="tab:grey", linestyle="--", label="noise alone")
    left.legend(fontsize=8)
    left.set_xlabel("strobe shift from the stored code (ps)")
    left.set_ylabel("log10 BER")
    for side, colour in (("a", "tab:blue"), ("b", "tab:red")):
        result = threshold[side]
        right.plot(threshold["thresholds"] * 1e3, np.log10(np.maximum(result["ber"], BER_FLOOR)), color=colour, label=f"SA {side}")
        right.axvline(result["stored"] * 1e3, color=colour, linewidth=0.8, linestyle=":")
    right.set_xlabel("threshold, inp - inn (mV)")
    right.legend(fontsize=8)
    for axes in (left, right):
        axes.axhline(math.log10(BER_TARGET), color="grey", linewidth=0.8, linestyle="--")
        axes.set_ylim(floor / 2, 0.5)
        axes.grid(alpha=0.3)
    figure.suptitle(f"Bathtubs of bit 0, {corner.corner}, model, {source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plots.plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="batwire.bathtub", description="Strobe and threshold bathtubs of bit 0 on the link model")
    parser.add_argument("corner", help="corner data (JSON) written by the characterisation")
    stored = parser.add_mutually_exclusive_group(required=True)
    stored.add_argument("--codes", nargs=4, type=int, metavar=("CODE", "HALF", "TRIM_A", "TRIM_B"), help="stored codes")
    stored.add_argument("--model-log", help="model bench output holding bit 0's stored codes")
    parser.add_argument("--rate", choices=sorted(RATES), default="full", help="full (2 Gb/s) or half (1 Gb/s)")
    parser.add_argument("--plot", help="write both bathtubs to this PNG")
    parser.add_argument("--source", default="corner data as given", help="run named in the plot's title")
    args = parser.parse_args(argv)

    ui = RATES[args.rate][0]
    try:
        corner = model.load_corner(args.corner)
        codes = model.Codes(*args.codes) if args.codes else read_codes(args.model_log, args.rate)
        timing = timing_bathtub(corner, codes, ui)
        quiet = timing_bathtub(corner, codes, ui, jitter_rms=0.0)
        threshold = threshold_bathtub(corner, codes, ui)
        drift = model.drift_margin(corner, codes, model.DRIFT_KELVIN, ui)
    except ValueError as error:
        print(f"bathtub failed: {error}", file=sys.stderr)
        return 1
    for line in report(corner, codes, timing, quiet, threshold, drift):
        print(line)
    if args.plot:
        plot(corner, timing, quiet, threshold, args.plot, args.source)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
