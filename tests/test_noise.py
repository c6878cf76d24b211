"""Noise source extraction"""
import math

import sys
from pathlib import Path

import numpy as np
import pytest

from model import noise

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import noise_sources  # noqa: E402

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
CHARGE = 20e-15


def known_isf(phase):
    return 2e11 * np.cos(phase - 0.2) - 3e10 + 2e10 * np.sin(2 * phase)


def kicked_run(isf=known_isf, charge=CHARGE, kicks=24):
    """Reference edges, edges of a run kicked at spread phases, and the kick times."""
    kick_times = 20e-9 + PERIOD * (10 * np.arange(kicks) + noise_sources.kick_offsets(kicks))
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


def test_sources_round_trip(tmp_path):
    print("writing and reading the noise sources")
    sources = noise.NoiseSources(
        corner="tt", source="test", band=6, vtune=0.8, trim=12, frequency=3.21e9, offsets=[1e3, 1e6, 1e8],
        oscillator=[-60.0, -110.0, -150.0], oscillator_white=[0, 0, 0], oscillator_low=[0, 0, 0],
        oscillator_gate=[0, 0, 0], isf_phases=[0.0], isf_small=[1.0], isf_large=[1.0],
        isf_coefficients=[0.0, 1.0, 0.0], pump=[1e-22, 1e-22, 1e-22], pump_on_share={"up": 0.3},
        divider_jitter_s=1e-13, buffer_jitter_s=5e-14,
        pump_contributors={"iref line: xmref": {"line": "iref", "flicker": [1e-24] * 3, "thermal": [2e-24] * 3}})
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


# Pump noise through its switch states

FREF = 100e6
SWEEP = np.logspace(3, 10, 36)
LOCK = {"up": 0.3, "both": 0.05, "off": 0.65}


def slow(level=1e-14, corner=2e7):
    """A line's noise that has died away well below the first reference harmonic."""
    return level / (1 + (SWEEP / corner) ** 8)


def in_lock(up, bleed, down=None):
    """Each state's transfer from one reference to the output: UP sources, DN and the bleed sink."""
    down = up if down is None else down
    return {"up": up - bleed, "both": up - down - bleed, "off": -bleed + 0 * up}


def test_one_reference_through_equal_transfers_cancels_in_lock():
    print("UP, DN and the bleed fed from one reference, in lock")
    up = np.full(SWEEP.size, 1e-4 + 0j)
    transfer = in_lock(up, LOCK["up"] * up)
    density = slow(corner=5e6)
    found = noise.switched_line(LOCK, SWEEP, transfer, density, FREF)[:16]
    powers = sum(LOCK[state] * np.abs(transfer[state][:16]) ** 2 for state in LOCK) * density[:16]
    print(f"cancelled to {np.max(found / powers):.2e} of the duty-weighted powers up to 1 MHz")
    assert np.all(found < 1e-9 * powers)

    # The bleed a tenth too strong leaves a tenth of UP's share
    off_lock = in_lock(up, 1.1 * LOCK["up"] * up)
    found = noise.switched_line(LOCK, SWEEP, off_lock, density, FREF)
    assert found[0] == pytest.approx((0.1 * LOCK["up"] * 1e-4) ** 2 * density[0], rel=1e-6)


def test_transfers_that_differ_above_a_corner_give_their_difference():
    print("UP's mirror corner at 1 MHz, the bleed's at 10 MHz")
    up = 1e-4 / (1 + 1j * SWEEP / 1e6)
    bleed = LOCK["up"] * 1e-4 / (1 + 1j * SWEEP / 1e7)
    density = slow()
    found = noise.switched_line(LOCK, SWEEP, in_lock(up, bleed), density, FREF)
    offsets = noise.OFFSETS
    expected = np.abs(LOCK["up"] * 1e-4 / (1 + 1j * offsets / 1e6) - LOCK["up"] * 1e-4 / (1 + 1j * offsets / 1e7)) ** 2
    expected *= noise.log_interp(offsets, SWEEP, density)
    above = (offsets > 3e5) & (offsets < 1e7)
    assert found[above] == pytest.approx(expected[above], rel=1e-3)
    assert found[0] < 1e-4 * found[np.argmin(np.abs(offsets - 3e6))]

    # The bleed's sign swapped adds what should cancel
    swapped = noise.switched_line(LOCK, SWEEP, in_lock(up, -bleed), density, FREF)
    assert swapped[0] == pytest.approx((2 * LOCK["up"] * 1e-4) ** 2 * density[0], rel=1e-3)


