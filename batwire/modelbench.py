import argparse
import dataclasses
import json
import resource
import sys
from pathlib import Path

from batwire import characterise, harness, lane, logicbench, model

HALF_RATE_BITS = 10 ** 6
BITS = 16
ISOLATED_CASES = 4          # both polarities, each sampled by SA a and by SA b
DELAY_TABLES = ("delay_rise_normal", "delay_fall_normal", "delay_rise_half", "delay_fall_half")


class TrainingFailure(RuntimeError):
    """The logic did not train both rates on the model, so no stored code exists."""


# CORNER AND CODES
def characterised(setup):
    """Corner data from the block simulations at the setup's corner, and the JSON file that holds it."""
    data, extras = characterise.run(setup)
    for name, value in characterise.figures(data, extras).items():
        print(f"{name} = {value:.4g}")
    print(characterise.threshold_report(data, extras))
    corner = model.CornerData.from_dict(data)
    path = setup.folder / "corner.json"
    if not path.exists():
        path.write_text(json.dumps(data) + "\n")
    return corner, path


def skewed(corner, skew):
    """The corner with one bit's own skew folded into its strobe delay tables, as the lane geometry wants."""
    return dataclasses.replace(corner, **{name: getattr(corner, name) + skew for name in DELAY_TABLES})


def as_codes(stored):
    return model.Codes(code=int(stored["code"]), half=bool(stored["half"]),
                       trim_a=int(stored["trim_a"]), trim_b=int(stored["trim_b"]))


# TRAINING ON THE RTL
def train(corner_path, folder, wake=False):
    """Both rates trained from reset by the RTL on the model, then idle, wake and both switches if asked;
    the run's record, passed or not."""
    folder.mkdir(parents=True, exist_ok=True)
    runner = logicbench.build(folder)
    record, _ = logicbench.run_case(runner, folder, "training", "train_corner", {"wake": wake}, corner_path,
                                    module="test_model")
    return record


def misses(record):
    return "; ".join(f"{c['name']} ({c['value']})" for c in record["checks"] if not c["passed"])


def lane_eye_height(corner, codes):
    """The model's eye height at the SA input at a bit 0 code set, over the transistor lane's own pattern."""
    plan = lane.make_plan(lane.PAYLOAD)
    first = plan.payload_start - len(lane.PREAMBLE)
    height, _ = model.eye_height(corner, codes.code, codes.half, plan.victim, plan.neighbours, first=first,
                                 stop=plan.payload_start + len(plan.payload))
    return height


def trained_bit0(setup, wake=False):
    """Corner data, bit 0's stored 2 Gb/s codes and the model's eye height at them; prints nothing.

    It needs the 2 Gb/s training only, so a 1 Gb/s failure still leaves the lane its codes."""
    corner, path = characterised(setup)
    record = train(path, setup.folder / "logic", wake)
    if "codes_2g" not in record["data"]:
        raise TrainingFailure(misses(record))
    codes = as_codes(record["data"]["codes_2g"][0])
    return {"corner": corner, "codes": codes, "eye_height": lane_eye_height(corner, codes), "record": record}


# ESTIMATES
def isolated_bits(corner, skews, stored):
    errors, worst = 0, None
    for bit, codes in enumerate(stored):
        result = model.isolated_bit(skewed(corner, skews[bit]), as_codes(codes))
        errors += result["errors"]
        worst = result["worst_margin"] if worst is None else min(worst, result["worst_margin"])
    return errors, worst, result


def eye_widths(corner, skews, stored):
    widths = [model.eye_width(skewed(corner, skews[bit]), as_codes(codes)) for bit, codes in enumerate(stored)]
    worst = min(range(len(widths)), key=lambda bit: widths[bit]["width_ui"])
    return worst, widths[worst]


