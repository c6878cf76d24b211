"""Noise source extraction"""
import math

import numpy as np
import pytest

from model import noise

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
CHARGE = 20e-15


def known_isf(phase):
    return 2e11 * np.cos(phase - 0.2) - 3e10 + 2e10 * np.sin(2 * phase)


def kicked_run(isf=known_isf, charge=CHARGE, kicks=24):
    """Reference edges, edges of a run kicked at spread phases, and the kick times."""
    kick_times = 20e-9 + PERIOD * (10 * np.arange(kicks) + noise.kick_offsets(kicks))
    reference = 5e-9 + PERIOD * np.arange(int(110e-9 / PERIOD))
    phases = 2 * np.pi * ((kick_times - 5e-9) / PERIOD % 1)
    shifts = isf(phases) * charge
    # Each kick moves every later edge; a kick that advances the phase makes edges earlier
    moved = np.array([np.sum(shifts[kick_times < edge]) for edge in reference])
    kicked = reference - moved / (2 * np.pi * FREQUENCY)
    return reference, kicked, kick_times


def test_isf_rms_of_a_known_isf():
    print("extracting a known ISF from synthetic kicks")
    reference, kicked, kick_times = kicked_run()
    phases, values = noise.isf_samples(reference, kicked, kick_times, CHARGE, FREQUENCY)
    coefficients = noise.fit_isf(phases, values)
    expected = math.sqrt(3e10 ** 2 + 0.5 * (2e11 ** 2 + 2e10 ** 2))
    assert noise.isf_rms(coefficients) == pytest.approx(expected, rel=0.02)
    assert np.allclose(values, known_isf(phases), rtol=0.02, atol=5e9)
    noise.check_isf_sign(coefficients)


def test_wrong_kick_sign_is_caught():
    print("kicking with the wrong sign")
    reference, kicked, kick_times = kicked_run(charge=-CHARGE)
    phases, values = noise.isf_samples(reference, kicked, kick_times, CHARGE, FREQUENCY)
    with pytest.raises(noise.NoiseError, match="swapped"):
        noise.check_isf_sign(noise.fit_isf(phases, values))


def test_swapped_runs_are_caught():
    print("swapping the reference and kicked runs")
    reference, kicked, kick_times = kicked_run()
    phases, values = noise.isf_samples(kicked, reference, kick_times, CHARGE, FREQUENCY)
    with pytest.raises(noise.NoiseError, match="swapped"):
        noise.check_isf_sign(noise.fit_isf(phases, values))


def test_unequal_kick_sizes_fail_linearity():
    print("comparing two kick sizes")
    reference, small, kick_times = kicked_run()
    _, large, _ = kicked_run(charge=2 * CHARGE)
    _, bent, _ = kicked_run(isf=lambda phase: 1.3 * known_isf(phase), charge=2 * CHARGE)
    phases, first = noise.isf_samples(reference, small, kick_times, CHARGE, FREQUENCY)
    _, second = noise.isf_samples(reference, large, kick_times, 2 * CHARGE, FREQUENCY)
    assert noise.check_linearity(first, second) < 0.01
    _, third = noise.isf_samples(reference, bent, kick_times, 2 * CHARGE, FREQUENCY)
    with pytest.raises(noise.NoiseError, match="not linear"):
        noise.check_linearity(first, third)


def test_clustered_kick_phases_fail():
    print("fitting kicks that all sit in one part of the cycle")
    phases = np.linspace(0.5, 2.0, 24)
    with pytest.raises(noise.NoiseError, match="gap"):
        noise.fit_isf(phases, known_isf(phases))


def test_phase_noise_of_a_made_up_tank():
    print("phase noise of a 1 pF, 1 V, 1 kOhm tank at 1 MHz")
    # Hajimiri and Lee: L = Gamma_rms^2 (i^2/df) / (2 q_max^2 dw^2), Gamma = cos, so Gamma_rms^2 = 1/2
    capacitance, amplitude, resistance, temperature = 1e-12, 1.0, 1e3, 300.0
    q_max = capacitance * amplitude
    current = 4 * noise.BOLTZMANN * temperature / resistance
    offset = 1e6
    by_hand = 10 * math.log10(0.5 * current / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2))
    assert by_hand == pytest.approx(-129.8, abs=0.1)

    # The ISF in rad/C is cos/q_max, and the tank noise does not change over the cycle
    phases = 2 * np.pi * np.arange(16) / 16
    white = np.mean((np.cos(phases) / q_max) ** 2 * current)
    frequency = np.logspace(3, 8, 11)
    level, *_ = noise.phase_noise([offset], white, frequency, np.zeros_like(frequency) + 1e-300,
                                  frequency, np.zeros_like(frequency) + 1e-300, 100e6)
    assert level[0] == pytest.approx(by_hand, abs=0.05)