@pytest.mark.parametrize("duty", [0.3, 0.05])
def test_white_noise_at_duty_gives_duty_and_slow_noise_its_square(duty):
    print(f"a cell on for {duty} of the period")
    shares = {"up": duty, "both": 0.0, "off": 1 - duty}
    on = {"up": np.full(26, 4e-22), "both": np.full(26, 4e-22), "off": np.zeros(26)}
    cell_slow, cell_white = noise.switched_cell(shares, on, on)
    assert cell_white == pytest.approx(np.full(26, duty * 4e-22))
    assert cell_slow == pytest.approx(np.full(26, duty ** 2 * 4e-22))

    # The same through a line, white up to the sweep's end or slow
    transfer = {"up": np.ones(SWEEP.size, complex), "both": np.ones(SWEEP.size, complex),
                "off": np.zeros(SWEEP.size, complex)}
    white = noise.switched_line(shares, SWEEP, transfer, np.full(SWEEP.size, 4e-22), FREF)
    assert white == pytest.approx(np.full(26, duty * 4e-22), rel=1e-6)
    assert noise.switched_line(shares, SWEEP, transfer, slow(4e-22), FREF)[:20] == pytest.approx(
        duty ** 2 * slow(4e-22)[:20], rel=1e-4)


def test_state_coefficients_hold_the_duties():
    print("Fourier coefficients of the switch states")
    coefficients = noise.state_coefficients(LOCK, 400)
    for state, share in LOCK.items():
        assert coefficients[state][0] == pytest.approx(share)
        power = share ** 2 + 2 * np.sum(np.abs(coefficients[state][1:]) ** 2)
        assert power == pytest.approx(share, rel=0.01)
    # The first harmonic of a 0.3 pulse from the reference edge
    assert coefficients["up"][1] == pytest.approx((1 - np.exp(-2j * np.pi * 0.3)) / (2j * np.pi))
    with pytest.raises(noise.NoiseError, match="sum"):
        noise.state_coefficients({"up": 0.3, "both": 0.05, "off": 0.6}, 4)
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.state_coefficients({"up": -0.1, "both": 0.05, "off": 1.05}, 4)


def test_coherence_of_a_cancelling_and_a_single_line():
    print("duty-weighted transfers against their rms")
    assert noise.coherence(LOCK, in_lock(1e-4, LOCK["up"] * 1e-4)) == pytest.approx(0, abs=1e-12)
    assert noise.coherence(LOCK, {"up": 0, "both": 0, "off": -2e-5}) == pytest.approx(math.sqrt(0.65))
    with pytest.raises(noise.NoiseError):
        noise.coherence(LOCK, {"up": 0, "both": 0, "off": 0})


def made_up_pump(scale_reference=1.0):
    """Three states on the sweep: a reference diode on line iref, and a bleed sink with its own noise."""
    up = np.full(SWEEP.size, 1e-4 + 0j)
    transfers = in_lock(up, LOCK["up"] * up)
    line_noise = slow(1e-14, corner=5e6)
    states = {}
    for state in noise.PUMP_STATES:
        through = np.abs(transfers[state]) ** 2 * line_noise
        sink = np.full(SWEEP.size, 1e-24)
        output = {"m.xcp.xmref.m": (scale_reference * through, 0.5 * scale_reference * through),
                  "m.xcp.xmbm3.m": (sink, 0.25 * sink)}
        lines = {"iref": {"m.xcp.xmref.m": (line_noise, 0.5 * line_noise), "m.xcp.xmbm3.m": (0 * sink, 0 * sink)}}
        total = output["m.xcp.xmref.m"][0] + sink
        states[state] = noise.PumpState(SWEEP, total, output, lines, {"iref": transfers[state]})
    return states


