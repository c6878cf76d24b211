"""Noise sources of the jitter estimate"""
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
NOTE = ("estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so these "
        "figures combine simulated sensitivities with device noise from .noise at frozen bias points")

# Lock point and offsets
TARGET = 3.21e9
OFFSETS = np.logspace(3, 8, 26)

ISF_HARMONICS = 3
# Largest allowed difference between the two kick sizes, as a share of the ISF's rms
LINEARITY = 0.1

# Pump switch states in lock, in the order they follow the reference edge
PUMP_STATES = ("up", "both", "off")

# Offsets where a device carries less than this share of both a state's output noise and its
# own largest output noise do not decide which gate line carries its noise
OWNER_SHARE = 0.01
# Largest ratio, either way, between a device's noise through its line and its own output noise
OWNER_TOLERANCE = 1.25
# Largest error of the lines' and devices' parts against a state's .noise total
DECOMPOSITION_TOLERANCE = 0.05


class NoiseError(RuntimeError):
    pass


@dataclass
class NoiseSources:
    corner: str
    source: str
    band: int
    vtune: float
    trim: int
    frequency: float
    offsets: list
    oscillator: list
    oscillator_white: list
    oscillator_low: list
    oscillator_gate: list
    isf_phases: list
    isf_small: list
    isf_large: list
    isf_coefficients: list
    pump: list
    pump_on_share: dict
    divider_jitter_s: float
    buffer_jitter_s: float
    pump_contributors: dict = field(default_factory=dict)
    cpu_s: dict = field(default_factory=dict)
    note: str = NOTE

    def oscillator_dbc(self, offset):
        """Free-running L(df) of the oscillator in dBc/Hz, log-interpolated."""
        return float(np.interp(np.log10(offset), np.log10(self.offsets), self.oscillator))

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        return cls(**json.loads(Path(path).read_text()))


# Impulse sensitivity

