# Tests of the monitor bench's band comparison

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

from model.params import nominal  # noqa: E402
import monitor  # noqa: E402

PARAMS = nominal()
VMID = PARAMS.taps["vmid"]


def at_vmid(band):
    return PARAMS.oscillator.band_frequency(band, VMID)


def test_the_same_band_is_no_error():
    assert monitor.band_error(PARAMS, at_vmid(6), 6, 6) == 0


def test_a_tie_between_neighbours_is_no_error_in_either_order():
    middle = 0.5 * (at_vmid(6) + at_vmid(7))
    print(f"bands 6 and 7 at vmid {at_vmid(6) / 1e9:.4f} and {at_vmid(7) / 1e9:.4f} GHz")
    assert monitor.band_error(PARAMS, middle, 6, 7) == 0
    assert monitor.band_error(PARAMS, middle, 7, 6) == 0


def test_a_wrong_neighbour_is_an_error_with_its_sign():
    target = at_vmid(6)
    assert monitor.band_error(PARAMS, target, 7, 6) == 1
    assert monitor.band_error(PARAMS, target, 5, 6) == -1


def test_just_beyond_one_count_is_an_error():
    # Two counts nearer band 6 than band 7 is no longer a tie
    count = 32 * PARAMS.fref / 4096
    target = 0.5 * (at_vmid(6) + at_vmid(7)) + count
    assert monitor.band_error(PARAMS, target, 7, 6) == 1


def test_a_band_outside_the_table_fails():
    with pytest.raises(ValueError):
        monitor.band_error(PARAMS, at_vmid(6), 16, 6)
