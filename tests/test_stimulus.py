"""Stimulus of the whole-IP benches: the modulator's deviation and the reference edges."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cosim  # noqa: E402
import ip  # noqa: E402


def test_integer_word_has_no_deviation(tmp_path):
    deviation = cosim.divider_deviation(tmp_path, 8, 0, 0, 6, 30)
    assert deviation.shape == (30,)
    assert np.all(deviation == 0)


def test_half_word_stays_bounded(tmp_path):
    # At F = 1/2 each modulus is 8.5 on average, so the deviation moves in steps of
    # (m - 8.5)/8.5 and the modulator keeps it within a fraction of a period
    deviation = cosim.divider_deviation(tmp_path, 8, 1 << 19, 0, 20, 256)
    steps = np.diff(deviation) * 8.5 + 8.5
    assert np.allclose(steps, np.round(steps), atol=1e-9)
    assert set(np.round(steps).astype(int)) <= set(range(5, 13))
    assert np.ptp(deviation) < 0.6
    assert abs(deviation[-64:].mean() - deviation[:64].mean()) < 0.05


def test_deviation_follows_the_word(tmp_path):
    # A word with F near 0.025 runs 0.3 % slower per cycle than eight while the moduli are 8
    ratio = 8 + 26214 / 2**20
    deviation = cosim.divider_deviation(tmp_path, 8, 26214, 0xACE1, 6, 4)
    assert deviation[0] == pytest.approx(8 / ratio - 1, rel=1e-9)
    assert deviation[1] == pytest.approx(2 * (8 / ratio - 1), rel=1e-9)


def test_deviation_refuses_reset_edges_and_bad_words(tmp_path):
    with pytest.raises(ValueError):
        cosim.divider_deviation(tmp_path, 8, 26214, 0xACE1, cosim.RESET_EDGES, 10)
    with pytest.raises(ValueError):
        cosim.divider_deviation(tmp_path, 8, 1 << 20, 0xACE1, 6, 10)


def test_reference_pulses_known_answer():
    pulses = ip.reference_pulses(50e-9, 7e-9, 100e-9, step_edge=2, step=0.2e-9)
    rises = np.array([rise for rise, _ in pulses]) * 1e9
    falls = np.array([fall for _, fall in pulses]) * 1e9
    assert np.allclose(rises, [51, 57, 67, 77.2, 87.2, 97.2])
    assert np.allclose(falls - rises, [1, 5, 5, 5, 5, 5])


def test_reference_pulses_without_step_are_regular():
    pulses = ip.reference_pulses(0.0, 6.5e-9, 1e-6)
    rises = np.array([rise for rise, _ in pulses[1:]])
    assert np.allclose(np.diff(rises), 10e-9)
    assert rises[0] == pytest.approx(6.5e-9)


def test_reference_pulses_refuse_bad_offsets():
    with pytest.raises(ValueError):
        ip.reference_pulses(50e-9, 1.5e-9, 100e-9)
    with pytest.raises(ValueError):
        ip.reference_pulses(50e-9, 12.5e-9, 100e-9)
    with pytest.raises(ValueError):
        ip.reference_pulses(50e-9, 7e-9, 55e-9)


def test_pulse_pwl_levels():
    text = ip.pulse_pwl([(1e-9, 2e-9)], 10e-9)
    values = text.split()
    times = [float(value) for value in values[0::2]]
    levels = values[1::2]
    assert times == pytest.approx([0, 0.975e-9, 1.025e-9, 1.975e-9, 2.025e-9])
    assert levels == ["{0*vdd}", "{0*vdd}", "{1*vdd}", "{1*vdd}", "{0*vdd}"]


def divider_wave(first, period, count, step=5e-12):
    """A 0 to 1.8 V square wave whose rising edges lie at first + k*period."""
    time = np.arange(0.0, first + count * period, step)
    phase = ((time - first) / period) % 1.0
    level = np.where((time >= first) & (phase < 0.5), 1.8, 0.0)
    return time, level


def test_aligning_edge_is_the_sixth_rise(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time, level = divider_wave(7e-9, 10e-9, 9)
    # Edge k (from 1) rises at 7 + 10(k-1) ns; the square wave's first rise is at 7 ns
    expected = 7e-9 + (ip.ALIGN_EDGE - 1) * 10e-9
    assert ip.aligning_edge(time, level, "wave") == pytest.approx(expected, abs=3e-12)


def test_aligning_edge_refuses_too_few_edges(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time, level = divider_wave(7e-9, 10e-9, ip.ALIGN_EDGE - 1)
    with pytest.raises(ip.spice.SimulationError, match="divider edges"):
        ip.aligning_edge(time, level, "wave")


def test_alignment_passes_in_place_and_fails_either_way(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time, level = divider_wave(7e-9, 10e-9, 9)
    edge = 7e-9 + (ip.ALIGN_EDGE - 1) * 10e-9
    ip.check_alignment("wave", time, level, edge + 4e-12)
    for moved in (+30e-12, -30e-12, +311e-12):
        with pytest.raises(ip.spice.SimulationError, match="from its timing run"):
            ip.check_alignment("wave", time, level, edge + moved)


def test_window_mean_over_the_samples_it_has():
    # Samples every 1 ns: a constant averages to itself over a window that its samples
    # do not fill, and a ramp to its value at the middle of the samples inside
    time = np.arange(0.0, 12.5e-9, 1e-9)
    assert ip.window_mean(time, np.full_like(time, 0.77), 0.5e-9, 11.5e-9) == pytest.approx(0.77, rel=1e-12)
    ramp = 1.0 + time / 10e-9
    assert ip.window_mean(time, ramp, 0.5e-9, 11.5e-9) == pytest.approx(1.0 + 6e-9 / 10e-9, rel=1e-12)
    with pytest.raises(ip.spice.SimulationError, match="fewer than ten samples"):
        ip.window_mean(time, ramp, 0.5e-9, 5e-9)


def swinging_gate(drift, frequency, stop=300e-9, step=2e-12):
    """A varactor gate: 1 V peak to peak at the tank's frequency on a bias that ramps by
    `drift` over 150..300 ns, with the tank's rising zero crossings."""
    time = np.arange(0.0, stop, step)
    bias = 1.435 + drift * (time - 150e-9) / 150e-9
    gate = bias + 0.5 * np.sin(2 * np.pi * frequency * time)
    edges = np.arange(1, int(stop * frequency)) / frequency
    return time, gate, edges


