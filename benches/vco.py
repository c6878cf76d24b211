# Oscillator bench: band range, overlap and Kvco
import os
import re
import sys

import numpy as np

import spice
import tuning

# Tuning points at 1.8 V, scaled with VDD like the bias ladder
VLO, VMID, VHI = 0.65, 0.85, 1.05
LOCAL_OFFSET = 0.25
# The pump's compliance window is fixed in volts
WINDOW_LOW, WINDOW_HIGH = 0.50, 1.20

BANDS = 16
TIME_STEP = 6e-12
START_TIME = 60e-9
RAMP_TIME = 40e-9
SETTLE_TIME = 20e-9
MEASURE_TIME = 8e-9
FIT_HALF_WIDTH = 0.04
MIN_CYCLES = 20
# vvar must settle within this much of its held value before the first measurement window
BIAS_BAND = 2e-3
COUNT_PER_HZ = 4096 * 10e-9 / 32
BIAS_DECK = spice.ROOT / "benches" / "fit" / "bias.cir"


def fail(message):
    print(f"vco bench error: {message}", file=sys.stderr)
    sys.exit(1)


def subcircuits(path):
    with open(path) as handle:
        text = handle.read()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def schedule():
    """Hold the window's low end, ramp up, hold the high end, ramp down.

    The held ends give the range figures after settling. The two ramps give f(vtune)
    inside the window: the varactor gates lag the ramp through their bias resistors,
    and the lag has opposite signs on the way up and down, so the average cancels it.
    """
    low_end = START_TIME
    up_end = low_end + RAMP_TIME
    high_end = up_end + SETTLE_TIME + MEASURE_TIME
    stop = high_end + RAMP_TIME
    points = [(0.0, WINDOW_LOW), (low_end, WINDOW_LOW), (up_end, WINDOW_HIGH),
              (high_end, WINDOW_HIGH), (stop, WINDOW_LOW)]
    windows = {
        "hold_low": (low_end - MEASURE_TIME, low_end),
        "hold_high": (high_end - MEASURE_TIME, high_end),
        "ramp_up": (low_end, up_end),
        "ramp_down": (high_end, stop),
    }
    times = np.array([t for t, _ in points])
    volts = np.array([v for _, v in points])
    pwl = " ".join(f"{t * 1e9:.4f}n {v:.6f}" for t, v in points)
    return windows, pwl, stop, times, volts


def bias_levels():
    """nbias, pbias and vvar at the bias block's operating point."""
    setting = "\n".join(["* Bias operating point of the vco bench", *spice.models()]) + "\n"
    log = spice.run_plain(BIAS_DECK, setting, spice.run_folder() / "vco_bias")
    values = spice.printed(log, ["v(nbias)", "v(pbias)", "v(vvar)"])
    return values["v(nbias)"], values["v(pbias)"], values["v(vvar)"]


def run_bands(pwl, stop, bands, outputs):
    """Every band in one ngspice process, each band's vectors in its own text file."""
    setting = tuning.oscillator_setting(
        pwl, bands, f"{TIME_STEP * 1e12:g}p", f"{stop * 1e9:.4f}n",
        lambda band: f"wrdata {outputs[band]} v(outp) v(outn) i(vvco) v(vvar)",
        control=["set wr_singlescale", "set wr_vecnames", "set noaskquit"])
    spice.run_plain(tuning.OSCILLATOR_DECK, setting, spice.run_folder() / "vco_bench")


