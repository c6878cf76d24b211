"""Lock detector RTL with a jittered and a slipping divider."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sync.sv", ROOT / "rtl" / "lock_detect.sv", ROOT / "tests" / "cases" / "rtl_lock_tb.sv"]
CHANGE = re.compile(r"^t=(\d+) locked=(\d) slips=(\d+)$", re.M)
END = re.compile(r"^end locked=(\d) slips=(\d+)$", re.M)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    work = tmp_path_factory.mktemp("lock")
    image = work / "lock.vvp"
    print(f"compiling the lock detector into {work}")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return image


def run(image, **options):
    arguments = [f"+{key}={value}" for key, value in options.items()]
    print("running", " ".join(arguments))
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=300)
    end = END.findall(result.stdout)
    if result.returncode != 0 or len(end) != 1:
        pytest.fail(f"lock testbench gave no result:\n{result.stdout}{result.stderr}")
    changes = [(int(t), int(locked), int(slips)) for t, locked, slips in CHANGE.findall(result.stdout)]
    print(changes[:12])
    return changes, (int(end[0][0]), int(end[0][1]))


def lock_times(changes):
    return [t for t, locked, _ in changes if locked == 1]


@pytest.mark.parametrize("offset", [0.0, 3.0, -3.0])
def test_holds_lock_with_jitter(image, offset):
    # Edges spread over +-2.5 ns around the reference, and around 3 ns either side of it
    changes, end = run(image, jitter=2.5, offset=offset, cycles=20000)
    assert end == (1, 0)
    locks = lock_times(changes)
    assert len(locks) == 1, "lock must be declared once and held"
    # Two clean windows of 1,024 cycles after enable at about 80 ns
    assert 2048 * 10 <= locks[0] - 80 <= 2048 * 10 + 100


@pytest.mark.parametrize("kind", ["drop", "add"])
def test_two_slips_lose_lock(image, kind):
    # Slip one cycle at edge 5,000 and one at edge 9,000, after lock at about 2,050
    changes, end = run(image, jitter=2.5, cycles=14000, **{f"{kind}1": 5000, f"{kind}2": 9000})
    first_slip = [t for t, locked, slips in changes if slips == 1]
    lost = [t for t, locked, slips in changes if locked == 0 and slips >= 2]
    assert first_slip and 49_000 < first_slip[0] < 51_000
    assert all(locked == 1 for t, locked, slips in changes if 20_000 < t < 89_000)
    assert lost and 89_000 < lost[0] < 91_000

    # The divider holds its new phase, so lock comes back after two more windows
    relocked = [t for t in lock_times(changes) if t > lost[0]]
    assert relocked and relocked[0] - lost[0] >= 2048 * 10
    assert end == (1, 0)


def test_one_slip_keeps_lock(image):
    changes, end = run(image, jitter=2.5, cycles=14000, drop1=5000)
    assert end == (1, 1)


@pytest.mark.parametrize("ppm", [3125.0, -3125.0, 937.5])
def test_slipping_loop_never_locks(image, ppm):
    # 10 MHz and 3 MHz off at the oscillator slip a cycle every 320 and 1,067 cycles
    changes, end = run(image, jitter=2.5, ppm=ppm, cycles=20000)
    assert not lock_times(changes)
    assert end[0] == 0
