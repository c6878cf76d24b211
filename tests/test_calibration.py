"""Known answers of the calibration model."""

import pytest

from model.calibration import calibrate, table_counts, target_count, trim_code, frequency_word


def made_up_table(spread=30, top=4400, step=40):
    """Counts fall by 40 a band from 4,400 at vmid, vlo and vhi lie 30 either side."""
    offset = {"vlo": -spread, "vmid": 0, "vhi": spread}
    return {band: {level: top - step * band + offset[level] for level in offset} for band in range(16)}


def word_for_count(count):
    """Nint and F whose target count over 4,096 cycles is the given count."""
    word = round(count * 2048)
    return word >> 20, word & 0xFFFFF


def test_target_count_is_512_times_ratio():
    print("target of N = 32.1")
    assert target_count(8, 26214) == pytest.approx(512 * (8 + 26214 / 2**20), abs=1e-9)
    assert float(target_count(8, 0)) == 4096.0


def test_band_search_finds_the_nearest_band_above():
    # Band 7 counts 4,120 and band 8 counts 4,080 against a target of 4,108.8
    print("target 4108.8 between bands 7 and 8")
    result = calibrate(table_counts(made_up_table()), 8, 26214)
    assert not result.cal_fail
    assert result.band == 7
    assert [(step.band, step.level) for step in result.steps] == [
        (8, "vmid"), (4, "vmid"), (6, "vmid"), (7, "vmid"), (7, "vmid"), (7, "vlo"), (7, "vhi")]
    assert (result.count_band, result.count_vlo, result.count_vhi, result.dcount) == (4120, 4090, 4150, 60)
    assert result.trim == 12


def test_band_search_takes_the_next_band_when_nearer():
    # Band 7 is 30 counts above the target and band 8 only 10 below it
    print("target 4090 nearer band 8")
    nint, frac = word_for_count(4090)
    result = calibrate(table_counts(made_up_table()), nint, frac)
    assert (result.band, result.count_band, result.cal_fail) == (8, 4080, False)


def test_band_search_in_every_band():
    table = made_up_table()
    for band in range(16):
        nint, frac = word_for_count(4400 - 40 * band + 5)
        print(f"target 5 counts above band {band}")
        result = calibrate(table_counts(table), nint, frac)
        assert (result.band, result.cal_fail) == (band, False)


def test_target_above_every_band_fails():
    print("target 4500 above band 0 at vhi")
    nint, frac = word_for_count(4500)
    result = calibrate(table_counts(made_up_table()), nint, frac)
    assert result.cal_fail and result.band == 0 and result.trim == 16


def test_target_below_every_band_fails():
    print("target 3700 below band 15 at vlo")
    nint, frac = word_for_count(3700)
    result = calibrate(table_counts(made_up_table()), nint, frac)
    assert result.cal_fail and result.band == 15 and result.trim == 16


def test_dcount_floor():
    nint, frac = 8, 26214
    print("dcount 24 fails, 25 passes")
    low = calibrate(table_counts(made_up_table(spread=12)), nint, frac)
    assert low.dcount == 24 and low.cal_fail
    high = calibrate(table_counts(made_up_table(spread=13)), nint, frac)
    assert high.dcount == 26 and not high.cal_fail
    floor = calibrate(lambda band, level: 4120 - 40 * (band - 7) + {"vlo": -12, "vmid": 0, "vhi": 13}[level],
                      nint, frac)
    assert floor.dcount == 25 and not floor.cal_fail


def test_trim_rounds_half_up():
    # 21.76 * 32.8125 / 68 is exactly 10.5
    word = frequency_word(8, 212992)
    assert 4 * word / 2**20 == 32.8125
    print("trim at 10.5, then one count either side")
    assert trim_code(word, 68) == 11
    assert trim_code(word, 69) == 10
    assert trim_code(word, 67) == 11
    assert trim_code(8 << 20, 43) == 16
    result = calibrate(table_counts(made_up_table(spread=34)), 8, 212992)
    assert (result.band, result.dcount, result.trim) == (5, 68, 11)


def test_trim_clamps():
    assert trim_code(8 << 20, 10000) == 1
    assert trim_code(8 << 20, 25) == 28
    assert trim_code(8 << 20, 20) == 31


@pytest.mark.parametrize("garble", ["missing level", "missing band", "band order", "level order"])
def test_garbled_table_raises(garble):
    table = made_up_table()
    if garble == "missing level":
        del table[3]["vhi"]
    elif garble == "missing band":
        del table[12]
    elif garble == "band order":
        table[9]["vmid"] = table[8]["vmid"] + 1
    else:
        table[4]["vlo"] = table[4]["vmid"] + 1
    print("garbled table:", garble)
    with pytest.raises(ValueError):
        table_counts(table)


def test_bad_counts_raise():
    print("float, negative and missing counts")
    with pytest.raises(TypeError):
        calibrate(lambda band, level: 4100.0, 8, 0)
    with pytest.raises(ValueError):
        calibrate(lambda band, level: -1, 8, 0)
    with pytest.raises(KeyError):
        calibrate(lambda band, level: {}[band], 8, 0)
    with pytest.raises(ValueError):
        calibrate(table_counts(made_up_table()), 16, 0)
