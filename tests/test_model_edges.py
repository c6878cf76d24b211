"""Edge-by-edge loop model against known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import jitter, loop, params  # noqa: E402
from model.edges import Loop  # noqa: E402

# Band 7 of the nominal table locks 3.21 GHz below vmid, inside one linear segment
BAND, TRIM = 7, 12


def locked(model_params=None, modulus=8, cycles=3000, band=BAND, trim=TRIM):
    model = Loop(model_params or params.nominal())
    model.set(band=band, trim=trim, pump_on=True)
    edges = [model.next_divider_edge(modulus) for _ in range(cycles)]
    return model, np.array(edges)


def test_locks_with_the_bleed_lag():
    model, edges = locked()
    period = np.diff(edges[-200:])
    assert np.allclose(period, 10e-9, atol=1e-15)

    # UP covers the bleed charge, so the divider lags the reference by bleed / up of a period
    pump = model.params.pump
    lag = edges[-1] - np.round(edges[-1] * 1e8) / 1e8
    print(f"divider lag {lag * 1e9:.3f} ns")
    assert lag == pytest.approx(pump.bleed[TRIM] / pump.up[TRIM] * 10e-9, rel=0.02)
    assert model.frequency() == pytest.approx(3.2e9, rel=2e-4)


def test_force_and_release():
    nominal = params.nominal()
    model = Loop(nominal)
    model.set(band=3, force="vhi")
    while model.time < 15e-6:
        model.next_divider_edge(8)
    assert model.vctrl == pytest.approx(nominal.taps["vhi"], abs=1e-3)
    assert model.vtune == pytest.approx(nominal.taps["vhi"], abs=1e-3)

    # Released with the pump off, vctrl holds
    model.set(force="off")
    held = model.vctrl
    while model.time < 17e-6:
        model.next_divider_edge(8)
    assert model.vctrl == pytest.approx(held, abs=1e-3)


def test_monitor_counts_the_oscillator():
    nominal = params.nominal()
    model = Loop(nominal)
    model.set(band=5, force="vmid")
    model.offset_hz = 10e6
    while model.time < 45e-6:
        model.next_divider_edge(8)
    window = (2e-6, 2e-6 + 4096e-8)
    count = len(model.monitor_edges(*window))
    expected = (nominal.oscillator.frequency[5][2] + 10e6) / 32 * 4096e-8
    print(f"monitor count {count}, expected {expected:.1f}")
    assert abs(count - expected) <= 1


def test_rejects_bad_requests():
    model = Loop(params.nominal())
    with pytest.raises(ValueError):
        model.set(force="vmd")
    with pytest.raises(ValueError):
        model.monitor_edges(0, 1e-6)


def test_phase_step_matches_linear_model():
    nominal = params.nominal()
    model, _ = locked(nominal)
    start = model.reference_index
    model.reference_delay = 200e-12
    while model.time < (start + 400) * 10e-9:
        model.next_divider_edge(8)

    # Delay of the oscillator's edges at each reference edge after the step
    edges = (start + np.arange(300)) * 10e-9
    phase = np.interp(edges, model.history_time, model.history_phase)
    before = np.interp(edges[0] - 10e-9, model.history_time, model.history_phase)
    delay = -(phase - before - 32 * np.arange(1, 301)) / 3.2e9

    kvco = nominal.oscillator.slope(BAND, model.control_voltage())
    setting = loop.Setting(nominal.pump.up[TRIM], kvco, 32, nominal.filter, nominal.oscillator.step)
    expected = loop.step_response(setting, 200e-12, np.arange(300) * 10e-9)
    worst = np.max(np.abs(delay - expected))
    print(f"largest difference from the linear model {worst * 1e12:.2f} ps of 200 ps")
    assert worst < 10e-12
    assert np.max(np.abs(delay + expected)) > 100e-12


def in_band_floor(bleed, mismatch):
    nominal = params.nominal()
    nominal.pump.down = [current * (1 - mismatch) for current in nominal.pump.down]
    nominal.pump.bleed = [bleed * current for current in nominal.pump.up]
    phase, _ = jitter.run_word(nominal, BAND, TRIM, 8, 26214, cycles=1 << 14, settle=3000)
    frequency, dbc = jitter.spectrum(phase, segment=1 << 12)
    band = (frequency > 15e3) & (frequency < 150e3)
    floor = float(np.mean(dbc[band]))
    print(f"bleed {bleed}, mismatch {mismatch}: in-band floor {floor:.1f} dBc/Hz at 800 MHz")
    return floor


def test_mismatch_without_bleed_folds():
    assert -104 <= in_band_floor(0.0, 0.05) <= -100


@pytest.mark.xfail(strict=True, reason="the edge model keeps a floor near -134 dBc/Hz with the bleed, "
                   "with or without mismatch, so the design review's -140 dBc/Hz is missed")
def test_bleed_removes_the_fold():
    assert in_band_floor(0.3, 0.05) <= -140


# Measurement of phase noise and spurs

def test_spectrum_of_white_phase():
    rng = np.random.default_rng(3)
    sigma = 1e-4
    frequency, dbc = jitter.spectrum(sigma * rng.standard_normal(1 << 16))
    # White samples of variance s^2 at rate fs give L = s^2 / fs
    assert np.median(dbc) == pytest.approx(10 * np.log10(sigma ** 2 / 100e6), abs=0.3)


def test_spur_level_and_offset():
    count = 1 << 15
    times = np.arange(count) / 100e6
    for amplitude, offset in ((1e-3, 123.4e3), (1e-4, 31.7e3)):
        phase = amplitude * np.sin(2 * np.pi * offset * times)
        found = jitter.spurs(phase + 1e-7 * np.random.default_rng(1).standard_normal(count))
        worst = max(found, key=lambda tone: tone[1])
        assert worst[0] == pytest.approx(offset, abs=2 * 100e6 / count)
        assert worst[1] == pytest.approx(20 * np.log10(amplitude / 2), abs=0.7)


def test_spur_search_picks_the_larger_in_either_order():
    count = 1 << 15
    times = np.arange(count) / 100e6
    noise = 1e-7 * np.random.default_rng(2).standard_normal(count)
    for first, second in ((1e-3, 1e-4), (1e-4, 1e-3)):
        phase = first * np.sin(2 * np.pi * 50e3 * times) + second * np.sin(2 * np.pi * 400e3 * times)
        worst = max(jitter.spurs(phase + noise), key=lambda tone: tone[1])
        assert worst[0] == pytest.approx(50e3 if first > second else 400e3, rel=0.05)


def test_integrate_flat_floor():
    # A flat -120 dBc/Hz from 10 kHz to 50 MHz is sqrt(2 * 1e-12 * 49.99e6) rad
    frequency = np.array([1e3, 1e8])
    expected = np.sqrt(2e-12 * (50e6 - 10e3)) / (2 * np.pi * 800e6)
    assert jitter.integrate(frequency, np.array([-120.0, -120.0])) == pytest.approx(expected, rel=1e-3)


def test_short_record_fails():
    with pytest.raises(ValueError):
        jitter.spectrum(np.zeros(100))


def test_a_crossing_closer_than_the_shortest_split_is_taken_whole(monkeypatch):
    # A control voltage settling onto a tuning level can put every crossing a hair away,
    # which split the advance into ever shorter steps and stalled the logic bench at ff_cold
    model = Loop(params.nominal())
    model.set(band=5, force="vmid")
    model.next_divider_edge(8)
    start, points = model.time, len(model.history_time)
    calls = []

    def crossing(network, b, voltage, dt):
        calls.append(dt)
        if len(calls) > 100:
            raise AssertionError("the advance keeps splitting at a crossing")
        return 1e-16

    monkeypatch.setattr(model, "_crossing", crossing)
    levels = model.params.oscillator.levels
    monkeypatch.setattr(np, "searchsorted", lambda values, value, side="left": float(value) if values is levels else
                        np.core.fromnumeric.searchsorted(values, value, side=side))
    model._advance(10e-9)
    assert model.time == pytest.approx(start + 10e-9, abs=1e-15)
    assert len(model.history_time) - points <= 2
