"""Block decks of the fit: operating points and printed values"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import block_fit  # noqa: E402


def test_pump_points_cover_every_code_and_the_span():
    points = block_fit.pump_points(range(32), 0.85)
    assert points[0] == (0, "disabled", 0.85)
    assert {code for code, _, _ in points[1:]} == set(range(32))
    span = block_fit.PUMP_SPAN
    for code in block_fit.MISMATCH_CODES:
        assert {level for c, _, level in points if c == code} == {0.85 - span, 0.85, 0.85 + span}


def pump_log(values):
    return "".join(f"pump point {index}\ni(vsense) = {value}\n" for index, value in enumerate(values))


def test_read_pump_pairs_points_and_currents():
    points = [(0, "disabled", 0.85), (1, "idle", 0.85)]
    found = block_fit.read_pump("noise\n" + pump_log(["1.5e-11", "1.40e-06"]), points)
    assert found[points[1]] == pytest.approx(1.4e-6)


def test_read_pump_rejects_missing_and_garbled_currents():
    points = [(0, "disabled", 0.85), (1, "idle", 0.85)]
    with pytest.raises(block_fit.FitError):
        block_fit.read_pump(pump_log(["1.5e-11"]), points)
    with pytest.raises(block_fit.FitError):
        block_fit.read_pump(pump_log(["1.5e-11", "1.4e-0x"]), points)


def test_printed_values_are_read_once_each():
    log = "v(vlo) = 6.500000e-01\nv(vmid) = 8.500000e-01\n"
    assert block_fit.spice.printed(log, ["v(vlo)", "v(vmid)"]) == {"v(vlo)": 0.65, "v(vmid)": 0.85}
    with pytest.raises(block_fit.spice.SimulationError):
        block_fit.spice.printed(log, ["v(vhi)"])
    with pytest.raises(block_fit.spice.SimulationError):
        block_fit.spice.printed(log + log, ["v(vlo)"])
    with pytest.raises(block_fit.spice.SimulationError):
        block_fit.spice.printed("v(vlo) = nan0x\n", ["v(vlo)"])
