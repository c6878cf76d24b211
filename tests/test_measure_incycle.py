# Tests of the in-lock count error and correction ratio

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

# Put the repository root on the path, because the package is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.incycle import (  # noqa: E402
    common_grid,
    correction_ratio,
    count_error,
    filter_response,
    pump_output,
)

NETWORK = {"R1": 16.7e3, "C1": 82e-12, "C2": 4.7e-12, "R3": 10e3, "C3": 1.33e-12}
VCO_PERIOD = 1 / 3.21e9


def divided_clock(moduli, extra=0, delay=0.3 * VCO_PERIOD, prescale=4):
    """Oscillator edges and divider edges `prescale * modulus` oscillator cycles apart.

    `extra` oscillator cycles are added to the last divider cycle.
    """
    vco = 2.3e-6 + VCO_PERIOD * np.arange(prescale * sum(moduli) + 400)
    marks = 100 + prescale * np.cumsum([0] + list(moduli))
    marks[-1] += extra
    return vco, vco[marks] + delay


@pytest.mark.parametrize("moduli", [[8] * 10, [4, 15, 7, 9, 8, 12, 5, 11, 6, 10],
                                    [10, 6, 11, 5, 12, 8, 9, 7, 15, 4]])
@pytest.mark.parametrize("extra", [0, 1, -1])
def test_count_error(moduli, extra):
    for delay in (0.0, 0.3 * VCO_PERIOD, 0.99 * VCO_PERIOD):
        vco, div = divided_clock(moduli, extra, delay)
        assert count_error(vco, div, moduli) == extra
    print(f"count error {extra:+d} found with moduli {moduli}")


def test_count_error_raises():
    moduli = [8] * 10
    vco, div = divided_clock(moduli)
    with pytest.raises(ValueError, match="11 needed"):
        count_error(vco, div[:10], moduli)
    with pytest.raises(ValueError, match="9 moduli"):
        count_error(vco, div, moduli[:9])
    with pytest.raises(ValueError, match="do not cover"):
        count_error(vco[vco < div[10]], div, moduli)
    with pytest.raises(ValueError, match="do not cover"):
        count_error([], div, moduli)


def pump_current(time, delay=0.0):
    """Pump output: 75 uA pulses of 300 ps every 10 ns, less a 22.5 uA bleed."""
    pulses = np.exp(-0.5 * ((np.mod(time - delay, 10e-9) - 2e-9) / 120e-12) ** 2)
    return 75e-6 * pulses - 22.5e-6


def filter_run(time, current):
    """vctrl of the network from 0.85 V at rest, solved by scipy for comparison."""
    capacitance = np.array([NETWORK["C2"], NETWORK["C1"], NETWORK["C3"]])
    g1, g3 = 1 / NETWORK["R1"], 1 / NETWORK["R3"]
    conductance = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0], [-g3, 0, g3]])

    def slope(t, x):
        return (-conductance @ x + np.array([current(t), 0.0, 0.0])) / capacitance

    solution = solve_ivp(slope, (time[0], time[-1]), np.full(3, 0.85), method="LSODA",
                         t_eval=time, rtol=1e-10, atol=1e-14, max_step=30e-12)
    assert solution.success
    return solution.y[0]


@pytest.fixture(scope="module")
def runs():
    """Early and late runs whose pump pulses differ by 100 ps in position."""
    time = np.arange(0, 60e-9, 10e-12)
    early = {"time": time, "v": filter_run(time, lambda t: pump_current(t) + 0.2 * pump_current(t) * (t < 30e-9)),
             "i": pump_current(time) + 0.2 * pump_current(time) * (time < 30e-9)}
    late = {"time": time, "v": filter_run(time, lambda t: pump_current(t, 100e-12)),
            "i": pump_current(time, 100e-12)}
    return early, late


def test_ratio_is_one_for_the_same_network(runs):
    early, late = runs
    for at in (22.5e-9, 31e-9, 59e-9):
        ratio = correction_ratio(early["time"], early["v"], late["v"], early["i"], late["i"], NETWORK, at)
        print(f"ratio at {at * 1e9:.1f} ns: {ratio:.5f}")
        assert ratio == pytest.approx(1.0, abs=0.01)


def test_ratio_sign_and_scale(runs):
    early, late = runs
    time, at = early["time"], 31e-9
    swapped = correction_ratio(time, late["v"], early["v"], early["i"], late["i"], NETWORK, at)
    doubled = correction_ratio(time, late["v"] + 2 * (early["v"] - late["v"]), late["v"],
                               early["i"], late["i"], NETWORK, at)
    print(f"swapped {swapped:.4f}, doubled {doubled:.4f}")
    assert swapped == pytest.approx(-1.0, abs=0.01)
    assert doubled == pytest.approx(2.0, abs=0.02)