def test_window_drift_over_whole_tank_cycles():
    # The span means lie about 140 ns apart, so a ramp of D over 150 ns reads 140/150 of D
    for drift in (+1.5e-3, -1.5e-3, 0.0):
        for frequency in (3.13e9, 3.21e9, 3.28e9):
            time, gate, edges = swinging_gate(drift, frequency)
            measured = ip.window_drift(time, gate, (150e-9, 300e-9), edges)
            assert measured == pytest.approx(drift * 140 / 150, abs=0.02e-3)

    # A fixed 10 ns span holds 32.1 cycles at 3.21 GHz, so its mean follows the phase it starts at
    time, gate, edges = swinging_gate(0.0, 3.21e9)
    fixed = ip.window_mean(time, gate, 265e-9, 275e-9) - ip.window_mean(time, gate, 150e-9, 160e-9)
    assert abs(fixed) > 0.5e-3
    assert abs(ip.window_drift(time, gate, (150e-9, 275e-9), edges)) < 0.02e-3


def test_window_drift_needs_tank_edges():
    time, gate, edges = swinging_gate(1e-3, 3.21e9)
    with pytest.raises(ip.spice.SimulationError, match="fewer than two tank edges"):
        ip.window_drift(time, gate, (150e-9, 300e-9), edges[edges < 200e-9])
    with pytest.raises(ip.spice.SimulationError, match="fewer than two tank edges"):
        ip.window_drift(time, gate, (150e-9, 300e-9), np.array([]))
    with pytest.raises(ip.spice.SimulationError, match="outside the simulated time"):
        ip.window_drift(time[time < 295e-9], gate[time < 295e-9], (150e-9, 300e-9), edges)


