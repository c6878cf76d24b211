"""Band choice, lock voltage and pump trim at a corner, as the calibration would set them."""
import numpy as np

import ip
import spice
from measure import crossings, read_raw

# Ladder taps as fractions of VDD, and the pump's window in volts
VLO, VMID, VHI = 0.3611, 0.4722, 0.5833
WINDOW_LOW, WINDOW_HIGH = 0.50, 1.20
BANDS = 16
MONITOR_COUNT_PER_HZ = 4096 * 10e-9 / 32
# Trim constant: trim = A*N/dcount gives code 16 at N = 32 and 85 MHz/V
TRIM_CONSTANT = 16 * 0.4 * 85e6 * MONITOR_COUNT_PER_HZ / 32

# Hold each level, the first one long enough for the tank and the varactor bias to settle
FIRST_HOLD = 60e-9
HOLD = 25e-9
MEASURE = 10e-9
# Largest move of the cycle-averaged varactor bias over a measurement window
BIAS_DRIFT = 2e-3
PROBES = ["v(outp)", "v(outn)", "v(vvar)", "v(xvco.gp)", "v(xvco.gn)"]


def schedule(levels):
    """PWL points and the measurement windows of the held levels."""
    points, windows, time = [], [], 0.0
    for index, level in enumerate(levels):
        length = FIRST_HOLD if index == 0 else HOLD
        points += [f"{time + 0.5e-9:.4e} {level:.5f}", f"{time + length:.4e} {level:.5f}"]
        time += length
        windows.append((time - MEASURE, time))
    return " ".join(points), windows, time


OSCILLATOR_DECK = spice.ROOT / "benches" / "oscillator.cir"
# Integration of the whole-IP runs (ip.cir), for every value that feeds them
WHOLE_IP_OPTIONS = ".options xmu=0.49 xtrtol=7 vntol=1e-5 abstol=1e-9"


def oscillator_setting(pwl, bands, step, stop, save, control=(), options=()):
    """Include of oscillator.cir: one transient a band with vtune on the PWL points.

    step and stop are written as given; save(band) gives the line that keeps a band's vectors.
    """
    lines = ["* Setting of one oscillator run", *spice.models(), *options, ".param band=0",
             f"vtune vtune 0 pwl({pwl})", ".control", *control]
    for band in bands:
        lines += [f"echo running band {band}", f"alterparam band={band}", "reset",
                  f"tran {step} {stop} 0 {step}", save(band), "destroy all"]
    return "\n".join(lines + ["quit", ".endc"]) + "\n"


def run_oscillator(name, levels, bands, raw_prefix, probes=PROBES):
    """Hold vtune at each level in every band; the raw files land in the run folder."""
    pwl, _, stop = schedule(levels)
    folder = spice.run_folder()
    setting = oscillator_setting(pwl, bands, f"{ip.TIME_STEP:.3g}", f"{stop:.4e}",
                                 lambda band: f"write {folder / f'{raw_prefix}{band:02d}.raw'} {' '.join(probes)}",
                                 control=["set filetype=binary"], options=[WHOLE_IP_OPTIONS])
    return spice.run_plain(OSCILLATOR_DECK, setting, folder / name)


