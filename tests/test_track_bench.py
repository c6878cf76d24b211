# Tests of the track bench's drive waveforms, includes and measurements

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import track  # noqa: E402

VDD = 1.8
VPARK = 0.9
LOW, HIGH = 0.63, 1.12
HOLD_STEP = 0.4e-3
FREEZE_RISE_STEP = -0.3e-3
FREEZE_FALL_STEP = 0.8e-3
TRACK_SLOPE = 1.0
DRIFT = 0.05
TOP, BOTTOM = 1.75, 0.12


def write_raw(path, time, vectors):
    """An ascii ngspice raw file of real transient vectors."""
    names = ["time", *vectors]
    lines = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    columns = [time, *vectors.values()]
    for point in range(time.size):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def approach(time, start, begin, target, constant=4e-4):
    return target - (target - begin) * np.exp(-(time - start) / constant)


def free_vtrack(time, park_slope=0.0):
    """vtrack through park, hold, freeze and the three drives, with known steps and slopes."""
    vtrack = np.full(time.size, VPARK) + park_slope * (time - track.HOLD_FALL)
    tracking = (time >= track.HOLD_FALL) & (time < track.FREEZE_RISE)
    vtrack[tracking] = VPARK + HOLD_STEP + TRACK_SLOPE * (time[tracking] - track.HOLD_FALL)
    at_freeze = VPARK + HOLD_STEP + TRACK_SLOPE * (track.FREEZE_RISE - track.HOLD_FALL) + FREEZE_RISE_STEP
    frozen = (time >= track.FREEZE_RISE) & (time < track.FREEZE_FALL)
    vtrack[frozen] = at_freeze + DRIFT * (time[frozen] - track.FREEZE_RISE)
    released = at_freeze + DRIFT * (track.FREEZE_FALL - track.FREEZE_RISE) + FREEZE_FALL_STEP
    after = (time >= track.FREEZE_FALL) & (time < track.UP[0])
    vtrack[after] = released + TRACK_SLOPE * (time[after] - track.FREEZE_FALL)
    start = released + TRACK_SLOPE * (track.UP[0] - track.FREEZE_FALL)
    for (begin, end), target in ((track.UP, TOP), (track.DOWN, BOTTOM), (track.BACK, TOP)):
        inside = (time >= begin) & (time <= end)
        vtrack[inside] = approach(time[inside], begin, start, target)
        start = vtrack[inside][-1]
    return vtrack


def window_flag(vtrack, hysteresis=0.01):
    flag = np.zeros_like(vtrack)
    for index in range(1, vtrack.size):
        shift = hysteresis if vtrack[index] > vtrack[index - 1] else 0.0
        flag[index] = VDD if vtrack[index] < LOW + shift or vtrack[index] > HIGH + shift else 0.0
    flag[0] = flag[1]
    return flag


def free_run(path, park_slope=0.0, flag=None):
    time = np.unique(np.concatenate((np.arange(0, track.STOP, 1e-6), np.arange(track.HOLD_FALL - 2e-6,
                                                                                 track.FREEZE_FALL + 2e-6, 0.25e-6))))
    time = np.append(time[time < track.STOP], track.STOP)
    vtrack = free_vtrack(time, park_slope)
    vectors = {"v(vtrack)": vtrack, "v(vpark)": np.full(time.size, VPARK), "v(vmid)": np.full(time.size, 0.85),
               "v(vctrl)": np.full(time.size, 1.15), "v(range)": window_flag(vtrack) if flag is None else flag(vtrack),
               "v(vdd)": np.full(time.size, VDD), "i(vsupply)": np.full(time.size, -2.5e-6)}
    write_raw(path, time, vectors)
    return path


def test_free_run_known_answer(tmp_path):
    figures = track.measure_free(free_run(tmp_path / "free.raw"), VDD)
    print(figures)
    assert figures["hold_step_mv"] == pytest.approx(HOLD_STEP * 1e3, abs=1e-3)
    assert figures["freeze_step_mv"] == pytest.approx(FREEZE_FALL_STEP * 1e3, abs=1e-3)
    assert figures["freeze_drift_mv_per_ms"] == pytest.approx(DRIFT, rel=1e-3)
    assert figures["vtrack_max_v"] == pytest.approx(TOP, abs=1e-3)
    assert figures["vtrack_min_v"] == pytest.approx(BOTTOM, abs=1e-3)
    assert figures["range_low_v"] == pytest.approx(LOW + 0.005, abs=1e-3)
    assert figures["range_high_v"] == pytest.approx(HIGH + 0.005, abs=1e-3)
    assert figures["power_uw"] == pytest.approx(4.5, rel=1e-6)


