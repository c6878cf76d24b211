"""MASH 1-1-1 modulator test under Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "mash111.sv"
BENCH = ROOT / "tests" / "mash111_tb.sv"

WORDS = [
    (8, 0),
    (8, 1),
    (8, 26214),
    (8, 524288),
    (8, 1048575),
    (7, 1048575),
    (7, 1038090),
]

RESULT = re.compile(r"^mash111_tb: (PASS|FAIL) nint=(\d+) frac=(\d+) .*deviation=(-?[\d.]+)$", re.M)


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")

    # Compile the RTL with its testbench
    work = tmp_path_factory.mktemp("mash111")
    image = work / "mash111_tb.vvp"
    print(f"compiling {RTL.name} and {BENCH.name} into {work}")
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(BENCH)],
        capture_output=True, text=True,
    )
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return image


def run_bench(image, nint, frac, expect_frac=None):
    args = ["vvp", "-n", str(image), f"+nint={nint}", f"+frac={frac}", "+cycles=65536"]
    if expect_frac is not None:
        args.append(f"+expect_frac={expect_frac}")
    print("running", " ".join(args[3:]))
    run = subprocess.run(args, capture_output=True, text=True, timeout=300)
    print(run.stdout)
    found = RESULT.findall(run.stdout)
    if len(found) != 1:
        pytest.fail(f"no verdict line in the testbench output:\n{run.stdout}{run.stderr}")
    verdict, got_nint, got_frac, deviation = found[0]
    assert (int(got_nint), int(got_frac)) == (nint, frac), "testbench read the wrong word"
    return verdict, float(deviation), run.returncode


@pytest.mark.parametrize("nint,frac", WORDS)
def test_mean_and_range(testbench, nint, frac):
    verdict, deviation, code = run_bench(testbench, nint, frac)
    assert verdict == "PASS" and code == 0, f"nint={nint} frac={frac} deviation={deviation}"


def test_checker_rejects_wrong_mean(testbench):
    # Offset the expected word by 10 counts over the run, 2.5 times the tolerance
    nint, frac = 8, 26214
    verdict, deviation, code = run_bench(testbench, nint, frac, expect_frac=frac + 160)
    assert verdict == "FAIL" and code != 0
    assert deviation < -4.03
