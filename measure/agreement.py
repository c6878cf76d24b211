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
