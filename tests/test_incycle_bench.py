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


def test_window_error_refuses_a_short_run():
    with pytest.raises(incycle.spice.SimulationError, match="fewer than two edges"):
        incycle.window_error(np.array([1e-9]), np.array([0.0, 2e-9]), TARGET)


def up_pulses(widths, start=5e-9, step=10e-12):
    """UP rising at start + 10k ns with the given widths, 1.8 V high."""
    time = np.arange(0.0, start + 10e-9 * len(widths) + 5e-9, step)
    up = np.zeros_like(time)
    for index, width in enumerate(widths):
        rise = start + 10e-9 * index
        up[(time >= rise) & (time < rise + width)] = 1.8
    return {"time": time, "v(xdut.up)": up}


def test_up_widths_known_answers_and_window():
    run = up_pulses([3.0e-9, 2.0e-9, 4.5e-9])
    widths = incycle.up_widths(run, 0.0, 40e-9, 1.8)
    assert widths == pytest.approx([3.0e-9, 2.0e-9, 4.5e-9], abs=20e-12)
    assert incycle.up_widths(run, 10e-9, 20e-9, 1.8) == pytest.approx([2.0e-9], abs=20e-12)


def test_up_widths_fails_without_a_pulse_or_an_end():
    with pytest.raises(incycle.spice.SimulationError, match="no UP pulse"):
        incycle.up_widths(up_pulses([3e-9]), 20e-9, 30e-9, 1.8)
    run = up_pulses([3e-9])
    run["v(xdut.up)"][run["time"] > 6e-9] = 1.8
    with pytest.raises(incycle.spice.SimulationError, match="never ends"):
        incycle.up_widths(run, 0.0, 10e-9, 1.8)


def test_vctrl_error_known_answer_and_sign():
    # 1 uA for 1 ns charges C2 first: the peak lies between 1 fC over C2 + C3 and over C2 alone
    time = np.linspace(0.0, 40e-9, 4001)
    error = np.where((time >= 2e-9) & (time < 3e-9), 1e-6, 0.0)
    found = incycle.vctrl_error(time, error, incycle.NOMINAL)
    assert 1e-15 / (incycle.NOMINAL["C2"] + incycle.NOMINAL["C3"]) < found <= 1e-15 / incycle.NOMINAL["C2"]
    assert incycle.vctrl_error(time, -error, incycle.NOMINAL) == pytest.approx(-found, rel=1e-9)
    assert incycle.vctrl_error(time, np.zeros_like(time), incycle.NOMINAL) == 0.0


def test_vctrl_error_picks_the_larger_excursion_in_either_order():
    time = np.linspace(0.0, 400e-9, 4001)
    small, large = 0.5e-6, 2e-6
    for first, second in ((small, -large), (-large, small)):
        error = np.where(time < 200e-9, first, second)
        found = incycle.vctrl_error(time, error, incycle.NOMINAL)
        assert np.sign(found) == np.sign(-large if abs(second) == large else first)


def enable_run(iref_step, error, enable_at=5e-9, step=10e-12):
    """A run whose iref steps by iref_step at the enable and whose pump follows the detector
    exactly except for `error` amperes from the enable to 10 ns after it."""
    time = np.arange(0.0, 120e-9, step)
    names = incycle.pump_devices("xdut.xcp", raw=True)
    run = {"time": time, "v(xdut.iref_cp)": np.where(time < enable_at, 0.9, 0.9 + iref_step),
           "v(xdut.up)": np.zeros_like(time), "v(xdut.dn)": np.zeros_like(time), "v(xdut.vctrl)": np.full_like(time, 0.85)}
    for name in names:
        run[name] = np.zeros_like(time)
    # The bleed switch sinks 10 uA from the enable on, as the detector asks
    bleed = next(name for name in names if "xmsb" in name)
    run[bleed] = np.where(time >= enable_at, 10e-6, 0.0)
    up = next(name for name in names if "xmsu" in name)
    run[up] = np.where((time >= enable_at) & (time < enable_at + 10e-9), error, 0.0)
    return run