def read_columns(path, stop):
    """Read a wrdata file and check that it is complete and numeric."""
    if not os.path.exists(path):
        fail(f"missing output {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, dtype=float)
        except ValueError as error:
            fail(f"unreadable number in {path}: {error}")
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 100:
        fail(f"unexpected shape {data.shape} in {path}")
    if not np.all(np.isfinite(data)):
        fail(f"non-finite value in {path}")
    if data[-1, 0] < stop * (1 - 1e-6):
        fail(f"{path} stops at {data[-1, 0]:.4g} s before {stop:.4g} s")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising_crossings(time, diff):
    rising = np.nonzero((diff[:-1] < 0) & (diff[1:] >= 0))[0]
    step = time[rising + 1] - time[rising]
    return time[rising] - diff[rising] * step / (diff[rising + 1] - diff[rising])


def hold_figures(time, diff, common, current, crossings, window):
    """Frequency averaged over the whole cycles in a held window, with amplitude and current."""
    start, end = window
    inside = crossings[(crossings >= start) & (crossings <= end)]
    cycles = inside.size - 1
    if cycles < MIN_CYCLES:
        fail(f"only {cycles} cycles in {start:.4g}..{end:.4g} s: the oscillator did not start or stopped")
    periods = np.diff(inside)
    half = periods.size // 2
    select = (time >= start) & (time <= end)
    weights = np.gradient(time[select])
    return {
        "frequency": cycles / (inside[-1] - inside[0]),
        "drift": (np.mean(periods[:half]) - np.mean(periods[half:])) / np.mean(periods),
        "amplitude": 0.5 * (np.max(diff[select]) - np.min(diff[select])),
        "common": np.sum(common[select] * weights) / np.sum(weights),
        "current": -np.sum(current[select] * weights) / np.sum(weights),
    }


def settling(time, value, edges, final_window, band):
    """End of the last oscillator cycle whose mean of a node lies outside `band` of its final value.

    The final value is the mean over the cycles inside final_window.
    """
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))))
    at_edges = np.interp(edges, time, integral)
    means = np.diff(at_edges) / np.diff(edges)
    ends = edges[1:]
    start, end = final_window
    final = np.mean(means[(edges[:-1] >= start) & (ends <= end)])
    outside = np.flatnonzero((np.abs(means - final) > band) & (ends <= end))
    return 0.0 if outside.size == 0 else float(ends[outside[-1]])


def ramp_fit(crossings, window, ramp_times, ramp_volts, centre):
    """Quadratic fit of cycle frequency against vtune near centre, on one ramp."""
    start, end = window
    inside = crossings[(crossings >= start) & (crossings <= end)]
    middles = 0.5 * (inside[1:] + inside[:-1])
    frequencies = 1.0 / np.diff(inside)
    offsets = np.interp(middles, ramp_times, ramp_volts) - centre
    chosen = np.abs(offsets) <= FIT_HALF_WIDTH
    if np.count_nonzero(chosen) < MIN_CYCLES // 2:
        fail(f"only {np.count_nonzero(chosen)} cycles near vtune = {centre:.3f} V on one ramp")
    curve = np.polyfit(offsets[chosen], frequencies[chosen], 2)
    return curve[2], curve[1], np.count_nonzero(chosen)


