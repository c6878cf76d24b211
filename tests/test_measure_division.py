# Tests of division counting and the divider range

import numpy as np
import pytest

from measure.division import division

INPUT = 3.2e9
POINTS = 50
CYCLES = 24
START = 30 / INPUT


def run(output_of_time, cycles=90, points=POINTS):
    """Sampled output over `cycles` input cycles, at a step that is no multiple of the period."""
    time = np.arange(int(cycles * points)) / (INPUT * points) * 1.0131
    return time, output_of_time(time)


def sine(frequency, amplitude=0.45, phase=0.7):
    return lambda time: amplitude * np.sin(2 * np.pi * frequency * time + phase)


def square(frequency, amplitude=0.5, edge=30e-12):
    """Trapezoid wave through zero, its edges `edge` long."""
    ramp = edge * frequency
    return lambda time: amplitude * np.clip((np.abs((time * frequency + 0.13) % 1.0 - 0.5) - 0.25) / (ramp / 2),
                                            -1.0, 1.0)


def test_ideal_divide_by_two_sine_follows():
    time, output = run(sine(INPUT / 2))
    result = division(time, output, INPUT, START, CYCLES)
    print(f"divide-by-2 sine: {result}")
    assert result.followed
    assert result.crossings == result.expected == 24
    assert result.ratio == pytest.approx(2.0, rel=1e-4)
    assert result.swing == pytest.approx(0.45, rel=0.01)


def test_ideal_divide_by_two_square_follows():
    time, output = run(square(INPUT / 2))
    result = division(time, output, INPUT, START, CYCLES)
    print(f"divide-by-2 square: {result}")
    assert result.followed
    assert result.crossings == 24
    assert result.swing == pytest.approx(0.5, rel=1e-6)


def test_second_divider_counts_its_own_input():
    time, output = run(sine(INPUT / 4), cycles=120)
    result = division(time, output, INPUT / 2, START, CYCLES)
    print(f"divide-by-2 of the half rate: {result}")
    assert result.followed and result.crossings == 24


@pytest.mark.parametrize("ratio_out", [1.0, 3.0, 4.0])
def test_wrong_ratio_is_missed(ratio_out):
    time, output = run(sine(INPUT / ratio_out), cycles=120)
    result = division(time, output, INPUT, START, CYCLES)
    print(f"divide-by-{ratio_out:g}: {result}")
    assert not result.followed
    assert result.crossings != result.expected
    assert result.ratio == pytest.approx(ratio_out, rel=1e-3)


@pytest.mark.parametrize("share", [0.47, 0.497, 0.503])
def test_self_oscillation_near_half_rate_is_missed(share):
    time, output = run(sine(INPUT * share))
    result = division(time, output, INPUT, START, CYCLES)
    print(f"free run at {share} of the input: {result}")
    assert not result.followed
    assert result.ratio == pytest.approx(1 / share, rel=1e-4)


def test_small_swing_is_missed():
    time, output = run(sine(INPUT / 2, amplitude=0.2))
    result = division(time, output, INPUT, START, CYCLES, threshold=0.3)
    print(f"0.2 V output: {result}")
    assert result.crossings == 24 and not result.followed
    assert result.swing == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_swing_takes_the_weaker_half_in_both_polarities(sign):
    base = sine(INPUT / 2, amplitude=0.5)
    time, output = run(lambda time: sign * np.where(base(time) > 0, base(time), 0.5 * base(time)))
    result = division(time, output, INPUT, START, CYCLES)
    print(f"lopsided output, sign {sign:+g}: {result}")
    assert result.swing == pytest.approx(0.25, rel=0.01)
    assert not result.followed


@pytest.mark.parametrize("growing", [True, False])
def test_swing_takes_the_weakest_cycle_early_or_late(growing):
    def wave(time):
        envelope = np.interp(time, [START + 2 / INPUT, START + 24 / INPUT], [0.2, 0.6] if growing else [0.6, 0.2])
        return envelope * np.sin(2 * np.pi * INPUT / 2 * time + 0.3)
    time, output = run(wave)
    result = division(time, output, INPUT, START, CYCLES)
    print(f"envelope growing={growing}: {result}")
    assert not result.followed
    assert 0.19 < result.swing < 0.25


def test_stuck_output_is_missed():
    time, output = run(lambda time: 0.4 + 0 * time)
    result = division(time, output, INPUT, START, CYCLES)
    print(f"stuck output: {result}")
    assert not result.followed and result.crossings == 0


def test_bad_input_fails():
    time, output = run(sine(INPUT / 2))
    broken = output.copy()
    broken[300] = np.nan
    with pytest.raises(ValueError):
        division(time, broken, INPUT, START, CYCLES)
    with pytest.raises(ValueError):
        division(time[::-1], output, INPUT, START, CYCLES)
    with pytest.raises(ValueError):
        division(time, output[:-1], INPUT, START, CYCLES)
    with pytest.raises(ValueError, match="does not hold"):
        division(time[:2000], output[:2000], INPUT, START, CYCLES)
    with pytest.raises(ValueError):
        division(time, output, 0.0, START, CYCLES)
    with pytest.raises(ValueError):
        division(time, output, INPUT, START, 23, ratio=4)
