"""Whole control logic around a behavioural oscillator."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model.calibration import calibrate, ideal_count, trim_code

ROOT = Path(__file__).resolve().parents[1]
MODULES = ("sync", "regs", "freq_monitor", "calibrator", "lock_detect", "mash111", "abalun_ctrl")
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in MODULES] + [ROOT / "tests" / "cases" / "rtl_ctrl_tb.sv"]
LINE = re.compile(r"^(reset|calibrated|locked|recalibrated|manual) (.*)$", re.M)

# The testbench's oscillator
BAND0_HZ, BAND_STEP_HZ, KVCO_HZ_PER_V = 3.45e9, 33.0e6, 120.0e6
TAPS = {"vlo": 0.65, "vmid": 0.85, "vhi": 1.05}


def oscillator(band, level):
    return BAND0_HZ - band * BAND_STEP_HZ + KVCO_HZ_PER_V * (TAPS[level] - 0.85)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    work = tmp_path_factory.mktemp("ctrl")
    image = work / "ctrl.vvp"
    print(f"compiling abalun_ctrl with its testbench into {work}")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return image


def run(image, word):
    print(f"running word {word}")
    result = subprocess.run(["vvp", "-n", str(image), f"+word={word}"], capture_output=True, text=True,
                            timeout=600)
    if result.returncode != 0 or "ERROR" in result.stdout:
        pytest.fail(f"control testbench failed:\n{result.stdout}{result.stderr}")
    print(result.stdout)
    states = {label: {key: int(value) for key, value in (item.split("=") for item in fields.split())}
              for label, fields in LINE.findall(result.stdout)}
    flags = dict(re.findall(r"^(\w+_error|recalibration_cycles)=(\d+)", result.stdout, re.M))
    calibrated = states.get("calibrated", {}).get("cal_done")
    if set(states) != {"reset", "calibrated", "manual"} | ({"locked", "recalibrated"} if calibrated else set()):
        pytest.fail(f"control testbench stopped early:\n{result.stdout}")
    return states, {key: int(value) for key, value in flags.items()}


def test_reset_state_and_port_errors(image):
    states, flags = run(image, 8 * 2**20 + 26214)
    reset = states["reset"]
    assert (reset["en"], reset["vsel"], reset["cp_en"], reset["cp_fast"], reset["locked"]) == (0, 0, 0, 1, 0)
    assert (reset["cal_done"], reset["cal_fail"], reset["mon_fail"], reset["trim"]) == (0, 0, 0, 16)
    assert {key: flags[key] for key in ("write_status_error", "unknown_address_error", "ctrl_error")} == {
        "write_status_error": 1, "unknown_address_error": 1, "ctrl_error": 0}


# N = 34 lies 20.5 counts from band 2 and 21.8 from band 1, where whole counts can tie
@pytest.mark.parametrize("nint,frac", [(8, 26214), (7, 1038090), (8, 314573), (8, 524288)])
def test_calibrates_locks_and_reads(image, nint, frac):
    word = (nint << 20) | frac
    states, flags = run(image, word)
    done = states["calibrated"]
    expect = calibrate(lambda band, level: ideal_count(oscillator(band, level)), nint, frac)
    print(f"model band {expect.band} trim {expect.trim}, logic band {done['band']} trim {done['trim']}")
    assert (done["cal_done"], done["cal_fail"], done["vsel"], done["cp_en"], done["cp_fast"]) == (1, 0, 0, 1, 1)
    target_hz = 4 * (nint + frac / 2**20) * 100e6
    nearest = min(range(16), key=lambda band: abs(oscillator(band, "vmid") - target_hz))
    assert done["band"] == nearest == done["status_band"]
    assert abs(done["dcount"] - expect.dcount) <= 2
    assert done["trim"] == trim_code(word, done["dcount"]) == done["status_trim"]
    for level in ("vlo", "vhi"):
        assert abs(done[f"count_{level}"] - ideal_count(oscillator(done["band"], level))) <= 1

    # The 16,384-cycle reading of the locked loop
    locked = states["locked"]
    target = 4 * (nint + frac / 2**20) * 100e6 / 32 * 16384 / 100e6
    assert (locked["locked"], locked["cp_fast"]) == (1, 0)
    assert (locked["monitor_window"], locked["monitor_valid"], locked["monitor_locked"]) == (2, 1, 1)
    assert abs(locked["monitor"] - target) <= 1

    # A restart drops the reading in flight and takes the same time as the first run
    # The monitor's self-test adds one 4,096-cycle count, 4,104 cycles with its request and return.
    again = states["recalibrated"]
    assert (again["cal_done"], again["band"], again["trim"], again["cp_fast"]) == (1, done["band"], done["trim"], 1)
    assert 37_502 <= flags["recalibration_cycles"] <= 37_512

    # A monitor that reads the word never fails
    assert done["mon_fail"] == locked["mon_fail"] == again["mon_fail"] == 0

    manual = states["manual"]
    assert (manual["band"], manual["trim"], manual["vsel"], manual["cp_en"], manual["cp_fast"]) == (3, 20, 0, 1, 1)
    assert (manual["cal_done"], manual["cal_fail"]) == (0, 0)


def test_target_above_every_band_fails(image):
    # 3.6 GHz lies above band 0 at vhi (3.474 GHz)
    states, _ = run(image, 9 << 20)
    failed = states["calibrated"]
    assert (failed["cal_fail"], failed["cal_done"], failed["band"], failed["mon_fail"]) == (1, 0, 0, 0)
    assert (failed["vsel"], failed["cp_en"], failed["cp_fast"], failed["en"], failed["locked"]) == (2, 0, 1, 1, 0)
