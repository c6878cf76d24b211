"""Band search by bisection against the scan of every band that it replaces."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import tuning  # noqa: E402

BANDS = tuning.BANDS
# Frequencies on a 2 MHz grid, so that every midpoint of two bands is exact and makes a true tie
GRID = 2e6


def scan(table, target):
    """Today's choice: every band at vmid, the nearest to the target, its lowest code on a tie."""
    return int(np.argmin(np.abs(np.asarray(table) - target)))


class Counted:
    """One oscillator run a call, counted; a band must never be run twice."""

    def __init__(self, table):
        self.table = list(table)
        self.runs = []

    def __call__(self, band):
        assert band not in self.runs, f"band {band} ran twice"
        self.runs.append(band)
        return self.table[band]


def falling_table(seed):
    """16 strictly falling frequencies near 3.2 GHz, steps of 2 to 80 MHz."""
    steps = np.random.default_rng(seed).integers(1, 41, BANDS - 1) * GRID
    return 3.45e9 - np.concatenate(([0.0], np.cumsum(steps)))


def targets_for(table):
    """Each band's own frequency, each midpoint (a tie), beyond both ends, and between."""
    table = np.sort(table)
    midpoints = 0.5 * (table[1:] + table[:-1])
    quarter = 0.75 * table[1:] + 0.25 * table[:-1]
    return np.concatenate((table, midpoints, quarter, [table[0] - 50e6, table[0] - GRID, table[-1] + GRID,
                                                      table[-1] + 50e6]))


def check(table, target, falling):
    run = Counted(table)
    band, measured = tuning.nearest_band(run, target, falling=falling)
    assert band == scan(table, target), f"target {target / 1e9:.4f} GHz"
    assert list(measured) == run.runs
    assert all(measured[code] == table[code] for code in measured)
    return band, run.runs


@pytest.mark.parametrize("seed", range(20))
@pytest.mark.parametrize("falling", [True, False])
def test_search_chooses_as_the_scan(seed, falling):
    table = falling_table(seed)
    if not falling:
        table = table[::-1].copy()
    counts = []
    for target in targets_for(table):
        _, runs = check(table, target, falling)
        counts.append(len(runs))
    counts = np.array(counts)
    print(f"seed {seed}, {'falling' if falling else 'rising'}: {counts.size} targets, runs "
          f"{counts.min()} to {counts.max()}, mean {counts.mean():.2f}, against {BANDS} for the scan")
    assert counts.max() <= 5


@pytest.mark.parametrize("falling", [True, False])
def test_runs_are_four_unless_band_zero_is_a_candidate(falling):
    """Four runs leave the crossing between codes 0 and 1 undecided, so band 0 then runs too."""
    table = falling_table(3) if falling else falling_table(3)[::-1].copy()
    for target in targets_for(table):
        band, runs = check(table, target, falling)
        beyond_band_one = target > table[1] if falling else target <= table[1]
        assert len(runs) == (5 if beyond_band_one else 4), f"target {target / 1e9:.4f} GHz, runs {runs}"
        if beyond_band_one:
            assert runs == [8, 4, 2, 1, 0]


@pytest.mark.parametrize("falling", [True, False])
def test_targets_at_the_end_bands_and_outside_every_band(falling):
    table = falling_table(7) if falling else falling_table(7)[::-1].copy()
    top, bottom = max(table), min(table)
    cases = {
        "above every band": (top + 300e6, 0 if falling else BANDS - 1),
        "at the highest band": (top, 0 if falling else BANDS - 1),
        "at the lowest band": (bottom, BANDS - 1 if falling else 0),
        "below every band": (bottom - 300e6, BANDS - 1 if falling else 0),
    }
    for name, (target, expected) in cases.items():
        band, runs = check(table, target, falling)
        print(f"{name}: band {band} after {len(runs)} runs {runs}")
        assert band == expected


@pytest.mark.parametrize("falling", [True, False])
def test_a_tie_takes_the_lower_code_as_the_scan(falling):
    table = falling_table(11) if falling else falling_table(11)[::-1].copy()
    for low in range(BANDS - 1):
        target = 0.5 * (table[low] + table[low + 1])
        assert abs(table[low] - target) == abs(table[low + 1] - target)
        band, runs = check(table, target, falling)
        assert band == low, f"tie between bands {low} and {low + 1}"


def test_the_logics_trials_come_first():
    table = falling_table(5)
    run = Counted(table)
    tuning.nearest_band(run, table[5] - GRID, falling=True)
    print(f"trials {run.runs}")
    assert run.runs == [8, 4, 6, 5]


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_fitted_tables_of_every_corner(corner):
    """The oscillator tables of the model fit, each word's target from 3.12 to 3.28 GHz."""
    fitted = json.loads((ROOT / "tests" / "cases" / f"params_{corner}.json").read_text())["oscillator"]
    vmid = int(np.argmin(np.abs(np.array(fitted["levels"]) - 0.85)))
    table = [row[vmid] for row in fitted["frequency"]]
    counts = [len(check(table, target, True)[1]) for target in np.linspace(3.12e9, 3.28e9, 33)]
    print(f"{corner}: band 0 at vmid {table[0] / 1e9:.4f} GHz, band 1 {table[1] / 1e9:.4f} GHz; runs {counts}")
    assert max(counts) <= 5


def test_a_code_that_moves_the_wrong_way_fails():
    table = falling_table(2)
    print("the same table run with the code's effect taken the wrong way must fail")
    with pytest.raises(spice.SimulationError, match="strictly up"):
        tuning.nearest_band(Counted(table), 3.2e9, falling=False)


def test_two_bands_at_one_frequency_fail():
    table = falling_table(2)
    table[4] = table[8]
    with pytest.raises(spice.SimulationError, match="strictly down"):
        tuning.nearest_band(Counted(table), table[8] + GRID, falling=True)