def half_rate(corner, skews, stored, total=HALF_RATE_BITS):
    share = -(-total // len(stored))
    errors = bits = 0
    for bit, codes in enumerate(stored):
        count, run = model.run_bits(skewed(corner, skews[bit]), as_codes(codes), share, model.UI_HALF, seed=bit + 1)
        errors += count
        bits += run
    return errors, bits, model.assumptions(corner, int(stored[0]["code"]))


# WAKE AND SWITCH
WAKES = (("2 Gb/s", "wake_2g"), ("1 Gb/s", "wake_1g"))
SWITCHES = (("2 to 1 Gb/s", "switch_2to1"), ("1 to 2 Gb/s", "switch_1to2"))


def worst_count(data, cases):
    """(label, count) of the case with the most word clocks, or (label, None) for the first case not measured.

    A case whose first whole word came after skipped user words or stray words has no count, because
    rx_data then did not hold the word sent at that position."""
    worst = None
    for label, key in cases:
        count = (data.get(key) or {}).get("count")
        if count is None or count.get("skipped") or count.get("stray"):
            return label, None
        if worst is None or count["word_clocks"] > worst[1]:
            worst = (label, count["word_clocks"])
    return worst


def lost_words(data, cases):
    """User words lost over the cases, or None if a case did not run."""
    if any(key not in data for _, key in cases):
        return None
    return sum(int(data[key]["lost"]) for _, key in cases)


def print_wake(corner, data):
    """The wake and switch figures; a figure not measured stays unprinted, so its row fails."""
    print(f"wake_settle_ns = {corner.wake_settle * 1e9:.3g}")
    complete = True
    for name, cases, what in (("wake_word_clocks", WAKES, "rate"), ("switch_word_clocks", SWITCHES, "direction")):
        label, count = worst_count(data, cases)
        if count is None:
            print(f"model bench: {name} not measured: no whole user word after the {label} case")
            complete = False
            continue
        others = ", ".join(f"{other} {data[key]['count']['word_clocks']:.2f}" for other, key in cases)
        print(f"{name} = {count:.2f}")
        print(f"    worse {what} {label} ({others}), RTL on the model, word clocks of the rate woken at")
    for name, cases in (("words_lost_idle", WAKES), ("words_lost_switch", SWITCHES)):
        lost = lost_words(data, cases)
        if lost is None:
            print(f"model bench: {name} not measured")
            complete = False
        else:
            print(f"{name} = {lost}")
    return complete


def assumed(noise_rms, jitter_rms):
    return f"    assumes {noise_rms * 1e3:.3g} mV rms noise and {jitter_rms * 1e12:.3g} ps rms strobe jitter"


# MAIN
def cpu_seconds(start):
    end = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime + children.ru_utime + children.ru_stime


def by_hand(corner_path, folder):
    """Training, wake and switch on saved corner data, without the block simulations."""
    corner = model.load_corner(corner_path)
    record = train(Path(corner_path).resolve(), Path(folder).resolve(), wake=True)
    if "codes_2g" not in record["data"]:
        raise TrainingFailure(misses(record))
    codes = as_codes(record["data"]["codes_2g"][0])
    return {"corner": corner, "codes": codes, "eye_height": lane_eye_height(corner, codes), "record": record}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batwire.modelbench")
    parser.add_argument("--corner-data", help="saved corner data to run on, skipping the block simulations (by hand)")
    parser.add_argument("--folder", help="work folder for --corner-data")
    args = parser.parse_args(argv)
    start = resource.getrusage(resource.RUSAGE_SELF)
    try:
        if args.corner_data:
            result = by_hand(args.corner_data, args.folder or "build/modelbench")
        else:
            setup = lane.setup_from_environment()
            result = trained_bit0(setup, wake=True)
    except TrainingFailure as failure:
        # With no stored 2 Gb/s code no bit is received at all, so every isolated-bit case of every
        # bit counts as an error. The other figures stay unprinted, and their rows fail as not measured.
        print(f"model bench: the logic did not train 2 Gb/s: {failure}")
        print(f"isolated_bit_errors = {ISOLATED_CASES * BITS}")
        print("    no stored code, so no isolated bit is received")
        print(f"cpu_seconds = {cpu_seconds(start):.1f}")
        return 0
    except (lane.SimulationError, lane.CircuitFailure, model.ModelDataError, ValueError,
            logicbench.BenchError, harness.HarnessError) as error:
        print(f"model bench: {error}")
        print(f"cpu_seconds = {cpu_seconds(start):.1f}")
        return 1

    corner = result["corner"]
    record = result["record"]
    data = record["data"]
    skews = data["skews"]
    complete = True
    if "training_us" in data:
        print(f"training_us = {data['training_us']:.3f}")
        print(assumed(data["noise_rms"], data["jitter_rms"]))
    else:
        print(f"model bench: training_us not measured: {misses(record)}")
        complete = False

    if args.corner_data:
        # By hand the estimates are left out; the figures below are those of the logic alone.
        if "codes_1g" in data:
            print_wake(corner, data)
        print(f"cpu_seconds = {cpu_seconds(start):.1f}")
        return 0

    try:
        errors, worst, last = isolated_bits(corner, skews, data["codes_2g"])
        print(f"isolated_bit_errors = {errors}")
        print(f"    worst margin {worst * 1e3:.2f} mV over 16 bits and both polarities; "
              + assumed(last["noise_rms"], last["jitter_rms"]).strip())
        worst_bit, width = eye_widths(corner, skews, data["codes_2g"])
        print(f"eye_width_ui = {width['width_ui']:.3f}")
        print(f"    worst bit {worst_bit}, Q {width['q']:g}; " + assumed(width["noise_rms"], width["jitter_rms"]).strip())
        if "codes_1g" in data:
            errors, bits, noise = half_rate(corner, skews, data["codes_1g"])
            print(f"half_rate_errors = {errors}")
            print(f"half_rate_bits = {bits}")
            print(assumed(noise["noise_rms"], noise["jitter_rms"]))
        else:
            print("model bench: half_rate_errors and half_rate_bits not measured, no 1 Gb/s codes")
    except (ValueError, model.ModelDataError) as error:
        print(f"model bench: an estimate could not run: {error}")
        print(f"cpu_seconds = {cpu_seconds(start):.1f}")
        return 1

    for key, suffix in (("codes_2g", ""), ("codes_1g", "_1g")):
        if key not in data:
            continue
        codes = data[key][0]
        for name in ("code", "half", "trim_a", "trim_b"):
            print(f"bit0_{name}{suffix} = {int(codes[name])}")
    print(f"bit0_eye_height_mv = {result['eye_height'] * 1e3:.2f}")
    print("    noise-free, at bit 0's trained 2 Gb/s strobe over the transistor lane's pattern")
    # A training that fails is a result, not a crash. Its figures stay unprinted, so their rows
    # fail as not measured while the figures that were measured are still judged.
    if not (complete and "codes_1g" in data):
        print("model bench: the logic did not train both rates, so training_us or the 1 Gb/s figures are missing")
    elif not print_wake(corner, data):
        print("model bench: idle, wake or a switch did not complete, so its figures are missing")
    print(f"cpu_seconds = {cpu_seconds(start):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