def drifting_open_loop(kvco=120e6, sink=2e-3, drift=8e-3, step=5e-12, stop=300e-9):
    """An open-loop record: vtune settles by `drift` towards 0.8650 V with a 150 ns time
    constant, the tank follows it by kvco about 3.21 GHz at 0.8725 V, and vctrl sits `sink`
    above vtune plus the drop that charges 1.5 pF of vtune through 10 kOhm."""
    time = np.arange(0.0, stop, step)
    vtune = 0.8650 + drift * np.exp(-time / 150e-9)
    slope = -drift / 150e-9 * np.exp(-time / 150e-9)
    frequency = 3.21e9 + kvco * (vtune - 0.8725)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    vctrl = vtune + sink + 10e3 * 1.5e-12 * slope
    return time, 0.4 * np.sin(phase), vctrl, vtune


def test_lock_point_known_answers():
    for kvco, sink in ((120e6, 2e-3), (180e6, -0.5e-3)):
        time, tank, vctrl, vtune = drifting_open_loop(kvco=kvco, sink=sink)
        lock, local, offset = ip.lock_point(time, tank, vctrl, vtune, (150e-9, 300e-9), 3.21e9)
        assert lock == pytest.approx(0.8725, abs=0.05e-3)
        assert local == pytest.approx(kvco, rel=0.02)
        assert offset == pytest.approx(sink, abs=0.02e-3)


def test_lock_point_extrapolates_either_way():
    for target, expected in ((3.21e9 + 120e6 * 5e-3, 0.8775), (3.21e9 - 120e6 * 5e-3, 0.8675)):
        time, tank, vctrl, vtune = drifting_open_loop()
        lock, _, _ = ip.lock_point(time, tank, vctrl, vtune, (150e-9, 300e-9), target)
        assert lock == pytest.approx(expected, abs=0.1e-3)


def test_lock_point_fails_without_drift_or_cycles():
    time, tank, vctrl, vtune = drifting_open_loop(drift=0.0)
    with pytest.raises(ip.spice.SimulationError, match="too little for a local Kvco"):
        ip.lock_point(time, tank, vctrl, vtune, (150e-9, 300e-9), 3.21e9)
    time, tank, vctrl, vtune = drifting_open_loop()
    with pytest.raises(ip.spice.SimulationError, match="blocks"):
        ip.lock_point(time, tank, vctrl, vtune, (150e-9, 160e-9), 3.21e9)


def test_release_pwl_is_high_from_the_start_and_falls_once():
    points = ip.release_pwl(5e-9, 100e-9).split()
    times = [float(value) for value in points[0::2]]
    levels = points[1::2]
    assert times == pytest.approx([0.0, 5e-9 - ip.RISE / 2, 5e-9 + ip.RISE / 2])
    assert levels == ["{1*vdd}", "{1*vdd}", "{0*vdd}"]
    assert ip.release_pwl(200e-9, 100e-9) == "0.000000e+00 {1*vdd}"
    with pytest.raises(ValueError, match="no time high"):
        ip.release_pwl(0.0, 100e-9)


def test_sink_lag_known_answer_and_scaling():
    # 2 mV over 10 kOhm is 0.2 uA, 0.4 % of 50 uA, so 40 ps of a 10 ns period
    assert ip.sink_lag(2e-3, 10, 1.8 * 50 / 47) == pytest.approx(40e-12, rel=1e-9)
    assert ip.sink_lag(4e-3, 10, 1.8 * 50 / 47) == pytest.approx(80e-12, rel=1e-9)
    assert ip.sink_lag(2e-3, 20, 1.8 * 50 / 47) == pytest.approx(20e-12, rel=1e-9)
    assert ip.sink_lag(-2e-3, 10, 1.8 * 50 / 47) == pytest.approx(-40e-12, rel=1e-9)


def test_reference_offset_moves_by_the_extra_lag(tmp_path):
    plain = ip.reference_offset(8, 0, 0, 30, tmp_path)
    assert plain == pytest.approx(1 / ip.REFERENCE - ip.LEAD)
    assert ip.reference_offset(8, 0, 0, 30, tmp_path, 40e-12) == pytest.approx(plain - 40e-12)
