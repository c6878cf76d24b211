"""Loop model parameters from block measurements"""
import numpy as np
from scipy.optimize import least_squares

from measure import crossings
from model.params import Filter, Step

# Tuning step: cycles before the step and at its end that set its start and final frequency
STEP_BEFORE = 10e-9
STEP_FINAL = 30e-9
# A slow share below this is not told apart from the fit's noise and is dropped
SLOW_SHARE_FLOOR = 0.01

# Filter impedance: the fit must reproduce |Z| within this fraction over the sweep
FILTER_TOLERANCE = 0.02
FILTER_GUESS = {"r1": 16.7e3, "c1": 123e-12, "c2": 4.7e-12, "r3": 10e3, "c3": 1.33e-12}


class FitError(ValueError):
    pass


# Oscillator

def cycle_frequencies(time, difference):
    """Mid-times and frequencies of every oscillator cycle."""
    edges = crossings(time, difference, 0.0, "rise")
    if edges.size < 3:
        raise FitError(f"only {edges.size} oscillator edges")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def step_response(times, frequencies, step_at):
    """Fraction of the final frequency step against time after the step."""
    before = (times > step_at - STEP_BEFORE) & (times < step_at)
    final = times > times[-1] - STEP_FINAL
    if np.count_nonzero(before) < 10 or np.count_nonzero(final) < 10:
        raise FitError("too few cycles before the step or at its end")
    start, end = np.mean(frequencies[before]), np.mean(frequencies[final])
    if abs(end - start) < 1e-4 * start:
        raise FitError(f"the step moved the oscillator by only {end - start:.3g} Hz")
    after = times > step_at
    return times[after] - step_at, (frequencies[after] - start) / (end - start), end - start


def fit_step(elapsed, fraction):
    """Fast and slow first-order parts of a normalised step: Step(tau_fast, tau_slow, slow_share)."""
    if elapsed.size < 20 or not np.all(np.isfinite(fraction)):
        raise FitError("step response too short or not finite")

    def model(x, shares):
        fast, slow, share = np.exp(x[0]), np.exp(x[1]), shares
        return 1 - (1 - share) * np.exp(-elapsed / fast) - share * np.exp(-elapsed / slow)

    single = least_squares(lambda x: model([x[0], x[0] + 1.0], 0.0) - fraction, [np.log(1e-9)])
    double = least_squares(lambda x: model(x[:2], x[2]) - fraction, [single.x[0], np.log(30e-9), 0.1],
                           bounds=([np.log(1e-12), np.log(1e-12), -1.0], [np.log(1e-6), np.log(1e-6), 1.0]))
    fast, slow, share = np.exp(double.x[0]), np.exp(double.x[1]), double.x[2]
    if fast > slow:
        fast, slow, share = slow, fast, 1 - share
    if abs(share) < SLOW_SHARE_FLOOR or double.cost > 0.9 * single.cost:
        fast = float(np.exp(single.x[0]))
        return Step(tau_fast=fast, tau_slow=10 * fast, slow_share=0.0)
    return Step(tau_fast=float(fast), tau_slow=float(slow), slow_share=float(share))


# Charge pump

def pump_currents(currents, code, level):
    """UP, DN and bleed of one code at one vctrl from the currents into the pump's vctrl pin.

    The bleed sinks in every enabled state, UP sources against it and DN sinks beside it.
    """
    idle = currents[(code, "idle", level)]
    return {"bleed": idle, "up": idle - currents[(code, "up", level)], "down": currents[(code, "down", level)] - idle}


# Phase detector

def pulse_widths(time, value, level):
    """Widths of the complete high pulses of a waveform at a level."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


# Loop filter

def impedance(frequency, r1, c1, c2, r3, c3):
    """Impedance of the filter network at vctrl, vtune open."""
    s = 2j * np.pi * np.asarray(frequency)
    admittance = 1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / (r3 + 1 / (s * c3))
    return 1 / admittance


def fit_filter(frequency, measured):
    """R1, C1, C2, R3 and C3 from a complex impedance; fails unless |Z| is met within FILTER_TOLERANCE."""
    frequency, measured = np.asarray(frequency), np.asarray(measured)
    if frequency.size < 10 or not np.all(np.isfinite(measured)):
        raise FitError("impedance sweep too short or not finite")
    names = list(FILTER_GUESS)

    def residual(x):
        error = impedance(frequency, *np.exp(x)) / measured - 1
        return np.concatenate([error.real, error.imag])

    best = None
    for scale in (0.5, 1.0, 2.0):
        start = np.log([FILTER_GUESS[name] * (scale if name.startswith("c") else 1 / scale) for name in names])
        found = least_squares(residual, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
        if best is None or found.cost < best.cost:
            best = found
    values = dict(zip(names, np.exp(best.x)))
    error = np.max(np.abs(np.abs(impedance(frequency, *values.values())) / np.abs(measured) - 1))
    if error > FILTER_TOLERANCE:
        raise FitError(f"filter fit misses |Z| by {error * 100:.2f} % (limit {FILTER_TOLERANCE * 100:.0f} %)")
    return Filter(**{name: float(value) for name, value in values.items()}), float(error)


# Dividers

def edge_delays(time, clock, output, level, period):
    """Delay of each output rising edge after the last clock rising edge before it.

    Fails when a delay comes within a tenth of a clock period of either end, because the
    clock edge that made the output edge would then be ambiguous.
    """
    clock_edges = crossings(time, clock, level, "rise")
    output_edges = crossings(time, output, level, "rise")
    output_edges = output_edges[output_edges > clock_edges[0]] if clock_edges.size else output_edges
    if clock_edges.size < 2 or output_edges.size < 2:
        raise FitError(f"{clock_edges.size} clock and {output_edges.size} output edges")
    before = clock_edges[np.searchsorted(clock_edges, output_edges) - 1]
    delays = output_edges - before
    if np.any(delays < 0.1 * period) or np.any(delays > 0.9 * period):
        raise FitError(f"output edges {np.round(delays * 1e12, 1)} ps after the clock: which edge is ambiguous")
    return output_edges, delays
