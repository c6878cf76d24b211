# Tests of the tracking integrator's measurements

import numpy as np
import pytest

from measure.track import (average_power, fit_line, flag_levels, line_step, settled_end, transconductance,
                           window_means, worst)

TIME = np.linspace(0, 1e-3, 2001)


def staircase(gm=0.1e-6, offset=3e-3, tail=7e-9):
    """Weak-inversion pair: current tanh-shaped about the offset, slope gm at zero."""
    difference = np.arange(-30e-3, 30.5e-3, 5e-3) + 0.7e-3
    current = tail * np.tanh(gm * (difference - offset) / tail)
    return difference, current


def test_window_means_of_a_ramp():
    value = 2.0 + 1e3 * TIME
    means = window_means(TIME, value, [(0, 1e-4), (5e-4, 1e-3)])
    print(f"ramp means: {means}")
    assert means == pytest.approx([2.05, 2.75], rel=1e-9)


def test_transconductance_known_answer():
    difference, current = staircase()
    gm, offset = transconductance(difference, current, 20e-3)
    print(f"gm {gm * 1e6:.4f} uS, offset {offset * 1e3:.3f} mV")
    # The secant over +-20 mV of a tanh falls below its slope at zero
    expected = (np.tanh(0.1e-6 * (20e-3 - 3e-3) / 7e-9) + np.tanh(0.1e-6 * (20e-3 + 3e-3) / 7e-9)) * 7e-9 / 40e-3
    assert gm == pytest.approx(expected, rel=0.02)
    assert 0.08e-6 < gm < 0.1e-6
    assert offset == pytest.approx(3e-3, abs=0.1e-3)


@pytest.mark.parametrize("gm", [0.05e-6, 0.2e-6])
def test_transconductance_scales(gm):
    difference = np.linspace(-30e-3, 30e-3, 13)
    current = gm * (difference + 2e-3)
    found, offset = transconductance(difference, current, 20e-3)
    print(f"linear gm {gm * 1e6:.2f} uS: found {found * 1e6:.4f} uS, offset {offset * 1e3:.3f} mV")
    assert found == pytest.approx(gm, rel=1e-9)
    assert offset == pytest.approx(-2e-3, abs=1e-9)


def test_transconductance_keeps_the_sign_and_any_order():
    difference, current = staircase(offset=-4e-3)
    gm, offset = transconductance(difference, -current, 20e-3)
    order = np.random.default_rng(3).permutation(difference.size)
    shuffled = transconductance(difference[order], -current[order], 20e-3)
    print(f"inverted pair: gm {gm * 1e6:.4f} uS, offset {offset * 1e3:.3f} mV; shuffled {shuffled}")
    assert gm < -0.08e-6
    assert offset == pytest.approx(-4e-3, abs=0.1e-3)
    assert shuffled == pytest.approx((gm, offset))


def test_transconductance_bad_staircases_fail():
    difference, current = staircase()
    with pytest.raises(ValueError, match="does not reach"):
        transconductance(difference[2:-2], current[2:-2], 20e-3)
    with pytest.raises(ValueError, match="cross zero"):
        transconductance(difference, current + 1e-8, 20e-3)
    bumped = current.copy()
    bumped[3] = bumped[5]
    with pytest.raises(ValueError, match="monotonic"):
        transconductance(difference, bumped, 20e-3)
    with pytest.raises(ValueError):
        transconductance(difference, current[:-1], 20e-3)
    garbled = current.copy()
    garbled[4] = np.nan
    with pytest.raises(ValueError):
        transconductance(difference, garbled, 20e-3)
    with pytest.raises(ValueError, match="same input"):
        transconductance(np.r_[difference, difference[-1]], np.r_[current, current[-1] * 1.1], 20e-3)


@pytest.mark.parametrize("size", [0.5e-3, -2e-3])
def test_line_step_between_two_slopes(size):
    edge = 4e-4
    value = 0.9 + 0.3 * TIME + np.where(TIME >= edge, size - 0.8 * (TIME - edge), 0.0)
    step = line_step(TIME, value, edge, (2e-4, edge - 1e-6), (edge + 1e-6, 6e-4))
    print(f"step {size * 1e3:+.2f} mV: found {step.step * 1e3:+.5f} mV, slopes {step.before.slope} {step.after.slope}")
    assert step.step == pytest.approx(size, abs=1e-9)
    assert step.before.slope == pytest.approx(0.3, rel=1e-6)
    assert step.after.slope == pytest.approx(-0.5, rel=1e-6)
    assert step.before.residual < 1e-9


def test_line_step_windows_must_straddle_the_edge():
    value = 0.9 + 0 * TIME
    with pytest.raises(ValueError, match="do not lie"):
        line_step(TIME, value, 4e-4, (4.5e-4, 5e-4), (5e-4, 6e-4))
    with pytest.raises(ValueError, match="do not lie"):
        line_step(TIME, value, 4e-4, (3e-4, 3.5e-4), (2e-4, 3e-4))
    with pytest.raises(ValueError, match="outside"):
        line_step(TIME, value, 9.9e-4, (9e-4, 9.9e-4), (9.9e-4, 2e-3))


