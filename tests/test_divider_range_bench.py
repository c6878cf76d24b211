# Tests of the divider range bench's sweep, includes and point measurement

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import divider_range  # noqa: E402
import spice  # noqa: E402

TANK = 3.2e9
SWING = 1.0783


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


def tank_run(path, swing=SWING, half_ratio=2, quad_ratio=4, cycles=110):
    time = np.arange(cycles * 50) / (TANK * 50)
    tank = swing * np.sin(2 * np.pi * TANK * time)
    half = 0.45 * np.sin(2 * np.pi * TANK / half_ratio * time + 0.4)
    quad = 0.45 * np.sin(2 * np.pi * TANK / quad_ratio * time + 0.9)
    write_raw(path, time, {"v(lp)": 0.55 + tank / 2, "v(ln)": 0.55 - tank / 2, "v(half_p)": 1.55 + half / 2,
                           "v(half_n)": 1.55 - half / 2, "v(ip)": 1.55 + quad / 2, "v(in)": 1.55 - quad / 2})
    return path


def test_sweeps_start_at_the_bottom_in_2_percent_steps():
    for name, input_bottom in (("div2", 2.5e9), ("quad", 1.25e9)):
        bench = divider_range.BENCHES[name]
        tank = divider_range.tank_frequencies(bench)
        inputs = tank / bench["divided"]
        print(f"{name}: {inputs[0] / 1e9:.4f} to {inputs[-1] / 1e9:.4f} GHz at the cell, {tank.size} points")
        assert inputs[0] == pytest.approx(input_bottom)
        assert np.allclose(inputs[1:] / inputs[:-1], 1.02)
    assert divider_range.BENCHES["quad"]["divided"] == 2
    assert divider_range.tank_frequencies(divider_range.BENCHES["div2"])[-1] > 1.5 * 3.28e9


def test_cell_under_test_comes_only_from_the_signoff_netlist(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable).write_text("* stand-in\n")
        monkeypatch.setenv(variable, str(tmp_path / variable))
    for name, other in (("div2", "cml_quad_div2"), ("quad", "cml_div2")):
        bench = divider_range.BENCHES[name]
        text = "\n".join(divider_range.includes(bench))
        print(f"{name} includes:\n{text}")
        assert str(tmp_path / "SIGNOFF_NETLIST") in text
        assert f"analog/{other}.sp" in text
        assert f"analog/{bench['cell']}.sp" not in text


def test_followed_point(tmp_path):
    path = tank_run(tmp_path / "point.raw")
    result, feed, reached = divider_range.measure_point(divider_range.BENCHES["div2"], path, TANK, SWING)
    print(f"div2: {result}, tank {reached:.4f} V")
    assert result.followed and feed is None
    assert reached == pytest.approx(SWING, rel=5e-3)
    result, feed, _ = divider_range.measure_point(divider_range.BENCHES["quad"], path, TANK, SWING)
    print(f"quad: {result}, fed by {feed}")
    assert result.followed and feed.followed


def test_quad_point_records_a_failed_first_divider(tmp_path):
    path = tank_run(tmp_path / "point.raw", half_ratio=3)
    result, feed, _ = divider_range.measure_point(divider_range.BENCHES["quad"], path, TANK, SWING)
    print(f"quad behind a divide-by-3: {result}, fed by {feed}")
    assert not feed.followed


def test_wrong_tank_swing_fails(tmp_path):
    path = tank_run(tmp_path / "point.raw", swing=0.8 * SWING)
    with pytest.raises(spice.SimulationError, match="swings"):
        divider_range.measure_point(divider_range.BENCHES["div2"], path, TANK, SWING)


def test_missing_or_garbled_point_fails(tmp_path):
    with pytest.raises(Exception):
        divider_range.measure_point(divider_range.BENCHES["div2"], tmp_path / "absent.raw", TANK, SWING)
    path = tank_run(tmp_path / "point.raw")
    path.write_text(path.read_text().replace("\t", "\tx", 40))
    with pytest.raises(Exception):
        divider_range.measure_point(divider_range.BENCHES["div2"], path, TANK, SWING)


def test_bench_outside_signoff_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF", "SPICE"))}
    for arguments in (["div2"], ["both"], []):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "divider_range.py"), *arguments],
                              cwd=tmp_path, env=environment, capture_output=True, text=True)
        print(f"{arguments}: exit {done.returncode}, {done.stderr.strip()}")
        assert done.returncode != 0
        assert "fmax_ghz" not in done.stdout