def cycle_means(time_axis, value, edge_times):
    """Mean of a node over each period between successive edges."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time_axis) * 0.5 * (value[1:] + value[:-1]))))
    return np.diff(np.interp(edge_times, time_axis, integral)) / np.diff(edge_times)


def isf_samples(reference_edges, kicked_edges, kick_times, charge, frequency):
    """Phase of each kick in the cycle and its phase shift per charge (rad/C).

    Phase 0 is the rising zero crossing of the differential tank voltage. A kick
    that advances the oscillator moves its edges earlier and has a positive shift.
    """
    reference_edges = np.asarray(reference_edges, float)
    kicked_edges = np.asarray(kicked_edges, float)
    kick_times = np.asarray(kick_times, float)
    period = 1 / frequency
    if charge == 0:
        raise NoiseError("kick charge is zero")
    if reference_edges.size < 8 or kicked_edges.size < 8:
        raise NoiseError("too few oscillator edges")
    if kicked_edges.size != reference_edges.size:
        raise NoiseError(f"{kicked_edges.size} kicked edges against {reference_edges.size} reference edges")
    delay = kicked_edges - reference_edges
    if np.max(np.abs(delay)) > period / 4:
        raise NoiseError(f"kicked run moved by {np.max(np.abs(delay)) * 1e12:.2f} ps, past a quarter cycle")

    # Take the delay just before each kick and at the end
    marks = np.append(kick_times, reference_edges[-1] + 1e-15)
    before = []
    for mark in marks:
        inside = np.flatnonzero(reference_edges < mark - 0.1 * period)
        if inside.size < 2:
            raise NoiseError(f"no settled edge before {mark * 1e9:.3f} ns")
        before.append(np.mean(delay[inside[-2:]]))
    shift = -2 * np.pi * frequency * np.diff(before)

    # Place each kick in its cycle
    last = np.searchsorted(kicked_edges, kick_times) - 1
    if np.any(last < 0):
        raise NoiseError("a kick comes before the first edge")
    phases = 2 * np.pi * (kick_times - kicked_edges[last]) / period
    return np.mod(phases, 2 * np.pi), shift / charge


def fit_isf(phases, values, harmonics=ISF_HARMONICS):
    """Fourier coefficients [c0, a1, b1, a2, b2, ...] of the ISF from scattered samples."""
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    if phases.size < 2 * harmonics + 4:
        raise NoiseError(f"{phases.size} ISF samples for {harmonics} harmonics")
    gaps = np.diff(np.sort(np.append(phases, phases.min() + 2 * np.pi)))
    if gaps.max() > 2 * np.pi / 5:
        raise NoiseError(f"kick phases leave a gap of {gaps.max() / (2 * np.pi):.2f} cycle")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def isf_value(coefficients, phases):
    phases = np.asarray(phases, float)
    result = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * order - 1] * np.cos(order * phases)
        result += coefficients[2 * order] * np.sin(order * phases)
    return result


def isf_rms(coefficients):
    return float(math.sqrt(coefficients[0] ** 2 + 0.5 * np.sum(np.square(coefficients[1:]))))


def check_isf_sign(coefficients):
    """Require a positive charge at the rising zero crossing of outp to advance the phase.

    A kick of the wrong sign, or reference and kicked runs swapped, flips the
    fundamental and fails here.
    """
    cosine, sine = coefficients[1], coefficients[2]
    if cosine <= 0 or cosine < 0.5 * math.hypot(cosine, sine):
        raise NoiseError(f"ISF fundamental at {math.degrees(math.atan2(sine, cosine)):.0f} deg from the rising "
                         "crossing, expected near 0: kick sign or reference and kicked runs swapped")


def check_linearity(small, large):
    """The two kick sizes must give the same ISF."""
    small, large = np.asarray(small), np.asarray(large)
    spread = np.sqrt(np.mean((large - small) ** 2)) / np.sqrt(np.mean(small ** 2))
    if spread > LINEARITY:
        raise NoiseError(f"kicks of one and two units differ by {spread:.1%} of the ISF rms, not linear")
    return float(spread)


# Phase noise

def phase_noise(offsets, white, low_frequency, low_density, gate_frequency, gate_density, kvco):
    """L(df) in dBc/Hz and its three parts, from the cycle-averaged sources.

    white is the mean over the cycle of the ISF-weighted noise at the tank frequency,
    ((rad/s)^2/Hz); low_density the upconverted low-frequency part on low_frequency,
    in the same unit; gate_density the varactor gate noise (V^2/Hz), turned into
    frequency noise by kvco (Hz/V).
    """
    offsets = np.asarray(offsets, float)
    omega = 2 * np.pi * offsets
    white_part = white / (2 * omega ** 2) * np.ones_like(offsets)
    low_part = log_interp(offsets, low_frequency, low_density) / (2 * omega ** 2)
    gate_part = kvco ** 2 * log_interp(offsets, gate_frequency, gate_density) / (2 * offsets ** 2)
    total = white_part + low_part + gate_part
    return 10 * np.log10(total), white_part, low_part, gate_part


def upconverted(weights_p, weights_n, into_p, into_n, into_both):
    """Low-frequency noise that the cycle average of the ISF turns into phase noise.

    weights_* are the ISF of outp and outn at each phase (rad/C); into_* the
    PSDs (A^2/Hz) of each device's noise current into outp, into outn and into
    both, shaped (phase, device, frequency). Only the signed cycle average of a
    device's weighted current upconverts. .noise gives magnitudes, so the sign
    between the two nodes comes from the sum, and each device's current into its
    main node is taken to keep its sign over the cycle. Returns (rad/s)^2/Hz.
    """
    into_p, into_n, into_both = (np.asarray(array, float) for array in (into_p, into_n, into_both))
    weights_p = np.asarray(weights_p, float)[:, None, None]
    weights_n = np.asarray(weights_n, float)[:, None, None]
    relative = np.where(into_both - into_p - into_n < 0, -1.0, 1.0)
    to_p, to_n = np.sqrt(into_p), np.sqrt(into_n)
    main_is_p = np.mean(into_p, axis=0) >= np.mean(into_n, axis=0)
    current_p = np.where(main_is_p, to_p, relative * to_p)
    current_n = np.where(main_is_p, relative * to_n, to_n)
    average = np.mean(weights_p * current_p + weights_n * current_n, axis=0)
    return np.sum(average ** 2, axis=0)


def log_interp(x, xp, fp):
    xp, fp = np.asarray(xp, float), np.asarray(fp, float)
    if np.any(x < xp[0] * 0.999) or np.any(x > xp[-1] * 1.001):
        raise NoiseError(f"offsets outside the simulated {xp[0]:g}..{xp[-1]:g} Hz")
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(np.maximum(fp, 1e-300))))


# Pump duty and edges

def pump_on_share(up, bleed, reset_delay, fref):
    """Share of the reference period in each switch state, in lock with the bleed."""
    up_only = bleed / up
    both = reset_delay * fref
    if up_only + both >= 1:
        raise NoiseError("pump on for the whole reference period")
    return {"up": up_only, "both": both, "off": 1 - up_only - both}


def edge_jitter(density, current, transition):
    """rms timing error of an edge: the noise charge over its transition, over the charging current.

    density is the one-sided current noise (A^2/Hz) into the held output, white
    over the transition; current the output current at that instant.
    """
    if current == 0 or transition <= 0:
        raise NoiseError("edge without current or transition")
    return math.sqrt(density * transition / 2) / abs(current)


def lock_point(params, target=TARGET):
    """Band, vtune, local Kvco and trim code at the target, as the calibration chooses them."""
    from model import calibration

    # Calibrate on the fitted table's counts
    total = target / params.fref / 4
    nint = int(total)
    frac = int(round((total - nint) * (1 << 20)))
    oscillator = params.oscillator

    def counts(band, level):
        return calibration.ideal_count(oscillator.band_frequency(band, params.taps[level]), params.fref)
    result = calibration.calibrate(counts, nint, frac)
    row = oscillator.frequency[result.band]
    if result.cal_fail or not row[0] <= target <= row[-1]:
        raise NoiseError(f"no band holds {target / 1e9:.3f} GHz")
    vtune = float(np.interp(target, row, oscillator.levels))
    return result.band, vtune, oscillator.slope(result.band, vtune), result.trim


# Pump noise through its switch states

@dataclass
class PumpState:
    """One switch state's .noise and AC runs, all on one frequency axis.

    output holds each device's (total, flicker) PSD into the output (A^2/Hz) and total the
    state's .noise total; lines holds, for each gate line, each device's (total, flicker) PSD
    on the line (V^2/Hz); transfer holds each line's complex transfer from its voltage to the
    output current (A/V).
    """
    frequency: np.ndarray
    total: np.ndarray
    output: dict
    lines: dict
    transfer: dict


def state_coefficients(shares, harmonics):
    """Fourier coefficients 0..harmonics of each switch state's indicator over one reference period."""
    order = np.arange(1, harmonics + 1)
    start = 0.0
    coefficients = {}
    for state in PUMP_STATES:
        width = shares[state]
        if not 0 <= width <= 1:
            raise NoiseError(f"share {width} of state {state} outside 0..1")
        end = start + width
        folded = (np.exp(-2j * np.pi * order * start) - np.exp(-2j * np.pi * order * end)) / (2j * np.pi * order)
        coefficients[state] = np.concatenate(([width], folded))
        start = end
    if abs(start - 1) > 1e-9:
        raise NoiseError(f"switch state shares sum to {start}, not 1")
    return coefficients