def test_fit_line_residual_sees_a_kink():
    value = np.abs(TIME - 5e-4)
    line = fit_line(TIME, value, 4e-4, 6e-4, 5e-4)
    print(f"kink: {line}")
    assert line.residual > 1e-6


@pytest.mark.parametrize("values, expected", [([1e-3, -3e-3], -3e-3), ([-3e-3, 1e-3], -3e-3),
                                              ([2e-3, -1e-3], 2e-3), ([-1e-3, 2e-3], 2e-3)])
def test_worst_takes_the_largest_magnitude_in_either_order(values, expected):
    assert worst(values) == expected


def test_worst_needs_finite_values():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([1.0, float("nan")])


def window_flag(vtrack, low=0.63, high=1.12, hysteresis=0.01):
    """Range flag that sets and clears 10 mV higher for a rising vtrack, as the block does."""
    flag = np.zeros_like(vtrack)
    state = vtrack[0] < low or vtrack[0] > high
    for index in range(1, vtrack.size):
        rising = vtrack[index] > vtrack[index - 1]
        shift = hysteresis if rising else 0.0
        state = vtrack[index] < low + shift or vtrack[index] > high + shift
        flag[index] = 1.8 if state else 0.0
    flag[0] = flag[1]
    return flag


def test_flag_levels_of_a_window_both_ways():
    time = np.linspace(0, 3e-3, 30001)
    vtrack = np.interp(time, [0, 1e-3, 2e-3, 3e-3], [0.9, 1.7, 0.1, 0.9])
    flag = window_flag(vtrack)
    up = flag_levels(time, flag, vtrack, 0.9, 0, 1e-3, "rise")
    upper_down = flag_levels(time, flag, vtrack, 0.9, 1e-3, 2e-3, "fall")
    lower_down = flag_levels(time, flag, vtrack, 0.9, 1e-3, 2e-3, "rise")
    lower_up = flag_levels(time, flag, vtrack, 0.9, 2e-3, 3e-3, "fall")
    print(f"upper {up} {upper_down}, lower {lower_down} {lower_up}")
    assert up == pytest.approx([1.13], abs=1e-4)
    assert upper_down == pytest.approx([1.12], abs=1e-4)
    assert lower_down == pytest.approx([0.63], abs=1e-4)
    assert lower_up == pytest.approx([0.64], abs=1e-4)
    assert flag_levels(time, flag, vtrack, 0.9, 0, 1e-3, "fall").size == 0


def test_flag_levels_window_inside_the_run():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(ValueError):
        flag_levels(time, 0 * time, time, 0.9, 0, 2e-3, "rise")
    with pytest.raises(ValueError):
        flag_levels(time, 0 * time, time[:-1], 0.9, 0, 1e-3, "rise")
    with pytest.raises(ValueError):
        flag_levels(time, 0 * time, time, 0.9, 0, 1e-3, "up")


def test_settled_end_of_an_exponential_and_of_a_ramp():
    time = np.linspace(0, 4e-3, 4001)
    settled = settled_end(time, 1.7 - 0.8 * np.exp(-time / 4e-4), 0, 4e-3, 2e-4)
    ramp = settled_end(time, 0.9 - 0.35 * time / 1e-3 * 1e-0, 0, 4e-3, 2e-4)
    print(f"settled {settled}, ramp {ramp}")
    assert settled.value == pytest.approx(1.7 - 0.8 * np.exp(-10), abs=1e-9)
    assert settled.peak_slope == pytest.approx(2e3 * np.exp(-0.25), rel=0.05)
    assert abs(settled.end_slope) < 1e-3 * settled.peak_slope
    assert ramp.end_slope == pytest.approx(-350, rel=1e-6)
    assert ramp.peak_slope == pytest.approx(350, rel=1e-6)
    with pytest.raises(ValueError):
        settled_end(time, 0 * time, 0, 4e-3, 3e-3)


def test_average_power():
    supply = 1.8 + 0 * TIME
    current = np.where(TIME < 5e-4, 2e-6, 4e-6)
    power = average_power(TIME, supply, current, 0, 4e-4)
    print(f"power {power * 1e6:.3f} uW")
    assert power == pytest.approx(3.6e-6, rel=1e-9)
    assert average_power(TIME, supply, current, 6e-4, 1e-3) == pytest.approx(7.2e-6, rel=1e-9)


def test_garbled_vectors_fail():
    value = 0 * TIME
    with pytest.raises(ValueError):
        window_means(TIME[::-1], value, [(0, 1e-4)])
    with pytest.raises(ValueError):
        window_means(TIME, value[:-1], [(0, 1e-4)])
    broken = value.copy()
    broken[7] = np.inf
    with pytest.raises(ValueError):
        window_means(TIME, broken, [(0, 1e-4)])
    with pytest.raises(ValueError, match="empty"):
        window_means(TIME, value, [(1e-4, 1e-4)])
