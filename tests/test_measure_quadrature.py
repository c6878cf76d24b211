# Tests of quadrature spacing and duty

import numpy as np
import pytest

from measure.quadrature import quadrature

PERIOD = 1.25e-9
LEVEL = 0.9
RISE = 30e-12
SPACING = [88.0, 91.5, 92.5, 88.0]
DUTY = [49.0, 51.5, 50.5, 48.2]
WINDOW = (5e-9, 45e-9)


def square(time, delay, duty, period=PERIOD):
    """Trapezoid clock from 0 to 2*LEVEL with mid-level rises at delay + k*period."""
    phase = np.mod(time - delay + RISE / 2, period)
    high = duty / 100 * period
    rising = np.clip(phase / RISE, 0, 1)
    falling = np.clip((phase - high) / RISE, 0, 1)
    return 2 * LEVEL * (rising - falling)


def phases(spacing=SPACING, duty=DUTY, cycles=40, period=PERIOD):
    """Four clocks, each lagging the one before by its spacing, sampled off the period's grid."""
    time = np.arange(0, cycles * period, 0.9731e-12)
    delays = 0.2e-9 + np.concatenate(([0.0], np.cumsum(spacing[:-1]))) / 360 * period
    return time, [square(time, delay, value, period) for delay, value in zip(delays, duty)]


def test_known_spacing_and_duty():
    time, waves = phases()
    result = quadrature(time, waves, LEVEL, WINDOW)
    print(f"period {result.period * 1e12:.3f} ps, spacing {np.round(result.spacing_deg, 3)}, "
          f"duty {np.round(result.duty_pct, 3)}")
    assert result.period == pytest.approx(PERIOD, rel=1e-5)
    np.testing.assert_allclose(result.spacing_deg, SPACING, atol=0.02)
    np.testing.assert_allclose(result.duty_pct, DUTY, atol=0.01)
    assert sum(result.spacing_deg) == pytest.approx(360, abs=0.05)


def test_reversed_values_follow_their_phase():
    spacing, duty = SPACING[::-1], DUTY[::-1]
    time, waves = phases(spacing, duty)
    result = quadrature(time, waves, LEVEL, WINDOW)
    print(f"reversed: spacing {np.round(result.spacing_deg, 3)}, duty {np.round(result.duty_pct, 3)}")
    np.testing.assert_allclose(result.spacing_deg, spacing, atol=0.02)
    np.testing.assert_allclose(result.duty_pct, duty, atol=0.01)


def test_degrees_follow_the_measured_period():
    time, waves = phases(period=2 * PERIOD, cycles=20)
    result = quadrature(time, waves, LEVEL, (5e-9, 48e-9))
    print(f"doubled period: {result.period * 1e12:.2f} ps, spacing {np.round(result.spacing_deg, 3)}")
    assert result.period == pytest.approx(2 * PERIOD, rel=1e-5)
    np.testing.assert_allclose(result.spacing_deg, SPACING, atol=0.02)
    np.testing.assert_allclose(result.duty_pct, DUTY, atol=0.01)


def test_leading_phase_reads_as_the_rest_of_the_cycle():
    time, waves = phases()
    swapped = [waves[0], waves[3], waves[2], waves[1]]
    result = quadrature(time, swapped, LEVEL, WINDOW)
    print(f"phases in the wrong order: spacing {np.round(result.spacing_deg, 3)}")
    assert result.spacing_deg[0] == pytest.approx(360 - SPACING[3], abs=0.02)
    assert result.spacing_deg[1] == pytest.approx(360 - SPACING[2], abs=0.02)


def test_inverted_phase_reads_as_its_complement():
    time, waves = phases()
    inverted = [waves[0], 2 * LEVEL - waves[1], waves[2], waves[3]]
    result = quadrature(time, inverted, LEVEL, WINDOW)
    print(f"inverted clk_q: duty {result.duty_pct[1]:.3f} %, spacing {result.spacing_deg[0]:.3f} deg")
    assert result.duty_pct[1] == pytest.approx(100 - DUTY[1], abs=0.01)
    assert result.spacing_deg[0] == pytest.approx(SPACING[0] + 3.6 * DUTY[1], abs=0.02)


def test_nan_fails():
    time, waves = phases()
    waves[2] = waves[2].copy()
    waves[2][500] = np.nan
    print("a NaN sample must fail")
    with pytest.raises(ValueError):
        quadrature(time, waves, LEVEL, WINDOW)


def test_missing_edge_fails():
    time, waves = phases()
    waves[1] = waves[1].copy()
    waves[1][(time > 20e-9) & (time < 21.5e-9)] = 2 * LEVEL
    print("a phase held high for a cycle must fail")
    with pytest.raises(ValueError, match="missing or extra"):
        quadrature(time, waves, LEVEL, WINDOW)


def test_phase_at_another_frequency_fails():
    time, waves = phases()
    waves[3] = square(time, 0.3e-9, 50.0, PERIOD * 1.01)
    print("a phase 1 % off the others' frequency must fail")
    with pytest.raises(ValueError, match="periods differ"):
        quadrature(time, waves, LEVEL, WINDOW)


def test_stuck_phase_fails():
    time, waves = phases()
    waves[2] = np.zeros_like(time)
    print("a stuck phase must fail")
    with pytest.raises(ValueError, match="rising edges"):
        quadrature(time, waves, LEVEL, WINDOW)


def test_short_or_empty_window_fails():
    time, waves = phases()
    print("a window of five cycles and an empty window must fail")
    with pytest.raises(ValueError):
        quadrature(time, waves, LEVEL, (5e-9, 5e-9 + 5 * PERIOD))
    with pytest.raises(ValueError, match="empty window"):
        quadrature(time, waves, LEVEL, (30e-9, 10e-9))


def test_unequal_lengths_fail():
    time, waves = phases()
    waves[0] = waves[0][:-10]
    print("a waveform shorter than its time vector must fail")
    with pytest.raises(ValueError):
        quadrature(time, waves, LEVEL, WINDOW)
