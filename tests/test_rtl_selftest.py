"""Monitor self-test before the band search and the monitor's judgement in lock."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.params import Params, nominal  # noqa: E402

MODULES = ("sync", "regs", "freq_monitor", "calibrator", "lock_detect", "mash111", "abalun_ctrl")
LIMIT = re.compile(r"parameter logic \[15:0\] (SELF_TEST_LOW|SELF_TEST_HIGH) = 16'd(\d+)")
STEP = re.compile(r"^step (\d+) (\d+) (\d+)$", re.M)
RESULT = re.compile(r"^(result|restart) (.*)$", re.M)
READING = re.compile(r"^reading (\d+) count=(\d+) locked=(\d) slips=(\d+) mon_fail=(\d)$", re.M)

# 4,096-cycle counts a second of oscillator frequency, the self-test's window
COUNTS_PER_HZ = 4096 / 32 / 100e6
SELF_TEST_BAND = 8

# In-lock word whose 16,384-cycle count is exactly 15,000; 15,003 lies exactly 200 ppm above it
WORD = 7_680_000
EXACT = WORD // 512
WORD_HIGHER = 7_756_800

CASES = ROOT / "tests" / "cases"


def build(folder, sources, testbench, name):
    """Compile the sources with a testbench from tests/cases."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    bench = CASES / testbench
    if not bench.is_file():
        pytest.fail(f"missing testbench {bench}")
    image = folder / f"{name}.vvp"
    print(f"compiling {name} into {folder}")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources), str(bench)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, **options):
    arguments = [f"+{key}={value}" for key, value in options.items()]
    print("running", " ".join(arguments))
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "ERROR" in result.stdout:
        pytest.fail(f"testbench failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def limits(rtl=ROOT / "rtl"):
    found = dict(LIMIT.findall((rtl / "calibrator.sv").read_text()))
    assert set(found) == {"SELF_TEST_LOW", "SELF_TEST_HIGH"}, f"self-test limits not found: {found}"
    return int(found["SELF_TEST_LOW"]), int(found["SELF_TEST_HIGH"])


def tables():
    tables = {"nominal": nominal()}
    for corner in ("tt", "ss_hot", "ff_cold"):
        path = ROOT / "tests" / "cases" / f"params_{corner}.json"
        assert path.exists(), f"corner table {path.name} is missing"
        tables[corner] = Params.from_json(path)
    return tables


# Limits against the corner tables

def test_limits_follow_the_corner_tables():
    low_hz = min(min(params.oscillator.frequency[15]) for params in tables().values())
    high_hz = max(max(params.oscillator.frequency[0]) for params in tables().values())
    expected = (math.floor(low_hz * COUNTS_PER_HZ * 0.99) - 1, math.ceil(high_hz * COUNTS_PER_HZ * 1.01) + 1)
    print(f"span {low_hz / 1e9:.4f} to {high_hz / 1e9:.4f} GHz, limits {expected}, RTL {limits()}")
    assert limits() == expected == (3523, 4690)


@pytest.mark.parametrize("name", ["nominal", "tt", "ss_hot", "ff_cold"])
def test_working_monitor_passes_and_broken_ones_fail(name):
    # The count in band 8 at vmid lies inside; a stuck monitor and one dropping an edge in four lie outside
    low, high = limits()
    params = tables()[name]
    count = params.oscillator.band_frequency(SELF_TEST_BAND, params.taps["vmid"]) * COUNTS_PER_HZ
    print(f"{name}: band {SELF_TEST_BAND} at vmid counts {count:.1f}, limits {low} to {high}")
    assert low <= count <= high
    assert not low <= 0.75 * count <= high
    assert not low <= 0 <= high


def test_missing_limit_fails(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    text = (ROOT / "rtl" / "calibrator.sv").read_text()
    (rtl / "calibrator.sv").write_text(text.replace("SELF_TEST_HIGH = 16'd", "SELF_TEST_TOP = 16'd"))
    with pytest.raises(AssertionError):
        limits(rtl)


# Self-test in the calibrator

@pytest.fixture(scope="module")
def calibrator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("selftest")
    return build(folder, [ROOT / "rtl" / "calibrator.sv"], "rtl_selftest_tb.sv", "selftest_tb")


def self_test(image, count):
    output = simulate(image, self_test=count)
    steps = [(int(band), int(vsel), int(value)) for band, vsel, value in STEP.findall(output)]
    states = {label: {key: int(value) for key, value in (item.split("=") for item in fields.split())}
              for label, fields in RESULT.findall(output)}
    assert set(states) == {"result", "restart"}, f"the testbench stopped early:\n{output}"
    return steps, states["result"], states["restart"]


@pytest.mark.parametrize("offset", [0, 1000])
def test_count_inside_goes_on_to_the_search(calibrator, offset):
    low, high = limits()
    for count in (low, low + offset, high):
        steps, result, _ = self_test(calibrator, count)
        print(f"self-test count {count}: {len(steps)} counts, {result}")
        assert steps[0] == (SELF_TEST_BAND, 2, count)
        assert len(steps) == 1 + 4 + 1 + 2
        assert (result["monitor_fail"], result["cal_fail"], result["cal_done"], result["busy"]) == (0, 0, 1, 0)


@pytest.mark.parametrize("which", ["zero", "below", "above", "full"])
def test_count_outside_stops_with_mon_fail(calibrator, which):
    low, high = limits()
    count = {"zero": 0, "below": low - 1, "above": high + 1, "full": 0xFFFF}[which]
    steps, result, restart = self_test(calibrator, count)
    print(f"self-test count {count}: {steps}, {result}, after a new start {restart}")
    assert steps == [(SELF_TEST_BAND, 2, count)], "the sequence went on after the self-test failed"
    assert (result["monitor_fail"], result["cal_fail"], result["cal_done"], result["busy"]) == (1, 0, 0, 0)
    assert (result["en"], result["vsel"], result["cp_en"], result["cp_fast"], result["band"]) == (1, 2, 0, 1, 8)
    assert (restart["monitor_fail"], restart["busy"]) == (0, 1)


# Judgement of the closed-loop reading

def ctrl_image(folder, rtl=ROOT / "rtl"):
    return build(folder, [rtl / f"{name}.sv" for name in MODULES], "rtl_judge_tb.sv", "judge_tb")


@pytest.fixture(scope="module")
def ctrl(tmp_path_factory):
    return ctrl_image(tmp_path_factory.mktemp("judge"))


def readings(image, **options):
    output = simulate(image, **{"word": WORD, "window": 2, "readings": 4, **options})
    found = [{"count": int(count), "locked": int(locked), "slips": int(slips), "mon_fail": int(mon_fail)}
             for _, count, locked, slips, mon_fail in READING.findall(output)]
    for index, entry in enumerate(found):
        print(f"reading {index}: {entry}")
    assert len(found) == options.get("readings", 4), f"the testbench stopped early:\n{output}"
    restart = re.findall(r"^restart mon_fail=(\d)$", output, re.M)
    return found, int(restart[0]) if restart else None


def deviation_ppm(count, word=WORD):
    return (512 * count - word) / word * 1e6


@pytest.mark.parametrize("count,fails", [(15000, False), (15003, False), (14997, False),
                                         (15004, True), (14996, True), (15300, True)])
def test_reading_judged_at_200_ppm(ctrl, count, fails):
    # 15,003 and 14,997 lie exactly 200 ppm from the word, 15,004 and 14,996 just outside
    found, restart = readings(ctrl, mon_count=f"{count}.0", restart_after=1)
    print(f"count {count}: {deviation_ppm(count):+.1f} ppm")

    # The first window opens as the loop closes, before lock, and is never judged
    assert (found[0]["locked"], found[0]["mon_fail"]) == (0, 0)
    for entry in found[1:]:
        assert (entry["count"], entry["locked"], entry["slips"]) == (count, 1, 0)
        assert entry["mon_fail"] == int(fails)
    assert restart == 0, "a new start must clear mon_fail"


def test_short_windows_are_not_judged(ctrl):
    # A 4,096-cycle window of a monitor 2 % fast
    found, _ = readings(ctrl, mon_count="15300.0", window=1)
    assert all(entry["count"] in (3824, 3825) for entry in found[1:])
    assert all(entry["mon_fail"] == 0 for entry in found)


def slip_and_change(image):
    slipped, _ = readings(image, mon_count="15003.0", slip_reading=2, readings=5)
    changed, _ = readings(image, mon_count="15000.0", change_reading=2, new_word=WORD_HIGHER,
                          new_count="15150.0", readings=5)
    return slipped, changed


def test_slip_and_word_change_are_not_judged(ctrl):
    slipped, changed = slip_and_change(ctrl)

    # One slip keeps lock and puts one count into its window, 267 ppm from the word
    assert [entry["count"] for entry in slipped[1:]] == [15003, 15004, 15003, 15003]
    assert [entry["slips"] for entry in slipped[1:]] == [0, 1, 1, 1]
    assert all(entry["locked"] == 1 for entry in slipped[1:])
    assert all(entry["mon_fail"] == 0 for entry in slipped)

    # The window of the word change reads half way between the words; later ones read the new word
    assert 15070 <= changed[2]["count"] <= 15080 and changed[2]["locked"] == 1
    assert [entry["count"] for entry in changed[3:]] == [15150, 15150]
    assert all(entry["mon_fail"] == 0 for entry in changed)


def broken_copy(folder, old, new):
    rtl = folder / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / "abalun_ctrl.sv"
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in abalun_ctrl.sv"
    path.write_text(text.replace(old, new))
    return rtl


@pytest.mark.parametrize("name,old,new,caught", [
    ("blind to slips", "slips == reading_slips && ", "", "slip"),
    ("blind to word changes", "reading_word_held\n", "1'b1\n", "change"),
])
def test_broken_judgement_is_caught(tmp_path, name, old, new, caught):
    slipped, changed = slip_and_change(ctrl_image(tmp_path, broken_copy(tmp_path, old, new)))
    found = slipped if caught == "slip" else changed
    print(name, found)
    assert any(entry["mon_fail"] for entry in found), f"a judgement {name} passed"