def held_frequencies(path, levels, probes=PROBES):
    """Oscillator frequency in the measurement window of each held level.

    Fails when the cycle-averaged bias (vvar, both gates and any further probes) moves by
    more than BIAS_DRIFT inside a window, because the frequency would then still be drifting.
    """
    run = read_raw(path, probes)
    edges = crossings(run["time"], run["v(outp)"] - run["v(outn)"], 0.0, "rise")
    _, windows, _ = schedule(levels)
    result = []
    for index, (start, end) in enumerate(windows):
        inside = edges[(edges > start) & (edges <= end)]
        if inside.size < 10:
            raise spice.SimulationError(f"{path}: only {inside.size} oscillator edges at level {index}")
        for node in probes[2:]:
            means = ip.cycle_means(run["time"], run[node], inside)
            drift = abs(np.mean(means[-4:]) - np.mean(means[:4]))
            if drift > BIAS_DRIFT:
                raise spice.SimulationError(f"{path}: {node} moves {drift * 1e3:.1f} mV inside the window "
                                            f"of level {index}, so the oscillator is not settled")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def nearest_band(frequency, target, bands=BANDS, falling=True):
    """Band whose frequency lies nearest the target, by bisection over the band code.

    frequency(band) runs one band. falling means that a higher code gives a lower frequency,
    as the logic's search assumes. The bisection finds where the frequencies cross the target,
    trying the codes in the logic's order, and takes the nearer of the two codes beside the
    crossing, the lower one on a tie. Both have run by then, so the neighbour check costs no
    run. For frequencies strictly monotone in the code this is the choice of a scan of every
    band, argmin |f - target|, in 4 runs, or 5 when band 0 is a candidate.
    Returns the band and the frequency of each run by code, in the order they ran.
    """
    measured = {}

    def before(band):
        # Run the band and check the code's direction so far
        measured[band] = float(frequency(band))
        order = sorted(measured)
        steps = np.diff([measured[code] for code in order])
        if np.any(steps >= 0 if falling else steps <= 0):
            raise spice.SimulationError("the band code does not move the frequency strictly "
                                        f"{'down' if falling else 'up'}: " +
                                        ", ".join(f"band {code} {measured[code] / 1e9:.4f} GHz" for code in order))
        return measured[band] >= target if falling else measured[band] < target

    low, high = 0, bands
    while low < high:
        middle = (low + high) // 2
        if before(middle):
            low = middle + 1
        else:
            high = middle
    # Take the nearer of the codes beside the crossing
    beside = [code for code in (low - 1, low) if 0 <= code < bands]
    band = min(beside, key=lambda code: (abs(measured[code] - target), code))
    return band, measured


def search_band(target, vdd, label="tuning"):
    """The band nearest the target at vmid, from one oscillator run a band that the bisection asks for."""
    folder = spice.run_folder()
    vmid = VMID * vdd

    def frequency(band):
        run_oscillator(f"{label}_search{band:02d}", [vmid], [band], f"{label}_search")
        return held_frequencies(folder / f"{label}_search{band:02d}.raw", [vmid])[0]

    band, measured = nearest_band(frequency, target)
    print(f"# {label}: band {band} nearest {target / 1e9:.4f} GHz at vmid after {len(measured)} runs; "
          "f(vmid) by band, GHz: " + ", ".join(f"{code} {value / 1e9:.4f}" for code, value in measured.items()),
          flush=True)
    return band


def tune(target, vdd, label="tuning"):
    """Pick the band nearest the target at vmid, then the lock voltage, Kvco and trim in that band."""
    folder = spice.run_folder()

    # Search the bands at vmid
    band = search_band(target, vdd, label)

    # Measure the chosen band over the pump's window and at the calibration taps
    levels = np.array([WINDOW_LOW, VLO * vdd, VMID * vdd, VHI * vdd, WINDOW_HIGH])
    run_oscillator(f"{label}_band", levels, [band], f"{label}_band")
    frequencies = held_frequencies(folder / f"{label}_band{band:02d}.raw", levels)
    if np.any(np.diff(frequencies) <= 0):
        raise spice.SimulationError(f"band {band}: frequency does not rise with vtune: {frequencies}")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise spice.SimulationError(f"band {band}: target {target / 1e9:.4f} GHz outside the pump window, "
                                    f"{frequencies[0] / 1e9:.4f}..{frequencies[-1] / 1e9:.4f} GHz")
    lock = float(np.interp(target, frequencies, levels))
    secant = (frequencies[3] - frequencies[1]) / (levels[3] - levels[1])
    local = float(np.interp(lock, 0.5 * (levels[1:] + levels[:-1]), np.diff(frequencies) / np.diff(levels)))
    dcount = (frequencies[3] - frequencies[1]) * MONITOR_COUNT_PER_HZ
    return {"band": band, "vlock": lock, "kvco_secant": secant, "kvco_local": local, "dcount": dcount,
            "frequencies": frequencies, "levels": levels}


def trim_code(ratio, dcount):
    """The calibration's trim: round(A*N/dcount), within the 5-bit code."""
    return int(min(31, max(1, round(TRIM_CONSTANT * ratio / dcount))))
