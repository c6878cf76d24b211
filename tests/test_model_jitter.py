"""Loop shaping of the jitter sources against known answers."""
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import jitter, loop, params  # noqa: E402

OFFSETS = np.logspace(3, 8, 26)


def sources(oscillator_dbc=-120.0, pump=1e-24, divider=1e-12, buffer=1e-12):
    return SimpleNamespace(offsets=OFFSETS.tolist(), oscillator=[oscillator_dbc] * len(OFFSETS),
                           pump=[pump] * len(OFFSETS), divider_jitter_s=divider, buffer_jitter_s=buffer)


def setting():
    nominal = params.nominal()
    return loop.Setting(ip=75e-6, kvco=85e6, n=32, filter=nominal.filter)


def test_reference_and_oscillator_shapes():
    frequency = np.array([1e3, 1e8])
    curves = jitter.shaped_sources(setting(), sources(), 27, frequency)

    # In band the reference floor rises by N/4, far out the oscillator falls by 4
    assert curves["reference"][0] == pytest.approx(-150 + 20 * np.log10(8), abs=0.05)
    assert curves["oscillator"][1] == pytest.approx(-120 - 20 * np.log10(4), abs=0.1)
    assert curves["oscillator"][0] < -170


def test_pump_in_band():
    # In band, pump current i reads as 2 pi i / Ip of phase at the detector, times N/4 at the output
    curves = jitter.shaped_sources(setting(), sources(pump=1e-24), 27, np.array([1e3]))
    expected = 10 * np.log10(1e-24 * (2 * np.pi / 75e-6 * 8) ** 2 / 2)
    assert curves["pump"][0] == pytest.approx(expected, abs=0.05)


def test_divider_in_band():
    # White edge jitter s at 100 MHz gives (2 pi fref s)^2 / fref at the detector
    curves = jitter.shaped_sources(setting(), sources(divider=2e-12), 27, np.array([1e3]))
    expected = 10 * np.log10((2 * np.pi * 100e6 * 2e-12) ** 2 / 100e6 * 64)
    assert curves["divider"][0] == pytest.approx(expected, abs=0.05)


def test_a_larger_source_gives_more_jitter():
    frequency = np.logspace(np.log10(jitter.LOW), np.log10(jitter.HIGH), 200)
    quiet = jitter.shaped_sources(setting(), sources(oscillator_dbc=-130), 27, frequency)
    loud = jitter.shaped_sources(setting(), sources(oscillator_dbc=-120), 27, frequency)
    ratio = jitter.integrate(frequency, loud["oscillator"]) / jitter.integrate(frequency, quiet["oscillator"])
    assert ratio == pytest.approx(10 ** 0.5, rel=1e-3)


def test_detection_limit_tracks_the_noise():
    rng = np.random.default_rng(5)
    phase = 1e-5 * rng.standard_normal(1 << 15)
    # White noise of variance s^2 in a Hann FFT holds about 2 s^2 * 1.5 / n per bin
    limit = jitter.detection_limit(phase)
    per_bin = 10 * np.log10(2 * 1e-10 * 1.5 / (1 << 15) / 2)
    assert per_bin + 15 < limit < per_bin + 22
    assert jitter.spurs(phase) == []


def test_pump_contributors_add_up_to_the_pump():
    print("the pump's contributors through the loop")
    frequency = np.logspace(np.log10(jitter.LOW), np.log10(jitter.HIGH), 400)
    parts = {"nbleed line: xmlrm": {"line": "nbleed", "flicker": [3e-24] * 26, "thermal": [1e-24] * 26},
             "xmbm": {"line": "", "flicker": [0.0] * 26, "thermal": [4e-24] * 26}}
    made_up = sources(pump=8e-24)
    made_up.pump_contributors = parts
    found = jitter.pump_contributors(setting(), made_up, frequency)
    whole = jitter.integrate(frequency, jitter.shaped_sources(setting(), made_up, 27, frequency)["pump"])

    # Jitter goes as the root of the density, and the parts add in power to the whole
    assert found["nbleed line: xmlrm"][0] == pytest.approx(whole * np.sqrt(3 / 8), rel=1e-6)
    assert found["nbleed line: xmlrm"][1] == pytest.approx(whole * np.sqrt(1 / 8), rel=1e-6)
    assert found["xmbm"][0] < 1e-20
    assert sum(a ** 2 + b ** 2 for a, b in found.values()) == pytest.approx(whole ** 2, rel=1e-6)

    made_up.pump_contributors = {}
    with pytest.raises(ValueError, match="no pump contributors"):
        jitter.pump_contributors(setting(), made_up, frequency)
    with pytest.raises(ValueError, match="not positive"):
        jitter.pump_curve(setting(), OFFSETS, [0.0] * 26, frequency)


def test_oscillator_parts_add_up_to_the_oscillator():
    # Parts of -130, -126 and -140 dBc/Hz free running, in linear units, add up to the whole
    linear = {"oscillator_white": 1e-13, "oscillator_low": 10 ** -12.6, "oscillator_gate": 1e-14}
    made_up = sources(oscillator_dbc=10 * np.log10(sum(linear.values())))
    for name, value in linear.items():
        setattr(made_up, name, [value] * len(OFFSETS))
    frequency = np.array([1e5, 1e8])
    whole = jitter.shaped_sources(setting(), made_up, 27, frequency)["oscillator"]
    parts = jitter.oscillator_parts(setting(), made_up, frequency)
    assert set(parts) == {"white", "upconverted", "varactor gate"}
    summed = 10 * np.log10(sum(10 ** (curve / 10) for curve in parts.values()))
    assert summed == pytest.approx(whole, abs=0.01)
    assert parts["upconverted"][1] == pytest.approx(-126 - 20 * np.log10(4), abs=0.1)


def test_oscillator_parts_refuse_a_short_part():
    made_up = sources()
    made_up.oscillator_white, made_up.oscillator_low = [1e-13] * len(OFFSETS), [1e-13] * len(OFFSETS)
    made_up.oscillator_gate = [1e-13] * 3
    with pytest.raises(ValueError, match="varactor gate"):
        jitter.oscillator_parts(setting(), made_up, np.array([1e5]))


def test_pump_part_curves_rank_the_largest_in_either_order():
    loud = {"line": None, "flicker": [3e-24] * len(OFFSETS), "thermal": [1e-24] * len(OFFSETS)}
    quiet = {"line": None, "flicker": [1e-26] * len(OFFSETS), "thermal": [1e-26] * len(OFFSETS)}
    middle = {"line": "ireff", "flicker": [1e-25] * len(OFFSETS), "thermal": [1e-25] * len(OFFSETS)}
    frequency = np.logspace(4, 7, 31)
    for order in (("loud", "quiet", "middle"), ("quiet", "middle", "loud")):
        made_up = sources()
        made_up.pump_contributors = {name: {"loud": loud, "quiet": quiet, "middle": middle}[name] for name in order}
        curves = jitter.pump_part_curves(setting(), made_up, frequency, 2)
        assert list(curves) == ["loud", "middle"]
        expected = jitter.pump_curve(setting(), OFFSETS.tolist(), np.full(len(OFFSETS), 4e-24), frequency)
        assert curves["loud"] == pytest.approx(expected, abs=1e-9)
    made_up.pump_contributors = {}
    with pytest.raises(ValueError, match="no pump contributors"):
        jitter.pump_part_curves(setting(), made_up, frequency, 2)
