# Tests of the pump buffer bench's measurements

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pump_buffer  # noqa: E402
import spice  # noqa: E402

NAMES = ["v(vctrl)", "v(xcp.vdum)", "i(vsense)"]


def write_table(path, scale, columns, scale_name="time"):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    lines = [" ".join([scale_name, *columns])]
    for index, value in enumerate(scale):
        lines.append(" ".join(f"{number:.9e}" for number in [value, *(column[index] for column in columns.values())]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_columns_come_back_by_name(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = write_table(tmp_path / "run.txt", time, {"v(vctrl)": time * 0 + 0.5, "v(xcp.vdum)": time + 0.5,
                                                   "i(vsense)": -time})
    scale, table = pump_buffer.read_table(path, NAMES)
    print(f"read {scale.size} rows of {', '.join(table)}")
    assert np.allclose(scale, time)
    assert np.allclose(table["v(xcp.vdum)"], time + 0.5)
    assert np.allclose(table["i(vsense)"], -time)


def test_missing_or_garbled_table_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    columns = {name: time for name in NAMES}
    with pytest.raises(spice.SimulationError, match="missing"):
        pump_buffer.read_table(tmp_path / "absent.txt", NAMES)
    path = write_table(tmp_path / "short.txt", time, {"v(vctrl)": time})
    with pytest.raises(spice.SimulationError, match="lacks"):
        pump_buffer.read_table(path, NAMES)
    path = write_table(tmp_path / "garbled.txt", time, columns)
    path.write_text(path.read_text().replace("0.000000000e+00", "nan", 1))
    with pytest.raises(spice.SimulationError, match="finite"):
        pump_buffer.read_table(path, NAMES)
    path.write_text(path.read_text().replace("nan", "1.0e-0x", 1))
    with pytest.raises(spice.SimulationError, match="not a number"):
        pump_buffer.read_table(path, NAMES)
    (tmp_path / "cut.txt").write_text((tmp_path / "short.txt").read_text().rsplit(" ", 1)[0] + "\n")
    with pytest.raises(spice.SimulationError):
        pump_buffer.read_table(tmp_path / "cut.txt", ["v(vctrl)"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(spice.SimulationError):
        pump_buffer.read_table(tmp_path / "empty.txt", NAMES)
    print("absent, short, garbled, cut and empty tables all fail")


def test_charge_integrates_between_samples():
    time = np.array([0, 1, 2, 3, 4]) * 1e-9
    current = np.array([0, 10, 10, 10, 0]) * 1e-6
    # 10 uA from 1.5 to 2.5 ns
    assert pump_buffer.charge(time, current, 1.5e-9, 2.5e-9) == pytest.approx(10e-15)
    # 5 to 10 uA over the half of the first ramp
    assert pump_buffer.charge(time, current, 0.5e-9, 1e-9) == pytest.approx(3.75e-15)
    assert pump_buffer.charge(time, current, 0, 4e-9) == pytest.approx(30e-15)
    with pytest.raises(spice.SimulationError):
        pump_buffer.charge(time, current, 3e-9, 5e-9)
    print("charge of a known pulse within 1e-6")


def test_kick_is_extra_charge_into_vctrl():
    time = np.linspace(0, 20e-9, 2001)
    # 30 uA drawn by the pump in every cycle, and 0.5 ns of 40 uA pushed into vctrl in the second
    into_pump = np.full(time.size, 30e-6)
    into_pump[(time >= 12e-9) & (time < 12.5e-9)] -= 40e-6
    kick = pump_buffer.kick(time, into_pump, (0, 10e-9), (10e-9, 20e-9))
    print(f"kick {kick * 1e15:.3f} fC, 20 fC expected")
    assert kick == pytest.approx(20e-15, rel=0.01)
    assert pump_buffer.kick(time, into_pump, (10e-9, 20e-9), (0, 10e-9)) == pytest.approx(-20e-15, rel=0.01)


def test_pump_current_from_idle_and_held_stretches():
    time = np.linspace(0, 40e-9, 4001)
    into_pump = np.where(time < 20e-9, 12e-6, 12e-6 - 140e-6)
    current = pump_buffer.pump_current(time, into_pump, (2e-9, 10e-9), (25e-9, 35e-9))
    print(f"UP current {current * 1e6:.2f} uA, 140 uA expected")
    assert current == pytest.approx(140e-6, rel=1e-6)


def test_tail_share_takes_the_better_tail_at_the_worst_point():
    unit = np.full(4, 5e-6)
    tail_n = np.array([0.1, 0.5, 9.8, 10.5]) * 1e-6
    tail_p = np.array([9.9, 9.6, 4.0, 0.2]) * 1e-6
    share = pump_buffer.tail_share(tail_n, tail_p, unit)
    print(f"tail share {share:.3f}, 0.96 expected")
    assert share == pytest.approx(0.96)
    assert pump_buffer.tail_share(tail_p, tail_n, unit) == pytest.approx(0.96)
    assert pump_buffer.tail_share(tail_n[::-1], tail_p[::-1], unit) == pytest.approx(0.96)


def test_excursion_takes_either_sign():
    time = np.linspace(0, 10e-9, 11)
    vctrl = np.full(time.size, 0.5)
    vdum = vctrl.copy()
    vdum[3] += 0.020
    vdum[7] -= 0.035
    assert pump_buffer.excursion(time, vdum, vctrl, 0, 10e-9) == pytest.approx(0.035)
    assert pump_buffer.excursion(time, 2 * vctrl - vdum, vctrl, 0, 10e-9) == pytest.approx(0.035)
    assert pump_buffer.excursion(time, vdum, vctrl, 0, 5e-9) == pytest.approx(0.020)
    with pytest.raises(spice.SimulationError):
        pump_buffer.excursion(time, vdum, vctrl, 20e-9, 30e-9)
    print("excursion of 35 mV found below vctrl, 20 mV above")


def test_ringing_is_overshoot_past_the_step():
    time = np.linspace(0, 20e-9, 2001)
    vctrl = np.where(time <= 2e-9, 0.5, 0.52)
    # vdum rises with an overshoot of 3 mV, 15 % of the step
    settle = np.clip((time - 2e-9) / 2e-9, 0, 1)
    bump = 0.003 * np.exp(-((time - 5e-9) / 0.5e-9) ** 2)
    vdum = 0.501 + 0.02 * settle + bump
    share = pump_buffer.ringing(time, vdum, vctrl, 2e-9, 20e-9, 0.02)
    print(f"ringing {share * 100:.1f} %, 15 % expected")
    assert share == pytest.approx(0.15, rel=0.01)
    # the same overshoot after a falling step
    assert pump_buffer.ringing(time, 1 - vdum, 1 - vctrl, 2e-9, 20e-9, -0.02) == pytest.approx(0.15, rel=0.01)
    # no overshoot at all
    assert pump_buffer.ringing(time, 0.501 + 0.02 * settle, vctrl, 2e-9, 20e-9, 0.02) == 0


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert pump_buffer.worst([0.02, -0.03]) == -0.03
    assert pump_buffer.worst([-0.03, 0.02]) == -0.03
    rows = [("reference", 9, 0.012), ("divider", 31, 0.041)]
    assert pump_buffer.worst(rows, key=lambda row: row[2])[1] == 31
    assert pump_buffer.worst(rows[::-1], key=lambda row: row[2])[1] == 31
    with pytest.raises(ValueError):
        pump_buffer.worst([])


def test_schedule_removes_ten_edges_of_each_clock_and_windows_match():
    ref, fb, windows, end = pump_buffer.schedule()
    period = pump_buffer.PERIOD
    ref_gaps = np.round(np.diff(ref) / period, 3)
    fb_gaps = np.round(np.diff(fb) / period, 3)
    print(f"longest gaps: ref {ref_gaps.max():g}, fb {fb_gaps.max():g} periods")
    assert ref_gaps.max() == pump_buffer.MISSING_CYCLES + 1
    assert fb_gaps.max() == pump_buffer.MISSING_CYCLES + 1
    for case, window in windows.items():
        if case == "held":
            continue
        steady, returned = window["steady"], window["returned"]
        # the same edges at the same places in both windows
        for edges in (ref, fb):
            in_steady = sorted(round((time - steady[0]) / period, 6) for time in edges if steady[0] <= time < steady[1])
            in_returned = sorted(round((time - returned[0]) / period, 6) for time in edges
                                 if returned[0] <= time < returned[1])
            assert in_steady == in_returned and in_steady
        assert window["span"][1] <= end


def test_currents_judge_the_bleed_and_the_match():
    def figures(up, down, bleed):
        return {"currents": {"level": np.array([0.5, 0.85]), "up": np.array(up), "down": np.array(down),
                             "bleed": np.array(bleed)}}

    lines, misses = pump_buffer.currents_lines("tt", figures([50e-6, 50e-6], [50.2e-6, 49.8e-6], [15e-6, 15.1e-6]))
    print("\n".join(lines))
    assert len(lines) == 2 and "bleed/UP 0.3000" in lines[0] and misses == []

    # a bleed 2 % high at the second level, and DN 2 % low at the first, in either order
    for up, down, bleed in (([50e-6, 50e-6], [49e-6, 50e-6], [15e-6, 15.3e-6]),
                            ([50e-6, 50e-6], [50e-6, 49e-6], [15.3e-6, 15e-6])):
        _, misses = pump_buffer.currents_lines("ff_hot", figures(up, down, bleed))
        print(misses)
        assert len(misses) == 2
        assert any("bleed/UP 0.3060" in miss for miss in misses)
        assert any("-2.00 %" in miss for miss in misses)

    # UP read with the wrong sign must fail, not pass as a small bleed share
    with pytest.raises(pump_buffer.spice.SimulationError):
        pump_buffer.currents_lines("tt", figures([-50e-6, -50e-6], [50e-6, 50e-6], [15e-6, 15e-6]))
