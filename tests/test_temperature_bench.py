"""Temperature bench: band choice, lock voltage, the cases and the log's temperature."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import temperature  # noqa: E402

LEVELS = temperature.levels_at(1.8)


def linear_band(at_vmid, kvco=100e6):
    """Frequencies at LEVELS of a band that crosses at_vmid at vmid with a constant slope."""
    return at_vmid + kvco * (LEVELS - LEVELS[temperature.VMID_LEVEL])


def test_band_choice_takes_the_nearest_vmid_frequency_in_either_order():
    print("choosing among falling and rising band tables")
    falling = [3.30e9, 3.25e9, 3.20e9, 3.15e9]
    assert temperature.choose_band(falling, 3.21e9) == 2
    assert temperature.choose_band(falling[::-1], 3.21e9) == 1
    assert temperature.choose_band(falling, 3.26e9) == 1
    assert temperature.choose_band(falling[::-1], 3.26e9) == 2
    assert temperature.choose_band(falling, 3.225e9) == 1


def test_band_choice_rejects_an_empty_or_broken_table():
    print("band choice on empty and NaN tables")
    with pytest.raises(ValueError):
        temperature.choose_band([], 3.2e9)
    with pytest.raises(ValueError):
        temperature.choose_band([3.2e9, np.nan], 3.2e9)


def test_lock_voltage_inside_the_band_is_exact_on_a_straight_line():
    print("lock voltage of a 100 MHz/V band, 25 MHz above vmid")
    frequencies = linear_band(3.2e9)
    vmid = LEVELS[temperature.VMID_LEVEL]
    assert temperature.lock_voltage(LEVELS, frequencies, 3.225e9) == pytest.approx(vmid + 0.25, abs=1e-9)
    assert temperature.lock_voltage(LEVELS, frequencies, 3.175e9) == pytest.approx(vmid - 0.25, abs=1e-9)


def test_lock_voltage_extends_the_end_segments_beyond_the_window():
    print("targets above and below a bent band")
    frequencies = np.array([3.10e9, 3.12e9, 3.15e9, 3.17e9, 3.18e9])
    high_slope = (LEVELS[-1] - LEVELS[-2]) / 10e6
    low_slope = (LEVELS[1] - LEVELS[0]) / 20e6
    assert temperature.lock_voltage(LEVELS, frequencies, 3.20e9) == pytest.approx(LEVELS[-1] + 20e6 * high_slope)
    assert temperature.lock_voltage(LEVELS, frequencies, 3.09e9) == pytest.approx(LEVELS[0] - 10e6 * low_slope)
    assert not temperature.inside_window(temperature.lock_voltage(LEVELS, frequencies, 3.20e9))
    assert not temperature.inside_window(temperature.lock_voltage(LEVELS, frequencies, 3.09e9))


def test_lock_voltage_fails_on_a_band_that_does_not_rise():
    print("lock voltage on a falling, a NaN and a short table")
    with pytest.raises(ValueError):
        temperature.lock_voltage(LEVELS, linear_band(3.2e9, kvco=-100e6), 3.2e9)
    broken = linear_band(3.2e9)
    broken[3] = np.nan
    with pytest.raises(ValueError):
        temperature.lock_voltage(LEVELS, broken, 3.2e9)
    with pytest.raises(ValueError):
        temperature.lock_voltage(LEVELS[:3], linear_band(3.2e9), 3.2e9)


def test_window_edges():
    print("window edges at 0.50 and 1.20 V")
    assert temperature.inside_window(0.50) and temperature.inside_window(1.20)
    assert not temperature.inside_window(0.499) and not temperature.inside_window(1.201)


def test_cases_calibrate_at_one_end_and_check_at_the_other():
    print("a tank 60 MHz lower when hot, bands 40 MHz apart")
    cold = np.array([linear_band(3.30e9 - 40e6 * band) for band in range(4)])
    hot = cold - 60e6
    found = temperature.cases(LEVELS, {temperature.COLD: cold, temperature.HOT: hot}, targets=[3.21e9])
    vmid = LEVELS[temperature.VMID_LEVEL]
    assert len(found) == 2
    cold_case, hot_case = found
    assert (cold_case["calibrated"], cold_case["checked"]) == (temperature.COLD, temperature.HOT)
    assert cold_case["band"] == 2
    assert cold_case["calibration_v"] == pytest.approx(vmid - 0.1)
    assert cold_case["lock_v"] == pytest.approx(vmid + 0.5)
    assert (hot_case["calibrated"], hot_case["checked"]) == (temperature.HOT, temperature.COLD)
    assert hot_case["band"] == 1
    assert hot_case["calibration_v"] == pytest.approx(vmid + 0.1)
    assert hot_case["lock_v"] == pytest.approx(vmid - 0.5)


def test_cases_cover_every_ordered_pair_of_three_temperatures():
    print("a tank that bows 20 MHz low at room temperature")
    cold = np.array([linear_band(3.30e9 - 40e6 * band) for band in range(4)])
    tables = {temperature.COLD: cold, temperature.ROOM: cold - 20e6, temperature.HOT: cold}
    found = temperature.cases(LEVELS, tables, targets=[3.215e9, 3.18e9])
    pairs = {(case["calibrated"], case["checked"]) for case in found}
    assert len(found) == 12 and len(pairs) == 6
    vmid = LEVELS[temperature.VMID_LEVEL]
    for case in found:
        shift = {temperature.ROOM: 0.2, temperature.COLD: 0.0, temperature.HOT: 0.0}
        expected = case["calibration_v"] + shift[case["checked"]] - shift[case["calibrated"]]
        assert case["lock_v"] == pytest.approx(expected)
    room_first = [case for case in found if case["calibrated"] == temperature.ROOM and case["target"] == 3.215e9]
    assert {case["band"] for case in room_first} == {2}
    assert room_first[0]["calibration_v"] == pytest.approx(vmid + 0.15)


def test_drift_sign_and_size():
    print("drift of 3.2 GHz falling by 100 MHz from -40 to 125 C")
    assert temperature.drift_ppm_per_kelvin(3.25e9, 3.15e9) == pytest.approx(-189.4, abs=0.1)
    assert temperature.drift_ppm_per_kelvin(3.15e9, 3.25e9) == pytest.approx(189.4, abs=0.1)


def test_log_temperature_must_be_stated_and_match():
    print("temperatures stated in ngspice logs")
    temperature.check_temperature("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", 125)
    with pytest.raises(spice.SimulationError):
        temperature.check_temperature("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 125)
    with pytest.raises(spice.SimulationError):
        temperature.check_temperature("Doing analysis at TEMP = 125.000000\nDoing analysis at TEMP = 27.0\n", 125)
    with pytest.raises(spice.SimulationError):
        temperature.check_temperature("Transient analysis done\n", 125)
