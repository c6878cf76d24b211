"""The settling bench's own measurements: lock voltage, divider delay, TIE spread, bias span, runaway watch."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402
import spice  # noqa: E402

LEVELS = [0.50, 0.65, 0.85, 1.05, 1.20]
BAND = [3.16e9, 3.18e9, 3.21e9, 3.24e9, 3.25e9]
CLOCK = 1.25e-9


# Lock voltage on the clamped linear table

def test_lock_voltage_known_answer():
    assert settle.lock_voltage(LEVELS, BAND, 3.195e9) == pytest.approx(0.75, abs=1e-9)
    assert settle.lock_voltage(LEVELS, BAND, 3.245e9) == pytest.approx(1.125, abs=1e-9)


def test_lock_voltage_rejects_a_falling_band():
    with pytest.raises(ValueError, match="rise"):
        settle.lock_voltage(LEVELS, BAND[::-1], 3.195e9)


def test_lock_voltage_rejects_a_target_outside_the_band():
    with pytest.raises(ValueError, match="outside"):
        settle.lock_voltage(LEVELS, BAND, 3.30e9)
    with pytest.raises(ValueError, match="outside"):
        settle.lock_voltage(LEVELS, BAND, 3.10e9)


def test_lock_voltage_rejects_missing_values():
    with pytest.raises(ValueError):
        settle.lock_voltage(LEVELS[:4], BAND, 3.2e9)
    with pytest.raises(ValueError):
        settle.lock_voltage([], [], 3.2e9)


# Divider edges against the clock

def clock_and_divider(delay, modulus=8, edges=80):
    clock = 5e-9 + CLOCK * np.arange(edges)
    return clock, clock[modulus::modulus] + delay


def test_edge_delays_known_answer_either_side():
    clock, divider = clock_and_divider(310e-12)
    assert np.allclose(settle.edge_delays(clock, divider), 310e-12, atol=1e-15)
    clock, divider = clock_and_divider(-160e-12)
    assert np.allclose(settle.edge_delays(clock, divider), -160e-12, atol=1e-15)


def test_edge_delays_modulo_period_recovers_a_long_delay():
    clock, divider = clock_and_divider(900e-12)
    assert np.median(settle.edge_delays(clock, divider) % CLOCK) == pytest.approx(900e-12, abs=1e-15)


def test_edge_delays_rejects_missing_edges():
    with pytest.raises(ValueError):
        settle.edge_delays([], [1e-9])
    with pytest.raises(ValueError):
        settle.edge_delays([1e-9, 2e-9], [0.5e-9])


# TIE spread at a constant frequency

def test_tie_spread_known_answer():
    edges = 3e-9 + CLOCK * np.arange(200)
    assert settle.tie_spread(edges) == pytest.approx(0.0, abs=1e-16)
    wobble = edges + 2e-12 * np.sin(np.arange(200) * 0.3)
    assert settle.tie_spread(wobble) == pytest.approx(4e-12, rel=0.02)


def test_tie_spread_ignores_a_frequency_offset_but_not_a_jump():
    edges = 3e-9 + CLOCK * (1 + 500e-6) * np.arange(200)
    assert settle.tie_spread(edges) < 1e-16
    jumped = edges.copy()
    jumped[100:] += 10e-12
    assert settle.tie_spread(jumped) > 4e-12


def test_tie_spread_rejects_too_few_edges():
    with pytest.raises(ValueError):
        settle.tie_spread([1e-9, 2e-9])


# Span of a bias node's cycle means

def test_cycle_spread_known_answer_and_sign():
    time = np.linspace(0, 100e-9, 100001)
    edges = np.arange(0, 101e-9, 10e-9)
    ripple = 0.6 + 0.05 * np.sin(2 * np.pi * time / 10e-9)
    assert settle.cycle_spread(time, ripple, edges) == pytest.approx(0.0, abs=1e-6)
    rising = ripple + 3e-3 * time / 100e-9
    falling = ripple - 3e-3 * time / 100e-9
    assert settle.cycle_spread(time, rising, edges) == pytest.approx(2.7e-3, rel=0.01)
    assert settle.cycle_spread(time, falling, edges) == pytest.approx(2.7e-3, rel=0.01)


def test_cycle_spread_rejects_edges_outside_the_run():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(spice.SimulationError):
        settle.cycle_spread(time, np.ones_like(time), [0, 50e-9, 150e-9])
    with pytest.raises(ValueError):
        settle.cycle_spread(time, np.ones_like(time), [0, 50e-9])


# Settling time, and a loop that never settles

def decaying(tau=1e-6, drift=0.0, size=100e-12):
    """Output edges over 12 us whose TIE decays from `size` with `tau`, plus a linear drift in s/s."""
    edges = np.arange(1, 9600) * CLOCK
    error = size * np.exp(-edges / tau) + drift * edges
    return edges, error


def test_settling_known_answer():
    edges, error = decaying()
    settled = settle.settling(edges, error, 0.0, (edges[-1] - 1e-6, edges[-1]))
    print(f"settled after {settled * 1e6:.3f} us")
    assert settled == pytest.approx(1e-6 * np.log(100 / 25), rel=0.01)


def test_a_loop_that_never_settles_gives_the_run_length():
    edges, error = decaying(drift=-8e-3)
    settled = settle.settling(edges, error, 0.5e-6, (edges[-1] - 1e-6, edges[-1]))
    assert settled == pytest.approx(edges[-1] - 0.5e-6)


def test_settling_of_a_garbled_record_fails():
    edges, error = decaying()
    with pytest.raises(ValueError):
        settle.settling(edges, error * np.nan, 0.0, (edges[-1] - 1e-6, edges[-1]))


# Runaway watch: the Python replay of the deck's rule on sampled traces

TARGET_GHZ = settle.TARGET * 1e-9
HIGH, LOW = settle.watch_levels(settle.TARGET)
SINCE, STOP = 2e-6, 12e-6


def trace(points, step=10e-9):
    """Samples every `step` of a piecewise-linear frequency in GHz given as (time, ppm) corners."""
    time = np.arange(0, STOP + step / 2, step)
    corners = np.array(points, dtype=float)
    return time, TARGET_GHZ * (1 + 1e-6 * np.interp(time, corners[:, 0], corners[:, 1]))


def watched(time, ghz):
    return settle.watch(time, ghz, high=HIGH, low=LOW, since=SINCE, stop=STOP)


def test_watch_levels_are_the_limit_either_side():
    assert HIGH == pytest.approx(TARGET_GHZ * (1 + settle.WATCH_LIMIT), rel=1e-6)
    assert LOW == pytest.approx(TARGET_GHZ * (1 - settle.WATCH_LIMIT), rel=1e-6)
    with pytest.raises(ValueError):
        settle.watch_levels(-settle.TARGET)


@pytest.mark.parametrize("sign", [1, -1])
def test_watch_stops_a_runaway_either_side_one_window_after_it_arms(sign):
    time, ghz = trace([(0, 1900 * sign), (1e-6, 0), (2e-6, -1000 * sign), (6e-6, -12000 * sign), (STOP, -12000 * sign)])
    stopped = watched(time, ghz)
    armed = 2e-6 + 4e-6 * 4000 / 11000
    print(f"sign {sign:+d}: armed near {armed * 1e6:.3f} us, stopped at {time[stopped] * 1e6:.3f} us")
    assert time[stopped] == pytest.approx(armed + settle.WATCH_WINDOW, abs=25e-9)


def test_watch_waits_for_the_pump_before_judging_a_parked_loop():
    time, ghz = trace([(0, 1900), (0.5e-6, 9300), (STOP, 9300)])
    stopped = watched(time, ghz)
    print(f"parked high from 0.5 us, stopped at {time[stopped] * 1e6:.3f} us")
    assert time[stopped] == pytest.approx(SINCE + settle.WATCH_WINDOW, abs=25e-9)


def test_watch_lets_a_loop_that_pulls_back_after_2_us_finish():
    time, ghz = trace([(0, 1900), (0.5e-6, -9300), (2e-6, -9300), (5e-6, -5300), (6e-6, 0), (STOP, 0)])
    assert watched(time, ghz) is None
    time, ghz = trace([(0, -1900), (0.5e-6, 9300), (2e-6, 9300), (5e-6, 5300), (6e-6, 0), (STOP, 0)])
    assert watched(time, ghz) is None


def test_watch_lets_a_short_excursion_after_2_us_finish():
    time, ghz = trace([(0, 1900), (2e-6, -1500), (2.6e-6, -6200), (3.2e-6, 0), (STOP, 0)])
    assert watched(time, ghz) is None
    time, ghz = trace([(0, -1900), (2e-6, 1500), (2.6e-6, 6200), (3.2e-6, 0), (STOP, 0)])
    assert watched(time, ghz) is None


def test_watch_never_arms_within_the_band():
    time, ghz = trace([(0, 1900), (0.5e-6, -300), (1e-6, 300), (STOP, 20)])
    assert watched(time, ghz) is None
    assert not np.any((ghz > HIGH) | (ghz < LOW))


def test_watch_ignores_a_pause_at_the_run_end():
    time, ghz = trace([(0, 0), (STOP - 20e-9, 0), (STOP, 9300)])
    assert watched(time, ghz) is None


def test_watch_rejects_garbled_traces():
    time, ghz = trace([(0, 1900), (STOP, 0)])
    with pytest.raises(ValueError):
        watched(time, ghz * np.nan)
    with pytest.raises(ValueError):
        watched(time[:-1], ghz)
    with pytest.raises(ValueError):
        watched(time[::-1], ghz)
    with pytest.raises(ValueError):
        settle.watch(time, ghz, high=LOW, low=HIGH, since=SINCE, stop=STOP)


# Runaway watch: the deck's own control block on traces from tests/cases

CASES = ROOT / "tests" / "cases" / "settle_watch"


def control_block():
    text = (ROOT / "benches" / "settle.cir").read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run_case(folder, case, control=None, levels=True):
    """Run one trace through the watch; return the saved time and osc_ghz, and the log."""
    lines = [f"* Watch trial on {case}", ".param tstop=12u", ".csparam tstop={tstop}"]
    if levels:
        lines.append(f".csparam watch_high={HIGH:.6g} watch_low={LOW:.6g} watch_from={SINCE:.6g} "
                     f"watch_window={settle.WATCH_WINDOW:.6g}")
    lines += [(CASES / f"{case}.cir").read_text(), control or control_block(), ".end"]
    (folder / "watch.cir").write_text("\n".join(lines) + "\n")
    log = spice.run_deck(folder, "watch.cir", minutes=1)
    data = settle.read_raw(folder / "settle.raw", ["v(osc_ghz)"])
    return data["time"], data["v(osc_ghz)"], log


# Where each trace leaves the band for good: the runaways at 3.263 us, the parked loop before SINCE
@pytest.mark.parametrize("case, armed", [("runaway_low", 3.263e-6), ("runaway_high", 3.263e-6),
                                         ("parked_high", SINCE)])
def test_deck_stops_a_runaway(tmp_path, case, armed):
    stop = armed + settle.WATCH_WINDOW
    time, ghz, log = run_case(tmp_path, case)
    print(f"{case}: the deck stopped at {time[-1] * 1e6:.4f} us")
    assert "runaway watch: stopped" in log
    assert time[-1] == pytest.approx(stop, abs=25e-9)
    assert watched(time, ghz) == time.size - 1


@pytest.mark.parametrize("case", ["recover_low", "dip_low", "within"])
def test_deck_lets_a_recovering_loop_finish(tmp_path, case):
    time, ghz, log = run_case(tmp_path, case)
    print(f"{case}: the deck ran to {time[-1] * 1e6:.4f} us")
    assert "runaway watch: stopped" not in log
    assert time[-1] == pytest.approx(STOP, abs=1e-12)
    assert watched(time, ghz) is None


def test_deck_leaves_a_run_that_never_arms_unchanged(tmp_path):
    plain = ".control\nrun\nset filetype=binary\nwrite settle.raw\n.endc"
    (tmp_path / "plain").mkdir()
    (tmp_path / "watched").mkdir()
    time, ghz, _ = run_case(tmp_path / "plain", "within", control=plain)
    watched_time, watched_ghz, _ = run_case(tmp_path / "watched", "within")
    assert np.array_equal(time, watched_time) and np.array_equal(ghz, watched_ghz)


def test_deck_without_watch_levels_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_case(tmp_path, "runaway_low", levels=False)


# Runaway watch: the bench's check of the deck's verdict

def record(case):
    time, ghz = case
    return {"time": time, "v(osc_ghz)": ghz}


def test_runaway_check_accepts_an_agreed_stop_and_a_full_run():
    time, ghz = trace([(0, 1900), (2e-6, -1000), (6e-6, -12000), (STOP, -12000)])
    stopped = watched(time, ghz)
    short = record((time[:stopped + 1], ghz[:stopped + 1]))
    ended = settle.runaway_check(short, "runaway watch: stopped at ...", 0.0, SINCE, STOP)
    assert ended == pytest.approx(time[stopped])
    assert settle.runaway_check(record(trace([(0, 1900), (1e-6, 0), (STOP, 0)])), "", 0.0, SINCE, STOP) is None


def test_runaway_check_fails_a_run_cut_short_without_the_watch():
    time, ghz = trace([(0, 1900), (1e-6, 0), (STOP, 0)])
    with pytest.raises(spice.SimulationError):
        settle.runaway_check(record((time[:600], ghz[:600])), "", 0.0, SINCE, STOP)
    with pytest.raises(spice.SimulationError):
        settle.runaway_check(record((time[:600], ghz[:600])), "runaway watch: stopped", 0.0, SINCE, STOP)
    with pytest.raises(spice.SimulationError):
        settle.runaway_check(record((time, ghz)), "runaway watch: stopped", 0.0, SINCE, STOP)


def test_runaway_check_fails_a_stop_a_window_too_early():
    time, ghz = trace([(0, 1900), (2e-6, -1000), (6e-6, -12000), (STOP, -12000)])
    stopped = watched(time, ghz) - 30
    with pytest.raises(spice.SimulationError):
        settle.runaway_check(record((time[:stopped + 1], ghz[:stopped + 1])), "runaway watch: stopped", 0.0,
                             SINCE, STOP)


# Presets: a run must start where the deck's .ic puts the filter

def preset_run(preset, **offsets):
    data = {"time": np.linspace(0, 1e-6, 5)}
    for node in settle.FILTER_NODES:
        data[node] = np.full(5, preset) + offsets.get(node, 0.0)
    return data


def test_a_run_that_starts_at_its_presets_passes():
    settle.check_presets(preset_run(0.8402), 0.8402)
    settle.check_presets(preset_run(0.8402, **{"v(vtune)": 0.9e-3}), 0.8402)


@pytest.mark.parametrize("offset", [-0.64, 1.5e-3, -1.5e-3, float("nan")])
@pytest.mark.parametrize("node", settle.FILTER_NODES)
def test_a_run_whose_operating_point_dropped_a_preset_fails(node, offset):
    print(f"{node} starts {offset} V from the preset")
    with pytest.raises(settle.spice.SimulationError, match="preset"):
        settle.check_presets(preset_run(0.9132, **{node: offset}), 0.9132)


def test_the_preset_check_fails_a_missing_node():
    data = preset_run(0.9132)
    del data["v(xfilter.zero)"]
    with pytest.raises(KeyError):
        settle.check_presets(data, 0.9132)