def test_pump_noise_keeps_the_sink_and_cancels_the_reference():
    print("a made-up pump in lock")
    states = made_up_pump()
    assert noise.line_owners(states, FREF / 2) == {"m.xcp.xmref.m": "iref", "m.xcp.xmbm3.m": None}
    parts, errors = noise.pump_noise(LOCK, states, FREF)
    assert max(errors.values()) < 1e-9
    assert parts["m.xcp.xmref.m"]["line"] == "iref"
    reference = parts["m.xcp.xmref.m"]["flicker"] + parts["m.xcp.xmref.m"]["thermal"]
    powers = sum(LOCK[state] * states[state].output["m.xcp.xmref.m"][0][:16] for state in LOCK)
    assert np.all(reference[:16] < 1e-9 * powers)
    # The sink is on in every state: flicker and white both keep their whole power
    assert parts["m.xcp.xmbm3.m"]["flicker"] == pytest.approx(np.full(26, 0.25e-24))
    assert parts["m.xcp.xmbm3.m"]["thermal"] == pytest.approx(np.full(26, 0.75e-24))


def test_pump_noise_fails_when_the_parts_miss_the_total():
    print("a reference whose output noise is not what its line carries")
    with pytest.raises(noise.NoiseError, match="miss"):
        noise.pump_noise(LOCK, made_up_pump(scale_reference=1.1), FREF, tolerance=0.05)
    # Twice the reference's noise cannot be its line's, so it stays a device of its own
    assert noise.line_owners(made_up_pump(scale_reference=2.0), FREF / 2)["m.xcp.xmref.m"] is None


def test_pump_noise_rejects_missing_or_uneven_states():
    print("pump states missing a state, a device or a frequency")
    states = made_up_pump()
    del states["both"]
    with pytest.raises(noise.NoiseError, match="expected"):
        noise.pump_noise(LOCK, states, FREF)
    states = made_up_pump()
    del states["off"].lines["iref"]["m.xcp.xmbm3.m"]
    with pytest.raises(noise.NoiseError, match="differ"):
        noise.pump_noise(LOCK, states, FREF)
    states = made_up_pump()
    states["up"].frequency = SWEEP * 1.01
    with pytest.raises(noise.NoiseError, match="axis"):
        noise.pump_noise(LOCK, states, FREF)
    with pytest.raises(noise.NoiseError, match="below the reference"):
        noise.switched_line(LOCK, SWEEP[:20], in_lock(np.ones(20), 0.3), np.ones(20), FREF)


@pytest.mark.parametrize("order", [("iref", "nbleed"), ("nbleed", "iref")])
def test_owner_is_the_line_that_matches_in_either_order(order):
    print(f"a reference seen on two lines, listed as {order}")
    states = made_up_pump()
    for state in states.values():
        carried = state.lines["iref"]
        # The bleed line sees the reference at half its noise, through the same transfer
        half = {device: (0.5 * total, 0.5 * flicker) for device, (total, flicker) in carried.items()}
        both = {"iref": carried, "nbleed": half}
        state.lines = {line: both[line] for line in order}
        state.transfer = {line: state.transfer["iref"] for line in order}
    assert noise.line_owners(states, FREF / 2)["m.xcp.xmref.m"] == "iref"


def test_pump_noise_needs_one_line_noise_in_every_state():
    print("a line whose noise changes with the switch state")
    states = made_up_pump()
    total, flicker = states["both"].lines["iref"]["m.xcp.xmref.m"]
    states["both"].lines["iref"]["m.xcp.xmref.m"] = (1.2 * total, 1.2 * flicker)
    states["both"].output["m.xcp.xmref.m"] = tuple(1.2 * part for part in states["both"].output["m.xcp.xmref.m"])
    states["both"].total = states["both"].output["m.xcp.xmref.m"][0] + states["both"].output["m.xcp.xmbm3.m"][0]
    with pytest.raises(noise.NoiseError, match="between switch states"):
        noise.pump_noise(LOCK, states, FREF)
