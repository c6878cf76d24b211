"""The in-lock bench's own steps: the frequency over the counted cycles and the preset shift."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import incycle  # noqa: E402

TARGET = 3.21e9


def enable_vectors(frequency, divider_edges=30, step=15e-12):
    """Tank at `frequency` and a divider rising at 3 + 10k ns."""
    time = np.arange(0.0, 170e-9, step)
    tank = 0.3 * np.sin(2 * np.pi * frequency * time)
    phase = ((time - 3e-9) / 10e-9) % 1.0
    divider = np.where((time >= 3e-9) & (phase < 0.5) & (time < 3e-9 + divider_edges * 10e-9), 1.8, 0.0)
    return {"time": time, "v(lp)": 0.9 + tank, "v(ln)": 0.9 - tank, "v(div_clk)": divider}


def test_window_error_known_answers():
    for ppm in (+120.0, -250.0):
        data = enable_vectors(TARGET * (1 + ppm * 1e-6))
        oscillator = incycle.crossings(data["time"], data["v(lp)"] - data["v(ln)"], 0.0, "rise")
        bounds = 3e-9 + np.arange(4, 15) * 10e-9
        assert incycle.window_error(oscillator, bounds, TARGET) == pytest.approx(ppm, abs=2.0)


def test_window_shift_lowers_a_fast_oscillator_and_raises_a_slow_one():
    fast = incycle.window_shift(enable_vectors(TARGET * (1 + 100e-6)), 40e-9, TARGET, 100e6, 1.8)
    slow = incycle.window_shift(enable_vectors(TARGET * (1 - 300e-6)), 40e-9, TARGET, 100e6, 1.8)
    assert fast == pytest.approx(-100e-6 * TARGET / 100e6, rel=0.02)
    assert slow == pytest.approx(+300e-6 * TARGET / 100e6, rel=0.02)


def test_window_shift_refuses_a_short_run():
    data = enable_vectors(TARGET, divider_edges=10)
    with pytest.raises(incycle.spice.SimulationError, match="divider edges"):
        incycle.window_shift(data, 40e-9, TARGET, 100e6, 1.8)
    with pytest.raises(incycle.spice.SimulationError, match="fewer than two edges"):
        incycle.window_error(np.array([1e-9]), np.array([0.0, 2e-9]), TARGET)