def test_ratio_on_two_time_grids(runs):
    early, late = runs
    coarse = slice(None, None, 3)
    late = {"time": late["time"][coarse] + 4e-12, "v": late["v"][coarse], "i": late["i"][coarse]}
    late["time"][0] = 0.0
    time, early_on_grid, late_on_grid = common_grid(early, late)
    assert time.size > early["time"].size
    ratio = correction_ratio(time, early_on_grid["v"], late_on_grid["v"],
                             early_on_grid["i"], late_on_grid["i"], NETWORK, 31e-9)
    print(f"ratio on merged grids: {ratio:.4f}")
    assert ratio == pytest.approx(1.0, abs=0.01)


def test_response_to_a_charge_settles_to_total_capacitance():
    time = np.array([0.0, 1e-9, 2e-9, 20e-6])
    current = np.array([0.0, 100e-6, 0.0, 0.0])
    settled = filter_response(time, current, NETWORK, 20e-6)
    total = NETWORK["C1"] + NETWORK["C2"] + NETWORK["C3"]
    print(f"100 fC gives {settled * 1e3:.4f} mV, Q/C = {100e-15 / total * 1e3:.4f} mV")
    assert settled == pytest.approx(100e-15 / total, rel=1e-6)

    # Check the first instants see C2 alone, before R1 and R3 conduct
    early = filter_response(time, current, NETWORK, 1e-12)
    assert early == pytest.approx(0.5 * 100e-6 * (1e-12) ** 2 / 1e-9 / NETWORK["C2"], rel=1e-2)


def test_response_is_exact_on_a_coarse_grid():
    coarse = np.array([0.0, 1e-9, 2e-9, 5e-9, 8e-9])
    current = np.array([0.0, 100e-6, -50e-6, 20e-6, 0.0])
    fine = np.linspace(0.0, 8e-9, 8001)
    for at in (1.5e-9, 6.5e-9):
        sparse = filter_response(coarse, current, NETWORK, at)
        dense = filter_response(fine, np.interp(fine, coarse, current), NETWORK, at)
        print(f"at {at * 1e9:.1f} ns: {sparse * 1e3:.6f} mV on 5 points, {dense * 1e3:.6f} mV on 8001")
        assert sparse == pytest.approx(dense, rel=1e-9)


def test_ratio_raises(runs):
    early, late = runs
    time, at = early["time"], 31e-9
    with pytest.raises(ValueError, match="misaligned"):
        correction_ratio(time, early["v"][:-1], late["v"], early["i"], late["i"], NETWORK, at)
    with pytest.raises(ValueError, match="NaN"):
        broken = early["v"].copy()
        broken[50] = np.nan
        correction_ratio(time, broken, late["v"], early["i"], late["i"], NETWORK, at)
    with pytest.raises(ValueError, match="too small"):
        correction_ratio(time, early["v"], late["v"], late["i"], late["i"], NETWORK, at)
    with pytest.raises(ValueError, match="outside"):
        correction_ratio(time, early["v"], late["v"], early["i"], late["i"], NETWORK, 1e-6)
    with pytest.raises(ValueError, match="C2"):
        correction_ratio(time, early["v"], late["v"], early["i"], late["i"], {**NETWORK, "C2": 0}, at)


def test_pump_output_signs_and_sum():
    run = {"source": np.array([10e-6, 0.0]), "sink": np.array([0.0, 7e-6]), "bleed": np.array([3e-6, 3e-6])}
    devices = {"source": 1, "sink": -1, "bleed": -1}
    assert np.allclose(pump_output(run, devices), [7e-6, -10e-6], rtol=0, atol=1e-15)

    # Swapping the sink's sign changes the answer
    swapped = dict(devices, sink=1)
    assert np.allclose(pump_output(run, swapped), [7e-6, 4e-6], rtol=0, atol=1e-15)


@pytest.mark.parametrize("run, devices", [
    ({"source": np.ones(2)}, {}),
    ({"source": np.ones(2)}, {"sink": -1}),
    ({"source": np.ones(2)}, {"source": 2}),
    ({"source": np.array([1.0, np.nan])}, {"source": 1}),
])
def test_pump_output_refuses(run, devices):
    with pytest.raises(ValueError):
        pump_output(run, devices)
