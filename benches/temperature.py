# Band held over temperature
import os
import re
import sys

import numpy as np

import ip
import spice
import tuning

COLD, ROOM, HOT = -40, 27, 125
TEMPERATURES = (COLD, ROOM, HOT)
TARGETS = (3.12e9, 3.21e9, 3.28e9)
# Position of vmid in levels_at()
VMID_LEVEL = 2


def levels_at(vdd):
    """The pump window's ends and the calibration taps, in rising order."""
    return np.array([tuning.WINDOW_LOW, tuning.VLO * vdd, tuning.VMID * vdd, tuning.VHI * vdd, tuning.WINDOW_HIGH])


def choose_band(at_vmid, target):
    """The calibration's band: nearest frequency at vmid, the lower code on a tie."""
    at_vmid = np.asarray(at_vmid, dtype=float)
    if at_vmid.ndim != 1 or at_vmid.size == 0 or not np.all(np.isfinite(at_vmid)):
        raise ValueError(f"no usable band frequencies at vmid: {at_vmid}")
    return int(np.argmin(np.abs(at_vmid - target)))


def lock_voltage(levels, frequencies, target):
    """vtune at which the band reaches the target.

    Beyond the measured levels the end segment is extended, so a target outside the
    band gives a voltage outside the window rather than a clamped one.
    """
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.shape != frequencies.shape or levels.size < 2:
        raise ValueError("levels and frequencies differ in length or hold fewer than two points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.diff(levels) > 0) and np.all(np.diff(frequencies) > 0)):
        raise ValueError(f"frequency does not rise with vtune: {frequencies}")
    if target < frequencies[0]:
        low, high = 0, 1
    elif target > frequencies[-1]:
        low, high = -2, -1
    else:
        return float(np.interp(target, frequencies, levels))
    slope = (levels[high] - levels[low]) / (frequencies[high] - frequencies[low])
    return float(levels[low] + (target - frequencies[low]) * slope)


def inside_window(voltage):
    return tuning.WINDOW_LOW <= voltage <= tuning.WINDOW_HIGH


def cases(levels, tables, targets=TARGETS):
    """Calibrate at each temperature and check the band at every other one, for each target.

    tables maps a temperature to an array of frequencies [band][level].
    """
    result = []
    for target in targets:
        for calibrated, checked in ((one, other) for one in tables for other in tables if other != one):
            band = choose_band(tables[calibrated][:, VMID_LEVEL], target)
            result.append({
                "target": target, "calibrated": calibrated, "checked": checked, "band": band,
                "calibration_v": lock_voltage(levels, tables[calibrated][band], target),
                "lock_v": lock_voltage(levels, tables[checked][band], target),
            })
    return result


def drift_ppm_per_kelvin(cold, hot):
    """Mean drift between the two ends of the range, against their mean frequency."""
    return float(2 * (hot - cold) / (hot + cold) / (HOT - COLD) * 1e6)


def check_temperature(log, temperature):
    """Fail unless every analysis in the log ran at the given temperature."""
    found = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    if not found:
        raise spice.SimulationError("the log does not state the temperature of its analyses")
    wrong = [value for value in found if abs(float(value) - temperature) > 1e-6]
    if wrong:
        raise spice.SimulationError(f"analyses ran at {wrong[0]} C instead of {temperature} C")


def sweep(temperature, levels):
    """Frequency of every band at each level, at one temperature."""
    folder = spice.run_folder() / f"temperature_{temperature:+d}"
    pwl, _, stop = tuning.schedule(levels)
    save = (lambda band: f"write {folder / f'band{band:02d}.raw'} {' '.join(tuning.PROBES)}")

    # Place .temp after the corner's header so that it overrides the corner's temperature
    setting = tuning.oscillator_setting(pwl, range(tuning.BANDS), f"{ip.TIME_STEP:.3g}", f"{stop:.4e}", save,
                                        control=["set filetype=binary"],
                                        options=[tuning.WHOLE_IP_OPTIONS, f".temp {temperature}"])
    log = spice.run_plain(tuning.OSCILLATOR_DECK, setting, folder)
    check_temperature(log, temperature)
    table = np.array([tuning.held_frequencies(folder / f"band{band:02d}.raw", levels)
                      for band in range(tuning.BANDS)])
    print(f"# {temperature} C, GHz by band at " + " ".join(f"{level:.3f}" for level in levels) + " V", flush=True)
    for band, row in enumerate(table):
        print(f"#   band {band:2d}: " + " ".join(f"{f / 1e9:.4f}" for f in row), flush=True)
    return table


def main():
    vdd = spice.vdd()
    levels = levels_at(vdd)
    print(f"# temperature bench at {spice.corner()}: process {os.environ.get('SIGNOFF_PROCESS')}, "
          f"{vdd:g} V, oscillator with bias, coil and first divider (schematic)", flush=True)

    # Measure every band at both ends of the range and in its middle
    tables = {temperature: sweep(temperature, levels) for temperature in TEMPERATURES}

    # Report the drift of each band at vmid
    drifts = [drift_ppm_per_kelvin(tables[COLD][band, VMID_LEVEL], tables[HOT][band, VMID_LEVEL]) for band in range(tuning.BANDS)]
    print("# drift at vmid by band, ppm/K: " + " ".join(f"{drift:.0f}" for drift in drifts), flush=True)
    spice.figure("drift_ppm_per_k", float(np.mean(drifts)))

    # Calibrate at one end and check at the other
    outside = 0
    for case in cases(levels, tables):
        inside = inside_window(case["lock_v"])
        outside += not inside
        print(f"# {case['target'] / 1e9:.2f} GHz: band {case['band']} chosen at {case['calibrated']} C, "
              f"lock at {case['calibration_v']:.3f} V there and {case['lock_v']:.3f} V at {case['checked']} C, "
              f"{'inside' if inside else 'outside'} {tuning.WINDOW_LOW:.2f}..{tuning.WINDOW_HIGH:.2f} V", flush=True)
        spice.figure("calibration_voltage_v", case["calibration_v"])
        spice.figure("lock_voltage_v", case["lock_v"])
    spice.figure("cases_outside_window", outside)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"temperature bench error: {error}", file=sys.stderr)
        sys.exit(1)