def complex_interp(x, xp, fp):
    """Complex values at x, interpolated in log frequency."""
    xp = np.asarray(xp, float)
    if np.any(np.asarray(x) < xp[0] * 0.999) or np.any(np.asarray(x) > xp[-1] * 1.001):
        raise NoiseError(f"frequencies outside the simulated {xp[0]:g}..{xp[-1]:g} Hz")
    fp = np.asarray(fp, complex)
    return np.interp(np.log(x), np.log(xp), fp.real) + 1j * np.interp(np.log(x), np.log(xp), fp.imag)


def switched_line(shares, frequency, transfer, density, fref, offsets=OFFSETS):
    """Output current PSD at the offsets from one gate line's noise voltage through every switch state.

    The line's noise is one voltage that every state turns into current through its own
    transfer, so at the offset the states' transfers add with their signs and duties before
    they are squared. Line noise near each harmonic of fref folds down through that harmonic
    of the switching. Past the sweep's last harmonic the transfers and the density are held at
    their last values, and Parseval's sum of the switching gives the rest.
    """
    frequency = np.asarray(frequency, float)
    harmonics = int(frequency[-1] / fref * (1 + 1e-9))
    if harmonics < 1:
        raise NoiseError(f"the sweep ends at {frequency[-1]:g} Hz, below the reference frequency")
    coefficients = state_coefficients(shares, harmonics)

    # Add the states' transfers at the offset
    coherent = sum(shares[state] * complex_interp(offsets, frequency, transfer[state]) for state in PUMP_STATES)
    result = np.abs(coherent) ** 2 * log_interp(offsets, frequency, density)

    # Fold the harmonics down
    points = fref * np.arange(1, harmonics + 1)
    held = {state: complex_interp(points, frequency, transfer[state]) for state in PUMP_STATES}
    folded = sum(np.conj(coefficients[state][1:]) * held[state] for state in PUMP_STATES)
    at_harmonics = log_interp(points, frequency, density)
    result = result + 2 * np.sum(np.abs(folded) ** 2 * at_harmonics)

    # Add the switching's power past the last harmonic
    last = {state: held[state][-1] for state in PUMP_STATES}
    inside = abs(sum(shares[state] * last[state] for state in PUMP_STATES)) ** 2
    for sign in (1, -1):
        parts = sum((coefficients[state][1:] if sign > 0 else np.conj(coefficients[state][1:])) * np.conj(last[state])
                    for state in PUMP_STATES)
        inside += np.sum(np.abs(parts) ** 2)
    beyond = sum(shares[state] * abs(last[state]) ** 2 for state in PUMP_STATES) - inside
    return result + max(beyond, 0.0) * at_harmonics[-1]


