# Edge times, frequency, TIE and settling

from typing import NamedTuple

import numpy as np


class FrequencyFit(NamedTuple):
    frequency: float
    residual: float


def crossings(time, value, level, edge="rise", hysteresis=0.0):
    """Times where `value` crosses `level` in the given direction.

    Each crossing is interpolated linearly between the two samples that
    bracket it. With hysteresis h > 0 an edge is counted only when the signal
    goes from below level - h/2 to above level + h/2 (the reverse for a fall),
    and its time is the last crossing of `level` on that way, so chatter
    inside the band gives one edge.
    """
    time, value = _vectors(time, value)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if hysteresis < 0:
        raise ValueError("hysteresis must be zero or positive")

    # Work on a rising signal throughout
    sign = 1.0 if edge == "rise" else -1.0
    signal = sign * (value - level)

    below, above = signal[:-1], signal[1:]
    segments = np.flatnonzero((below < 0) & (above >= 0))
    fraction = -below[segments] / (above[segments] - below[segments])
    times = time[segments] + fraction * (time[segments + 1] - time[segments])
    if hysteresis == 0:
        return times

    # Track the Schmitt state, carrying the last decided state across the band
    state = np.zeros(signal.size)
    state[signal <= -hysteresis / 2] = -1
    state[signal >= hysteresis / 2] = 1
    decided = np.flatnonzero(state)
    if decided.size < 2:
        return np.empty(0)
    states = state[decided]
    arrivals = decided[1:][(states[:-1] < 0) & (states[1:] > 0)]

    # Take the last level crossing before each arrival above the band
    last = np.searchsorted(segments, arrivals, side="left") - 1
    return times[last]


def frequency_by_regression(edge_times):
    """Least-squares fit of t_k = t0 + k*T, returned as (1/T, rms residual in s)."""
    edges = _edge_vector(edge_times, 2)
    index = np.arange(edges.size) - (edges.size - 1) / 2
    centred = edges - edges.mean()
    period = np.dot(index, centred) / np.dot(index, index)
    residual = centred - period * index
    return FrequencyFit(1.0 / period, float(np.sqrt(np.mean(residual ** 2))))


def tie(edge_times, period):
    """Time-interval error e_k = t_k - k*T - mean_j(t_j - j*T) against period T."""
    edges = _edge_vector(edge_times, 1)
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    error = (edges - edges[0]) - period * np.arange(edges.size)
    return error - error.mean()


def settle_time(edge_times, tie, start, band, final_window):
    """Time from `start` after which |tie - final| stays within `band` to the end.

    `final` is the mean of tie over `final_window`, either a (begin, end) pair
    of times or a length in seconds ending at the last edge. The instant is
    interpolated linearly between the last edge outside the band and the next
    one. The result is 0 when every edge after `start` is inside the band.
    """
    edges = _edge_vector(edge_times, 1)
    error = np.asarray(tie, dtype=float)
    if error.shape != edges.shape:
        raise ValueError(f"{edges.size} edge times but {error.size} tie values")
    if not np.all(np.isfinite(error)):
        raise ValueError("tie holds NaN or infinite values")
    if not band > 0:
        raise ValueError(f"band must be positive, got {band}")

    begin, end = _window(final_window, edges[-1])
    in_window = (edges >= begin) & (edges <= end)
    if not np.any(in_window):
        raise ValueError(f"no edges in the final window {begin:.6e} .. {end:.6e} s")
    deviation = np.abs(error - error[in_window].mean())

    after = np.flatnonzero(edges >= start)
    if after.size == 0:
        raise ValueError(f"no edges after start = {start:.6e} s")
    outside = after[deviation[after] > band]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == edges.size - 1:
        raise ValueError("never settled: the last edge is outside the band")

    # Interpolate the band crossing between the last outside edge and the next
    share = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
    instant = edges[last] + share * (edges[last + 1] - edges[last])
    return float(instant - start)


def freq_error_ppm(edge_times, target_period, window=None):
    """Frequency error (f/f_target - 1)*1e6 of the edges inside `window`.

    The frequency is fitted by regression over the edges with
    begin <= t <= end for window = (begin, end), or over all edges for None.
    """
    edges = _edge_vector(edge_times, 2)
    if not target_period > 0:
        raise ValueError(f"target period must be positive, got {target_period}")
    if window is not None:
        begin, end = window
        edges = edges[(edges >= begin) & (edges <= end)]
        if edges.size < 3:
            raise ValueError(f"{edges.size} edges in window {begin:.6e} .. {end:.6e} s, at least 3 needed")
    frequency = frequency_by_regression(edges).frequency
    return (frequency * target_period - 1.0) * 1e6


def _vectors(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError(f"time and value must be 1-D of one length, got {time.shape} and {value.shape}")
    if time.size < 2:
        raise ValueError("at least two samples are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def _edge_vector(edge_times, minimum):
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1:
        raise ValueError("edge times must be a 1-D sequence")
    if edges.size < minimum:
        raise ValueError(f"{edges.size} edges given, at least {minimum} needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edge times hold NaN or infinite values")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times are not strictly increasing")
    return edges


def _window(window, last_edge):
    if np.ndim(window) == 0:
        if not window > 0:
            raise ValueError(f"final window length must be positive, got {window}")
        return last_edge - window, last_edge
    begin, end = window
    if not end > begin:
        raise ValueError(f"empty final window {begin:.6e} .. {end:.6e} s")
    return begin, end