def test_unsettled_park_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="not settled before hold falls"):
        track.measure_free(free_run(tmp_path / "free.raw", park_slope=20.0), VDD)


def test_chattering_flag_fails(tmp_path):
    def chatter(vtrack):
        flag = window_flag(vtrack, hysteresis=0.0)
        flag[(vtrack > 1.0) & (vtrack < 1.001)] = VDD
        return flag
    with pytest.raises(spice.SimulationError, match="switched 2 times"):
        track.measure_free(free_run(tmp_path / "free.raw", flag=chatter), VDD)


def test_missing_vector_fails(tmp_path):
    path = free_run(tmp_path / "free.raw")
    path.write_text(path.read_text().replace("v(range)", "v(rang)"))
    with pytest.raises(KeyError):
        track.measure_free(path, VDD)


def staircase_run(path, gm=0.1e-6, offset=1.5e-3, vmid=0.846):
    time = np.arange(0, track.STAIR_START + track.STAIRS.size * track.STAIR_LENGTH, 0.5e-6)
    index = np.clip(((time - track.STAIR_START) // track.STAIR_LENGTH).astype(int), 0, track.STAIRS.size - 1)
    vctrl = VDD * track.VMID_SHARE + track.STAIRS[index]
    current = 7e-9 * np.tanh(gm * (vctrl - vmid - offset) / 7e-9)
    write_raw(path, time, {"v(vctrl)": vctrl, "v(vmid)": np.full(time.size, vmid), "i(vforce)": current})
    return path


def test_staircase_known_answer(tmp_path):
    gm, offset, balance = track.measure_staircase(staircase_run(tmp_path / "stairs.raw"), 0.9)
    print(f"gm {gm * 1e6:.4f} uS, offset {offset * 1e3:.3f} mV, balance {balance:.5f} V")
    assert 0.08e-6 < gm < 0.1e-6
    assert offset == pytest.approx(1.5e-3, abs=0.05e-3)
    assert balance == pytest.approx(0.8475, abs=0.05e-3)


def pwl_value(text, source, at):
    body = re.search(rf"^{source} .*?pwl\(([^)]*)\)", text, re.M)[1].split()
    corners = np.array(body, dtype=float).reshape(-1, 2)
    return float(np.interp(at, corners[:, 0], corners[:, 1]))


def test_free_drive_follows_the_timeline(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable).write_text("* stand-in\n")
        monkeypatch.setenv(variable, str(tmp_path / variable))
    text = track.free_setting(VDD, tmp_path, 0.8457)
    print(text)
    assert str(tmp_path / "SIGNOFF_NETLIST") in text and "analog/track.sp" not in text
    hold = [pwl_value(text, "vhold_drive", at) for at in (track.PARK_CHECK[0], track.HOLD_FALL + 1e-6)]
    freeze = [pwl_value(text, "vfreeze_drive", at) for at in (track.HOLD_AFTER[0], track.FREEZE_RISE + 1e-6,
                                                              track.FREEZE_FALL + 1e-6)]
    ctrl = [pwl_value(text, "vctrl_drive", at) for at in (track.PARK_CHECK[1], track.HOLD_BEFORE[0], track.DRIFT[0],
                                                          track.FREEZE_FALL_AFTER[0], track.UP[1] - 1e-6,
                                                          track.DOWN[1] - 1e-6, track.BACK[1] - 1e-6)]
    print(f"hold {hold}, freeze {freeze}, vctrl {ctrl}")
    assert hold == [VDD, 0.0]
    assert freeze == [0.0, VDD, 0.0]
    assert ctrl == pytest.approx([1.1457, 0.8457, 1.1457, 0.8457, 1.2, 0.5, 1.2])


def test_deck_has_a_title_and_reads_its_include():
    deck = track.DECK.read_text()
    assert deck.startswith("* ") and '.include "track.inc"' in deck
    assert "xtrack VDD 0 vctrl vmid vpark vtrack hold freeze range track" in deck
