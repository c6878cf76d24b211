"""The settling bench's own measurements: lock voltage, divider delay, TIE spread, bias span."""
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
