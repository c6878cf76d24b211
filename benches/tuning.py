"""Band choice, lock voltage and pump trim at a corner, as the calibration would set them."""
import numpy as np

import spice
from measure import crossings, read_raw

# Ladder taps as fractions of VDD, and the pump's window in volts
VLO, VMID, VHI = 0.3611, 0.4722, 0.5833
WINDOW_LOW, WINDOW_HIGH = 0.50, 1.20
BANDS = 16
MONITOR_COUNT_PER_HZ = 4096 * 10e-9 / 32
# Trim constant: trim = A*N/dcount gives code 16 at N = 32 and 85 MHz/V
TRIM_CONSTANT = 16 * 0.4 * 85e6 * MONITOR_COUNT_PER_HZ / 32
HOLD = 20e-9
MEASURE = 8e-9
STEP = 5e-12


def oscillator_deck(levels, bands, raw_prefix):
    """Bias, oscillator, coil and first divider, one transient per band with vtune held at each level."""
    pwl, time = [], 0.0
    for level in levels:
        pwl += [f"{time + 0.5e-9:.4e} {level:.5f}", f"{time + HOLD:.4e} {level:.5f}"]
        time += HOLD
    runs = []
    for band in bands:
        runs += [f"alterparam b{bit}={band >> bit & 1}" for bit in range(4)]
        runs += ["reset", f"tran {STEP:.3g} {time:.4e} 0 {STEP:.3g}",
                 f"write {raw_prefix}{band:02d}.raw v(outp) v(outn)", "destroy all"]
    return spice.deck_head("oscillator tuning") + f"""
.param b0=0 b1=0 b2=0 b3=0
vdd_ip VDD 0 {{vdd}}
xbias VDD 0 VDD nbias pbias iref_cp vlo vmid vhi vvar bias
xiref iref_cp iref_cp VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvco VDD 0 vtune band0 band1 band2 band3 outp outn pbias vvar vco
xcoil outp outn 0 coil
xdiv VDD 0 outp outn half_p half_n nbias cml_div2
vband0 band0 0 {{b0*vdd}}
vband1 band1 0 {{b1*vdd}}
vband2 band2 0 {{b2*vdd}}
vband3 band3 0 {{b3*vdd}}
vtune vtune 0 pwl({' '.join(pwl)})
.ic v(outp)={{0.5*vdd+0.1}} v(outn)={{0.5*vdd-0.1}}
.options method=trap
.control
set filetype=binary
{chr(10).join(runs)}
quit
.endc
.end
"""


def held_frequencies(path, levels):
    """Oscillator frequency in the last MEASURE of each held level."""
    run = read_raw(path, ["v(outp)", "v(outn)"])
    edges = crossings(run["time"], run["v(outp)"] - run["v(outn)"], 0.0, "rise")
    result = []
    for index in range(len(levels)):
        end = (index + 1) * HOLD
        inside = edges[(edges > end - MEASURE) & (edges <= end)]
        if inside.size < 10:
            raise spice.SimulationError(f"{path}: only {inside.size} oscillator edges at level {index}")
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
