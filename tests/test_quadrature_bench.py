# Tests of the quadrature bench's premise checks

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import quadrature  # noqa: E402
import spice  # noqa: E402

VDD = 1.8
OSCILLATOR = 3.2e9
SPACING = [89.0, 91.0, 90.5, 89.5]
DUTY = [50.4, 49.7, 50.9, 49.2]


def clock(time, delay, duty, frequency):
    """Mid-level rises at delay + k/frequency, 20 ps edges."""
    period = 1 / frequency
    phase = np.mod(time - delay + 10e-12, period)
    return VDD * (np.clip(phase / 20e-12, 0, 1) - np.clip((phase - duty / 100 * period) / 20e-12, 0, 1))


def run(oscillator=OSCILLATOR, ratio=4.0, drift=0.0):
    """A run's vectors: tank, four phases and a bias that moves `drift` volts over the window."""
    time = np.arange(0, quadrature.STOP, 2.9e-12)
    swing = 0.5 * np.sin(2 * np.pi * oscillator * time)
    output = oscillator / ratio
    delays = 0.3e-9 + np.concatenate(([0.0], np.cumsum(SPACING[:-1]))) / 360 / output
    data = {"time": time, "v(lp)": 1.2 + swing, "v(ln)": 1.2 - swing}
    for name, delay, duty in zip(quadrature.PHASES, delays, DUTY):
        data[name] = clock(time, delay, duty, output)
    start, end = quadrature.MEASURE
    for node in quadrature.BIAS:
        data[node] = 0.9 + drift * np.clip((time - start) / (end - start), 0, 1)
    return data


def test_settled_run_gives_its_spacing_and_duty():
    result = quadrature.measure_run(run(), VDD)
    print(f"spacing {np.round(result.spacing_deg, 3)}, duty {np.round(result.duty_pct, 3)}")
    np.testing.assert_allclose(result.spacing_deg, SPACING, atol=0.02)
    np.testing.assert_allclose(result.duty_pct, DUTY, atol=0.01)


@pytest.mark.parametrize("drift", [3e-3, -3e-3])
def test_moving_bias_fails(drift):
    print(f"a bias that moves {drift * 1e3:+.0f} mV over the window must fail")
    with pytest.raises(spice.SimulationError, match="not settled"):
        quadrature.measure_run(run(drift=drift), VDD)


def test_small_bias_move_passes():
    print("a bias that moves 1 mV over the window passes")
    quadrature.measure_run(run(drift=1e-3), VDD)


@pytest.mark.parametrize("ratio", [4 * (1 + 300e-6), 4 * (1 - 300e-6)])
def test_output_off_a_quarter_fails(ratio):
    print(f"outputs at the oscillator over {ratio:.4f} must fail")
    with pytest.raises(spice.SimulationError, match="quarter"):
        quadrature.measure_run(run(ratio=ratio), VDD)


def test_oscillator_out_of_band_fails():
    print("an oscillator at 3.0 GHz must fail")
    with pytest.raises(spice.SimulationError, match="outside"):
        quadrature.measure_run(run(oscillator=3.0e9), VDD)


def test_missing_vector_fails():
    data = run()
    del data["v(clk_qb)"]
    print("a run without clk_qb must fail")
    with pytest.raises(KeyError):
        quadrature.measure_run(data, VDD)
