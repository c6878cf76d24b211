"""Python MASH 1-1-1 against the RTL in Icarus."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.mash import Mash  # noqa: E402

CYCLES = 5000
WORDS = [(8, 0), (8, 1), (8, 26214), (8, 524288), (7, 1048575), (7, 1038090), (8, 699051)]


@pytest.fixture(scope="module")
def trace_image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = tmp_path_factory.mktemp("mash_trace") / "trace.vvp"
    print(f"compiling the modulus trace into {image}")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "mash111.sv"),
                            str(ROOT / "tests" / "cases" / "mash111_trace_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return image


def rtl_trace(image, nint, frac):
    run = subprocess.run(["vvp", "-n", str(image), f"+nint={nint}", f"+frac={frac}", f"+cycles={CYCLES}"],
                         capture_output=True, text=True, timeout=120)
    reset = re.findall(r"^trace: reset m=(\d+)$", run.stdout, re.M)
    values = [int(v) for v in re.findall(r"^trace: m=(\d+)$", run.stdout, re.M)]
    if run.returncode != 0 or len(reset) != 1 or len(values) != CYCLES:
        pytest.fail(f"the trace did not run:\n{run.stdout[-2000:]}{run.stderr}")
    return int(reset[0]), values


@pytest.mark.parametrize("nint,frac", WORDS)
def test_matches_rtl(trace_image, nint, frac):
    print(f"comparing nint={nint} frac={frac} over {CYCLES} cycles")
    reset, expected = rtl_trace(trace_image, nint, frac)
    mash = Mash(nint, frac)
    assert mash.m == reset
    got = mash.sequence(CYCLES)
    mismatch = next((k for k, (a, b) in enumerate(zip(got, expected)) if a != b), None)
    assert mismatch is None, f"first difference at cycle {mismatch}: model {got[mismatch]}, RTL {expected[mismatch]}"


def test_mean_and_swing():
    mash = Mash(7, 1038090)
    values = mash.sequence(1 << 16)
    assert min(values) >= 4 and max(values) <= 11
    mean = sum(values) / len(values)
    assert abs(mean - (7 + 1038090 / 2**20)) < 1e-3


def test_comparison_catches_a_wrong_seed(trace_image):
    _, expected = rtl_trace(trace_image, 8, 26214)
    assert Mash(8, 26214, seed=0xACE0).sequence(CYCLES) != expected


def test_rejects_a_wide_fraction():
    with pytest.raises(ValueError):
        Mash(8, 1 << 20)
