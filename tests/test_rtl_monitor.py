"""Frequency monitor RTL on clocks of known period."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sync.sv", ROOT / "rtl" / "freq_monitor.sv", ROOT / "tests" / "cases" / "rtl_monitor_tb.sv"]
READING = re.compile(r"^reading window=(\d) count=(\d+) valid=(\d)$", re.M)
WINDOWS = {0: 1024, 1: 4096, 2: 16384}
REFERENCE_NS = 10.0


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    work = tmp_path_factory.mktemp("monitor")
    image = work / "monitor.vvp"
    print(f"compiling the monitor into {work}")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return image


def readings(image, *arguments):
    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=300)
    found = [(int(window), int(count), int(valid)) for window, count, valid in READING.findall(run.stdout)]
    if run.returncode != 0 or "ERROR" in run.stdout:
        pytest.fail(f"monitor testbench failed:\n{run.stdout}{run.stderr}")
    return found


@pytest.mark.parametrize("period_ns", [9.756, 10.0, 10.256, 4.9, 19.3])
def test_counts_within_one(image, period_ns):
    # 9.756 and 10.256 ns are the monitor at 3.28 and 3.12 GHz
    found = readings(image, f"+period={period_ns}")
    assert len(found) == 9, found
    for window, count, valid in found:
        expected = WINDOWS[window] * REFERENCE_NS / period_ns
        print(f"period {period_ns} ns, window {WINDOWS[window]}: count {count}, expected {expected:.2f}")
        assert valid == 1
        assert abs(count - expected) <= 1.0


def test_missing_input_is_invalid(image):
    # Stop the monitor clock after 3 us, inside the first window
    found = readings(image, "+period=9.8", "+stop=3000", "+repeats=1")
    print(found)
    assert [window for window, _, _ in found] == [0, 1, 2]
    assert all(count == 0 and valid == 0 for _, count, valid in found)


def test_missing_period_fails(image):
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert "ERROR" in run.stdout and not READING.findall(run.stdout)
