# Model bench: loop dynamics after trim, jitter and fractional spurs
import json
import math
import resource
import sys
import time

import numpy as np

import spice
from model import calibration, jitter, loop

# Targets the bench covers, from the lowest to the highest total ratio
LOWEST, HIGHEST = 3.12e9, 3.28e9
TARGET_STEP = 1e6
JITTER_CORNER = "ss_hot"
# Pump contributors drawn in the phase-noise plot
PLOTTED_PUMP_PARTS = 3


def word_of(frequency, fref):
    """Nint and the 20-bit fraction nearest a target frequency."""
    total = frequency / fref / 4
    nint = int(np.floor(total))
    frac = int(round((total - nint) * (1 << 20)))
    if frac == 1 << 20:
        nint, frac = nint + 1, 0
    return nint, frac


def counts_of(params):
    """Monitor counts over 4,096 reference cycles at each tap, from the fitted oscillator."""
    oscillator = params.oscillator

    def counts(band, level):
        frequency = oscillator.band_frequency(band, params.taps[level])
        return calibration.ideal_count(frequency, params.fref)
    return counts


def lock_voltage(params, band, frequency):
    """vtune at which the band's clamped linear oscillator reaches the frequency, or None."""
    levels, table = params.oscillator.levels, params.oscillator.frequency[band]
    if not table[0] <= frequency <= table[-1]:
        return None
    return float(np.interp(frequency, table, levels))


def lock_point(params, frequency):
    """Calibrated band and trim for a target, with the loop's setting at its lock point."""
    nint, frac = word_of(frequency, params.fref)
    result = calibration.calibrate(counts_of(params), nint, frac)
    point = {"target": frequency, "nint": nint, "frac": frac, "band": result.band, "trim": result.trim,
             "cal_fail": result.cal_fail, "dcount": result.dcount}
    vtune = lock_voltage(params, result.band, frequency)
    point["vtune"] = vtune
    if result.cal_fail or vtune is None:
        return point, None

    # Kvco of the segment at the lock point, and the secant that the trim read
    kvco = params.oscillator.slope(result.band, vtune)
    secant = (params.oscillator.band_frequency(result.band, params.taps["vhi"])
              - params.oscillator.band_frequency(result.band, params.taps["vlo"])) / (
              params.taps["vhi"] - params.taps["vlo"])
    point.update(kvco=kvco, secant=secant)
    setting = loop.Setting(ip=params.pump.up[result.trim], kvco=kvco, n=4 * (nint + frac / (1 << 20)),
                           filter=params.filter, step=params.oscillator.step, fref=params.fref)
    return point, setting


def dynamics(params):
    """Bandwidth and margin at every lock point that the band search chooses, worst low and high per band."""
    by_band = {}
    failures = []
    for frequency in np.arange(LOWEST, HIGHEST + TARGET_STEP / 2, TARGET_STEP):
        point, setting = lock_point(params, frequency)
        if setting is None:
            failures.append(point)
            continue
        point["bandwidth"] = loop.crossover(setting)
        point["margin"] = loop.phase_margin(setting)
        by_band.setdefault(point["band"], []).append(point)

    # Report the extremes of each band
    rows = []
    for band in sorted(by_band):
        points = by_band[band]
        low = min(points, key=lambda p: p["bandwidth"])
        high = max(points, key=lambda p: p["bandwidth"])
        margin = min(points, key=lambda p: p["margin"])
        print(f"# band {band}: {len(points)} lock points {points[0]['target'] / 1e9:.3f} to "
              f"{points[-1]['target'] / 1e9:.3f} GHz, trim {sorted({p['trim'] for p in points})}, "
              f"vtune {min(p['vtune'] for p in points):.3f} to {max(p['vtune'] for p in points):.3f} V, "
              f"secant Kvco {low['secant'] / 1e6:.1f} MHz/V", flush=True)
        for point in (low, high):
            spice.figure("bandwidth_khz", point["bandwidth"] / 1e3)
        spice.figure("phase_margin_deg", margin["margin"])
        rows += points

    # Fail every target that has no lock point
    for point in failures:
        print(f"# no lock point for {point['target'] / 1e9:.3f} GHz: band {point['band']}, "
              f"cal_fail {int(point['cal_fail'])}, dcount {point['dcount']}, vtune {point['vtune']}", flush=True)
        spice.figure("bandwidth_khz", 0.0)
        spice.figure("phase_margin_deg", 0.0)
    if not rows:
        raise spice.SimulationError("no target in the range has a lock point")

    # Name the worst lock points
    for label, point in (("lowest bandwidth", min(rows, key=lambda p: p["bandwidth"])),
                         ("highest bandwidth", max(rows, key=lambda p: p["bandwidth"])),
                         ("lowest margin", min(rows, key=lambda p: p["margin"]))):
        print(f"# {label}: band {point['band']}, target {point['target'] / 1e9:.3f} GHz, trim {point['trim']}, "
              f"vtune {point['vtune']:.3f} V, local Kvco {point['kvco'] / 1e6:.1f} MHz/V against secant "
              f"{point['secant'] / 1e6:.1f} MHz/V, {point['bandwidth'] / 1e3:.1f} kHz, {point['margin']:.1f} deg",
              flush=True)
    return rows


