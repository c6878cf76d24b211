# In-lock cycle count and correction ratio

from collections.abc import Mapping

import numpy as np


def count_error(vco_edges, div_edges, moduli, cycles=10, prescale=4):
    """Oscillator cycles in (div[0], div[cycles]] less prescale * sum(moduli).

    `moduli` holds the modulus loaded at each of the `cycles` divider edges.
    Both edge lists are rising-edge times, and the oscillator edges must
    reach past both ends of the counted span.
    """
    vco = _increasing(vco_edges, "oscillator edges")
    div = _increasing(div_edges, "divider edges")
    moduli = np.asarray(moduli)
    if cycles < 1:
        raise ValueError(f"cycles must be 1 or more, got {cycles}")
    if moduli.shape != (cycles,):
        raise ValueError(f"{moduli.size} moduli given for {cycles} divider cycles")
    if div.size < cycles + 1:
        raise ValueError(f"{div.size} divider edges, {cycles + 1} needed to bound {cycles} cycles")

    first, last = div[0], div[cycles]
    if vco.size == 0 or vco[0] > first or vco[-1] <= last:
        raise ValueError("oscillator edges do not cover the counted divider cycles")

    count = np.count_nonzero((vco > first) & (vco <= last))
    return int(count - prescale * int(moduli.sum()))


def filter_response(time, current, network, at):
    """vctrl at `at` for a piecewise-linear current into a filter at rest at time[0].

    The network is R1-C1 in series and C2 from vctrl to ground, R3 from
    vctrl to vtune and C3 from vtune to ground. With C dx/dt = -G x + e*i its
    impedance at vctrl is a sum of modes Z(s) = sum_m r_m / (s - lambda_m),
    one mode at lambda = 0 being 1/(s*(C1 + C2 + C3)). Each sample interval
    is integrated exactly for a current linear between the samples.
    """
    time, current = _aligned(time, current)
    if not time[0] < at <= time[-1]:
        raise ValueError(f"instant {at:.6e} s is outside the record {time[0]:.6e} .. {time[-1]:.6e} s")
    rates, residues = _modes(network)

    # End the record at the instant
    inside = time < at
    grid = np.append(time[inside], at)
    samples = np.append(current[inside], np.interp(at, time, current))
    step = np.diff(grid)

    # Integrate each interval and decay it to the instant
    z = rates[:, None] * step[None, :]
    decay = np.exp(rates[:, None] * (at - grid[None, 1:]))
    start, slope = samples[:-1], np.diff(samples)
    charge = step * (start * _phi1(z) + slope * _phi2(z))
    return float(np.sum(residues[:, None] * decay * charge))


def correction_ratio(time, v_early, v_late, i_early, i_late, network, at, min_response=1e-5):
    """(v_early - v_late)(at) over the filter's response to (i_early - i_late) at `at`.

    Currents are the pump's output into vctrl, positive into the filter, and
    both runs must share one time grid (see `common_grid`) and start from one
    state at time[0]. Raises when the predicted response is below
    `min_response` volts.
    """
    time, v_early, v_late, i_early, i_late = _aligned(time, v_early, v_late, i_early, i_late)
    measured = np.interp(at, time, v_early - v_late)
    predicted = filter_response(time, i_early - i_late, network, at)
    if abs(predicted) < min_response:
        raise ValueError(f"predicted response {predicted:.3e} V is too small to divide by")
    return float(measured / predicted)


def common_grid(early, late):
    """Put two runs (dicts with `time` and the same vectors) on the union of their time points.

    Linear interpolation on the union keeps each run's own samples, so the
    piecewise-linear waveforms are unchanged.
    """
    if set(early) != set(late) or "time" not in early:
        raise ValueError("both runs need `time` and the same vectors")
    time = np.union1d(early["time"], late["time"])
    resampled = []
    for run in (early, late):
        resampled.append({name: np.interp(time, run["time"], values)
                          for name, values in run.items() if name != "time"})
    return time, resampled[0], resampled[1]


def _modes(network):
    """Decay rates lambda_m and residues r_m of the impedance at vctrl."""
    values = {}
    for name in ("R1", "C1", "C2", "R3", "C3"):
        value = network[name] if isinstance(network, Mapping) else getattr(network, name)
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"network {name} must be positive, got {value}")
        values[name] = float(value)

    # Order the nodes as vctrl, the R1-C1 junction, vtune
    capacitance = np.array([values["C2"], values["C1"], values["C3"]])
    g1, g3 = 1.0 / values["R1"], 1.0 / values["R3"]
    conductance = np.array([[g1 + g3, -g1, -g3],
                            [-g1, g1, 0.0],
                            [-g3, 0.0, g3]])

    # Symmetrize with C^-1/2 so the modes come from eigh
    scale = 1.0 / np.sqrt(capacitance)
    symmetric = scale[:, None] * conductance * scale[None, :]
    eigenvalues, vectors = np.linalg.eigh(symmetric)

    # Clip the charge mode to 0, because eigh returns it as a tiny value of either sign
    rates = -np.clip(eigenvalues, 0.0, None)
    residues = vectors[0, :] ** 2 / capacitance[0]
    return rates, residues


def _phi1(z):
    """(e^z - 1) / z, with its series near 0."""
    small = np.abs(z) < 1e-4
    safe = np.where(small, 1.0, z)
    return np.where(small, 1.0 + z / 2 + z * z / 6, np.expm1(safe) / safe)


def _phi2(z):
    """(e^z - 1 - z) / z^2, with its series near 0."""
    small = np.abs(z) < 1e-3
    safe = np.where(small, 1.0, z)
    return np.where(small, 0.5 + z / 6 + z * z / 24, (np.expm1(safe) - safe) / (safe * safe))


def _increasing(edges, label):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{label} must be a 1-D sequence")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{label} hold NaN or infinite values")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{label} are not strictly increasing")
    return edges


def _aligned(time, *vectors):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(vector, dtype=float) for vector in vectors]
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be 1-D with two samples or more")
    for array in arrays:
        if array.shape != time.shape:
            raise ValueError(f"misaligned inputs: {array.shape} samples against {time.shape} time points")
    for array in (time, *arrays):
        if not np.all(np.isfinite(array)):
            raise ValueError("inputs hold NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return (time, *arrays)


def pump_output(run, devices):
    """Current into vctrl from the pump's output devices, each listed with the sign of its [id].

    `devices` maps a saved drain-current vector to +1 where a positive [id] flows into vctrl
    (a PMOS switch) or -1 where it flows out (an NMOS sink).
    """
    if not devices:
        raise ValueError("no pump output devices given")
    total = None
    for name, sign in devices.items():
        if sign not in (1, -1):
            raise ValueError(f"{name}: sign must be +1 or -1, got {sign}")
        if name not in run:
            raise ValueError(f"{name}: not in the run")
        values = sign * np.asarray(run[name], dtype=float)
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name}: holds values that are not finite")
        total = values if total is None else total + values
    return total
