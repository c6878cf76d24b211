"""Reference spur bench: ripple, spur, drift and the run's vectors."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spur  # noqa: E402
from measure import MissingVectorError  # noqa: E402

REFERENCE = 100e6


def vtune_wave(first, second=0.0, drift=0.0, cycles=20, step=13e-12, phase=0.7):
    """0.9 V with a fundamental, a second harmonic and a drift in volts a cycle, on an uneven time grid."""
    rng = np.random.default_rng(5)
    time = np.cumsum(rng.uniform(0.5, 1.5, int(cycles / REFERENCE / step)) * step)
    time = np.concatenate(([0.0], time[time < cycles / REFERENCE]))
    angle = 2 * np.pi * REFERENCE * time
    value = 0.9 + first * np.cos(angle + phase) + second * np.sin(2 * angle) + drift * time * REFERENCE
    return time, value


def test_ripple_finds_the_fundamental_beside_a_larger_second_harmonic():
    print("fitting 0.75 mV at 100 MHz under 3 mV at 200 MHz")
    time, value = vtune_wave(0.75e-3, second=3e-3)
    amplitudes, mean, drift = spur.ripple(time, value, 50e-9, REFERENCE, 10)
    assert amplitudes[0] == pytest.approx(0.75e-3, rel=0.01)
    assert amplitudes[1] == pytest.approx(3e-3, rel=0.01)
    assert np.all(amplitudes[2:] < 1e-6)
    assert mean == pytest.approx(0.9, abs=1e-6)
    assert abs(drift) < 1e-7


def test_ripple_removes_a_drift():
    print("fitting 0.4 mV at 100 MHz on a drift of 0.5 mV a cycle")
    time, value = vtune_wave(0.4e-3, drift=0.5e-3)
    amplitudes, _, drift = spur.ripple(time, value, 40e-9, REFERENCE, 10)
    assert amplitudes[0] == pytest.approx(0.4e-3, rel=0.01)
    assert drift == pytest.approx(0.5e-3, rel=0.01)


def test_drift_check_rejects_a_drifting_node_of_either_sign():
    time, value = vtune_wave(0.4e-3, drift=-0.15e-3)
    edges = 80e-9 + np.arange(11) / REFERENCE
    slope = spur.cycle_slope(time, value, edges)
    assert slope == pytest.approx(-0.15e-3, rel=0.01)
    with pytest.raises(spur.spice.SimulationError, match="drifts"):
        spur.check_drift("vtune", slope, spur.DRIFT_LIMIT)
    with pytest.raises(spur.spice.SimulationError, match="drifts"):
        spur.check_drift("vtune", -slope, spur.DRIFT_LIMIT)
    spur.check_drift("vtune", 0.05e-3, spur.DRIFT_LIMIT)
    with pytest.raises(spur.spice.SimulationError):
        spur.check_drift("vtune", float("nan"), spur.DRIFT_LIMIT)


def test_charge_per_cycle_weights_each_capacitor():
    time, _ = vtune_wave(0.0)
    edges = 80e-9 + np.arange(11) / REFERENCE
    data = {"time": time,
            "v(xfilter.zero)": 0.9 + 0.01e-3 * time * REFERENCE,
            "v(vctrl)": 0.9 + 0.2e-3 * time * REFERENCE,
            "v(vtune)": np.full(time.size, 0.9)}
    expected = 123e-12 * 0.01e-3 + 4.7e-12 * 0.2e-3
    assert spur.charge_per_cycle(data, edges) == pytest.approx(expected, rel=0.01)


def test_spur_from_fm_known_answers():
    # A 1 mV sine at 100 MHz and 100 MHz/V: beta = 1e-3, sidebands of beta/2
    assert spur.spur_dbc(100e6, 1e-3) == pytest.approx(20 * np.log10(0.5e-3), abs=0.01)
    assert spur.spur_dbc(100e6, 2e-3) - spur.spur_dbc(100e6, 1e-3) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(ValueError):
        spur.spur_dbc(-100e6, 1e-3)


def test_ripple_refuses_short_or_garbled_input():
    time, value = vtune_wave(0.4e-3, cycles=5)
    with pytest.raises(spur.spice.SimulationError, match="past the simulated time"):
        spur.ripple(time, value, 10e-9, REFERENCE, 10)
    with pytest.raises(spur.spice.SimulationError, match="does not increase"):
        spur.ripple(time[::-1], value, 0.0, REFERENCE, 2)
    with pytest.raises(spur.spice.SimulationError, match="one length"):
        spur.ripple(time, value[:-1], 0.0, REFERENCE, 2)


def test_missing_vector_raises(tmp_path):
    print("reading a run that saved no vtune")
    names = [name for name in spur.SAVED if name != "v(vtune)"]
    lines = ["Title: spur", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", "No. Points: 3", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for point in range(3):
        lines.append(f" {point}\t{point * 1e-9:.3e}")
        lines += [f"\t{0.9:.3e}" for _ in names]
    path = tmp_path / "spur.raw"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MissingVectorError, match="vtune"):
        spur.read_run(path)


def fake_run(balance, current):
    """A stand-in for one lock run whose pump leaves current * (lead - balance) on C2 and C3 each cycle."""
    calls = []

    def run(name, *, band, trim, vlock, lead):
        calls.append(lead)
        time = np.linspace(0.0, spur.START + spur.CYCLES * spur.PERIOD + 0.2e-9, 20001)
        charge = current * (lead - balance)
        ramp = vlock + charge / spur.FAST_CAPACITANCE * time / spur.PERIOD
        data = {"time": time, "v(vctrl)": ramp, "v(vtune)": ramp.copy(),
                "v(xfilter.zero)": np.full(time.size, vlock)}
        data.update({node: np.full(time.size, 0.6) for node in spur.BIAS_NODES})
        return data

    return run, calls


def test_balancing_lag_known_answer():
    print("5 fC a cycle left at 3 ns of lag by a 50 uA pump")
    assert spur.balancing_lag(3e-9, 5e-15, 50e-6) == pytest.approx(2.9e-9, abs=1e-15)


def test_balancing_lag_moves_the_other_way_for_a_charge_of_the_other_sign():
    print("-5 fC a cycle left at 3 ns of lag by a 50 uA pump")
    assert spur.balancing_lag(3e-9, -5e-15, 50e-6) == pytest.approx(3.1e-9, abs=1e-15)


@pytest.mark.parametrize("charge, current", [(0.0, 50e-6), (float("nan"), 50e-6), (float("inf"), 50e-6),
                                             (5e-15, 0.0), (5e-15, float("nan")), (5e-15, float("inf")),
                                             (5e-15, -50e-6)])
def test_balancing_lag_refuses_a_charge_or_current_it_cannot_use(charge, current):
    print(f"correcting with {charge} C a cycle and {current} A")
    with pytest.raises(spur.spice.SimulationError, match="no correction"):
        spur.balancing_lag(3e-9, charge, current)


@pytest.mark.parametrize("balance", [2.2e-9, 3.6e-9])
def test_lead_search_lands_on_the_balance_in_one_step(monkeypatch, balance):
    print(f"searching a 50 uA pump that balances at {balance * 1e9:.1f} ns")
    run, calls = fake_run(balance, 50e-6)
    monkeypatch.setattr(spur, "run", run)
    lead, data = spur.search_lead({"band": 7, "trim": 12}, 0.9, 50e-6)
    assert lead == pytest.approx(balance, abs=0.05e-12)
    assert calls == [pytest.approx(spur.FIRST_LEAD), pytest.approx(balance, abs=0.05e-12)]
    assert abs(spur.check_premise(data)) < 1e-9


def test_lead_search_measures_a_first_run_that_balances(monkeypatch):
    print("searching a pump that balances 2 ps after the first lag")
    run, calls = fake_run(spur.FIRST_LEAD + 2e-12, 50e-6)
    monkeypatch.setattr(spur, "run", run)
    lead, _ = spur.search_lead({"band": 7, "trim": 12}, 0.9, 50e-6)
    assert lead == spur.FIRST_LEAD
    assert len(calls) == 1


def test_lead_search_stops_after_two_runs_when_the_current_is_wrong(monkeypatch):
    print("searching a 50 uA pump with 80 uA")
    run, calls = fake_run(2.2e-9, 50e-6)
    monkeypatch.setattr(spur, "run", run)
    lead, data = spur.search_lead({"band": 7, "trim": 12}, 0.9, 80e-6)
    assert len(calls) == 2
    assert lead == pytest.approx(2.5e-9, abs=0.05e-12)
    with pytest.raises(spur.spice.SimulationError, match="drifts"):
        spur.check_premise(data)


def test_lead_search_refuses_a_pump_of_the_wrong_sign(monkeypatch):
    run, calls = fake_run(2.8e-9, -50e-6)
    monkeypatch.setattr(spur, "run", run)
    with pytest.raises(spur.spice.SimulationError, match="drifts"):
        _, data = spur.search_lead({"band": 7, "trim": 12}, 0.9, 50e-6)
        spur.check_premise(data)
    assert len(calls) == 2


def pump_log(idle, up):
    return (f"Circuit: * pump current at the lock voltage\npump idle\ni(vsense) = {idle:.9e}\n"
            f"ngspice-45 done\npump up\ni(vsense) = {up:.9e}\n")


def test_pump_current_from_the_two_operating_points(monkeypatch):
    print("reading 19.5 uA of bleed and 64.5 uA of UP from a pump log")
    monkeypatch.setattr(spur.spice, "run_plain", lambda deck, setting, folder: pump_log(19.5e-6, -45e-6))
    monkeypatch.setattr(spur.spice, "models", lambda: [])
    up, bleed = spur.pump_current(11, 1.0094)
    assert up == pytest.approx(64.5e-6, rel=1e-9)
    assert bleed == pytest.approx(19.5e-6, rel=1e-9)


@pytest.mark.parametrize("log", [pump_log(19.5e-6, 25e-6), pump_log(-19.5e-6, -45e-6),
                                 pump_log(19.5e-6, -45e-6).replace("pump up", "pump down"),
                                 pump_log(19.5e-6, -45e-6).replace("-4.5", "-4.x")])
def test_pump_current_refuses_a_log_it_cannot_use(monkeypatch, log):
    monkeypatch.setattr(spur.spice, "run_plain", lambda deck, setting, folder: log)
    monkeypatch.setattr(spur.spice, "models", lambda: [])
    with pytest.raises(spur.spice.SimulationError):
        spur.pump_current(11, 1.0094)


def test_preset_check_passes_a_run_that_starts_at_its_presets():
    run, _ = fake_run(2.8e-9, 50e-6)
    data = run("lock0", band=7, trim=12, vlock=0.9, lead=3e-9)
    spur.check_presets(data, 0.9)


@pytest.mark.parametrize("offset", [-0.81, 2e-3, -2e-3, float("nan")])
@pytest.mark.parametrize("node", ["v(vctrl)", "v(vtune)", "v(xfilter.zero)"])
def test_preset_check_fails_a_run_whose_operating_point_dropped_a_preset(node, offset):
    print(f"{node} starts {offset} V from the preset")
    run, _ = fake_run(2.8e-9, 50e-6)
    data = run("lock0", band=7, trim=12, vlock=1.0094, lead=3e-9)
    data[node] = data[node].copy()
    data[node][0] += offset
    with pytest.raises(spur.spice.SimulationError, match="preset"):
        spur.check_presets(data, 1.0094)


def test_preset_check_fails_a_missing_node():
    run, _ = fake_run(2.8e-9, 50e-6)
    data = run("lock0", band=7, trim=12, vlock=0.9, lead=3e-9)
    del data["v(vtune)"]
    with pytest.raises(KeyError):
        spur.check_presets(data, 0.9)
