# Tests of edge times, frequency, TIE and settling

import sys
from pathlib import Path

import numpy as np
import pytest

# Put the repository root on the path, because the package is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.edges import (  # noqa: E402
    crossings,
    freq_error_ppm,
    frequency_by_regression,
    settle_time,
    tie,
)

FREQUENCY = 3.2e9 * (1 + 37e-6)
PERIOD = 1 / FREQUENCY
PHASE = 0.3


def sine(cycles=200, points=50, level=0.9):
    """Sine around `level` sampled at a rate that is not a multiple of its frequency."""
    time = np.arange(int(cycles * points)) * PERIOD / points * 1.0137
    return time, level + 0.5 * np.sin(2 * np.pi * FREQUENCY * time + PHASE)


def test_sine_frequency_within_1ppm():
    time, value = sine()
    rises = crossings(time, value, 0.9, "rise")
    fit = frequency_by_regression(rises)
    error = (fit.frequency / FREQUENCY - 1) * 1e6
    print(f"sine: {rises.size} rises, error {error:.4f} ppm, residual {fit.residual * 1e15:.3f} fs")
    assert abs(error) < 1.0
    assert fit.residual < 1e-14


def test_rise_and_fall_times_are_where_expected():
    time, value = sine()
    rises = crossings(time, value, 0.9, "rise")
    falls = crossings(time, value, 0.9, "fall")

    # Check each edge against the analytic crossings, half a period apart
    first_rise = (1 - PHASE / (2 * np.pi)) * PERIOD
    expected_rises = first_rise + PERIOD * np.arange(rises.size)
    expected_falls = first_rise - PERIOD / 2 + PERIOD * np.arange(falls.size)
    print(f"rise error {np.max(np.abs(rises - expected_rises)) * 1e15:.2f} fs, "
          f"fall error {np.max(np.abs(falls - expected_falls)) * 1e15:.2f} fs")
    np.testing.assert_allclose(rises, expected_rises, rtol=0, atol=1e-3 * PERIOD)
    np.testing.assert_allclose(falls, expected_falls, rtol=0, atol=1e-3 * PERIOD)

    # Check the signal rises through a rise and falls through a fall
    assert np.all(np.interp(rises + PERIOD / 10, time, value) > 0.9)
    assert np.all(np.interp(falls + PERIOD / 10, time, value) < 0.9)


def test_square_wave_edges():
    period, rise = 10e-9, 0.1e-9
    time = np.linspace(0, 100e-9, 20001)
    phase = np.mod(time, period)
    value = 1.8 * np.clip(np.minimum(phase / rise, (period / 2 - phase) / rise + 1), 0, 1)
    rises = crossings(time, value, 0.9, "rise")
    falls = crossings(time, value, 0.9, "fall")
    print(f"square: {rises.size} rises, {falls.size} falls")
    np.testing.assert_allclose(rises, rise / 2 + period * np.arange(10), atol=1e-15)
    np.testing.assert_allclose(falls, period / 2 + rise / 2 + period * np.arange(10), atol=1e-15)


def test_hysteresis_rejects_chatter():
    time, value = sine(cycles=20, points=400)
    chatter = 0.04 * np.sin(2 * np.pi * 37.3 * FREQUENCY * time)
    noisy = value + chatter
    plain = crossings(time, noisy, 0.9, "rise")
    clean = crossings(time, noisy, 0.9, "rise", hysteresis=0.1)
    exact = crossings(time, value, 0.9, "rise")
    print(f"chatter: {plain.size} rises without hysteresis, {clean.size} with")
    assert plain.size > exact.size + 10
    assert clean.size == exact.size
    np.testing.assert_allclose(clean, exact, atol=0.03 * PERIOD)


def clock_with_phase_step(step_at=200e-9, size=100e-12, decay=300e-9, period=1.25e-9, count=2000):
    """Edges k*T + 4.3 us plus a phase error that steps by `size` and decays."""
    edges = 4.3e-6 + period * np.arange(count)
    elapsed = edges - edges[0] - step_at
    phase = np.where(elapsed >= 0, size * np.exp(-np.clip(elapsed, 0, None) / decay), 0.0)
    return edges + phase, phase


def test_tie_recovers_phase_step():
    edges, phase = clock_with_phase_step()
    error = tie(edges, 1.25e-9)
    print(f"tie: step {np.max(error) - np.min(error):.4e} s, mean {np.mean(error):.1e} s")
    np.testing.assert_allclose(error, phase - phase.mean(), atol=1e-16)


def test_tie_of_clean_clock_is_zero():
    edges, _ = clock_with_phase_step(size=0.0)
    error = tie(edges, 1.25e-9)
    assert np.max(np.abs(error)) < 1e-17


def test_settle_time_of_exponential():
    edges, phase = clock_with_phase_step()
    start = edges[0] + 200e-9
    error = tie(edges, 1.25e-9)
    settled = settle_time(edges, error, start, 25e-12, 200e-9)

    # Expect the band crossing of the decay, measured from its final mean
    final = phase[edges >= edges[-1] - 200e-9].mean()
    expected = 300e-9 * np.log(100e-12 / (25e-12 + final))
    print(f"settle: {settled * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert settled == pytest.approx(expected, abs=0.5e-9)

    # Check a band twice as wide gives a settling shorter by tau*ln(2)
    wider = settle_time(edges, error, start, 50e-12, 200e-9)
    assert settled - wider == pytest.approx(300e-9 * np.log(2), abs=0.5e-9)


def test_settle_time_errors():
    edges, _ = clock_with_phase_step(size=0.0, period=1.25e-9 * (1 + 1e-3))
    error = tie(edges, 1.25e-9)
    with pytest.raises(ValueError, match="never settled"):
        settle_time(edges, error, edges[0], 25e-12, 100e-9)
    with pytest.raises(ValueError, match="no edges in the final window"):
        settle_time(edges, error, edges[0], 25e-12, (1.0, 2.0))
    with pytest.raises(ValueError, match="at least 1"):
        settle_time([], [], 0.0, 25e-12, 100e-9)


def test_freq_error_ppm():
    period = 1.25e-9
    edges = period * (1 + 100e-6) * np.arange(1000)
    offset = freq_error_ppm(edges, period, (0.2e-6, 1.2e-6))
    halved = freq_error_ppm(edges, 2 * period)
    doubled = freq_error_ppm(edges, period / 2)
    print(f"ppm: {offset:.4f} for a 100 ppm long period, {halved:.0f} and {doubled:.0f} for factor 2")
    assert offset == pytest.approx((1 / (1 + 100e-6) - 1) * 1e6, abs=0.01)
    assert halved == pytest.approx((2 / (1 + 100e-6) - 1) * 1e6, rel=1e-9)
    assert doubled == pytest.approx((0.5 / (1 + 100e-6) - 1) * 1e6, rel=1e-9)


def test_empty_or_garbled_edges_raise():
    with pytest.raises(ValueError, match="at least 2"):
        frequency_by_regression([1e-9])
    with pytest.raises(ValueError, match="not strictly increasing"):
        frequency_by_regression([1e-9, 3e-9, 2e-9])
    with pytest.raises(ValueError, match="NaN"):
        tie([1e-9, np.nan], 1e-9)
    with pytest.raises(ValueError, match="at least 3"):
        freq_error_ppm(np.arange(10) * 1e-9, 1e-9, (20e-9, 30e-9))
    with pytest.raises(ValueError, match="one length"):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError, match="edge"):
        crossings([0, 1, 2], [0, 1, 0], 0.5, "up")
