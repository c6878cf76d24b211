"""Linear loop: open-loop gain, crossover, margin and noise transfers"""
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

BOLTZMANN = 1.380649e-23


@dataclass
class Setting:
    """A lock point: pump current (A), local Kvco (Hz/V), total ratio and the filter."""
    ip: float
    kvco: float
    n: float
    filter: object
    step: object = None
    fref: float = 100e6
    loaded: bool = True


def poly(*coefficients):
    """Polynomial in s from its coefficients, highest power first."""
    return np.poly1d(coefficients)


def impedance(filter, loaded=True):
    """Z(s) = vtune / pump current of R1-C1 with C2 on vctrl and R3-C3 to vtune, as (numerator, denominator).

    With loaded=False, C3 does not load vctrl and the R3-C3 pole multiplies the R1-C1-C2
    impedance, as in the architecture's factored Z(s).
    """
    f = filter
    zero = poly(f.r1 * f.c1, 1)
    post = poly(f.r3 * f.c3, 1)
    s = poly(1, 0)
    if not loaded:
        return zero, s * (f.c1 + f.c2) * poly(f.r1 * f.c1 * f.c2 / (f.c1 + f.c2), 1) * post
    return zero, s * f.c2 * zero * post + s * f.c1 * post + s * f.c3 * zero


def tuning(kvco, step):
    """Kvco(s) in Hz/V, with the varactors' fast and slow step response."""
    if step is None:
        return poly(kvco), poly(1)
    fast, slow = poly(step.tau_fast, 1), poly(step.tau_slow, 1)
    share = step.slow_share
    return kvco * ((1 - share) * slow + share * fast), fast * slow


def open_loop(setting):
    """G(s) = Ip Kvco(s) Z(s) / (N s) with Kvco in Hz/V, as (numerator, denominator)."""
    z_num, z_den = impedance(setting.filter, setting.loaded)
    k_num, k_den = tuning(setting.kvco, setting.step)
    return setting.ip * k_num * z_num, setting.n * poly(1, 0) * k_den * z_den


def evaluate(rational, frequency):
    numerator, denominator = rational
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return numerator(s) / denominator(s)


def crossover(setting):
    """Unity-gain frequency (Hz) of G."""
    rational = open_loop(setting)
    return optimize.brentq(lambda f: abs(evaluate(rational, f)) - 1, 1e3, 1e9, xtol=1e-3)


def phase_margin(setting):
    """180 degrees plus the phase of G at crossover."""
    fc = crossover(setting)
    return 180 + np.degrees(np.angle(evaluate(open_loop(setting), fc)))


def closed_loop(setting):
    """T(s) = G / (1 + G), oscillator phase over N times reference phase."""
    numerator, denominator = open_loop(setting)
    return numerator, numerator + denominator


def step_response(setting, delay, times):
    """Delay (s) of the oscillator's edges after the reference is delayed by `delay` at t = 0."""
    numerator, denominator = closed_loop(setting)
    system = signal.lti(numerator.coeffs, denominator.coeffs)
    _, response = signal.step(system, T=times)
    return delay * response


# Noise transfers to the oscillator's phase (rad per unit of the source)

def filter_nodes(filter, frequency, currents):
    """vtune from a nodal solve of vctrl, the C1 node and vtune for the given current injections."""
    f = filter
    g1, g3 = 1 / f.r1, 1 / f.r3
    results = []
    for sk in np.atleast_1d(2j * np.pi * np.asarray(frequency, dtype=float)):
        admittance = np.array([
            [sk * f.c2 + g1 + g3, -g1, -g3],
            [-g1, g1 + sk * f.c1, 0],
            [-g3, 0, g3 + sk * f.c3],
        ])
        results.append(np.linalg.solve(admittance, np.asarray(currents, dtype=complex))[2])
    return np.array(results) if np.ndim(frequency) else results[0]


def _to_phase(setting, frequency, vtune_per_unit):
    """Oscillator phase from a disturbance on vtune, closed around the loop."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    k_num, k_den = tuning(setting.kvco, setting.step)
    forward = 2 * np.pi * k_num(s) / k_den(s) * vtune_per_unit / s
    return forward / (1 + evaluate(open_loop(setting), frequency))


def reference_transfer(setting, frequency):
    """Oscillator phase per reference (or divider output) phase, both in rad."""
    return setting.n * evaluate(closed_loop(setting), frequency)


def pump_transfer(setting, frequency):
    """Oscillator phase per ampere of pump current noise."""
    return _to_phase(setting, frequency, filter_nodes(setting.filter, frequency, (1, 0, 0)))


def resistor_transfers(setting, frequency):
    """Oscillator phase per volt of a noise source in series with R1 and with R3."""
    f = setting.filter
    r1 = filter_nodes(f, frequency, (1 / f.r1, -1 / f.r1, 0))
    r3 = filter_nodes(f, frequency, (1 / f.r3, 0, -1 / f.r3))
    return _to_phase(setting, frequency, r1), _to_phase(setting, frequency, r3)


def oscillator_transfer(setting, frequency):
    """Oscillator phase per free-running oscillator phase: the loop's high pass."""
    return 1 / (1 + evaluate(open_loop(setting), frequency))


def thermal(resistance, temperature):
    """4kTR in V^2/Hz."""
    return 4 * BOLTZMANN * (temperature + 273.15) * resistance
