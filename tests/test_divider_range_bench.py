# Tests of the divider range bench's sweep, includes and point measurement

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import divider_range  # noqa: E402
import spice  # noqa: E402

TANK = 3.2e9
SWING = 1.0783


def write_raw(path, time, vectors):
    """An ascii ngspice raw file of real transient vectors."""
    names = ["time", *vectors]
    lines = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    columns = [time, *vectors.values()]
    for point in range(time.size):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def tank_run(path, swing=SWING, half_ratio=2, quad_ratio=4, cycles=110):
    time = np.arange(cycles * 50) / (TANK * 50)
    tank = swing * np.sin(2 * np.pi * TANK * time)
    half = 0.45 * np.sin(2 * np.pi * TANK / half_ratio * time + 0.4)
    quad = 0.45 * np.sin(2 * np.pi * TANK / quad_ratio * time + 0.9)
    write_raw(path, time, {"v(lp)": 0.55 + tank / 2, "v(ln)": 0.55 - tank / 2, "v(half_p)": 1.55 + half / 2,
                           "v(half_n)": 1.55 - half / 2, "v(ip)": 1.55 + quad / 2, "v(in)": 1.55 - quad / 2})
    return path


def test_sweeps_start_at_the_bottom_in_2_percent_steps():
    for name, input_bottom in (("div2", 2.5e9), ("quad", 1.25e9)):
        bench = divider_range.BENCHES[name]
        tank = divider_range.tank_frequencies(bench)
        inputs = tank / bench["divided"]
        print(f"{name}: {inputs[0] / 1e9:.4f} to {inputs[-1] / 1e9:.4f} GHz at the cell, {tank.size} points")
        assert inputs[0] == pytest.approx(input_bottom)
        assert np.allclose(inputs[1:] / inputs[:-1], 1.02)
    assert divider_range.BENCHES["quad"]["divided"] == 2
    assert divider_range.tank_frequencies(divider_range.BENCHES["div2"])[-1] > 1.5 * 3.28e9


def test_cell_under_test_comes_only_from_the_signoff_netlist(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable).write_text("* stand-in\n")
        monkeypatch.setenv(variable, str(tmp_path / variable))
    for name, other in (("div2", "cml_quad_div2"), ("quad", "cml_div2")):
        bench = divider_range.BENCHES[name]
        text = "\n".join(divider_range.includes(bench))
        print(f"{name} includes:\n{text}")
        assert str(tmp_path / "SIGNOFF_NETLIST") in text
        assert f"analog/{other}.sp" in text
        assert f"analog/{bench['cell']}.sp" not in text


def test_followed_point(tmp_path):
    path = tank_run(tmp_path / "point.raw")
    result, feed, reached = divider_range.measure_point(divider_range.BENCHES["div2"], path, TANK, SWING)
    print(f"div2: {result}, tank {reached:.4f} V")
    assert result.followed and feed is None
    assert reached == pytest.approx(SWING, rel=5e-3)
    result, feed, _ = divider_range.measure_point(divider_range.BENCHES["quad"], path, TANK, SWING)
    print(f"quad: {result}, fed by {feed}")
    assert result.followed and feed.followed


def test_quad_point_records_a_failed_first_divider(tmp_path):
    path = tank_run(tmp_path / "point.raw", half_ratio=3)
    result, feed, _ = divider_range.measure_point(divider_range.BENCHES["quad"], path, TANK, SWING)
    print(f"quad behind a divide-by-3: {result}, fed by {feed}")
    assert not feed.followed


def test_wrong_tank_swing_fails(tmp_path):
    path = tank_run(tmp_path / "point.raw", swing=0.8 * SWING)
    with pytest.raises(spice.SimulationError, match="swings"):
        divider_range.measure_point(divider_range.BENCHES["div2"], path, TANK, SWING)


def test_missing_or_garbled_point_fails(tmp_path):
    with pytest.raises(Exception):
        divider_range.measure_point(divider_range.BENCHES["div2"], tmp_path / "absent.raw", TANK, SWING)
    path = tank_run(tmp_path / "point.raw")
    path.write_text(path.read_text().replace("\t", "\tx", 40))
    with pytest.raises(Exception):
        divider_range.measure_point(divider_range.BENCHES["div2"], path, TANK, SWING)


def test_bench_outside_signoff_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF", "SPICE"))}
    for arguments in (["div2"], ["both"], []):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "divider_range.py"), *arguments],
                              cwd=tmp_path, env=environment, capture_output=True, text=True)
        print(f"{arguments}: exit {done.returncode}, {done.stderr.strip()}")
        assert done.returncode != 0
        assert "fmax_ghz" not in done.stdout


# The search for the top of the followed run

GRID = 36
REQUIRED = [0, 12, 13, 35]


def pattern_up_to(top, count=GRID):
    """Followed from the bottom up to `top`, missed above: the premise of the search."""
    return [index <= top for index in range(count)]


