"""Calibrator RTL against the calibration model on tables of counts."""

import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model.calibration import calibrate, table_counts

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "calibrator.sv", ROOT / "tests" / "cases" / "rtl_calibrator_tb.sv"]
LEVEL = {1: "vlo", 2: "vmid", 3: "vhi"}
RESULT = re.compile(r"^result (.*)$", re.M)
STEP = re.compile(r"^step (\d+) (\d+) (\d+)$", re.M)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    work = tmp_path_factory.mktemp("calibrator")
    image = work / "calibrator.vvp"
    print(f"compiling the calibrator into {work}")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return image


def made_up_table(top=4400, step=40, spread=30, above=None):
    offset = {"vlo": -spread, "vmid": 0, "vhi": spread if above is None else above}
    return {band: {level: top - step * band + offset[level] for level in offset} for band in range(16)}


def random_table(generator):
    """Counts near a real oscillator: bands about 38 counts apart, dcount 20 to 90."""
    table, top = {}, generator.randint(4300, 4500)
    for band in range(16):
        top -= generator.randint(30, 48) if band else 0
        low, high = generator.randint(10, 45), generator.randint(10, 45)
        table[band] = {"vlo": top - low, "vmid": top, "vhi": top + high}
    return table


def run_rtl(image, folder, table, word):
    path = folder / "table.hex"
    path.write_text("".join(f"{table[band][level]:04x}\n" for band in range(16) for level in ("vlo", "vmid", "vhi")))
    run = subprocess.run(["vvp", "-n", str(image), f"+table={path}", f"+word={word}"],
                         capture_output=True, text=True, timeout=120)
    found = RESULT.findall(run.stdout)
    if run.returncode != 0 or len(found) != 1 or "ERROR" in run.stdout:
        pytest.fail(f"calibrator testbench gave no result:\n{run.stdout}{run.stderr}")
    fields = dict(item.split("=") for item in found[0].split())
    steps = [(int(band), LEVEL[int(vsel)], int(count)) for band, vsel, count in STEP.findall(run.stdout)]
    return {key: int(value) for key, value in fields.items()}, steps


def compare(image, folder, table, word):
    model = calibrate(table_counts(table), word >> 20, word & 0xFFFFF)
    rtl, steps = run_rtl(image, folder, table, word)
    print(f"word {word}: model band {model.band} trim {model.trim} fail {model.cal_fail}, "
          f"RTL band {rtl['band']} trim {rtl['trim']} fail {rtl['cal_fail']}")

    # The monitor's self-test in band 8 at vmid comes before the search
    assert steps[0] == (8, "vmid", table[8]["vmid"])
    assert steps[1:] == [(step.band, step.level, step.count) for step in model.steps]
    assert rtl["band"] == model.band
    assert rtl["cal_fail"] == int(model.cal_fail)
    assert rtl["cal_done"] == int(not model.cal_fail)
    assert rtl["trim"] == model.trim
    assert (rtl["count_band"], rtl["count_vlo"], rtl["count_vhi"], rtl["dcount"]) == (
        model.count_band, model.count_vlo, model.count_vhi, model.dcount)
    assert rtl["busy"] == 0
    assert rtl["monitor_fail"] == 0, "counts from a working monitor pass the self-test"
    assert rtl["cp_fast"] == 1, "the pump's bypass stays closed just after the sequence ends"
    if model.cal_fail:
        assert (rtl["vsel"], rtl["cp_en"]) == (2, 0), "a failed calibration leaves the loop open at vmid"
    else:
        assert (rtl["vsel"], rtl["cp_en"]) == (0, 1), "a calibration closes the loop"
    return model


def test_known_bands(image, tmp_path):
    # 4,108.8 lies nearer band 7, 4,090 nearer band 8, 4,500 and 3,700 lie outside every band
    table = made_up_table()
    expect = {8 * 2**20 + 26214: (7, False), 4090 * 2048: (8, False),
              4500 * 2048: (0, True), 3700 * 2048: (15, True)}
    for word, (band, fail) in expect.items():
        model = compare(image, tmp_path, table, word)
        assert (model.band, model.cal_fail) == (band, fail)


def test_every_band_and_half_way_trim(image, tmp_path):
    table = made_up_table(spread=34)
    for band in range(16):
        compare(image, tmp_path, table, (4400 - 40 * band + 5) * 2048)

    # 21.76 * 32.8125 / 68 is exactly 10.5 and rounds up
    model = compare(image, tmp_path, table, 8601600)
    assert (model.dcount, model.trim) == (68, 11)


def test_dcount_floor(image, tmp_path):
    for spread, above, fail in ((12, 12, True), (12, 13, False), (13, 13, False)):
        model = compare(image, tmp_path, made_up_table(spread=spread, above=above), 8 * 2**20 + 26214)
        assert (model.dcount, model.cal_fail) == (spread + above, fail)


def test_random_tables(image, tmp_path):
    generator = random.Random(20)
    for case in range(40):
        table = random_table(generator)
        word = generator.randint(3650 * 2048, 4550 * 2048)
        print(f"case {case}")
        compare(image, tmp_path, table, word)
