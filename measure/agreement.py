# Phase-step agreement of model and transistors

import numpy as np


def step_response(edge_times, tie, step_at, step):
    """TIE after a reference step as a share of the step, zero before it.

    The level before the step is the mean TIE of the edges before `step_at`.
    Returns the edge times after the step and the normalised response.
    """
    edges = np.asarray(edge_times, dtype=float)
    error = np.asarray(tie, dtype=float)
    if edges.ndim != 1 or edges.shape != error.shape:
        raise ValueError(f"{edges.size} edge times but {error.size} TIE values")
    if not np.all(np.isfinite(edges)) or not np.all(np.isfinite(error)):
        raise ValueError("edge times or TIE hold NaN or infinite values")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times do not increase")
    if step == 0 or not np.isfinite(step):
        raise ValueError(f"step must be finite and non-zero, got {step}")
    before = edges < step_at
    after = ~before
    if before.sum() < 2 or after.sum() < 2:
        raise ValueError(f"{before.sum()} edges before and {after.sum()} after the step; at least 2 each needed")
    level = error[before].mean()
    return edges[after] - step_at, (error[after] - level) / step


def agreement_pct(time, response, model_time, model_response):
    """Largest difference of two normalised step responses, in percent of the step.

    The model's response is interpolated onto the transistor run's instants,
    which must lie inside the model's time span.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    model_time = np.asarray(model_time, dtype=float)
    model_response = np.asarray(model_response, dtype=float)
    if time.shape != response.shape or model_time.shape != model_response.shape:
        raise ValueError("each response needs as many instants as values")
    if time.size < 2 or model_time.size < 2:
        raise ValueError("each response needs at least two points")
    if not (np.all(np.isfinite(response)) and np.all(np.isfinite(model_response))):
        raise ValueError("a response holds NaN or infinite values")
    if np.any(np.diff(model_time) <= 0):
        raise ValueError("model instants do not increase")
    if time[0] < model_time[0] or time[-1] > model_time[-1]:
        raise ValueError(f"transistor instants {time[0]:.3e}..{time[-1]:.3e} s lie outside the model's "
                         f"{model_time[0]:.3e}..{model_time[-1]:.3e} s")
    predicted = np.interp(time, model_time, model_response)
    return float(np.max(np.abs(response - predicted)) * 100.0)


def tail_ppm(time, response, step, window):
    """Frequency error (ppm) that a normalised step response leaves over a window after the step.

    The response is the delay of the output's edges as a share of a reference delay of `step`
    seconds, so edges falling further behind read as a negative frequency error. The slope is
    fitted by regression over the points inside window = (begin, end), times from the step.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape:
        raise ValueError("the response needs as many instants as values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response))):
        raise ValueError("the response holds NaN or infinite values")
    if step == 0 or not np.isfinite(step):
        raise ValueError(f"step must be finite and non-zero, got {step}")
    begin, end = window
    if not begin < end or begin < time[0] or end > time[-1]:
        raise ValueError(f"window {begin:.3e}..{end:.3e} s does not lie inside the response's "
                         f"{time[0]:.3e}..{time[-1]:.3e} s")
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 3:
        raise ValueError(f"{inside.sum()} points in the window, at least 3 needed")
    slope = np.polyfit(time[inside], response[inside] * step, 1)[0]
    return float(-slope * 1e6)