def searcher(pattern):
    """An evaluate function over a known pattern that records each batch it is asked for."""
    batches = []

    def evaluate(indices):
        batches.append(list(indices))
        return [pattern[index] for index in indices]
    return evaluate, batches


def test_required_points_are_the_bottom_the_oscillator_range_and_the_top():
    for name, low, high in (("div2", 3.12e9, 3.28e9), ("quad", 1.56e9, 1.64e9)):
        bench = divider_range.BENCHES[name]
        tank = divider_range.tank_frequencies(bench)
        required = divider_range.required_points(tank)
        inputs = tank / bench["divided"]
        print(f"{name}: points {required} at {np.round(inputs[required] / 1e9, 4)} GHz at the cell")
        assert required == REQUIRED
        inside = [index for index in range(tank.size) if low <= inputs[index] <= high]
        assert inside == [12, 13]
        # The grid points either side lie outside the range, and the next one up passes the row
        assert inputs[11] < low and inputs[14] > high


def test_known_pattern_gives_the_known_top_and_runs():
    evaluate, batches = searcher(pattern_up_to(20))
    top, whole, verdicts = divider_range.search_top(GRID, REQUIRED, evaluate, batch=2)
    print(f"top 20: found {top}, batches {batches}")
    assert (top, whole) == (20, False)
    assert batches == [[0, 12], [13, 35], [24], [18], [21], [19], [20]]
    assert list(verdicts) == [0, 12, 13, 35, 24, 18, 21, 19, 20]
    assert len(verdicts) == divider_range.most_runs(GRID, REQUIRED) == 9

    # The lowest point that passes the 3.28 GHz row
    evaluate, batches = searcher(pattern_up_to(14))
    assert divider_range.search_top(GRID, REQUIRED, evaluate, batch=2)[:2] == (14, False)
    assert batches == [[0, 12], [13, 35], [24], [18], [15], [14]]


def test_every_top_is_found_within_the_most_runs():
    most = divider_range.most_runs(GRID, REQUIRED)
    for top in range(GRID):
        evaluate, batches = searcher(pattern_up_to(top))
        found, whole, verdicts = divider_range.search_top(GRID, REQUIRED, evaluate, batch=2)
        assert (found, whole) == (top, top == GRID - 1)
        assert len(verdicts) <= most and all(len(batch) <= 2 for batch in batches)
        # Never a point run twice, and every required point run
        assert sum(len(batch) for batch in batches) == len(verdicts)
        assert set(REQUIRED) <= set(verdicts)


def test_whole_grid_followed_is_a_lower_bound_in_four_runs():
    evaluate, batches = searcher([True] * GRID)
    top, whole, _ = divider_range.search_top(GRID, REQUIRED, evaluate, batch=2)
    print(f"whole grid: top {top}, whole {whole}, batches {batches}")
    assert (top, whole) == (GRID - 1, True)
    assert batches == [[0, 12], [13, 35]]


@pytest.mark.parametrize("missed", [[12], [13], [12, 13], [5, 12], [13, 20]])
def test_a_miss_below_a_followed_required_point_fails(missed):
    # Followed everywhere but at `missed`: the top point, or 13, is followed above a missed required point
    pattern = [index not in missed for index in range(GRID)]
    evaluate, batches = searcher(pattern)
    with pytest.raises(divider_range.SearchError, match="no single run"):
        divider_range.search_top(GRID, REQUIRED, evaluate, batch=2)
    print(f"missed {missed}: failed after {batches}")


def test_followed_top_above_missed_range_fails():
    pattern = pattern_up_to(11)
    pattern[35] = True
    with pytest.raises(divider_range.SearchError, match="point 12 is missed below point 35"):
        divider_range.search_top(GRID, REQUIRED, searcher(pattern)[0], batch=2)


def test_nothing_followed_fails_after_the_first_batch():
    for pattern in ([False] * GRID, [False] + [True] * (GRID - 1)):
        evaluate, batches = searcher(pattern)
        with pytest.raises(divider_range.SearchError, match="lowest point"):
            divider_range.search_top(GRID, REQUIRED, evaluate, batch=2)
        assert batches == [[0, 12]]


def test_a_hole_that_no_run_visits_is_the_premise_not_a_finding():
    # The premise, stated: a miss between the points run is not seen, and the search reports the top
    pattern = pattern_up_to(20)
    pattern[5] = False
    top, _, verdicts = divider_range.search_top(GRID, REQUIRED, searcher(pattern)[0], batch=2)
    assert top == 20 and 5 not in verdicts


def test_bad_search_arguments_fail():
    evaluate, _ = searcher([True] * GRID)
    with pytest.raises(ValueError):
        divider_range.search_top(GRID, [12, 35], evaluate)
    with pytest.raises(ValueError):
        divider_range.search_top(GRID, [0, 36], evaluate)
    with pytest.raises(ValueError, match="boolean"):
        divider_range.search_top(GRID, REQUIRED, lambda indices: [1] * len(indices))
    with pytest.raises(ValueError, match="verdicts"):
        divider_range.search_top(GRID, REQUIRED, lambda indices: [True], batch=2)


