"""Fit of the loop model"""
import numpy as np
import pytest

from model import fit

TRUE_FILTER = {"r1": 15.2e3, "c1": 131e-12, "c2": 5.3e-12, "r3": 9.1e3, "c3": 1.45e-12}


def sweep():
    # The filter deck's sweep, 10 kHz to 100 MHz
    return np.logspace(4, 8, 81)


# Filter network

def test_filter_fit_returns_known_values():
    frequency = sweep()
    found, error = fit.fit_filter(frequency, fit.impedance(frequency, **TRUE_FILTER))
    print(f"filter fit: {found}, |Z| error {error:.2e}")
    for name, value in TRUE_FILTER.items():
        assert getattr(found, name) == pytest.approx(value, rel=0.01), name
    assert error < 1e-3


def test_filter_fit_tells_swapped_capacitors_apart():
    frequency = sweep()
    swapped = dict(TRUE_FILTER, c1=TRUE_FILTER["c2"], c2=TRUE_FILTER["c1"])
    try:
        found, _ = fit.fit_filter(frequency, fit.impedance(frequency, **swapped))
    except fit.FitError:
        return
    assert found.c1 == pytest.approx(swapped["c1"], rel=0.01)
    assert found.c2 == pytest.approx(swapped["c2"], rel=0.01)


def test_filter_fit_fails_on_a_network_it_cannot_match():
    frequency = sweep()
    measured = fit.impedance(frequency, **TRUE_FILTER) / (1 + 1j * frequency / 3e6) ** 2
    with pytest.raises(fit.FitError):
        fit.fit_filter(frequency, measured)


def test_filter_fit_rejects_a_garbled_sweep():
    frequency = sweep()
    measured = fit.impedance(frequency, **TRUE_FILTER)
    measured[10] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_filter(frequency, measured)
    with pytest.raises(fit.FitError):
        fit.fit_filter(frequency[:5], fit.impedance(frequency[:5], **TRUE_FILTER))


# Tuning step

def two_part(elapsed, fast, slow, share):
    return 1 - (1 - share) * np.exp(-elapsed / fast) - share * np.exp(-elapsed / slow)


def test_step_fit_returns_both_parts():
    elapsed = np.arange(1, 400) * 0.31e-9
    step = fit.fit_step(elapsed, two_part(elapsed, 0.5e-9, 12e-9, 0.25))
    print(f"step fit: {step}")
    assert step.tau_fast == pytest.approx(0.5e-9, rel=0.02)
    assert step.tau_slow == pytest.approx(12e-9, rel=0.02)
    assert step.slow_share == pytest.approx(0.25, abs=0.005)


def test_step_fit_takes_a_relaxing_overshoot_as_a_negative_share():
    elapsed = np.arange(1, 400) * 0.31e-9
    step = fit.fit_step(elapsed, two_part(elapsed, 0.4e-9, 20e-9, -0.1))
    assert step.slow_share == pytest.approx(-0.1, abs=0.005)
    assert step.tau_slow == pytest.approx(20e-9, rel=0.03)


def test_step_fit_drops_a_missing_slow_part():
    elapsed = np.arange(1, 400) * 0.31e-9
    step = fit.fit_step(elapsed, two_part(elapsed, 0.8e-9, 10e-9, 0.0))
    assert step.slow_share == 0.0
    assert step.tau_fast == pytest.approx(0.8e-9, rel=0.02)
    assert step.tau_slow > 5 * step.tau_fast


def chirp(times, frequency):
    """Sine whose frequency follows the given function of time."""
    phase = np.concatenate(([0.0], np.cumsum(np.diff(times) * frequency(times[:-1]))))
    return np.sin(2 * np.pi * phase)


@pytest.mark.parametrize("size", [20e6, -20e6])
def test_step_response_of_a_known_oscillator(size):
    times = np.arange(0, 120e-9, 2e-12)
    step_at = 40e-9

    def frequency(t):
        after = np.clip(t - step_at, 0, None)
        return 3.2e9 + size * (t > step_at) * (1 - np.exp(-after / 3e-9))

    elapsed, fraction, found = fit.step_response(*fit.cycle_frequencies(times, chirp(times, frequency)), step_at)
    assert found == pytest.approx(size, rel=0.01)
    assert fraction[elapsed > 30e-9].mean() == pytest.approx(1.0, abs=0.01)
    early = (elapsed > 2.5e-9) & (elapsed < 3.5e-9)
    assert fraction[early].mean() == pytest.approx(1 - np.exp(-1), abs=0.05)


def test_step_response_fails_without_a_step():
    times = np.arange(0, 120e-9, 2e-12)
    with pytest.raises(fit.FitError):
        fit.step_response(*fit.cycle_frequencies(times, chirp(times, lambda t: 3.2e9 + 0 * t)), 40e-9)


def test_cycle_frequencies_need_edges():
    times = np.linspace(0, 1e-9, 100)
    with pytest.raises(fit.FitError):
        fit.cycle_frequencies(times, np.ones_like(times))


# Charge pump

def test_pump_currents_from_known_states():
    currents = {(5, "idle", 0.85): 7.0e-6, (5, "up", 0.85): 7.0e-6 - 23.5e-6, (5, "down", 0.85): 7.0e-6 + 23.0e-6}
    found = fit.pump_currents(currents, 5, 0.85)
    assert found["bleed"] == pytest.approx(7.0e-6)
    assert found["up"] == pytest.approx(23.5e-6)
    assert found["down"] == pytest.approx(23.0e-6)


# Detector and dividers

def square(times, period, delay, high):
    return np.where(((times - delay) % period) < high, 1.8, 0.0) * (times >= delay)


def test_pulse_widths_of_known_pulses():
    times = np.arange(0, 40e-9, 1e-12)
    widths = fit.pulse_widths(times, square(times, 10e-9, 2e-9, 350e-12), 0.9)
    assert widths.size == 4
    assert widths == pytest.approx(np.full(4, 350e-12), abs=2e-12)


def test_edge_delays_of_a_known_divider():
    times = np.arange(0, 60e-9, 1e-12)
    period = 1.25e-9
    clock = square(times, period, 0.0, period / 2)
    output = square(times, 8 * period, 3 * period + 210e-12, 4 * period)
    edges, delays = fit.edge_delays(times, clock, output, 0.9, period)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 8 * period), abs=2e-12)
    assert delays == pytest.approx(np.full(delays.size, 210e-12), abs=2e-12)


def test_edge_delays_fail_when_the_clock_edge_is_ambiguous():
    times = np.arange(0, 60e-9, 1e-12)
    period = 1.25e-9
    clock = square(times, period, 0.0, period / 2)
    output = square(times, 8 * period, 3 * period + 0.95 * period, 4 * period)
    with pytest.raises(fit.FitError):
        fit.edge_delays(times, clock, output, 0.9, period)
    with pytest.raises(fit.FitError):
        fit.edge_delays(times, clock, np.zeros_like(times), 0.9, period)
