"""Linear loop: gain, crossover, margin and noise transfers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop  # noqa: E402
from model.params import Filter, Step  # noqa: E402

# First plan of the design review's DR7: C1 was 82 pF, and R3-C3 was taken as a separate
# pole that does not load vctrl (the architecture's factored Z(s)).
PLANNED = Filter(r1=16.7e3, c1=82e-12, c2=4.7e-12, r3=10e3, c3=1.33e-12)


def planned(**changes):
    values = dict(ip=75e-6, kvco=85e6, n=32, filter=PLANNED, loaded=False)
    values.update(changes)
    return loop.Setting(**values)


def test_dr7_crossover_and_margin():
    setting = planned()
    fc, margin = loop.crossover(setting), loop.phase_margin(setting)
    print(f"planned loop: fc {fc / 1e3:.1f} kHz, margin {margin:.2f} deg")
    assert fc == pytest.approx(500e3, rel=0.01)
    assert margin == pytest.approx(61.4, abs=0.5)


def test_kvco_in_radians_would_be_caught():
    # Dividing Kvco by 2 pi again is DR7's slip, and must leave the window
    slipped = planned(kvco=85e6 / (2 * np.pi))
    assert loop.crossover(slipped) < 150e3


def test_loaded_network_matches_nodal_solve():
    setting = loop.Setting(ip=75e-6, kvco=85e6, n=32, filter=PLANNED)
    frequency = np.logspace(3, 8, 11)
    rational = loop.evaluate(loop.impedance(PLANNED), frequency)
    nodal = loop.filter_nodes(PLANNED, frequency, (1, 0, 0))
    assert np.allclose(rational, nodal, rtol=1e-9)
    assert loop.crossover(setting) != pytest.approx(loop.crossover(planned()), rel=1e-3)


def test_step_response_lowers_margin():
    slow = Step(tau_fast=1e-9, tau_slow=300e-9, slow_share=0.3)
    assert loop.phase_margin(planned(step=slow)) < loop.phase_margin(planned()) - 1


def test_noise_transfers():
    setting = loop.Setting(ip=75e-6, kvco=85e6, n=32, filter=PLANNED)
    low, high = 1e3, 1e8

    # Reference passes N times in band, the oscillator only outside
    assert abs(loop.reference_transfer(setting, low)) == pytest.approx(32, rel=1e-3)
    assert abs(loop.reference_transfer(setting, high)) < 0.1
    assert abs(loop.oscillator_transfer(setting, low)) < 1e-3
    assert abs(loop.oscillator_transfer(setting, high)) == pytest.approx(1, rel=1e-2)

    # Pump current in band reads as a phase error of i * 2 pi / Ip at the detector
    assert abs(loop.pump_transfer(setting, low)) == pytest.approx(32 * 2 * np.pi / 75e-6, rel=1e-3)



def test_resistor_transfers_at_low_frequency():
    # Far below the loop, a source v in series with R1 moves the charge C1 v, which the pump
    # must return, so the phase is 2 pi N (2 pi f) C1 v / Ip. In series with R3 it moves
    # (C1 + C2) v the other way, because vtune must stay at the lock voltage.
    setting = loop.Setting(ip=75e-6, kvco=85e6, n=32, filter=PLANNED)
    f = PLANNED
    low = 100.0
    r1, r3 = loop.resistor_transfers(setting, np.array([low]))
    omega = 2 * np.pi * low
    expected_r1 = 2 * np.pi * 32 * omega * f.c1 / 75e-6
    expected_r3 = 2 * np.pi * 32 * omega * (f.c1 + f.c2) / 75e-6
    print(f"R1 {abs(r1[0]):.4g} rad/V (expected {expected_r1:.4g}), R3 {abs(r3[0]):.4g} (expected {expected_r3:.4g})")
    assert abs(r1[0]) == pytest.approx(expected_r1, rel=0.01)
    assert abs(r3[0]) == pytest.approx(expected_r3, rel=0.01)

    # Opposite signs: R1's source pushes charge into vctrl, R3's holds vtune against vctrl
    assert np.real(r1[0] / r3[0]) < 0

    # Both pass the loop's bandwidth and then fall as the loop opens
    high = loop.resistor_transfers(setting, np.array([50e6]))
    assert abs(high[0][0]) < abs(loop.resistor_transfers(setting, np.array([500e3]))[0][0])


def test_step_response_settles_to_the_step():
    setting = loop.Setting(ip=75e-6, kvco=85e6, n=32, filter=PLANNED)
    times = np.linspace(0, 20e-6, 2001)
    response = loop.step_response(setting, 200e-12, times)
    assert response[0] == pytest.approx(0, abs=1e-15)
    assert response[-1] == pytest.approx(200e-12, rel=1e-3)
    assert response.max() > 200e-12
