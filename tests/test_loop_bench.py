"""The loop bench's own step finder: where the reference step lands."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ip  # noqa: E402
import loop  # noqa: E402


def reference_run(step_edge, step, edges=14, dt=5e-12):
    """ref_clk with the clearing pulse at 2 ns, then edge k at 10 + 10k ns, `step` later from step_edge on."""
    pulses = ip.reference_pulses(1e-9, 9e-9, 10e-9 + edges * 10e-9, step_edge, step)
    time = np.arange(0.0, 10e-9 + edges * 10e-9, dt)
    level = np.zeros_like(time)
    for rise, fall in pulses:
        level[(time >= rise) & (time < fall)] = 1.8
    return {"time": time, "v(ref_clk)": level}


def test_step_edge_known_answer(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    found = loop.step_edge(reference_run(loop.STEP_EDGE, loop.STEP))
    assert found == pytest.approx(10e-9 + loop.STEP_EDGE * 10e-9 + loop.STEP, abs=6e-12)


def test_step_edge_refuses_a_missing_misplaced_or_wrong_step(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for run in (reference_run(loop.STEP_EDGE - 1, loop.STEP), reference_run(loop.STEP_EDGE, -loop.STEP),
                reference_run(loop.STEP_EDGE, 2 * loop.STEP)):
        with pytest.raises(loop.spice.SimulationError, match="reference step"):
            loop.step_edge(run)
    with pytest.raises(loop.spice.SimulationError, match="reference edges"):
        loop.step_edge(reference_run(loop.STEP_EDGE, loop.STEP, edges=loop.STEP_EDGE))