def print_pump(setting, sources, frequency, label):
    """The pump's contributors at one word, flicker and thermal, largest first."""
    parts = jitter.pump_contributors(setting, sources, frequency)
    print(f"# pump contributors at {label}, ps rms (flicker, thermal, together):", flush=True)
    for name, (flicker, thermal) in sorted(parts.items(), key=lambda item: -math.hypot(*item[1])):
        if math.hypot(flicker, thermal) >= 0.01e-12:
            print(f"#   {name}: {flicker * 1e12:.3f}, {thermal * 1e12:.3f}, {math.hypot(flicker, thermal) * 1e12:.3f}",
                  flush=True)
    small = [math.hypot(*part) for part in parts.values() if math.hypot(*part) < 0.01e-12]
    print(f"#   {len(small)} more under 0.01 ps, {math.sqrt(sum(value ** 2 for value in small)) * 1e12:.3f} together",
          flush=True)

    # Sum each line and the cells
    groups = {}
    for name, (flicker, thermal) in parts.items():
        line = sources.pump_contributors[name]["line"]
        key = f"{line} line" if line else "cells' own noise"
        groups[key] = groups.get(key, 0.0) + flicker ** 2 + thermal ** 2
    print("# pump by line: " + ", ".join(f"{key} {math.sqrt(value) * 1e12:.3f}"
                                          for key, value in sorted(groups.items(), key=lambda item: -item[1]))
          + f", in all {math.sqrt(sum(groups.values())) * 1e12:.3f} ps", flush=True)


def sweep(params, sources, folder):
    """Modulator share from the edge model at each swept word, with the analog sources at ss_hot."""
    worst_spur = None
    words = []
    plot = {}
    for nint, fraction in jitter.SWEEP:
        frac = jitter.fraction_code(fraction)
        frequency = jitter.ratio(nint, frac) * params.fref
        point, setting = lock_point(params, frequency)
        if setting is None:
            raise spice.SimulationError(f"word {nint} + {fraction} has no lock point: {point}")

        # Run the edge model at this word
        start = time.process_time()
        phase, _ = jitter.run_word(params, point["band"], point["trim"], nint, frac)
        offsets, modulator = jitter.spectrum(phase, params.fref)
        tones = jitter.spurs(phase, params.fref)
        if tones:
            offset, spur = max(tones, key=lambda tone: tone[1])
            found = f"worst spur {spur:.1f} dBc at {offset / 1e3:.1f} kHz"
        else:
            spur = jitter.detection_limit(phase, params.fref)
            found = f"no tone above the noise, so spurs are below {spur:.1f} dBc"
        print(f"# word {nint} + {fraction:g} (N {4 * (nint + frac / (1 << 20)):.6f}): band {point['band']}, "
              f"trim {point['trim']}, edge model {time.process_time() - start:.1f} s, {found}", flush=True)
        worst_spur = spur if worst_spur is None else max(worst_spur, spur)

        if sources is None:
            continue

        # Shape the analog sources by the loop at this lock point
        shares = {"modulator": jitter.integrate(offsets, modulator)}
        curves = jitter.shaped_sources(setting, sources, spice.temperature(), offsets)
        for name, curve in curves.items():
            shares[name] = jitter.integrate(offsets, curve)
        shares["buffer"] = sources.buffer_jitter_s
        total = float(np.sqrt(sum(value ** 2 for value in shares.values())))
        print("# shares, ps rms: " + ", ".join(f"{name} {value * 1e12:.3f}" for name, value in shares.items()),
              flush=True)
        spice.figure("jitter_ps", total * 1e12)
        words.append((total, setting, offsets, f"word {nint} + {fraction:g}"))
        plot[f"{nint}+{fraction:g}"] = {
            "offsets": offsets.tolist(), "modulator": modulator.tolist(),
            **{name: curve.tolist() for name, curve in curves.items()}, "total_ps": total * 1e12}

    if words:
        _, setting, offsets, label = max(words, key=lambda word: word[0])
        print_pump(setting, sources, offsets, label)

        # Keep the oscillator's parts and the pump's largest contributors at the worst word
        worst = max(plot, key=lambda name: plot[name]["total_ps"])
        parts = {f"oscillator {name}": curve for name, curve in jitter.oscillator_parts(setting, sources, offsets).items()}
        parts.update({f"pump {name}": curve for name, curve in jitter.pump_part_curves(setting, sources, offsets,
                                                                                       PLOTTED_PUMP_PARTS).items()})
        plot[worst]["parts"] = {name: curve.tolist() for name, curve in parts.items()}
    if plot:
        (folder / "phase_noise.json").write_text(json.dumps(
            {"source": f"model bench at {spice.corner()}, parameters from {params.source}", "words": plot}))
    return worst_spur


def main():
    start = time.time()
    folder = spice.run_folder()
    spice.environment_file("SIGNOFF_NETLIST")
    corner = spice.corner()
    print(f"# model bench at {corner}: fit of the block benches, then the model", flush=True)

    # Fit every block at this corner
    import block_fit
    params = block_fit.measure(folder)
    params.to_json(folder / "params.json")
    print(f"# parameters from {params.source}, written to params.json", flush=True)

    # Loop dynamics after trim
    dynamics(params)

    # Noise sources, measured at the jitter corner only
    sources = None
    if corner == JITTER_CORNER:
        import noise_sources
        spice.kit_settings()
        sources = noise_sources.measure(folder, params)

    # Fractional spurs at every corner, jitter at the slow corner
    worst_spur = sweep(params, sources, folder)
    spice.figure("frac_spur_dbc", worst_spur)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# model bench finished in {time.time() - start:.0f} s of wall time, {time.process_time():.0f} s of CPU "
          f"in Python and {children.ru_utime + children.ru_stime:.0f} s in ngspice", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ImportError, OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"model bench error: {error}", file=sys.stderr)
        sys.exit(1)