def test_report_enable_known_answers():
    first = 5e-9 + 3.5e-9 + 10e-9 * np.arange(5)
    last = first + 60e-9
    quiet = incycle.report_enable(enable_run(0.0, 0.0), 5e-9, first, last, 50e-6, 10e-6, incycle.NOMINAL, 1.8)
    assert quiet[0] == pytest.approx(0.0, abs=1e-9)
    assert quiet[1]["enable"] == pytest.approx(0.0, abs=1e-7)
    assert quiet[1]["lock"] == pytest.approx(0.0, abs=1e-7)

    # 1 mV on iref after the enable, and 1 uA too much for 10 ns: 10 fC, mostly on C2 at first
    kicked = incycle.report_enable(enable_run(-1e-3, 1e-6), 5e-9, first, last, 50e-6, 10e-6, incycle.NOMINAL, 1.8)
    assert kicked[0] == pytest.approx(-1e-3, rel=0.01)
    assert 10e-15 / (incycle.NOMINAL["C1"] + incycle.NOMINAL["C2"]) < kicked[1]["enable"] < 10e-15 / incycle.NOMINAL["C2"]
    assert kicked[1]["lock"] == pytest.approx(0.0, abs=1e-7)


def test_report_release_known_answers():
    run = enable_run(0.0, 0.0)
    time = run["time"]
    release = 30e-9
    steps = {"v(xdut.xcp.ireff)": 0.5e-3, "v(xdut.xcp.nbiasf)": -0.2e-3, "v(xdut.xcp.nbleedf)": 0.0}
    for node, step in steps.items():
        run[node] = np.where(time < release, 0.7, 0.7 + step)
    moves = incycle.report_release(run, release, 60e-9, 110e-9, 50e-6, 10e-6, incycle.NOMINAL, 1.8)
    for node, step in steps.items():
        assert moves[node] == pytest.approx(step, abs=1e-6)
    assert moves["v(xdut.vctrl)"] == pytest.approx(0.0, abs=1e-7)
    with pytest.raises(incycle.spice.SimulationError, match="no whole reference cycle"):
        incycle.report_release(run, time[-1] - 5e-9, time[-1], time[-1], 50e-6, 10e-6, incycle.NOMINAL, 1.8)
    with pytest.raises(incycle.spice.SimulationError, match="no span in lock"):
        incycle.report_release(run, release, 60e-9, 80e-9, 50e-6, 10e-6, incycle.NOMINAL, 1.8)


def test_report_release_subtracts_the_lock_share():
    # 1 uA too much for 10 ns after a release at 30 ns, and 0.5 uA for 10 ns in lock, in either order
    release, until, lock_end = 30e-9, 60e-9, 115e-9
    for after, in_lock in ((1e-6, 0.5e-6), (0.5e-6, 1e-6)):
        run = enable_run(0.0, 0.0)
        time = run["time"]
        up = next(name for name in run if "xmsu" in name)
        run[up] = (np.where((time >= release) & (time < release + 10e-9), after, 0.0)
                   + np.where((time >= lock_end - 20e-9) & (time < lock_end - 10e-9), in_lock, 0.0))
        for node in incycle.FILTERED_LINES:
            run[node] = np.full_like(time, 0.7)
        moves = incycle.report_release(run, release, until, lock_end, 50e-6, 10e-6, incycle.NOMINAL, 1.8)
        alone = incycle.vctrl_error(time[(time >= release) & (time <= until)],
                                    run[up][(time >= release) & (time <= until)], incycle.NOMINAL)
        shared = moves["v(xdut.vctrl)"]
        print(f"release {after * 1e6:.1f} uA, lock {in_lock * 1e6:.1f} uA: the release adds {shared * 1e3:+.4f} mV")
        assert alone > 0
        assert shared == pytest.approx(alone * (1 - in_lock / after), rel=0.02)