# One point's run

def test_point_runs_the_sweep_transient_alone(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable).write_text("* stand-in\n")
        monkeypatch.setenv(variable, str(tmp_path / variable))
    # Settling of 30 tank cycles, then 24 window and 4 margin cycles at the cell's input, 50 points a tank cycle
    for name, cycles in (("div2", 30 + 28), ("quad", 30 + 2 * 28)):
        bench = divider_range.BENCHES[name]
        text = divider_range.point_setting(bench, 13, TANK, 1.5e-13, 2.5e-3, 0.5463, tmp_path)
        print(text)
        step = 1 / (TANK * 50)
        assert f"tran {step:.4e} {cycles / TANK:.4e} 0 {step:.4e}" in text.splitlines()
        assert ".param frequency=3.200000e+09 tank_c=1.500000e-13 drive=2.500000e-03 tank_common=0.5463" in text
        assert f"write {tmp_path / 'point13.raw'} {' '.join(divider_range.PROBES)}" in text
        assert "alterparam" not in text and text.count("tran ") == 1


def test_points_run_one_after_another_each_in_its_folder(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable).write_text("* stand-in\n")
        monkeypatch.setenv(variable, str(tmp_path / variable))
    state = {"runs": []}

    def run_plain(deck, setting, folder, minutes=60):
        state["runs"].append((folder, setting))

    monkeypatch.setattr(spice, "run_plain", run_plain)
    bench = divider_range.BENCHES["div2"]
    frequencies = divider_range.tank_frequencies(bench)
    values = np.ones(frequencies.size)
    divider_range.run_points(bench, [12, 0], frequencies, values, values, 0.55, tmp_path)
    print(state)
    assert [folder for folder, _ in state["runs"]] == [tmp_path / "point12", tmp_path / "point00"]
    for (_, setting), index in zip(state["runs"], (12, 0)):
        assert f".param frequency={frequencies[index]:.6e} " in setting


# The bench's verdict from the search

def fake_bench(tmp_path, monkeypatch, name, pattern):
    """The bench's main with the simulator replaced: each point followed or missed as `pattern` says."""
    from measure.division import Division
    (tmp_path / "stand-in").write_text("* stand-in\n")
    monkeypatch.setattr(spice, "environment_file", lambda variable: tmp_path / "stand-in")
    monkeypatch.setattr(spice, "kit_settings", lambda: None)
    monkeypatch.setattr(spice, "corner", lambda: "tt")
    monkeypatch.setattr(spice, "run_folder", lambda: tmp_path)
    bench = divider_range.BENCHES[name]
    frequencies = divider_range.tank_frequencies(bench)
    monkeypatch.setattr(divider_range, "tank_tuning",
                        lambda bench, frequencies, common, folder: (np.ones(frequencies.size),) * 2)
    runs = []
    monkeypatch.setattr(divider_range, "run_points", lambda bench, indices, *rest: runs.extend(indices))

    def measure_point(bench, path, frequency, swing):
        index = int(np.argmin(abs(frequencies - frequency)))
        assert path.name == f"point{index:02d}.raw"
        result = Division(pattern[index], 24, 24, 2.0, 0.45)
        feed = None if bench["divided"] == 1 else Division(True, 24, 24, 2.0, 0.45)
        return result, feed, SWING

    monkeypatch.setattr(divider_range, "measure_point", measure_point)
    monkeypatch.setattr(sys, "argv", ["divider_range.py", name])
    return runs


@pytest.mark.parametrize("name, top, figure, whole", [("div2", 35, "fmax_ghz = 4.99972", True),
                                                      ("div2", 20, "fmax_ghz = 3.71487", False),
                                                      ("quad", 14, "fmax_ghz = 1.64935", False)])
def test_bench_prints_the_top_of_the_run(tmp_path, monkeypatch, capsys, name, top, figure, whole):
    runs = fake_bench(tmp_path, monkeypatch, name, pattern_up_to(top))
    divider_range.main()
    out = capsys.readouterr().out
    print(out)
    assert figure in out.splitlines()
    assert ("only a lower bound" in out) == whole
    assert len(runs) == len(set(runs)) <= 9


@pytest.mark.parametrize("pattern", [[False] * GRID, pattern_up_to(5)[:35] + [True]])
def test_bench_without_a_run_from_the_bottom_fails(tmp_path, monkeypatch, capsys, pattern):
    # Nothing followed, or the top point followed above the missed oscillator range
    fake_bench(tmp_path, monkeypatch, "div2", pattern)
    with pytest.raises(SystemExit) as exit:
        divider_range.main()
    out = capsys.readouterr()
    print(out.out, out.err)
    assert exit.value.code != 0 and "fmax_ghz" not in out.out
    assert "lowest point" in out.err or "no single run" in out.err
