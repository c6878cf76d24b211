# Quadrature spacing and duty cycle of clock phases

from typing import NamedTuple

import numpy as np

from .edges import crossings

# Fewest whole cycles a phase must show inside the window
MIN_CYCLES = 8
# Largest spread of the phases' periods, and of one cycle about the mean period
PERIOD_SPREAD = 1e-3
CYCLE_SPREAD = 0.1


class Quadrature(NamedTuple):
    period: float
    spacing_deg: list
    duty_pct: list


def phase_edges(time, value, level, window):
    """Rising and falling crossings of `level` inside window = (begin, end)."""
    begin, end = window
    if not end > begin:
        raise ValueError(f"empty window {begin:.6e} .. {end:.6e} s")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[(rises >= begin) & (rises <= end)]
    falls = falls[(falls >= begin) & (falls <= end)]
    if rises.size < MIN_CYCLES + 1:
        raise ValueError(f"{rises.size} rising edges in the window, at least {MIN_CYCLES + 1} needed")
    return rises, falls


def mean_period(rises):
    """Mean period of one phase's rising edges; fails on a missing or extra edge."""
    cycles = np.diff(rises)
    period = (rises[-1] - rises[0]) / cycles.size
    worst = np.max(np.abs(cycles - period)) / period
    if worst > CYCLE_SPREAD:
        raise ValueError(f"a cycle is {worst * 100:.0f} % off the mean period: an edge is missing or extra")
    return period


def delay_to_next(starts, ends):
    """Mean time from each start to the first end after it, over the starts that have one."""
    following = np.searchsorted(ends, starts, side="right")
    kept = following < ends.size
    if np.count_nonzero(kept) < MIN_CYCLES:
        raise ValueError(f"only {np.count_nonzero(kept)} edge pairs in the window")
    return float(np.mean(ends[following[kept]] - starts[kept]))


def quadrature(time, phases, level, window):
    """Spacing of each phase to the next (the last to the first) and the duty of each.

    `phases` lists the phases' waveforms in their order of lag. Spacing is the mean time from
    a phase's rising crossing to the next one of the following phase, and duty the mean time
    from a rising crossing to the next falling one, both over the cycles inside the window and
    against the mean period of all phases there.
    """
    if len(phases) < 2:
        raise ValueError("at least two phases are needed")
    edges = [phase_edges(time, value, level, window) for value in phases]
    periods = np.array([mean_period(rises) for rises, _ in edges])
    period = float(np.mean(periods))
    spread = np.max(np.abs(periods - period)) / period
    if spread > PERIOD_SPREAD:
        raise ValueError(f"the phases' periods differ by {spread * 1e6:.0f} ppm")

    spacing = []
    for index, (rises, _) in enumerate(edges):
        following = edges[(index + 1) % len(edges)][0]
        spacing.append(360.0 * delay_to_next(rises, following) / period)
    duty = [100.0 * delay_to_next(rises, falls) / period for rises, falls in edges]
    return Quadrature(period, spacing, duty)
