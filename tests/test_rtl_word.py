"""Frequency word crossing into the divider clock."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sync.sv", ROOT / "tests" / "cases" / "rtl_word_tb.sv"]
RESULT = re.compile(r"^words written=(\d+) landed=(\d+) torn=(\d+) final=(\d)$", re.M)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    work = tmp_path_factory.mktemp("word")
    image = work / "word.vvp"
    print(f"compiling the word crossing into {work}")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return image


@pytest.mark.parametrize("period_ns", [4.8, 9.97, 10.0, 31.2])
def test_words_land_whole_and_in_order(image, period_ns):
    # 4.8 ns is the divider at modulus 4, 31.2 ns a slow divider that must drop stale words
    run = subprocess.run(["vvp", "-n", str(image), f"+period={period_ns}"], capture_output=True, text=True,
                         timeout=120)
    found = RESULT.findall(run.stdout)
    if run.returncode != 0 or len(found) != 1:
        pytest.fail(f"word testbench gave no result:\n{run.stdout}{run.stderr}")
    written, landed, torn, final = map(int, found[0])
    print(f"divider period {period_ns} ns: {landed} of {written} words landed, {torn} torn, final {final}")
    assert torn == 0
    assert final == 1
    assert landed >= 20


def test_missing_period_fails(image):
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert "ERROR" in run.stdout and not RESULT.findall(run.stdout)
