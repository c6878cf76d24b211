# Tests of the phase-step agreement

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.agreement import agreement_pct, step_response, tail_ppm  # noqa: E402

STEP = 200e-12
PERIOD = 1.25e-9


def second_order(t, zeta=0.7, fn=300e3):
    """Unit step response of a second-order low-pass."""
    wn = 2 * np.pi * fn
    wd = wn * np.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta * wn / wd * np.sin(wd * t))


def transistor_like(step=STEP, offset=37e-12):
    """Edges of clk_i with a TIE that follows a step of `step` at 1 us."""
    edges = np.arange(2400) * PERIOD + 0.3e-9
    step_at = 1e-6
    tie = np.where(edges >= step_at, step * second_order(np.clip(edges - step_at, 0, None)), 0.0) + offset
    return edges, tie, step_at


def test_response_is_normalised_and_starts_at_zero():
    edges, tie, step_at = transistor_like()
    time, response = step_response(edges, tie, step_at, STEP)
    print(f"response from {response[0]:.4f} to {response[-1]:.4f}")
    assert abs(response[0]) < 0.01
    assert response[-1] == pytest.approx(second_order(time[-1]), abs=1e-9)


def test_identical_responses_agree():
    edges, tie, step_at = transistor_like()
    time, response = step_response(edges, tie, step_at, STEP)
    model_time = np.linspace(0, 2e-6, 4001)
    assert agreement_pct(time, response, model_time, second_order(model_time)) < 0.1


def test_a_model_with_half_the_step_differs_by_about_half():
    edges, tie, step_at = transistor_like()
    time, response = step_response(edges, tie, step_at, STEP)
    model_time = np.linspace(0, 2e-6, 4001)
    figure = agreement_pct(time, response, model_time, 0.5 * second_order(model_time))
    print(f"half-size model: {figure:.1f} %")
    assert 45 < figure < 80


def test_a_slower_loop_is_seen_in_either_order():
    edges, tie, step_at = transistor_like()
    time, response = step_response(edges, tie, step_at, STEP)
    model_time = np.linspace(0, 2e-6, 4001)
    slow = second_order(model_time, fn=150e3)
    forward = agreement_pct(time, response, model_time, slow)
    # Swap the roles: the slow loop as the transistors, the fast one as the model
    slow_edges = edges
    slow_tie = np.where(edges >= step_at, STEP * second_order(np.clip(edges - step_at, 0, None), fn=150e3), 0.0)
    slow_time, slow_response = step_response(slow_edges, slow_tie, step_at, STEP)
    backward = agreement_pct(slow_time, slow_response, model_time, second_order(model_time))
    print(f"slow against fast {forward:.1f} %, fast against slow {backward:.1f} %")
    assert forward > 20 and backward > 20
    assert forward == pytest.approx(backward, rel=0.05)


def test_a_wrong_sign_is_a_large_difference():
    edges, tie, step_at = transistor_like()
    time, response = step_response(edges, tie, step_at, -STEP)
    model_time = np.linspace(0, 2e-6, 4001)
    assert agreement_pct(time, response, model_time, second_order(model_time)) > 150


def test_garbled_inputs_fail():
    edges, tie, step_at = transistor_like()
    with pytest.raises(ValueError):
        step_response(edges, tie[:-1], step_at, STEP)
    with pytest.raises(ValueError):
        step_response(edges, tie, edges[-1] + 1e-9, STEP)
    with pytest.raises(ValueError):
        step_response(edges, tie, step_at, 0.0)
    time, response = step_response(edges, tie, step_at, STEP)
    with pytest.raises(ValueError):
        agreement_pct(time, response, np.linspace(0, 0.5e-6, 100), np.zeros(100))
    with pytest.raises(ValueError):
        agreement_pct(time, response * np.nan, np.linspace(0, 2e-6, 100), np.zeros(100))


def test_tail_of_a_known_ramp():
    time = np.linspace(0, 3e-6, 3001)
    # edges gaining 1 ps per microsecond on a 100 ps step: 1 ppm fast
    response = 0.5 - 0.01 * time / 1e-6
    figure = tail_ppm(time, response, 100e-12, (1.2e-6, 2.2e-6))
    print(f"ramp tail: {figure:.4f} ppm")
    assert figure == pytest.approx(1.0, rel=1e-6)


def test_tail_sign_and_step_size():
    time = np.linspace(0, 3e-6, 3001)
    falling_behind = 0.5 + 0.01 * time / 1e-6
    assert tail_ppm(time, falling_behind, 100e-12, (1.2e-6, 2.2e-6)) == pytest.approx(-1.0, rel=1e-6)
    assert tail_ppm(time, falling_behind, 200e-12, (1.2e-6, 2.2e-6)) == pytest.approx(-2.0, rel=1e-6)


def test_tail_of_a_settling_response_reads_the_window_it_is_given():
    time = np.linspace(0, 6e-6, 6001)
    response = 1 - np.exp(-time / 1e-6)
    early = tail_ppm(time, response, 200e-12, (1.0e-6, 2.0e-6))
    late = tail_ppm(time, response, 200e-12, (3.0e-6, 4.0e-6))
    print(f"tail early {early:.3f} ppm, late {late:.3f} ppm")
    assert early < late < 0
    assert abs(early) == pytest.approx(200e-12 / 1e-6 * 1e6 * np.exp(-1.5), rel=0.05)


def test_tail_rejects_bad_input():
    time = np.linspace(0, 3e-6, 3001)
    response = np.ones_like(time)
    for window in ((2.0e-6, 4.0e-6), (2.0e-6, 1.0e-6), (-1e-6, 1e-6)):
        with pytest.raises(ValueError):
            tail_ppm(time, response, 100e-12, window)
    with pytest.raises(ValueError):
        tail_ppm(time, response, 0.0, (1e-6, 2e-6))
    with pytest.raises(ValueError):
        tail_ppm(time[:-1], response, 100e-12, (1e-6, 2e-6))
    broken = response.copy()
    broken[1500] = np.nan
    with pytest.raises(ValueError):
        tail_ppm(time, broken, 100e-12, (1e-6, 2e-6))
