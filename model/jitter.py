"""Integrated jitter at 800 MHz by source"""
import numpy as np
from scipy import signal

from model import loop
from model.edges import Loop
from model.mash import Mash

OUTPUT_DIVISION = 4
LOW, HIGH = 10e3, 50e6
REFERENCE_FLOOR_DBC = -150.0
OUTPUT_FREQUENCY = 800e6

# Words of the sweep as (Nint, F): both ends of the range, then near-integer words on both
# sides of 3.2 GHz whose fractional spurs fall at 10 kHz, 100 kHz and 1 MHz
SWEEP = [
    (7, 0.8), (8, 0.2),
    (8, 1e-4), (8, 1e-3), (8, 1e-2),
    (7, 1 - 1e-4), (7, 1 - 1e-3), (7, 1 - 1e-2),
]
SETTLE_CYCLES = 4000
RUN_CYCLES = 1 << 15
SPUR_MARGIN_DB = 20.0


def fraction_code(fraction):
    return min(max(int(round(fraction * (1 << 20))), 0), (1 << 20) - 1)


def ratio(nint, frac):
    """Mean total ratio of the modulator, with its half-LSB dither."""
    return 4 * (nint + (frac + 0.5) / (1 << 20))


# Edge-model runs

def run_word(params, band, trim, nint, frac, cycles=RUN_CYCLES, settle=SETTLE_CYCLES, seed=1, jitter=None):
    """Oscillator phase error at 800 MHz (rad), sampled at each reference edge of a locked run."""
    model = Loop(params, seed=seed, jitter=jitter)
    model.set(band=band, trim=trim, pump_on=True)
    modulator = Mash(nint, frac)

    # Settle, then record the phase at every reference edge
    while model.reference_index < settle:
        model.next_divider_edge(modulator.step())
    first = model.reference_index
    while model.reference_index < first + cycles + 1:
        model.next_divider_edge(modulator.step())
    edges = np.array([model.reference_edge(k) for k in range(first, first + cycles)])
    phase = np.interp(edges, model.history_time, model.history_phase)

    # Remove the mean frequency and express the error at the output
    error = phase - ratio(nint, frac) * np.arange(cycles)
    error -= np.polyval(np.polyfit(np.arange(cycles), error, 1), np.arange(cycles))
    return 2 * np.pi * error / OUTPUT_DIVISION, model


def spectrum(phase, fref=100e6, segment=1 << 14):
    """Single-sideband phase noise L(f) in dBc/Hz from phase samples in rad."""
    if len(phase) < segment:
        raise ValueError(f"{len(phase)} samples are fewer than one segment of {segment}")
    frequency, density = signal.welch(phase, fs=fref, nperseg=segment, detrend="linear")
    return frequency[1:], 10 * np.log10(density[1:] / 2)


def tone_power(phase, fref=100e6):
    """Mean-square phase per bin of one Hann-windowed FFT, with its offsets."""
    count = len(phase)
    window = np.hanning(count)
    amplitude = np.fft.rfft((phase - np.mean(phase)) * window) / np.sum(window)
    return np.fft.rfftfreq(count, 1 / fref), 2 * np.abs(amplitude) ** 2


def spurs(phase, fref=100e6, low=LOW):
    """Discrete tones of the phase (offset Hz, dBc), from one Hann-windowed FFT.

    A tone stands SPUR_MARGIN_DB above the median of its neighbourhood and is a local
    maximum. Noise bins are exponentially distributed, so 20 dB leaves no false tone in
    a record of this length. A tone's power sums the window's main lobe, so its level
    does not depend on where it falls between bins.
    """
    frequency, power = tone_power(phase, fref)
    found = []
    for index in range(2, len(power) - 2):
        if frequency[index] < low or power[index] < power[index - 1] or power[index] < power[index + 1]:
            continue
        neighbourhood = power[max(index - 64, 1):index + 64]
        if power[index] < np.median(neighbourhood) * 10 ** (SPUR_MARGIN_DB / 10):
            continue
        lobe = np.sum(power[index - 1:index + 2]) / 1.5
        # A phase tone of peak a rad has a mean square of a^2/2 and two sidebands of (a/2)^2
        found.append((frequency[index], 10 * np.log10(lobe / 2)))
    return found


def detection_limit(phase, fref=100e6, low=LOW):
    """Largest tone (dBc) that could hide under the noise between low and fref/2."""
    frequency, power = tone_power(phase, fref)
    keep = frequency >= low
    limit = max(np.median(power[max(index - 64, 1):index + 64])
                for index in np.flatnonzero(keep)[::16]) * 10 ** (SPUR_MARGIN_DB / 10)
    return 10 * np.log10(limit / 2)


