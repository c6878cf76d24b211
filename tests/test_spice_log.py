# Tests of the co-simulation's time-reversal reports in ngspice logs

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402

SMALL = "Error: time reversal (8.58157e-07->8.581556162e-07) in Icarus Shim VPI!"
TINY = "Error: time reversal (1.0000003e-07->1e-07) in Icarus Shim VPI!"
LARGE = "Error: time reversal (2.0006e-07->2e-07) in Icarus Shim VPI!"


def log_of(*lines):
    return "\n".join(["Circuit: settle", *lines, "Transient analysis done"]) + "\n"


def test_small_reversals_are_counted_and_removed():
    for order in ((SMALL, TINY), (TINY, SMALL)):
        rest, count, largest = spice.time_reversals(log_of(*order))
        print(f"{count} reversals, largest {largest * 1e12:.3f} ps")
        assert count == 2
        assert largest == pytest.approx(1.3838e-12, rel=1e-3)
        assert "time reversal" not in rest
        assert not spice.FATAL.search(rest)


def test_a_log_without_reversals_is_unchanged():
    log = log_of("Note: nothing to report")
    assert spice.time_reversals(log) == (log, 0, 0.0)


def test_a_large_or_forward_reversal_fails():
    with pytest.raises(spice.SimulationError):
        spice.time_reversals(log_of(SMALL, LARGE))
    with pytest.raises(spice.SimulationError):
        spice.time_reversals(log_of("Error: time reversal (1e-07->1.1e-07) in Icarus Shim VPI!"))


def test_a_garbled_reversal_fails():
    with pytest.raises(spice.SimulationError):
        spice.time_reversals(log_of("Error: time reversal (abc->1e-07) in Icarus Shim VPI!"))


def test_other_errors_still_read_as_fatal():
    rest, count, _ = spice.time_reversals(log_of(SMALL, "Error: unknown subckt: xdut"))
    assert count == 1
    assert spice.FATAL.search(rest)