def main():
    try:
        netlist = spice.environment_file("SIGNOFF_NETLIST")
        spice.environment_file("SIGNOFF_HEADER")
        folder = spice.run_folder()
        vdd = spice.vdd()
    except (spice.SimulationError, KeyError, ValueError) as error:
        fail(f"the environment of a signoff run is missing: {error}")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    bands = list(range(BANDS))
    if len(sys.argv) > 1:
        bands = [int(code) for code in sys.argv[1].split(",")]

    # Check the cells before simulating
    names = subcircuits(netlist)
    for cell in ("vco", "coil", "cml_div2", "bias"):
        if cell not in names:
            fail(f"subcircuit {cell} is not in {netlist}")

    # Find nbias, pbias and vvar at their operating point
    try:
        bias = bias_levels()
    except spice.SimulationError as error:
        fail(str(error))
    print(f"# nbias {bias[0]:.4f} V, pbias {bias[1]:.4f} V, vvar {bias[2]:.4f} V ({bias[2] / vdd:.3f} VDD)")
    if not (0.3 < bias[0] < 1.2 and 0.5 < vdd - bias[1] < 1.6 and 0.5 * vdd < bias[2] < 0.9 * vdd):
        fail("bias levels out of range: the bias block may sit in its zero-current state")
    print(f"# corner {corner}, VDD {vdd:g} V")

    # Run every band in one ngspice process
    windows, pwl, stop, ramp_times, ramp_volts = schedule()
    outputs = {band: os.path.join(folder, f"vco_band{band:02d}.txt") for band in bands}
    for path in outputs.values():
        if os.path.exists(path):
            os.remove(path)
    print(f"# simulating {len(bands)} bands, {stop * 1e9:.0f} ns each", flush=True)
    try:
        run_bands(pwl, stop, bands, outputs)
    except spice.SimulationError as error:
        fail(str(error))

    # Measure each band
    scale = vdd / 1.8
    centres = {
        "vlo": VLO * scale,
        "vmid": VMID * scale,
        "vhi": VHI * scale,
        "below": (VMID - LOCAL_OFFSET) * scale,
        "above": (VMID + LOCAL_OFFSET) * scale,
    }
    results = {}
    for band in bands:
        data = read_columns(outputs[band], stop)
        time = data["time"]
        diff = data["v(outp)"] - data["v(outn)"]
        common = 0.5 * (data["v(outp)"] + data["v(outn)"])
        crossings = rising_crossings(time, diff)
        result = {
            "low": hold_figures(time, diff, common, data["i(vvco)"], crossings, windows["hold_low"]),
            "high": hold_figures(time, diff, common, data["i(vvco)"], crossings, windows["hold_high"]),
        }
        for name, centre in centres.items():
            up = ramp_fit(crossings, windows["ramp_up"], ramp_times, ramp_volts, centre)
            down = ramp_fit(crossings, windows["ramp_down"], ramp_times, ramp_volts, centre)
            if up[2] + down[2] < MIN_CYCLES:
                fail(f"only {up[2] + down[2]} cycles near vtune = {centre:.3f} V on both ramps")
            result[name] = {
                "frequency": 0.5 * (up[0] + down[0]),
                "slope": 0.5 * (up[1] + down[1]),
                "lag": (up[0] - down[0]) / (up[1] + down[1]),
                "cycles": up[2] + down[2],
            }
        result["vvar_settle"] = settling(time, data["v(vvar)"], crossings, windows["hold_low"], BIAS_BAND)
        if result["vvar_settle"] > windows["hold_low"][0]:
            fail(f"band {band}: vvar is still {BIAS_BAND * 1e3:.0f} mV off its held value at "
                 f"{result['vvar_settle'] * 1e9:.1f} ns, inside the first measurement window")
        results[band] = result
        print(f"# band {band} measured", file=sys.stderr, flush=True)

    # Report each band
    worst_drift = 0.0
    for band in bands:
        result = results[band]
        worst_drift = max(worst_drift, abs(result["low"]["drift"]), abs(result["high"]["drift"]))
        secant = (result["vhi"]["frequency"] - result["vlo"]["frequency"]) / ((VHI - VLO) * scale)
        print(f"# band {band}, lag on the ramps {result['vmid']['lag'] * 1e3:.1f} mV")
        print(f"f_low_ghz = {result['low']['frequency'] / 1e9:.5f}")
        print(f"f_vmid_ghz = {result['vmid']['frequency'] / 1e9:.5f}")
        print(f"f_high_ghz = {result['high']['frequency'] / 1e9:.5f}")
        for name in ("below", "vmid", "above"):
            print(f"kvco_local_mhz_per_v = {result[name]['slope'] / 1e6:.2f}")
        print(f"kvco_secant_mhz_per_v = {secant / 1e6:.2f}")
        print(f"kvco_dcount = {(result['vhi']['frequency'] - result['vlo']['frequency']) * COUNT_PER_HZ:.2f}")
        print(f"amplitude_v = {min(result['low']['amplitude'], result['high']['amplitude']):.4f}")
        print(f"vvar_settle_ns = {result['vvar_settle'] * 1e9:.2f}")
        print(f"common_mode_v = {result['high']['common']:.4f}")
        print(f"supply_ma = {result['high']['current'] * 1e3:.4f}")
    print(f"# largest period drift in a held window {worst_drift:.1e}")

    # Report range and overlap
    print("# range")
    print(f"fmin_ghz = {results[max(bands)]['low']['frequency'] / 1e9:.5f}")
    print(f"fmax_ghz = {results[min(bands)]['high']['frequency'] / 1e9:.5f}")
    print("# overlap of adjacent bands")
    for band in bands:
        if band + 1 not in results:
            continue
        ranges = [(results[code]["low"]["frequency"], results[code]["high"]["frequency"]) for code in (band, band + 1)]
        shared = min(ranges[0][1], ranges[1][1]) - max(ranges[0][0], ranges[1][0])
        narrower = min(high - low for low, high in ranges)
        if narrower <= 0:
            fail(f"band {band} or {band + 1} does not rise with vtune")
        print(f"overlap_pct = {max(shared, 0.0) / narrower * 100:.2f}")


if __name__ == "__main__":
    main()