def switched_cell(shares, flicker, white):
    """Slow and white output PSD of a switched cell's own noise, from its output PSD in each state.

    Slow noise holds its value over a reference period, so the states' amplitudes add with
    their duties before they are squared, which weights a cell that is on in one state by
    its duty squared. White noise is new in every state and adds in power, by duty. .noise
    gives no sign, so a cell's own noise is taken to reach the output with one sign in each
    state that passes it.
    """
    slow = sum(shares[state] * np.sqrt(np.asarray(flicker[state], float)) for state in PUMP_STATES) ** 2
    fast = sum(shares[state] * np.asarray(white[state], float) for state in PUMP_STATES)
    return slow, fast


def coherence(shares, transfers):
    """Duty-weighted sum of a line's transfers against their rms, at one frequency (0 cancels, 1 adds)."""
    coherent = abs(sum(shares[state] * transfers[state] for state in PUMP_STATES))
    rms = math.sqrt(sum(shares[state] * abs(transfers[state]) ** 2 for state in PUMP_STATES))
    if rms == 0:
        raise NoiseError("a line without any transfer to the output")
    return coherent / rms


def _checked_states(states):
    if set(states) != set(PUMP_STATES):
        raise NoiseError(f"pump states {sorted(states)}, expected {sorted(PUMP_STATES)}")
    first = states[PUMP_STATES[0]]
    for name, state in states.items():
        if not np.array_equal(state.frequency, first.frequency):
            raise NoiseError(f"state {name} is on another frequency axis")
        if set(state.output) != set(first.output) or set(state.lines) != set(first.lines):
            raise NoiseError(f"state {name} has other devices or lines")
        for line, devices in state.lines.items():
            if set(devices) != set(state.output):
                raise NoiseError(f"state {name}: the devices on line {line} differ from those at the output")
    return first


