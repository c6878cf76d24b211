# Tracking integrator measurements

from typing import NamedTuple

import numpy as np

from .edges import _vectors, crossings


class Line(NamedTuple):
    slope: float
    value: float
    residual: float


class Step(NamedTuple):
    step: float
    before: Line
    after: Line


class End(NamedTuple):
    value: float
    end_slope: float
    peak_slope: float


def window_means(time, value, windows):
    """Mean of `value` over each (start, stop) window, by the trapezoid rule."""
    time, value = _vectors(time, value)
    means = []
    for start, stop in windows:
        inside = _inside(time, start, stop, 2)
        means.append(float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])))
    return np.array(means)


def transconductance(difference, current, span=0.02):
    """Secant gm over +-span of input difference and the difference at zero output current.

    `difference` is vctrl - vmid at each held step, `current` the output current then (positive
    into vtrack). The currents at -span and +span and the zero of the current are interpolated
    linearly between steps, so the staircase must reach past +-span and its current must be
    monotonic.
    """
    difference = np.asarray(difference, dtype=float)
    current = np.asarray(current, dtype=float)
    if difference.ndim != 1 or difference.shape != current.shape or difference.size < 3:
        raise ValueError("a staircase needs three steps or more, one current each")
    if not np.all(np.isfinite(difference)) or not np.all(np.isfinite(current)):
        raise ValueError("the staircase holds NaN or infinite values")
    if not span > 0:
        raise ValueError(f"span must be positive, got {span}")

    # Order the staircase and require a monotonic response
    order = np.argsort(difference)
    difference, current = difference[order], current[order]
    if np.any(np.diff(difference) <= 0):
        raise ValueError("two steps hold the same input difference")
    rises = np.diff(current)
    if not (np.all(rises > 0) or np.all(rises < 0)):
        raise ValueError("the output current is not monotonic over the staircase")

    # Take the secant across the span
    if difference[0] > -span or difference[-1] < span:
        raise ValueError(f"the staircase ({difference[0] * 1e3:.2f} to {difference[-1] * 1e3:.2f} mV) "
                         f"does not reach +-{span * 1e3:g} mV")
    gm = (np.interp(span, difference, current) - np.interp(-span, difference, current)) / (2 * span)

    # Interpolate the zero of the current
    if np.all(current > 0) or np.all(current < 0):
        raise ValueError("the output current does not cross zero inside the staircase")
    above = int(np.flatnonzero(np.sign(current[1:]) != np.sign(current[:-1]))[0])
    fraction = current[above] / (current[above] - current[above + 1])
    offset = difference[above] + fraction * (difference[above + 1] - difference[above])
    return float(gm), float(offset)


def fit_line(time, value, start, stop, at):
    """Least-squares line over a window, returned as slope, its value at `at` and rms residual."""
    time, value = _vectors(time, value)
    inside = _inside(time, start, stop, 3)
    centred = time[inside] - at
    slope, intercept = np.polyfit(centred, value[inside], 1)
    residual = value[inside] - (slope * centred + intercept)
    return Line(float(slope), float(intercept), float(np.sqrt(np.mean(residual ** 2))))


def line_step(time, value, edge, before, after):
    """Step of `value` at `edge`: the line fitted after it less the line fitted before, both taken at the edge.

    `before` and `after` are (start, stop) windows, which must lie on their own side of the edge.
    """
    if not before[0] < before[1] <= edge <= after[0] < after[1]:
        raise ValueError(f"windows {before} and {after} do not lie before and after the edge at {edge:g} s")
    first = fit_line(time, value, before[0], before[1], edge)
    second = fit_line(time, value, after[0], after[1], edge)
    return Step(second.value - first.value, first, second)


def worst(values):
    """The value of largest magnitude; the first one on a tie."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError(f"no finite values to choose from: {values}")
    return max(values, key=abs)


def flag_levels(time, flag, tracked, threshold, start, stop, edge):
    """Values of `tracked` at each `edge` ('rise' or 'fall') of a logic `flag` through `threshold` in a window."""
    time, flag = _vectors(time, flag)
    _, tracked = _vectors(time, tracked)
    if start >= stop or start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run")
    edges = crossings(time, flag, threshold, edge)
    edges = edges[(edges >= start) & (edges < stop)]
    return np.interp(edges, time, tracked)


def settled_end(time, value, start, stop, tail):
    """Value at the end of a drive window, the slope over its last `tail` seconds and the steepest slope in it.

    The slopes are least-squares fits over `tail`-long stretches, so sample noise does not count.
    """
    time, value = _vectors(time, value)
    if not 0 < tail <= (stop - start) / 2:
        raise ValueError(f"tail {tail:g} s must be positive and at most half of the window")
    inside = _inside(time, start, stop, 3)
    end = fit_line(time, value, stop - tail, stop, stop)
    peak = 0.0
    for begin in np.arange(start, stop - tail * (1 - 1e-9), tail / 2):
        peak = max(peak, abs(fit_line(time, value, begin, begin + tail, begin).slope))
    return End(float(value[inside][-1]), end.slope, peak)


def average_power(time, supply, current, start, stop):
    """Mean of supply times current over a window; current drawn from the supply counts positive."""
    time, supply = _vectors(time, supply)
    _, current = _vectors(time, current)
    return float(window_means(time, supply * current, [(start, stop)])[0])


def _inside(time, start, stop, least):
    if not start < stop:
        raise ValueError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < least:
        raise ValueError(f"window {start:g} to {stop:g} s holds fewer than {least} points")
    return inside