def test_low_frequency_and_gate_parts():
    print("upconverted flicker and varactor gate noise")
    frequency = np.logspace(3, 8, 11)
    phases = 2 * np.pi * np.arange(16) / 16
    weight_p = 2e11 * np.cos(phases) + 3e10
    weight_n = 2e11 * np.cos(phases + np.pi) + 3e10
    ones = np.ones((16, 1, 1))
    zeros = np.zeros((16, 1, 1))

    # A steady 1 A^2/Hz into outp keeps only the ISF's mean
    assert noise.upconverted(weight_p, weight_n, ones, zeros, ones)[0] == pytest.approx(9e20)
    # The same current into both nodes adds both means, into outp and out of outn cancels them
    assert noise.upconverted(weight_p, weight_n, ones, ones, 4 * ones)[0] == pytest.approx(36e20)
    assert noise.upconverted(weight_p, weight_n, ones, ones, zeros)[0] == pytest.approx(0, abs=1e8)
    # Current into outp only while outp is high keeps half a cycle of the cosine
    high = (np.cos(phases) > 0).astype(float)
    expected = np.mean(weight_p * high) ** 2
    assert expected > 1e21
    half = high[:, None, None]
    assert noise.upconverted(weight_p, weight_n, half, zeros, half)[0] == pytest.approx(expected)

    # 1 nV/rtHz on the gates at 100 MHz/V: L = Kvco^2 S / (2 df^2)
    level, white, low, gate = noise.phase_noise([1e6], 0.0, frequency, frequency * 0 + 1e-300,
                                                frequency, frequency * 0 + 1e-18, 100e6)
    assert level[0] == pytest.approx(10 * math.log10(1e16 * 1e-18 / 2e12), abs=0.01)
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.phase_noise([1e9], 0.0, frequency, frequency, frequency, frequency, 1e8)


def test_device_contributions(tmp_path):
    print("reading each device's noise")
    table = tmp_path / "contributions.txt"
    table.write_text(" frequency frequency inoise_spectrum onoise.m.x1 onoise.m.x1.1overf onoise.m.x1.id"
                     " onoise_r.r1 onoise_r.r1_thermal onoise_spectrum\n"
                     " 1e3 1e3 1 2e-9 1e-9 1e-9 3e-9 3e-9 4e-9\n 1e4 1e4 1 1e-9 1e-10 1e-9 3e-9 3e-9 3e-9\n")
    frequency, names, density = noise.read_contributions(table)
    assert names == ["onoise.m.x1", "onoise_r.r1"]
    assert density[0, 0] == pytest.approx(4e-18)
    assert density[1, 1] == pytest.approx(9e-18)
    table.write_text(" frequency frequency onoise_spectrum\n 1e3 1e3 1e-9\n")
    with pytest.raises(noise.NoiseError, match="no device"):
        noise.read_contributions(table)
    table.write_text(" frequency frequency onoise.m.x1\n 1e3 1e3\n")
    with pytest.raises(noise.NoiseError, match="fields"):
        noise.read_contributions(table)


def test_pump_shares_and_edge_jitter():
    print("pump duty in lock and the jitter of an edge")
    shares = noise.pump_on_share(70e-6, 21e-6, 150e-12, 100e6)
    assert shares["up"] == pytest.approx(0.3)
    assert shares["both"] == pytest.approx(0.015)
    assert sum(shares.values()) == pytest.approx(1.0)
    with pytest.raises(noise.NoiseError):
        noise.pump_on_share(10e-6, 21e-6, 150e-12, 100e6)
    # 1e-22 A^2/Hz over 20 ps on 100 uA: sqrt(1e-22 * 1e-11) / 1e-4
    assert noise.edge_jitter(1e-22, -100e-6, 20e-12) == pytest.approx(math.sqrt(1e-33) / 1e-4)


def test_missing_or_garbled_noise_output(tmp_path):
    print("reading missing, empty and garbled .noise output")
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e3  2.0e-10\n 1.0e4  1.0e-10\n")
    frequency, density = noise.read_spectrum(good)
    assert density[0] == pytest.approx(4e-20)
    with pytest.raises(noise.NoiseError, match="not found"):
        noise.read_spectrum(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(noise.NoiseError, match="no data"):
        noise.read_spectrum(empty)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e3  2.0e-10\n 1.0e4  nan-ish\n")
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.read_spectrum(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" 1.0e3  2.0e-10\n 1.0e4\n")
    with pytest.raises(noise.NoiseError, match="fields"):
        noise.read_spectrum(short)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text(" 1.0e4  2.0e-10\n 1.0e3  1.0e-10\n")
    with pytest.raises(noise.NoiseError, match="increase"):
        noise.read_spectrum(backwards)


def test_sources_round_trip(tmp_path):
    print("writing and reading the noise sources")
    sources = noise.NoiseSources(
        corner="tt", source="test", band=6, vtune=0.8, trim=12, frequency=3.21e9, offsets=[1e3, 1e6, 1e8],
        oscillator=[-60.0, -110.0, -150.0], oscillator_white=[0, 0, 0], oscillator_low=[0, 0, 0],
        oscillator_gate=[0, 0, 0], isf_phases=[0.0], isf_small=[1.0], isf_large=[1.0],
        isf_coefficients=[0.0, 1.0, 0.0], pump=[1e-22, 1e-22, 1e-22], pump_on_share={"up": 0.3},
        divider_jitter_s=1e-13, buffer_jitter_s=5e-14)
    sources.to_json(tmp_path / "noise.json")
    again = noise.NoiseSources.from_json(tmp_path / "noise.json")
    assert again == sources
    assert again.oscillator_dbc(1e6) == pytest.approx(-110.0)
    assert "estimate" in again.note


def test_lock_point_of_the_nominal_model():
    print("choosing band, vtune and trim at 3.21 GHz")
    from model.params import nominal
    params = nominal()
    band, vtune, kvco, trim = noise.lock_point(params)
    assert params.oscillator.band_frequency(band, vtune) == pytest.approx(noise.TARGET, rel=1e-9)
    assert abs(vtune - params.taps["vmid"]) < 0.15
    assert kvco > 0
    assert 1 <= trim <= 31
    with pytest.raises(noise.NoiseError, match="no band"):
        noise.lock_point(params, target=5e9)
