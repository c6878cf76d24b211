# Frequency division and divider range

from typing import NamedTuple

import numpy as np

from .edges import crossings, frequency_by_regression


class Division(NamedTuple):
    followed: bool
    crossings: int
    expected: int
    ratio: float
    swing: float


def division(time, output, frequency, start, cycles, ratio=2, threshold=0.3, hysteresis=0.1, tolerance=1e-3):
    """Whether a differential output divides an input of `frequency` by `ratio`.

    The zero crossings of `output` (rises and falls, with `hysteresis`) are
    counted over `cycles` input cycles, in a window that begins a quarter of
    the expected output period after the first crossing at or after `start`,
    so that a true divider never has an edge near either end of it. The
    output follows when the count is exactly 2 * cycles / ratio, the output
    period fitted over the rises in the window is `ratio` input periods within
    `tolerance`, and every half cycle in the window reaches `threshold` (its
    peak of |output|, the smallest of which is returned as the swing).
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if not frequency > 0 or not np.isfinite(frequency):
        raise ValueError(f"input frequency must be positive, got {frequency}")
    if ratio < 1 or int(ratio) != ratio:
        raise ValueError(f"ratio must be a whole number of at least 1, got {ratio}")
    if cycles < 1 or int(cycles) != cycles or (2 * cycles) % ratio:
        raise ValueError(f"{cycles} input cycles do not hold a whole number of output half cycles at ratio {ratio}")
    if not threshold > 0 or hysteresis < 0 or hysteresis >= threshold:
        raise ValueError(f"need 0 <= hysteresis < threshold, got {hysteresis} and {threshold}")

    # Find every crossing, then the window
    rises = crossings(time, output, 0.0, "rise", hysteresis)
    falls = crossings(time, output, 0.0, "fall", hysteresis)
    edges = np.sort(np.concatenate((rises, falls)))
    period = 1.0 / frequency
    expected = int(2 * cycles // ratio)
    length = cycles * period
    if start < time[0] or start + length > time[-1]:
        raise ValueError(f"the run ({time[0]:.4g} to {time[-1]:.4g} s) does not hold {cycles} input cycles "
                         f"after {start:.4g} s")
    after = edges[edges >= start]
    if after.size == 0:
        return Division(False, 0, expected, float("nan"), _peak(time, output, start, start + length))
    # A late first edge is no divider output, and its window could run past the end
    begin = after[0] + ratio * period / 4
    end = begin + length
    if end > time[-1]:
        late = edges[(edges >= start) & (edges < start + length)]
        return Division(False, int(late.size), expected, float("nan"), _peak(time, output, start, start + length))

    # Count and time the output edges
    inside = edges[(edges >= begin) & (edges < end)]
    rising = rises[(rises >= begin) & (rises < end)]
    measured = float("nan")
    if rising.size >= 2:
        measured = frequency / frequency_by_regression(rising).frequency

    # Take the smallest peak over the whole half cycles
    if inside.size >= 2:
        swing = min(_peak(time, output, low, high) for low, high in zip(inside[:-1], inside[1:]))
    else:
        swing = _peak(time, output, begin, end)

    followed = bool(inside.size == expected and abs(measured / ratio - 1) <= tolerance and swing >= threshold)
    return Division(followed, int(inside.size), expected, measured, float(swing))


def _peak(time, value, begin, end):
    inside = (time >= begin) & (time <= end)
    if not np.any(inside):
        return float(np.max(np.abs(np.interp([begin, end], time, value))))
    return float(np.max(np.abs(value[inside])))
