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


def oscillator_deck(levels, bands, raw_prefix):
    """Bias, oscillator, coil and first divider, one transient per band with vtune held at each level."""
    pwl, _, stop = schedule(levels)
    runs = []
    for band in bands:
        runs += [f"alterparam b{bit}={band >> bit & 1}" for bit in range(4)]
        runs += ["reset", f"tran {ip.TIME_STEP:.3g} {stop:.4e} 0 {ip.TIME_STEP:.3g}",
                 f"write {raw_prefix}{band:02d}.raw {' '.join(PROBES)}", "destroy all"]
    return spice.deck_head("oscillator tuning") + f"""
.param b0=0 b1=0 b2=0 b3=0
vdd_ip VDD 0 {{vdd}}
xbias VDD 0 VDD nbias pbias iref_cp vlo vmid vhi vvar bias
xiref iref_cp iref_cp VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvco VDD 0 vtune band0 band1 band2 band3 outp outn pbias vvar vco
xcoil outp outn 0 coil
xdiv VDD 0 outp outn half_p half_n nbias cml_div2
ikick outp outn pulse(0 200u 0.2n 50p 50p 0.3n 1)
vband0 band0 0 {{b0*vdd}}
vband1 band1 0 {{b1*vdd}}
vband2 band2 0 {{b2*vdd}}
vband3 band3 0 {{b3*vdd}}
vtune vtune 0 pwl({pwl})
.options method=trap xmu=0.49 xtrtol=7 vntol=1e-5 abstol=1e-9
.control
set filetype=binary
{chr(10).join(runs)}
quit
.endc
.end
"""


def held_frequencies(path, levels):
    """Oscillator frequency in the measurement window of each held level.

    Fails when the cycle-averaged varactor bias (vvar and both gates) moves by more
    than BIAS_DRIFT inside a window, because the frequency would then still be drifting.
    """
    run = read_raw(path, PROBES)
    edges = crossings(run["time"], run["v(outp)"] - run["v(outn)"], 0.0, "rise")
    _, windows, _ = schedule(levels)
    result = []
    for index, (start, end) in enumerate(windows):
        inside = edges[(edges > start) & (edges <= end)]
        if inside.size < 10:
            raise spice.SimulationError(f"{path}: only {inside.size} oscillator edges at level {index}")
        for node in PROBES[2:]:
            means = ip.cycle_means(run["time"], run[node], inside)
            drift = abs(np.mean(means[-4:]) - np.mean(means[:4]))
            if drift > BIAS_DRIFT:
                raise spice.SimulationError(f"{path}: {node} moves {drift * 1e3:.1f} mV inside the window "
                                            f"of level {index}, so the oscillator is not settled")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def tune(target, vdd, label="tuning"):
    """Pick the band nearest the target at vmid, then the lock voltage, Kvco and trim in that band."""
    folder = spice.run_folder()
    vmid = VMID * vdd

    # Search the bands at vmid
    spice.run(oscillator_deck([vmid], range(BANDS), f"{label}_scan"), f"{label}_scan")
    at_vmid = np.array([held_frequencies(folder / f"{label}_scan{band:02d}.raw", [vmid])[0] for band in range(BANDS)])
    band = int(np.argmin(np.abs(at_vmid - target)))
    print(f"# {label}: f(vmid) by band, GHz: " + " ".join(f"{f / 1e9:.4f}" for f in at_vmid), flush=True)

    # Measure the chosen band over the pump's window and at the calibration taps
    levels = np.array([WINDOW_LOW, VLO * vdd, VMID * vdd, VHI * vdd, WINDOW_HIGH])
    spice.run(oscillator_deck(levels, [band], f"{label}_band"), f"{label}_band")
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