def integrate(frequency, dbc, low=LOW, high=HIGH):
    """rms jitter (s) at the output from L(f) in dBc/Hz, over low..high."""
    grid = np.logspace(np.log10(low), np.log10(high), 2000)
    density = 2 * 10 ** (np.interp(np.log10(grid), np.log10(frequency), dbc) / 10)
    return np.sqrt(np.trapezoid(density, grid)) / (2 * np.pi * OUTPUT_FREQUENCY)


# Shaped sources

def shaped_sources(setting, sources, temperature, frequency):
    """L(f) at the output (dBc/Hz) of each analog source, shaped by the loop."""
    to_output = 1 / OUTPUT_DIVISION
    curves = {}

    # Oscillator, high-passed by the loop
    offsets = np.log10(sources.offsets)
    free = np.interp(np.log10(frequency), offsets, sources.oscillator)
    curves["oscillator"] = free + 20 * np.log10(np.abs(loop.oscillator_transfer(setting, frequency)) * to_output)

    # Pump with bleed and detector, in lock
    curves["pump"] = pump_curve(setting, sources.offsets, sources.pump, frequency)

    # R1 and R3
    r1, r3 = loop.resistor_transfers(setting, frequency)
    for name, transfer, resistance in (("r1", r1, setting.filter.r1), ("r3", r3, setting.filter.r3)):
        noise = loop.thermal(resistance, temperature)
        curves[name] = 10 * np.log10(noise * (np.abs(transfer) * to_output) ** 2 / 2)

    # Reference floor and divider, through the loop's low pass
    reference = np.abs(loop.reference_transfer(setting, frequency)) * to_output
    curves["reference"] = REFERENCE_FLOOR_DBC + 20 * np.log10(reference)
    divider = 2 * np.pi * setting.fref * sources.divider_jitter_s
    curves["divider"] = 10 * np.log10(divider ** 2 / setting.fref * reference ** 2)
    return curves


def pump_curve(setting, offsets, density, frequency):
    """L(f) at the output (dBc/Hz) of a pump output current PSD given at the offsets (A^2/Hz)."""
    density = np.asarray(density, float)
    if np.any(density <= 0) or len(density) != len(offsets):
        raise ValueError("pump noise density missing, not positive or not on the offsets")
    current = 10 ** np.interp(np.log10(frequency), np.log10(offsets), np.log10(density))
    gain = np.abs(loop.pump_transfer(setting, frequency)) / OUTPUT_DIVISION
    return 10 * np.log10(current * gain ** 2 / 2)


def oscillator_parts(setting, sources, frequency):
    """L(f) at the output (dBc/Hz) of the oscillator's white, upconverted low-frequency and
    varactor-gate parts, shaped by the loop as the whole oscillator is."""
    shaping = 20 * np.log10(np.abs(loop.oscillator_transfer(setting, frequency)) / OUTPUT_DIVISION)
    offsets = np.log10(sources.offsets)
    parts = {}
    for name, values in (("white", sources.oscillator_white), ("upconverted", sources.oscillator_low),
                         ("varactor gate", sources.oscillator_gate)):
        density = np.maximum(np.asarray(values, float), 1e-300)
        if density.size != len(sources.offsets):
            raise ValueError(f"the oscillator's {name} part has {density.size} points for {len(sources.offsets)} offsets")
        parts[name] = np.interp(np.log10(frequency), offsets, 10 * np.log10(density)) + shaping
    return parts


def pump_part_curves(setting, sources, frequency, count):
    """L(f) at the output (dBc/Hz) of the pump's `count` largest contributors, flicker and thermal together."""
    if not sources.pump_contributors:
        raise ValueError("the noise sources carry no pump contributors")
    curves = {name: pump_curve(setting, sources.offsets,
                               np.maximum(np.asarray(part["flicker"]) + np.asarray(part["thermal"]), 1e-300), frequency)
              for name, part in sources.pump_contributors.items()}
    ranked = sorted(curves, key=lambda name: -integrate(frequency, curves[name]))
    return {name: curves[name] for name in ranked[:count]}


def pump_contributors(setting, sources, frequency):
    """rms jitter (s) of each of the pump's contributors, as (flicker, thermal), at one lock point."""
    if not sources.pump_contributors:
        raise ValueError("the noise sources carry no pump contributors")
    result = {}
    for name, part in sources.pump_contributors.items():
        result[name] = tuple(
            integrate(frequency, pump_curve(setting, sources.offsets, np.maximum(part[kind], 1e-300), frequency))
            for kind in ("flicker", "thermal"))
    return result
