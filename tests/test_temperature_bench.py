"""Temperature bench: supply, worst words, lock segment, rows, the temperature search and the log."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import temperature  # noqa: E402
from model import calibration  # noqa: E402


def good_point(**changes):
    point = {"lock_v": 0.85, "bandwidth": 500e3, "margin": 60.0, "matching": 0.002}
    point.update(changes)
    return point


def test_supply_comes_from_its_variable_or_the_corner(monkeypatch):
    print("supply from TEMPERATURE_VDD, else SIGNOFF_VDD")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv(temperature.SUPPLY_VARIABLE, raising=False)
    assert temperature.supply() == 1.8
    monkeypatch.setenv(temperature.SUPPLY_VARIABLE, "1.71")
    assert temperature.supply() == 1.71
    monkeypatch.setenv(temperature.SUPPLY_VARIABLE, "1.89")
    assert temperature.supply() == 1.89


@pytest.mark.parametrize("text", ["", "1.7l", "1.62", "3.3", "nan"])
def test_supply_refuses_a_garbled_or_foreign_value(monkeypatch, text):
    print(f"supply {text!r}")
    monkeypatch.setenv(temperature.SUPPLY_VARIABLE, text)
    with pytest.raises(ValueError):
        temperature.supply()


def test_conditions_follow_the_header():
    print("temperature and supply lines")
    assert temperature.conditions(-32.5, 1.71) == [".temp -32.5", ".param vdd=1.7100"]


def test_worst_words_straddle_the_turn_between_two_bands():
    print("bands counting 4,120 and 4,080 at vmid")
    kept, taken = temperature.worst_words(4120, 4080)
    assert kept == (8, 4100 * 2048 - (8 << 20))
    assert kept[0] * (1 << 20) + kept[1] - (taken[0] * (1 << 20) + taken[1]) == 1

    # The calibrator itself keeps the faster band at the turn and takes the slower one a word lower
    table = {band: {"vlo": 4400 - 40 * band - 30, "vmid": 4400 - 40 * band, "vhi": 4400 - 40 * band + 30}
             for band in range(16)}
    counts = calibration.table_counts(table)
    assert calibration.calibrate(counts, *kept).band == 7
    assert calibration.calibrate(counts, *taken).band == 8


def test_worst_words_refuse_swapped_equal_or_garbled_counts():
    print("counts in the wrong order, equal, or not integers")
    for high, low in ((4080, 4120), (4100, 4100), (4120.0, 4080), (4120, None), (4120, 0), (True, 0)):
        with pytest.raises(ValueError):
            temperature.worst_words(high, low)


def test_candidate_words_are_the_turns_inside_the_range_and_its_ends():
    print("bands 6 to 8 counting 4,120, 4,080 and 4,040 at vmid")
    counts = {6: 4120, 7: 4080, 8: 4040}
    lowest, highest = (7, 0xE0000), (8, 0x4000)
    words = temperature.candidate_words(counts, lowest, highest)
    turns = [temperature.worst_words(4120, 4080), temperature.worst_words(4080, 4040)]
    assert words == sorted([lowest, highest, *turns[0], *turns[1]])

    # A turn outside the range is left out
    narrow = temperature.candidate_words(counts, (8, 0), highest)
    assert narrow == sorted([(8, 0), highest, *turns[0]])


def test_candidate_words_refuse_gaps_and_reversed_ends():
    print("bands 6 and 8 without 7, and the ends swapped")
    with pytest.raises(ValueError):
        temperature.candidate_words({6: 4120, 8: 4040}, (7, 0), (8, 0))
    with pytest.raises(ValueError):
        temperature.candidate_words({6: 4120, 7: 4080}, (8, 0), (7, 0))
    with pytest.raises(ValueError):
        temperature.candidate_words({}, (7, 0), (8, 0))


def test_worst_places_in_either_order():
    print("places 0.70, 0.97, 0.66 and 0.95 V around vmid 0.81 V")
    places = [{"band": 6, "lock_v": 0.70}, {"band": 7, "lock_v": 0.97}, {"band": 5, "lock_v": 0.66},
              {"band": 6, "lock_v": 0.95}]
    for ordered in (places, places[::-1]):
        below, above = temperature.worst_places(ordered, 0.81)
        assert (below["band"], below["lock_v"]) == (5, 0.66)
        assert (above["band"], above["lock_v"]) == (7, 0.97)
    with pytest.raises(ValueError):
        temperature.worst_places([{"lock_v": 0.70}, {"lock_v": 0.75}], 0.81)
    with pytest.raises(ValueError):
        temperature.worst_places([], 0.81)


def test_word_and_frequency_round_trip():
    print("word of 3.2 GHz and of 3.1953125 GHz")
    assert temperature.word_of(3.2e9) == (8, 0)
    assert temperature.frequency_of(*temperature.word_of(3.1953125e9)) == pytest.approx(3.1953125e9, abs=1)
    assert temperature.word_of(3.1999999999e9) == (8, 0)


def test_lock_on_segment_interpolates_and_extends():
    print("a 120 MHz/V segment from 0.80 to 0.84 V")
    levels, frequencies = [0.80, 0.84], [3.200e9, 3.2048e9]
    voltage, kvco = temperature.lock_on_segment(levels, frequencies, 3.2024e9)
    assert voltage == pytest.approx(0.82, abs=1e-9) and kvco == pytest.approx(120e6)
    voltage, _ = temperature.lock_on_segment(levels, frequencies, 3.2096e9)
    assert voltage == pytest.approx(0.88, abs=1e-9)
    voltage, _ = temperature.lock_on_segment(levels, frequencies, 3.1952e9)
    assert voltage == pytest.approx(0.76, abs=1e-9)


def test_lock_on_segment_fails_on_a_falling_flat_or_broken_segment():
    print("falling, flat, NaN and reversed segments")
    for levels, frequencies in (([0.80, 0.84], [3.2e9, 3.19e9]), ([0.80, 0.84], [3.2e9, 3.2e9]),
                                ([0.80, 0.84], [3.2e9, float("nan")]), ([0.84, 0.80], [3.2e9, 3.21e9])):
        with pytest.raises(ValueError):
            temperature.lock_on_segment(levels, frequencies, 3.2e9)


def test_window_edges():
    print("window edges at 0.50 and 1.20 V")
    assert temperature.inside_window(0.50) and temperature.inside_window(1.20)
    assert not temperature.inside_window(0.499) and not temperature.inside_window(1.201)


def test_guess_extends_the_two_nearest_temperatures():
    print("lock at 0.70 V at 27 C and 0.712 V at 28 C")
    assert temperature.guess_lock({27.0: 0.70}, 29.0) == pytest.approx(0.70 + 2 * temperature.GUESS_DRIFT)
    history = {27.0: 0.70, 28.0: 0.712, 35.0: 0.80}
    assert temperature.guess_lock(history, 26.0) == pytest.approx(0.688)
    assert temperature.guess_lock(history, 36.0) == pytest.approx(0.80 + (0.80 - 0.712) / 7)
    with pytest.raises(ValueError):
        temperature.guess_lock({}, 27.0)


def test_matching_in_either_order():
    print("UP 50.5 uA against DN 50 uA, and swapped")
    assert temperature.matching(50.5e-6, 50e-6) == pytest.approx(0.5e-6 / 50.25e-6)
    assert temperature.matching(50e-6, 50.5e-6) == pytest.approx(0.5e-6 / 50.25e-6)
    for up, down in ((0.0, 50e-6), (50e-6, -1e-6), (float("nan"), 50e-6)):
        with pytest.raises(ValueError):
            temperature.matching(up, down)


def test_rows_left_name_each_row_at_its_edge():
    print("each row just inside and just outside")
    assert temperature.rows_left(good_point()) == []
    assert temperature.rows_left(good_point(bandwidth=375e3, margin=50.0, matching=0.01)) == []
    assert temperature.rows_left(good_point(bandwidth=374.9e3)) == ["bandwidth"]
    assert temperature.rows_left(good_point(bandwidth=625.1e3)) == ["bandwidth"]
    assert temperature.rows_left(good_point(margin=49.9)) == ["margin"]
    assert temperature.rows_left(good_point(matching=0.0101)) == ["matching"]
    assert temperature.rows_left(good_point(margin=40.0, matching=0.02)) == ["margin", "matching"]
    assert temperature.rows_left({"lock_v": 1.21}) == ["lock"]
    assert temperature.rows_left({"lock_v": 0.49}) == ["lock"]


def test_rows_left_fail_on_a_missing_figure():
    print("a point inside the window without its bandwidth")
    with pytest.raises(KeyError):
        temperature.rows_left({"lock_v": 0.85, "margin": 60.0, "matching": 0.0})


def test_changes_double_and_end_at_the_range():
    print("changes from 27, 125 and -40 C")
    assert temperature.changes_to_try(27.0, 1) == [1, 2, 4, 8, 16, 32, 64, 98]
    assert temperature.changes_to_try(27.0, -1) == [1, 2, 4, 8, 16, 32, 64, 67]
    assert temperature.changes_to_try(125.0, 1) == []
    assert temperature.changes_to_try(-40.0, 1)[-1] == 165
    assert temperature.changes_to_try(124.0, 1) == [1]
    with pytest.raises(ValueError):
        temperature.changes_to_try(27.0, 0)
    with pytest.raises(ValueError):
        temperature.changes_to_try(130.0, -1)


@pytest.mark.parametrize("direction", [1, -1])
def test_search_bisects_to_the_resolution(direction):
    print(f"a row that leaves 5.3 K away, direction {direction}")
    held, failed, tried = temperature.search(lambda t: abs(t - 27.0) < 5.3, 27.0, direction)
    assert (held, failed) == (5.0, 5.5)
    assert [abs(t - 27.0) for t in tried] == [1, 2, 4, 8, 6, 5, 5.5]
    assert all((t - 27.0) * direction > 0 for t in tried)


def test_search_at_once_and_never():
    print("a row left at the first step, and one never left")
    assert temperature.search(lambda t: False, 27.0, 1) == (0.0, 0.5, [28.0, 27.5])
    assert temperature.search(lambda t: abs(t - 27.0) < 0.7, 27.0, -1) == (0.5, 1.0, [26.0, 26.5])
    held, failed, tried = temperature.search(lambda t: True, 100.0, 1)
    assert (held, failed) == (25.0, None) and tried == [101, 102, 104, 108, 116, 125]
    assert temperature.search(lambda t: True, 125.0, 1) == (0.0, None, [])


def test_label_names_a_temperature_for_a_folder():
    print("folder labels")
    assert temperature.label(-40) == "-40p0" and temperature.label(27.5) == "+27p5"


def test_log_temperature_must_be_stated_and_match():
    print("temperatures stated in ngspice logs")
    temperature.check_temperature("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", 125)
    with pytest.raises(spice.SimulationError):
        temperature.check_temperature("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 125)
    with pytest.raises(spice.SimulationError):
        temperature.check_temperature("Doing analysis at TEMP = 125.000000\nDoing analysis at TEMP = 27.0\n", 125)
    with pytest.raises(spice.SimulationError):
        temperature.check_temperature("Transient analysis done\n", 125)


class FakeRuns:
    """Stands in for ngspice: each run's log states its temperature, and a later level may not settle."""

    def __init__(self, unsettled_levels):
        self.unsettled_levels = unsettled_levels

    def run_plain(self, deck, setting, folder):
        return "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"

    def held_frequencies(self, path, levels, probes):
        if len(levels) >= self.unsettled_levels:
            raise spice.SimulationError(f"{path}: v(xvco.gn) moves 2.0 mV inside the window of level 1, "
                                        "so the oscillator is not settled")
        return 3.2e9 + 120e6 * (temperature.np.asarray(levels) - 0.8)


