import json
import os

import cocotb

from batwire import harness, model
from test_logic import SKEW_SEED, TRAINING_LIMIT, Record, describe, ok, park_and_wake, switch_over


@cocotb.test()
async def train_corner(dut):
    """Both rates from reset with the corner's own SA thresholds, no drawn offsets."""
    corner = model.load_corner(os.environ["BATWIRE_CORNER"])
    settings = json.loads(os.environ.get("BATWIRE_SETTINGS", "{}"))
    record = Record(f"training at {corner.corner}")
    skews = model.draw_skews(SKEW_SEED)
    jitter = model.strobe_jitter_rms(corner, 32)

    def make(ui):
        return model.Link(corner, ui, skews, noise_rms=corner.noise_rms, jitter_rms=jitter, seed=1)
    bench = harness.Harness(dut, make)
    await bench.start()

    # Codes are read after both rates, so that no register access counts as training time.
    first = await bench.train(0, TRAINING_LIMIT)
    record.check("2 Gb/s training done", ok(first), describe(first))
    second = None
    if ok(first):
        await bench.switch_rate()
        second = await bench.train(1, TRAINING_LIMIT)
        record.check("1 Gb/s training done", ok(second), describe(second))
        if ok(second):
            record.data["training_us"] = harness.training_time(bench.reset_release, bench.done_times)
        record.data["codes_2g"] = await bench.read_codes(0)
        if ok(second):
            record.data["codes_1g"] = await bench.read_codes(1)

        # Idle and wake at 1 Gb/s, switch up, idle and wake at 2 Gb/s, switch down
        if ok(second) and settings.get("wake"):
            record.data["wake_1g"] = await park_and_wake(bench, record, "1 Gb/s")
            record.data["switch_1to2"] = await switch_over(bench, record, "1 to 2 Gb/s")
            record.data["wake_2g"] = await park_and_wake(bench, record, "2 Gb/s")
            record.data["switch_2to1"] = await switch_over(bench, record, "2 to 1 Gb/s")
    record.data.update(skews=skews, noise_rms=corner.noise_rms, jitter_rms=jitter)
    record.write(bench.trace)
