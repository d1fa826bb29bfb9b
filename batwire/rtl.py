import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# SOURCES IN COMPILE ORDER
RTL_FILES = [
    "rtl/bw_sideband.sv",
    "rtl/bw_sync.sv",
    "rtl/bw_reset_sync.sv",
    "rtl/bw_prbs7_word.sv",
    "rtl/bw_tx.sv",
    "rtl/bw_fifo.sv",
    "rtl/bw_prbs_check.sv",
    "rtl/bw_rx_bit.sv",
    "rtl/bw_window.sv",
    "rtl/bw_train.sv",
    "rtl/bw_rx.sv",
]
RESET_TEST = "tb/reset_test.sv"

# FACTS OF THE RTL
# Seeds of the TX PRBS7 per DQ bit and the framing pattern, as bw_tx holds them.
PRBS_SEEDS = [0x7F, 0x16, 0x36, 0x65, 0x1E, 0x62, 0x3B, 0x61,
              0x74, 0x0D, 0x04, 0x6A, 0x6F, 0x3F, 0x0B, 0x1B]
FRAME_PATTERN = 0xE5446DD4   # bit 0 sent first
WAKE_WORD = 0x4B             # last word of the preamble
POSTAMBLE_WORDS = 4
PREAMBLE_WORDS = 8
SWITCH_PARK_WORDS = 5

COMPILE_SECONDS = 120
RUN_SECONDS = 300
RESULT = re.compile(r"^reset_unknown_outputs = (\d+)$")


def rtl_paths():
    paths = [ROOT / name for name in RTL_FILES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise RuntimeError(f"RTL files missing: {', '.join(missing)}")
    return paths


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on PATH")
    return path


def _run(command, cwd, seconds, what):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{what} did not finish within {seconds} s") from None
    if result.returncode != 0:
        raise RuntimeError(f"{what} failed with exit code {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def parse_reset_result(text):
    """Count from the one result line of the reset test."""
    found = [RESULT.match(line.strip()) for line in text.splitlines()
             if line.strip().startswith("reset_unknown_outputs")]
    if not found:
        raise RuntimeError("the reset test printed no reset_unknown_outputs line")
    if len(found) > 1:
        raise RuntimeError(f"the reset test printed {len(found)} reset_unknown_outputs lines")
    if found[0] is None:
        raise RuntimeError("the reset_unknown_outputs line is garbled")
    return int(found[0].group(1))


def reset_unknown_outputs(build_dir, testbench=None):
    """Compile the RTL with the reset test in build_dir, run it and return its count of unknown output bits."""
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    testbench = Path(testbench) if testbench is not None else ROOT / RESET_TEST
    if not testbench.is_file():
        raise RuntimeError(f"reset test {testbench} is missing")

    image = build_dir / "reset_test.vvp"
    if image.exists():
        image.unlink()
    sources = [str(path) for path in rtl_paths()] + [str(testbench)]
    _run([_tool("iverilog"), "-g2012", "-o", str(image)] + sources, build_dir, COMPILE_SECONDS, "iverilog")
    output = _run([_tool("vvp"), "-n", str(image)], build_dir, RUN_SECONDS, "vvp")
    return parse_reset_result(output)