def fake_bench(tmp_path, monkeypatch, unsettled_levels):
    runs = FakeRuns(unsettled_levels)
    monkeypatch.setattr(spice, "models", lambda: [])
    monkeypatch.setattr(spice, "run_plain", runs.run_plain)
    monkeypatch.setattr(temperature.tuning, "held_frequencies", runs.held_frequencies)
    return temperature.Bench(tmp_path, 1.71), runs


def test_an_unsettled_later_level_is_held_again_from_the_start(tmp_path, monkeypatch):
    print("second of two levels not settled")
    bench, _ = fake_bench(tmp_path, monkeypatch, unsettled_levels=2)
    found = bench.oscillator("lock0", 6, [0.78, 0.82], 27.0)
    assert found == pytest.approx([3.2e9 - 2.4e6, 3.2e9 + 2.4e6])
    assert bench.runs == 3


def test_an_unsettled_single_level_is_a_premise_failure(tmp_path, monkeypatch):
    print("a lone level not settled")
    bench, _ = fake_bench(tmp_path, monkeypatch, unsettled_levels=1)
    with pytest.raises(temperature.PremiseError, match="premise: band 6 at 27 C"):
        bench.oscillator("lock0", 6, [0.78, 0.82], 27.0)


def test_a_run_at_the_wrong_temperature_fails(tmp_path, monkeypatch):
    print("log at 27 C for a run at 125 C")
    bench, _ = fake_bench(tmp_path, monkeypatch, unsettled_levels=3)
    with pytest.raises(spice.SimulationError, match="instead of 125"):
        bench.oscillator("lock0", 6, [0.78, 0.82], 125.0)