def line_owners(states, top):
    """The gate line that carries each device's noise to the output, or None where a device reaches it otherwise.

    A device belongs to a line when its noise on the line through the line's transfer matches
    its own output noise within OWNER_TOLERANCE in every state and at every frequency up to
    top where the device carries at least OWNER_SHARE of the state's output noise or of its
    own largest output noise. The second share lets the many small devices of a reference
    join its line, and the first keeps a state that hardly passes a device from deciding.
    """
    first = _checked_states(states)
    inside = first.frequency <= top
    owners = {}
    for device in first.output:
        largest = max(float(np.max(state.output[device][0][inside])) for state in states.values())
        best, best_error = None, math.log(OWNER_TOLERANCE)
        for line in first.lines:
            worst, used = 0.0, False
            for state in states.values():
                own = state.output[device][0]
                matters = inside & (own > 0) & (own >= OWNER_SHARE * np.minimum(state.total, largest))
                if not matters.any():
                    continue
                used = True
                through = np.abs(state.transfer[line][matters]) ** 2 * state.lines[line][device][0][matters]
                if np.any(through <= 0):
                    worst = math.inf
                    break
                worst = max(worst, float(np.max(np.abs(np.log(through / own[matters])))))
            if used and worst <= best_error:
                best, best_error = line, worst
        owners[device] = best
    return owners


def decomposition_error(state, owners, top):
    """Largest relative error up to top of the lines' parts and the other devices' own parts against the .noise total."""
    parts = np.zeros_like(state.total)
    for device, line in owners.items():
        if line is None:
            parts = parts + state.output[device][0]
        else:
            parts = parts + np.abs(state.transfer[line]) ** 2 * state.lines[line][device][0]
    inside = state.frequency <= top
    if not inside.any() or np.any(state.total[inside] <= 0):
        raise NoiseError("no positive .noise total to compare with")
    return float(np.max(np.abs(parts[inside] / state.total[inside] - 1)))


def pump_noise(shares, states, fref, offsets=OFFSETS, tolerance=DECOMPOSITION_TOLERANCE):
    """Each device's flicker and thermal output PSD at the offsets in lock with its line, and each state's decomposition error.

    The lines' and devices' parts must give each state's .noise total within tolerance up to
    fref/2 before they are combined.
    """
    first = _checked_states(states)
    top = fref / 2
    owners = line_owners(states, top)
    errors = {name: decomposition_error(state, owners, top) for name, state in states.items()}
    for name, error in errors.items():
        if error > tolerance:
            raise NoiseError(f"state {name}: the lines' and devices' parts miss the .noise total by {error:.1%}")

    # Require one noise voltage on each line whatever the state
    inside = first.frequency <= top
    for line in first.lines:
        carried = [sum(state.lines[line][device][0] for device, owner in owners.items() if owner == line)
                   for state in states.values()]
        if np.isscalar(carried[0]):
            continue
        spread = np.max(carried, axis=0)[inside] / np.maximum(np.min(carried, axis=0)[inside], 1e-300) - 1
        if np.max(spread) > tolerance:
            raise NoiseError(f"line {line}: its noise differs by {np.max(spread):.1%} between switch states")

    result = {}
    for device, line in owners.items():
        if line is None:
            flicker = {name: log_interp(offsets, first.frequency, state.output[device][1])
                       for name, state in states.items()}
            white = {name: log_interp(offsets, first.frequency,
                                      np.maximum(state.output[device][0] - state.output[device][1], 0.0))
                     for name, state in states.items()}
            slow, fast = switched_cell(shares, flicker, white)
            result[device] = {"line": None, "flicker": slow, "thermal": fast}
            continue

        # Take the line's voltage noise as the duty-weighted mean of the states' runs
        total = sum(shares[name] * state.lines[line][device][0] for name, state in states.items())
        flicker = sum(shares[name] * state.lines[line][device][1] for name, state in states.items())
        transfer = {name: state.transfer[line] for name, state in states.items()}
        result[device] = {
            "line": line,
            "flicker": switched_line(shares, first.frequency, transfer, flicker, fref, offsets),
            "thermal": switched_line(shares, first.frequency, transfer, np.maximum(total - flicker, 0.0), fref, offsets)}
    return result, errors
